# ==============================================================================
# post_cts.tcl   timing repair of sram_bist once its clock tree is built
# ==============================================================================

# Port budgets
# The SDC places its port delays at the tree's mean arrival only when
# clock_tree_built is set, so it is read again before repair.
set ::clock_tree_built 1
source $::env(BIST_SDC)

# Repair
repair_timing_helper
detailed_placement
check_placement -verbose
