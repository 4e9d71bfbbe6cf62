# mcs_dfftspc_1
Q <= D on the rising edge of CLK (true single-phase clock, dynamic).
![layout](mcs_dfftspc_1.png)
Area 18.144 um2 (4.80 um wide, 3.78 um CoreSite rows).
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
| CLK | I | 0.0032706 |
| D | I | 0.001716 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 18.144 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 430.62 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 15.327 |
| size.lp1 | 0.13 |
| size.lp3 | 0.13 |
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
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspc_1_energy_vs_freq.png](../../reports/figures/mcs_dfftspc_1_energy_vs_freq.png)
![mcs_dfftspc_1_vdd_vs_freq.png](../../reports/figures/mcs_dfftspc_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 91.3 / 156.3 | 321.8 / 287.7 | 478.1 / 373.7 | 736.1 / 515.6 | 1167.9 / 753.0 | 1887.4 / 1148.4 | 3086.5 / 1807.4 |
| slow | 146.2 / 254.6 | 518.7 / 476.8 | 771.6 / 623.6 | 1189.4 / 865.8 | 1888.6 / 1271.1 | 3053.7 / 1946.2 | 4995.5 / 3071.2 |
| fast | 61.8 / 103.7 | 205.4 / 190.0 | 302.3 / 246.4 | 462.1 / 339.4 | 729.6 / 495.0 | 1175.4 / 754.3 | 1918.3 / 1186.3 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | -1.9 / 90.2 | 52.6 / -45.1 | 68.5 / 82.4 | 1.69 / 4.68 | 49.2 |
| slow | 0.0 / 142.8 | 90.2 / -75.2 | 111.7 / 131.0 | 1.42 / 3.88 | 10981.3 |
| fast | -3.8 / 58.3 | 35.7 / -30.1 | 50.0 / 54.7 | 1.94 / 5.54 | 114.6 |

## Sign-off (`python -m mcs.verify mcs_dfftspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 140.8 | 188.5 | 15.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 118.3 | 158.0 | 18.7 |
| 1 ns | mos_tt_1.08V_25C | yes | 175.8 | 235.9 | 12.5 |
| 1 ns | mos_ss_1.08V_125C | yes | 224.8 | 304.2 | 12.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 183.5 | 248.8 | 15.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 291.1 | 393.1 | 9.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 140.3 | 193.0 | 15.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 117.6 | 161.2 | 18.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 176.9 | 248.3 | 12.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 224.2 | 314.8 | 12.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 182.8 | 262.4 | 15.2 |
| 100 ns | mos_ss_0.972V_125C | yes | 293.9 | 419.2 | 10.3 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.07937 MHz | 1.26e-05 s | 1.41e-05 s | after_rise, divide_by_2 |
| mos_ff_1.32V_125C | 3.984 MHz | 2.51e-07 s | 2.82e-07 s | after_rise, divide_by_2 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfftspc_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 18.144 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 91.3 | 146.4 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 156.3 | 141.4 | ps |
| setup rise (0.0186 ns) | -1.9 | 120.3 | ps |
| setup fall (0.0186 ns) | 90.2 | 116.5 | ps |
| hold rise (0.0186 ns) | 52.6 | -48.9 | ps |
| hold fall (0.0186 ns) | -45.1 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 15.30 | 44.21 | fJ |
| leakage (mean over states) | 49.2 | 501.9 | pW |
