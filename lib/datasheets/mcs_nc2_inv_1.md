# mcs_nc2_inv_1

TSPC NC2 stage, inv (hand-built pipelines only).

![layout](mcs_nc2_inv_1.png)

Area 7.258 um2 (1.92 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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
| 1 ns | mos_tt_1.08V_25C | yes | 67.7 | 62.0 | 5.5 |
| 1 ns | mos_ss_1.08V_125C | yes | 82.4 | 76.3 | 5.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 69.8 | 63.4 | 6.6 |
| 1 ns | mos_ss_0.972V_125C | yes | 101.7 | 97.2 | 4.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 56.1 | 49.0 | 6.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 48.5 | 41.8 | 8.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 67.5 | 60.6 | 5.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 81.4 | 71.7 | 5.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 69.8 | 62.0 | 6.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 102.8 | 88.1 | 4.3 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 289.8 | 304.0 |
| typ | CLK -> Y fall | 278.3 | 283.5 |
| slow | CLK -> Y rise | 421.7 | 478.2 |
| slow | CLK -> Y fall | 419.7 | 480.0 |
| fast | CLK -> Y rise | 205.6 | 203.8 |
| fast | CLK -> Y fall | 205.5 | 213.9 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.82, CLK 1.41 | 14.2 / 70.2 | 1.35 |
| slow | A 2.68, CLK 1.37 | 27.3 / 255.9 | 1.12 |
| fast | A 3.00, CLK 1.45 | 36.3 / 206.2 | 1.65 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
