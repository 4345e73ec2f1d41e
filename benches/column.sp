* sram16x16 column bench: one flipping write through the controller

* ==============================================================================
* column.sp   write acknowledge margin and drive margin of one column
* ==============================================================================

.param vdd=1.8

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

xctl reset req we ack done mt mf row pc_n wl_en wen verify vdd_col 0 controller
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 row vdd_col 0 decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d q done mt mf vdd_col 0 column

* Every cell starts holding 0, so the write of 1 to row 3 flips its cell.

.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd} v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reset, then one write of 1 to row 3. Sources with 100 ps edges feed kit
* buffers. req stays high to the end, so the run stops at ack.

vreset s_reset 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vreq   s_req   0 pwl(0 0 8n 0 8.1n {vdd})
vwe    s_we    0 {vdd}
vd     s_d     0 {vdd}
va0    s_a0    0 {vdd}
va1    s_a1    0 {vdd}
va2    s_a2    0 0
va3    s_a3    0 0

xbuf_reset s_reset 0 0 vdd_env vdd_env reset sky130_fd_sc_hd__buf_2
xbuf_req   s_req   0 0 vdd_env vdd_env req   sky130_fd_sc_hd__buf_2
xbuf_we    s_we    0 0 vdd_env vdd_env we    sky130_fd_sc_hd__buf_2
xbuf_d     s_d     0 0 vdd_env vdd_env d     sky130_fd_sc_hd__buf_2
xbuf_a0    s_a0    0 0 vdd_env vdd_env a0    sky130_fd_sc_hd__buf_2
xbuf_a1    s_a1    0 0 vdd_env vdd_env a1    sky130_fd_sc_hd__buf_2
xbuf_a2    s_a2    0 0 vdd_env vdd_env a2    sky130_fd_sc_hd__buf_2
xbuf_a3    s_a3    0 0 vdd_env vdd_env a3    sky130_fd_sc_hd__buf_2

xinv_ack ack 0 0 vdd_env vdd_env ack_n sky130_fd_sc_hd__inv_1
xinv_q   q   0 0 vdd_env vdd_env q_n   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A 200 ps step with trtol=1 under gear moved no edge of a write and a read
* by more than 20 ps against a 20 ps step. KLU moved the write margin at tt by
* 10 ps of 8.8 ns and took a third of the time.

.option method=gear trtol=1 klu
.tran 200p 200n

.control
save ack wl3 xcol.xc3.q xcol.xc3.qb vdd_col
stop when v(ack) > 1.2
run
rusage all

* Edges
* Each time starts at -1, so an edge that never came leaves it negative.
let top = v(vdd_col)[0]
let half = top / 2
let high = 0.9 * top
let low = 0.1 * top
let t_ack = -1
let t_close = -1
let t_flip = -1
let t_q_high = -1
let t_qb_low = -1
meas tran t_ack    when v(ack)=$&half rise=1
meas tran t_close  when v(wl3)=$&half fall=1
meas tran t_flip   when v(xcol.xc3.q)=$&half rise=1
meas tran t_q_high when v(xcol.xc3.q)=$&high rise=last
meas tran t_qb_low when v(xcol.xc3.qb)=$&low fall=last

* Figures
* A write never acknowledged, or a cell that never flipped, prints a
* margin of -10 ns.
let write_margin_ps = -10000
let drive_margin_ps = -10000
let t_settle = t_q_high
if t_qb_low > t_settle
  let t_settle = t_qb_low
end
if t_ack > 0 & t_q_high > 0 & t_qb_low > 0
  let write_margin_ps = (t_ack - t_settle) * 1e12
end
if t_close > 0 & t_flip > 0
  let drive_margin_ps = (t_close - t_flip) * 1e12
end
print write_margin_ps drive_margin_ps
.endc

.end
