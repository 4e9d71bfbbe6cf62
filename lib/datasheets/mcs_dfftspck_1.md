# mcs_dfftspck_1

D flop with keepers on Y and QB.

![layout](mcs_dfftspck_1.png)

Area 21.773 um2 (5.76 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| D | I |
| Q | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 21.7728 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 580.014 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 24.8134 |
| size.wn1 | 0.3 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wnk | 0.3 |
| size.wno | 0.34 |
| size.wp1 | 0.48 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpk | 0.3 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.1 |

## Sign-off (`python -m mcs.verify mcs_dfftspck_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 219.4 | 277.2 | 23.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 179.7 | 231.8 | 28.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 285.9 | 348.3 | 18.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 364.8 | 443.9 | 18.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 288.7 | 362.8 | 22.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 497.3 | 573.7 | 14.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 215.2 | 288.5 | 23.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 176.3 | 248.4 | 28.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 275.1 | 374.5 | 18.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 360.8 | 481.7 | 18.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 280.6 | 389.6 | 22.7 |
| 100 ns | mos_ss_0.972V_125C | yes | 492.7 | 610.8 | 15.3 |

## Lowest clock at 125 C (reports/low_clock.md)

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspck_1 | extracted | mos_ff_1.32V_125C | 100 Hz or lower | passes at 0.01 s |
| mcs_dfftspck_1 | extracted | mos_ss_1.08V_125C | 100 Hz or lower | passes at 0.01 s |
