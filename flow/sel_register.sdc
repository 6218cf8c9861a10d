set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# codec control side
set control_inputs [get_ports {reset write select[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the codec's own registers launch the select with up to 6 ns of clock-to-output and routing,
# and at least 0.5 ns at the fast corner
set_input_delay -max 6.0 -clock clk $control_inputs
set_input_delay -min 0.5 -clock clk $control_inputs

# the code bits must settle 6 ns before the next edge, the level shifters' share of the cycle
set_output_delay -max 6.0 -clock clk [get_ports {sel[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {sel[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
