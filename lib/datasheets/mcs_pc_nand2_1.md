# mcs_pc_nand2_1

TSPC PC stage, nand2 (hand-built pipelines only).

![layout](mcs_pc_nand2_1.png)

Area 10.886 um2 (2.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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
| area_um2 | 10.8864 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 202.62 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 11.6979 |
| size.wn | 0.42 |
| size.wp | 0.8 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.95 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_pc_nand2_1_energy_vs_freq.png)
![mcs_pc_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 66.3 | 55.7 | 14.9 |
| 1 ns | mos_tt_1.32V_25C | yes | 56.8 | 48.6 | 18.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 80.2 | 66.8 | 11.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 97.8 | 85.2 | 11.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 82.3 | 72.6 | 14.4 |
| 1 ns | mos_ss_0.972V_125C | yes | 121.5 | 105.2 | 9.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 66.6 | 54.9 | 15.1 |
| 100 ns | mos_tt_1.32V_25C | yes | 57.9 | 47.7 | 18.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 82.5 | 65.9 | 12.1 |
| 100 ns | mos_ss_1.08V_125C | yes | 99.7 | 84.5 | 12.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 85.1 | 71.7 | 14.7 |
| 100 ns | mos_ss_0.972V_125C | yes | 125.8 | 105.2 | 9.7 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 258.2 | 295.5 |
| typ | CLK -> Y fall | 159.2 | 159.1 |
| slow | CLK -> Y rise | 388.8 | 456.2 |
| slow | CLK -> Y fall | 246.6 | 280.5 |
| fast | CLK -> Y rise | 168.2 | 184.4 |
| fast | CLK -> Y fall | 118.4 | 121.2 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.84, B 1.65, CLK 4.28 | 14.6 / 13.0 | 4.27 |
| slow | A 1.77, B 1.58, CLK 4.07 | 4.3 / 174.5 | 3.60 |
| fast | A 1.92, B 1.74, CLK 4.51 | 46.5 / 58.2 | 5.45 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: 0.124 MHz
- mos_ff_1.32V_125C: 4.14 MHz
