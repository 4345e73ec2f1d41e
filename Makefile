# ==============================================================================
# Makefile   builds the SRAM macro's netlists and logic
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := bitcell precharge write_driver detector celement celement3 celement4
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := rtl/sram_bist.sv
BENCHES  := pattern access startup retry
COSIM    := $(BENCHES:%=build/rtl/%_cosim.vvp)
CONFIG   := signoff/sram16x16.toml

# Each whole-macro ngspice run holds about 3 GB, so at most six run at once.
JOBS     := $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all netlists rtl schematics logic-bench logic-flow typical plots test clean

all: netlists rtl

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

# Cosimulated logic
# Each bench's Icarus part, run by ngspice's d_cosim.
rtl: $(COSIM) build/rtl/logic_bench.vvp

build/rtl/pattern_cosim.vvp: $(RTL) benches/pattern_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) benches/pattern_cosim.sv

build/rtl/access_cosim.vvp: benches/access_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/startup_cosim.vvp: benches/startup_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/retry_cosim.vvp: benches/retry_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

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
# The macro's main benches at 1.8 V, tt, 27 C, with their figures.
typical: all
	signoff sim $(CONFIG) pattern --corner tt
	signoff sim $(CONFIG) access --corner tt

# Plots
# The datasheet's plots, from an snm run at sf_hot and a retry run at tt.
SNM_RUN   := build/plots/snm/spec/snm/sf_hot_temp_125_vdd_1.35_sample_1
RETRY_RUN := build/plots/retry/spec/retry/tt

plots: all
	signoff sim $(CONFIG) snm --corner sf_hot --out build/plots/snm
	signoff sim $(CONFIG) retry --corner tt --out build/plots/retry
	python3 doc/plots.py $(SNM_RUN) $(RETRY_RUN)

# Tests
# Unit tests, then the whole sign-off, then the list of what is still open.
test: all
	python3 -m pytest -q tests
	signoff run -j $(JOBS) $(CONFIG); status=$$?; \
	  echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

schematics:
	python3 xschem/draw.py

clean:
	rm -rf build
