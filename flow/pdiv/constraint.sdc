# clk_period is set by mcs.flow above this line. p and rst are static
# configuration, so only the divider's internal paths and out are timed.
create_clock -name clk -period $clk_period [get_ports clk]
set_false_path -from [get_ports {rst p*}]
set_output_delay 0 -clock clk [get_ports out]
set_load 0.005 [all_outputs]
