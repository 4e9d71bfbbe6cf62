# mcs_nc2_nand2_1

TSPC nc2 stage, nand2 (hand-built pipelines only).

![layout](mcs_nc2_nand2_1.png)

Area 9.072 um2 (2.40 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| A | I |
| B | I |
| Y | O |
| VDD | B |
| VSS | B |

## Loop record
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_nc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 50.6 | 76.5 | 5.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 44.2 | 63.7 | 6.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 60.1 | 96.9 | 4.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 72.5 | 121.1 | 4.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 61.8 | 98.0 | 5.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 88.6 | 159.1 | 3.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 50.3 | 75.5 | 5.5 |
| 100 ns | mos_tt_1.32V_25C | yes | 43.4 | 63.6 | 6.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 59.5 | 96.3 | 4.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 72.1 | 120.7 | 4.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 61.4 | 97.2 | 5.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 89.5 | 158.8 | 3.5 |
