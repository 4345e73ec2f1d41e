// ==============================================================================
// opposite_cosim.sv   inverse word, then the word under test
// ==============================================================================

`timescale 1ns / 1ps

// Ports map onto the d_cosim vectors in declaration order, most significant
// bit first, and none is wider than 32 bits.

module opposite_cosim (
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [5:0]  result
);

  localparam logic [3:0]  INVERSE_ROW  = 4'd4;
  localparam logic [15:0] INVERSE_WORD = 16'hFF00;
  localparam logic [3:0]  TEST_ROW     = 4'd5;
  localparam logic [15:0] TEST_WORD    = 16'h00FF;

  `include "macro_pins.svh"

  logic        done  = 1'b0;
  logic [4:0]  bits_correct = 5'd0;
  logic [15:0] first;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Row 4 holds the inverse of row 5, so every bit of q must change between
  // the two reads. A bit counts only if both reads gave the stored value.

  initial begin
    #5 reset = 1'b0;
    #5 a = INVERSE_ROW;

    #1 req = 1'b1;
    @(posedge ack);
    first = q;
    a = TEST_ROW;
    #1 req = 1'b0;
    @(negedge ack);

    #1 req = 1'b1;
    @(posedge ack);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      bits_correct = bits_correct + 5'(first[bit_index] == INVERSE_WORD[bit_index]
                                       && q[bit_index] == TEST_WORD[bit_index]);
    #1 req = 1'b0;
    @(negedge ack);
    done = 1'b1;
  end

  assign result = {done, bits_correct};

endmodule
