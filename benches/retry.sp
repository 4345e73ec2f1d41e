* sram16x16 retry bench: write retried after a one-column mismatch

* ==============================================================================
* retry.sp   write retried after a one-column mismatch
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The macro has a supply of its own, so that its energy is kept apart from
* the kit cells around it.

vmacro vdd_macro 0 {vdd}
venv   vdd_env   0 {vdd}

.include macro.inc

* Every cell starts holding 0.

.include ic_zero.inc

* ------------------------------------------------------------------------------
* Environment
* ------------------------------------------------------------------------------
* The sequence runs in Icarus. It also watches the macro's verify enable, so
* that it can change d15 as the first verify opens.

aenv [verify_seen read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n
+ read_q11_n read_q10_n read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n
+ read_q4_n read_q3_n read_q2_n read_q1_n read_q0_n]
+ [~env_reset env_req env_we env_a3 env_a2 env_a1 env_a0
+ env_d15 env_d14 env_d13 env_d12 env_d11 env_d10 env_d9 env_d8
+ env_d7 env_d6 env_d5 env_d4 env_d3 env_d2 env_d1 env_d0
+ env_done env_bits4 env_bits3 env_bits2 env_bits1 env_bits0]
+ environment
* The output delay is the longest .tran step, so an output that Icarus makes
* within a step goes out directly. A shorter delay cuts the step back after
* Icarus has passed it, which the shim reports as a time reversal.
.model environment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/retry_cosim.vvp"] delay=200p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Bridges with 100 ps edges drive the kit buffers in front of the macro.

adrive [env_reset env_req env_we env_a3 env_a2 env_a1 env_a0 env_d15 env_d14
+ env_d13 env_d12 env_d11 env_d10 env_d9 env_d8 env_d7 env_d6 env_d5 env_d4
+ env_d3 env_d2 env_d1 env_d0]
+ [drive_reset drive_req drive_we drive_a3 drive_a2 drive_a1 drive_a0 drive_d15
+ drive_d14 drive_d13 drive_d12 drive_d11 drive_d10 drive_d9 drive_d8 drive_d7
+ drive_d6 drive_d5 drive_d4 drive_d3 drive_d2 drive_d1 drive_d0]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The kit inverters that load the macro's outputs are read.

aprobe [xdut.verify] [verify_seen] to_digital

aread [ack_n q15_n q14_n q13_n q12_n q11_n q10_n q9_n q8_n q7_n q6_n q5_n q4_n
+ q3_n q2_n q1_n q0_n]
+ [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n read_q10_n
+ read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n read_q3_n read_q2_n
+ read_q1_n read_q0_n]
+ to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Count
* ------------------------------------------------------------------------------

acount [env_done env_bits4 env_bits3 env_bits2 env_bits1 env_bits0]
+ [done bits4 bits3 bits2 bits1 bits0]
+ to_count
.model to_count dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* This bench judges function, not timing. On the access bench's six accesses
* at tt, trap with reltol=2e-3 and KLU took half the time of gear at the
* default reltol and moved the read latency by 1%.

.option method=trap reltol=2e-3 klu
.tran 200p 600n

.control
save req ack vdd_macro xdut.xctl.long_drive xdut.wl3 xdut.verify xdut.match xdut.mismatch
save xdut.xctl.array_ack xdut.xctl.long_match done bits4 bits3 bits2 bits1 bits0
stop when v(done) > 0.5
run
rusage all
wrdata retry_wave.dat v(req) v(ack) v(xdut.wl3) v(xdut.verify) v(xdut.mismatch) v(xdut.match) v(xdut.xctl.long_drive)

* Figures
* The long drive runs only after a mismatch. A write that never finished
* leaves done low and counts no bit.
let last = length(time) - 1
let half = v(vdd_macro)[0] / 2
meas tran rdl_peak max v(xdut.xctl.long_drive)
let long_drives = 0
if rdl_peak > half
  let long_drives = 1
end
let bits_correct = 16 * v(bits4)[last] + 8 * v(bits3)[last] + 4 * v(bits2)[last] + 2 * v(bits1)[last] + v(bits0)[last]
let ok = 0
if v(done)[last] > 0.5 & long_drives > 0 & bits_correct > 15.5
  let ok = 1
end
print long_drives bits_correct ok

* Word-line windows
* Row 3 opens for the drive, the failing verify, the long drive and the
* passing verify, in that order, and each window is taken at half supply.
* The match loop runs from araw rising in the long drive to dla rising, the
* round trip through the match gates and tree that only the retry waits for.
* The edges are measured only after a finished retry, so a hung write still
* prints its figures.
let drive_window_ns = -1
let retry_window_ns = -1
let retry_extra_ns = -1
let match_loop_ns = -1
if ok > 0.5
  meas tran t_open1  when v(xdut.wl3)=$&half rise=1
  meas tran t_close1 when v(xdut.wl3)=$&half fall=1
  meas tran t_open3  when v(xdut.wl3)=$&half rise=3
  meas tran t_close3 when v(xdut.wl3)=$&half fall=3
  meas tran t_dla    when v(xdut.xctl.long_match)=$&half rise=1
  meas tran t_araw3  when v(xdut.xctl.array_ack)=$&half rise=1 td=$&t_open3
  let drive_window_ns = (t_close1 - t_open1) * 1e9
  let retry_window_ns = (t_close3 - t_open3) * 1e9
  let retry_extra_ns = retry_window_ns - drive_window_ns
  let match_loop_ns = (t_dla - t_araw3) * 1e9
end
print drive_window_ns retry_window_ns retry_extra_ns match_loop_ns
.endc

.end
