# Constraints of the sinc3 decimator in the sg13g2_stdcell flow, also read by flow/sta_corner.tcl
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# 5% derate on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DOUT and rst_n change after the falling edge: DOUT within the quantizer's 100 ns decision limit,
# rst_n from a reset synchroniser clocked on that edge
set fall_inputs [get_ports {dout rst_n}]
set_input_delay -max 100 -clock clk -clock_fall $fall_inputs
set_input_delay -min 0 -clock clk -clock_fall $fall_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $fall_inputs

# the word and valid are taken on the next rising edge by logic that needs them 100 ns early
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
