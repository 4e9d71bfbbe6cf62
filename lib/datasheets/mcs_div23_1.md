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
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 43.5456 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 514.823 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 35.1553 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wna1 | 0.3 |
| size.wna2 | 0.34 |
| size.wnb1 | 0.3 |
| size.wno | 0.34 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpa1 | 0.48 |
| size.wpb1 | 0.48 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.05 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div23_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div23_1_energy_vs_freq.png](../../reports/figures/mcs_div23_1_energy_vs_freq.png)
![mcs_div23_1_vdd_vs_freq.png](../../reports/figures/mcs_div23_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div23_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 190.2 | 219.8 | 37.2 |
| 1 ns | mos_tt_1.32V_25C | yes | 159.0 | 184.0 | 45.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 239.3 | 275.4 | 30.0 |
| 1 ns | mos_ss_1.08V_125C | yes | 303.3 | 351.1 | 29.5 |
| 1 ns | mos_ss_1.188V_125C | yes | 247.3 | 287.8 | 36.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.9 | 451.5 | 23.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 195.2 | 228.1 | 36.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 160.8 | 184.4 | 44.7 |
| 100 ns | mos_tt_1.08V_25C | yes | 242.8 | 286.9 | 29.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 314.4 | 362.0 | 29.4 |
| 100 ns | mos_ss_1.188V_125C | yes | 251.0 | 298.8 | 35.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 411.9 | 488.1 | 23.7 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 351.5 | 280.9 |
| typ | CLK -> FOUT fall | 359.4 | 216.1 |
| typ | CLK -> MODOUT_B rise | 322.8 | 245.4 |
| typ | CLK -> MODOUT_B fall | 330.7 | 180.4 |
| slow | CLK -> FOUT rise | 542.1 | 448.5 |
| slow | CLK -> FOUT fall | 570.4 | 372.2 |
| slow | CLK -> MODOUT_B rise | 499.7 | 384.5 |
| slow | CLK -> MODOUT_B fall | 518.5 | 306.4 |
| fast | CLK -> FOUT rise | 238.5 | 183.9 |
| fast | CLK -> FOUT fall | 241.7 | 145.5 |
| fast | CLK -> MODOUT_B rise | 221.3 | 161.6 |
| fast | CLK -> MODOUT_B fall | 223.4 | 123.6 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MODIN_B | 33.2 |
| typ | hold P | -80.5 |
| typ | mpw high | 113.0 |
| typ | mpw low | 66.2 |
| typ | setup MODIN_B | -26.2 |
| typ | setup P | -6.4 |
| slow | hold MODIN_B | 52.9 |
| slow | hold P | -130.0 |
| slow | mpw high | 179.4 |
| slow | mpw low | 109.1 |
| slow | setup MODIN_B | -45.9 |
| slow | setup P | -11.3 |
| fast | hold MODIN_B | 23.3 |
| fast | hold P | -50.9 |
| fast | mpw high | 77.9 |
| fast | mpw low | 50.5 |
| fast | setup MODIN_B | -16.3 |
| fast | setup P | -6.4 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 9.11, MODIN_B 1.91, P 1.88 | 76.0 / 211.8 | 18.60 |
| slow | CLK 8.72, MODIN_B 1.81, P 1.79 | 3773.7 / 855.3 | 15.25 |
| fast | CLK 9.35, MODIN_B 2.01, P 1.97 | 107.6 / 427.4 | 22.96 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.113 MHz
- mos_ff_1.32V_125C: 4.96 MHz
