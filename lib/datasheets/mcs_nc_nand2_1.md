# mcs_nc_nand2_1

TSPC NC stage, nand2 (hand-built pipelines only).

![layout](mcs_nc_nand2_1.png)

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

## Sign-off (`python -m mcs.verify mcs_nc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 61.5 | 80.5 | 8.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 53.5 | 67.3 | 10.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 73.2 | 101.1 | 7.0 |
| 1 ns | mos_ss_1.08V_125C | yes | 89.2 | 125.6 | 6.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 75.9 | 102.7 | 8.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 109.3 | 162.6 | 5.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 61.1 | 78.1 | 8.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 52.8 | 69.2 | 10.7 |
| 100 ns | mos_tt_1.08V_25C | yes | 72.5 | 96.6 | 7.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 88.8 | 121.1 | 6.9 |
| 100 ns | mos_ss_1.188V_125C | yes | 75.3 | 99.0 | 8.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 110.3 | 161.6 | 5.6 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 297.9 | 319.0 |
| typ | CLK -> Y fall | 390.1 | 414.3 |
| slow | CLK -> Y rise | 433.1 | 493.8 |
| slow | CLK -> Y fall | 606.2 | 678.3 |
| fast | CLK -> Y rise | 211.4 | 216.3 |
| fast | CLK -> Y fall | 277.7 | 289.4 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.02, B 1.29, CLK 2.56 | 12.9 / 88.6 | 2.06 |
| slow | A 1.00, B 1.24, CLK 2.45 | 17.3 / 259.1 | 1.70 |
| fast | A 1.03, B 1.32, CLK 2.69 | 36.0 / 298.0 | 2.68 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
