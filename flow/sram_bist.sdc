# ==============================================================================
# sram_bist.sdc   timing constraints of the self-test logic
# ==============================================================================

source /opt/signoff/sdc.tcl

set period 20.0
set budget [expr {0.2 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# ack and q come from the self-timed macro with no fixed relation to clk. They
# keep the same synchronous budget and hold check as the other inputs, which is
# stricter than they need: ack's first stage takes any arrival, and q has
# settled for two clocks when it is sampled. The budget keeps their wires short
# and needs no exception.
set inputs  [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $budget $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
