# mcs_div23_1

Divide-by-2/3 cell of a programmable divider chain.

![layout](mcs_div23_1.png)

Area 43.546 um2 (11.52 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| P | I |
| MODIN_B | I |
| FOUT | O |
| MODOUT_B | O |
| VDD | B |
| VSS | B |

## Loop record
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_div23_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 187.0 | 218.4 | 35.6 |
| 1 ns | mos_tt_1.32V_25C | yes | 156.4 | 182.9 | 43.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 235.2 | 273.5 | 28.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 298.2 | 349.0 | 28.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 243.1 | 286.1 | 34.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 382.1 | 449.1 | 22.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 191.9 | 227.0 | 35.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 157.6 | 186.4 | 42.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 238.6 | 287.3 | 28.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 309.0 | 357.4 | 28.1 |
| 100 ns | mos_ss_1.188V_125C | yes | 246.8 | 299.4 | 34.0 |
| 100 ns | mos_ss_0.972V_125C | yes | 403.8 | 487.3 | 22.6 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 475.2 | 425.2 |
| typ | CLK -> FOUT fall | 456.8 | 314.3 |
| typ | CLK -> MODOUT_B rise | 445.0 | 382.9 |
| typ | CLK -> MODOUT_B fall | 429.8 | 284.0 |
| slow | CLK -> FOUT rise | 730.4 | 659.5 |
| slow | CLK -> FOUT fall | 730.8 | 531.6 |
| slow | CLK -> MODOUT_B rise | 681.0 | 599.5 |
| slow | CLK -> MODOUT_B fall | 684.0 | 478.6 |
| fast | CLK -> FOUT rise | 315.9 | 278.6 |
| fast | CLK -> FOUT fall | 327.2 | 219.3 |
| fast | CLK -> MODOUT_B rise | 301.5 | 246.6 |
| fast | CLK -> MODOUT_B fall | 288.3 | 189.3 |

Setup and hold: the smallest separation from the rising clock edge at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MODIN_B | 33.2 |
| typ | hold P | 13.4 |
| typ | setup MODIN_B | -26.2 |
| typ | setup P | -6.4 |
| slow | hold MODIN_B | 52.9 |
| slow | hold P | 18.3 |
| slow | setup MODIN_B | -45.9 |
| slow | setup P | -11.3 |
| fast | hold MODIN_B | 23.3 |
| fast | hold P | 13.4 |
| fast | setup MODIN_B | -16.3 |
| fast | setup P | -6.4 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 9.08, MODIN_B 1.87, P 1.89 | 9720.8 / 5549000.0 | 17.30 |
| slow | CLK 8.68, MODIN_B 1.78, P 1.79 | 1349.9 / 2203200.0 | 13.84 |
| fast | CLK 9.31, MODIN_B 1.97, P 2.00 | 3500200.0 / 15068000.0 | 20.89 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.113 MHz
- mos_ff_1.32V_125C: 4.74 MHz
