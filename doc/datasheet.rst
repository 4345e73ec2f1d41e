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
the write drive again with the word line held open one round trip longer.

The macro is specified from 1.35 to 1.95 V and from -40 to 125 C. All figures
in this sheet are from simulation of the schematic with estimated wire loads.
No block is drawn yet.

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
     - read data, valid from ack rising until the next req rises

3 Handshake
-----------

a, we and d must be stable when req rises at the pins (setup 0 ns) and held
until ack rises. They may change in the same event as ack rising, because the
word line has closed and the operation is latched by then. req may stay high
after ack for as long as the host needs. The bitlines are precharged before a
read acknowledges, so they do not float while req is held, but a read held for
100 us has not been simulated yet. reset is held high while the supply ramps
and released with req low.

4 Characteristics
-----------------

The figures below are the worst over each row's corners in the whole sign-off
(``make test`` on a clean clone of commit dce4ca8, 2026-12-24). Every block was
simulated from its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 40 18 17 25

   * - Figure
     - Limit
     - Measured
     - Corner
   * - Read latency, req to ack
     - at most 40 ns
     - 22.1 ns
     - slow_cold
   * - Read latency, req to ack
     - at most 40 ns
     - 7.16 ns
     - tt
   * - Read cycle, latency plus return phase
     - goal 6 ns
     - 7.97 ns
     - tt
   * - Energy, flipping write and read
     - at most 10 pJ
     - 11.0 pJ
     - tt
   * - Write margin, ack after the cell settles
     - at least 100 ps
     - 6,364 ps
     - fast_hot
   * - Write margin, 40 mismatch samples
     - at least 100 ps
     - 6,290 ps
     - fast_hot
   * - Drive margin, 40 mismatch samples
     - at least 0 ps
     - 2,612 ps
     - fs_cold
   * - Read static noise margin, mean minus 3 sigma of 40
     - at least 50 mV
     - 239.7 mV
     - sf_hot, 1.35 V, 125 C
   * - Read with 15 opposite cells on the column
     - 16 of 16 bits
     - 16 of 16
     - fast_hot, 1.35 and 1.95 V
   * - Read data held 100 us with req high
     - 16 of 16 bits
     - 16 of 16
     - fast_hot, sf_hot
   * - Checkerboard and inverse, 64 accesses
     - 512 of 512 bits
     - 512 of 512
     - all five
   * - Standby current
     - goal 200 nA
     - 40.8 nA
     - tt

The energy misses the specification's 10 pJ (drive 3.93, verify 3.77 and read
3.28 pJ at tt), and the read cycle misses its goal. Both stand on the pending
list (signoff/pending) with every other item not met or not built yet.

5 Corners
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

6 Plots
-------

Both plots are drawn by doc/plots.py through ``make plots``, from an snm run at
sf_hot (sample 1 of 40) and a retry run at tt.

.. image:: snm_butterfly.png

The read butterfly of one mismatched cell at sf, 1.35 V, 125 C, with both
bitlines held at the supply and the word line open.

.. image:: write_retry.png

A write of FFFF to row 3 whose d15 falls as the first verify opens. Column 15
mismatches, the long drive writes the final word with the word line held open
until the match rails answer, and the next verify matches in every column
before ack rises. The read that follows returns 7FFF.
