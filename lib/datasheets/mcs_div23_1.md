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
| delay_ps | 1554.79 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 20.7354 |
| size.wn2 | 0.3 |
| size.wn3 | 0.3 |
| size.wna1 | 0.3 |
| size.wna2 | 0.3 |
| size.wnb1 | 0.3 |
| size.wno | 0.3 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpa1 | 0.3 |
| size.wpb1 | 0.3 |
| size.wpo | 0.3 |
| target_hz | 3.16e+08 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.875 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div23_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div23_1_energy_vs_freq.png](../../reports/figures/mcs_div23_1_energy_vs_freq.png)
![mcs_div23_1_vdd_vs_freq.png](../../reports/figures/mcs_div23_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div23_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 219.1 | 253.2 | 31.9 |
| 1 ns | mos_tt_1.32V_25C | yes | 183.0 | 211.0 | 38.8 |
| 1 ns | mos_tt_1.08V_25C | yes | 275.8 | 318.9 | 25.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 351.4 | 411.0 | 25.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 287.6 | 334.9 | 30.9 |
| 1 ns | mos_ss_0.972V_125C | yes | 478.8 | 502.2 | 20.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 225.2 | 268.5 | 31.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 187.0 | 215.0 | 38.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 283.8 | 326.8 | 25.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 367.4 | 429.5 | 25.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 297.2 | 342.0 | 30.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 474.7 | 564.2 | 20.2 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 449.4 | 427.8 |
| typ | CLK -> FOUT fall | 402.8 | 242.2 |
| typ | CLK -> MODOUT_B rise | 407.2 | 363.4 |
| typ | CLK -> MODOUT_B fall | 370.0 | 209.2 |
| slow | CLK -> FOUT rise | 711.8 | 683.9 |
| slow | CLK -> FOUT fall | 660.1 | 408.1 |
| slow | CLK -> MODOUT_B rise | 643.7 | 581.5 |
| slow | CLK -> MODOUT_B fall | 597.8 | 329.6 |
| fast | CLK -> FOUT rise | 297.2 | 272.5 |
| fast | CLK -> FOUT fall | 268.0 | 163.9 |
| fast | CLK -> MODOUT_B rise | 270.8 | 235.2 |
| fast | CLK -> MODOUT_B fall | 246.2 | 136.1 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MODIN_B | 38.1 |
| typ | hold P | 13.4 |
| typ | mpw high | 132.6 |
| typ | mpw low | 93.5 |
| typ | setup MODIN_B | -31.1 |
| typ | setup P | -6.4 |
| slow | hold MODIN_B | 57.9 |
| slow | hold P | 23.3 |
| slow | mpw high | 218.5 |
| slow | mpw low | 152.1 |
| slow | setup MODIN_B | -50.9 |
| slow | setup P | -16.3 |
| fast | hold MODIN_B | 23.3 |
| fast | hold P | 13.4 |
| fast | mpw high | 89.6 |
| fast | mpw low | 66.2 |
| fast | setup MODIN_B | -21.2 |
| fast | setup P | -6.4 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 8.26, MODIN_B 1.63, P 1.56 | 44.1 / 109.3 | 14.97 |
| slow | CLK 7.89, MODIN_B 1.55, P 1.49 | 2802.0 / 414.6 | 12.39 |
| fast | CLK 8.45, MODIN_B 1.70, P 1.65 | 66.0 / 271.3 | 18.41 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.108 MHz
- mos_ff_1.32V_125C: 3.31 MHz
