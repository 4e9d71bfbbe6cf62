# mcs_nc2_nor2_1

TSPC NC2 stage, nor2 (hand-built pipelines only).

![layout](mcs_nc2_nor2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_nc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 109.3 | 51.1 | 6.0 |
| 1 ns | mos_tt_1.32V_25C | yes | 92.7 | 43.8 | 7.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 134.4 | 62.4 | 4.8 |
| 1 ns | mos_ss_1.08V_125C | yes | 167.2 | 76.8 | 4.7 |
| 1 ns | mos_ss_1.188V_125C | yes | 138.6 | 64.2 | 5.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 211.5 | 97.2 | 3.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 111.7 | 50.2 | 5.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 94.4 | 43.0 | 7.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 134.9 | 61.6 | 4.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 171.9 | 76.1 | 4.7 |
| 100 ns | mos_ss_1.188V_125C | yes | 139.1 | 63.6 | 5.7 |
| 100 ns | mos_ss_0.972V_125C | yes | 216.2 | 96.9 | 3.7 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 526.6 | 588.2 |
| typ | CLK -> Y fall | 284.2 | 289.2 |
| slow | CLK -> Y rise | 782.4 | 920.1 |
| slow | CLK -> Y fall | 429.2 | 491.0 |
| fast | CLK -> Y rise | 353.8 | 374.7 |
| fast | CLK -> Y fall | 210.2 | 216.8 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.76, B 2.41, CLK 1.33 | 27.4 / 64.9 | 1.31 |
| slow | A 2.63, B 2.30, CLK 1.29 | 44.7 / 142.1 | 1.09 |
| fast | A 2.92, B 2.54, CLK 1.37 | 72.6 / 281.9 | 1.60 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
