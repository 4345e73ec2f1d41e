* sram16x16 environment bench: inputs changed at ack, fast environment

* ==============================================================================
* environment.sp   inputs changed at ack, fast environment
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

vmacro vdd_macro 0 {vdd}
venv   vdd_env   0 {vdd}

.include macro_core.inc

* The array starts as the access bench's flipping write leaves it, so that
* the write is not simulated again.

.include ic_written.inc

* ------------------------------------------------------------------------------
* Environment
* ------------------------------------------------------------------------------
* The access sequence runs in Icarus and answers each edge of ack, except
* where it arms the deck's own answer below. The hold bit comes out
* inverted and is inverted again here, so that answer_hold is high at the
* operating point.

aenv [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n
+ read_q10_n read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n
+ read_q3_n read_q2_n read_q1_n read_q0_n]
+ [~env_reset env_req env_we env_a3 env_a2 env_a1 env_a0
+ env_d15 env_d14 env_d13 env_d12 env_d11 env_d10 env_d9 env_d8
+ env_d7 env_d6 env_d5 env_d4 env_d3 env_d2 env_d1 env_d0
+ env_done env_fast4 env_fast3 env_fast2 env_fast1 env_fast0
+ env_bits6 env_bits5 env_bits4 env_bits3 env_bits2 env_bits1 env_bits0
+ ~env_hold env_answer_short env_answer_long]
+ environment
* The output delay is the longest .tran step, as in the access bench.
.model environment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/environment_cosim.vvp"] delay=200p

.include access_env.inc

* ------------------------------------------------------------------------------
* Answer
* ------------------------------------------------------------------------------
* req and we come from kit gates with ack on their inner input. With
* answer_hold low they rise one gate after ack falls at the pins. With
* answer_short or answer_long high, req rises instead through the select
* gate once ack has passed the load inverter, and for the long chain two
* more inverters. Unarmed, req and we follow drive_req and drive_we.
*
* we's gate is four times req's, for the larger load of the we pin, so that
* both pins pass half the supply together when the gates answer.

aanswer [env_hold env_answer_short env_answer_long]
+ [answer_hold answer_short answer_long]
+ to_analog

xtap1       ack_n        0 0 vdd_env vdd_env ack_tap1      sky130_fd_sc_hd__inv_1
xtap2       ack_tap1     0 0 vdd_env vdd_env ack_tap2      sky130_fd_sc_hd__inv_1

xanswer     ack_n answer_short ack_tap2 answer_long drive_req
+                        0 0 vdd_env vdd_env answer_req_n  sky130_fd_sc_hd__a221oi_1
xdrive_we   drive_we     0 0 vdd_env vdd_env answer_we_n   sky130_fd_sc_hd__inv_1

xgate_req   answer_hold ack answer_req_n 0 0 vdd_env vdd_env req  sky130_fd_sc_hd__o21ai_1
xgate_we    answer_hold ack answer_we_n  0 0 vdd_env vdd_env we   sky130_fd_sc_hd__o21ai_4

* ------------------------------------------------------------------------------
* Count
* ------------------------------------------------------------------------------

acount [env_done env_fast4 env_fast3 env_fast2 env_fast1 env_fast0
+ env_bits6 env_bits5 env_bits4 env_bits3 env_bits2 env_bits1 env_bits0]
+ [done fast4 fast3 fast2 fast1 fast0 bits6 bits5 bits4 bits3 bits2 bits1 bits0]
+ to_count
.model to_count dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The access bench's step and options, checked there against a 20 ps step.
* The run stops once the sequence is done. At slow_cold its fifteen accesses
* outran 600 ns after the write began to wait for wen_seen, so the end is
* 2 us.

.option method=gear trtol=1 klu
.tran 200p 2u

.control
save req ack we a0 a3 d0 d15 vdd_macro done fast4 fast3 fast2 fast1 fast0
+ bits6 bits5 bits4 bits3 bits2 bits1 bits0
stop when v(done) > 0.5
run
rusage all

* Reads
* The four reads before the fast environment, 16 bits each.
let last = length(time) - 1
let half = v(vdd_macro)[0] / 2
let sequence_bits = 64 * v(bits6)[last] + 32 * v(bits5)[last] + 16 * v(bits4)[last] + 8 * v(bits3)[last] + 4 * v(bits2)[last] + 2 * v(bits1)[last] + v(bits0)[last]
print sequence_bits

* Fast environment
* Every fast write read back whole. A gap is req rising after the read's ack
* falls, for the writes at accesses 5, 7, 9, 11 and 13; the skew is the last
* of we, a and d to move after req rises, for the two writes WITH_REQ. All
* are measured only after a finished sequence.
let fast_env_ok = 0
let fast_env_gap_ns = -1
let fast_env_gap_gate_ns = -1
let fast_env_gap_gate_we_ns = -1
let fast_env_gap_short_ns = -1
let fast_env_gap_long_ns = -1
let fast_env_gap_logic_ns = -1
let fast_env_skew_gate_ns = -1
let fast_env_skew_logic_ns = -1
let fast_env_skew_ns = -1
if v(done)[last] > 0.5
  meas tran t_ack5f  when v(ack)=$&half fall=5
  meas tran t_req6   when v(req)=$&half rise=6
  meas tran t_ack7f  when v(ack)=$&half fall=7
  meas tran t_req8   when v(req)=$&half rise=8
  meas tran t_ack9f  when v(ack)=$&half fall=9
  meas tran t_req10  when v(req)=$&half rise=10
  meas tran t_ack11f when v(ack)=$&half fall=11
  meas tran t_req12  when v(req)=$&half rise=12
  meas tran t_ack13f when v(ack)=$&half fall=13
  meas tran t_req14  when v(req)=$&half rise=14
  meas tran t_we3    when v(we)=$&half rise=3
  meas tran t_we6    when v(we)=$&half rise=6
  meas tran t_a0     when v(a0)=$&half rise=LAST
  meas tran t_a3     when v(a3)=$&half fall=LAST
  meas tran t_d0     when v(d0)=$&half fall=LAST
  meas tran t_d15    when v(d15)=$&half rise=LAST

  let fast_env_gap_gate_ns    = (t_req6 - t_ack5f) * 1e9
  let fast_env_gap_gate_we_ns = (t_req8 - t_ack7f) * 1e9
  let fast_env_gap_short_ns   = (t_req10 - t_ack9f) * 1e9
  let fast_env_gap_long_ns    = (t_req12 - t_ack11f) * 1e9
  let fast_env_gap_logic_ns   = (t_req14 - t_ack13f) * 1e9
  let gaps = vector(5)
  let gaps[0] = fast_env_gap_gate_ns
  let gaps[1] = fast_env_gap_gate_we_ns
  let gaps[2] = fast_env_gap_short_ns
  let gaps[3] = fast_env_gap_long_ns
  let gaps[4] = fast_env_gap_logic_ns
  let fast_env_gap_ns = vecmin(gaps)

  let fast_env_skew_gate_ns = (t_we3 - t_req8) * 1e9
  let moves = vector(5)
  let moves[0] = t_we6
  let moves[1] = t_a0
  let moves[2] = t_a3
  let moves[3] = t_d0
  let moves[4] = t_d15
  let fast_env_skew_logic_ns = (vecmax(moves) - t_req14) * 1e9
  let fast_env_skew_ns = fast_env_skew_gate_ns
  if fast_env_skew_logic_ns > fast_env_skew_ns
    let fast_env_skew_ns = fast_env_skew_logic_ns
  end

  if v(fast4)[last] > 0.5 & v(fast3)[last] > 0.5 & v(fast2)[last] > 0.5 & v(fast1)[last] > 0.5 & v(fast0)[last] > 0.5
    let fast_env_ok = 1
  end
end
print fast_env_ok fast_env_gap_ns fast_env_skew_ns
print fast_env_gap_gate_ns fast_env_gap_gate_we_ns fast_env_gap_short_ns fast_env_gap_long_ns fast_env_gap_logic_ns
print fast_env_skew_gate_ns fast_env_skew_logic_ns
.endc

.end
