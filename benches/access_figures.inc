* ==============================================================================
* access_figures.inc   read latency, read cycle and energy of the first two accesses
* ==============================================================================

.control
* Edges
* Each time starts at -1, so an edge that never came leaves it negative.
let half = v(vdd_macro)[0] / 2
let t_req1 = -1
let t_ack1f = -1
let t_req2 = -1
let t_ack2 = -1
let t_req2f = -1
let t_ack2f = -1
let t_drive = -1
meas tran t_req1  when v(req)=$&half rise=1
meas tran t_ack1f when v(ack)=$&half fall=1
meas tran t_req2  when v(req)=$&half rise=2
meas tran t_ack2  when v(ack)=$&half rise=2
meas tran t_req2f when v(req)=$&half fall=2
meas tran t_ack2f when v(ack)=$&half fall=2
meas tran t_drive when v(xdut.xctl.verify_loop_request)=$&half rise=1

* Figures
* The cycle is the latency plus the return phase, req falling to ack
* falling. A read that never completed prints 1000 ns for both.
let read_latency_ns = 1000
let read_cycle_ns = 1000
if t_ack2 > 0
  let read_latency_ns = (t_ack2 - t_req2) * 1e9
end
if t_ack2f > 0
  let read_cycle_ns = (t_ack2 - t_req2 + t_ack2f - t_req2f) * 1e9
end
print read_latency_ns read_cycle_ns

* The energy window runs from the write's req to the first input of the
* next access, which the environment holds until 3 ns after the read's
* return phase.
let power = -v(vdd_macro) * i(vmacro)
let energy_pj = 1000
let energy_drive_pj = 1000
let energy_verify_pj = 1000
let energy_read_pj = 1000
if t_ack2f > 0
  meas tran t_next when v(drive_a3)=$&half rise=1
  meas tran e_total integ power from=$&t_req1 to=$&t_next
  meas tran e_drive integ power from=$&t_req1 to=$&t_drive
  meas tran e_verify integ power from=$&t_drive to=$&t_ack1f
  meas tran e_read integ power from=$&t_req2 to=$&t_next
  let energy_pj = e_total * 1e12
  let energy_drive_pj = e_drive * 1e12
  let energy_verify_pj = e_verify * 1e12
  let energy_read_pj = e_read * 1e12
end
print energy_pj energy_drive_pj energy_verify_pj energy_read_pj

.endc
