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

The figures below were measured at the corners named, each by the command
given. The sign-off in CI runs every row at all of its corners, and its
report holds the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Figure
     - Limit
     - Measured
     - Corner
     - Command
   * - Read latency, req to ack
     - at most 40 ns
     - 7.15 ns
     - tt
     - ``signoff sim signoff/sram16x16.toml access --corner tt``
   * - Read cycle, latency plus return phase
     - goal 6 ns
     - 7.96 ns
     - tt
     - as above
   * - Energy, flipping write and read
     - at most 10 pJ
     - 11.0 pJ (drive 3.93, verify 3.77, read 3.28)
     - tt
     - as above
   * - Write margin, ack after the cell settles
     - at least 100 ps
     - 8,829 ps
     - tt
     - ``signoff sim signoff/sram16x16.toml column --corner tt --samples 0``
   * - Write margin, 40 mismatch samples
     - at least 100 ps
     - 17,907 ps, least of 40
     - fs_cold
     - ``signoff sim signoff/sram16x16.toml column --corner fs_cold``
   * - Drive margin, 40 mismatch samples
     - at least 0 ps
     - 2,612 ps, least of 40
     - fs_cold
     - as above
   * - Read static noise margin, mean minus 3 sigma of 40
     - at least 50 mV
     - 239.7 mV
     - sf_hot, 1.35 V, 125 C
     - ``signoff sim signoff/sram16x16.toml snm``
   * - Read with 15 opposite cells on the column
     - 16 of 16 bits
     - 16 of 16 at 1.35 and 1.95 V
     - fast_hot
     - ``signoff sim signoff/sram16x16.toml opposite --corner fast_hot``
   * - Standby current
     - goal 200 nA
     - 31.6 nA
     - tt
     - ``signoff sim signoff/sram16x16.toml startup --corner tt``

The energy misses the specification's 10 pJ, and the read cycle misses its
goal. Both stand on the pending list (signoff/pending) with every other item
not met or not built yet.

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
