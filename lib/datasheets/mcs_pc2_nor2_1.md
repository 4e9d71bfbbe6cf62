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
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 366.132 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 5.67814 |
| size.wn | 0.3 |
| size.wp | 0.87 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.025 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc2_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc2_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_pc2_nor2_1_energy_vs_freq.png)
![mcs_pc2_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc2_nor2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 108.8 | 301.3 | 6.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 92.0 | 294.9 | 7.6 |
| 1 ns | mos_tt_1.08V_25C | yes | 134.5 | 311.3 | 5.1 |
| 1 ns | mos_ss_1.08V_125C | yes | 167.5 | 328.3 | 5.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 138.2 | 316.8 | 6.1 |
| 1 ns | mos_ss_0.972V_125C | yes | 213.1 | 345.9 | 4.0 |
| 100 ns | mos_tt_1.2V_25C | yes | 111.0 | 25050.8 | 6.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 93.2 | 25043.9 | 7.7 |
| 100 ns | mos_tt_1.08V_25C | yes | 134.6 | 25060.7 | 5.1 |
| 100 ns | mos_ss_1.08V_125C | yes | 171.2 | 25078.3 | 5.1 |
| 100 ns | mos_ss_1.188V_125C | yes | 138.2 | 25065.5 | 6.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 216.3 | 25097.0 | 4.1 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 328.6 | 397.5 |
| typ | CLK -> Y fall | 199.4 | 191.9 |
| slow | CLK -> Y rise | 500.9 | 617.6 |
| slow | CLK -> Y fall | 310.8 | 326.5 |
| fast | CLK -> Y rise | 215.0 | 252.8 |
| fast | CLK -> Y fall | 142.7 | 128.6 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.34, B 1.91, CLK 1.53 | 41.8 (23.2, 60.4) | 0.12 |
| slow | A 2.23, B 1.84, CLK 1.49 | 124.5 (88.6, 160.4) | 0.11 |
| fast | A 2.46, B 1.99, CLK 1.57 | 113.4 (67.3, 159.5) | 0.17 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
