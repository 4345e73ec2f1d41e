* sram16x16 access bench: write, read, inputs changed at ack, fast environment

* ==============================================================================
* access.sp   write, read, inputs changed at ack, fast environment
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

.include access_env.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A 200 ps step with trtol=1 under gear moved no edge of a write and a read
* by more than 20 ps against a 20 ps step. KLU gave the same time points and
* figures as the default solver in 37% of its time.

.option method=gear trtol=1 klu
.tran 200p 600n

.control
save req ack we drive_a3 vdd_macro i(vmacro) xdut.xctl.vlr done fast1 fast0 bits6 bits5 bits4 bits3 bits2 bits1 bits0
stop when v(done) > 0.5
run
rusage all
.endc

.include access_figures.inc

.control
let last = length(time) - 1
let sequence_bits = 64 * v(bits6)[last] + 32 * v(bits5)[last] + 16 * v(bits4)[last] + 8 * v(bits3)[last] + 4 * v(bits2)[last] + 2 * v(bits1)[last] + v(bits0)[last]
print sequence_bits

* Fast environment
* Both fast writes read back whole. The gap is req rising after ack falls
* for the seventh access, and the skew is we rising after req at the pins
* for the ninth; both are measured only after a finished sequence.
let fast_env_ok = 0
let fast_env_gap_ns = -1
let fast_env_skew_ns = -1
if v(done)[last] > 0.5
  meas tran t_ack6f when v(ack)=$&half fall=6
  meas tran t_req7  when v(req)=$&half rise=7
  meas tran t_req9  when v(req)=$&half rise=9
  meas tran t_we4   when v(we)=$&half rise=4
  let fast_env_gap_ns = (t_req7 - t_ack6f) * 1e9
  let fast_env_skew_ns = (t_we4 - t_req9) * 1e9
  if v(fast1)[last] > 0.5 & v(fast0)[last] > 0.5
    let fast_env_ok = 1
  end
end
print fast_env_ok fast_env_gap_ns fast_env_skew_ns
.endc

.end
