.. ==============================================================================
.. cpu_budget.rst   CPU cost of the whole-macro benches against their budget
.. ==============================================================================

CPU budget
==========

1 Pattern bench
---------------

The pattern bench simulates the whole macro, about 3,450 MOSFETs and 19,500
equations, while sram_bist runs 64 accesses through it in Icarus. Its budget
is 20 CPU minutes a corner, which allows about 300 time points an access. The
counts below are ngspice's own (``rusage all`` at the end of each run), with
one thread a run and six runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points (rejected)
     - Newton iterations
     - Transient CPU
     - Whole run
   * - pattern, tt, output delay 10 ps
     - 17,015 (4,034)
     - 88,888
     - 1,578 s
     - 1,725 s (28.7 min)
   * - pattern, slow_cold, output delay 10 ps
     - 16,294 (3,815)
     - 94,712
     - 1,634 s
     - 1,841 s (30.7 min)
   * - pattern, slow_cold, output delay 5 ns
     - 15,096 (3,831)
     - 93,118
     - 1,356 s
     - 1,472 s (24.5 min)

The commands were ``signoff sim signoff/sram16x16.toml pattern --corner tt``
and ``signoff sim signoff/sram16x16.toml pattern --corner slow_cold --out
build/cpu/pattern_slow_cold``. Both earlier runs read 512 of 512 bits. The
slow_cold run with the 10 ps output delay also printed 30 time-reversal
errors from the Icarus shim, so signoff gave it no value. Section 7 of the
failure notes has the cause and the fix.

In the whole sign-off on a clean clone (``make test``, 2026-12-24), the five
pattern runs took 1,343 to 1,392 s each (tt 1,386 s, slow_cold 1,343 s), and
the spec check took 2,441 s on six cores, 43 minutes for the whole CI run.

With the 5 ns output delay the bench at slow_cold read 512 of 512 bits with
no error, in 24.5 CPU minutes. It takes about 240 time points an access,
inside the 300 of the budget, but 6.2 Newton iterations a point at about 15 ms
each, against the 3 that the budget assumed. The bench is over its budget of
20 CPU minutes a corner by 4.5 minutes (23%). Five corners take about two CPU
hours, which six cores finish in about 25 minutes of the CI run.

On the first drawn column's extraction, the bench at slow_cold read 512 of
512 bits in 1,428 CPU seconds (23.8 minutes), with 16,050 time points (4,114
rejected) and 94,296 Newton iterations (``signoff sim signoff/sram16x16.toml
pattern --corner slow_cold``, in a copy of the project of 2026-12-24 16:10,
running alone on one core). That is about the cost on the schematic
(24.5 minutes), still 19% over the budget of 20 minutes a corner.

2 What was tried
----------------

Each setting was tried on the access bench (six accesses of the whole macro at
tt), against gear at the default reltol with the default sparse solver, which
took 803 s of analysis with 15,263 iterations and 3,565 time points.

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

These runs shared the machine with up to five others, so their times compare
only within the table. KLU cut the time of a Newton iteration by more than
half. trtol=7 gave exactly the time points of trtol=1, as expected where
XSPICE holds trtol at 1 with a code model in the deck, and itl4 made no
difference either. The pattern, opposite, hold, retry and
startup benches judge function, and use trap with reltol=2e-3 and KLU. The
access and column benches judge timing and energy, and keep gear at the
default reltol with KLU.

3 Rest of the sign-off
----------------------

The other benches cost far less a run. The analysis times below are ngspice's
own (``rusage all``), from the whole sign-off of section 4, with the column
extracted. The snm and model benches do not print them; for the model bench
the span between the first and the last file that each corner's run wrote is
given instead.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Analysis a run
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

4 Whole sign-off
----------------

``.ci/run`` on a clean clone of commit 310c5bb (run from 2026-12-24 23:43
UTC), with the machine's eight cores and six jobs, took 62.5 minutes from
start to end. It ran both configurations whole: the drawn column (DRC, LVS,
extraction, its row and its layout fault) and the macro, whose spec check took
3,290 s and whose four planted faults took 421 s. ngspice's own elapsed times
of the 201 runs that print them add up to 17,181 s (286 minutes); the runs of
the model bench (35 in the spec check, more in the faults) and the snm bench's
200 print none. This is inside the 90 minutes kept for CI against its hard
limit of 120. The pattern bench is still over its budget of 20 CPU minutes a
corner, by up to 46% at slow_cold (1,748 s), and sets the length of the run.
