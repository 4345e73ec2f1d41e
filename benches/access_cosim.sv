// ==============================================================================
// access_cosim.sv   event-driven access sequence for the access bench
// ==============================================================================

`timescale 1ns / 1ps

// Ports map onto the d_cosim vectors in declaration order, most significant
// bit first, and none is wider than 32 bits.

module access_cosim (
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [7:0]  result
);

  localparam int ACCESSES = 6;

  logic        reset = 1'b1;
  logic        req   = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  a     = 4'd0;
  logic [15:0] d     = 16'h0000;
  logic        done  = 1'b0;
  logic [6:0]  bits_correct = 7'd0;

  logic        ack;
  logic [15:0] q;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Every cell starts at 0. A flipping write and its read come first, for the
  // latency and energy figures. Then the address, we and d change in the same
  // event as ack rising: read to read of another row, read to write, write to
  // read. The rows not addressed are read back last.

  logic        op_write [ACCESSES] = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
  logic [3:0]  op_row   [ACCESSES] = '{4'd3, 4'd3, 4'd12, 4'd12, 4'd3, 4'd12};
  logic [15:0] op_data  [ACCESSES] = '{16'hFFFF, 16'hFFFF, 16'h0000, 16'h5A5A, 16'hFFFF, 16'h5A5A};

  assign ack = ~macro_out[16];
  assign q   = ~macro_out[15:0];

  initial begin
    #5 reset = 1'b0;
    #5;
    {we, a, d} = {op_write[0], op_row[0], op_data[0]};

    for (int n = 0; n < ACCESSES; n++) begin
      #1 req = 1'b1;
      @(posedge ack);
      // Counted bit by bit, because Icarus miscounts $countones of an
      // expression.
      if (!op_write[n])
        for (int bit_index = 0; bit_index < 16; bit_index++)
          bits_correct = bits_correct + 7'(q[bit_index] == op_data[n][bit_index]);
      if (n + 1 < ACCESSES)
        {we, a, d} = {op_write[n + 1], op_row[n + 1], op_data[n + 1]};
      #1 req = 1'b0;
      @(negedge ack);
    end
    done = 1'b1;
  end

  // The reset bit leaves inverted, because ngspice holds every d_cosim output
  // low at the operating point and reset must be high there.
  assign macro_in = {~reset, req, we, a, d};
  assign result   = {done, bits_correct};

endmodule
