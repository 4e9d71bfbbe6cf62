# mcs_nc_nor2_1

TSPC NC stage, nor2 (hand-built pipelines only).

![layout](mcs_nc_nor2_1.png)

Area 10.886 um2 (2.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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

## Sign-off (`python -m mcs.verify mcs_nc_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 65.4 | 48.3 | 14.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 56.7 | 41.2 | 18.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 78.3 | 59.1 | 11.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 95.9 | 72.2 | 11.7 |
| 1 ns | mos_ss_1.188V_125C | yes | 81.1 | 60.4 | 14.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 118.5 | 90.9 | 9.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 64.9 | 48.5 | 14.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 56.1 | 41.4 | 18.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 77.2 | 59.2 | 12.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 96.0 | 73.6 | 11.9 |
| 100 ns | mos_ss_1.188V_125C | yes | 80.4 | 60.6 | 14.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 118.4 | 92.1 | 9.6 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 303.7 | 323.3 |
| typ | CLK -> Y fall | 290.6 | 284.5 |
| slow | CLK -> Y rise | 442.1 | 498.5 |
| slow | CLK -> Y fall | 437.8 | 484.5 |
| fast | CLK -> Y rise | 215.9 | 225.7 |
| fast | CLK -> Y fall | 212.2 | 212.0 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.26, B 1.43, CLK 4.23 | 18.0 / 107.0 | 4.01 |
| slow | A 1.25, B 1.44, CLK 4.05 | 51.4 / 262.3 | 3.31 |
| fast | A 1.26, B 1.39, CLK 4.45 | 39.4 / 389.8 | 5.26 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.0172 MHz
- mos_ff_1.32V_125C: 0.626 MHz
