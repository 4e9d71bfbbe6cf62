# mcs_pc2_nor2_1

TSPC pc2 stage, nor2 (hand-built pipelines only).

![layout](mcs_pc2_nor2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_pc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 117.7 | 35.5 | 6.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 99.5 | 31.4 | 7.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 145.3 | 41.4 | 4.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 181.2 | 49.7 | 4.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 149.7 | 43.4 | 5.9 |
| 1 ns | mos_ss_0.972V_125C | yes | 230.4 | 58.9 | 3.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 118.9 | 34.6 | 6.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 101.3 | 30.5 | 7.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 144.4 | 40.4 | 4.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 184.9 | 49.5 | 4.8 |
| 100 ns | mos_ss_1.188V_125C | yes | 149.3 | 42.5 | 5.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 231.3 | 59.6 | 3.9 |
