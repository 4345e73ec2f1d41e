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
 | + WL drivers |--->| wl_en  pc_n  wen  op latch  |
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

The figures below come from the whole sign-off, `signoff run
signoff/sram16x16.toml` as `make test` runs it, on a clean clone of commit
dce4ca8 (run of 2026-12-24, 41 minutes of simulation on six cores). Since then
no circuit has changed, only the order of the benches, the retry bench's saved
traces and the documents. Every block is simulated from its schematic with
estimated wire loads. No block is drawn yet,
so nothing is extracted. The worst figure over the row's corners is given.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical | 512 bits | 512 | tt | schematic |
| pattern | 512 bits | 512 | all five corners | schematic |
| startup | pass | pass | all five corners | schematic |
| read_latency | at most 40 ns | 22.1 ns | slow_cold | schematic |
| opposite_read | 16 bits | 16 | fast_hot, 1.35 and 1.95 V | schematic |
| write_margin | at least 100 ps | 6,364 ps | fast_hot | schematic |
| write_margin_mismatch | at least 100 ps | 6,290 ps | fast_hot, 40 samples | schematic |
| read_snm | at least 50 mV | 239.7 mV | sf_hot, 40 samples | schematic |
| energy | at most 10 pJ | 11.0 pJ (missed) | tt | schematic |
| model_read_cycle | within 15% | not built | | |
| logic_bench, logic_reset | 0 | 0, 0 | RTL | Icarus |
| logic setup, hold slack | at least 0 | 3.00 ns, 0.153 ns | slow and fast Liberty | OpenROAD |
| logic_route | 0 violations | 0 | | OpenROAD |
| read_cycle (goal) | at most 6 ns | 7.97 ns (missed) | tt | schematic |
| standby (goal) | at most 200 nA | 40.8 nA | tt | schematic |
| write_retry (own row) | pass | pass | tt, slow_cold, fast_hot | schematic |
| read_hold (own row) | 16 bits | 16 | fast_hot, sf_hot | schematic |
| drive_margin (own row) | at least 0 ps | 1,021 ps | fast_hot | schematic |
| drive_margin_fs_cold (own row) | at least 0 ps | 2,612 ps | fs_cold, 40 samples | schematic |
| write_margin_fs_cold (own row) | at least 100 ps | 17,907 ps | fs_cold, 40 samples | schematic |

The sign-off ends SIGNOFF OPEN: the energy row and the model row fail, and
both are on the pending list (signoff/pending) with every other item not yet
met or built. The datasheet is doc/datasheet.rst, and the CPU cost of the
benches is in doc/cpu_budget.rst.

## Use

On a fresh machine, from the project's root, this builds everything and runs
the macro at the typical corner (1.8 V, tt, 27 C), printing its figures:

```
make typical
```

This runs the tests, the whole sign-off and prints the pending list:

```
make test
```

Both need `signoff`, the project's sign-off tool, which is installed on the
machine and is not part of this repository. Only SIGNOFF PASS on the last line
of its output is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

The build needs ngspice 45 with d_cosim, xschem with the SKY130 kit under
$PDK_ROOT, Icarus Verilog and Python 3 with pytest and NumPy. `.ci/run`
checks and installs these, then calls `make all` and `make test`.

## Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (bitcell, precharge, write driver, detector, C-elements) and draw.py, which types them out |
| spice/ | hand-written levels: gates, decoder, column, completion trees, controller, top level |
| rtl/ | sram_bist, the synthesisable self-test |
| benches/ | ngspice decks, their cosimulated environments and the logic bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and CPU budget |
| tests/ | unit tests of the project's own measurement scripts |
