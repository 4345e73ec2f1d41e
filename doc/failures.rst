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

2 Energy of a write and a read over its limit
---------------------------------------------

The access bench at tt measured 11.0 pJ for a flipping write and a read
against the specification's 10 pJ (drive 3.93 pJ, verify 3.77 pJ, read
3.28 pJ, run ``signoff sim signoff/sram16x16.toml access --corner tt``). A
one-column run split the read into precharge 77 fJ, detector 43 fJ,
controller and trees 536 fJ and decoder 74 fJ a column. The controller's
shared lines and the 16 detectors take most of it, not the bitlines. This is
the first recorded attempt. The row stays on the pending list with its best
figure until the periphery is resized.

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
