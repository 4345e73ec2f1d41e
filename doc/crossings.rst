.. ==============================================================================
.. crossings.rst   macro at the crossings of its supply and temperature ranges
.. ==============================================================================

Crossings
=========

1 Corners
---------

The sign-off runs five corners. The specification's ranges, 1.35 to 1.95 V
and -40 to 125 C, also allow the crossings below, which CI does not run.
``make crossings`` runs the blocks' shortest benches there through
benches/crossings.toml, a configuration that includes the sign-off's and adds
these corners. ss at 1.35 V and -40 C is the sign-off's own slow_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Wiring
   * - ff_low_hot
     - ff
     - 1.35 V
     - 125 C
     - typical
   * - ff_high_cold
     - ff
     - 1.95 V
     - -40 C
     - typical
   * - ss_rc_low
     - ss
     - 1.35 V
     - -40 C
     - res and cap low
   * - ff_rc_high
     - ff
     - 1.95 V
     - 125 C
     - res and cap high

The column is extracted with capacitance only, so the wiring corners move its
capacitors and no resistor. The snm bench sets its own supply and temperature
(1.35 V, 125 C), so at these corners only its process changes.

2 Results
---------

The results below come from one ``make crossings`` run of 2026-12-25 00:50
UTC at commit e9eaf63 (folders build/crossings/cells and
build/crossings/macro). They are of the design before commit 7fa783a, which
changed the detector, the verify and the wire loads on every net outside the
column; the present design has not been run at the crossings, and its read
latency at slow_cold alone, 17.20 ns in the sign-off, is longer than the
worst below. Every bench ran at every crossing, and the column and snm rows
include their 40 mismatch samples. Each figure is the worst over the four
crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Result
   * - write_margin
     - at least 100 ps
     - 5,968 ps
     - ff_high_cold
     - met
   * - write_margin_mismatch
     - at least 100 ps
     - 5,870 ps
     - ff_high_cold, sample 39
     - met
   * - drive_margin
     - at least 0 ps
     - 972 ps
     - ff_high_cold
     - met
   * - drive_margin_fs_cold (40 samples)
     - at least 0 ps
     - 891 ps
     - ff_rc_high, sample 2
     - met
   * - precharge_residue
     - at least 95% of vdd
     - 102.3%
     - ss_rc_low
     - met
   * - precharge_residue_mismatch
     - at least 95% of vdd
     - 102.3%
     - ss_rc_low, sample 26
     - met
   * - read_snm
     - at least 50 mV
     - 267.5 mV
     - ff_low_hot
     - met
   * - read_latency
     - at most 40 ns
     - 9.53 ns
     - ss_rc_low
     - met
   * - opposite_read
     - 16 bits
     - 16
     - all, 1.35 and 1.95 V
     - met
   * - fast_environment
     - pass
     - pass
     - all
     - met

The energy and read cycle rows are set at 1.8 V, tt and 27 C only, so their
figures at the crossings are given for information: energy 6.78 pJ (ss_rc_low)
to 16.63 pJ (ff_rc_high), read cycle 2.98 ns (ff_high_cold) to 13.89 ns
(ss_rc_low). In that run of the earlier design no block stopped working and
no row was missed at a crossing, so no case was added to the sign-off.
