# mcs_nc2_nor2_1

TSPC NC2 stage, nor2 (hand-built pipelines only).

![layout](mcs_nc2_nor2_1.png)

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
| delay_at | mos_ss:0.9:125 |
| delay_ps | 449.291 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 3.77478 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc2_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc2_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_nc2_nor2_1_energy_vs_freq.png)
![mcs_nc2_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc2_nor2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 177.4 | 77.8 | 4.4 |
| 1 ns | mos_tt_1.32V_25C | yes | 148.7 | 65.9 | 5.4 |
| 1 ns | mos_tt_1.08V_25C | yes | 221.3 | 96.7 | 3.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 282.3 | 124.5 | 3.5 |
| 1 ns | mos_ss_1.188V_125C | yes | 230.6 | 102.3 | 4.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 364.2 | 160.3 | 2.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 182.4 | 76.9 | 4.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 149.5 | 65.3 | 5.3 |
| 100 ns | mos_tt_1.08V_25C | yes | 224.5 | 96.2 | 3.5 |
| 100 ns | mos_ss_1.08V_125C | yes | 285.3 | 124.7 | 3.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 233.6 | 102.5 | 4.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 374.7 | 162.5 | 2.8 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 588.1 | 701.1 |
| typ | CLK -> Y fall | 300.0 | 355.5 |
| slow | CLK -> Y rise | 942.7 | 1132.2 |
| slow | CLK -> Y fall | 489.9 | 605.1 |
| fast | CLK -> Y rise | 374.4 | 440.2 |
| fast | CLK -> Y fall | 209.0 | 241.0 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.75, B 1.62, CLK 0.91 | 2.1 / 19.2 | 0.83 |
| slow | A 1.68, B 1.57, CLK 0.89 | 0.6 / 33.6 | 0.68 |
| fast | A 1.83, B 1.69, CLK 0.94 | 6.4 / 86.5 | 1.00 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
