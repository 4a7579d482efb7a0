# NOVICA trim logic constraints

current_design novica_trim

# 10 MHz logic clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs
set inputs [get_ports {rst_n bypass comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# rst_n is released by the power-up sequence, with no relation to clk, and clears the registers at once.
# A release inside the recovery or removal window can only delay count[0] by one clock, because it is the
# one register that changes on the first clock after the release, so its paths are false.
set_false_path -from [get_ports rst_n]

# bypass is static: it is set before rst_n is released and held through the trim, and it is read only
# at the end of the wait, 150 clocks after the release, so its paths are false.
set_false_path -from [get_ports bypass]

# Outputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Electrical limits come from the kit Liberty (default_max_transition 2.5074 ns, default_max_capacitance
# 0.3 pF, default_max_fanout 8 at both corners), so none is set here.

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
