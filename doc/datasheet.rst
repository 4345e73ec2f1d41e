.. ==============================================================================
.. datasheet.rst   sram16x16 self-timed SRAM macro, SKY130
.. ==============================================================================

sram16x16 datasheet
===================

1 Description
-------------

sram16x16 stores 16 words of 16 bits in 6T cells on SKY130 and is operated by
a four-phase handshake on req and ack. It has no clock and no delay element.
Each step of an access is acknowledged by the circuit that performs it. A read
ends when one bitline of every column has discharged past the column's
dual-rail detector and the word line has closed. A write drives the cell,
precharges, reads the cell back through the same detector and acknowledges
only when every column matches its data. A column that does not match makes
the write drive again with the word line held open at least one completion
round trip longer.

The macro is specified from 1.35 to 1.95 V and from -40 to 125 C. The bit
column is drawn in Magic, and every macro figure in this sheet is simulated
with the column's extraction (capacitance only). The decoder, completion
trees and controller are simulated from their schematics. A Python model,
fitted at each corner from block runs at three supplies, gives latency and
completion margins against supply, and carries the supply-sag study of
section 6.

2 Pins
------

The macro has the pins below. a, we and d are bundled with req.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.35 to 1.95 V
   * - reset
     - in
     - high forces idle (ack, word lines, wl_en and wen low, precharge on)
   * - req
     - in
     - request, rises with a, we and d stable and falls after ack rises
   * - we
     - in
     - 1 for a write, 0 for a read
   * - a[3:0]
     - in
     - word address
   * - d[15:0]
     - in
     - write data
   * - ack
     - out
     - acknowledge
   * - q[15:0]
     - out
     - read data, valid from ack rising until the next req rises; not set
       by reset, so unknown until the first read

3 Operation
-----------

A read starts when req rises with we low. The controller turns the precharge
off, opens the addressed word line, and waits until the detector of every
column has taken a rail and the completion tree has gathered them. It then
closes the word line, and ack rises with q latched. A write starts when req
rises with we high. The write enable reaches the far column and comes back
to the controller before the word line opens, so the drivers already pull
one bitline of every column low when the cell is connected. The word line
closes once the detectors see the driven bitlines, wen falls after it, and
the precharge restores the bitlines. The word is then read back through the
same detectors, with their done outputs masked and each column raising one
of its match rails mt and mf. ack rises only when every column matches its
data and the match rails have fallen again. A column that does not match
makes the write drive again with a longer window. In the return phase,
after req falls, the precharge and the detectors return to neutral before
ack falls.

Each detector rail is set through two series pfets, gated by its bitline and
by the other rail, and pulled low through a long nfet by a keeper while both
rails are low and by a reset while the precharge is on. A rail therefore
rises when its bitline falls below a trip point set by that ratio and falls
only once the bitline is back above it, so the fall of done, or of the match
rails, acknowledges the precharge, and a slow precharge slows the access
rather than letting a verify match on what is left on the bitline.


a, we and d must be stable when req rises at the pins (setup 0 ns) and held
until ack rises. They may change in the same event as ack rising, because the
word line has closed and the operation is selected by then. The operation is
held by two select gates from req rising to req falling, so req may rise
again in the same event as ack falls. req may stay high after ack for as long
as the host needs. The precharge turns back on as soon as the row has closed,
so the bitlines do not float while req is held. reset is held high while the
supply ramps and released with req low.

The write and read below are the access bench's flipping write and its read
at 1.8 V, tt, 27 C (``make plots`` at commit dd89cf8, 2026-12-24, when they
were the first two accesses of a longer typical bench). The plot is of the
design before commit 7fa783a, which changed the detector, the verify and the
wire loads; it has not been drawn again for the present design, whose
latency is in section 4. pc_n low is
the precharge on, wl3 the addressed word line. The write's word line opens
twice, once to drive and once to verify. q0 starts at 1.43 V because the bench
begins at an operating point in which the output latch sits between its
states; it takes a rail about 10 ns in, before the first request.

.. image:: timing.png

4 Electrical characteristics
----------------------------

The figures below are the worst over each row's corners in the whole sign-off
(``.ci/run`` on a clean clone of commit d41f258, run from 2026-12-25 20:53
UTC), with the floorplan's wire load on every net outside the column. Extracted means that the bit column was simulated from its extraction
with the decoder, completion trees and controller from their schematics. Model
means the Python model fitted at the corner from block runs of that sign-off.

.. list-table::
   :header-rows: 1
   :widths: 34 15 14 20 17

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Read latency, req to ack
     - at most 40 ns
     - 17.20 ns
     - slow_cold
     - extracted
   * - Read latency, req to ack
     - at most 40 ns
     - 5.30 ns
     - tt
     - extracted
   * - Read cycle, latency plus return phase, without the environment's
       wait after ack
     - goal 6 ns
     - 8.02 ns
     - tt
     - extracted
   * - Read cycle, req falling one gate after ack
     - goal 6 ns
     - 9.37 ns
     - tt
     - extracted
   * - Energy, flipping write and read
     - at most 10 pJ
     - 18.59 pJ
     - tt
     - extracted
   * - Write margin, ack after the cell settles
     - at least 100 ps
     - 10,171 ps
     - fast_hot
     - extracted
   * - Write margin, 40 mismatch samples
     - at least 100 ps
     - 10,045 ps
     - fast_hot
     - extracted
   * - Drive margin, 40 mismatch samples
     - at least 0 ps
     - 3,177 ps
     - fs_cold
     - extracted
   * - Precharge residue, lower bitline as a word line opens
     - at least 95% of vdd
     - 100.4%
     - slow_cold, 40 samples
     - extracted
   * - Read static noise margin, mean minus 3 sigma of 40
     - at least 50 mV
     - 239.5 mV
     - sf_hot, 1.35 V, 125 C
     - schematic cell
   * - Read with 15 opposite cells on the column
     - 16 of 16 bits
     - 16 of 16
     - fast_hot, 1.35 and 1.95 V
     - extracted
   * - Read data held 100 us with req high
     - 16 of 16 bits
     - 16 of 16
     - fast_hot, sf_hot
     - extracted
   * - Checkerboard and inverse, 64 accesses
     - 512 of 512 bits
     - 512 of 512
     - all five
     - extracted
   * - Standby current
     - goal 200 nA
     - 28.9 nA
     - tt
     - extracted
   * - Read cycle, model against transistors
     - within 15%
     - 6.11%
     - slow_cold
     - model
   * - Errors in a 1,000-access sag
     - none
     - 0
     - slow_cold
     - model

The detector's trip point, and the lowest level of the high bitline against
it, come from the trip bench; the margin is least at fast_hot, where the
trip sits at 65% of vdd, and is 46.2 mV in the worst of 40 samples there.
With 120 fF more on each bitline the write and read still complete, slower,
and the lower bitline is above the trip point at every word line's rise
(row slow_precharge).

The energy misses the specification's 10 pJ (drive 7.41, verify 6.15 and
read 5.03 pJ at tt), and the read cycle misses its 6 ns goal. The energy
stands on the pending list (signoff/pending) with every other item not met;
its split by block is in the design failures, section 23.

The read cycle is 9.37 ns at tt from req rising to ack falling, in the model
bench's read on transistors, whose req falls one kit gate after ack. The
sign-off's read_cycle row gives 8.02 ns from the access bench: the latency,
5.30 ns, plus the return phase from req falling to ack falling, 2.72 ns. It
leaves out the 1.4 ns that the bench's environment waits after ack rises
before it lowers req. The macro works through that wait, since the precharge
turns on as soon as the row has closed, so no environment sees a cycle of
8.02 ns: the same read from req rising to ack falling takes about 9.4 ns
(5.30 + 1.4 + 2.72 ns).

5 Model
-------

The model in model/ treats each phase of an access as an alpha-power delay,
t = k V / (V - Vt)^a, with k, Vt and a fitted at the corner through three
block runs at 1.35, 1.65 and 1.95 V. The column runs hold one extracted column
with the controller, the decoder and the loads of the other fifteen columns,
and time a flipping write and a read. The tree runs time the done tree over
16 columns. The read latency is the column's req to ack plus the tree's rise,
the read cycle adds the return phase and the tree's fall, and the margins are
differences of phases fitted on their own.

.. list-table::
   :header-rows: 1

   * - Margin
     - Late edge
     - Early edge
   * - read
     - ack
     - detector rail up
   * - drive
     - word line closing
     - cell flipped
   * - write
     - ack
     - cell within 10% of its rails

The model bench compares its read cycle at each corner's own supply with
one read cycle of the whole macro on transistors, req falling one kit gate
after ack. The figures at each corner of the sign-off that section 4 cites
were not kept. The table below is from the model bench of the whole
sign-off of commit 2a4ec55 (``.ci/run`` on a clean clone, 2026-12-26 08:42
to 09:44 UTC), whose circuits are those of d41f258, since only documents
changed between them; it printed every figure of section 4 again. The
model reads 5.3 to 6.1% short of the transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Model read cycle
     - Transistor read cycle
     - Error
   * - tt
     - 1.8 V
     - 8.85 ns
     - 9.37 ns
     - 5.59%
   * - slow_cold
     - 1.35 V
     - 27.81 ns
     - 29.61 ns
     - 6.11%
   * - fast_hot
     - 1.95 V
     - 6.64 ns
     - 7.01 ns
     - 5.28%
   * - fs_cold
     - 1.35 V
     - 18.30 ns
     - 19.44 ns
     - 5.88%
   * - sf_hot
     - 1.35 V
     - 15.85 ns
     - 16.76 ns
     - 5.44%

6 Supply sag
------------

The study sags the supply from 1.95 to 1.35 V and back over 10,000
accesses, alternately a write and a read. The rate is that of a 100 uF storage
capacitor feeding a 1 mA radio burst, 10 V/s, so the fall takes 60 ms and each
access stands for 12 us of it. The supply moves by less than 1 uV within one
access, so each access sees one supply.

The self-timed macro errs only where one of its completion margins is below
zero. The chain-timed array is the same column whose detector is fired, and
whose write pulse is ended, by a chain of kit inverters (inv_1, each loading
the next) sized at 1.8 V tt as the least even stage count whose delay is at
least the slowest cell's: 28 stages for the read and 16 for the write. The
slowest of the 256 cells is taken at the mean plus three sigma of eight
mismatch samples of the column at each supply. The chain's stage delay comes
from a block run of a 20-stage chain at the same corner.

The error counts below come from ``make sag`` (run of 2026-12-24 at commit
dd89cf8). They, the transistor point and the plot of this section are of the
design before commit 7fa783a, which changed the detector, the verify and the
wire loads; the present design has not been run through ``make sag``. The
sign-off's 1,000-access sag on the present design gave no error at
slow_cold (section 4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Self-timed errors
     - Chain-timed errors
     - Read latency at 1.95 and 1.35 V
   * - tt
     - 0
     - 1,776
     - 2.98 and 6.43 ns
   * - slow_cold
     - 0
     - 5,000
     - 3.51 and 9.87 ns

At tt the slowest cell's bitline slows by 2.62 times from 1.95 to 1.35 V and
the chain by 2.24 times, so the chain-timed read fails below about 1.8 V. At
slow_cold the slowest cell is already slower than the 28-stage chain at
1.95 V, so every read fails, while the writes still pass. The self-timed macro
slows instead: its read latency grows by 2.8 times at slow_cold and never
errs.

One read at 1.35 V, slow_cold, on transistors confirms a point of the curve.
In a column run with a 28-stage chain started by the word line, the detector
took a rail after 2.182 ns and the chain fired after 2.904 ns. The model gives
2.189 ns and 2.621 ns, within 0.3% and 9.8%, so it takes the chain as 10%
faster than the transistors do, and both call the read of this nominal cell
correct.

.. image:: sag_study.png

7 Corners
---------

The corners of the sign-off are listed below. In this kit's models fs is a
slow nfet with a fast pfet, the weakest write, and sf the reverse, the weakest
read stability and the highest bitline leakage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - slow_cold
     - ss
     - 1.35 V
     - -40 C
   * - fast_hot
     - ff
     - 1.95 V
     - 125 C
   * - fs_cold
     - fs
     - 1.35 V
     - -40 C
   * - sf_hot
     - sf
     - 1.35 V
     - 125 C

8 Plots
-------

All plots are drawn by doc/plots.py and doc/model_plots.py through ``make
plots`` (run at commit dd89cf8, 2026-12-24). The supply curves and the retry
plot, like the timing plot of section 3, are of the design before commit
7fa783a and have not been drawn again for the present design. The first
shows the read latency and write margin of the block runs at each corner and
supply, with the model's curves.

.. image:: supply_curves.png

The read butterfly of one mismatched cell at sf, 1.35 V, 125 C, with both
bitlines held at the supply and the word line open (snm run, sample 1 of 40).
The cell and the snm bench have not changed since that run, apart from the
cell's banner.

.. image:: snm_butterfly.png

A write of FFFF to row 3 whose d15 falls as the first verify opens (retry
run at tt). Column 15 mismatches, the long drive writes the final word with
the word line held open until the match rails answer, and the next verify
matches in every column before ack rises. The read that follows returns
7FFF.

.. image:: write_retry.png

9 Layout
--------

The macro is planned as the floorplan below. Its columns are the one drawn
block; every net outside them carries a wire load estimated from this plan,
in the netlist of the level that owns the wire, at 0.26 fF/um, the wiring
of metal 1 and 2 measured on the first drawn column's extraction (its 22 um
of met2 bitline in the array with their contacts). A lumped capacitor a net
is used, because the 100 ohm of a
line across the array delays its far column by about 8 ps. The loads total
721 fF.

.. list-table::
   :header-rows: 1

   * - Block
     - Place
     - Size
   * - 16 columns
     - side by side at the drawn pitch
     - 105 x 51 um
   * - Row decoder and word-line drivers
     - left of the cell rows, at the row pitch
     - 15 x 22 um
   * - Completion trees
     - strip under the columns, each leaf under its four columns, the roots
       at the centre
     - 105 x 8 um
   * - Controller
     - lower left, beside the tree strip
     - 25 x 25 um

The lines that run the macro's length are listed below with their loads.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Load
   * - pc_n, wen, verify
     - controller across the array under the column ports
     - 106 um
     - 28 fF each
   * - wen_seen
     - column 15 back to the controller
     - 106 um
     - 28 fF
   * - wl_en
     - controller to the decoder
     - 54 um
     - 14 fF
   * - done, match, mismatch
     - tree roots to the controller
     - 55 um
     - 14 fF each
   * - column rails done, mt, mf
     - column port to its leaf C-element
     - 11 to 18 um
     - 2.9 to 4.6 fF each
   * - leaf outputs
     - along the strip to the root
     - 13 to 40 um
     - 3.4 to 10 fF each
   * - predecode lines
     - the height of the 16 rows
     - 23 um
     - 6.0 fF each
   * - d, q
     - pin through the tree strip
     - 10 um
     - 2.6 fF each
   * - controller nets
     - inside the controller, rst across it
     - 8 um, rst 40 um
     - 2.1 fF, rst 10.4 fF

One bit column is drawn by layout/column.tcl in Magic under the kit's logic
rules. Its figures are listed below: the area, DRC and LVS from ``signoff run
signoff/column.toml``, the pitches from layout/column.tcl, and the wiring
from its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Column width, the one pitch across
     - 6.54 um
   * - Cell row pitch
     - 1.40 um
   * - Column height
     - 51.15 um
   * - Column area
     - 334.5 um2
   * - Bitline wiring, bl and blb
     - 8.80 and 8.82 fF
   * - Detector rail wiring, t and f
     - 5.55 and 5.15 fF
   * - DRC (KLayout and Magic), LVS
     - clean

The 16 cells are mirrored in pairs. Below them, from the array down, are the
precharge with the write driver's inverters, the write driver, the
detector's input stage mirrored about the bitline pair, the q latch, the
done gates, the two match gates, and the done and q outputs. The long reset
nfets of the rails stand at the column's two edges. Every port leaves at the
bottom edge.

.. image:: column_layout.png

.. image:: column_periphery.png

The pictures are drawn by doc/layout_png.py through ``make plots``, from
the column that layout/column.tcl draws at commit df4655b (run of
2026-12-26); the column has not changed since commit 7fa783a.

10 Self-test logic
------------------

sram_bist writes the checkerboard and its inverse through the handshake,
reads both back and counts errors, with a watchdog on every request. Its
figures from the same sign-off are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Failures of the logic bench around a behavioural macro
     - 0
   * - Outputs unknown after reset (Icarus)
     - 0
   * - Protocol cases missing their expected violation count
     - 0 of 7
   * - Setup slack, ss_n40C_1v35 at 50 MHz with a 5% derate
     - 3.00 ns
   * - Hold slack, ff_n40C_1v95 with a 5% derate
     - 0.153 ns
   * - Route violations
     - 0
