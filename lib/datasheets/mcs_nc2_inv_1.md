# mcs_nc2_inv_1

TSPC nc2 stage, inv (hand-built pipelines only).

![layout](mcs_nc2_inv_1.png)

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

## Sign-off (`python -m mcs.verify mcs_nc2_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 56.6 | 50.5 | 6.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 49.2 | 43.2 | 8.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 67.7 | 62.0 | 5.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 82.3 | 76.2 | 5.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 69.8 | 63.4 | 6.6 |
| 1 ns | mos_ss_0.972V_125C | yes | 101.6 | 97.1 | 4.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 56.0 | 49.0 | 6.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 48.5 | 41.7 | 8.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 67.5 | 60.6 | 5.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 81.3 | 71.7 | 5.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 69.7 | 62.0 | 6.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 102.7 | 88.1 | 4.3 |
