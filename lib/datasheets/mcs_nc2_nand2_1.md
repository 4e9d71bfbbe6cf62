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
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 284.263 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 4.24271 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc2_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc2_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_nc2_nand2_1_energy_vs_freq.png)
![mcs_nc2_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc2_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 74.1 | 125.0 | 4.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 63.8 | 103.1 | 5.0 |
| 1 ns | mos_tt_1.08V_25C | yes | 89.5 | 160.5 | 3.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 108.0 | 208.9 | 3.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 92.8 | 166.7 | 4.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 120.4 | 279.1 | 2.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 74.0 | 109.9 | 4.0 |
| 100 ns | mos_tt_1.32V_25C | yes | 63.2 | 95.3 | 4.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 90.3 | 144.8 | 3.2 |
| 100 ns | mos_ss_1.08V_125C | yes | 111.2 | 196.6 | 3.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 94.1 | 152.6 | 3.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 143.2 | 265.2 | 2.6 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 302.4 | 362.8 |
| typ | CLK -> Y fall | 429.1 | 507.0 |
| slow | CLK -> Y rise | 467.1 | 582.2 |
| slow | CLK -> Y fall | 716.9 | 874.3 |
| fast | CLK -> Y rise | 201.3 | 232.1 |
| fast | CLK -> Y fall | 295.5 | 352.1 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.53, B 1.78, CLK 0.78 | 4.2 / 51.0 | 0.71 |
| slow | A 1.48, B 1.71, CLK 0.77 | 1.3 / 215.9 | 0.59 |
| fast | A 1.59, B 1.87, CLK 0.80 | 12.9 / 114.5 | 0.85 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
