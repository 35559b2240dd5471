# sensor_front's constraints: one clock, 20 % input and output delays, the
# input transitions and output loads of its surroundings, and functional mode
# (scan enable held at 0).
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_transition 0.10 [get_clocks clk]
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
set_input_transition 0.15 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
set_case_analysis 0 [get_ports scan_en]
