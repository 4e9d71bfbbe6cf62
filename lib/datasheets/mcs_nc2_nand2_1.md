# mcs_nc2_nand2_1

TSPC NC2 stage, nand2 (hand-built pipelines only).

![layout](mcs_nc2_nand2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_nc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 50.6 | 76.5 | 5.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 44.2 | 63.7 | 6.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 60.1 | 96.9 | 4.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 72.5 | 121.1 | 4.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 61.9 | 98.0 | 5.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 88.7 | 159.2 | 3.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 50.4 | 75.5 | 5.5 |
| 100 ns | mos_tt_1.32V_25C | yes | 43.4 | 63.6 | 6.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 59.5 | 96.3 | 4.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 72.1 | 120.7 | 4.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 61.4 | 97.2 | 5.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 89.5 | 158.9 | 3.5 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 293.9 | 310.8 |
| typ | CLK -> Y fall | 383.1 | 420.4 |
| slow | CLK -> Y rise | 428.2 | 485.3 |
| slow | CLK -> Y fall | 598.5 | 690.3 |
| fast | CLK -> Y rise | 208.3 | 207.5 |
| fast | CLK -> Y fall | 277.6 | 294.2 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.36, B 2.73, CLK 1.14 | 23.4 / 121.9 | 1.12 |
| slow | A 2.26, B 2.60, CLK 1.12 | 20.4 / 508.7 | 0.93 |
| fast | A 2.48, B 2.89, CLK 1.17 | 69.1 / 320.7 | 1.37 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
