* sram16x16 startup bench: supply ramp with reset, idle, write and read

* ==============================================================================
* startup.sp   supply ramp with reset, idle, write and read
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The macro has a supply of its own, so that its energy is kept apart from
* the kit cells around it.

vmacro vdd_macro 0 pwl(0 0 200n {vdd})
venv   vdd_env   0 pwl(0 0 200n {vdd})

.include macro.inc

* A real cell powers up to either value by its mismatch. Here every qb starts
* 20 mV above q, or the symmetric cells would ramp up metastable and draw
* crowbar current for ever.

.include ic_startup.inc

* ------------------------------------------------------------------------------
* Environment
* ------------------------------------------------------------------------------
* The sequence runs in Icarus and answers each edge of ack.

aenv [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n
+ read_q10_n read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n
+ read_q3_n read_q2_n read_q1_n read_q0_n]
+ [~env_reset env_req env_we env_a3 env_a2 env_a1 env_a0
+ env_d15 env_d14 env_d13 env_d12 env_d11 env_d10 env_d9 env_d8
+ env_d7 env_d6 env_d5 env_d4 env_d3 env_d2 env_d1 env_d0
+ env_done env_idle env_match]
+ environment
* The output delay is the longest .tran step, so an output that Icarus makes
* within a step goes out directly. A shorter delay cuts the step back after
* Icarus has passed it, which the shim reports as a time reversal.
.model environment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_cosim.vvp"] delay=200p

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

aread [ack_n q15_n q14_n q13_n q12_n q11_n q10_n q9_n q8_n q7_n q6_n q5_n q4_n
+ q3_n q2_n q1_n q0_n]
+ [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n read_q10_n
+ read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n read_q3_n read_q2_n
+ read_q1_n read_q0_n]
+ to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Result
* ------------------------------------------------------------------------------

aresult [env_done env_idle env_match] [done idle match] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* This bench judges function, not timing. On the access bench's six accesses
* at tt, trap with reltol=2e-3 and KLU took half the time of gear at the
* default reltol and moved the read latency by 1%.

.option method=trap reltol=2e-3 klu
.tran 200p 1u

.control
save vdd_macro i(vmacro) xdut.row ack done idle match
save xdut.done xdut.match xdut.mismatch xdut.xcmp.dg0 xdut.xcmp.dg1 xdut.xcmp.dg2
save xdut.xcmp.dg3 xdut.xcmp.mg0 xdut.xcmp.mg1 xdut.xcmp.mg2 xdut.xcmp.mg3
stop when v(done) > 0.5
run
rusage all

* Standby
* Taken over the last 50 ns of the idle time, after reset is released.
meas tran i_standby avg i(vmacro) from=350n to=400n
let standby_na = -i_standby * 1e9
print standby_na

* Completion trees
* Their C-elements have no reset, so each must have followed its inputs low
* by the last 50 ns of reset, with the ramp over.
let tree_high = v(xdut.done)
let tree_high = max(tree_high, v(xdut.match))
let tree_high = max(tree_high, v(xdut.mismatch))
let tree_high = max(tree_high, v(xdut.xcmp.dg0))
let tree_high = max(tree_high, v(xdut.xcmp.dg1))
let tree_high = max(tree_high, v(xdut.xcmp.dg2))
let tree_high = max(tree_high, v(xdut.xcmp.dg3))
let tree_high = max(tree_high, v(xdut.xcmp.mg0))
let tree_high = max(tree_high, v(xdut.xcmp.mg1))
let tree_high = max(tree_high, v(xdut.xcmp.mg2))
let tree_high = max(tree_high, v(xdut.xcmp.mg3))
meas tran tree_reset max tree_high from=250n to=300n

* Pass
* Idle after reset with no word line open and every tree low, then the word
* read back.
meas tran row_idle max v(xdut.row) from=300n to=400n
let last = length(time) - 1
let ok = 0
if v(done)[last] > 0.5 & v(idle)[last] > 0.5 & v(match)[last] > 0.5 & row_idle < 0.1 * v(vdd_macro)[last] & tree_reset < 0.1 * v(vdd_macro)[last]
  let ok = 1
end
print tree_reset ok
.endc

.end
