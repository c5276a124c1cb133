# Threshold search constraints

set period 25.0
set io_delay 5.0

# 40 MHz system clock
create_clock -name clk -period $period [get_ports CLK]

# TRIG clocks the flag register. Its edges come from the discriminator at
# any time, so it is a clock of its own with a nominal period.
create_clock -name trig -period $period [get_ports TRIG]

# The flag and TRIG cross into the CLK domain through two-stage
# synchronisers, and flag_clear crosses back to the flag's clear. Their
# edges have no fixed relation, so hold is not checked across them, and the
# data delay is bounded to 10 ns to keep each crossing well inside a cycle.
set_max_delay 10 -from [get_clocks trig] -to [get_clocks clk]
set_max_delay 10 -from [get_clocks clk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks trig] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks trig]

# RST_N asserts asynchronously and is released through the two-stage reset
# synchroniser, so its path into that synchroniser has no timing of its own.
set_false_path -from [get_ports RST_N]

# START comes from logic clocked by the same CLK
set_input_delay $io_delay -clock clk [get_ports START]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {START RST_N TRIG}]

# FINE feeds the fine DAC, CAL and DONE leave the block
set_output_delay $io_delay -clock clk [get_ports {FINE[*] CAL DONE}]
set_load 0.02 [all_outputs]

# Apply the sign-off derate in the flow too, so its repairs aim at it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
