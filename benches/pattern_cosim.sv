// ==============================================================================
// pattern_cosim.sv   sram_bist with clock and reset for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The ports map onto the d_cosim vectors in declaration order, most
// significant bit first. ngspice's Icarus shim keeps a port in 32 bits and
// loops for ever on a wider one, so the outputs are split in two.

module pattern_cosim (
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [20:0] result
);

  logic        clk = 1'b0;
  logic        rst_n;
  logic        done, pass, mem_reset, req, we;
  logic [9:0]  errors, bits_correct;
  logic [3:0]  a;
  logic [15:0] d;

  // ----------------------------------------------------------------------------
  // Clock and reset
  // ----------------------------------------------------------------------------
  // The clock is kept inside the cosimulation, so no analog clock node is
  // simulated. start is held high, so the test runs once after reset.

  always #10 clk = ~clk;

  initial begin
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
  end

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
