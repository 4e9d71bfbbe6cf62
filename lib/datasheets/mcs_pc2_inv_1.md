# mcs_pc2_inv_1

TSPC PC2 stage, inv (hand-built pipelines only).

![layout](mcs_pc2_inv_1.png)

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
| delay_ps | 478.496 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 4.25749 |
| size.wn | 0.3 |
| size.wp | 0.87 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.9 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc2_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc2_inv_1_energy_vs_freq.png](../../reports/figures/mcs_pc2_inv_1_energy_vs_freq.png)
![mcs_pc2_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_pc2_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc2_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 70.1 | 308.4 | 6.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 60.1 | 300.8 | 7.4 |
| 1 ns | mos_tt_1.08V_25C | yes | 85.3 | 320.2 | 5.0 |
| 1 ns | mos_ss_1.08V_125C | yes | 104.8 | 341.0 | 4.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 87.7 | 327.1 | 6.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 131.3 | 363.5 | 4.0 |
| 100 ns | mos_tt_1.2V_25C | yes | 70.3 | 25058.1 | 6.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 60.5 | 25050.0 | 7.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 84.3 | 25070.0 | 5.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 106.3 | 25090.4 | 5.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 87.2 | 25076.0 | 6.0 |
| 100 ns | mos_ss_0.972V_125C | yes | 131.3 | 25113.6 | 4.0 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 224.1 | 257.1 |
| typ | CLK -> Y fall | 193.7 | 187.6 |
| slow | CLK -> Y rise | 333.6 | 399.3 |
| slow | CLK -> Y fall | 301.3 | 319.0 |
| fast | CLK -> Y rise | 151.4 | 163.7 |
| fast | CLK -> Y fall | 138.8 | 125.8 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.21, CLK 1.49 | 28.8 (19.3, 38.2) | -2.60 |
| slow | A 2.10, CLK 1.45 | 117.6 (46.7, 188.5) | -2.07 |
| fast | A 2.32, CLK 1.53 | 71.8 (38.3, 105.3) | -3.15 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
