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
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 251.845 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 9.84689 |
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

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 96.4 | 70.0 | 11.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 82.4 | 59.2 | 14.0 |
| 1 ns | mos_tt_1.08V_25C | yes | 117.7 | 86.9 | 9.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 147.9 | 110.8 | 9.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 123.0 | 91.2 | 11.2 |
| 1 ns | mos_ss_0.972V_125C | yes | 185.9 | 141.2 | 7.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 95.8 | 71.0 | 11.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 81.5 | 59.6 | 14.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 116.7 | 88.3 | 9.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 147.1 | 112.1 | 9.4 |
| 100 ns | mos_ss_1.188V_125C | yes | 122.2 | 92.7 | 11.4 |
| 100 ns | mos_ss_0.972V_125C | yes | 187.2 | 147.6 | 7.6 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 316.0 | 363.1 |
| typ | CLK -> Y fall | 306.4 | 342.5 |
| slow | CLK -> Y rise | 486.2 | 579.4 |
| slow | CLK -> Y fall | 503.0 | 584.8 |
| fast | CLK -> Y rise | 209.7 | 228.5 |
| fast | CLK -> Y fall | 211.3 | 232.8 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 0.98, B 1.14, CLK 2.72 | 25.5 (9.7, 41.2) | 2.40 |
| slow | A 0.98, B 1.14, CLK 2.63 | 66.6 (22.5, 110.8) | 1.97 |
| fast | A 0.98, B 1.13, CLK 2.83 | 73.7 (18.8, 128.6) | 2.97 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.007092 MHz | 0.000141 s | 0.000158 s | after_fall, before_rise, mid_low |
| mos_ff_1.32V_125C | 0.3165 MHz | 3.16e-06 s | 3.55e-06 s | after_fall, before_rise, mid_low |
