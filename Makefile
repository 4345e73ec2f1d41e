# ==============================================================================
# Makefile   builds the SRAM macro's netlists and logic
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := bitcell precharge write_driver detector celement celement3 celement4
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := rtl/sram_bist.sv
BENCHES  := pattern access environment startup retry opposite
COSIM    := $(BENCHES:%=build/rtl/%_cosim.vvp)
CONFIG   := signoff/sram16x16.toml

# Each whole-macro ngspice run holds about 3 GB, so at most six run at once.
JOBS     := $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all netlists rtl layout logic-bench logic-flow typical pattern sag energy-split crossings snm300 plots test clean

all: netlists rtl layout

netlists: $(NETLISTS)

# Leaf netlists
# xschem needs a folder in HOME, and runs one process for all cells because
# many started at once can exit with no netlist.
$(NETLISTS) &: $(LEAVES:%=xschem/%.sch)
	mkdir -p build/xschem $(HOME)/.xschem
	for cell in $(LEAVES); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	    --tcl 'set top_is_subckt 1; set undo_type memory' xschem/$$cell.sch || exit 1; \
	  test -s build/xschem/$$cell.spice || exit 1; \
	done

# Column layout
# Painted by its script in Magic, which quits at the end of its input.
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > build/layout/column.log
	test -s $@

# Cosimulated logic
# Each bench's Icarus part, run by ngspice's d_cosim.
rtl: $(COSIM) build/rtl/logic_bench.vvp

build/rtl/pattern_cosim.vvp: $(RTL) benches/pattern_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) benches/pattern_cosim.sv

# The hand-written environments share the macro's pins.
build/rtl/%_cosim.vvp: benches/%_cosim.sv benches/macro_pins.svh
	mkdir -p build/rtl
	iverilog -g2012 -I benches -o $@ $<

# Logic bench
# sram_bist around a behavioural macro in Icarus, printing its failures and
# the outputs left unknown after reset.
build/rtl/logic_bench.vvp: $(RTL) benches/logic_bench.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) benches/logic_bench.sv

logic-bench: build/rtl/logic_bench.vvp
	vvp -n build/rtl/logic_bench.vvp

# Logic flow
# sram_bist placed and routed by the kit's OpenROAD flow, timed at its slow
# and fast corners.
logic-flow:
	flow/logic_flow.sh

# Typical corner
# The access bench at 1.8 V, tt, 27 C: a flipping write and its read, about
# 3 CPU minutes. Its figures are printed as a table, met or not; `make test`
# judges them against the limits. signoff sim exits 1 when a row is missed,
# which still leaves the figures to print, and 2 when it could not run.
TYPICAL  := build/typical

typical: all
	rm -rf $(TYPICAL)
	signoff sim $(CONFIG) access --corner tt --out $(TYPICAL); test $$? -le 1
	@echo
	@awk '$$2 == "=" && $$1 ~ /_(ns|pj)$$/ { printf "%-18s %9.3f\n", $$1, $$3; n++ } \
	  END { exit n < 6 }' $(TYPICAL)/spec/access/tt/run.log

# Pattern bench
# The whole macro under its self-test at one corner, 20 to 30 CPU minutes.
CORNER   := tt

pattern: all
	signoff sim $(CONFIG) pattern --corner $(CORNER) --out build/pattern/$(CORNER)

# Plots
# The datasheet's plots: an snm run at sf_hot, a retry run and an access run
# at tt, the model bench at the five corners, the study of `make sag`, and the
# column layout drawn from its GDS.
SNM_RUN     := build/plots/snm/spec/snm/sf_hot_temp_125_vdd_1.35_sample_1
RETRY_RUN   := build/plots/retry/spec/retry/tt
TYPICAL_RUN := build/plots/access/spec/access/tt
MODEL_RUNS  := build/plots/model/spec/model

plots: all
	signoff sim $(CONFIG) snm --corner sf_hot --out build/plots/snm
	signoff sim $(CONFIG) retry --corner tt --out build/plots/retry
	signoff sim $(CONFIG) access --corner tt --out build/plots/access
	signoff sim $(CONFIG) model -j $(JOBS) --out build/plots/model
	python3 doc/plots.py $(SNM_RUN) $(RETRY_RUN) $(TYPICAL_RUN)
	python3 doc/model_plots.py $(MODEL_RUNS) $(SAG)/spec/sag
	python3 doc/layout_png.py build/layout/column.gds doc

# Energy split
# The access bench at tt, then its own deck again with every block of the
# macro on its own supply, printed as a table beside the bench's figures. An
# exit code of 1 from signoff sim is a missed row, which still leaves the run.
SPLIT := build/split

energy-split: all
	rm -rf $(SPLIT)
	signoff sim $(CONFIG) access --corner tt --out $(SPLIT)/access; test $$? -le 1
	python3 benches/energy_split.py $(SPLIT)/access/spec/access/tt $(SPLIT)/deck
	cp $(SPLIT)/access/spice/.spiceinit $(SPLIT)/deck/
	cd $(SPLIT)/deck && ngspice -b run.sp > run.log
	python3 benches/energy_tables.py $(SPLIT)/deck/run.log $(SPLIT)/access/spec/access/tt/run.log

# Supply sag
# The model's study at tt and slow_cold: block runs and mismatch samples of
# the column at three supplies, 10,000 accesses on the model, and at
# slow_cold one read on transistors timed both ways. About 15 CPU minutes a
# corner.
SAG := build/sag

sag: all
	rm -rf $(SAG)
	signoff sim benches/sag.toml sag --corner tt,slow_cold -j 2 --out $(SAG)
	@for corner in tt slow_cold; do \
	  echo; echo "$$corner"; grep -v '^phase' $(SAG)/spec/sag/$$corner/command.log; \
	done

# Crossings
# The blocks' shortest benches, with their mismatch samples, at the crossings
# of the specification's ranges that CI does not run. Every bench runs even
# when one misses a row, and doc/crossings.rst records the results.
CROSSINGS := ff_low_hot,ff_high_cold,ss_rc_low,ff_rc_high

crossings: all
	rm -rf build/crossings
	-signoff sim benches/crossings.toml snm column -j $(JOBS) --corner $(CROSSINGS) --out build/crossings/cells
	-signoff sim benches/crossings.toml access environment opposite -j $(JOBS) --corner $(CROSSINGS) --out build/crossings/macro
	cat build/crossings/cells/spec/table.md build/crossings/macro/spec/table.md

# Read SNM, 300 samples
# The mismatch run behind the review's read-stability figure at sf_hot.
snm300: all
	signoff sim $(CONFIG) snm --corner sf_hot --samples 300 -j $(JOBS) --out build/snm300

# Tests
# Unit tests, then both sign-offs whole, then the list of what is still open.
COLUMN   := signoff/column.toml

test: all
	python3 -m pytest -q tests
	signoff run -j $(JOBS) $(COLUMN); column=$$?; \
	  signoff run -j $(JOBS) $(CONFIG); macro=$$?; \
	  echo; echo "signoff/pending:"; cat signoff/pending; \
	  [ $$column -eq 0 ] && [ $$macro -eq 0 ]

clean:
	rm -rf build
