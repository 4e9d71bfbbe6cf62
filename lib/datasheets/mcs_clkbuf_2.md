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
| bench | seq10 load=35fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 343.623 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 30.4721 |
| size.wn1 | 0.53 |
| size.wn2 | 0.53 |
| size.wp1 | 0.7 |
| size.wp2 | 0.7 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_clkbuf_2.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_clkbuf_2_energy_vs_freq.png](../../reports/figures/mcs_clkbuf_2_energy_vs_freq.png)
![mcs_clkbuf_2_vdd_vs_freq.png](../../reports/figures/mcs_clkbuf_2_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_clkbuf_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 99.6 | 122.6 | 15.6 |
| 1 ns | mos_tt_1.32V_25C | yes | 84.7 | 103.0 | 19.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 123.2 | 152.6 | 12.5 |
| 1 ns | mos_ss_1.08V_125C | yes | 154.9 | 185.1 | 12.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 128.5 | 151.9 | 15.1 |
| 1 ns | mos_ss_0.972V_125C | yes | 197.6 | 237.3 | 9.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 101.0 | 122.3 | 15.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 85.6 | 103.3 | 19.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 124.7 | 155.2 | 12.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 159.5 | 186.2 | 12.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 129.3 | 154.5 | 15.1 |
| 100 ns | mos_ss_0.972V_125C | yes | 198.9 | 235.4 | 10.0 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the input change.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | A -> X rise | 150.3 | 57.5 |
| typ | A -> X fall | 172.1 | 60.0 |
| slow | A -> X rise | 219.4 | 89.2 |
| slow | A -> X fall | 248.8 | 104.8 |
| fast | A -> X rise | 111.5 | 39.8 |
| fast | A -> X fall | 123.6 | 41.8 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 3.30 | 192.0 / 84.7 | 12.66 |
| slow | A 3.17 | 1469.2 / 305.6 | 9.80 |
| fast | A 3.44 | 133.3 / 200.8 | 17.17 |
