current_design ragtune_ctrl

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the flow sources this file again after the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# bench drive and analog loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# asynchronous inputs
# rep_out is sampled on both clock edges, so it gets a budget against each edge.
set inputs [get_ports {en rst_n rep_out}]
set_input_delay -max 12.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_input_delay -max 12.0 -clock clk -clock_fall -add_delay [get_ports rep_out]
set_input_delay -min 1.0 -clock clk -clock_fall -add_delay [get_ports rep_out]

set_output_delay -max 12.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
