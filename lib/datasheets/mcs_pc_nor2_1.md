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
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 285.302 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 8.3614 |
| size.wn | 0.3 |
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

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 116.5 | 67.8 | 9.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 99.3 | 59.1 | 11.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 142.2 | 81.2 | 7.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 175.9 | 104.5 | 7.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 147.0 | 90.0 | 8.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 220.0 | 123.8 | 5.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 120.9 | 67.0 | 9.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 103.9 | 58.5 | 11.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 148.6 | 80.4 | 7.5 |
| 100 ns | mos_ss_1.08V_125C | yes | 185.7 | 106.2 | 7.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 154.8 | 90.0 | 9.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 232.7 | 131.9 | 6.1 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 364.5 | 421.9 |
| typ | CLK -> Y fall | 202.2 | 201.6 |
| slow | CLK -> Y rise | 562.4 | 655.8 |
| slow | CLK -> Y fall | 315.5 | 341.1 |
| fast | CLK -> Y rise | 233.9 | 268.2 |
| fast | CLK -> Y fall | 144.8 | 136.2 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.34, B 1.34, CLK 2.35 | 33.0 (16.1, 49.9) | 2.37 |
| slow | A 1.27, B 1.32, CLK 2.24 | 98.4 (50.1, 146.6) | 1.95 |
| fast | A 1.43, B 1.37, CLK 2.47 | 90.3 (38.0, 142.5) | 2.99 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1122 MHz | 8.91e-06 s | 1e-05 s | before_fall |
| mos_ff_1.32V_125C | 2.237 MHz | 4.47e-07 s | 5.01e-07 s | after_rise, before_fall, mid_high |
