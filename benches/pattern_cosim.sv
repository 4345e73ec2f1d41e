// ==============================================================================
// pattern_cosim.sv   sram_bist with clock and reset for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The ports map onto the d_cosim vectors in declaration order, most
// significant bit first. ngspice's Icarus shim keeps a port in 32 bits and
// loops for ever on a wider one, so the outputs are split in two.

module pattern_cosim (
  input  logic        clk,
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [20:0] result
);

  logic        rst_n;
  logic [1:0]  reset_count = 2'd0;
  logic        done, pass, mem_reset, req, we;
  logic [9:0]  errors, bits_correct;
  logic [3:0]  a;
  logic [15:0] d;

  // ----------------------------------------------------------------------------
  // Clock and reset
  // ----------------------------------------------------------------------------
  // The 50 MHz clock comes from an XSPICE oscillator in the deck, and Icarus
  // holds no delay of its own. The shim can't step back, and a time point
  // that ngspice rejects after Icarus has run ahead to its next delay stops
  // the run. Reset is released on the third clock, and start is held high,
  // so the test runs once.

  always @(posedge clk)
    if (reset_count != 2'd3) reset_count <= reset_count + 2'd1;

  assign rst_n = reset_count == 2'd3;

  // ----------------------------------------------------------------------------
  // Self-test
  // ----------------------------------------------------------------------------
  // macro_out is {ack, q[15:0]} read after the kit inverters, so it is
  // inverted back here.

  sram_bist bist (
    .clk,
    .rst_n,
    .start        (1'b1),
    .done,
    .pass,
    .errors,
    .bits_correct,
    .mem_reset,
    .req,
    .we,
    .a,
    .d,
    .ack          (~macro_out[16]),
    .q            (~macro_out[15:0])
  );

  // The first bit is reset inverted, and the deck inverts it again. ngspice
  // drives every d_cosim output low at the operating point, so reset is high
  // there, and it stays high while mem_reset is still unknown at time zero.
  assign macro_in = {mem_reset === 1'b0, req, we, a, d};
  assign result   = {done, bits_correct, errors};

endmodule
