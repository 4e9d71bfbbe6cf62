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
None yet (the stick file carries no loop record).

## Sign-off (`python -m mcs.verify mcs_clkbuf_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 100.8 | 117.2 | 10.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 85.7 | 98.3 | 13.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 124.7 | 146.1 | 8.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 158.0 | 178.0 | 8.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 130.8 | 145.9 | 10.5 |
| 1 ns | mos_ss_0.972V_125C | yes | 202.1 | 228.7 | 7.0 |
| 100 ns | mos_tt_1.2V_25C | yes | 102.6 | 117.4 | 10.8 |
| 100 ns | mos_tt_1.32V_25C | yes | 87.3 | 99.5 | 13.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 126.4 | 147.3 | 8.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 163.8 | 180.6 | 8.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 132.1 | 147.3 | 10.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 204.3 | 228.8 | 7.0 |

## Liberty numbers at slew 0.174 ns, load 39 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the input change.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | A -> X rise | 214.6 | 105.4 |
| typ | A -> X fall | 224.7 | 88.9 |
| slow | A -> X rise | 304.1 | 167.0 |
| slow | A -> X fall | 315.0 | 142.6 |
| fast | A -> X rise | 155.3 | 92.6 |
| fast | A -> X fall | 160.6 | 99.8 |

| corner | pin caps fF | leakage pW (inputs low / high) | internal energy fJ/cycle |
|---|---|---|---|
| typ | A 2.56 | 176.3 / 112.6 | 8.15 |
| slow | A 2.47 | 939.0 / 457.1 | 6.46 |
| fast | A 2.66 | 334.0 / 197.1 | 9.72 |
