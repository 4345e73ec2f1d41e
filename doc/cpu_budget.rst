.. ==============================================================================
.. cpu_budget.rst   CPU cost of the whole sign-off against its budget
.. ==============================================================================

CPU budget
==========

The whole sign-off, both configurations with their planted faults, has a
budget of 210 CPU minutes, so that a machine of two cores finishes it in about
105 minutes, inside CI's hard limit of 120. ngspice runs one thread a run. The
counts below are ngspice's own, from ``rusage all`` at the end of each run,
unless a row says otherwise.

1 Where the time goes
---------------------

1.1 Before the cuts
~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 310c5bb (run from 2026-12-24 23:43 UTC),
with the machine's eight cores and six jobs, took 62.5 minutes. ngspice's own
elapsed times of the 201 runs that print them add up to 17,181 s (286
minutes); the model bench's runs and the snm bench's 200 runs print none, and
add about 25 minutes. On two cores that is about 160 minutes. The table below
gives each bench's runs and the elapsed time of one run in that sign-off.
Only the elapsed times were kept from it; the rusage detail of the benches
that changed is in section 1.2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Elapsed a run
   * - pattern
     - 5
     - 1,447 to 1,748 s
   * - access
     - 5
     - 413 to 559 s
   * - hold
     - 2
     - 361 and 372 s
   * - retry
     - 3
     - 100 to 205 s
   * - startup
     - 5
     - 150 to 173 s
   * - opposite
     - 2
     - 55 and 103 s
   * - slow_cell
     - 1
     - 26 s
   * - column
     - 165
     - 8 to 25 s, median 14 s
   * - snm
     - 200
     - not printed
   * - model
     - 5 corners of 7 runs
     - 218 to 239 s a corner, wall time
   * - planted faults
     - 4
     - 421 s wall for the four

1.2 Benches that changed, as they were
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The access, hold and column runs below were made on 2026-12-25 on the bench
as it was before its cut, in a copy of the project, each with ``signoff sim
signoff/sram16x16.toml BENCH --corner CORNER -j 1`` and up to seven other
runs on the machine's eight cores, so their seconds compare only roughly with
section 3. The two pattern runs are the earlier budget's, of 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points (rejected)
     - Newton iterations
     - Elapsed
   * - pattern, tt (from the earlier budget, 2026-12-24)
     - 17,015 (4,034)
     - 88,888
     - 1,725 s
   * - pattern, slow_cold, output delay 5 ns (2026-12-24)
     - 15,096 (3,831)
     - 93,118
     - 1,472 s
   * - access, six accesses, fast_hot
     - 4,541 (1,317)
     - 18,851
     - 549 s
   * - access, six accesses, slow_cold
     - 5,044 (1,493)
     - 22,164
     - 576 s
   * - hold, 20 ns step, fast_hot
     - 5,085 (2)
     - 15,774
     - (not kept)
   * - column, tt, 41 runs
     - (not summed)
     - (not summed)
     - 588 CPU s for the 41
   * - column, slow_cold, 41 runs
     - (not summed)
     - (not summed)
     - 667 CPU s for the 41

1.3 What sets the pattern bench's time points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pattern bench was cut short at 2.6 us, which holds the 16 checkerboard
writes, the first read and inverse writes, 41 edges of ack in all, and run at
tt with every time point written out. Its 4,308 accepted time points fall as
the table below gives; an active window runs from an edge of req to the edge
of ack that follows it, plus 1 ns.

.. list-table::
   :header-rows: 1

   * - Window
     - Windows
     - Accepted points a window
   * - write (req to ack about 12.4 ns)
     - 18
     - 159
   * - read (req to ack about 3.4 ns)
     - 3
     - 60
   * - return to zero (about 1.2 ns)
     - 20
     - 27
   * - between accesses (6 clocks of 20 ns)
     - 20
     - 35, 496 of them at steps of 1 ns or more

The macro's own edges set the points: a write keeps some part of the macro
switching for 12.4 ns (decoder, word line, drive, verify read, completion),
and the step stays between 30 and 150 ps throughout. Each input edge from the
bridges is a breakpoint that cuts the step, and after each active window the
step takes about eight points to grow back to 5 ns. Of the 5,891 points tried,
1,583 (27%) were rejected by the truncation error test. Device evaluation
(matrix load) took 410 s of the 512 s transient, 12.3 ms an iteration, at 5.7
iterations a point tried. XSPICE holds trtol at 1 while the deck has a code
model, unless ``set xtrtol`` gives another value.

1.4 The whole-macro expansion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every whole-macro run spends its first tens of seconds on subcircuit and
parameter expansion and parsing (28.7 s and 11.3 s in the shortened pattern
run above, 15 to 39 s and 6 to 21 s in the pattern runs of section 2.7; the
Toolchain notes, section 2, give 84 s and 30 s from an earlier access
bench). Each kit MOSFET instance is a subcircuit that defines its own 48
binned BSIM4 .model cards, because the cards depend on the instance's w, l,
nf and mult, so the deck grows by about 166 lines a device. On chains of kit
devices run here, 250, 500, 1,000, 2,000 and 4,000 devices gave 48,738,
90,363, 173,613, 340,113 and 673,113 lines, and took 0.71, 1.38, 2.47, 7.72
and 16.8 s of expansion, 1.4, 2.5, 8.0, 17.1 and 36.1 s in all; about 23% of
the time before the first time point was in string compares. signoff
supplies the models and drops a deck's own copies, so a deck cannot place the
cards once. Only fewer whole-macro runs cut this cost: the environment bench
starts from the written array of the access bench's write, so that write is
not simulated twice.

The operating point adds to this fixed cost. Its Newton iterations cost about
0.3 s each against about 15 ms for a transient iteration, and the whole macro
takes 74 of them at tt and up to 340 at slow_cold (section 2.1.1). The model
bench's whole-macro read at tt, run alone with rusage added, took 106 s: 28 s
of expansion, 9 s of parsing, about 55 s for its operating point of 193
iterations and 23 s for its transient.

2 Cuts and tries
----------------

2.1 Pattern bench
~~~~~~~~~~~~~~~~~

Each try below ran the shortened pattern bench of section 1.3 at tt, against
a reference with a 100 ps step and reltol=1e-3 (same deck otherwise). The
edges compared are ack's, through its kit inverter, at half of vdd, each
matched to the nearest edge of the reference. xtrtol is the control
variable that sets trtol where XSPICE would hold it at 1. All runs shared the
machine with up to seven others, so their analysis times compare only
roughly.

.. list-table::
   :header-rows: 1

   * - Try
     - Points (rejected)
     - Iterations
     - Analysis
     - Bits, errors
     - ack against the reference, worst and mean
   * - reference: 100 ps step, reltol=1e-3
     - 31,529 (2,491)
     - 107,061
     - 1,862 s
     - 32, 0
     - (reference)
   * - bench as it is: 5 ns step, trap, reltol=2e-3
     - 5,891 (1,583)
     - 33,351
     - 535 s
     - 32, 0
     - 343 ps, 85 ps
   * - xtrtol=2
     - 3,913 (959)
     - 26,349
     - 427 s
     - 32, 0
     - 1,183 ps, 194 ps
   * - xtrtol=3
     - 2,821 (604)
     - 21,624
     - 384 s
     - 32, 0
     - 1,173 ps, 467 ps; q1 crossed half of vdd 21 times, the reference 18
   * - xtrtol=7
     - 1,549 (216)
     - 17,844
     - 290 s
     - 24, 8
     - read wrong
   * - xtrtol=2, reltol=1e-3
     - 5,928 (1,580)
     - 33,624
     - 603 s
     - 32, 0
     - 351 ps, 80 ps
   * - gear, xtrtol=2
     - 6,440 (1,896)
     - 35,781
     - 635 s
     - 32, 0
     - 557 ps, 151 ps; q1 crossed 20 times
   * - xmu=0.4
     - 5,617 (1,560)
     - 32,917
     - 566 s
     - 32, 0
     - 745 ps, 311 ps
   * - xmu=0.4, xtrtol=2
     - 3,728 (949)
     - 27,384
     - 507 s
     - 32, 0
     - 1,660 ps, 595 ps; q1 crossed 20 times
   * - vntol=1e-4
     - 5,904 (1,562)
     - 31,706
     - 547 s
     - 32, 0
     - 271 ps, 77 ps
   * - vntol=1e-3
     - 5,925 (1,580)
     - 30,609
     - 538 s
     - 32, 0
     - 321 ps, 76 ps
   * - bypass=1
     - 5,915 (1,572)
     - 33,141
     - 434 s
     - 32, 0
     - 263 ps, 84 ps
   * - bypass=1, vntol=1e-4
     - 5,887 (1,557)
     - 31,627
     - 420 s
     - 32, 0
     - 269 ps, 65 ps

Only bypass=1 was kept. Every try that cut the time points moved ack
further from the reference than the bench did: xtrtol=2 cut the analysis by
20% but shortened four returns to zero by 0.4 to 1.2 ns of their 1.2 ns (one
step of 155 ps went from req falling to ack_n high), xtrtol=7 read 8 bits
wrong, and xtrtol=2 with reltol=1e-3 held the edges at the bench's cost. xmu,
which damps the trapezoidal rule's ringing seen on ack_n between accesses,
did not cut the rejected points. vntol cut the iterations by up to 8% but not
the time. bypass=1 kept the time points and iterations and cut the matrix
load from 433 to 337 s, the analysis by 19%, with ack as close to the
reference as before. The two q outputs differ from the reference only before
the first read, where their latch settles either way at the operating point.

Whole runs with bypass=1, each with ``signoff sim signoff/sram16x16.toml
pattern --corner CORNER -j 1`` beside up to seven other runs, read 512 of 512
bits with no error at tt and slow_cold, in 1,068 and 1,097 s, with 83,812 and
85,420 iterations; the two-core run of section 2.7 had taken 1,372 and
1,527 s, with 83,592 and 85,225, without it.

bypass=1 was also tried on the other whole-macro benches, which it moved: on
the access bench at tt the energy went from 12.50 to 13.04 pJ (4.3%), with
no CPU saved (147 against 134 s); on the startup bench the standby current
went from 35.6 to 40.0 nA at tt and from 10.2 to 13.5 nA at slow_cold; on the
retry bench at tt retry_extra went from 1.285 to 1.395 ns (8.6%). Those
benches, and the hold, opposite and environment benches with them, keep it
off.

2.1.1 Operating point
^^^^^^^^^^^^^^^^^^^^^

The pattern bench's operating point took 74 Newton iterations at tt and 340
at slow_cold (22 and 158 s in the two-core run of section 2.7), where plain
Newton fails after 100 and gmin stepping follows. With noopiter the
slow_cold operating point took 239 iterations and every node came out
identical to the last digit; at tt it took 88 and left the output latches q
in the other state, so the start of the run changes. noopiter was not kept on
the whole-macro benches; the column bench has it (section 2.4).

2.2 Access bench
~~~~~~~~~~~~~~~~

The access bench ran six accesses at every corner. It now runs the flipping
write and its read at every corner and stops once the read's return to zero
is over; the input-change and fast-environment accesses run in the
environment bench, from the array as that write leaves it, at slow_cold and
fast_hot, the two corners of their rows. At tt and slow_cold the access bench
gives the same read latency, read cycle and energy as before (within 0.05%)
in 1,160 and 1,165 time points (145 and 226 s). The environment bench read
back all 64 bits at both corners; fast_env_gap is 0.530 ns at slow_cold
against 0.544 ns before (the bench's step moves an edge by up to 20 ps, and
its time points differ because it starts from the written array), and
0.336 ns at fast_hot as before. It took 4,316 points (1,274 rejected) and
622 s at slow_cold, 3,938 (1,151) and 423 s at fast_hot.

2.3 Hold bench
~~~~~~~~~~~~~~

The 100 us hold is stepped at 1 us in place of 20 ns. At fast_hot both edges
of ack stayed within 1 ps of the 20 ns run and q within 0.2 mV, in 191 time
points and 960 iterations (108 s) against 5,085 points and 15,774 iterations.

At tt and slow_cold (``signoff sim signoff/sram16x16.toml hold --corner
CORNER -j 1``, the old deck and the new side by side, 2026-12-25), both read
16 bits held and the same ack_peak (1.8731 and 1.3797 V), in 97 and 133 s
against 315 and 339 s (902 and 923 points against 15,484 and 14,157). The
highest q_hold at tt fell from 1.7999 to 1.7738 V. With every time point
written out, the cause is the trapezoidal rule's ringing at the 1 us step: a
held q alternates between 1.828 and 1.770 V from one point to the next, and
q_hold is read at 100 us between two of them; q is at 1.8000 V within 0.1 ns
of the next breakpoint. bits_held, which compares q with half of vdd, is the
same. At slow_cold q_hold moved by 0.1 mV.

2.4 Column bench
~~~~~~~~~~~~~~~~

Each run ends at the rise of the next word line after ack falls, the last
edge that a figure takes, and the run's bound falls from 200 to 100 ns;
noopiter starts the operating point with gmin stepping, where plain Newton
failed after 100 iterations at every corner. At tt and slow_cold, each with
its 40 mismatch samples, every printed figure is as before (one sample's
t_next moved by 0.5 ps), in 526 and 585 CPU seconds for the 41 runs against
588 and 667 (11 and 12% less). Both planted column faults still miss
write_margin with a printed figure; the swapped-rails fault, whose write is
never acknowledged, took 84 s at tt.

bypass=1 (section 2.1) then cut the same 41 runs to 410 and 424 CPU seconds.
No margin moved by more than 0.4% (drive_margin 4,269.9 against 4,255.9 ps at
slow_cold, the largest) and no edge by more than 30 ps, and both planted
column faults still miss write_margin.

2.5 Model bench
~~~~~~~~~~~~~~~

The column and the done tree each run their three supplies in one ngspice
process (alterparam and reset), so that a temperature sweep can share it
too. The model bench printed the same figures at tt and slow_cold; its block
runs took 70 and 72 s against 89 and 82 s (wall, beside other runs). Its
whole-macro read at each corner, 106 s at tt when run alone (section 1.4),
is unchanged.

2.6 Earlier tries on the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each setting below was tried on the access bench of 2026-12-24 (six accesses
of the whole macro at tt), against gear at the default reltol with the
default sparse solver, which took 803 s of analysis with 15,263 iterations
and 3,565 time points. These runs shared the machine with up to five others.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Analysis
     - Read latency
   * - gear, .ic on the cells
     - 15,359
     - 471 s
     - 7.149 ns
   * - gear, KLU
     - 15,579
     - 300 s
     - 7.155 ns
   * - gear, KLU, trtol=7
     - 15,579
     - 304 s
     - 7.155 ns
   * - gear, KLU, itl4=30
     - 15,579
     - 304 s
     - 7.155 ns
   * - gear, KLU, reltol=2e-3
     - 11,221
     - 238 s
     - 7.176 ns
   * - gear, KLU, reltol=2e-3, 5 ns step
     - 11,102
     - 228 s
     - 7.167 ns
   * - trap, KLU
     - 10,445
     - 221 s
     - 7.299 ns
   * - trap, KLU, reltol=2e-3
     - 7,541
     - 187 s
     - 7.219 ns

KLU cut the time of a Newton iteration by more than half. trtol=7 gave
exactly the time points of trtol=1, since XSPICE holds trtol at 1, and itl4
made no difference. On the typical bench, vntol=1e-4 with abstol=1e-10
changed nothing, trap with reltol=2e-3 moved the read latency by 4% and gear
with reltol=2e-3 moved the energy by 4.5%, so the access, environment, column
and slow_cell benches, which judge timing and energy, keep gear at the
default reltol with KLU. The pattern, opposite, hold, retry and startup
benches judge function, and use trap with reltol=2e-3 and KLU.

2.7 A two-core run between the cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit aa04e9a (the cuts of sections 2.2 to
2.5, without bypass), pinned to two cores with ``taskset -c 0,1`` and an
empty HOME, started at 2026-12-25 12:36 UTC. It was stopped after 98 minutes,
once bypass had been checked, with the environment bench running and the
hold bench, 40 column runs and the planted faults still to run; the runs
that had ended are below, as doc/cpu_table.py printed them. Between one and
six other runs (the tries of section 2.1) shared the machine's other six
cores for most of its length. The environment bench's two runs were cut off,
and the model bench's 35 runs print no rusage.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points (rejected)
     - Newton iterations
     - ms a point
     - Expansion and parsing, s
     - Before the transient, s
     - Elapsed, s
   * - pattern
     - 5
     - 53,949 (17,991)
     - 401,489
     - 87.7
     - 149
     - 490
     - 6,798
   * - column
     - 125
     - 63,642 (25,026)
     - 360,396
     - 10.5
     - 575
     - 505
     - 1,437
   * - startup
     - 5
     - 11,768 (450)
     - 34,766
     - 48.9
     - 153
     - 213
     - 810
   * - access
     - 5
     - 3,954 (1,554)
     - 22,773
     - 62.8
     - 147
     - 416
     - 762
   * - retry
     - 3
     - 1,762 (500)
     - 11,240
     - 74.2
     - 110
     - 260
     - 428
   * - opposite
     - 2
     - 517 (130)
     - 3,003
     - 71.6
     - 56
     - 120
     - 166
   * - slow_cell
     - 1
     - 913 (385)
     - 5,514
     - 13.2
     - 5
     - 5
     - 22
   * - sum
     - 146
     - 136,505 (46,036)
     - 839,181
     - 46.1
     - 1,196
     - 2,009
     - 10,423

The pattern bench's five runs alone took 6,798 s, 57 minutes of the two
cores. The runs still to go (environment about 900 s, hold about 220 s, 40
column runs about 440 s, the faults about 700 s, estimates from the runs of
section 2) would have put its end near 118 minutes, too close to CI's 120.

3 After the cuts
----------------

``.ci/run`` on a clean clone of commit 614344c, pinned to two cores with
``taskset -c 0,1``, with an empty HOME and nothing else running on the
machine, ran from 2026-12-25 14:14:22 to 15:43:29 UTC: 89.1 minutes, inside
the 105 aimed at and CI's hard limit of 120. ``/usr/bin/time -v`` gave 10,448
s of user time and 180 s of system time, 177 CPU minutes against the budget of
210. It exited 0. The column's sign-off ended SIGNOFF PASS; the macro's ended
SIGNOFF OPEN with 25 of its 26 rows met, the energy row missed as before and
on the pending list, and all four planted faults caught (124 s). Every row
that was met at commit 310c5bb is met. The worst figures of the README's table
of that run are the same where the benches did not change; the column's
margins moved by no more than 0.2% at their worst corners (write_margin
6,135.4 against 6,140 ps, drive margin 981.0 against 979 ps, both at
fast_hot).

The table below is doc/cpu_table.py's reading of that run's ngspice logs, one
row a bench. Elapsed is ngspice's own total; "before the transient" is that
total less the transient analysis time, and "expansion and parsing" is the
sum of ngspice's two timers of those names.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points (rejected)
     - Newton iterations
     - ms a point
     - Expansion and parsing, s
     - Before the transient, s
     - Elapsed, s
   * - pattern
     - 5
     - 54,021 (17,969)
     - 402,479
     - 65.7
     - 147
     - 408
     - 5,136
   * - column
     - 165
     - 84,316 (33,594)
     - 483,602
     - 6.3
     - 695
     - 590
     - 1,332
   * - startup
     - 5
     - 11,768 (450)
     - 34,766
     - 49.9
     - 135
     - 195
     - 805
   * - environment
     - 2
     - 5,829 (2,425)
     - 35,350
     - 69.3
     - 53
     - 157
     - 730
   * - access
     - 5
     - 3,954 (1,554)
     - 22,773
     - 62.5
     - 85
     - 371
     - 716
   * - retry
     - 3
     - 1,762 (500)
     - 11,240
     - 77.6
     - 73
     - 229
     - 404
   * - hold
     - 2
     - 371 (5)
     - 1,883
     - 68.2
     - 48
     - 138
     - 164
   * - opposite
     - 2
     - 517 (130)
     - 3,003
     - 66.9
     - 42
     - 105
     - 148
   * - column, fault verify_rails_swapped
     - 5
     - 11,049 (4,956)
     - 65,985
     - 6.4
     - 23
     - 20
     - 122
   * - column, fault wordline_held_low
     - 5
     - 2,978 (195)
     - 8,017
     - 4.5
     - 22
     - 18
     - 32
   * - slow_cell
     - 1
     - 913 (385)
     - 5,514
     - 9.2
     - 4
     - 4
     - 16
   * - sum
     - 200
     - 177,478 (62,163)
     - 1,074,612
     - 30.8
     - 1,327
     - 2,235
     - 9,605

The runs that print no rusage are not in the table: the model bench's 35 runs
and the 7 of its planted fault, and the snm bench's 200. The column's own
sign-off ran three column runs in 20 s. The rest of the 10,628 CPU seconds,
about 1,000 s, is those runs, the logic flow, the builds and the tests.

Against the two-core run of section 2.7, the pattern bench fell from 6,798 to
5,136 s (1,022 to 1,051 s a run, 977 s at sf_hot) with bypass, at the same
iterations, and is now inside its budget of 20 CPU minutes a corner. The
column bench's 165 runs took 1,332 s where 125 of them had taken 1,437 s.

4 After the periphery rework
----------------------------

The floorplan's wire loads, the pfet-set detector, the handshake-ordered
write enable and the new benches (trip, slow_precharge, the fast
environment answered in the deck) put the sign-off over its budget.
``.ci/run`` on a clean clone of commit 7fa783a, with an empty HOME, on the
machine's eight cores (``make test`` runs six jobs), ran from 2026-12-25
19:51 to 20:45 UTC, 53.6 minutes. ``/usr/bin/time -v`` gave 17,641 s of user
time and 312 s of system time, 299 CPU minutes against the budget of 210.
On two cores that is about 150 minutes, past CI's limit of 120. A two-core
run was not made, so the share of the figure that comes from six whole-macro
runs sharing memory bandwidth, against two, is not known; in the two-core
run of section 3 the pattern bench took 1,022 to 1,051 s a corner, and here
1,556 to 1,776 s.

The table below is doc/cpu_table.py's reading of that run's ngspice logs, as
in section 3.


.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points (rejected)
     - Newton iterations
     - ms a point
     - Expansion and parsing, s
     - Before the transient, s
     - Elapsed, s
   * - pattern
     - 5
     - 82,493 (32,214)
     - 578,004
     - 67.3
     - 150
     - 531
     - 8,246
   * - column
     - 165
     - 122,678 (51,791)
     - 698,399
     - 8.6
     - 1,042
     - 834
     - 2,332
   * - environment
     - 2
     - 13,033 (5,563)
     - 75,614
     - 70.1
     - 89
     - 168
     - 1,472
   * - access
     - 5
     - 5,461 (2,257)
     - 30,574
     - 66.4
     - 224
     - 551
     - 1,064
   * - startup
     - 5
     - 12,719 (821)
     - 39,853
     - 53.4
     - 235
     - 279
     - 1,002
   * - trip
     - 40
     - 69,687 (11,387)
     - 247,330
     - 8.6
     - 323
     - 265
     - 961
   * - retry
     - 3
     - 2,699 (809)
     - 15,761
     - 75.8
     - 112
     - 381
     - 647
   * - hold
     - 2
     - 413 (22)
     - 2,196
     - 88.9
     - 69
     - 309
     - 348
   * - opposite
     - 2
     - 702 (216)
     - 4,036
     - 71.8
     - 74
     - 131
     - 197
   * - column, fault verify_rails_swapped
     - 5
     - 9,629 (4,322)
     - 55,407
     - 7.0
     - 26
     - 21
     - 119
   * - slow_precharge
     - 3
     - 5,327 (955)
     - 19,337
     - 8.0
     - 8
     - 60
     - 110
   * - column, fault wordline_held_low
     - 5
     - 3,118 (294)
     - 8,967
     - 4.9
     - 25
     - 21
     - 38
   * - slow_cell
     - 1
     - 1,195 (551)
     - 7,130
     - 10.3
     - 7
     - 6
     - 24
   * - sum
     - 243
     - 329,154 (111,202)
     - 1,782,608
     - 29.5
     - 2,383
     - 3,559
     - 16,560

model: 35 ngspice logs with no rusage report, not counted above

model, fault read_ack_at_select: 7 ngspice logs with no rusage report, not counted above

snm: 200 ngspice logs with no rusage report, not counted above

The pattern bench's time points rose from 54,021 to 82,493: every access
is longer, because the rails fall through a long nfet, the trees and the
precharge are at least size and every net carries its wire, and its points
follow the simulated time at the 200 ps step. The column bench's 165 runs
took 2,332 s against 1,332 s, the environment bench 1,472 s against 730 s
with fifteen accesses where it had nine, and the new trip bench 961 s for
its 40 samples at fast_hot. The environment bench at slow_cold also ran out
of simulated time in this run (design failures, section 26), and its end
moved from 600 ns to 2 us, which adds to its cost at that corner. Bringing the
sign-off back inside 210 CPU minutes is not done; the pattern bench's step
and the column bench's mismatch runs are the largest shares.

After the environment bench's end moved to 2 us, ``.ci/run`` on a clean
clone of commit d41f258, in the same way, ran from 2026-12-25 20:53 to 21:48
UTC, 54.9 minutes, and exited 0: 17,296 s of user time and 303 s of system
time, 293 CPU minutes, still over the budget of 210. The environment bench
took 910 s at slow_cold and 683 s at fast_hot.

``.ci/run`` on a clean clone of commit 2a4ec55, whose circuits and benches
are those of d41f258, with an empty HOME on eight cores, ran from
2026-12-26 08:42 to 09:44 UTC, 61.3 minutes, and exited 0: 19,082 s of user
time and 336 s of system time, 324 CPU minutes, over the budget of 210. It
printed the same figures as the run of d41f258; its larger CPU time was not
traced to a bench.
