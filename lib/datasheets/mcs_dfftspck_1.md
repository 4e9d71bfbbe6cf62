# mcs_dfftspck_1
Q <= D on the rising edge of CLK (true single-phase clock, keepers on the dynamic nodes).
![layout](mcs_dfftspck_1.png)
Area 21.773 um2 (5.76 um wide, 3.78 um CoreSite rows).
## Function
| CLK | D | Q next |
|---|---|---|
| rising | 0 | 0 |
| rising | 1 | 1 |
| 0, 1, falling | x | Q |

CLK slew limit: 1.263 ns (20-80 %), the Liberty max_transition of CLK at every corner. A slower clock ramp leaves both TSPC stages conducting at once; at mos_ff 1.32 V -40 C CLK->Q turns negative (Q moves before CLK reaches 50 %) above about 1.6 ns ([reports/clock_slew_limit.md](../../reports/clock_slew_limit.md)).
## Pins
| pin | direction | capacitance (typ) pF |
|---|---|---|
| CLK | I | 0.0036416 |
| D | I | 0.0018937 |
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

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspck_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspck_1_energy_vs_freq.png](../../reports/figures/mcs_dfftspck_1_energy_vs_freq.png)
![mcs_dfftspck_1_vdd_vs_freq.png](../../reports/figures/mcs_dfftspck_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 175.0 / 244.5 | 361.9 / 365.2 | 479.7 / 442.9 | 669.9 / 570.4 | 991.8 / 782.9 | 1522.4 / 1136.3 | 2405.6 / 1724.9 |
| slow | 296.0 / 394.7 | 592.5 / 598.3 | 779.1 / 730.4 | 1084.4 / 947.4 | 1592.1 / 1309.1 | 2434.1 / 1910.6 | 3835.1 / 2912.4 |
| fast | 119.2 / 169.7 | 245.4 / 249.1 | 323.1 / 300.1 | 449.2 / 383.9 | 657.9 / 523.4 | 1004.2 / 755.5 | 1580.4 / 1142.1 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 13.2 / 80.8 | 120.3 / -45.1 | 165.6 / 110.1 | 11.29 / 14.67 | 850.0 |
| slow | 33.8 / 124.0 | 203.0 / -63.9 | 275.8 / 169.6 | 9.26 / 11.98 | 1568.7 |
| fast | 7.5 / 52.6 | 86.5 / -31.9 | 100.9 / 71.8 | 14.26 / 18.34 | 98.3 |

## Sign-off (`python -m mcs.verify mcs_dfftspck_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 220.1 | 277.2 | 23.2 |
| 1 ns | mos_tt_1.32V_25C | yes | 179.7 | 231.8 | 28.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 285.9 | 348.3 | 18.7 |
| 1 ns | mos_ss_1.08V_125C | yes | 364.8 | 443.9 | 18.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 288.7 | 362.8 | 22.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 497.3 | 573.7 | 14.6 |
| 100 ns | mos_tt_1.2V_25C | yes | 215.4 | 288.5 | 23.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 176.3 | 248.4 | 28.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 275.1 | 374.5 | 18.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 360.8 | 481.7 | 18.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 280.6 | 389.6 | 22.7 |
| 100 ns | mos_ss_0.972V_125C | yes | 492.7 | 610.8 | 15.3 |

## Lowest clock at 125 C
Dynamic nodes must be refreshed: below this clock the 10-bit sequence bench fails on the extracted netlist (mcs.holdtime.lowest_clock: bisection of the period, 8 steps on a log scale between 1 ns and 100 us, the cell's sign-off bench (10-bit sequence, 5 fF)). STA does not check it.

| condition | lowest clock MHz |
|---|---|
| mos_ss_1.08V_125C | none found (holds at a 100 us period, the longest tried) |
| mos_ff_1.32V_125C | none found (holds at a 100 us period, the longest tried) |

From reports/low_clock.md (`python -m mcs.holdtime`: the same bisection to 10 ms):

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspck_1 | extracted | mos_ff_1.32V_125C | 100 Hz or lower | passes at 0.01 s |
| mcs_dfftspck_1 | extracted | mos_ss_1.08V_125C | 100 Hz or lower | passes at 0.01 s |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfftspck_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 21.773 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 175.0 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 244.5 | 143.8 | ps |
| setup rise (0.0186 ns) | 13.2 | 120.3 | ps |
| setup fall (0.0186 ns) | 80.8 | 116.5 | ps |
| hold rise (0.0186 ns) | 120.3 | -48.9 | ps |
| hold fall (0.0186 ns) | -45.1 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 23.17 | 42.85 | fJ |
| leakage (mean over states) | 850.0 | 292.0 | pW |
