current_design aladroop_encoder

create_clock -name clk -period 2.5 [get_ports clk]

# the flow reads this file again once the tree is built
if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}

# inputs and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# therm settles within 1.6 ns of the rising edge at the clk pin at tt and fast_hot, while at the slow
# corners a decision at 12 mV can come later than that or not by the next edge (decision_time, pending)
set_input_delay -clock clk -max 1.6 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {therm[*]}]
set_input_delay -clock clk -max 0.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
