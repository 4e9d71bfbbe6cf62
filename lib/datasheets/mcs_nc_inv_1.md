# mcs_nc_inv_1

TSPC NC stage, inv (hand-built pipelines only).

![layout](mcs_nc_inv_1.png)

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
| delay_ps | 259.63 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 7.10089 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc_inv_1_energy_vs_freq.png](../../reports/figures/mcs_nc_inv_1_energy_vs_freq.png)
![mcs_nc_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_nc_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 87.0 | 86.0 | 8.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 74.5 | 72.3 | 10.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 105.9 | 107.5 | 6.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 132.8 | 138.7 | 6.7 |
| 1 ns | mos_ss_1.188V_125C | yes | 110.7 | 113.5 | 8.1 |
| 1 ns | mos_ss_0.972V_125C | yes | 165.8 | 179.6 | 5.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 86.0 | 86.6 | 8.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 73.8 | 73.1 | 10.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 105.5 | 109.6 | 6.8 |
| 100 ns | mos_ss_1.08V_125C | yes | 132.0 | 139.9 | 6.8 |
| 100 ns | mos_ss_1.188V_125C | yes | 110.4 | 115.6 | 8.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 168.2 | 186.0 | 5.5 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 302.2 | 352.4 |
| typ | CLK -> Y fall | 302.3 | 337.9 |
| slow | CLK -> Y rise | 464.0 | 563.1 |
| slow | CLK -> Y fall | 496.1 | 577.1 |
| fast | CLK -> Y rise | 201.0 | 221.3 |
| fast | CLK -> Y fall | 208.6 | 229.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 0.95, CLK 1.65 | 17.8 (7.0, 28.6) | 1.50 |
| slow | A 0.95, CLK 1.59 | 60.2 (12.0, 108.5) | 1.23 |
| fast | A 0.95, CLK 1.72 | 43.7 (15.8, 71.5) | 1.88 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
| mos_ff_1.32V_125C | none found: holds at a 0.01 s period (the longest tried) | 0.01 s | - | - |
