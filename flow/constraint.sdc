current_design dcoc_seq

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and en clear every register without the clock, and the RTL synchronises
# their release. They keep ordinary input delays, so recovery and removal at the
# registers are still timed against clk.
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs

set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
