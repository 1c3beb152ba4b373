source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 1000
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
set data_inputs [get_ports {rst_n comp pd_req}]
set data_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_load 0.0021 $data_outputs ;# sg13g2_buf_1 input

# PORT BUDGETS
# The budgets count from the registers' mean clock arrival once the tree is built, so the flow
# sources this file again after clock tree synthesis with ::clock_tree_built set.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_share}] $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_share}] $data_outputs
set_output_delay {*}$outside -min 0 $data_outputs
