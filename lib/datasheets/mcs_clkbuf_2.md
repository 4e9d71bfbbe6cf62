# mcs_clkbuf_2

Clock buffer, drive 2.

![layout](mcs_clkbuf_2.png)

Area 14.515 um2 (3.84 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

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
| area_um2 | 14.5152 |
| bench | seq10-phases load=35fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 328.434 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 27.9738 |
| size.wn1 | 0.53 |
| size.wn2 | 0.3 |
| size.wp1 | 1.01 |
| size.wp2 | 0.7 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.05 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_clkbuf_2.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_clkbuf_2_energy_vs_freq.png](../../reports/figures/mcs_clkbuf_2_energy_vs_freq.png)
![mcs_clkbuf_2_vdd_vs_freq.png](../../reports/figures/mcs_clkbuf_2_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_clkbuf_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 89.4 | 97.7 | 14.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 75.9 | 82.9 | 17.9 |
| 1 ns | mos_tt_1.08V_25C | yes | 110.6 | 120.4 | 11.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 139.0 | 148.2 | 11.7 |
| 1 ns | mos_ss_1.188V_125C | yes | 115.2 | 122.8 | 14.2 |
| 1 ns | mos_ss_0.972V_125C | yes | 177.4 | 188.3 | 9.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 92.0 | 99.6 | 14.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 76.1 | 83.7 | 17.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 111.3 | 120.7 | 11.8 |
| 100 ns | mos_ss_1.08V_125C | yes | 140.1 | 153.4 | 11.8 |
| 100 ns | mos_ss_1.188V_125C | yes | 116.5 | 123.8 | 14.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 181.6 | 190.0 | 9.5 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the input change.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | A -> X rise | 141.1 | 48.6 |
| typ | A -> X fall | 153.2 | 57.8 |
| slow | A -> X rise | 203.6 | 76.0 |
| slow | A -> X fall | 222.4 | 95.1 |
| fast | A -> X rise | 105.3 | 33.0 |
| fast | A -> X fall | 110.0 | 38.6 |

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 3.84 | 206.1 (159.8, 252.4) | 10.68 |
| slow | A 3.68 | 1096.4 (632.6, 1560.1) | 8.65 |
| fast | A 4.01 | 326.4 (321.1, 331.6) | 13.21 |
