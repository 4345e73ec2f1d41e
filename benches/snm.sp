* bitcell snm bench: read butterfly of one bitcell by DC sweeps
* ==============================================================================
* snm.sp   read butterfly of one bitcell by DC sweeps
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell in read
* ------------------------------------------------------------------------------

Vsupply  vdd  0  {vdd}
Vground  vss  0  0
Vwl      wl   0  {vdd}
Vbl      bl   0  {vdd}
Vblb     blb  0  {vdd}

xcell  bl blb wl vdd vss  bitcell

* ------------------------------------------------------------------------------
* Storage node drive
* ------------------------------------------------------------------------------
* xcell.q and xcell.qb name the cell's own storage nodes after flattening, so
* these resistors reach inside the instance. Each sweep forces one node through
* 1 mohm and leaves the other on 1 Tohm, and both halves of the butterfly come
* from one instance with one mismatch draw.

Vsweep  sweep  0  0
Bforce  force  0  V = {vdd} * v(sweep)
Rq      force  xcell.q   1e-3
Rqb     force  xcell.qb  1e12

* ------------------------------------------------------------------------------
* Butterfly
* ------------------------------------------------------------------------------
* benches/snm.py reads both files from the run folder and prints read_snm_mv.

.control
set wr_singlescale
set wr_vecnames

* q forced, qb read
dc vsweep 0 1 1e-3
wrdata snm_q.dat v(xcell.q) v(xcell.qb)

* qb forced, q read
alter rq  = 1e12
alter rqb = 1e-3
dc vsweep 0 1 1e-3
wrdata snm_qb.dat v(xcell.q) v(xcell.qb)
.endc

.end
