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

The figures below come from ngspice runs of the whole macro on transistors,
with every block from its schematic and estimated wire loads. No block is
drawn yet, so none is extracted. Each figure names the command that made it.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_typical | 512 bits | PATTERN_TT | tt | schematic | `signoff sim signoff/sram16x16.toml pattern --corner tt` |
| read_latency | at most 40 ns | 7.15 ns | tt | schematic | `signoff sim signoff/sram16x16.toml access --corner tt` |
| energy | at most 10 pJ | 11.0 pJ (missed) | tt | schematic | `signoff sim signoff/sram16x16.toml access --corner tt` |
| read_cycle (goal) | at most 6 ns | 7.96 ns (missed) | tt | schematic | `signoff sim signoff/sram16x16.toml access --corner tt` |
| write_margin | at least 100 ps | 8,829 ps | tt | schematic | `signoff sim signoff/sram16x16.toml column --corner tt --samples 0` |
| startup | pass | pass | tt | schematic | `signoff sim signoff/sram16x16.toml startup --corner tt` |
| standby (goal) | at most 200 nA | 31.6 nA | tt | schematic | `signoff sim signoff/sram16x16.toml startup --corner tt` |
| read_snm | at least 50 mV | 239.7 mV at sf_hot, the least of five corners | all five | schematic | `signoff sim signoff/sram16x16.toml snm` |
| logic_bench | 0 failures | 0 | none | RTL | `signoff sim signoff/sram16x16.toml logic_bench` |

Every row at every corner is judged by `signoff run signoff/sram16x16.toml`
in CI, and its report (build/signoff/sram16x16/report.json) holds the
figures of that run. What is not met yet, or not built yet, is listed in
signoff/pending with its reason. The datasheet is doc/datasheet.rst.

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
