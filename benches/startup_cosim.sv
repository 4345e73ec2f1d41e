// ==============================================================================
// startup_cosim.sv   reset through the supply ramp, then a write and a read
// ==============================================================================

`timescale 1ns / 1ps

// Ports map onto the d_cosim vectors in declaration order, most significant
// bit first, and none is wider than 32 bits.

module startup_cosim (
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [2:0]  result
);

  localparam logic [3:0]  ROW  = 4'd9;
  localparam logic [15:0] WORD = 16'hA5A5;

  `include "macro_pins.svh"

  logic        done  = 1'b0;
  logic        idle  = 1'b0;
  logic        match = 1'b0;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // reset is held through the 200 ns ramp and released at 300 ns with req
  // low. The macro then idles for 100 ns, which the deck uses for standby.

  initial begin
    #300 reset = 1'b0;
    #99  idle  = !ack;

    #1 {we, a, d} = {1'b1, ROW, WORD};
    #1 req = 1'b1;
    @(posedge ack);
    #1 req = 1'b0;
    @(negedge ack);

    #1 {we, a, d} = {1'b0, ROW, 16'h0000};
    #1 req = 1'b1;
    @(posedge ack);
    match = (q == WORD);
    #1 req = 1'b0;
    @(negedge ack);
    done = 1'b1;
  end

  assign result = {done, idle, match};

endmodule
