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
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 9.072 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 294.238 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 8.32857 |
| size.wn | 0.42 |
| size.wp | 0.8 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.025 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_pc_nor2_1_energy_vs_freq.png)
![mcs_pc_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc_nor2_1_vdd_vs_freq.png)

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

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 371.4 | 430.2 |
| typ | CLK -> Y fall | 154.5 | 156.1 |
| slow | CLK -> Y rise | 568.7 | 672.8 |
| slow | CLK -> Y fall | 236.9 | 276.4 |
| fast | CLK -> Y rise | 244.9 | 281.7 |
| fast | CLK -> Y fall | 114.4 | 121.0 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.35, B 1.33, CLK 2.55 | 7.3 / 12.0 | 2.54 |
| slow | A 1.27, B 1.30, CLK 2.42 | 2.1 / 88.2 | 2.07 |
| fast | A 1.47, B 1.37, CLK 2.68 | 23.2 / 55.7 | 3.22 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.0866 MHz
- mos_ff_1.32V_125C: 2.11 MHz
