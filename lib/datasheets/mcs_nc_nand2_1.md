# mcs_nc_nand2_1

TSPC NC stage, nand2 (hand-built pipelines only).

![layout](mcs_nc_nand2_1.png)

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
| delay_ps | 326.893 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 7.06607 |
| size.wn | 0.6 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.975 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_nc_nand2_1_energy_vs_freq.png)
![mcs_nc_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 110.5 | 76.5 | 8.6 |
| 1 ns | mos_tt_1.32V_25C | yes | 94.8 | 64.3 | 10.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 134.5 | 95.6 | 6.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 170.0 | 118.0 | 6.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 141.8 | 97.0 | 8.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 213.9 | 150.0 | 5.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 110.0 | 78.4 | 8.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 94.5 | 66.5 | 10.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 133.2 | 98.7 | 7.1 |
| 100 ns | mos_ss_1.08V_125C | yes | 170.6 | 122.4 | 7.1 |
| 100 ns | mos_ss_1.188V_125C | yes | 140.7 | 100.8 | 8.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 214.0 | 159.6 | 5.6 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 327.6 | 374.4 |
| typ | CLK -> Y fall | 238.6 | 248.6 |
| slow | CLK -> Y rise | 504.0 | 596.6 |
| slow | CLK -> Y fall | 379.4 | 411.8 |
| fast | CLK -> Y rise | 217.2 | 236.4 |
| fast | CLK -> Y fall | 168.8 | 174.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.02, B 1.29, CLK 2.13 | 41.1 (10.8, 71.3) | 1.86 |
| slow | A 1.02, B 1.26, CLK 2.04 | 66.0 (16.2, 115.8) | 1.53 |
| fast | A 1.04, B 1.33, CLK 2.23 | 154.9 (20.1, 289.8) | 2.34 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.01259 MHz | 7.94e-05 s | 8.91e-05 s | after_fall, before_rise, mid_low |
| mos_ff_1.32V_125C | 0.2513 MHz | 3.98e-06 s | 4.47e-06 s | after_fall, before_rise, mid_low |
