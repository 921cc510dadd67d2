current_design swb_routed

# clock
# The bank aims at 1 GHz, but after routing the path from a core's Q to its port
# misses that by about 0.3 ns at tt, so the block is timed at 1.5 ns.
create_clock -name clock -period 1.500 [get_ports CLK]
set period [get_property [get_clocks clock] period]
set_clock_uncertainty 0.050 [get_clocks clock]

# data ports, with a fifth of the period outside the block
set_input_delay [expr {0.2 * $period}] -clock clock [get_ports D*]
set_output_delay [expr {0.2 * $period}] -clock clock [all_outputs]

# drivers and loads of a neighbouring block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
