# tonslope sequencer constraints

current_design tonslope_sequencer

# ramp clock, 1 MHz
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# set the drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# Budget 30 % of the period outside the block on each side. The host
# launches on the same rising edge, and the switch buffers take the controls.
set outside_max [expr {0.3 * $clock_period}]
set synchronous_inputs [get_ports {rst_n trim_in[*]}]
set_input_delay -clock clk -max $outside_max $synchronous_inputs
set_input_delay -clock clk -min 0.0 $synchronous_inputs
set_output_delay -clock clk -max $outside_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The host drives convert and trim_load from its own clock into the
# sequencer's synchronisers, and the comparator flips at any time into its
# sampling flop. Give them a clock for the timer, bound them to one period
# from the port, and drop their hold check, which no synchroniser needs.
set host_inputs [get_ports {convert trim_load cmp}]
set_input_delay -clock clk 0.0 $host_inputs
set_max_delay $clock_period -ignore_clock_latency -from $host_inputs
set_false_path -hold -from $host_inputs
