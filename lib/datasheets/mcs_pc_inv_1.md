# mcs_pc_inv_1

TSPC PC stage, inv (hand-built pipelines only).

![layout](mcs_pc_inv_1.png)

Area 7.258 um2 (1.92 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| A | I |
| Y | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 7.2576 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 278.221 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 6.6851 |
| size.wn | 0.3 |
| size.wp | 0.87 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.9 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc_inv_1_energy_vs_freq.png](../../reports/figures/mcs_pc_inv_1_energy_vs_freq.png)
![mcs_pc_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_pc_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 73.0 | 63.8 | 9.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 62.6 | 55.6 | 11.6 |
| 1 ns | mos_tt_1.08V_25C | yes | 88.3 | 76.7 | 7.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 108.3 | 99.9 | 7.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 91.0 | 84.7 | 9.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 134.6 | 124.3 | 6.1 |
| 100 ns | mos_tt_1.2V_25C | yes | 74.4 | 63.0 | 9.8 |
| 100 ns | mos_tt_1.32V_25C | yes | 64.5 | 54.8 | 11.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 90.3 | 75.6 | 7.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 111.8 | 99.1 | 7.9 |
| 100 ns | mos_ss_1.188V_125C | yes | 94.0 | 83.7 | 9.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 137.3 | 123.4 | 6.3 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 232.3 | 256.8 |
| typ | CLK -> Y fall | 196.5 | 195.1 |
| slow | CLK -> Y rise | 350.6 | 398.9 |
| slow | CLK -> Y fall | 306.0 | 330.7 |
| fast | CLK -> Y rise | 153.8 | 163.5 |
| fast | CLK -> Y fall | 140.9 | 131.3 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.82, CLK 2.42 | 28.8 (19.3, 38.2) | 2.11 |
| slow | A 1.74, CLK 2.31 | 117.6 (46.7, 188.5) | 1.75 |
| fast | A 1.91, CLK 2.55 | 71.8 (38.3, 105.3) | 2.67 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.07937 MHz | 1.26e-05 s | 1.41e-05 s | after_rise, before_fall, mid_high |
| mos_ff_1.32V_125C | 2.513 MHz | 3.98e-07 s | 4.47e-07 s | after_rise, before_fall, mid_high |
