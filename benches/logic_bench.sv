// ==============================================================================
// logic_bench.sv   self-checking bench of sram_bist around a macro model
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Macro model
// ------------------------------------------------------------------------------
// Four-phase, with the operation latched at req rising and q unknown outside
// its valid window. The fault inputs make one request or every request hang,
// one request keep ack high, a data bit read as 0, or the decoder ignore
// address bits.

module sram16x16_model (
  input  logic        reset,
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic        ack,
  output logic [15:0] q,

  input  logic        dead,
  input  int          hang_request,
  input  int          stuck_ack_request,
  input  int          stuck_bit,
  input  logic [3:0]  ignored_address_bits,
  output int          requests,
  output int          violations
);

  localparam realtime READ_TIME  = 3;
  localparam realtime WRITE_TIME = 7;
  localparam realtime RETURN     = 2;
  localparam realtime SETUP      = 19;

  typedef enum {IDLE, BUSY, ACKED, RETURNING} phase_t;

  logic [15:0] cells [16];
  phase_t      phase;
  logic        op_we;
  logic [3:0]  op_a;
  logic [15:0] op_d;
  logic        hung, held;
  realtime     countdown, changed;

  task automatic violation(input string what);
    violations++;
    $display("%0t ns  protocol violation: %s", $realtime, what);
  endtask

  always @(we or a or d) changed = $realtime;

  always @(negedge reset)
    if (req) violation("reset released with req high");

  initial begin
    foreach (cells[i]) cells[i] = 'x;
    phase      = IDLE;
    ack        = 1'b0;
    q          = 'x;
    requests   = 0;
    violations = 0;

    // Poll between clock edges so that every input has settled
    #0.5;
    forever begin
      if (reset) begin
        phase = IDLE;
        ack   = 1'b0;
      end else case (phase)
        IDLE:
          if (req) begin
            if ($realtime - changed < SETUP) violation("a, we or d changed less than a clock before req");
            {op_we, op_a, op_d} = {we, a & ~ignored_address_bits, d};
            hung      = dead || requests == hang_request;
            held      = requests == stuck_ack_request;
            countdown = we ? WRITE_TIME : READ_TIME;
            q         = 'x;
            requests++;
            phase     = BUSY;
          end

        BUSY: begin
          if ({we, a & ~ignored_address_bits, d} != {op_we, op_a, op_d})
            violation("a, we or d changed before ack");
          if (!req && !hung)
            violation("req fell before ack");
          countdown -= 1;
          if (countdown <= 0 && !hung) begin
            if (op_we) cells[op_a] = op_d;
            else       q = cells[op_a];
            if (stuck_bit >= 0 && !op_we) q[stuck_bit] = 1'b0;
            ack   = 1'b1;
            phase = ACKED;
          end
        end

        ACKED:
          if (!req && !held) begin
            countdown = RETURN;
            phase     = RETURNING;
          end

        RETURNING: begin
          if (req) violation("req rose before ack fell");
          countdown -= 1;
          if (countdown <= 0) begin
            ack   = 1'b0;
            phase = IDLE;
          end
        end
      endcase
      #1;
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

module logic_bench;

  localparam int LONGEST = 64 * 300;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        done, pass, mem_reset, req, we, ack;
  logic [9:0]  errors, bits_correct;
  logic [3:0]  a;
  logic [15:0] d, q;

  logic        dead;
  int          hang_request, stuck_ack_request, stuck_bit;
  logic [3:0]  ignored_address_bits;
  int          requests, violations;
  int          failures, unknown_outputs;
  logic [8:0]  unknown;
  logic        checking;

  always #10 clk = ~clk;

  sram_bist bist (
    .clk, .rst_n, .start, .done, .pass, .errors, .bits_correct,
    .mem_reset, .req, .we, .a, .d, .ack, .q
  );

  sram16x16_model macro (
    .reset(mem_reset), .req, .we, .a, .d, .ack, .q,
    .dead, .hang_request, .stuck_ack_request, .stuck_bit, .ignored_address_bits,
    .requests, .violations
  );

  // ----------------------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------------------
  // Each output is sampled at every falling clock edge once reset has been
  // released, and counted once however often it is unknown.

  always @(negedge clk)
    if (checking)
      unknown |= {$isunknown(done), $isunknown(pass), $isunknown(errors), $isunknown(bits_correct),
                  $isunknown(mem_reset), $isunknown(req), $isunknown(we), $isunknown(a),
                  $isunknown(d)};

  // ----------------------------------------------------------------------------
  // Expected figures
  // ----------------------------------------------------------------------------
  // The test written out as plain loops over the same fault model: a hung
  // request counts one error and does nothing, a held ack counts one more.

  task automatic expect_figures(input bit never, input int hang, input int held, input int stuck,
                                input logic [3:0] ignored, output int expected_errors, output int expected_bits);
    logic [15:0] cells [16];
    logic [15:0] word, got;
    int          request, wrong;

    expected_errors = 0;
    expected_bits   = 0;
    request         = 0;

    for (int pass_index = 0; pass_index < 3; pass_index++)
      for (int address = 0; address < 16; address++)
        for (int write = 0; write < 2; write++) begin
          if (pass_index == 0 && !write || pass_index == 2 && write) continue;
          word = (address % 2 == 0) ? 16'hAAAA : 16'h5555;
          if (pass_index == 2 || pass_index == 1 && write) word = ~word;
          if (never || request == hang) begin
            expected_errors++;
          end else if (write) begin
            cells[address & ~ignored] = word;
          end else begin
            got = cells[address & ~ignored];
            if (stuck >= 0) got[stuck] = 1'b0;
            wrong = 0;
            for (int i = 0; i < 16; i++)
              wrong += got[i] !== word[i];
            expected_errors += wrong;
            expected_bits   += 16 - wrong;
          end
          if (request == held) expected_errors++;
          request++;
        end
  endtask

  // ----------------------------------------------------------------------------
  // Scenarios
  // ----------------------------------------------------------------------------

  task automatic check(input string scenario, input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("%0t ns  FAILED %s: %s", $realtime, scenario, what);
    end
  endtask

  task automatic run(input string scenario, input bit should_pass, input bit from_reset, input bit never,
                     input int hang, input int held, input int stuck, input logic [3:0] ignored);
    int      expected_errors, expected_bits, first_violations, first_requests;
    realtime began;

    expect_figures(never, hang, held, stuck, ignored, expected_errors, expected_bits);

    if (from_reset) begin
      @(posedge clk) #3 rst_n = 1'b0;
      #1 check(scenario, mem_reset === 1'b1 && req === 1'b0, "mem_reset not high with rst_n low");
      repeat (3) @(posedge clk);
      #3 rst_n = 1'b1;
      repeat (2) @(posedge clk);
      #1 check(scenario, mem_reset === 1'b1, "mem_reset released at once");
    end else begin
      @(posedge clk) #3 start = 1'b0;
      repeat (2) @(posedge clk);
    end

    // The model numbers requests from power-up
    dead                 = never;
    hang_request         = hang < 0 ? -1 : requests + hang;
    stuck_ack_request    = held < 0 ? -1 : requests + held;
    stuck_bit            = stuck;
    ignored_address_bits = ignored;

    first_violations = violations;
    first_requests   = requests;
    began            = $realtime;
    @(posedge clk) #3 start = 1'b1;

    fork
      wait (done === 1'b0);
      repeat (4) @(posedge clk);
    join_any
    disable fork;
    check(scenario, done === 1'b0, "done still high after start");

    fork
      wait (done === 1'b1);
      repeat (LONGEST) @(posedge clk);
    join_any
    disable fork;
    #1;

    $display("%-12s %6.0f clocks  bits_correct %0d of %0d  errors %0d of %0d  pass %b",
             scenario, ($realtime - began) / 20.0, bits_correct, expected_bits, errors, expected_errors, pass);
    check(scenario, done === 1'b1, "test did not finish");
    check(scenario, bits_correct === 10'(expected_bits), "bits_correct differs from the expected count");
    check(scenario, errors === 10'(expected_errors), "errors differs from the expected count");
    check(scenario, pass === (expected_errors == 0 && expected_bits == 512), "pass differs from the counts");
    check(scenario, pass === should_pass, should_pass ? "a sound macro failed" : "a faulty macro passed");
    check(scenario, requests - first_requests == 64, "not 64 requests");
    check(scenario, violations == first_violations, "the handshake was broken");
  endtask

  initial begin
    rst_n = 1'b0;
    failures        = 0;
    unknown_outputs = 0;
    unknown         = '0;
    checking        = 1'b0;
    dead                 = 1'b0;
    hang_request         = -1;
    stuck_ack_request    = -1;
    stuck_bit            = -1;
    ignored_address_bits = '0;

    #1 check("reset", mem_reset === 1'b1 && req === 1'b0, "mem_reset not high at power-up");
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    checking = 1'b1;

    //  scenario      passes reset  dead  hang  held  stuck  ignored
    run("normal",     1'b1,  1'b1,  1'b0, -1,   -1,   -1,    4'b0000);
    run("restart",    1'b1,  1'b0,  1'b0, -1,   -1,   -1,    4'b0000);
    run("hung_read",  1'b0,  1'b1,  1'b0, 34,   -1,   -1,    4'b0000);
    run("hung_write", 1'b0,  1'b1,  1'b0, 27,   -1,   -1,    4'b0000);
    run("held_ack",   1'b0,  1'b1,  1'b0, -1,   20,   -1,    4'b0000);
    run("dead",       1'b0,  1'b1,  1'b1, -1,   -1,   -1,    4'b0000);
    run("stuck_bit",  1'b0,  1'b1,  1'b0, -1,   -1,   3,     4'b0000);
    run("four_rows",  1'b0,  1'b1,  1'b0, -1,   -1,   -1,    4'b1100);
    run("eight_rows", 1'b0,  1'b1,  1'b0, -1,   -1,   -1,    4'b0001);

    foreach (unknown[i])
      unknown_outputs += unknown[i];

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
