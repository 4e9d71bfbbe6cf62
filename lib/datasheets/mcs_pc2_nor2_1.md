# mcs_pc2_nor2_1

TSPC PC2 stage, nor2 (hand-built pipelines only).

![layout](mcs_pc2_nor2_1.png)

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
| delay_ps | 281.48 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 5.85748 |
| size.wn | 0.6 |
| size.wp | 0.8 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.05 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc2_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc2_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_pc2_nor2_1_energy_vs_freq.png)
![mcs_pc2_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc2_nor2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 117.8 | 35.5 | 6.2 |
| 1 ns | mos_tt_1.32V_25C | yes | 99.6 | 31.5 | 7.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 145.4 | 41.4 | 4.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 181.3 | 49.8 | 4.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 149.8 | 43.4 | 5.9 |
| 1 ns | mos_ss_0.972V_125C | yes | 230.6 | 59.0 | 3.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 119.0 | 34.6 | 6.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 101.4 | 30.6 | 7.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 144.5 | 40.4 | 4.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 185.0 | 49.5 | 4.8 |
| 100 ns | mos_ss_1.188V_125C | yes | 149.4 | 42.5 | 5.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 231.5 | 59.6 | 3.9 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 365.5 | 444.8 |
| typ | CLK -> Y fall | 118.2 | 114.8 |
| slow | CLK -> Y rise | 561.9 | 696.3 |
| slow | CLK -> Y fall | 173.0 | 167.3 |
| fast | CLK -> Y rise | 237.9 | 290.4 |
| fast | CLK -> Y fall | 91.3 | 89.0 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.88, B 2.17, CLK 1.40 | 7.3 / 38.1 | 1.55 |
| slow | A 2.73, B 2.09, CLK 1.37 | 2.1 / 151.5 | 1.28 |
| fast | A 3.03, B 2.27, CLK 1.43 | 23.2 / 186.7 | 1.90 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
