# mcs_dfrtspc_2

D flop with active-low reset, drive 2.

![layout](mcs_dfrtspc_2.png)

Area 23.587 um2 (6.24 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| D | I |
| RESET_B | I |
| Q | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 23.5872 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 611.212 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 14.8327 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
| size.wn3 | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.3 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpo | 0.3 |
| size.wpr | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.025 |

## Sign-off (`python -m mcs.verify mcs_dfrtspc_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 181.5 | 215.1 | 16.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 148.7 | 178.0 | 19.9 |
| 1 ns | mos_tt_1.08V_25C | yes | 234.1 | 273.0 | 13.1 |
| 1 ns | mos_ss_1.08V_125C | yes | 299.5 | 348.2 | 13.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 237.9 | 281.5 | 15.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 398.6 | 453.1 | 10.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 174.1 | 220.4 | 16.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 141.0 | 183.7 | 19.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 226.2 | 283.6 | 13.1 |
| 100 ns | mos_ss_1.08V_125C | yes | 298.8 | 386.6 | 13.1 |
| 100 ns | mos_ss_1.188V_125C | yes | 228.2 | 292.2 | 15.8 |
| 100 ns | mos_ss_0.972V_125C | yes | 403.9 | 473.7 | 10.4 |
