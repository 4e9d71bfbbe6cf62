# mcs_pc2_inv_1

TSPC pc2 stage, inv (hand-built pipelines only).

![layout](mcs_pc2_inv_1.png)

Area 7.258 um2 (1.92 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| A | I |
| Y | O |
| VDD | B |
| VSS | B |

## Loop record
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_pc2_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 70.4 | 48.7 | 5.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 60.5 | 42.6 | 6.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 85.2 | 58.1 | 4.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 104.6 | 73.2 | 4.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 87.7 | 62.5 | 5.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 130.7 | 90.1 | 3.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 70.2 | 47.8 | 5.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 60.5 | 42.0 | 6.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 84.0 | 57.5 | 4.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 105.4 | 72.6 | 4.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 86.9 | 62.3 | 5.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 130.2 | 89.8 | 3.5 |
