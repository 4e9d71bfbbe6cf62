# mcs_pc2_nand2_1

TSPC PC2 stage, nand2 (hand-built pipelines only).

![layout](mcs_pc2_nand2_1.png)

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
| delay_ps | 237.938 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 3.67867 |
| size.wn | 0.6 |
| size.wp | 0.62 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.975 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_pc2_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_pc2_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_pc2_nand2_1_energy_vs_freq.png)
![mcs_pc2_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_pc2_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_pc2_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 80.8 | 61.8 | 4.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 69.1 | 52.6 | 5.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 98.4 | 76.0 | 3.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 121.5 | 93.8 | 3.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 101.4 | 78.0 | 4.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 152.6 | 119.1 | 2.8 |
| 100 ns | mos_tt_1.2V_25C | yes | 80.8 | 62.3 | 4.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 69.3 | 52.1 | 5.4 |
| 100 ns | mos_tt_1.08V_25C | yes | 99.2 | 75.6 | 3.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 122.4 | 95.5 | 3.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 102.6 | 77.8 | 4.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 154.2 | 120.3 | 2.8 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 300.6 | 366.7 |
| typ | CLK -> Y fall | 183.8 | 187.9 |
| slow | CLK -> Y rise | 455.5 | 575.2 |
| slow | CLK -> Y fall | 283.9 | 301.9 |
| fast | CLK -> Y rise | 198.4 | 233.4 |
| fast | CLK -> Y fall | 136.0 | 127.2 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.14, B 2.64, CLK 1.21 | 10.8 / 74.6 | -2.27 |
| slow | A 2.07, B 2.52, CLK 1.16 | 3.2 / 411.8 | -1.80 |
| fast | A 2.23, B 2.77, CLK 1.24 | 34.5 / 206.9 | -2.77 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
