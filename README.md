<!--
==============================================================================
README.md   self-timed 16 x 16 SRAM macro on SKY130
==============================================================================
-->

# sram16x16: self-timed 16-word by 16-bit SRAM on SKY130

sram16x16 is a 16-word by 16-bit SRAM macro for a wireless sensor chip that
runs from an energy harvester. It has no clock and no delay element. A
speed-independent four-phase controller built from C-elements closes each step
of an access on the array itself: a read completes when one bitline of every
column has discharged past a dual-rail detector, and a write is acknowledged
only after the written word has been read back through the same detector and
matched in every column. The macro is meant to work from 1.35 to 1.95 V and
from -40 to 125 C with nothing to tune.

```
   a[3:0]            reset  req  we   ack
     |                 |     |    |    ^
 +---v----------+    +-v-----v----v----+-----------+
 | row decoder  |<---| controller (C-elements)     |
 | + WL drivers |--->| wl_en  pc_n  wen  op select |
 +--+-----------+row +--^--------^--------^--------+
    | wl[15:0]          | done   | match  | mismatch
 +--v---------------+ +-+--------+--------+--------+
 | 16 columns       |-| completion trees           |
 |  16 6T cells     | +----------------------------+
 |  precharge       |<-- d[15:0]
 |  write driver    |--> q[15:0]
 |  detector, latch |
 +------------------+
```

## Results

The figures below come from the whole sign-off as `.ci/run` runs it (`make
test`: `signoff run signoff/column.toml`, then `signoff run
signoff/sram16x16.toml`) on a clean clone of commit d41f258, run from
2026-12-25 20:53 to 21:48 UTC on eight cores, exit 0. The bit column is
drawn, and every macro bench simulates its extraction. Every net outside the
column carries a wire load from the floorplan of the datasheet's layout
section. The decoder, completion trees, controller and the bitcell of the snm
bench are simulated from their schematics. The model's figures come from the
Python model, fitted at each corner from block runs of the same sign-off. The
worst figure over the row's corners is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical | 512 bits | 512 | tt |
| pattern | 512 bits | 512 | all five corners |
| startup | pass | pass | all five corners |
| read_latency | at most 40 ns | 17.2 ns | slow_cold |
| opposite_read | 16 bits | 16 | fast_hot, 1.35 and 1.95 V |
| write_margin | at least 100 ps | 10,171 ps | fast_hot |
| write_margin_mismatch | at least 100 ps | 10,045 ps | fast_hot, 40 samples |
| read_snm | at least 50 mV | 239.5 mV | sf_hot, 40 samples |
| energy | at most 10 pJ | 18.59 pJ (missed) | tt |
| model_read_cycle | within 15% | 6.11% (model) | slow_cold; 5.28% to 6.11% over five corners |
| logic_bench, logic_reset | 0 | 0, 0 | RTL |
| logic setup, hold slack | at least 0 | 3.00 ns, 0.153 ns | slow and fast Liberty |
| logic_route | 0 violations | 0 | |
| read_cycle (goal) | at most 6 ns | 9.37 ns (missed) | tt, req falling one kit gate after ack |
| standby (goal) | at most 200 nA | 28.9 nA | tt |
| write_retry (own row) | pass | pass | tt, slow_cold, fast_hot |
| slow_cell_retry (own row) | pass | pass | fs_cold |
| fast_environment (own row) | pass | pass, least gap 0.059 ns | slow_cold, fast_hot |
| drive_margin (own row) | at least 0 ps | 1,301 ps | fast_hot |
| drive_margin_fs_cold (own row) | at least 0 ps | 3,177 ps | fs_cold, 40 samples |
| write_margin_fs_cold (own row) | at least 100 ps | 26,850 ps | fs_cold, 40 samples |
| precharge_residue (own row) | at least 95% of vdd | 100.5% | slow_cold |
| precharge_residue_mismatch (own row) | at least 95% of vdd | 100.4% | slow_cold, 40 samples |
| precharge_residue_long_drive (own row) | at least 95% of vdd | 101.7% | fs_cold |
| trip_margin (own row) | at least 0 mV | 46.2 mV | fast_hot, 40 samples |
| slow_precharge (own row) | pass | pass | tt, fast_hot, sf_hot |
| read_hold (own row) | 16 bits | 16 | fast_hot, sf_hot |
| model_sag_errors (own row) | 0 errors | 0 (model) | slow_cold, 1,000 accesses |
| logic_protocol (own row) | 0 cases missed | 0 of 7 | RTL |

The read cycle goal is missed. Its 9.37 ns is the model bench's read of the
whole macro on transistors at tt, from req rising to ack falling with req
falling one kit gate after ack. The sign-off's read_cycle row prints 8.02 ns
from the access bench: the latency, 5.30 ns, plus the return phase from req
falling to ack falling, 2.72 ns. That sum leaves out the 1.4 ns that the
bench's environment waits after ack rises before it lowers req, through
which the macro is already restoring its bitlines; the same read from req
rising to ack falling takes about 9.4 ns. Against the latency and return
phase of 4.46 and 1.11 ns of the design before the new detector, on the same
loads (design failures, section 19), how the growth divides between the
rails' long reset nfet, the least-size trees and precharge, and the wen hold
was not measured.

signoff marks a macro row "on the schematic" because cells of its bench
(C-elements, kit gates) have no layout, and the report's note names those
cells; every macro bench simulates the column's extraction. The column's own
sign-off ends SIGNOFF PASS (DRC in KLayout and Magic, LVS, extraction, the
column's write margin at tt, slow_cold and fast_hot, and the planted layout
fault). The macro's ends SIGNOFF OPEN: the energy row fails, and it is the
only row on the pending list (signoff/pending), beside the model's temperature
axis, which is not built. All five planted faults are caught: a
word line held low and the verify rails swapped in the controller (by
write_margin), a short bit count in the self-test (by logic_bench), the read
acknowledged as soon as it is selected (by model_sag_errors, 500 errors at
slow_cold), and a missing bitline contact in the layout (by the column's sign-
off). The datasheet is doc/datasheet.rst and the CPU cost is in
doc/cpu_budget.rst. doc/crossings.rst has one run at the crossings of the
ranges, of the design before commit 7fa783a; the present design has not
been run there.

## Use

On a fresh machine, from the project's root, this builds everything and runs
a flipping write and its read at the typical corner (1.8 V, tt, 27 C), the
access bench, and prints their latency, cycle and energy as a short table. It exits 0 when the bench ran; the bench took 208 s of ngspice time at tt in the sign-off of commit 7fa783a, beside five other runs.

```
make typical
```

This runs the unit tests, both sign-offs whole (the drawn column, then the
macro) and prints the pending list. On a clean clone of commit d41f258 it took
54.9 minutes on eight cores and 293 CPU minutes (2026-12-25), over the
budget of 210; doc/cpu_budget.rst has the cost bench by bench.

```
make test
```

Other targets are listed below.

| Target | What it runs |
|---|---|
| `make all` | schematic netlists, cosimulation and logic bench builds, the column layout |
| `make pattern CORNER=slow_cold` | the pattern bench at one corner, about 18 CPU minutes |
| `make energy-split` | the access bench at tt, then the same deck with every block on its own supply, printed as the energy split by block and phase |
| `make crossings` | the shortest benches at the crossings of the supply and temperature ranges |
| `make snm300` | the read static noise margin at sf_hot with 300 samples |
| `make sag` | the model's 10,000-access supply-sag study at tt and slow_cold, with its transistor point |
| `make plots` | the datasheet's plots and layout pictures (after `make sag`) |
| `make logic-flow` | sram_bist through the kit's OpenROAD flow, with its slack and violations |

All of these need `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Only SIGNOFF PASS on the
last line of its output is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

`.ci/run` first checks that each tool it uses is on the PATH (ngspice 45,
xschem, iverilog, vvp, magic, netgen, klayout, openroad, yosys, signoff,
python3, make, rsync and patch), that PDK_ROOT and FLOW_HOME name folders, and
that the kit's xschem and Magic set-up files, its standard-cell library and the
flow's Makefile are there. It stops with the name of whatever is missing. It
then installs the pinned Python packages of requirements.txt (pytest, NumPy,
Matplotlib, KLayout) with pip, and runs `make all` and `make test`. Nothing
else is installed.

## Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| layout/ | column.tcl, the Magic script that draws the bit column |
| xschem/ | leaf schematics and symbols (bitcell, precharge, write driver, detector, C-elements), the sources of the leaf netlists |
| spice/ | hand-written levels: gates, decoder, column, completion trees, controller, top level |
| rtl/ | sram_bist, the synthesisable self-test |
| benches/ | ngspice decks, their cosimulated environments, the logic bench and the sag study's configuration |
| model/ | the Python model: alpha-power phases, block decks, the macro's phases, its bench and the supply-sag study |
| flow/ | the OpenROAD flow set-up of sram_bist and the parser of its slack and violations |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, CPU budget, and the scripts that draw the plots |
| tests/ | unit tests of the project's own scripts and model |
| tests/cases/ | the inputs of those tests, written for them: block run logs, flow reports, waveform files |
| tests/faults/ | the planted faults, each a patch that the sign-off applies to a copy |
| .ci/ | run, the CI script |
