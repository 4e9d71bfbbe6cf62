# Lowest working clock at 125 C

Made by `python -m mcs.holdtime`. The extracted netlist (Magic, with coupling
capacitance) where the cell is signed off, else the schematic (column
`netlist`); the cell's sign-off bench (10-bit sequence, 5 fF load) at ever
longer periods, bisected 10 times on a log scale between 1e-09 s and
0.01 s; the lowest clock is 1 / the longest period that passed. Runs
integrate with Gear's method (see mcs/holdtime.py).

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspc_1 | extracted | mos_ff_1.32V_125C | 952 kHz | 1.05e-06 s passes, 1.07e-06 s fails |
| mcs_dfftspc_1 | extracted | mos_ss_1.08V_125C | 20.4 kHz | 4.89e-05 s passes, 4.97e-05 s fails |
| mcs_dfftspck_1 | extracted | mos_ff_1.32V_125C | 100 Hz or lower | passes at 0.01 s |
| mcs_dfftspck_1 | extracted | mos_ss_1.08V_125C | 100 Hz or lower | passes at 0.01 s |
