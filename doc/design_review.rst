.. ==============================================================================
.. design_review.rst   review findings of the SRAM macro and what covers them
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed by calculation, without simulation, before any circuit was drawn, and a
second reading of the plan added four cases (C1 to C4). Each finding is listed
below with its failing case, its severity, the fix taken, and the bench or run
that covers it. A row whose cover is not built yet says so, and its item stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write into a weak cell at fs, 1.35 V, ends its drive on the
       bitline before the cell has flipped, and the retry repeats the same
       window for ever.
     - high
     - A retry holds the word line open one completion round trip longer.
       The drive margin is measured. A cell that never flips leaves the
       handshake open, and the self-test's watchdog counts it.
     - column bench, drive_margin_ps at every corner and in 40 samples at
       fs_cold. retry bench (d15 changed as the first verify opens) at tt,
       slow_cold and fast_hot. The planted fault wordline_held_low (row 3
       never opens), simulated at tt on a patched copy, fails write_margin
       with a printed -10000 ps. It is not yet in the sign-off's fault check.
   * - R2
     - A read acknowledged while the word line is still falling lets an
       address changed at ack pulse another row, and a return phase chosen
       from the live we skips the precharge.
     - medium
     - A read acknowledges only after row falls. The operation is latched
       at req rising. Reads and writes share one return phase.
     - access bench (write, read, read of the other row, write, reads, with
       a, we and d switched at ack rising); sequence_bits counts the bits
       read back.
   * - R3
     - Read static noise margin at sf, 1.35 V, 125 C falls below 50 mV with
       a cell ratio of 2.
     - high
     - Cell ratio 3 (pull-down 1.26 um), access at minimum length.
     - snm bench at five corners with 40 samples, and once with 300 samples
       at sf_hot outside CI (section 2).
   * - R4
     - The skewed corners were named the wrong way round, so the weakest
       write was never simulated.
     - medium
     - fs_cold is the weak-write corner and sf_hot the weak-read corner.
     - column bench at fs_cold with 40 samples, rows write_margin_fs_cold
       and drive_margin_fs_cold.
   * - R5
     - Energy of a write and a read estimated at 8 to 11.5 pJ against 10 pJ.
     - high
     - Periphery near minimum, match rails enabled in the verify cycle only,
       4-input C-element trees.
     - access bench, energy per phase beside the total. The first cut
       misses the limit (section 2 of the failure notes).
   * - R6
     - The pattern bench costs two to five times its budget of 20 CPU
       minutes a corner.
     - high
     - Clock inside the cosimulation, only counts saved, the step and
       trtol chosen on a short run.
     - pattern bench with ngspice's own counts, in the CPU budget note.
   * - R7
     - A hung handshake voids a run instead of failing its row.
     - medium
     - Every bench prints its figures when ack never rises (a count, or a
       large negative margin), with the expected measures in may_fail.
     - column, access, opposite, pattern, retry, hold and startup benches
       print their figures from the end of the run whatever completed.
       The planted fault match_rails_swapped (every verify mismatches),
       simulated at tt on a patched copy, fails write_margin with a printed
       figure, not a void run. It is not yet in the sign-off's fault check.
   * - C1
     - After a read the bitlines float while req stays high, leak, and can
       raise the second rail and overwrite q.
     - high
     - pc_n falls as soon as row falls in a read, before ack, and the q
       latch holds while both rails are neutral.
     - hold bench: a read of row 5 against 15 opposite cells a column, with
       req held 100 us after ack, at fast_hot and sf_hot (row read_hold).
       16 of 16 bits held at both.
   * - C2
     - A write that fails in only some columns deadlocks, because a
       C-element tree for mismatch needs every column.
     - high
     - mismatch is the OR of the 16 mf rails, taken only with done through
       a C-element in the controller.
     - Fixed in the completion block. retry bench: the first verify fails
       in column 15 alone, the write drives again and the word reads back
       7FFF (row write_retry).
   * - C3
     - Precharge is accepted at the detector threshold, so a residue on the
       bitline just driven low can favour d in the verify read.
     - medium
     - Not fixed yet. The assumption "both bitlines near vdd when pc_n
       rises" needs a numeric limit and its own measurement.
     - Open, on the pending list.
   * - C4
     - A checkerboard depends only on a[0], so a decoder that reaches four
       rows passes a write-all, read-all test.
     - high
     - sram_bist writes the checkerboard everywhere, then at each address
       reads and writes the inverse before moving on, then reads all.
     - pattern bench (64 accesses, 512 bits).

2 Runs
------

The runs named above are ``signoff run signoff/sram16x16.toml`` in CI, whose
report is build/signoff/sram16x16/report.json, and ``signoff sim`` runs of
single benches while working, named in the README's table of results.
