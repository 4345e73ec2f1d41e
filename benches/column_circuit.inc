* ==============================================================================
* column_circuit.inc   one column with its control, stimulus and loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Column with its control
* ------------------------------------------------------------------------------
* The controller sees this one column directly, with no completion tree, so
* its acknowledge is the earliest the macro can give.

.include ../spice/gates.spice
.include ../spice/decoder.spice
.include ../spice/column.spice
.include ../spice/controller.spice

vcol vdd_col 0 {vdd}
venv vdd_env 0 {vdd}

xctl reset req we ack done mt mf row wen_seen pc_n wl_en wen verify vdd_col 0
+ controller
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 row vdd_col 0 decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d q done mt mf vdd_col 0 column

.include column_load.inc

* Every cell starts holding 0, so the write of 1 to row 3 flips its cell.

.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_qb)={vdd} v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd} v(xcol.xc3_q)=0 v(xcol.xc3_qb)={vdd}
.ic v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)=0 v(xcol.xc5_qb)={vdd} v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)=0 v(xcol.xc7_qb)={vdd}
.ic v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd} v(xcol.xc9_q)=0 v(xcol.xc9_qb)={vdd} v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)=0 v(xcol.xc11_qb)={vdd}
.ic v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)=0 v(xcol.xc13_qb)={vdd} v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd} v(xcol.xc15_q)=0 v(xcol.xc15_qb)={vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reset, then a write of 1 to row 3 and at once a read of the same row. Sources
* with 100 ps edges feed kit buffers. req falls at ack and rises again as soon
* as ack falls, and we goes low at the write's ack, which the handshake allows.

vreset s_reset 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vhold  s_hold  0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vd     s_d     0 {vdd}
va0    s_a0    0 {vdd}
va1    s_a1    0 {vdd}
va2    s_a2    0 0
va3    s_a3    0 0

xbuf_reset s_reset 0 0 vdd_env vdd_env reset sky130_fd_sc_hd__buf_2
xbuf_hold  s_hold  0 0 vdd_env vdd_env hold  sky130_fd_sc_hd__buf_2
xbuf_d     s_d     0 0 vdd_env vdd_env d     sky130_fd_sc_hd__buf_2
xbuf_a0    s_a0    0 0 vdd_env vdd_env a0    sky130_fd_sc_hd__buf_2
xbuf_a1    s_a1    0 0 vdd_env vdd_env a1    sky130_fd_sc_hd__buf_2
xbuf_a2    s_a2    0 0 vdd_env vdd_env a2    sky130_fd_sc_hd__buf_2
xbuf_a3    s_a3    0 0 vdd_env vdd_env a3    sky130_fd_sc_hd__buf_2

xreq   hold ack 0 0 vdd_env vdd_env req sky130_fd_sc_hd__nor2_2
xset   reset 0 0 vdd_env vdd_env set_n sky130_fd_sc_hd__inv_1
xwe    ack 0 set_n 0 0 vdd_env vdd_env s_we sky130_fd_sc_hd__dfstp_1
xbuf_we s_we 0 0 vdd_env vdd_env we sky130_fd_sc_hd__buf_2

xinv_ack ack 0 0 vdd_env vdd_env ack_n sky130_fd_sc_hd__inv_1
xinv_q   q   0 0 vdd_env vdd_env q_n   sky130_fd_sc_hd__inv_1

