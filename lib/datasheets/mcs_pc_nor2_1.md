# mcs_pc_nor2_1

TSPC PC stage, nor2 (hand-built pipelines only).

![layout](mcs_pc_nor2_1.png)

Area 9.072 um2 (2.40 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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
| 1 ns | mos_tt_1.2V_25C | yes | 119.9 | 53.1 | 9.0 |
| 1 ns | mos_tt_1.32V_25C | yes | 101.9 | 46.5 | 11.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 146.6 | 63.1 | 7.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 181.8 | 78.6 | 7.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 151.7 | 68.3 | 8.7 |
| 1 ns | mos_ss_0.972V_125C | yes | 228.1 | 91.9 | 5.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 123.7 | 51.9 | 9.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 106.3 | 45.5 | 11.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 153.0 | 62.7 | 7.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 190.6 | 79.3 | 7.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 159.2 | 68.0 | 8.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 239.1 | 99.4 | 5.8 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 583.2 | 688.3 |
| typ | CLK -> Y fall | 252.6 | 244.5 |
| slow | CLK -> Y rise | 892.0 | 1072.1 |
| slow | CLK -> Y fall | 368.3 | 395.0 |
| fast | CLK -> Y rise | 376.5 | 442.2 |
| fast | CLK -> Y fall | 188.6 | 187.8 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.35, B 1.33, CLK 2.55 | 53.1 / 18.3 | 2.49 |
| slow | A 1.27, B 1.30, CLK 2.42 | 71.1 / 147.2 | 2.08 |
| fast | A 1.47, B 1.37, CLK 2.68 | 143.7 / 58.7 | 3.23 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.0906 MHz
- mos_ff_1.32V_125C: 2.11 MHz
