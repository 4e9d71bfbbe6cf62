# mcs_div23_1

Divide-by-2/3 cell of a programmable divider chain.

![layout](mcs_div23_1.png)

Area 43.546 um2 (11.52 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| P | I |
| MODIN_B | I |
| FOUT | O |
| MODOUT_B | O |
| VDD | B |
| VSS | B |

## Loop record
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_div23_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 187.0 | 218.4 | 35.6 |
| 1 ns | mos_tt_1.32V_25C | yes | 156.4 | 182.9 | 43.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 235.2 | 273.5 | 28.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 298.2 | 349.0 | 28.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 243.1 | 286.1 | 34.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 382.1 | 449.1 | 22.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 191.9 | 227.0 | 35.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 157.6 | 186.4 | 42.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 238.6 | 287.3 | 28.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 309.0 | 357.4 | 28.1 |
| 100 ns | mos_ss_1.188V_125C | yes | 246.8 | 299.4 | 34.0 |
| 100 ns | mos_ss_0.972V_125C | yes | 403.8 | 487.3 | 22.6 |
