# Lowest working clock at 125 C

Made by `python -m mcs.holdtime`. The extracted netlist (Magic, with coupling
capacitance) where the cell is signed off, else the schematic (column
`netlist`); the cell's sign-off bench (10-bit sequence, 5 fF load) at ever
longer periods, bisected 10 times on a log scale between 1e-09 s and
0.01 s; the lowest clock is 1 / the longest period that passed. Runs
integrate with Gear's method (see mcs/holdtime.py). Rows marked "not the
record": the cell redrawn with every gate length its netlist names at the
sizing loop's longest (the other sizes as recorded) and extracted, to show what a
length buys a dynamic node; the loop keeps it only where it lowers the
worst-case energy (reports/sizing_<cell>.md).

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspc_1 | extracted | mos_ff_1.32V_125C | 952 kHz | 1.05e-06 s passes, 1.07e-06 s fails |
| mcs_dfftspc_1 | extracted | mos_ss_1.08V_125C | 20.4 kHz | 4.89e-05 s passes, 4.97e-05 s fails |
| mcs_dfftspck_1 | extracted | mos_ff_1.32V_125C | 100 Hz or lower | passes at 0.01 s |
| mcs_dfftspck_1 | extracted | mos_ss_1.08V_125C | 100 Hz or lower | passes at 0.01 s |
| mcs_dfftspc_1 | extracted, lp1 = lp3 = 0.26 um (not the record) | mos_ff_1.32V_125C | 131 kHz | 7.64e-06 s passes, 7.76e-06 s fails |
| mcs_dfftspc_1 | extracted, lp1 = lp3 = 0.26 um (not the record) | mos_ss_1.08V_125C | 18.9 kHz | 5.29e-05 s passes, 5.38e-05 s fails |

## Off current against gate length, mos_ff_1.32V_125C

One device 0.3 um wide, gate and source at its off rail, drain at the other (same
command). The pmos leaks less with a longer gate; the nmos leaks more (a reverse
short-channel effect in the kit's model), so gate lengths are sizing variables
only on p devices whose off current discharges a dynamic node (mcs.sweep, L_MAX).

| L (um) | 0.13 | 0.16 | 0.2 | 0.26 | 0.4 |
|---|---|---|---|---|---|
| sg13_lv_nmos off current (nA) | 2.06 | 3.83 | 6.97 | 11.5 | 17.8 |
| sg13_lv_pmos off current (nA) | 5.39 | 2.85 | 1.83 | 1.26 | 0.806 |
