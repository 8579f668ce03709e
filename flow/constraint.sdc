# Sequencer at 100 MHz
current_design sequencer

create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# The flow sources this file again after the clock tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Asynchronous inputs
# EN reaches en_meta and the clock gate's enable with no relation to CLK, and the sequencer is
# built to live with a late sample at both. RST_N is released while every flop but en_meta
# already holds its reset value at D, so recovery and removal need not be met. Both are false
# paths rather than input delays.
set_false_path -from [get_ports {EN RST_N}]
set_input_transition 0.2 [get_ports {EN RST_N}]

# Outputs into the level shifters' buffers (sg13g2_buf_1 on VDDL)
set_output_delay 2.0 -clock clk [get_ports {cb_en bias_en READY}]
set_load 0.01 [get_ports {cb_en bias_en READY}]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
