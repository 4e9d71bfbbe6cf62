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
| CLK | I | 0.0036155 |
| D | I | 0.0016471 |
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
| delay_ps | 640.782 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 23.2494 |
| size.wn1 | 0.3 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wnk | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.3 |
| size.wp2 | 0.48 |
| size.wp3 | 0.48 |
| size.wpk | 0.3 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspck_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspck_1_energy_vs_freq.png](../../reports/figures/mcs_dfftspck_1_energy_vs_freq.png)
![mcs_dfftspck_1_vdd_vs_freq.png](../../reports/figures/mcs_dfftspck_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 171.7 / 252.6 | 356.7 / 386.6 | 474.1 / 473.6 | 666.0 / 616.3 | 985.2 / 854.2 | 1515.8 / 1250.1 | 2399.0 / 1909.4 |
| slow | 291.3 / 410.3 | 585.1 / 637.2 | 771.5 / 785.5 | 1076.6 / 1029.1 | 1584.2 / 1435.3 | 2426.2 / 2111.1 | 3827.2 / 3236.8 |
| fast | 117.6 / 174.6 | 243.0 / 262.7 | 320.6 / 319.7 | 446.6 / 413.2 | 655.2 / 569.2 | 1001.5 / 828.7 | 1577.7 / 1260.9 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 9.4 / 109.0 | 125.9 / -58.3 | 161.0 / 96.3 | 10.95 / 14.82 | 849.3 |
| slow | 26.3 / 176.7 | 210.5 / -86.5 | 275.8 / 150.3 | 9.11 / 12.12 | 1607.2 |
| fast | 5.6 / 69.5 | 88.3 / -39.5 | 114.8 / 63.9 | 13.97 / 18.53 | 95.5 |

## Sign-off (`python -m mcs.verify mcs_dfftspck_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 216.4 | 287.0 | 22.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 177.9 | 239.8 | 27.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 280.2 | 361.3 | 18.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 359.0 | 461.2 | 17.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 283.9 | 376.3 | 22.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 487.2 | 594.4 | 14.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 212.4 | 299.3 | 22.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 174.5 | 256.5 | 27.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 269.9 | 397.8 | 18.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 354.0 | 500.2 | 18.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 276.2 | 412.9 | 22.4 |
| 100 ns | mos_ss_0.972V_125C | yes | 484.5 | 643.7 | 15.1 |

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
| CLK->Q rise (0.0186 ns, 1 fF) | 171.7 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 252.6 | 143.8 | ps |
| setup rise (0.0186 ns) | 9.4 | 120.3 | ps |
| setup fall (0.0186 ns) | 109.0 | 116.5 | ps |
| hold rise (0.0186 ns) | 125.9 | -48.9 | ps |
| hold fall (0.0186 ns) | -58.3 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 22.75 | 42.85 | fJ |
| leakage (mean over states) | 849.3 | 292.0 | pW |
