# The 2/3 chain without reset: how long it takes to divide right

Made by `python -m mcs.chain --report` (mcs/chain.py): the chain of mcs_div23_1's Verilog model in Icarus, from each of the 4^n start states of its registers at every program word; the output periods that are wrong before it divides by 2^n + P for good, and the latest input clock from which it does.

| cells | worst wrong output periods | right from input clock | a worst start (FOUT, MODOUT_B per cell) |
|---|---|---|---|
| 2 | 1 | 8 | ((0, 1), (0, 0)) |
| 3 | 2 | 17 | ((0, 1), (0, 0), (0, 0)) |
| 4 | 3 | 40 | ((0, 1), (0, 0), (0, 0), (0, 0)) |
| 5 | 4 | 83 | ((0, 1), (0, 0), (0, 0), (0, 0), (0, 0)) |
| 6 | 5 | 180 | ((0, 1), (0, 0), (0, 0), (0, 0), (0, 0), (0, 0)) |

A chain of 6 cells, as pdiv's, divides wrong for up to 5 output periods after power-up, and in gate-level simulation its models stay X until their state is forced (flow/pdiv/tb.v forces it). A 2/3 cell with reset is designed but not drawn (docs/holding_cells.md; the unmet list's `brief:div23_reset`).
