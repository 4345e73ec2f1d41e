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
  logic        seen_change, seen_fall, seen_rise;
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
            {seen_change, seen_fall, seen_rise} = 3'b000;
            requests++;
            phase     = BUSY;
          end

        BUSY: begin
          // Each rule counts once a request, however long it stays broken
          if ({we, a & ~ignored_address_bits, d} != {op_we, op_a, op_d} && !seen_change) begin
            violation("a, we or d changed before ack");
            seen_change = 1'b1;
          end
          if (!req && !hung && !seen_fall) begin
            violation("req fell before ack");
            seen_fall = 1'b1;
          end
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
          if (req && !seen_rise) begin
            violation("req rose before ack fell");
            seen_rise = 1'b1;
          end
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

  logic        protocol_reset = 1'b1, protocol_req = 1'b0, protocol_we = 1'b0, protocol_ack;
  logic [3:0]  protocol_a = '0;
  logic [15:0] protocol_d = '0, protocol_q;
  int          protocol_requests, protocol_violations;
  int          case_start, cases_met, cases_missed;
  string       case_fault;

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

  sram16x16_model protocol_macro (
    .reset(protocol_reset), .req(protocol_req), .we(protocol_we), .a(protocol_a), .d(protocol_d),
    .ack(protocol_ack), .q(protocol_q),
    .dead(1'b0), .hang_request(-1), .stuck_ack_request(-1), .stuck_bit(-1), .ignored_address_bits(4'b0000),
    .requests(protocol_requests), .violations(protocol_violations)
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

  // ----------------------------------------------------------------------------
  // Protocol cases
  // ----------------------------------------------------------------------------
  // The second model is driven directly, and each case gives the violations
  // its breach must count, one for each rule broken. A case that counts
  // otherwise, or whose handshake does not finish, is a miss.

  task automatic await_ack(input logic level);
    fork
      wait (protocol_ack === level);
      #100;
    join_any
    disable fork;
    if (protocol_ack !== level && case_fault == "")
      case_fault = level ? "no ack" : "ack did not fall";
  endtask

  task automatic present(input logic write, input logic [3:0] address, input logic [15:0] data);
    {protocol_we, protocol_a, protocol_d} = {write, address, data};
    #20;
  endtask

  task automatic complete;
    await_ack(1'b1);
    protocol_req = 1'b0;
    await_ack(1'b0);
  endtask

  task automatic begin_case;
    #10;
    case_start = protocol_violations;
    case_fault = "";
  endtask

  task automatic end_case(input string name, input int expected);
    int counted;
    #10 counted = protocol_violations - case_start;
    if (counted != expected && case_fault == "")
      case_fault = "count differs";
    if (case_fault == "") begin
      cases_met++;
      $display("%-22s violations %0d, expected %0d  met", name, counted, expected);
    end else begin
      cases_missed++;
      $display("%-22s violations %0d, expected %0d  MISSED, %s", name, counted, expected, case_fault);
    end
  endtask

  task automatic protocol_cases;
    protocol_reset = 1'b0;

    // Clean access
    begin_case;
    present(1'b1, 4'd9, 16'h1234);
    protocol_req = 1'b1;
    complete;
    present(1'b0, 4'd9, 16'h0000);
    protocol_req = 1'b1;
    complete;
    if (protocol_q !== 16'h1234) case_fault = "read back wrong data";
    end_case("clean_write_read", 0);

    // The operation may change in the same event as ack rising
    begin_case;
    present(1'b0, 4'd9, 16'h0000);
    protocol_req = 1'b1;
    await_ack(1'b1);
    protocol_a = 4'd3;
    protocol_req = 1'b0;
    await_ack(1'b0);
    end_case("address_moved_with_ack", 0);

    // Only a release of reset with req high breaks the rule
    begin_case;
    protocol_reset = 1'b1;
    present(1'b0, 4'd2, 16'h0000);
    protocol_req = 1'b1;
    #10 protocol_req = 1'b0;
    #10 protocol_reset = 1'b0;
    end_case("request_within_reset", 0);

    begin_case;
    protocol_reset = 1'b1;
    present(1'b0, 4'd2, 16'h0000);
    protocol_req = 1'b1;
    #10 protocol_reset = 1'b0;
    complete;
    end_case("reset_released_in_req", 1);

    // Operation moved before ack
    begin_case;
    present(1'b0, 4'd9, 16'h0000);
    protocol_req = 1'b1;
    #1 protocol_a = 4'd10;
    complete;
    end_case("address_moved_in_req", 1);

    begin_case;
    present(1'b0, 4'd9, 16'h0000);
    protocol_req = 1'b1;
    #1 protocol_we = 1'b1;
    complete;
    end_case("we_moved_in_req", 1);

    begin_case;
    present(1'b1, 4'd9, 16'h00FF);
    protocol_req = 1'b1;
    #1 protocol_d = 16'hFF00;
    complete;
    end_case("data_moved_in_req", 1);
  endtask

  initial begin
    $timeformat(-9, 1, "", 0);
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
    cases_met            = 0;
    cases_missed         = 0;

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

    protocol_cases;

    foreach (unknown[i])
      unknown_outputs += unknown[i];

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("protocol_cases_met = %0d", cases_met);
    $display("protocol_cases_missed = %0d", cases_missed);
    $finish;
  end

endmodule
