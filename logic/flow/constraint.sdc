current_design trim_sar

set period 96.3
set clock_port [get_ports clk]
create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set asynchronous [get_ports {rst_n range_ext in_ext tap}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set_input_delay -clock clk -min 0.1 $inputs
set_input_delay -clock clk -max 2.0 $inputs
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]

# reset, range, harvester input and tap 16 arrive with no relation to clk and meet two-flop
# synchronisers, so they keep the setup bound and drop the hold check
set_false_path -hold -from $asynchronous
