# mcs_pc_nor2_1

TSPC pc stage, nor2 (hand-built pipelines only).

![layout](mcs_pc_nor2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_pc_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 119.9 | 53.0 | 9.0 |
| 1 ns | mos_tt_1.32V_25C | yes | 101.9 | 46.5 | 11.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 146.5 | 63.1 | 7.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 181.8 | 78.6 | 7.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 151.6 | 68.2 | 8.7 |
| 1 ns | mos_ss_0.972V_125C | yes | 227.9 | 91.9 | 5.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 123.7 | 51.9 | 9.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 106.3 | 45.5 | 11.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 152.9 | 62.7 | 7.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 190.5 | 79.2 | 7.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 159.1 | 68.0 | 8.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 239.0 | 99.3 | 5.8 |
