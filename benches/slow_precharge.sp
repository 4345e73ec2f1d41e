* sram16x16 slow-precharge bench: flipping write and read on heavy bitlines

* ==============================================================================
* slow_precharge.sp   flipping write and read on heavy bitlines
* ==============================================================================

.param vdd=1.8
.param bitline_load=120f

* ------------------------------------------------------------------------------
* Column with its control
* ------------------------------------------------------------------------------
* As in the column bench, the controller sees this one column directly. The
* column is built from the leaf cells, and each bitline carries bitline_load
* beyond its own wire, so that the precharge is several times slower. The
* same write and read then run again without it, for the slow-down.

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
+ pc_n wen verify d q done mt mf vdd_col 0 leaf_column bitline_load={bitline_load}
xc3  bl blb wl3 vdd_col 0 bitcell

.include column_load.inc

* Every cell starts holding 0, so the write of 1 to row 3 flips its cell.

.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd} v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* ------------------------------------------------------------------------------
* Trip point probe
* ------------------------------------------------------------------------------
* As in the column bench: a library detector outside the column, precharge
* off and blb at vdd, whose bl is ramped slowly after the accesses. The
* level of bl at which rail f crosses half supply is the trip point.

vtrip    vdd_trip 0 {vdd}
vtrip_bl trip_bl  0 pwl(0 {vdd} 1 {vdd})
xtrip trip_bl vdd_trip 0 0 vdd_trip trip_done trip_mt trip_mf trip_q vdd_trip 0
+ detector

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reset, then a write of 1 to row 3 and at once a read of the same row, as in
* the column bench.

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
* The run ends at 250 ns, which bounds the wait for each acknowledge.

.option method=gear trtol=1 klu
.tran 200p 250n

.control
save ack req wl3 pc_n vdd_col q bl blb xc3.q xc3.qb
save xcol.xdet.t xcol.xdet.f xctl.verify_mismatch trip_bl xtrip.f

* Write and read
* The first pass has the bench's bitline load and the second none, with the
* mismatch of the sample kept. Each runs to the write's ack, to its fall and
* to the read's ack. A resume after the end of the run would start it again,
* so each one waits on the stop before it.
foreach pass 1 2
  if $pass = 2
    alterparam bitline_load=0
    reset
  end
  delete all
  stop when v(ack) > 1.2
  run
  let last = length(time) - 1
  if v(ack)[last] > 1.2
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
  if $pass = 1
    set loaded_plot = $curplot
  else
    set bare_plot = $curplot
  end
end

* Trip point
* A third transient, with the column and its environment unpowered, ramps
* the probe's bl from vdd to 0 in 10 us, slow enough for the rail to follow
* its static level (column bench). A probe that never tripped leaves 0.
setplot $loaded_plot
let top = v(vdd_col)[0]
let half = top / 2
set top_text = "$&top"
set half_text = "$&half"
delete all
alter vcol dc = 0
alter venv dc = 0
alter @vtrip_bl[pwl] = [ 0 $top_text 100n $top_text 10.1u 0 ]
tran 10n 10.1u
let t_trip = -1
let trip = 0
meas tran t_trip when v(xtrip.f)=$half_text rise=1
if t_trip > 0
  meas tran trip find v(trip_bl) at=$&t_trip
end
set trip_text = "$&trip"

* Access without the load
* Acknowledge times from the start of the run, and the precharge after the
* drive: from pc_n falling through half supply to the lower bitline rising
* through the trip point. An edge that never came leaves -1.
setplot $bare_plot
let top = v(vdd_col)[0]
let half = top / 2
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb))) / 2
let t_bare_write = -1
let t_bare_read = -1
let t_bare_drive = -1
let t_bare_precharge = -1
let t_bare_restored = -1
meas tran t_bare_write when v(ack)=$&half rise=1
meas tran t_bare_read  when v(ack)=$&half rise=2
meas tran t_bare_drive when v(wl3)=$&half rise=1
if t_bare_drive > 0
  meas tran t_bare_precharge when v(pc_n)=$&half fall=1 td=$&t_bare_drive
end
if t_bare_precharge > 0 & $trip_text > 0
  meas tran t_bare_restored when lower=$trip_text rise=1 td=$&t_bare_precharge
end
let bare_precharge = -1
if t_bare_restored > 0
  let bare_precharge = t_bare_restored - t_bare_precharge
end
set bare_write_text = "$&t_bare_write"
set bare_read_text = "$&t_bare_read"
set bare_precharge_text = "$&bare_precharge"

* Access with the load
setplot $loaded_plot
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb))) / 2
let low = 0.1 * top
let last = length(time) - 1
let t_write_ack = -1
let t_read_ack = -1
let t_drive = -1
let t_precharge = -1
let t_restored = -1
let t_verify = -1
let t_next = -1
meas tran t_write_ack when v(ack)=$&half rise=1
meas tran t_read_ack  when v(ack)=$&half rise=2
meas tran t_drive     when v(wl3)=$&half rise=1
meas tran t_verify    when v(wl3)=$&low rise=2
if t_drive > 0
  meas tran t_precharge when v(pc_n)=$&half fall=1 td=$&t_drive
end
if t_precharge > 0 & $trip_text > 0
  meas tran t_restored when lower=$trip_text rise=1 td=$&t_precharge
end
if t_write_ack > 0
  meas tran t_next when v(wl3)=$&low rise=1 td=$&t_write_ack
end

* Lower bitline against the trip point
* At the rise through 10% of vdd of the verify's word line and of the next
* read's, as the residue of the column bench. Both detector rails must be
* low as the verify opens, so that its match comes from the cell and not
* from a rail the drive left set. A word line that never opened leaves 0.
let lower_verify = 0
let lower_next = 0
let rails_reset = 0
if t_verify > 0
  meas tran lower_verify find lower at=$&t_verify
  meas tran rail_t find v(xcol.xdet.t) at=$&t_verify
  meas tran rail_f find v(xcol.xdet.f) at=$&t_verify
  if rail_t < half & rail_f < half
    let rails_reset = 1
  end
end
if t_next > 0
  meas tran lower_next find lower at=$&t_next
end

* Figures
* retried is 1 when the first verify mismatched and the write drove again.
meas tran mismatch_peak max v(xctl.verify_mismatch)
let retried = 0
if mismatch_peak > half
  let retried = 1
end
let written = 0
if t_write_ack > 0 & v(xc3.q)[last] > 0.9 * top & v(xc3.qb)[last] < 0.1 * top
  let written = 1
end
let read_right = 0
if t_read_ack > 0 & v(ack)[last] > half & v(q)[last] > half
  let read_right = 1
end
let trip_mv = 1000 * $trip_text
let lower_verify_mv = 1000 * lower_verify
let lower_next_mv = 1000 * lower_next
let margin_mv = lower_verify_mv - trip_mv
if lower_next_mv - trip_mv < margin_mv
  let margin_mv = lower_next_mv - trip_mv
end
if trip_mv <= 0
  let margin_mv = -10000
end
let write_ack_ns = 1e9 * t_write_ack
let read_ack_ns = 1e9 * t_read_ack
let bare_write_ack_ns = 1e9 * $bare_write_text
let bare_read_ack_ns = 1e9 * $bare_read_text
let slowdown_ns = -1000
if t_read_ack > 0 & $bare_read_text > 0
  let slowdown_ns = read_ack_ns - bare_read_ack_ns
end
let precharge_ns = -1
if t_restored > 0
  let precharge_ns = 1e9 * (t_restored - t_precharge)
end
let bare_precharge_ns = 1e9 * $bare_precharge_text
let precharge_ratio = 0
if precharge_ns > 0 & bare_precharge_ns > 0
  let precharge_ratio = precharge_ns / bare_precharge_ns
end
let ok = 0
if written > 0 & read_right > 0 & rails_reset > 0 & margin_mv > 0 & slowdown_ns > 0
  let ok = 1
end

rusage all
print ok written read_right rails_reset retried trip_mv lower_verify_mv lower_next_mv margin_mv
print write_ack_ns read_ack_ns bare_write_ack_ns bare_read_ack_ns slowdown_ns
print precharge_ns bare_precharge_ns precharge_ratio
.endc

.end
