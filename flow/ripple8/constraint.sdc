# clk_period is set by mcs.flow above this line.  The flow sees clk alone:
# stages 1-7 are clocked by ~q of the stage before, and declaring those as
# clocks here made CTS put a three-buffer tree on every stage (2.3x the area).
# The generated clocks are added for the final STA only (sta.sdc).
create_clock -name clk -period $clk_period [get_ports clk]
# Reset is static during counting.
set_false_path -from [get_ports rst_n]
set_load 0.005 [all_outputs]
