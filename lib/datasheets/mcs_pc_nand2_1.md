# mcs_pc_nand2_1

TSPC PC stage, nand2 (hand-built pipelines only).

![layout](mcs_pc_nand2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_pc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 66.3 | 55.7 | 14.9 |
| 1 ns | mos_tt_1.32V_25C | yes | 56.8 | 48.6 | 18.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 80.2 | 66.8 | 11.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 97.8 | 85.2 | 11.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 82.3 | 72.6 | 14.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 121.5 | 105.2 | 9.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 66.6 | 54.9 | 15.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 57.9 | 47.7 | 18.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 82.5 | 65.9 | 12.1 |
| 100 ns | mos_ss_1.08V_125C | yes | 99.7 | 84.5 | 12.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 85.1 | 71.7 | 14.7 |
| 100 ns | mos_ss_0.972V_125C | yes | 125.8 | 105.2 | 9.7 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 407.8 | 462.7 |
| typ | CLK -> Y fall | 258.4 | 248.6 |
| slow | CLK -> Y rise | 607.7 | 719.8 |
| slow | CLK -> Y fall | 377.3 | 402.4 |
| fast | CLK -> Y rise | 271.9 | 295.4 |
| fast | CLK -> Y fall | 193.0 | 189.5 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.84, B 1.65, CLK 4.28 | 67.7 / 34.5 | 4.30 |
| slow | A 1.77, B 1.58, CLK 4.07 | 75.4 / 346.3 | 3.57 |
| fast | A 1.92, B 1.74, CLK 4.51 | 190.2 / 68.6 | 5.65 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.124 MHz
- mos_ff_1.32V_125C: 4.14 MHz
