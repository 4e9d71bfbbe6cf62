# mcs_pc2_nand2_1

TSPC PC2 stage, nand2 (hand-built pipelines only).

![layout](mcs_pc2_nand2_1.png)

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
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_sf:0.9:125 |
| delay_ps | 497.881 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 3.49923 |
| size.wn | 0.3 |
| size.wp | 0.635 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.95 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc2_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc2_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_pc2_nand2_1_energy_vs_freq.png)
![mcs_pc2_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc2_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 77.6 | 346.9 | 4.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 66.4 | 331.5 | 5.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 94.5 | 371.6 | 3.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 116.3 | 407.2 | 3.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 97.1 | 378.3 | 4.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 146.0 | 454.9 | 2.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 77.3 | 25098.8 | 4.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 66.6 | 25081.4 | 5.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 94.8 | 25122.4 | 3.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 117.4 | 25159.0 | 3.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 97.7 | 25128.7 | 4.4 |
| 100 ns | mos_ss_0.972V_125C | yes | 147.8 | 25208.4 | 2.9 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 294.9 | 351.9 |
| typ | CLK -> Y fall | 325.3 | 341.9 |
| slow | CLK -> Y rise | 446.1 | 548.0 |
| slow | CLK -> Y fall | 527.5 | 584.4 |
| fast | CLK -> Y rise | 195.5 | 223.8 |
| fast | CLK -> Y fall | 228.7 | 232.2 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.90, B 2.04, CLK 1.23 | 32.2 (28.2, 36.3) | 1.27 |
| slow | A 1.83, B 1.95, CLK 1.19 | 95.1 (20.6, 169.7) | 1.05 |
| fast | A 1.99, B 2.14, CLK 1.27 | 88.9 (68.5, 109.4) | 1.52 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
