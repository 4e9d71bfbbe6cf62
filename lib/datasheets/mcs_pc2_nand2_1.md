# mcs_pc2_nand2_1

TSPC pc2 stage, nand2 (hand-built pipelines only).

![layout](mcs_pc2_nand2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_pc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 80.8 | 61.8 | 4.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 69.1 | 52.6 | 5.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 98.4 | 76.0 | 3.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 121.5 | 93.7 | 3.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 101.4 | 78.0 | 4.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 152.5 | 119.1 | 2.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 80.7 | 62.3 | 4.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 69.3 | 52.1 | 5.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 99.2 | 75.6 | 3.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 122.4 | 95.5 | 3.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 102.5 | 77.8 | 4.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 154.2 | 120.3 | 2.8 |
