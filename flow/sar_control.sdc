# sar_control on its 1 MHz start-up clock
current_design sar_control

create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions, strobed by comp_clk on the rising edge and taken on the falling edge
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {vin_ok comp}]
set_input_delay -clock clk -max 200 [get_ports {vin_ok comp}]
set_input_delay -clock clk -min 0 [get_ports {vin_ok comp}]

# rst_n comes from the power-on reset, asynchronous to clk. The two-stage synchroniser
# takes its release, so only a bound on the path to its clear pins is kept.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# level shifters and the trim DAC
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
