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
| CLK | I | 0.0035451 |
| D | I | 0.0016512 |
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
| delay_ps | 696.042 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 23.2198 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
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
| typ | 172.5 / 266.4 | 358.0 / 400.4 | 475.7 / 487.5 | 668.0 / 630.2 | 987.6 / 868.2 | 1518.1 / 1264.0 | 2401.3 / 1923.4 |
| slow | 291.2 / 435.3 | 585.1 / 662.7 | 771.4 / 811.1 | 1076.5 / 1054.8 | 1584.2 / 1460.9 | 2426.2 / 2136.8 | 3827.1 / 3262.4 |
| fast | 117.6 / 184.4 | 242.9 / 272.4 | 320.5 / 329.5 | 446.5 / 423.0 | 655.1 / 578.9 | 1001.4 / 838.5 | 1577.6 / 1270.7 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 7.5 / 109.0 | 141.0 / -56.4 | 165.6 / 96.3 | 11.09 / 15.06 | 846.4 |
| slow | 22.6 / 176.7 | 236.8 / -86.5 | 275.8 / 150.3 | 9.11 / 12.35 | 1125.4 |
| fast | 4.3 / 69.5 | 105.2 / -39.5 | 114.8 / 63.9 | 13.97 / 18.85 | 91.4 |

## Sign-off (`python -m mcs.verify mcs_dfftspck_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 217.1 | 301.0 | 22.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 177.9 | 251.4 | 27.6 |
| 1 ns | mos_tt_1.08V_25C | yes | 281.5 | 379.5 | 18.3 |
| 1 ns | mos_ss_1.08V_125C | yes | 359.0 | 485.6 | 17.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 284.7 | 396.7 | 21.9 |
| 1 ns | mos_ss_0.972V_125C | yes | 486.5 | 623.0 | 14.2 |
| 100 ns | mos_tt_1.2V_25C | yes | 212.6 | 314.4 | 22.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 174.4 | 264.7 | 27.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 269.9 | 412.7 | 18.5 |
| 100 ns | mos_ss_1.08V_125C | yes | 353.9 | 518.6 | 18.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 276.0 | 435.1 | 22.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 485.2 | 697.7 | 15.1 |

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
| CLK->Q rise (0.0186 ns, 1 fF) | 172.5 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 266.4 | 143.8 | ps |
| setup rise (0.0186 ns) | 7.5 | 120.3 | ps |
| setup fall (0.0186 ns) | 109.0 | 116.5 | ps |
| hold rise (0.0186 ns) | 141.0 | -48.9 | ps |
| hold fall (0.0186 ns) | -56.4 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 22.71 | 42.85 | fJ |
| leakage (mean over states) | 846.4 | 292.0 | pW |
