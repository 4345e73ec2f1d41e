* ==============================================================================
* macro_core.inc   the macro with its pins but req and we
* ==============================================================================

.include ../spice/sram16x16.spice

xdut vdd_macro 0 reset req we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ack q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sram16x16

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* A kit buffer drives each of these inputs of the macro from the deck's net
* drive_PIN.

xbuf_reset  drive_reset  0 0 vdd_env vdd_env reset  sky130_fd_sc_hd__buf_2
xbuf_a0     drive_a0     0 0 vdd_env vdd_env a0     sky130_fd_sc_hd__buf_2
xbuf_a1     drive_a1     0 0 vdd_env vdd_env a1     sky130_fd_sc_hd__buf_2
xbuf_a2     drive_a2     0 0 vdd_env vdd_env a2     sky130_fd_sc_hd__buf_2
xbuf_a3     drive_a3     0 0 vdd_env vdd_env a3     sky130_fd_sc_hd__buf_2
xbuf_d0     drive_d0     0 0 vdd_env vdd_env d0     sky130_fd_sc_hd__buf_2
xbuf_d1     drive_d1     0 0 vdd_env vdd_env d1     sky130_fd_sc_hd__buf_2
xbuf_d2     drive_d2     0 0 vdd_env vdd_env d2     sky130_fd_sc_hd__buf_2
xbuf_d3     drive_d3     0 0 vdd_env vdd_env d3     sky130_fd_sc_hd__buf_2
xbuf_d4     drive_d4     0 0 vdd_env vdd_env d4     sky130_fd_sc_hd__buf_2
xbuf_d5     drive_d5     0 0 vdd_env vdd_env d5     sky130_fd_sc_hd__buf_2
xbuf_d6     drive_d6     0 0 vdd_env vdd_env d6     sky130_fd_sc_hd__buf_2
xbuf_d7     drive_d7     0 0 vdd_env vdd_env d7     sky130_fd_sc_hd__buf_2
xbuf_d8     drive_d8     0 0 vdd_env vdd_env d8     sky130_fd_sc_hd__buf_2
xbuf_d9     drive_d9     0 0 vdd_env vdd_env d9     sky130_fd_sc_hd__buf_2
xbuf_d10    drive_d10    0 0 vdd_env vdd_env d10    sky130_fd_sc_hd__buf_2
xbuf_d11    drive_d11    0 0 vdd_env vdd_env d11    sky130_fd_sc_hd__buf_2
xbuf_d12    drive_d12    0 0 vdd_env vdd_env d12    sky130_fd_sc_hd__buf_2
xbuf_d13    drive_d13    0 0 vdd_env vdd_env d13    sky130_fd_sc_hd__buf_2
xbuf_d14    drive_d14    0 0 vdd_env vdd_env d14    sky130_fd_sc_hd__buf_2
xbuf_d15    drive_d15    0 0 vdd_env vdd_env d15    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Every output of the macro loads a kit inverter, which the deck reads.

xinv_ack  ack  0 0 vdd_env vdd_env ack_n  sky130_fd_sc_hd__inv_1
xinv_q0   q0   0 0 vdd_env vdd_env q0_n   sky130_fd_sc_hd__inv_1
xinv_q1   q1   0 0 vdd_env vdd_env q1_n   sky130_fd_sc_hd__inv_1
xinv_q2   q2   0 0 vdd_env vdd_env q2_n   sky130_fd_sc_hd__inv_1
xinv_q3   q3   0 0 vdd_env vdd_env q3_n   sky130_fd_sc_hd__inv_1
xinv_q4   q4   0 0 vdd_env vdd_env q4_n   sky130_fd_sc_hd__inv_1
xinv_q5   q5   0 0 vdd_env vdd_env q5_n   sky130_fd_sc_hd__inv_1
xinv_q6   q6   0 0 vdd_env vdd_env q6_n   sky130_fd_sc_hd__inv_1
xinv_q7   q7   0 0 vdd_env vdd_env q7_n   sky130_fd_sc_hd__inv_1
xinv_q8   q8   0 0 vdd_env vdd_env q8_n   sky130_fd_sc_hd__inv_1
xinv_q9   q9   0 0 vdd_env vdd_env q9_n   sky130_fd_sc_hd__inv_1
xinv_q10  q10  0 0 vdd_env vdd_env q10_n  sky130_fd_sc_hd__inv_1
xinv_q11  q11  0 0 vdd_env vdd_env q11_n  sky130_fd_sc_hd__inv_1
xinv_q12  q12  0 0 vdd_env vdd_env q12_n  sky130_fd_sc_hd__inv_1
xinv_q13  q13  0 0 vdd_env vdd_env q13_n  sky130_fd_sc_hd__inv_1
xinv_q14  q14  0 0 vdd_env vdd_env q14_n  sky130_fd_sc_hd__inv_1
xinv_q15  q15  0 0 vdd_env vdd_env q15_n  sky130_fd_sc_hd__inv_1
