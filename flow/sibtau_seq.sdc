# Sibtau sequencer constraints

set clk_period 10.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Sample the code every clock
set_input_delay -clock clk -max 2.0 [get_ports {code[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {code[*]}]

# Budget the enables into their buffers
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the asynchronous inputs
# The clock on these inputs only makes their paths timed. Each keeps a one-period bound and
# has no hold or removal check.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n vb_ok}]
# pd clears every register at once and stops the clock, and its fall is read through the wake synchroniser.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
# rst_n clears every register at once, and its release is held off by the wake synchroniser.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# vb_ok is a comparator's level, read through a two-flop synchroniser.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports vb_ok]
set_false_path -hold -from [get_ports vb_ok]
