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
     - A retry raises verify only after done has come back, so its word
       line stays open for the done round trip and then for every column
       dropping done and raising mt through the match tree. Measured in
       the retry bench at tt (2026-12-25): first drive 2.69 ns, long drive
       4.89 ns. The first controller held it only
       0.09 ns longer (finding L9). A cell that never flips leaves the
       handshake open, and the self-test's watchdog counts it.
     - column bench, drive_margin_ps at every corner and in 40 samples at
       fs_cold. retry bench (d15 changed as the first verify opens) at tt,
       slow_cold and fast_hot. slow_cell bench at fs_cold (row
       slow_cell_retry). The planted fault wordline_held_low (row 3 never
       opens) fails write_margin in the sign-off's fault check.
   * - R2
     - A read acknowledged while the word line is still falling lets an
       address changed at ack pulse another row, and a return phase chosen
       from the live we skips the precharge.
     - medium
     - A read acknowledges only after row falls. The operation is latched
       at req rising. Reads and writes share one return phase.
     - environment bench (reads of two rows, then read to write, write to
       read and read to read of another row, with a, we and d switched at
       ack rising); sequence_bits counts the bits read back.
   * - R3
     - Read static noise margin at sf, 1.35 V, 125 C falls below 50 mV with
       a cell ratio of 2.
     - high
     - Cell ratio 3 (pull-down 1.26 um), access at minimum length.
     - snm bench at five corners with 40 samples. ``make snm300`` runs 300
       samples at sf_hot outside CI: mean 288.4 mV, sigma 15.6 mV, mean
       minus 3 sigma 241.8 mV, least sample 240.9 mV.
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
       trtol chosen on a short run, device bypass on (set in the deck,
       since ngspice leaves it off).
     - pattern bench with ngspice's own counts, in the CPU budget note,
       sections 2.1 and 3.
   * - R7
     - A hung handshake voids a run instead of failing its row.
     - medium
     - Every bench prints its figures when ack never rises (a count, or a
       large negative margin), with the expected measures in may_fail.
     - column, access, opposite, pattern, retry, hold and startup benches
       print their figures from the end of the run whatever completed.
       The planted fault verify_rails_swapped, in the sign-off's fault check,
       fails write_margin with a printed figure, not a void run.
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
     - Closed. Both bitlines must stand at 95% of vdd or more when the next
       word line starts to open (10% of vdd), between drive and verify and
       before an immediate next read. The detector takes a rail at 30 to 48%
       of vdd, so a 5% residue costs at most a tenth of its swing.
     - column bench, rows precharge_residue at every corner and
       precharge_residue_mismatch, 40 samples at slow_cold, the weakest
       precharge. In the whole sign-off: least 102.3% of vdd at slow_cold,
       and 102.3% in the worst of the 40 samples.
   * - C4
     - A checkerboard depends only on a[0], so a decoder that reaches four
       rows passes a write-all, read-all test.
     - high
     - sram_bist writes the checkerboard everywhere, then at each address
       reads and writes the inverse before moving on, then reads all.
     - pattern bench (64 accesses, 512 bits).

2 Review of the first landing
-----------------------------

The macro's first landing, on the schematic at all five corners, was reviewed
again. Each serious finding is listed below with the fix taken and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - L1
     - Read latency 7.16 ns at tt against a 1.4 ns budget. The word line
       stayed open through the done tree and the controller, the bitlines
       fell to ground, and the energy was 11.0 pJ against 10 pJ.
     - The read's edge chain was timed and the energy split by block
       (failure notes, sections 2, 13 and 14). A read acknowledges once its
       row has closed. The periphery was redrawn and the write enables
       sized for their lines.
     - access bench at tt on the extracted column: 12.49 pJ, read latency
       3.27 ns, read cycle 4.14 ns (failure notes, section 14). Energy stays
       on the pending list.
   * - L2
     - ``make typical`` ran the whole pattern bench for 37 minutes and
       stopped on the missed energy row.
     - ``make typical`` runs the access bench at tt alone and prints its
       table. It fails only when no read latency was measured. The pattern
       bench has ``make pattern``.
     - ``make typical``: the access bench's flipping write and its read at
       tt, 2 min 13 s on one core (2026-12-25), its table printed, exit 0.
   * - L3
     - The opposite bench judged q just after ack, but q could already hold
       the right value from the operating point.
     - The bench reads the inverse word first, so every bit of q must
       change.
     - opposite bench at fast_hot, row opposite_read.
   * - L4
     - With the column's layout key the extraction is flat, and the benches'
       512 initial conditions on nested names reached no node.
     - q and qb of every cell are labelled in the layout, and
       benches/cell_ic.py writes the names that the extraction has
       (xdut.xcol3.xc5_q).
     - access bench at tt on the extraction with no "IC on non-existent
       node" warning in its log.
   * - L5
     - A fault patched into spice/column.spice changes nothing once the
       extracted column is simulated.
     - The circuit faults sit in the decoder and the controller, which
       stay schematic. The layout fault patches layout/column.tcl.
     - the fault checks of both sign-off configurations.
   * - L6
     - A model refitted from fresh block runs follows a slowed block, so
       model_read_cycle cannot catch a slower circuit, and a signed error
       would meet a lone maximum whenever the model is fast.
     - model.read_cycle_error_pct is an absolute error. The model bench
       also counts the self-timed macro's errors in a 1,000-access sag at
       slow_cold, a figure with a fixed bound of none, and the planted
       fault (a read acknowledged as soon as the read is selected) is aimed
       at that row.
     - model bench, rows model_read_cycle at all five corners and
       model_sag_errors at slow_cold; fault read_ack_at_select.
   * - L7
     - A column configuration that declared the locked corners again could
       not run, and LVS refuses the ideal wire-load capacitors.
     - signoff/column.toml only includes the locked column limits and adds
       the cell, the bench and the fault. The estimated loads left
       spice/column.spice with the layout.
     - ``signoff run signoff/column.toml``: DRC, LVS, extraction, the
       column row and the layout fault.
   * - L8
     - CI was estimated at 72 to 90 minutes after extraction, against a
       hard limit of 120.
     - The pattern bench was measured at slow_cold on the extracted column
       first, and the whole run is timed on two cores in the CPU budget
       note.
     - CPU budget note, sections 1 and 3.
   * - L9
     - A retry held the word line 2.58 ns against the first drive's
       2.49 ns, so a slightly slow cell at fs_cold would never be written.
     - The long drive waits for done and then for the match rails and
       their tree (failure notes, section 8).
     - retry bench (windows 2.69 and 4.89 ns at tt), slow_cell bench at
       fs_cold, row slow_cell_retry.
   * - L10
     - The operation latch opened 0.168 ns after ack fell and closed again
       0.129 ns after req rose, so a fast environment got a write done as a
       read.
     - Select gates that hold from req rising to req falling, free before
       ack falls (failure notes, section 9).
     - environment bench, row fast_environment at slow_cold and fast_hot,
       with req raised by a kit gate one gate after ack falls (0.348 and
       0.059 ns).

3 Review of the second landing and of the periphery plan
--------------------------------------------------------

The second landing (column drawn, model, datasheet) was measured at tt, and
the plan for its periphery was read again before it was built. Each finding
is listed below with the fix taken and the run or test that covers it.
The findings on the model (N6 to N10) are left to later work; the
temperature axis that N6 asks for stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - N1
     - Energy and latency were judged with almost no wire outside the drawn
       column: with floorplan loads the access bench gave 14.88 pJ against
       12.49 pJ, and a read latency of 4.29 ns against 3.26 ns at tt.
     - Every schematic net carries a wire load from the floorplan of the
       datasheet's layout section, in the level that owns the wire; energy
       is judged only so.
     - every macro bench; access bench at tt on the landed design, 14.77 pJ
       (design failures, section 19).
   * - N2
     - The recorded cause of the energy miss, current through the
       detector's input gates, was not what was measured (0.016 pJ).
     - The note corrected from a split by block; the detector redesigned
       with pfet-set rails and no nfet gate on a bitline.
     - ``make energy-split``, now the access bench's own deck with each
       block on its own supply, within 0.05% of the bench (design failures,
       sections 14 and 19 to 23).
   * - N3
     - wen led the word line only by sizing, and the drive margin counted
       0.256 ns after wen had fallen as driven.
     - A drive's word line opens only once wen_seen, wen buffered at column
       15, is back at the controller; wen holds until the row has closed;
       the drive margin is taken to the earlier of wen falling and the word
       line closing.
     - column bench, drive_margin at every corner and in 40 samples at
       fs_cold.
   * - N4
     - The fast environment's gap from ack falling to req rising was
       0.353 ns through the cosimulation, where the failure of L10 was at
       0.168 ns.
     - req is answered by a kit gate inside the deck, one, three and five
       gates after ack falls.
     - environment bench, row fast_environment at slow_cold and fast_hot
       (least gaps 0.348 and 0.059 ns, the gate's own delay).
   * - N5
     - The pending 'tool:' row on the label "on the schematic" was the
       project's configuration, not a fault of signoff.
     - The row deleted; the README says that the report's note names the
       cells without layout.
     - README, section Results.
   * - N11
     - The leaf schematics were typed by a 716-line schematic writer.
     - The writer deleted; the .sch and .sym files are the sources, with
       the reason for each size beside its device.
     - ``make netlists`` from xschem/*.sch.
   * - N12
     - The detector was not mirrored about the bitline pair: t 5.57 fF of
       wire, f 6.92 fF.
     - Redrawn mirrored, stacked under the cells: t 5.55 fF, f 5.15 fF;
       bl to f 44 aF, blb to t 66 aF.
     - ``signoff run signoff/column.toml`` (DRC, LVS, extraction, write
       margin, planted layout fault).
   * - P1
     - Rails reset by the precharge whatever the bitlines do: a slow
       precharge lets a verify match on what is left on the bitline.
     - A rail falls only through a long nfet weaker than its set stack, so
       only once its bitline is back above the trip point; every verify ends
       on its match rails falling.
     - slow_precharge bench (row slow_precharge); column bench trip_margin
       and precharge_residue rows; slow_cell bench residue at the long
       drive (row precharge_residue_long_drive).
   * - P2
     - The energy budget took its savings from the figure without wire.
     - Budget restated from 14.9 pJ on floorplan loads, target 9 pJ, and a
       split by block at every attempt.
     - design failures, sections 19 to 23.
   * - P3
     - Listing a drawn array in the macro configuration would hide the
       column's layout from the column bench.
     - The column stays the macro configuration's one drawn cell. The array
       is not drawn in this work.
     - not built: the array stays schematic with floorplan loads.

4 Cases of the model
--------------------

The model's own cases are listed below, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - M1
     - A parameter fitted at one supply and used at another. Each phase has
       three parameters, so a fit through three supplies meets its own
       points exactly and says nothing of the supplies between them.
     - The fit is through 1.35, 1.65 and 1.95 V, and the model's read
       cycle is checked against one read cycle of the whole macro at the
       corner's own supply, which is none of the three at tt (1.8 V).
     - model bench, row model_read_cycle, in the whole sign-off of commit
       2a4ec55 (2026-12-26): 5.28 to 6.11% over the five corners, worst at
       slow_cold, where the model gives 27.81 ns and the transistors
       29.61 ns at 1.35 V; at tt 8.85 against 9.37 ns at 1.8 V.
   * - M2
     - An inverter chain sized at 1.8 V tt for the slowest cell meets a
       slow cell at a low supply or a slow corner, where the bitline slows
       more than the chain.
     - The sag study times the same array both ways over the whole sag at
       tt and slow_cold, with the slowest cell taken at the mean plus three
       sigma of eight mismatch samples, and one transistor read at 1.35 V,
       slow_cold checks a point of the curve.
     - ``make sag`` at commit dd89cf8 (2026-12-24), on the design before
       commit 7fa783a: 0 self-timed and 1,776 chain-timed errors at tt, 0 and
       5,000 at slow_cold; the transistor read at 1.35 V, slow_cold gave the
       detector 2.182 ns and the chain 2.904 ns, the model 2.189 and
       2.621 ns. The present design has not been run through ``make sag``.

5 Runs
------

The rows and faults named above are run by ``signoff run
signoff/sram16x16.toml`` and ``signoff run signoff/column.toml`` in CI, whose
reports are build/signoff/sram16x16/report.json and
build/signoff/column/report.json. The README's table of results names the
commit of the last whole run. Figures quoted from single benches name their
``signoff sim`` command where they are given.
