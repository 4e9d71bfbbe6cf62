# mcs_dfrtspc_2
Q <= D on the rising edge of CLK, Q = 0 while RESET_B is low, drive 2 (true single-phase clock, dynamic).
![layout](mcs_dfrtspc_2.png)
Area 23.587 um2 (6.24 um wide, 3.78 um CoreSite rows).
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
| CLK | I | 0.0031034 |
| D | I | 0.0017472 |
| RESET_B | I | 0.0036421 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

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
| size.lp1 | 0.13 |
| size.lp3 | 0.13 |
| size.lpr | 0.13 |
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

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfrtspc_2.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfrtspc_2_energy_vs_freq.png](../../reports/figures/mcs_dfrtspc_2_energy_vs_freq.png)
![mcs_dfrtspc_2_vdd_vs_freq.png](../../reports/figures/mcs_dfrtspc_2_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 144.6 / 189.0 | 279.2 / 269.6 | 359.0 / 313.9 | 489.0 / 385.6 | 705.6 / 504.8 | 1065.8 / 702.9 | 1665.6 / 1032.6 |
| slow | 240.7 / 310.6 | 459.3 / 443.9 | 588.6 / 519.1 | 799.1 / 641.4 | 1149.9 / 844.8 | 1733.2 / 1183.0 | 2704.5 / 1746.0 |
| fast | 96.4 / 124.5 | 182.8 / 176.9 | 232.7 / 206.1 | 313.4 / 253.0 | 447.6 / 331.1 | 670.8 / 460.9 | 1042.5 / 677.0 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 11.3 / 114.6 | 58.3 / -69.5 | 128.6 / 87.0 | 2.96 / 6.55 | 325.2 |
| slow | 26.3 / 184.2 | 101.5 / -112.8 | 217.9 / 131.0 | 2.36 / 5.25 | 1887.3 |
| fast | 5.6 / 71.4 | 37.6 / -43.2 | 87.0 / 54.7 | 3.73 / 8.03 | 548.3 |

RESET_B arcs at RESET_B and CLK slew 0.0186 ns, ps: clear (RESET_B falling -> Q falling, 1 fF), recovery and removal (release against the rising CLK), minimum low pulse:

| corner | clear | recovery | removal | min low pulse |
|---|---|---|---|---|
| typ | 92.6 | 11.3 | 15.0 | 77.8 |
| slow | 147.9 | 18.8 | 26.3 | 121.4 |
| fast | 60.4 | 7.5 | 11.3 | 54.7 |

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

## Lowest clock at 125 C
Dynamic nodes must be refreshed: below this clock the 10-bit sequence bench fails on the extracted netlist (mcs.holdtime.lowest_clock: bisection of the period, 8 steps on a log scale between 1 ns and 100 us, the cell's sign-off bench (10-bit sequence, 5 fF)). STA does not check it.

| condition | lowest clock MHz |
|---|---|
| mos_ss_1.08V_125C | 0.0294 |
| mos_ff_1.32V_125C | 1.35 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfrtspc_2 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 23.587 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 144.6 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 189.0 | 143.8 | ps |
| setup rise (0.0186 ns) | 11.3 | 120.3 | ps |
| setup fall (0.0186 ns) | 114.6 | 116.5 | ps |
| hold rise (0.0186 ns) | 58.3 | -48.9 | ps |
| hold fall (0.0186 ns) | -69.5 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 16.34 | 42.85 | fJ |
| leakage (mean over states) | 325.2 | 292.0 | pW |
