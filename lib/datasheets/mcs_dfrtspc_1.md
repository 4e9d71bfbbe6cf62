# mcs_dfrtspc_1
Q <= D on the rising edge of CLK, Q = 0 while RESET_B is low (true single-phase clock, dynamic).
![layout](mcs_dfrtspc_1.png)
Area 21.773 um2 (5.76 um wide, 3.78 um CoreSite rows).
## Function
| RESET_B | CLK | D | Q next |
|---|---|---|---|
| 0 | x | x | 0 |
| 1 | rising | 0 | 0 |
| 1 | rising | 1 | 1 |
| 1 | 0, 1, falling | x | Q |

CLK slew limit: 1.263 ns (20-80 %), the Liberty max_transition of CLK at every corner. A slower clock ramp leaves both TSPC stages conducting at once; at mos_ff 1.32 V -40 C CLK->Q turns negative (Q moves before CLK reaches 50 %) above about 1.6 ns ([reports/clock_slew_limit.md](../../reports/clock_slew_limit.md)).
## Pins
| pin | direction | capacitance (typ) pF |
|---|---|---|
| CLK | I | 0.0031206 |
| D | I | 0.0017473 |
| RESET_B | I | 0.0036587 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 21.7728 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 652.62 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 12.9628 |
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
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfrtspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfrtspc_1_energy_vs_freq.png](../../reports/figures/mcs_dfrtspc_1_energy_vs_freq.png)
![mcs_dfrtspc_1_vdd_vs_freq.png](../../reports/figures/mcs_dfrtspc_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 124.4 / 174.9 | 360.3 / 308.7 | 516.8 / 394.8 | 775.0 / 536.9 | 1207.0 / 774.4 | 1926.6 / 1170.0 | 3125.7 / 1829.1 |
| slow | 205.0 / 288.0 | 587.1 / 513.6 | 840.5 / 660.7 | 1258.5 / 903.3 | 1958.0 / 1308.8 | 3123.2 / 1984.2 | 5065.1 / 3109.5 |
| fast | 82.4 / 115.2 | 230.6 / 203.3 | 327.6 / 259.7 | 487.6 / 352.8 | 755.1 / 508.5 | 1200.9 / 767.8 | 1943.8 / 1199.8 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 9.4 / 114.6 | 54.5 / -69.5 | 105.5 / 82.4 | 1.25 / 4.73 | 576.0 |
| slow | 22.6 / 184.2 | 97.7 / -112.8 | 169.6 / 131.0 | 1.02 / 3.84 | 1807.6 |
| fast | 3.8 / 71.4 | 35.7 / -43.2 | 73.2 / 54.7 | 1.44 / 5.66 | 536.5 |

RESET_B arcs at RESET_B and CLK slew 0.0186 ns, ps: clear (RESET_B falling -> Q falling, 1 fF), recovery and removal (release against the rising CLK), minimum low pulse:

| corner | clear | recovery | removal | min low pulse |
|---|---|---|---|---|
| typ | 78.9 | 9.4 | 15.0 | 54.7 |
| slow | 126.1 | 15.0 | 26.3 | 82.7 |
| fast | 51.9 | 5.6 | 11.3 | 40.8 |

## Sign-off (`python -m mcs.verify mcs_dfrtspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 178.2 | 209.4 | 15.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 147.0 | 174.2 | 18.4 |
| 1 ns | mos_tt_1.08V_25C | yes | 227.7 | 264.5 | 12.2 |
| 1 ns | mos_ss_1.08V_125C | yes | 292.3 | 340.1 | 12.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 233.9 | 276.2 | 14.6 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.2 | 442.8 | 9.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 174.2 | 222.5 | 15.0 |
| 100 ns | mos_tt_1.32V_25C | yes | 142.5 | 179.0 | 18.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 220.3 | 278.8 | 12.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 284.3 | 363.0 | 12.0 |
| 100 ns | mos_ss_1.188V_125C | yes | 223.9 | 290.0 | 14.6 |
| 100 ns | mos_ss_0.972V_125C | yes | 395.7 | 480.6 | 9.7 |

## Lowest clock at 125 C
Dynamic nodes must be refreshed: below this clock the 10-bit sequence bench fails on the extracted netlist (mcs.holdtime.lowest_clock: bisection of the period, 8 steps on a log scale between 1 ns and 100 us, the cell's sign-off bench (10-bit sequence, 5 fF)). STA does not check it.

| condition | lowest clock MHz |
|---|---|
| mos_ss_1.08V_125C | 0.0441 |
| mos_ff_1.32V_125C | 2.02 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfrtspc_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 21.773 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 124.4 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 174.9 | 143.8 | ps |
| setup rise (0.0186 ns) | 9.4 | 120.3 | ps |
| setup fall (0.0186 ns) | 114.6 | 116.5 | ps |
| hold rise (0.0186 ns) | 54.5 | -48.9 | ps |
| hold fall (0.0186 ns) | -69.5 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 15.11 | 42.85 | fJ |
| leakage (mean over states) | 576.0 | 292.0 | pW |
