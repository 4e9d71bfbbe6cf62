# Register rows as a cell's row of spec.toml states them (ff, outputs), for
# mcs.liberty.ff_groups (tests/test_sequential.py); pins: the cell's pins,
# which the views take from its bench.

# a 2/3 cell with an asynchronous active-low reset: FOUT low, MODOUT_B high
[cells.mcs_div23r_1]
pins = ["CLK", "P", "MODIN_B", "RESET_B", "FOUT", "MODOUT_B"]
outputs = { FOUT = "fout_r", MODOUT_B = "modout_b_r" }
ff.fout_r = { next_state = "!fout_r | (!modout_b_r & P)", clear = "!RESET_B" }
ff.modout_b_r = { next_state = "MODIN_B | fout_r", preset = "!RESET_B" }

# two registers no output shows, each read by the other: no order of ff
# groups in which OpenSTA resolves both
[cells.hidden_ring]
pins = ["CLK", "Q"]
outputs = { Q = "a_r & b_r" }
ff.a_r = { next_state = "!b_r" }
ff.b_r = { next_state = "a_r" }

# a next_state reading a name that is neither a pin nor a register
[cells.misspelt]
pins = ["CLK", "Q"]
outputs = { Q = "q_r" }
ff.q_r = { next_state = "!q" }

# an attribute the generator does not write (a latch's)
[cells.latch_attribute]
pins = ["CLK", "D", "Q"]
outputs = { Q = "q_r" }
ff.q_r = { next_state = "D", enable = "CLK" }
