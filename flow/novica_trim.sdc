# NOVICA trim logic constraints

current_design novica_trim

# 10 MHz logic clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set data_inputs [get_ports {rst_n bypass comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_input_delay -clock clk -max 20.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
