# mcs_dfftspc_2
Q <= D on the rising edge of CLK, drive 2 (true single-phase clock, dynamic).
![layout](mcs_dfftspc_2.png)
Area 19.958 um2 (5.28 um wide, 3.78 um CoreSite rows).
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
| CLK | I | 0.003232 |
| D | I | 0.0017157 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 19.9584 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 417.308 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 17.4228 |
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
| vdd | 1.1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspc_2.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspc_2_energy_vs_freq.png](../../reports/figures/mcs_dfftspc_2_energy_vs_freq.png)
![mcs_dfftspc_2_vdd_vs_freq.png](../../reports/figures/mcs_dfftspc_2_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 103.5 / 171.4 | 227.4 / 249.5 | 306.4 / 293.5 | 435.9 / 365.0 | 652.2 / 484.1 | 1012.2 / 682.0 | 1611.9 / 1011.7 |
| slow | 167.2 / 278.7 | 367.4 / 408.4 | 495.1 / 483.2 | 704.8 / 605.1 | 1055.0 / 808.3 | 1637.9 / 1146.2 | 2609.0 / 1709.0 |
| fast | 70.6 / 113.0 | 149.2 / 164.3 | 198.3 / 193.2 | 278.7 / 240.0 | 412.7 / 318.0 | 635.7 / 447.8 | 1007.3 / 663.9 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 0.0 / 90.2 | 56.4 / -45.1 | 87.0 / 87.0 | 3.37 / 6.51 | 60.6 |
| slow | 3.8 / 142.8 | 97.7 / -75.2 | 140.7 / 131.0 | 2.75 / 5.31 | 10989.7 |
| fast | 0.0 / 58.3 | 39.5 / -30.1 | 63.9 / 54.7 | 4.08 / 7.88 | 144.1 |

## Sign-off (`python -m mcs.verify mcs_dfftspc_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 135.0 | 195.2 | 16.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 113.1 | 162.7 | 20.2 |
| 1 ns | mos_tt_1.08V_25C | yes | 169.3 | 245.7 | 13.5 |
| 1 ns | mos_ss_1.08V_125C | yes | 215.9 | 314.1 | 13.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 175.7 | 255.5 | 16.2 |
| 1 ns | mos_ss_0.972V_125C | yes | 280.7 | 408.0 | 10.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 135.6 | 200.5 | 16.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 113.7 | 164.8 | 20.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 174.2 | 251.9 | 13.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 216.8 | 322.6 | 13.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 179.2 | 263.6 | 16.4 |
| 100 ns | mos_ss_0.972V_125C | yes | 290.3 | 420.3 | 11.1 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.07937 MHz | 1.26e-05 s | 1.41e-05 s | after_rise, divide_by_2 |
| mos_ff_1.32V_125C | 3.984 MHz | 2.51e-07 s | 2.82e-07 s | after_rise, divide_by_2 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfftspc_2 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 19.958 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 103.5 | 146.4 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 171.4 | 141.4 | ps |
| setup rise (0.0186 ns) | 0.0 | 120.3 | ps |
| setup fall (0.0186 ns) | 90.2 | 116.5 | ps |
| hold rise (0.0186 ns) | 56.4 | -48.9 | ps |
| hold fall (0.0186 ns) | -45.1 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 16.54 | 44.21 | fJ |
| leakage (mean over states) | 60.6 | 501.9 | pW |
