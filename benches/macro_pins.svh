// ==============================================================================
// macro_pins.svh   the macro's pins on the d_cosim vectors
// ==============================================================================
// Included in the body of each hand-written environment, whose ports are
// macro_out (ack at bit 16, q below it) and macro_in (reset, req, we, a, d).

  // Inputs, idle
  logic        reset = 1'b1;
  logic        req   = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  a     = 4'd0;
  logic [15:0] d     = 16'h0000;

  // Outputs
  // The deck reads each output through the kit inverter that loads it, so
  // ack and q arrive inverted.
  logic        ack;
  logic [15:0] q;

  assign ack = ~macro_out[16];
  assign q   = ~macro_out[15:0];

  // The reset bit leaves inverted, because ngspice holds every d_cosim output
  // low at the operating point and reset must be high there.
  assign macro_in = {~reset, req, we, a, d};
