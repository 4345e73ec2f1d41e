* sram16x16 typical bench: one flipping write and its read at 1.8 V

* ==============================================================================
* typical.sp   the first two accesses of the access bench, for make typical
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
save req ack we drive_a3 vdd_macro i(vmacro) xdut.xctl.vlr
* 80% of 1.8 V
stop when v(drive_a3) > 1.44
run
rusage all
.endc

.include access_figures.inc

.end
