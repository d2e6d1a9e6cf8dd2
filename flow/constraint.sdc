# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the search logic
# ----------------------------------------------------------------------------

current_design search

# Clock
# The flow reads the period from this line with sed, so it stays a literal.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Ports
set clk_io_pct 0.2
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock clk $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
