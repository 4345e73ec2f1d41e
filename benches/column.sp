* sram16x16 column bench: flipping write and immediate read of one column

* ==============================================================================
* column.sp   flipping write and immediate read of one column
* ==============================================================================

.param vdd=1.8

.include column_circuit.inc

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
set cell_q    = xcol.xc3_q
set cell_qb   = xcol.xc3_qb
set bitline   = xcol.bl
set bitline_b = xcol.blb
save ack wl3 wen vdd_col $cell_q $cell_qb $bitline $bitline_b

* Write
stop when v(ack) > 1.2
run

* Edges of the write
* Each time starts at -1, so an edge that never came leaves it negative.
let top = v(vdd_col)[0]
let half = top / 2
let high = 0.9 * top
let low = 0.1 * top
let t_ack = -1
let t_open = -1
let t_wl_close = -1
let t_wen_close = -1
let t_flip = -1
let t_q_high = -1
let t_qb_low = -1
let t_verify = -1
meas tran t_ack      when v(ack)=$&half rise=1
meas tran t_open     when v(wl3)=$&half rise=1
meas tran t_wl_close when v(wl3)=$&half fall=1
meas tran t_flip     when v($cell_q)=$&half rise=1
meas tran t_q_high   when v($cell_q)=$&high rise=last
meas tran t_qb_low   when v($cell_qb)=$&low fall=last
meas tran t_verify   when v(wl3)=$&low rise=2
if t_open > 0
  meas tran t_wen_close when v(wen)=$&half fall=1 td=$&t_open
end

* Drive close
* The earlier of the word line and wen falling through half supply. wen
* holds until the row has closed, so the word line ended the drive at all
* five corners, 0.8 to 2.6 ns ahead of wen.
let t_close = t_wl_close
if t_wen_close > 0
  if t_close < 0 | t_wen_close < t_close
    let t_close = t_wen_close
  end
end

* Write figures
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

* Precharge residue
* The lower bitline, in per cent of vdd, as the next word line rises through
* 10% of vdd: the verify after the drive, and the read that follows the
* write's ack at once. The access devices are still off at that point, so the
* figure holds what the precharge left. At half supply the read itself has
* already taken about 5% of vdd off the bitline at fast_hot. A word line that
* never opened leaves 0.
let lower = (v($bitline) + v($bitline_b) - abs(v($bitline) - v($bitline_b))) / 2
let t_next = -1
let lower_verify = 0
let lower_next = 0
if t_ack > 0
  meas tran t_next when v(wl3)=$&low rise=1 td=$&t_ack
end
if t_verify > 0
  meas tran lower_verify find lower at=$&t_verify
end
if t_next > 0
  meas tran lower_next find lower at=$&t_next
end
let residue_verify_pct = 100 * lower_verify / top
let residue_next_pct = 100 * lower_next / top
let residue_pct = residue_verify_pct
if residue_next_pct < residue_pct
  let residue_pct = residue_next_pct
end

rusage all
print write_margin_ps drive_margin_ps residue_pct residue_verify_pct residue_next_pct
.endc

.end
