* sram16x16 slow-cell bench: write retried into a cell too slow for one drive

* ==============================================================================
* slow_cell.sp   write retried into a cell too slow for one drive
* ==============================================================================

.param vdd=1.8
.param slow_load=95f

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
* Column
* ------------------------------------------------------------------------------
* The column of the macro built from its leaf cells, with the slow cell in
* row 3. The bitlines carry the sum of the extracted column's capacitors on
* them; redo both values when the column layout changes.

.subckt slow_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 pc_n wen verify d q done mt mf vdd vss
xc0  bl blb wl0  vdd vss bitcell
xc1  bl blb wl1  vdd vss bitcell
xc2  bl blb wl2  vdd vss bitcell
xc3  bl blb wl3  vdd vss bitcell_slow
xc4  bl blb wl4  vdd vss bitcell
xc5  bl blb wl5  vdd vss bitcell
xc6  bl blb wl6  vdd vss bitcell
xc7  bl blb wl7  vdd vss bitcell
xc8  bl blb wl8  vdd vss bitcell
xc9  bl blb wl9  vdd vss bitcell
xc10 bl blb wl10 vdd vss bitcell
xc11 bl blb wl11 vdd vss bitcell
xc12 bl blb wl12 vdd vss bitcell
xc13 bl blb wl13 vdd vss bitcell
xc14 bl blb wl14 vdd vss bitcell
xc15 bl blb wl15 vdd vss bitcell
xpre bl blb pc_n vdd precharge
xwd  bl blb d wen vdd vss write_driver
xdet bl blb d verify done mt mf q vdd vss detector
cbl  bl  vss 7.8f
cblb blb vss 7.9f
.ends

* ------------------------------------------------------------------------------
* Column with its control
* ------------------------------------------------------------------------------
* As in the column bench, the controller sees this one column directly.

.include ../spice/gates.spice
.include ../spice/decoder.spice
.include ../spice/controller.spice

vcol vdd_col 0 {vdd}
venv vdd_env 0 {vdd}

xctl reset req we ack done mt mf row pc_n wl_en wen verify vdd_col 0 controller
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 row vdd_col 0 decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d q done mt mf vdd_col 0 slow_column

* ------------------------------------------------------------------------------
* Other fifteen columns
* ------------------------------------------------------------------------------
* The loads of the column bench: the gates and wire that each other column
* hangs on the control lines and on the word line of row 3.

.subckt column_gates wl pc_n wen verify vdd vss
xal vss wl     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xar vdd wl     vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xpl vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xpr vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xpe vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwn vss wen    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwp vdd wen    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwl vss wen    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.290 nrs=0.290
xwr vdd wen    vdd vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.290 nrs=0.290
xvt vss verify vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xvf vdd verify vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xut vdd verify vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xuf vdd verify vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
cwl  wl     vss 2.3f
cpc  pc_n   vss 0.95f
cwen wen    vss 7.4f
cver verify vss 10.6f
.ends

xg1  wl3 pc_n wen verify vdd_col 0 column_gates
xg2  wl3 pc_n wen verify vdd_col 0 column_gates
xg3  wl3 pc_n wen verify vdd_col 0 column_gates
xg4  wl3 pc_n wen verify vdd_col 0 column_gates
xg5  wl3 pc_n wen verify vdd_col 0 column_gates
xg6  wl3 pc_n wen verify vdd_col 0 column_gates
xg7  wl3 pc_n wen verify vdd_col 0 column_gates
xg8  wl3 pc_n wen verify vdd_col 0 column_gates
xg9  wl3 pc_n wen verify vdd_col 0 column_gates
xg10 wl3 pc_n wen verify vdd_col 0 column_gates
xg11 wl3 pc_n wen verify vdd_col 0 column_gates
xg12 wl3 pc_n wen verify vdd_col 0 column_gates
xg13 wl3 pc_n wen verify vdd_col 0 column_gates
xg14 wl3 pc_n wen verify vdd_col 0 column_gates
xg15 wl3 pc_n wen verify vdd_col 0 column_gates

cpc  pc_n   0 8f
cwen wen    0 8f
cver verify 0 8f
cwle wl_en  0 6f

* Every cell starts holding 0, so the write of 1 to row 3 flips its cell.

.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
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
save ack wl3 vdd_col q mf xctl.vaf xctl.vat xctl.rdl xcol.xc3.q xcol.xc3.qb
stop when v(ack) > 1.2
run

* Write
* A write that never acknowledged stops at the end of the run.
let last = length(time) - 1
let top = v(vdd_col)[0]
let half = top / 2
meas tran vaf_peak max v(xctl.vaf)
meas tran rdl_peak max v(xctl.rdl)
meas tran vat_peak max v(xctl.vat)
let first_mismatch = 0
if vaf_peak > half
  let first_mismatch = 1
end
let written = 0
if v(ack)[last] > half & vat_peak > half & rdl_peak > half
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
if v(xcol.xc3.q)[last] > 0.9 * top & v(xcol.xc3.qb)[last] < 0.1 * top & v(q)[last] > half & v(ack)[last] > half
  let held = 1
end
let ok = first_mismatch * written * held
rusage all
print first_mismatch written held ok drive_window_ns retry_window_ns
.endc

.end
