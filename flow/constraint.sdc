# Crusa logic constraints

set period 31250.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# rst_n, bias_good, test and corner change at any time and each enters a two-flop synchroniser, so
# they have no hold check. The bound keeps the wires into the first stage short.
set_input_delay 0 -clock clk [get_ports {rst_n bias_good test corner[*]}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n bias_good test corner[*]}]
set_false_path -hold -from [get_ports {rst_n bias_good test corner[*]}]

# Phase outputs
set_output_delay 0 -clock clk [all_outputs]
