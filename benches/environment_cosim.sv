// ==============================================================================
// environment_cosim.sv   inputs changed at ack, and the fast environment
// ==============================================================================

`timescale 1ns / 1ps

// Ports map onto the d_cosim vectors in declaration order, most significant
// bit first, and none is wider than 32 bits.

module environment_cosim (
  input  logic [16:0] macro_out,
  output logic [22:0] macro_in,
  output logic [12:0] result,
  output logic [2:0]  answer
);

  localparam int ACCESSES    = 15;
  localparam int FAST_WRITES = 5;

  // When an access's inputs and req follow the previous ack
  typedef enum logic [1:0] {AT_ACK, AFTER_RETURN, WITH_ACK_FALL, WITH_REQ} timing_t;

  // What raises req after ack falls
  typedef enum logic [1:0] {LOGIC, GATE, SHORT_CHAIN, LONG_CHAIN} answer_t;

  `include "macro_pins.svh"

  logic        done  = 1'b0;
  logic [6:0]  bits_correct = 7'd0;
  logic [FAST_WRITES-1:0] fast_ok = '0;

  // Deck's answer selects, all low at the operating point
  logic        answer_gate  = 1'b0;
  logic        answer_short = 1'b0;
  logic        answer_long  = 1'b0;

  assign answer = {answer_gate, answer_short, answer_long};

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // The array starts as the access bench's flipping write leaves it, row 3
  // holding FFFF. Row 3 is read first so that q holds FFFF before the read
  // of row 12, which must then pull every bit to 0. That read's inputs wait
  // until 3 ns after the return phase. Then the address, we and d change in
  // the same event as ack rising: read to write, write to read, read to read
  // of another row.
  //
  // The last ten accesses are the fast environment, five writes each after a
  // read and each read back. A write WITH_ACK_FALL has its we, a and d set at
  // the read's ack rising and req raised as that ack falls. A write WITH_REQ
  // has we raised together with req as ack falls; a and d change with them
  // where this logic answers, and at the read's ack rising where the deck's
  // gates answer, since only req and we have gates.
  //
  // The deck answers on its own for GATE, SHORT_CHAIN and LONG_CHAIN: its
  // kit gates raise req one gate, three gates or five gates after ack falls
  // at the pins, and we with req for a GATE write WITH_REQ. This logic arms
  // that answer as it lowers req for the read, takes req and we over 1 ns
  // after it sees ack fall, and disarms at the write's ack.

  logic        op_write  [ACCESSES] = '{1'b0, 1'b0, 1'b1, 1'b0, 1'b0,
                                        1'b1, 1'b0, 1'b1, 1'b0, 1'b1,
                                        1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
  logic [3:0]  op_row    [ACCESSES] = '{4'd3, 4'd12, 4'd12, 4'd3, 4'd12,
                                        4'd7, 4'd7, 4'd9, 4'd9, 4'd5,
                                        4'd5, 4'd14, 4'd14, 4'd1, 4'd1};
  logic [15:0] op_data   [ACCESSES] = '{16'hFFFF, 16'h0000, 16'h5A5A, 16'hFFFF, 16'h5A5A,
                                        16'hA5A5, 16'hA5A5, 16'h3C3C, 16'h3C3C, 16'hC3C3,
                                        16'hC3C3, 16'h6969, 16'h6969, 16'h9696, 16'h9696};
  timing_t     op_timing [ACCESSES] = '{AT_ACK, AFTER_RETURN, AT_ACK, AT_ACK, AT_ACK,
                                        WITH_ACK_FALL, AT_ACK, WITH_REQ, AT_ACK, WITH_ACK_FALL,
                                        AT_ACK, WITH_ACK_FALL, AT_ACK, WITH_REQ, AT_ACK};
  answer_t     op_answer [ACCESSES] = '{LOGIC, LOGIC, LOGIC, LOGIC, LOGIC,
                                        GATE, LOGIC, GATE, LOGIC, SHORT_CHAIN,
                                        LOGIC, LONG_CHAIN, LOGIC, LOGIC, LOGIC};

  initial begin
    #5 reset = 1'b0;
    #5;
    {we, a, d} = {op_write[0], op_row[0], op_data[0]};
    #1 req = 1'b1;

    for (int n = 0; n < ACCESSES; n++) begin
      @(posedge ack);
      {answer_gate, answer_short, answer_long} = 3'b000;

      // Counted bit by bit, because Icarus miscounts $countones of an
      // expression.
      if (!op_write[n] && n < 5)
        for (int bit_index = 0; bit_index < 16; bit_index++)
          bits_correct = bits_correct + 7'(q[bit_index] == op_data[n][bit_index]);
      if (n > 0 && (op_timing[n - 1] == WITH_ACK_FALL || op_timing[n - 1] == WITH_REQ))
        fast_ok = {fast_ok[FAST_WRITES-2:0], q == op_data[n]};

      if (n + 1 < ACCESSES) begin
        if (op_timing[n + 1] == AT_ACK || op_timing[n + 1] == WITH_ACK_FALL)
          {we, a, d} = {op_write[n + 1], op_row[n + 1], op_data[n + 1]};
        else if (op_timing[n + 1] == WITH_REQ && op_answer[n + 1] != LOGIC)
          {a, d} = {op_row[n + 1], op_data[n + 1]};
      end

      #1 req = 1'b0;
      if (n + 1 < ACCESSES)
        case (op_answer[n + 1])
          GATE:        answer_gate  = 1'b1;
          SHORT_CHAIN: answer_short = 1'b1;
          LONG_CHAIN:  answer_long  = 1'b1;
          default:     ;
        endcase

      @(negedge ack);
      // Held back so that this logic cannot raise req before the deck's
      // longest chain does at a slow corner.
      if (n + 1 < ACCESSES && op_answer[n + 1] != LOGIC)
        #1;
      if (n + 1 < ACCESSES)
        case (op_timing[n + 1])
          AT_ACK:        #1 req = 1'b1;
          AFTER_RETURN:  begin
                           #3 {we, a, d} = {op_write[n + 1], op_row[n + 1], op_data[n + 1]};
                           #1 req = 1'b1;
                         end
          WITH_ACK_FALL: req = 1'b1;
          WITH_REQ:      {req, we, a, d} = {1'b1, op_write[n + 1], op_row[n + 1], op_data[n + 1]};
        endcase
    end
    done = 1'b1;
  end

  assign result = {done, fast_ok, bits_correct};

endmodule
