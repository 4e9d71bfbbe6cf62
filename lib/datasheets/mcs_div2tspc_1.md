# mcs_div2tspc_1

TSPC divide-by-2: Q toggles on each rising edge of CLK.

![layout](mcs_div2tspc_1.png)

Area 18.144 um2 (4.80 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| Q | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 18.144 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 747.842 |
| energy_at | mos_ff:1.1:-40 |
| energy_fj | 15.6114 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
| size.wn3 | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.3 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpo | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div2tspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div2tspc_1_energy_vs_freq.png](../../reports/figures/mcs_div2tspc_1_energy_vs_freq.png)
![mcs_div2tspc_1_vdd_vs_freq.png](../../reports/figures/mcs_div2tspc_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div2tspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 186.9 | 228.4 | 18.4 |
| 1 ns | mos_tt_1.32V_25C | yes | 155.8 | 189.8 | 22.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 236.2 | 288.3 | 14.8 |
| 1 ns | mos_ss_1.08V_125C | yes | 302.7 | 369.5 | 14.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 245.3 | 300.3 | 17.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.8 | 479.1 | 11.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 194.4 | 237.5 | 18.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 161.1 | 191.2 | 22.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 238.8 | 298.6 | 14.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 317.6 | 387.4 | 14.7 |
| 100 ns | mos_ss_1.188V_125C | yes | 249.7 | 309.0 | 17.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 404.5 | 504.5 | 11.6 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Q rise | 406.2 | 358.0 |
| typ | CLK -> Q fall | 375.6 | 205.1 |
| slow | CLK -> Q rise | 641.7 | 576.2 |
| slow | CLK -> Q fall | 611.3 | 355.8 |
| fast | CLK -> Q rise | 271.2 | 232.2 |
| fast | CLK -> Q fall | 251.6 | 139.1 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | mpw high | 116.9 |
| typ | mpw low | 42.7 |
| slow | mpw high | 191.2 |
| slow | mpw low | 58.3 |
| fast | mpw high | 77.9 |
| fast | mpw low | 31.0 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 3.56 | 29.9 / 1678.8 | 10.13 |
| slow | CLK 3.54 | 1500.2 / 1985.2 | 8.54 |
| fast | CLK 3.72 | 30.1 / 6450.2 | 12.60 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.015 MHz
- mos_ff_1.32V_125C: 0.784 MHz
