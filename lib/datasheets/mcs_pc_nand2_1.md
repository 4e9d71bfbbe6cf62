# mcs_pc_nand2_1

TSPC PC stage, nand2 (hand-built pipelines only).

![layout](mcs_pc_nand2_1.png)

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
| delay_ps | 240.226 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 12.2887 |
| size.wn | 0.42 |
| size.wp | 0.975 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.9 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_pc_nand2_1_energy_vs_freq.png)
![mcs_pc_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 59.3 | 60.6 | 17.4 |
| 1 ns | mos_tt_1.32V_25C | yes | 51.1 | 52.8 | 21.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 71.3 | 72.8 | 14.0 |
| 1 ns | mos_ss_1.08V_125C | yes | 86.7 | 93.5 | 13.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 73.2 | 79.5 | 16.9 |
| 1 ns | mos_ss_0.972V_125C | yes | 107.0 | 116.0 | 11.1 |
| 100 ns | mos_tt_1.2V_25C | yes | 60.3 | 59.8 | 18.0 |
| 100 ns | mos_tt_1.32V_25C | yes | 52.5 | 52.1 | 21.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 73.2 | 71.7 | 14.5 |
| 100 ns | mos_ss_1.08V_125C | yes | 89.4 | 92.8 | 14.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 75.9 | 78.6 | 17.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 109.7 | 114.8 | 11.7 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 218.8 | 237.4 |
| typ | CLK -> Y fall | 170.1 | 152.2 |
| slow | CLK -> Y rise | 329.5 | 368.5 |
| slow | CLK -> Y fall | 258.4 | 254.8 |
| fast | CLK -> Y rise | 145.3 | 151.3 |
| fast | CLK -> Y fall | 124.8 | 104.3 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.14, B 1.95, CLK 4.80 | 60.9 (39.6, 82.2) | 4.86 |
| slow | A 2.05, B 1.87, CLK 4.57 | 250.8 (79.6, 422.0) | 4.06 |
| fast | A 2.23, B 2.05, CLK 5.05 | 155.7 (74.6, 236.8) | 6.04 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1585 MHz | 6.31e-06 s | 7.08e-06 s | after_rise, before_fall, mid_high |
| mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, before_fall, mid_high |
