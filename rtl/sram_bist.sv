// ==============================================================================
// sram_bist.sv   checkerboard self-test of the SRAM macro
// ==============================================================================

`timescale 1ns / 1ps

module sram_bist #(
  parameter int WATCHDOG     = 255,
  parameter int RESET_CYCLES = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        done,
  output logic        pass,
  output logic [9:0]  errors,
  output logic [9:0]  bits_correct,

  output logic        mem_reset,
  output logic        req,
  output logic        we,
  output logic [3:0]  a,
  output logic [15:0] d,
  input  logic        ack,
  input  logic [15:0] q
);

  localparam int TIMER_BITS = $clog2(WATCHDOG + 1);

  typedef enum logic [2:0] {
    RESET,
    IDLE,
    SETUP,
    WAIT_HIGH,
    WAIT_LOW,
    RECOVER,
    FINISH
  } state_t;

  state_t                  state;
  logic [5:0]              step;
  logic [TIMER_BITS-1:0]   timer;
  logic                    pattern;
  logic                    ack_meta, ack_sync;
  logic                    compared, counted;
  logic [15:0]             mismatch;
  logic [4:0]              wrong;

  // ----------------------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------------------
  // Steps 0 to 15 write the checkerboard. Steps 16 to 47 read each word and
  // write its inverse, two steps a word. Steps 48 to 63 read the inverse. The
  // word is {8{pattern, ~pattern}}, and a read carries the expected pattern.

  function automatic logic [5:0] access(input logic [5:0] s);
    logic       first, last, second, inverse;
    logic [3:0] word;
    first   = s[5:4] == 2'd0;
    last    = s[5:4] == 2'd3;
    second  = !first && !last && s[0];
    word    = (first || last) ? s[3:0] : {s[5], s[3:1]};
    inverse = last || second;
    return {first || second, inverse ~^ word[0], word};
  endfunction

  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [4:0] sum;
    sum = '0;
    for (int i = 0; i < 16; i++)
      sum += {4'd0, bits[i]};
    return sum;
  endfunction

  assign d    = {8{pattern, ~pattern}};
  assign pass = done && errors == '0 && bits_correct == 10'd512;

  // ----------------------------------------------------------------------------
  // Acknowledge synchroniser
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {ack_sync, ack_meta} <= '0;
    else        {ack_sync, ack_meta} <= {ack_meta, ack};

  // ----------------------------------------------------------------------------
  // Read check
  // ----------------------------------------------------------------------------
  // q is sampled without a synchroniser. It is valid from ack rising until the
  // next req, so it has settled for two clocks when ack_sync is seen. The wrong
  // bits, their number and the counts take a clock each, because a 16-bit
  // popcount and a 10-bit add in one clock would not fit 20 ns at ss, 1.35 V.

  wire sample = state == WAIT_HIGH && ack_sync && !we;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      compared <= 1'b0;
      counted  <= 1'b0;
      mismatch <= '0;
      wrong    <= '0;
    end else begin
      compared <= sample;
      counted  <= compared;
      if (sample)   mismatch <= q ^ d;
      if (compared) wrong    <= count_ones(mismatch);
    end

  // ----------------------------------------------------------------------------
  // Handshake
  // ----------------------------------------------------------------------------

  wire last_step = &step;
  wire expired   = timer == TIMER_BITS'(WATCHDOG);
  wire released  = timer == TIMER_BITS'(RESET_CYCLES - 1);
  wire timeout   = (state == WAIT_HIGH && !ack_sync || state == WAIT_LOW && ack_sync) && expired;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= RESET;
      mem_reset    <= 1'b1;
      req          <= 1'b0;
      we           <= 1'b0;
      pattern      <= 1'b0;
      a            <= '0;
      step         <= '0;
      timer        <= '0;
      done         <= 1'b0;
      errors       <= '0;
      bits_correct <= '0;
    end else begin
      timer <= timer + 1'b1;

      if (counted || timeout) begin
        errors       <= errors + 10'(counted ? wrong : 5'd0) + 10'(timeout);
        bits_correct <= bits_correct + 10'(counted ? 5'd16 - wrong : 5'd0);
      end

      case (state)
        RESET:
          if (released) begin
            mem_reset <= 1'b0;
            state     <= IDLE;
          end

        IDLE:
          if (start) begin
            done             <= 1'b0;
            errors           <= '0;
            bits_correct     <= '0;
            step             <= '0;
            {we, pattern, a} <= access(6'd0);
            state            <= SETUP;
          end

        SETUP: begin
          req   <= 1'b1;
          timer <= '0;
          state <= WAIT_HIGH;
        end

        // Load the next access as req falls, since the macro allows a, we and
        // d to change once ack has risen. That saves a clock an access.
        WAIT_HIGH:
          if (ack_sync) begin
            req              <= 1'b0;
            {we, pattern, a} <= access(step + 1'b1);
            timer            <= '0;
            state            <= WAIT_LOW;
          end else if (expired) begin
            req       <= 1'b0;
            mem_reset <= 1'b1;
            timer     <= '0;
            state     <= RECOVER;
          end

        WAIT_LOW:
          if (!ack_sync) begin
            timer <= '0;
            if (last_step) begin
              state <= FINISH;
            end else begin
              step  <= step + 1'b1;
              req   <= 1'b1;
              state <= WAIT_HIGH;
            end
          end else if (expired) begin
            mem_reset <= 1'b1;
            timer     <= '0;
            state     <= RECOVER;
          end

        // A hung access resets the macro to idle and the test moves on, so a
        // macro that never acknowledges still finishes with a low count.
        RECOVER:
          if (released) begin
            mem_reset <= 1'b0;
            if (last_step) begin
              state <= FINISH;
            end else begin
              step             <= step + 1'b1;
              {we, pattern, a} <= access(step + 1'b1);
              state            <= SETUP;
            end
          end

        FINISH: begin
          if (!compared && !counted) done <= 1'b1;
          if (done && !start)        state <= IDLE;
        end

        default:
          state <= RESET;
      endcase
    end

endmodule
