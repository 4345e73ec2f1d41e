.. ==============================================================================
.. failures.rst   design failures met while building the SRAM macro
.. ==============================================================================

Design failures
===============

Each failure met on the way is kept here with its cause and its fix. Figures
name the run that showed them.

1 Cells metastable at the operating point
-----------------------------------------

The first whole-macro runs drew 4.7 mA from vdd at the operating point, and
every cell sat at 0.76 V on both nodes. A cell with no mismatch is exactly
symmetric, so the operating point finds its metastable state. .nodeset on q
was tried first. The opposite bench then read 8 of 16 bits at fast_hot
(``signoff sim signoff/sram16x16.toml opposite --corner fast_hot``), because
the nodesets were lost on the way to the operating point: the cell meant to
hold 1 sat at 0 and its neighbours at 0.65 V. The benches now set both nodes
of every cell with .ic, which holds them through the operating point and
frees them at the start of the transient. The same run then read 16 of 16
bits at 1.35 and 1.95 V.

2 Energy of a write and a read over its limit, attempt 1
---------------------------------------------------------

The access bench at tt measured 11.0 pJ for a flipping write and a read
against the specification's 10 pJ, with a read latency of 7.16 ns and a read
cycle of 7.97 ns (``signoff sim signoff/sram16x16.toml access --corner tt``,
schematic column with estimated wire loads). One read of that run, with the
internal nets saved, gave the chain below, in ns after req rises at the pin.

.. list-table::
   :header-rows: 1

   * - Edge
     - ns
   * - rdsel, r, pcc up, pc_n up (precharge off)
     - 0.28, 0.59, 0.86, 1.06
   * - wl_en, word line 3, row up
     - 1.28, 1.53, 1.69
   * - blb at half supply, detector rail t, done0
     - 1.77, 1.93, 2.05
   * - done tree (dg0, done), araw, ra, xr
     - 2.33, 2.69, 2.98, 3.21, 3.38
   * - r, wl_en, word line 3, row down
     - 3.66, 3.85, 4.18, 4.33
   * - pc_n down (precharge on), blb back, t down, done0 down
     - 4.81, 4.98, 5.08, 5.25
   * - done down, araw down, ra down, ack up
     - 6.35, 6.69, 6.92, 7.16

The read acknowledged only after the whole precharge and the done tree's
return to neutral, which belong to the return phase. The word line stayed
open 2.65 ns while the bitline needed 0.24 ns to reach half supply, so every
read and verify pulled its bitline to ground. The same run with each block on
its own supply split the energy as below (pJ).

.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 1.23
     - 1.22
     - 1.22
   * - controller
     - 0.82
     - 0.94
     - 0.69
   * - detector rails and latch
     - 0.40
     - 0.40
     - 0.40
   * - detector done gate
     - 0.29
     - 0.29
     - 0.29
   * - match logic
     - 0
     - 0.41
     - 0.15
   * - write driver
     - 0.58
     - 0
     - 0.12
   * - completion trees
     - 0.17
     - 0.35
     - 0.17
   * - decoder
     - 0.18
     - 0.18
     - 0.26
   * - cells
     - 0.27
     - 0
     - 0

About 1.6 pJ of the controller's share charged pc_n, wen, wl_en and verify.
There was no precharge fight and no short-circuit current to speak of. Of
the read's window, 0.34 pJ was the next access's address and data switching
after ack. The first split in this note, taken from a one-column run, covered
only the read and did not add up to the read's figure, so it is replaced by
this one.

The controller was then rewritten (section 9): a read acknowledges once its
row has closed with q latched, and the precharge and the fall of done are left
to the return phase. Attempts 2 and 3 follow in sections 10 and 14.

3 Read cycle measured from the wrong edge
-----------------------------------------

The first access bench printed a read cycle of 10.1 ns, taken from req rising
to ack falling. That included the environment's own delay before it dropped
req. The read cycle is the read latency plus the return phase (req falling to
ack falling), and the bench now adds the two.

4 Access count off in the environment
-------------------------------------

The access environment reported 80 correct bits where 64 were read. It
counted each word with $countones in Icarus, which gave a wrong sum for the
comparison vector. The count is now taken bit by bit in a loop.

5 Whole-macro run far over its CPU budget
-----------------------------------------

The access bench at tt took 803 s of analysis for six accesses, 48 ms a Newton
iteration on about 3,450 MOSFETs and 19,500 equations. The default sparse
solver took most of each iteration. With .option klu the same run took 300 s
with the same time points. The pattern bench's cost and what else was tried
are in the CPU budget note.

6 Environments stalled at 1.35 V
--------------------------------

The access, retry and startup benches hung at slow_cold and fs_cold after
their first edge of ack, while the same decks passed at tt (``signoff sim
signoff/sram16x16.toml access --corner slow_cold``). Their cosimulated
environments took the analog outputs of the kit inverters, so ngspice put its
own bridges there, whose thresholds do not fit a 1.35 V swing. They now read
the outputs through the deck's adc bridges at half the supply, as the pattern
bench already did.

7 Time reversal in the Icarus shim
----------------------------------

With an output delay of 10 ps, the pattern bench at slow_cold printed 30
"time reversal in Icarus Shim VPI" errors, and signoff voided the run although
it read 512 of 512 bits. An output that Icarus made inside an analog step made
d_cosim cut that step back, and where ngspice then stepped back further than
the output, Icarus was already past it. The output delay of each cosimulation
is now the longest .tran step (200 ps, 5 ns for the pattern bench), so the
output goes out directly and no step is cut back.

8 Retry window no longer than the first drive
---------------------------------------------

In the first controller a retry held the word line open 2.58 ns against the
first drive's 2.49 ns (retry bench at tt), because match arrived before araw
and the long drive's acknowledge was gated by araw just as the first drive's
was. A cell at fs_cold that needed 0.1 ns more than the first window would
have failed every verify, and ack would never have risen. The long drive now
enables the match rails only after done has come back (lv, the AND of its
drive request and araw), so it waits for the done round trip and then for the
match rails and their tree. In the retry bench at tt the first drive's word
line is open 2.17 ns and the long drive's 3.51 ns, 1.34 ns longer, while one
completion round trip (word line open to araw) takes about 1.0 ns (``signoff
sim signoff/sram16x16.toml retry --corner tt``). The retry bench changes d and
so cannot show a slow cell. The slow_cell bench builds one column from the
leaf schematics with 95 fF added on qb of the cell in row 3. At fs_cold its
first verify mismatches, the long drive writes it, and the word is held
(first drive 3.25 ns, long drive 5.31 ns, ``signoff sim
signoff/sram16x16.toml slow_cell --corner fs_cold``). A longer access device
was tried first, but the band of lengths that only the long drive could write
was under 0.05 um wide. The band of loads is about 65 to 120 fF: 60 fF is
written by the first drive, and 125 fF is not written even by the long drive,
so the write stays unacknowledged and the self-test's watchdog counts it.

9 Operation latch open too late after ack fell
----------------------------------------------

The first controller's operation latch opened only after ack fell and settled
0.168 ns later, while req rising closed it again in 0.129 ns. An environment
that raised req within about 0.04 ns of ack falling, which the handshake
allows, would have had its write done as a read and acknowledged. Two select
gates now replace the latch. Each sets from req and we and holds itself until
req falls, so the select is free again before ack falls and needs no time
after it. The environment bench tests it (row fast_environment, at slow_cold
and fast_hot).

Its first version raised req from Icarus in the same event as ack fell, and
changed we, a and d with req in a second write. That answer passed the
cosimulation's output delay, a bridge and a kit buffer, and reached the pin
0.53 ns after ack fell at slow_cold and 0.336 ns at fast_hot, later than the
0.168 ns that the first latch needed after ack fell, so the bench could not
have seen that fault. The deck now answers ack with kit gates of its own,
which Icarus arms as it lowers req for the read before each fast write. An
o21ai_1 with ack on its inner input raises req one gate after ack falls at the
pins; an a221oi_1 behind the load inverter of ack, with or without two more
inverters, gives the same answer three and five gates after. One write has we
raised with req by an o21ai_4, four times req's gate for the larger load of
the we pin, and the last has req, we, a and d changed by Icarus in the event
in which it sees ack fall. All five writes read back whole (``signoff sim
signoff/sram16x16.toml environment --corner slow_cold``, and the same at
fast_hot). The gaps from ack falling to req rising at the pins, in ns:

.. list-table::
   :header-rows: 1

   * - Write
     - slow_cold
     - fast_hot
   * - one gate
     - 0.351
     - 0.059
   * - one gate, we with req
     - 0.348
     - 0.059
   * - three gates
     - 0.543
     - 0.144
   * - five gates
     - 0.699
     - 0.173
   * - Icarus, we, a and d with req
     - 0.673
     - 0.370

The least gap is the o21ai_1's own delay from ack to req. At fast_hot it is
well inside the 0.168 ns that the first latch needed, though not down to the
0.04 ns within which that latch would have failed. we passes half the supply
within 3 ps of req when the gates answer. Where Icarus answers, d0 falling is
the last input to move, 0.239 ns after req at slow_cold and 0.047 ns at
fast_hot, because the a and d pins load their kit buffers more than req
loads its gate.

The same rewrite moved the read's acknowledge. A read now acknowledges once
the done tree has fired and its row has closed, with q latched, and leaves the
precharge and the fall of done to the return phase, as the first attempt's
chain called for.

10 First drawn column: periphery wiring
---------------------------------------

The first layout of the column placed one periphery device a slice, with
vertical metal 2 tracks joining them over about 100 um, and its area was
809 um2. The access bench at tt on its extraction gave 27.7 pJ, a read latency
of 4.24 ns and a read cycle of 5.68 ns (``signoff sim signoff/sram16x16.toml
access --corner tt``), against 8.8 pJ on the schematic column without wire
loads. The extraction showed where: the detector's rails t and f carried
28.9 and 27.8 fF of wiring, d 24.8 fF, blb 14.9 fF and the detector's inner
nets 9 to 14 fF each, all sixteen times over. The periphery was redrawn as
seven rows of shared-diffusion stacks, 28.4 um tall, with the bitlines
mirrored down to the detector's gates. The column is now 364 um2, and the
wiring of every net is listed below (fF, ``signoff extract
signoff/column.toml``).

.. list-table::
   :header-rows: 1

   * - Net
     - First layout
     - Redrawn
   * - detector rail t
     - 28.86
     - 5.57
   * - detector rail f
     - 27.77
     - 6.92
   * - d
     - 24.76
     - 8.47
   * - blb
     - 14.92
     - 7.85
   * - bl
     - 11.17
     - 7.80
   * - detector dn
     - 14.34
     - 5.45
   * - detector xt
     - 12.10
     - 1.72
   * - verify
     - 10.62
     - 3.27
   * - detector dnn
     - 8.69
     - 0.85
   * - wen
     - 7.38
     - 5.47

11 Word line open before the write driver
-----------------------------------------

The energy split of the drive on the first drawn column gave the detector
5.6 pJ while the word line was open, more than in a read. A probe of column 0
showed why: wen rose in about 1.5 ns (0.41 V to 1.71 V) through a minimum
and2 gate on about 200 fF, while word line 3 was fully open 0.35 ns before
wen reached 1.71 V. The cell being written pulled its high bitline to ground
before the driver's pull-up was on, both bitlines were low, the detector took
the old value first, then the new one, and q toggled twice. Both bitlines of
every column then had to be restored. wen and verify are now driven by an and2
whose output stage is 2.52/5.04 um, so wen is up before the word line opens
(0.85 ns against 1.10 ns after req at tt), and only one bitline of each column
falls in a drive. Note that this order is kept by sizing, not by the
handshake. Where it is lost the write still completes, as it did before the
fix, and only the energy rises.

12 Precharge residue sampled after the read had begun
-----------------------------------------------------

The first residue figure sampled the bitlines when the word line crossed half
supply, and fast_hot came out worst at 98.9% of vdd. A probe showed that the
precharge there was complete and that the read itself had already pulled blb
down about 5% by that instant. The residue is now sampled when the word line
passes 10% of vdd, where the access devices are still off, and slow_cold, the
weakest precharge, is the worst corner.

13 Energy, attempt 2: the read acknowledged at the closed row
-------------------------------------------------------------

The controller was rewritten as in sections 8 and 9. Its word line now closes
straight from the completion C-elements (open = nor3 of xr, vat and vaf, into
the and3 that makes wl_en), the tree C-elements got 0.84 um stacks, and the
decoder's row gates 0.84/0.84 um with wl_en next to the output. On the first
drawn column (section 10) the access bench at tt gave 27.38 pJ, a read latency
of 4.03 ns and a read cycle of 5.21 ns (``signoff sim signoff/sram16x16.toml
access --corner tt``). The read chain is below, in ns after req rises at the
pin.


.. list-table::
   :header-rows: 1

   * - Edge
     - ns
   * - rdsel, r, pc_n up
     - 0.23, 0.33, 0.53
   * - wl_en, word line 3, row up
     - 0.75, 1.01, 1.24
   * - blb at half supply, detector rail, done0
     - 1.28, 1.89, 2.35
   * - done, xr, araw
     - 2.83, 3.08, 3.10
   * - word line 3 closed, row down
     - 3.63, 3.85
   * - ack up
     - 4.03

The split below comes from the deck that ``make energy-split`` now builds,
which runs the same two accesses with every block of the macro on its own
supply (pJ).


.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 1.23
     - 1.25
     - 1.25
   * - controller logic
     - 0.27
     - 0.50
     - 0.32
   * - controller line drivers
     - 1.01
     - 1.20
     - 0.36
   * - detector
     - 6.76
     - 3.44
     - 3.27
   * - match logic
     - 0
     - 1.74
     - 0
   * - write driver
     - 2.16
     - 0
     - 0
   * - completion trees
     - 0.19
     - 0.37
     - 0.19
   * - decoder
     - 0.28
     - 0.25
     - 0.25
   * - cells
     - 1.13
     - 0
     - 0
   * - sum
     - 13.01
     - 8.76
     - 5.65

The read now acknowledges before the precharge, 3 ns sooner than in
attempt 1, but the first drawn column's wiring swamped the gain, and the
detector's 6.76 pJ in the drive was traced to the word line opening before the
write driver (section 11).

14 Energy, attempt 3: redrawn periphery and sized write enables
---------------------------------------------------------------

The periphery was redrawn (section 10) and the wen and verify drivers sized
for their lines (section 11). The access bench at tt on the extracted column
gave 12.49 pJ, a read latency of 3.27 ns and a read cycle of 4.14 ns
(``signoff sim signoff/sram16x16.toml access --corner tt --out
build/lead/acc_tt``), and a read latency of 9.53 ns at slow_cold. The read
chain of the same netlist is below, in ns after req rises at the pin.


.. list-table::
   :header-rows: 1

   * - Edge
     - ns
   * - rdsel, r, pc_n up
     - 0.23, 0.33, 0.53
   * - wl_en, word line 3, row up
     - 0.76, 1.02, 1.25
   * - blb at half supply, detector rail, done0
     - 1.23, 1.48, 1.63
   * - done, xr, araw
     - 2.07, 2.33, 2.34
   * - word line 3 closed, row down
     - 2.87, 3.09
   * - ack up
     - 3.27
   * - return: req down, done down, ack down
     - 4.64, 4.47, 5.52

The split below comes from ``make energy-split`` on that run (pJ). Its
window sums to 13.03 pJ, 0.54 pJ more than the bench's own figure. All of
the difference is in the drive (5.35 pJ against the bench's 4.81 pJ), and its
cause was not traced.


.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 0.82
     - 0.85
     - 0.85
   * - controller logic
     - 0.28
     - 0.51
     - 0.32
   * - controller line drivers
     - 0.92
     - 0.73
     - 0.38
   * - detector
     - 1.71
     - 1.13
     - 1.12
   * - match logic
     - 0
     - 0.71
     - 0
   * - write driver
     - 0.74
     - 0
     - 0
   * - completion trees
     - 0.19
     - 0.39
     - 0.20
   * - decoder
     - 0.28
     - 0.25
     - 0.25
   * - cells
     - 0.42
     - 0
     - 0
   * - sum
     - 5.35
     - 4.56
     - 3.12

The energy row was still missed after three attempts and stayed on the
pending list with 12.49 pJ. The cause first written here, current through
the detector's input gates while a bitline falls past them, is not what was
measured: the overlap current of both input pairs over a write and a read is
0.016 pJ. The split by group of the same design on floorplan loads (section
19) puts the detector's energy in the capacitance that its rails, done gates
and match gates switch, 2.10, 1.89 and 0.90 pJ, each rail driving about ten
gates. The controller's line drivers take 2.02 pJ charging pc_n, wen, wl_en
and verify across sixteen columns.

15 Model fault that moved nothing beyond a bound
------------------------------------------------

The planted fault that must move a figure of the model was first aimed at
the model's drive margin at slow_cold (word line closing after the written
cell flips, 4.26 ns on the clean circuit, model bench at slow_cold of
2026-12-24). A drive C-element that took the row in place of araw only
brought it to 3.15 ns, because the cell flips about half a nanosecond after
the word line opens, well before the several gates that close it. A read
sequencer C-element that took the row in place of done moved the model's
read margin (ack after the detector fires) from 3.41 to 2.50 ns for the same
reason. Both faults slow the access without breaking it, and the model,
refitted from the faulty block runs, follows them.

The fault kept is the read acknowledge gate taking the operation select's
inverse in place of the read sequencer's. The column's read is then
acknowledged with no word line opened, the model's read margin has no
detector edge to stand on, and all 500 reads of the model bench's sag run
count as errors (model bench at slow_cold on a patched copy, 2026-12-24).
The row that it fails, model_sag_errors, holds the model's own error count
to zero.

16 Whole sign-off killed for memory
-----------------------------------

A whole sign-off run in CI while the model bench and a 40-sample column run
were started beside it lost five pattern runs and four startup runs to the
kernel's out-of-memory killer (ngspice exit code -9). Each whole-macro
ngspice run holds about 3 GB, so `make test` runs at most six at once, and
nothing else that simulates the whole macro may run beside it.

17 Typical corner stopped on a missed row
-----------------------------------------

After the access bench took the typical corner's place, ``make typical``
printed its table and then exited 2 (run of 2026-12-25 12:31 UTC, 164 s). The
cause was signoff sim's exit code: it exits 1 when a row is missed, and the
access bench misses the energy row, which stands on the pending list. The
target now takes an exit code of 1 as a bench that ran and still fails on 2,
or on a table of fewer than six figures; the rerun exited 0 in 133 s on one
core.

18 Sign-off near two hours on two cores
---------------------------------------

A two-core run of ``.ci/run`` (commit aa04e9a, 2026-12-25 12:36 UTC, pinned
with ``taskset -c 0,1``) was on course to end near 118 minutes, against CI's
hard limit of 120 and a budget of 105. The pattern bench's five runs took
6,798 s of it. Its cost was measured on its first 2.6 us at tt: 84% of the
points fall in the windows where the macro itself switches, a write alone
takes 159 of them, and matrix load, the evaluation of every device at every
Newton iteration, takes 80% of the transient. ngspice 45 evaluates every
device unless ``.option bypass=1`` is set; with it the same points and
iterations took a fifth less load time. The fix sets bypass on the pattern
and column benches, whose figures it left in place, and not on the benches
whose energy, standby current or retry windows it moved. The CPU budget note
has every try and the run after.

19 Energy on the floorplan's wiring
-----------------------------------

The energy of attempts 1 to 3 was judged with almost no wire on the nets
outside the drawn column. Every schematic net of the macro now carries a
wire load from the floorplan of the datasheet's layout section, in the
netlist of the level that owns the wire, 721 fF in all at 0.26 fF/um. The
landed design of section 14 on those loads gave the figures below (``signoff
sim signoff/sram16x16.toml access --corner tt``, 2026-12-25 17:27 UTC). They
are the baseline of the periphery work in sections 20 to 23, and from here
energy, latency and margins are judged only with these loads.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the loads
     - With the loads
   * - Energy of a flipping write and a read
     - 12.49 pJ
     - 14.77 pJ
   * - Read latency
     - 3.26 ns
     - 4.46 ns
   * - Read cycle
     - 4.14 ns
     - 5.57 ns

The same deck with every block on its own supply (``make energy-split``, now
the bench's own deck rerun with only the supply pins moved) splits the
14.77 pJ as follows: precharge 2.50, write driver 0.76, detector rails 2.10,
detector done gates 1.89, match gates 0.90, cells 0.44, controller logic
1.46, controller line drivers 2.53, completion trees 1.29 and decoder
0.89 pJ, 14.76 pJ in all. The split that section 14 printed summed 0.54 pJ
above its bench because it ran the two accesses again in a deck of its own;
that cause was not traced further, and the split is now taken from the
bench's own deck, whose sum meets the bench's figure within 0.05%.

20 Energy, attempt 4: pfet-set detector and handshake-ordered enables
---------------------------------------------------------------------

The periphery was changed as below, keeping the dual-rail technique and the
read-back write.

- Each rail is set through two series pfets, gated by its bitline and by the
  other rail, with no nfet gate on a bitline. It is pulled low through a
  long nfet (0.42/3.0 um) by a keeper while both rails are low and by a
  reset while the precharge is on, so it rises when its bitline falls below
  a trip point set by that ratio and falls only once the bitline is back
  above the same point.
- done is masked in a verify, which completes on the match rails and ends
  on them falling; the done tree does not switch in a verify.
- wen holds until the row has closed, and a drive opens its word line only
  once wen, buffered at column 15, is back at the controller (wen_seen).
- The precharge moved under the array, beside the detector, whose reset
  inverter takes pc_n.

The column was not yet drawn again, so the access bench at tt ran the column
from its schematic with the first drawn column's extracted wire added on its
nets (bitlines 7.8 fF, rails 5.6 and 6.9 fF, d 8.5 fF), in a copy of the
macro configuration (2026-12-25 18:23 UTC). It gave 16.30 pJ, a read latency
of 4.55 ns and a read cycle of 6.52 ns. slow_cold was not run for this
attempt. The split by block, in pJ:

.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 0.85
     - 0.85
     - 0.85
   * - write driver
     - 0.39
     - 0
     - 0
   * - detector
     - 2.81
     - 2.43
     - 2.06
   * - cells
     - 0.25
     - 0
     - 0
   * - controller with its line drivers
     - 1.69
     - 1.60
     - 0.98
   * - decoder
     - 0.21
     - 0.19
     - 0.18
   * - completion trees
     - 0.32
     - 0.32
     - 0.32
   * - sum
     - 6.52
     - 5.38
     - 4.39

The detector took more than before. A scratch deck of the detector alone at
tt, not kept in the project (one detector, its rails' wire and a tree input
as loads, the second of two reads of 1), gave 129 fJ a read
against 84 fJ for the landed detector: rails 55 fJ, the done gates (dnn,
the masked done and the inverse that clears the match gates) 64 fJ and the
reset inverter 10 fJ. Each of those nodes is charged once a phase, and the
keeper adds the current of its fight with the set stack while a bitline
passes the trip point.

21 Energy, attempt 5: least sizes
---------------------------------

The precharge pull-ups went from 0.84 to 0.42 um, the done gate's pull-ups
to 0.42 um, the completion trees' four-high stacks from 0.84 to 0.42 um and
the decoder's row gates to least size. On the same copy of the
configuration (2026-12-25 18:40 UTC) the access bench at tt gave 15.66 pJ, a
read latency of 4.83 ns and a read cycle of 7.19 ns; slow_cold was not run.
The split by block, in pJ:

.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 0.83
     - 0.84
     - 0.84
   * - write driver
     - 0.40
     - 0
     - 0
   * - detector rails
     - 0.93
     - 0.91
     - 0.92
   * - detector reset inverter
     - 0.15
     - 0.15
     - 0.15
   * - detector done gates
     - 0.92
     - 0.45
     - 0.91
   * - match gates
     - 0
     - 0.84
     - 0
   * - q latch and data inverse
     - 0.73
     - 0
     - 0
   * - cells
     - 0.26
     - 0
     - 0
   * - controller logic
     - 0.57
     - 0.70
     - 0.46
   * - controller line drivers
     - 1.04
     - 0.78
     - 0.43
   * - decoder
     - 0.20
     - 0.18
     - 0.18
   * - completion trees
     - 0.29
     - 0.29
     - 0.29
   * - sum
     - 6.31
     - 5.15
     - 4.18

22 Energy, attempt 6: the column drawn again
--------------------------------------------

The column was redrawn with the new periphery stacked under the cells and
the detector mirrored about the bitline pair (t 5.55 fF, f 5.15 fF of wire).
On its extraction, in the macro configuration itself (``signoff sim
signoff/sram16x16.toml access --corner tt,slow_cold``, 2026-12-25 18:56 UTC),
the access bench gave 18.48 pJ at tt, a read latency of 5.26 ns at tt and
17.12 ns at slow_cold, and a read cycle of 7.98 ns at tt. The drawing put
more wire on the detector than the estimate of attempts 4 and 5: dnn runs
to the two keepers at the column's edges (6.05 fF), pc to the two resets
(2.41 fF), and pc_n runs from the bottom edge to the precharge (5.07 fF in
each column).

23 Energy, attempt 7: line drivers sized for the handshake
----------------------------------------------------------

wen no longer has to reach the far column before the word line opens by
size alone, so its driver went from 2.52/5.04 to 1.26/2.52 um and wl_en's
from 1.26/2.52 to 0.84/1.68 um. The access bench in the macro configuration
(2026-12-25 19:08 UTC) gave 18.41 pJ at tt, a read latency of 5.29 ns at tt
and 17.17 ns at slow_cold, and a read cycle of 8.02 ns at tt. ``make
energy-split`` on that run, in pJ:

.. list-table::
   :header-rows: 1

   * - Block
     - Drive
     - Verify
     - Read
   * - precharge
     - 0.76
     - 0.81
     - 0.82
   * - write driver
     - 0.69
     - 0
     - 0
   * - detector rails
     - 1.00
     - 0.99
     - 0.99
   * - detector reset inverter
     - 0.25
     - 0.24
     - 0.25
   * - detector done gates
     - 1.23
     - 0.82
     - 1.23
   * - match gates
     - 0
     - 0.98
     - 0
   * - q latch and data inverse
     - 0.59
     - 0
     - 0
   * - cells
     - 0.45
     - 0
     - 0
   * - controller logic
     - 0.57
     - 0.70
     - 0.46
   * - controller line drivers
     - 1.18
     - 0.96
     - 0.65
   * - completion trees
     - 0.28
     - 0.29
     - 0.29
   * - decoder
     - 0.32
     - 0.31
     - 0.31
   * - sum
     - 7.32
     - 6.10
     - 4.98

The split meets the bench's figure within 0.02%. The energy row is missed
after three attempts on the new detector and stays on the pending list with
18.41 pJ, worse than the 14.77 pJ of the landed design on the same loads.
What remains is capacitance switched once a phase in each of sixteen
columns. The restore of three full-swing bitlines is 2.4 pJ and the bare
lines across the array (pc_n, wen, wen_seen, verify, wl_en) about 1 pJ.
The detector takes 8.6 pJ, of which the rails, dnn with the masked done and
its inverse, and the reset inverter are 7.0 pJ, about 0.15 pJ a column a
phase. The keeper that sets the trip point and the reset that waits for the
bitline each add a node and a fight to every phase. Reaching 10 pJ needs a
detector with one switching node a rail and no reset line of its own, which
the ratioed reset of this design does not allow.

24 Slow cell written by the first drive
---------------------------------------

After wen began to hold until the row closed, the slow-cell bench at fs_cold
printed first_mismatch = 0: the first drive, whose word line now opens
onto a driver already pulling the bitline, flipped the cell that carried
95 fF on qb, so the bench no longer showed a retry. A sweep of the load at
fs_cold gave 150 fF as a cell that misses the first drive (window 4.24 ns)
and is written by the long drive (6.66 ns), and 200 and 260 fF as cells
that neither writes, which leave ack low as designed. The bench now carries
150 fF.

25 Trip margin missed at fast_hot
---------------------------------

The trip bench (a library detector on a 10 us ramp after the column's
write and read, against the lowest level of the high bitline in the drive,
the verify and the read) gave a trip point of 0.24 V at slow_cold and
1.27 V at fast_hot, where the pfet stack is strongest against the long
nfet. In the drive the high bitline dipped to 1.32 V at fast_hot while the
cell fought the driver's pull-up, a margin of 49 mV, and 12 of 40 mismatch
samples went below zero, the worst by 94 mV (trip row at fast_hot on the
schematic column, 2026-12-25). In the worst sample rail t was set 0.35 ns
before the word line opened and rail f rose to 2.6 mV, so the order of the
drive held, but the margin was gone. A shorter long nfet or narrower pfets
lowered the trip at fast_hot only with slow_cold's falling toward 0.1 V. The
write driver's pull-ups were doubled instead (cross-coupled pair 0.84 um,
enable pull-up 1.68 um), which holds the high side against the cell: on the
drawn column the high bitline's lowest level in the drive is 1.47 V at
fast_hot, the margin 199 mV, and the least of 40 samples 46 mV (``signoff
sim signoff/sram16x16.toml trip --corner fast_hot``, 2026-12-25 19:40 UTC).
The access bench at tt gave 18.59 pJ against 18.41 pJ before the change.

26 Fast environment out of time at slow_cold
--------------------------------------------

In the whole sign-off of commit 7fa783a the environment bench printed
fast_env_ok = 0 at slow_cold with every gap at -1, while its four reads had
counted 64 bits: the sequence of fifteen accesses was not done by the end of
the run at 600 ns, because a write at slow_cold now takes about 73 ns from
req to ack (access bench, t_ack1f). The bench stops once the sequence is
done, so its end moved to 2 us.
