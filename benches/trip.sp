* sram16x16 trip bench: detector trip point against the high bitline

* ==============================================================================
* trip.sp   detector trip point against the high bitline
* ==============================================================================

.param vdd=1.8

.include column_circuit.inc

* ------------------------------------------------------------------------------
* Trip point probe
* ------------------------------------------------------------------------------
* A detector of the library on its own supply, outside the column, with the
* precharge off and blb at vdd. Its bl holds at vdd through the access, and
* a slow ramp after it gives the trip point: the level of bl at which rail f
* crosses half supply. It probes the f side because bl is the high bitline
* of this write.

vtrip    vdd_trip 0 {vdd}
vtrip_bl trip_bl  0 pwl(0 {vdd} 1 {vdd})
xtrip trip_bl vdd_trip 0 0 vdd_trip trip_done trip_mt trip_mf trip_q vdd_trip 0
+ detector


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A 200 ps step with trtol=1 under gear moved no edge of a write and a read
* by more than 20 ps against a 20 ps step. KLU moved the write margin at tt by
* 10 ps of 8.8 ns and took a third of the time.
*
* The run ends at 100 ns, which bounds the wait for the write's ack. A write
* retried once acknowledged at 47.5 ns at fs_cold (slow_cell bench), and the
* write here at 38.6 ns at slow_cold. A write never acknowledged keeps
* retrying to the end of the run, which cost 110 s at tt when it was 200 ns.
*
* The operating point's plain Newton failed after 100 iterations at every
* corner before gmin stepping found it, so noopiter starts with gmin
* stepping; no printed edge moved at the five corners.
*
* bypass=1 skips a device whose terminal voltages moved less than the
* tolerances since its last evaluation; ngspice 45 leaves it off unless set.
* At tt and slow_cold, each with 40 mismatch samples, it moved no margin by
* more than 0.4% and no edge by more than 30 ps, in a fifth to a quarter less
* CPU time.

.option method=gear trtol=1 klu noopiter bypass=1
.tran 200p 100n

.control

* Probes
set bitline   = xcol.bl
set bitline_b = xcol.blb
save ack wl3 vdd_col $bitline $bitline_b trip_bl xtrip.f

* Write
stop when v(ack) > 1.2
run

* Edges
* Each time starts at -1, so an edge that never came leaves it negative.
let top = v(vdd_col)[0]
let half = top / 2
let low = 0.1 * top
let t_ack = -1
let t_verify = -1
meas tran t_ack    when v(ack)=$&half rise=1
meas tran t_verify when v(wl3)=$&low rise=2

* Read after the write
* Resume to the fall of ack, to the next rise of the word line through 10%
* of vdd, which t_next measures, and on to the close of that read's word
* line, the last edge that a figure takes, and end the run there. A stop
* moves the time points after it, so the stops at the fall of ack and at
* t_next are kept and the figures before them keep their points. A word line
* still open at the fall of ack first closes, so the stop falls on the rise
* that t_next measures. A resume after the end of the run would start it
* again, so each one waits on the stop before it.
if t_ack > 0
  delete all
  stop when v(ack) < 0.6
  resume
  let last = length(time) - 1
  if v(ack)[last] < 0.6
    delete all
    if v(wl3)[last] > low
      stop when v(wl3) < $&low
      resume
      delete all
    end
    let last = length(time) - 1
    if v(wl3)[last] < low
      stop when v(wl3) > $&low
      resume
      delete all
      let last = length(time) - 1
      if v(wl3)[last] > low
        stop when v(wl3) < $&low
        resume
        delete all
      end
    end
  end
end

* Next word line
let t_next = -1
if t_ack > 0
  meas tran t_next when v(wl3)=$&low rise=1 td=$&t_ack
end

* Word-line windows
* Each runs from the rise of row 3's word line through 10% of vdd to its fall
* through 10%: the drive, the verify and the read after the write's ack.
let t_drive_open = -1
let t_drive_shut = -1
let t_verify_shut = -1
let t_read_shut = -1
meas tran t_drive_open when v(wl3)=$&low rise=1
meas tran t_drive_shut when v(wl3)=$&low fall=1
if t_verify > 0
  meas tran t_verify_shut when v(wl3)=$&low fall=1 td=$&t_verify
end
if t_next > 0
  meas tran t_read_shut when v(wl3)=$&low fall=1 td=$&t_next
end

* High bitline
* The lowest level of the bitline that is not discharged, in each window. A
* window that never closed leaves 0.
let upper = (v($bitline) + v($bitline_b) + abs(v($bitline) - v($bitline_b))) / 2
let high_drive = 0
let high_verify = 0
let high_read = 0
if t_drive_open > 0 & t_drive_shut > 0
  meas tran high_drive min upper from=$&t_drive_open to=$&t_drive_shut
end
if t_verify > 0 & t_verify_shut > 0
  meas tran high_verify min upper from=$&t_verify to=$&t_verify_shut
end
if t_next > 0 & t_read_shut > 0
  meas tran high_read min upper from=$&t_next to=$&t_read_shut
end
let high_drive_mv = 1000 * high_drive
let high_verify_mv = 1000 * high_verify
let high_read_mv = 1000 * high_read

* Trip point
* A second transient, with the column and its environment unpowered, ramps
* the probe's bl from vdd to 0 in 10 us. The rail lags its static level near
* the trip, so a ramp within the access reads low: at tt a 20 ns ramp read
* 694 mV and a 500 ns one 794 mV, against 806 mV here and 807 mV at DC. DC
* analysis is no measure either, since a rail left high with its keeper off
* is held by leakage alone: operating points found it latched 87 mV above
* this trip at slow_cold. Under mismatch the probe has its own devices, so
* its trip stands for a detector like the column's, not for that one. A
* probe that never tripped leaves a trip of 0 and a margin of -10 V.
set tran_plot = $curplot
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
setplot $tran_plot
let trip_mv = 1000 * $trip_text
let trip_margin_mv = -10000
if trip_mv > 0
  let trip_margin_mv = high_drive_mv - trip_mv
  if high_verify_mv - trip_mv < trip_margin_mv
    let trip_margin_mv = high_verify_mv - trip_mv
  end
  if high_read_mv - trip_mv < trip_margin_mv
    let trip_margin_mv = high_read_mv - trip_mv
  end
end

rusage all
print trip_mv high_drive_mv high_verify_mv high_read_mv trip_margin_mv
.endc

.end
