* sram16x16 slow-cell bench: write retried into a cell too slow for one drive

* ==============================================================================
* slow_cell.sp   write retried into a cell too slow for one drive
* ==============================================================================

.param vdd=1.8
.param slow_load=150f

* ------------------------------------------------------------------------------
* Slow cell
* ------------------------------------------------------------------------------
* The project's bitcell with a capacitor on qb, the node that a write of 1
* pulls down. Its static write is unchanged, so it flips in any word line
* long enough, and its flip time grows with the load. The load is chosen so
* that at fs_cold the first drive closes before the cell flips and the long
* drive of the retry does not. A longer access device was tried first, but
* near its write limit the flip time grows so steeply that the band of
* lengths that only the retry writes was under 0.05 um wide.

.subckt bitcell_slow bl blb wl vdd vss
xpd1 q  qb  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xpd2 qb q   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xpu1 q  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 qb q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xax1 bl wl  q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xax2 blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cslow qb vss {slow_load}
.ends

* ------------------------------------------------------------------------------
* Column with its control
* ------------------------------------------------------------------------------
* As in the column bench, the controller sees this one column directly. The
* column is built from the leaf cells, with the slow cell in row 3.

.include ../spice/gates.spice
.include ../spice/decoder.spice
.include ../spice/controller.spice
.include leaf_column.inc

vcol vdd_col 0 {vdd}
venv vdd_env 0 {vdd}

xctl reset req we ack done mt mf row wen_seen pc_n wl_en wen verify vdd_col 0
+ controller
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 row vdd_col 0 decoder
xcol wl0 wl1 wl2 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ pc_n wen verify d q done mt mf vdd_col 0 leaf_column
xc3  bl blb wl3 vdd_col 0 bitcell_slow

.include column_load.inc

* Every cell starts holding 0, so the write of 1 to row 3 flips its cell.

.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd} v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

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

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear trtol=1 klu
.tran 200p 250n

.control
save ack wl3 wen vdd_col q mf bl blb xc3.q xc3.qb
save xctl.verify_mismatch xctl.verify_match xctl.long_drive
stop when v(ack) > 1.2
run

* Write
* A write that never acknowledged stops at the end of the run.
let last = length(time) - 1
let top = v(vdd_col)[0]
let half = top / 2
meas tran mismatch_peak   max v(xctl.verify_mismatch)
meas tran long_drive_peak max v(xctl.long_drive)
meas tran match_peak      max v(xctl.verify_match)
let first_mismatch = 0
if mismatch_peak > half
  let first_mismatch = 1
end
let written = 0
if v(ack)[last] > half & match_peak > half & long_drive_peak > half
  let written = 1
end

* Word-line windows of the first drive and of the long drive, row 3's first
* and third openings, taken only after a finished retry.
let drive_window_ns = -1
let retry_window_ns = -1
if written > 0
  meas tran t_open1  when v(wl3)=$&half rise=1
  meas tran t_close1 when v(wl3)=$&half fall=1
  meas tran t_open3  when v(wl3)=$&half rise=3
  meas tran t_close3 when v(wl3)=$&half fall=3
  let drive_window_ns = (t_close1 - t_open1) * 1e9
  let retry_window_ns = (t_close3 - t_open3) * 1e9
end

* Residue at the long drive
* The lower bitline, in per cent of vdd, as wen rises through 10% of vdd for
* the long drive, taken only after a finished retry; any other write leaves
* 0. A drive opens its word line only once wen_seen is up, and by then the
* driver has taken the written bitline to ground (0.03% of vdd at fs_cold),
* so the residue is read where the driver first meets the bitlines.
let low = 0.1 * top
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb))) / 2
let lower_long = 0
if written > 0
  meas tran t_long when v(wen)=$&low rise=2
  meas tran lower_long find lower at=$&t_long
end
let residue_long_pct = 100 * lower_long / top

* Read
* Resume to the fall of ack, then to the read's ack, as in the column
* bench. The cell and the read's q must both hold 1.
if written > 0
  delete all
  stop when v(ack) < 0.6
  resume
  let last = length(time) - 1
  if v(ack)[last] < 0.6
    delete all
    stop when v(ack) > 1.2
    resume
  end
end
let last = length(time) - 1
let held = 0
if v(xc3.q)[last] > 0.9 * top & v(xc3.qb)[last] < 0.1 * top & v(q)[last] > half & v(ack)[last] > half
  let held = 1
end
let ok = first_mismatch * written * held
rusage all
print first_mismatch written held ok drive_window_ns retry_window_ns residue_long_pct
.endc

.end
