# mcs_nc_nand2_1

TSPC NC stage, nand2 (hand-built pipelines only).

![layout](mcs_nc_nand2_1.png)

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
| delay_ps | 273.094 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 6.85119 |
| size.wn | 0.3 |
| size.wp | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc_nand2_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc_nand2_1_energy_vs_freq.png](../../reports/figures/mcs_nc_nand2_1_energy_vs_freq.png)
![mcs_nc_nand2_1_vdd_vs_freq.png](../../reports/figures/mcs_nc_nand2_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc_nand2_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 91.2 | 124.7 | 6.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 78.2 | 103.3 | 8.0 |
| 1 ns | mos_tt_1.08V_25C | yes | 110.5 | 158.8 | 5.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 133.7 | 204.9 | 5.1 |
| 1 ns | mos_ss_1.188V_125C | yes | 115.0 | 165.2 | 6.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 144.9 | 269.8 | 3.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 91.1 | 119.2 | 6.5 |
| 100 ns | mos_tt_1.32V_25C | yes | 77.6 | 99.4 | 7.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 111.6 | 154.8 | 5.2 |
| 100 ns | mos_ss_1.08V_125C | yes | 138.6 | 204.2 | 5.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 116.7 | 163.5 | 6.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 178.6 | 271.7 | 4.2 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 304.1 | 368.6 |
| typ | CLK -> Y fall | 430.3 | 498.3 |
| slow | CLK -> Y rise | 469.9 | 588.8 |
| slow | CLK -> Y fall | 717.8 | 859.3 |
| fast | CLK -> Y rise | 202.0 | 232.7 |
| fast | CLK -> Y fall | 298.7 | 346.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 0.74, B 0.97, CLK 1.61 | 2.1 / 34.9 | 1.25 |
| slow | A 0.74, B 0.95, CLK 1.55 | 0.6 / 109.6 | 1.01 |
| fast | A 0.74, B 0.99, CLK 1.68 | 6.4 / 100.0 | 1.58 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
