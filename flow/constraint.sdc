current_design sar_cal

set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports clk]

# The clock is ideal until the tree is built. POST_CTS_TCL and flow/sta.tcl set clock_tree_built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# RSTN is synchronous, released by the system just after a falling edge. TRACK and RATE come
# from the same system logic and change the same way.
set_input_delay [expr {$clk_period / 2}] -clock CLK [get_ports {rstn track rate[*]}]

# The comparator evaluates while CLK is low and decides within 3 ns of the falling edge.
set_input_delay -min [expr {$clk_period / 2}] -clock CLK [get_ports q]
set_input_delay -max [expr {$clk_period / 2 + 3.0}] -clock CLK [get_ports q]

# OUTPUTS
# Every output must be valid 6.25 ns after the rising edge, so that the DAC, the output pole
# and the comparator's clock gate settle in the rest of the high phase.
set_output_delay [expr {$clk_period - 6.25}] -clock CLK [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
