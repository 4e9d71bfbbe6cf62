# mcs_div45_1

Dual-modulus divide-by-4/5 prescaler.

![layout](mcs_div45_1.png)

Area 56.246 um2 (14.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| MC | I |
| FOUT | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 56.2464 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 694.624 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 43.6589 |
| size.wn1 | 0.34 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wnd | 0.3 |
| size.wno | 0.34 |
| size.wp1 | 0.48 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.025 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div45_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div45_1_energy_vs_freq.png](../../reports/figures/mcs_div45_1_energy_vs_freq.png)
![mcs_div45_1_vdd_vs_freq.png](../../reports/figures/mcs_div45_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div45_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 242.4 | 251.6 | 47.9 |
| 1 ns | mos_tt_1.32V_25C | yes | 201.8 | 210.2 | 58.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 306.4 | 315.9 | 38.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 390.9 | 403.3 | 37.5 |
| 1 ns | mos_ss_1.188V_125C | yes | 317.4 | 329.9 | 46.1 |
| 1 ns | mos_ss_0.972V_125C | yes | 541.5 | 496.0 | 29.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 249.3 | 267.0 | 48.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 205.6 | 215.1 | 58.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 316.9 | 322.5 | 38.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 401.9 | 419.3 | 38.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 327.8 | 336.4 | 46.4 |
| 100 ns | mos_ss_0.972V_125C | yes | 539.3 | 552.7 | 30.4 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 395.1 | 295.4 |
| typ | CLK -> FOUT fall | 384.7 | 228.4 |
| slow | CLK -> FOUT rise | 621.7 | 469.1 |
| slow | CLK -> FOUT fall | 620.5 | 382.9 |
| fast | CLK -> FOUT rise | 266.8 | 189.1 |
| fast | CLK -> FOUT fall | 258.1 | 154.3 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.174 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MC | 18.3 |
| typ | mpw high | 128.7 |
| typ | mpw low | 54.4 |
| typ | setup MC | -11.3 |
| slow | hold MC | 28.2 |
| slow | mpw high | 206.8 |
| slow | mpw low | 74.0 |
| slow | setup MC | -21.2 |
| fast | hold MC | 13.4 |
| fast | mpw high | 85.7 |
| fast | mpw low | 38.8 |
| fast | setup MC | -11.3 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 13.90, MC 2.22 | 2786.0 / 224.5 | 25.65 |
| slow | CLK 13.51, MC 2.14 | 5819.5 / 3073.6 | 21.95 |
| fast | CLK 14.06, MC 2.25 | 131.0 / 5674.9 | 33.13 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.155 MHz
- mos_ff_1.32V_125C: 5.67 MHz
