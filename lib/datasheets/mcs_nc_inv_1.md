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
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 288.222 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 6.78852 |
| size.wn | 0.6 |
| size.wp | 0.6 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.875 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_nc_inv_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_nc_inv_1_energy_vs_freq.png](../../reports/figures/mcs_nc_inv_1_energy_vs_freq.png)
![mcs_nc_inv_1_vdd_vs_freq.png](../../reports/figures/mcs_nc_inv_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_nc_inv_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 57.3 | 56.7 | 10.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 49.9 | 48.1 | 12.6 |
| 1 ns | mos_tt_1.08V_25C | yes | 68.4 | 69.9 | 8.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 83.2 | 86.5 | 8.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 70.6 | 71.8 | 10.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 102.6 | 109.8 | 6.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 56.7 | 56.8 | 10.4 |
| 100 ns | mos_tt_1.32V_25C | yes | 49.1 | 47.7 | 12.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 68.0 | 69.7 | 8.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 82.1 | 81.8 | 8.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 70.3 | 71.7 | 10.1 |
| 100 ns | mos_ss_0.972V_125C | yes | 103.5 | 105.9 | 6.6 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Y rise | 179.3 | 196.8 |
| typ | CLK -> Y fall | 177.8 | 187.5 |
| slow | CLK -> Y rise | 260.7 | 310.3 |
| slow | CLK -> Y fall | 271.2 | 303.0 |
| fast | CLK -> Y rise | 126.4 | 134.3 |
| fast | CLK -> Y fall | 131.0 | 130.9 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 1.23, CLK 2.64 | 5.2 / 70.2 | 2.55 |
| slow | A 1.23, CLK 2.52 | 2378.4 / 255.9 | 2.06 |
| fast | A 1.22, CLK 2.77 | 16.6 / 206.2 | 3.33 |

## Lowest working clock at 125 C (not checked by STA)

- mos_ss_1.08V_125C: holds at a 100 us period (longest tried)
- mos_ff_1.32V_125C: holds at a 100 us period (longest tried)
