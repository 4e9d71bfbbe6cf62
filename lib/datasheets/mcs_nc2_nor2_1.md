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
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_fs:1:125 |
| delay_ps | 491.18 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 4.50658 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc2_nor2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc2_nor2_1_energy_vs_freq.png](../../reports/figures/mcs_nc2_nor2_1_energy_vs_freq.png)
![mcs_nc2_nor2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc2_nor2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc2_nor2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 423.9 | 81.4 | 4.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 396.0 | 68.9 | 5.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 467.0 | 101.4 | 3.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 24.9 | 130.6 | 3.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 475.1 | 107.2 | 4.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 119.2 | 168.1 | 2.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 25179.0 | 81.3 | 4.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 25146.6 | 68.7 | 5.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 25220.8 | 101.9 | 3.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 25279.1 | 131.5 | 3.7 |
| 100 ns | mos_ss_1.188V_125C | yes | 25229.5 | 108.2 | 4.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 25367.9 | 171.8 | 3.0 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 595.4 | 697.0 |
| typ | CLK -> Y fall | 302.3 | 346.9 |
| slow | CLK -> Y rise | 946.0 | 1123.4 |
| slow | CLK -> Y fall | 493.6 | 591.9 |
| fast | CLK -> Y rise | 378.7 | 433.1 |
| fast | CLK -> Y fall | 210.8 | 236.2 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.75, B 1.67, CLK 0.91 | 18.4 (13.0, 23.8) | 1.37 |
| slow | A 1.69, B 1.61, CLK 0.89 | 40.0 (19.1, 61.0) | 1.12 |
| fast | A 1.84, B 1.76, CLK 0.93 | 60.1 (30.1, 90.0) | 1.66 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
