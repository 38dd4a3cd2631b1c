# 25 MHz reference clock
create_clock -name clk -period 40.0 [get_ports clk]

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 8.0 -clock clk $inputs
set_output_delay 8.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# We derate here as well as in the report, so that the flow repairs the paths that are judged.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
