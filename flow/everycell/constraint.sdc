# clk_period is set by mcs.flow above this line.
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports {q x}]
set_load 0.005 [all_outputs]
