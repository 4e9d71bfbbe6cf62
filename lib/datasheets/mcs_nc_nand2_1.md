# mcs_nc_nand2_1

TSPC nc stage, nand2 (hand-built pipelines only).

![layout](mcs_nc_nand2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_nc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 61.4 | 80.5 | 8.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 53.5 | 67.3 | 10.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 73.1 | 101.0 | 7.0 |
| 1 ns | mos_ss_1.08V_125C | yes | 89.1 | 125.6 | 6.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 75.8 | 102.7 | 8.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 109.2 | 162.5 | 5.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 61.1 | 78.1 | 8.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 52.8 | 69.2 | 10.7 |
| 100 ns | mos_tt_1.08V_25C | yes | 72.4 | 96.6 | 7.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 88.8 | 121.1 | 6.9 |
| 100 ns | mos_ss_1.188V_125C | yes | 75.2 | 99.0 | 8.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 110.2 | 161.5 | 5.6 |
