current_design unstak_bank

# CLOCK
# The flow reads the period for ABC from a line that sets clk_period, so the
# name stays.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS AND OUTPUTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
