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
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 285.667 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 3.77761 |
| size.wn | 0.42 |
| size.wp | 0.8 |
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

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 70.4 | 48.8 | 5.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 60.6 | 42.7 | 6.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 85.2 | 58.1 | 4.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 104.6 | 73.2 | 4.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 87.8 | 62.6 | 5.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 130.7 | 90.2 | 3.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 70.2 | 47.9 | 5.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 60.6 | 42.0 | 6.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 84.1 | 57.6 | 4.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 105.5 | 72.6 | 4.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 86.9 | 62.4 | 5.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 130.3 | 90.0 | 3.5 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 240.6 | 291.2 |
| typ | CLK -> Y fall | 147.7 | 138.2 |
| slow | CLK -> Y rise | 363.3 | 452.6 |
| slow | CLK -> Y fall | 227.3 | 260.8 |
| fast | CLK -> Y rise | 161.2 | 189.5 |
| fast | CLK -> Y fall | 109.9 | 111.9 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.36, CLK 1.41 | 7.3 / 32.0 | -2.59 |
| slow | A 2.25, CLK 1.37 | 2.1 / 301.8 | -2.07 |
| fast | A 2.51, CLK 1.45 | 23.2 / 66.0 | -3.15 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
