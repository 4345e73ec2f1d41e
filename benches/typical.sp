* sram16x16 typical bench: flipping write and its read at 1.8 V

* ==============================================================================
* typical.sp   flipping write and its read at 1.8 V
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The same macro, cells, environment and figures as the access bench; the run
* stops when the third access puts its address on the pins.

vmacro vdd_macro 0 {vdd}
venv   vdd_env   0 {vdd}

.include macro.inc
.include ic_zero.inc
.include access_env.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear trtol=1 klu
.tran 200p 600n

.control
save req ack we drive_a3 vdd_macro i(vmacro) xdut.xctl.vlr xdut.pc_n xdut.wl3 d0 q0
* 80% of 1.8 V
stop when v(drive_a3) > 1.44
run
rusage all

* Waves for the datasheet's timing diagram
wrdata typical_wave.dat v(req) v(we) v(xdut.pc_n) v(xdut.wl3) v(ack) v(d0) v(q0)
.endc

.include access_figures.inc

.end
