# ==============================================================================
# config.mk   ORFS design configuration of sram_bist on sky130hd
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME   = sram_bist
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/sram_bist.sv
export SDC_FILE      = $(FLOW_DIR)/sram_bist.sdc

# Yosys's own parser has no return statement, which the RTL's functions use.
export SYNTH_HDL_FRONTEND = slang

# The platform's full adders take 3 ns a stage at ss, 1.35 V, and repair can't
# restructure them, so ABC maps the popcount and counters to plain gates.
export ADDER_MAP_FILE :=

# The stock script guesses ABC's target from the SDC's period in ns; give it in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40

# Repair
# Timing repair moves from CTS to post_cts.tcl, which reads the SDC again once
# the tree is built so that port budgets count from its mean arrival. The CTS
# stage has unset SDC_FILE by then, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export BIST_SDC               = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# Run
export NUM_CORES = 1
export OR_SEED   = 1
