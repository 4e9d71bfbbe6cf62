# mcs_dfftspc_2

D flop, drive 2.

![layout](mcs_dfftspc_2.png)

Area 19.958 um2 (5.28 um wide).  Views: LEF, CDL, Verilog; not yet in the Liberty files (not characterised).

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
| area_um2 | 19.9584 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 748.151 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 12.3848 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
| size.wn3 | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.3 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpo | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.95 |

## Sign-off (`python -m mcs.verify mcs_dfftspc_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 135.2 | 195.5 | 16.0 |
| 1 ns | mos_tt_1.32V_25C | yes | 113.2 | 162.9 | 19.5 |
| 1 ns | mos_tt_1.08V_25C | yes | 169.6 | 246.0 | 12.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 216.2 | 314.4 | 12.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 175.9 | 255.7 | 15.5 |
| 1 ns | mos_ss_0.972V_125C | yes | 281.0 | 408.3 | 10.2 |
| 100 ns | mos_tt_1.2V_25C | yes | 128.4 | 203.2 | 15.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 108.3 | 165.6 | 19.3 |
| 100 ns | mos_tt_1.08V_25C | yes | 165.9 | 252.4 | 12.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 210.9 | 323.3 | 12.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 171.7 | 263.3 | 15.3 |
| 100 ns | mos_ss_0.972V_125C | yes | 289.2 | 419.4 | 10.3 |
