* sram16x16 access bench: flipping write and its read

* ==============================================================================
* access.sp   flipping write and its read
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
* The write and read run in Icarus, each step answering an edge of ack.

aenv [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n
+ read_q10_n read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n
+ read_q3_n read_q2_n read_q1_n read_q0_n]
+ [~env_reset env_req env_we env_a3 env_a2 env_a1 env_a0
+ env_d15 env_d14 env_d13 env_d12 env_d11 env_d10 env_d9 env_d8
+ env_d7 env_d6 env_d5 env_d4 env_d3 env_d2 env_d1 env_d0 env_done]
+ environment
* The output delay is the longest .tran step, so an output that Icarus makes
* within a step goes out directly. A shorter delay cuts the step back after
* Icarus has passed it, which the shim reports as a time reversal.
.model environment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/access_cosim.vvp"] delay=200p

.include access_env.inc

* done has the same 100 ps edge as the bridges to the pins.

adone [env_done] [done] to_count
.model to_count dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A 200 ps step with trtol=1 under gear moved no edge of a write and a read
* by more than 20 ps against a 20 ps step. KLU gave the same time points and
* figures as the default solver in 37% of its time.

.option method=gear trtol=1 klu
.tran 200p 600n

.control
save req ack we drive_a3 vdd_macro i(vmacro) xdut.xctl.verify_loop_request xdut.pc_n xdut.wl3 d0 q0 done
* At 80% of done's edge, as a3 passes 80% of vdd
stop when v(done) > 0.8
run
rusage all

* Waves for the datasheet's timing diagram
wrdata typical_wave.dat v(req) v(we) v(xdut.pc_n) v(xdut.wl3) v(ack) v(d0) v(q0)
.endc

.include access_figures.inc

.end
