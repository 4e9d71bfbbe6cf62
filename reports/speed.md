# Toggle limit and CLK->Q

Made by `python -m mcs.speed` (501 s wall with --jobs 2); every number in reports/speed.json. Ours: extracted netlists (Magic, with coupling capacitance); the kit's: its schematic netlist (no parasitics). Clock edges 50 ps 20-80 % (linear, 83.3 ps 0-100 %), 5 fF on Q, maximum time step 1 ps.

## Toggle limit as a divide-by-2

Passes: after 6 settling periods, each of 20 consecutive clock periods holds exactly one full output transition (through 20 % and 80 % of VDD), locked to the clock; a failed simulation fails. Bisected on 129 log-spaced frequencies from 1 to 6 GHz (7 halvings after both ends), assuming one boundary; 6 GHz is the fastest clock with these edges.

| divider | feedback | typ (mos_tt_1.2V_25C) GHz, pass / fail | slow (mos_ss_1.08V_125C) GHz, pass / fail |
|---|---|---|---|
| mcs_div2tspc_1 | its own feedback | 3.476 / 3.525 | 2.160 / 2.190 |
| mcs_dfftspc_1+inv | Q -> sg13g2_inv_1 -> D | 3.196 / 3.241 | 2.042 / 2.071 |
| mcs_dfftspc_2+inv | Q -> sg13g2_inv_1 -> D | 3.575 / 3.625 | 2.252 / 2.284 |
| mcs_dfrtspc_1+inv | Q -> sg13g2_inv_1 -> D | 2.857 / 2.898 | 1.800 / 1.826 |
| sg13g2_dfrbp_1+qn | Q_N -> D | 3.625 / 3.676 | 2.252 / 2.284 |
| sg13g2_dfrbpq_1+inv | Q -> sg13g2_inv_1 -> D | 3.022 / 3.064 | 1.851 / 1.877 |

## CLK->Q at typ (mos_tt_1.2V_25C)

50 % of CLK to 50 % of Q, D set 1 ns before the edge, mean of 2 edges each way (D bits [0, 1, 1, 0, 0, 1, 1, 0]); Q_N unloaded. Ratio: to sg13g2_dfrbp_1.

| flop | netlist | rise ps | fall ps | rise ratio | fall ratio |
|---|---|---|---|---|---|
| mcs_dfftspc_1 | extracted | 149.8 | 198.1 | 0.719 | 1.065 |
| mcs_dfrtspc_1 | extracted | 185.8 | 215.3 | 0.892 | 1.157 |
| mcs_dfftspc_2 | extracted | 144.3 | 204.9 | 0.692 | 1.101 |
| mcs_dfrtspc_2 | extracted | 176.3 | 197.4 | 0.846 | 1.061 |
| sg13g2_dfrbp_1 | schematic | 208.4 | 186.1 | 1.000 | 1.000 |
| sg13g2_dfrbpq_1 | schematic | 173.3 | 167.0 | 0.831 | 0.897 |
