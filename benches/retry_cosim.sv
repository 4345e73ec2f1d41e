// ==============================================================================
// retry_cosim.sv   write with one bit changed during its verify, then a read
// ==============================================================================

`timescale 1ns / 1ps

// Ports map onto the d_cosim vectors in declaration order, most significant
// bit first, and none is wider than 32 bits.

module retry_cosim (
  input  logic [17:0] macro_out,
  output logic [22:0] macro_in,
  output logic [5:0]  result
);

  `include "macro_pins.svh"

  logic        done  = 1'b0;
  logic [4:0]  bits_correct = 5'd0;

  // Verify enable, probed on the macro's node
  logic        verify;

  assign verify = macro_out[17];

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Every cell starts at 0. The write of FFFF to row 3 drives all 16 cells,
  // then d15 falls as the first verify opens, against the rule that d is held
  // until ack. Column 15 alone mismatches, so the write must drive again with
  // the final data 7FFF and acknowledge only when every column matches.

  initial begin
    #5 reset = 1'b0;
    #5 {we, a, d} = {1'b1, 4'd3, 16'hFFFF};
    #1 req = 1'b1;
    @(posedge verify);
    d[15] = 1'b0;
    @(posedge ack);
    {we, a} = {1'b0, 4'd3};
    #1 req = 1'b0;
    @(negedge ack);

    #1 req = 1'b1;
    @(posedge ack);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      bits_correct = bits_correct + 5'(q[bit_index] == d[bit_index]);
    #1 req = 1'b0;
    @(negedge ack);
    done = 1'b1;
  end

  assign result = {done, bits_correct};

endmodule
