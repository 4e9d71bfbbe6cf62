# mcs_clkbuf_1

Clock buffer, drive 1.

![layout](mcs_clkbuf_1.png)

Area 10.886 um2 (2.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| A | I |
| X | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 10.8864 |
| bench | seq10-phases load=20fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 328.209 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 16.771 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
| size.wp1 | 0.3 |
| size.wp2 | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.125 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_clkbuf_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_clkbuf_1_energy_vs_freq.png](../../reports/figures/mcs_clkbuf_1_energy_vs_freq.png)
![mcs_clkbuf_1_vdd_vs_freq.png](../../reports/figures/mcs_clkbuf_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_clkbuf_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 102.3 | 127.5 | 8.2 |
| 1 ns | mos_tt_1.32V_25C | yes | 86.9 | 106.2 | 9.9 |
| 1 ns | mos_tt_1.08V_25C | yes | 126.6 | 160.7 | 6.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 162.0 | 201.8 | 6.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 133.6 | 163.5 | 8.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 208.1 | 263.1 | 5.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 106.3 | 127.7 | 8.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 89.2 | 106.8 | 9.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 128.4 | 165.8 | 6.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 172.5 | 203.7 | 6.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 137.0 | 169.0 | 7.9 |
| 100 ns | mos_ss_0.972V_125C | yes | 212.5 | 268.1 | 5.3 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the input change.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | A -> X rise | 196.3 | 127.8 |
| typ | A -> X fall | 201.1 | 84.9 |
| slow | A -> X rise | 297.2 | 205.4 |
| slow | A -> X fall | 304.9 | 141.0 |
| fast | A -> X rise | 136.8 | 80.7 |
| fast | A -> X fall | 139.9 | 56.1 |

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.11 | 65.4 (53.4, 77.4) | 4.88 |
| slow | A 2.05 | 291.7 (222.8, 360.7) | 3.96 |
| fast | A 2.18 | 117.8 (90.7, 144.8) | 5.97 |
