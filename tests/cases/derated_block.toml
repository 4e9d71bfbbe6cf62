# A block whose constraints carry derates (tests/test_spec.py): the SDC
# written from it must hold each one, and losing a line must be caught.
[blocks.derated]
period_ns = 2.0
clock_port = "clk"
input_delay_ns = { d = 0.1 }
output_delay_ns = { q = 0.2 }
load_pf = 0.005
false_path_from = []
derates = { cell_late = 1.05, cell_early = 0.95, net_late = 1.1 }
generated_clocks = []
