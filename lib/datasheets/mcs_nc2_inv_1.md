# mcs_nc2_inv_1

TSPC NC2 stage, inv (hand-built pipelines only).

![layout](mcs_nc2_inv_1.png)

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
| delay_ps | 280.343 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 4.29539 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.975 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc2_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc2_inv_1_energy_vs_freq.png](../../reports/figures/mcs_nc2_inv_1_energy_vs_freq.png)
![mcs_nc2_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_nc2_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc2_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 86.3 | 79.6 | 5.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 73.8 | 67.1 | 6.4 |
| 1 ns | mos_tt_1.08V_25C | yes | 105.2 | 99.5 | 4.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 131.9 | 128.4 | 4.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 109.7 | 104.8 | 5.2 |
| 1 ns | mos_ss_0.972V_125C | yes | 166.3 | 167.4 | 3.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 85.0 | 75.7 | 5.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 73.5 | 66.0 | 6.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 106.1 | 90.2 | 4.2 |
| 100 ns | mos_ss_1.08V_125C | yes | 131.8 | 117.5 | 4.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 110.9 | 95.6 | 5.1 |
| 100 ns | mos_ss_0.972V_125C | yes | 169.2 | 158.0 | 3.4 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 297.2 | 354.6 |
| typ | CLK -> Y fall | 294.2 | 345.3 |
| slow | CLK -> Y rise | 459.0 | 570.9 |
| slow | CLK -> Y fall | 478.7 | 592.4 |
| fast | CLK -> Y rise | 197.5 | 226.3 |
| fast | CLK -> Y fall | 205.0 | 236.0 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.81, CLK 1.00 | 2.1 / 28.6 | 0.83 |
| slow | A 1.73, CLK 0.98 | 0.6 / 108.5 | 0.68 |
| fast | A 1.90, CLK 1.01 | 6.4 / 71.5 | 1.01 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
