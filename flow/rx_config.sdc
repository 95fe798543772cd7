# ----------------------------------------------------------------------------
# rx_config.sdc: configuration clock, port budgets and derate
# ----------------------------------------------------------------------------

current_design rx_config

set clk_period 10.0
set io_share   0.2

create_clock -name cfg_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks cfg_clk]

set_input_delay  [expr {$clk_period * $io_share}] -clock cfg_clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_share}] -clock cfg_clk [all_outputs]

# 5 % on every delay, late paths slower and early paths faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95
