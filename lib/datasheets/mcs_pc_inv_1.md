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
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 278.625 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 6.70354 |
| size.wn | 0.42 |
| size.wp | 0.8 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.925 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc_inv_1_energy_vs_freq.png](../../reports/figures/mcs_pc_inv_1_energy_vs_freq.png)
![mcs_pc_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_pc_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 79.1 | 48.9 | 9.0 |
| 1 ns | mos_tt_1.32V_25C | yes | 67.5 | 42.8 | 11.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 96.1 | 58.2 | 7.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 118.3 | 73.4 | 7.1 |
| 1 ns | mos_ss_1.188V_125C | yes | 99.1 | 62.8 | 8.7 |
| 1 ns | mos_ss_0.972V_125C | yes | 147.6 | 90.2 | 5.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 79.8 | 47.9 | 9.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 69.2 | 42.1 | 11.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 98.9 | 57.6 | 7.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 120.9 | 72.7 | 7.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 102.6 | 62.4 | 8.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 151.9 | 90.1 | 5.8 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 253.6 | 290.4 |
| typ | CLK -> Y fall | 149.3 | 146.2 |
| slow | CLK -> Y rise | 382.0 | 449.4 |
| slow | CLK -> Y fall | 229.4 | 268.2 |
| fast | CLK -> Y rise | 165.4 | 181.6 |
| fast | CLK -> Y fall | 109.9 | 118.9 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.70, CLK 2.53 | 7.3 / 12.0 | 2.19 |
| slow | A 1.63, CLK 2.40 | 2.1 / 88.2 | 1.78 |
| fast | A 1.80, CLK 2.66 | 23.2 / 55.7 | 2.82 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.0661 MHz
- mos_ff_1.32V_125C: 2.21 MHz
