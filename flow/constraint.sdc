# Correlator timing constraints

current_design correlator

# 400 kHz sample clock
set period 2500.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n pattern[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports wake]

# The comparator output is asynchronous to clk and enters through the synchroniser
set_false_path -from [get_ports din]

# On-chip variation, 5% each way on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
