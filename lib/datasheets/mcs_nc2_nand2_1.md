# mcs_nc2_nand2_1

TSPC NC2 stage, nand2 (hand-built pipelines only).

![layout](mcs_nc2_nand2_1.png)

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
| delay_at | mos_ss:1:-40 |
| delay_ps | 440.442 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 4.28851 |
| size.wn | 0.73 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.925 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc2_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc2_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_nc2_nand2_1_energy_vs_freq.png)
![mcs_nc2_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc2_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 328.6 | 64.1 | 5.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 317.1 | 53.7 | 7.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 345.9 | 80.6 | 4.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 370.5 | 99.5 | 4.7 |
| 1 ns | mos_ss_1.188V_125C | yes | 350.1 | 80.9 | 5.7 |
| 1 ns | mos_ss_0.972V_125C | yes | 402.5 | 129.8 | 3.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 25079.5 | 64.1 | 5.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 25066.6 | 52.8 | 7.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 25096.5 | 79.7 | 4.8 |
| 100 ns | mos_ss_1.08V_125C | yes | 25120.2 | 100.7 | 4.7 |
| 100 ns | mos_ss_1.188V_125C | yes | 25100.3 | 80.1 | 5.8 |
| 100 ns | mos_ss_0.972V_125C | yes | 25155.0 | 129.6 | 3.8 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 319.9 | 360.1 |
| typ | CLK -> Y fall | 195.8 | 205.1 |
| slow | CLK -> Y rise | 493.7 | 577.2 |
| slow | CLK -> Y fall | 302.3 | 337.6 |
| fast | CLK -> Y rise | 211.8 | 225.4 |
| fast | CLK -> Y fall | 143.6 | 145.1 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.43, B 2.52, CLK 1.40 | 60.2 (16.7, 103.6) | 1.63 |
| slow | A 2.34, B 2.42, CLK 1.37 | 123.1 (21.4, 224.8) | 1.36 |
| fast | A 2.54, B 2.65, CLK 1.44 | 212.0 (35.1, 388.9) | 1.96 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
