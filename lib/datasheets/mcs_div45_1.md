# mcs_div45_1

Dual-modulus divide-by-4/5 prescaler.

![layout](mcs_div45_1.png)

Area 56.246 um2 (14.88 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| MC | I |
| FOUT | O |
| VDD | B |
| VSS | B |

## Loop record
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_div45_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 242.3 | 251.5 | 49.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 201.8 | 210.1 | 60.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 306.3 | 316.0 | 39.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 390.8 | 403.4 | 38.5 |
| 1 ns | mos_ss_1.188V_125C | yes | 317.3 | 329.9 | 47.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 542.7 | 496.6 | 30.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 249.4 | 266.4 | 49.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 205.6 | 214.7 | 60.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 316.6 | 321.6 | 39.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 402.1 | 418.9 | 39.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 327.7 | 335.8 | 47.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 539.2 | 550.7 | 31.2 |
