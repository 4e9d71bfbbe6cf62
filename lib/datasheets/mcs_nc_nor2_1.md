# mcs_nc_nor2_1

TSPC NC stage, nor2 (hand-built pipelines only).

![layout](mcs_nc_nor2_1.png)

Area 10.886 um2 (2.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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
| area_um2 | 10.8864 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 242.213 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 9.56484 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_nc_nor2_1_energy_vs_freq.png)
![mcs_nc_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc_nor2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 95.7 | 70.3 | 11.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 81.8 | 59.3 | 13.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 116.9 | 87.4 | 8.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 147.0 | 111.3 | 8.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 122.2 | 91.7 | 10.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 184.8 | 142.0 | 7.0 |
| 100 ns | mos_tt_1.2V_25C | yes | 96.0 | 70.9 | 11.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 80.9 | 59.5 | 13.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 116.9 | 88.3 | 9.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 146.4 | 108.3 | 8.8 |
| 100 ns | mos_ss_1.188V_125C | yes | 122.3 | 92.8 | 10.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 188.8 | 143.1 | 7.1 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 310.8 | 372.5 |
| typ | CLK -> Y fall | 306.7 | 351.6 |
| slow | CLK -> Y rise | 481.8 | 594.3 |
| slow | CLK -> Y fall | 502.4 | 600.6 |
| fast | CLK -> Y rise | 205.7 | 234.9 |
| fast | CLK -> Y fall | 214.0 | 237.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 0.93, B 1.09, CLK 2.71 | 2107.0 / 41.2 | 2.41 |
| slow | A 0.93, B 1.09, CLK 2.61 | 1255.8 / 110.8 | 1.96 |
| fast | A 0.93, B 1.07, CLK 2.82 | 6.4 / 128.6 | 3.05 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: 0.292 MHz
