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
| CLK | I | 0.0032835 |
| D | I | 0.0020553 |
| RESET_B | I | 0.0036886 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 21.7728 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 476.951 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 16.1992 |
| size.lp1 | 0.13 |
| size.lp3 | 0.13 |
| size.lpr | 0.13 |
| size.wn1 | 0.3 |
| size.wn2 | 0.3 |
| size.wn3 | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.48 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpo | 0.3 |
| size.wpr | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfrtspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfrtspc_1_energy_vs_freq.png](../../reports/figures/mcs_dfrtspc_1_energy_vs_freq.png)
![mcs_dfrtspc_1_vdd_vs_freq.png](../../reports/figures/mcs_dfrtspc_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 125.2 / 171.7 | 361.5 / 305.4 | 518.0 / 391.6 | 776.3 / 533.7 | 1208.2 / 771.2 | 1927.8 / 1166.8 | 3127.0 / 1825.9 |
| slow | 206.1 / 281.0 | 588.5 / 506.6 | 841.9 / 653.7 | 1259.9 / 896.3 | 1959.4 / 1301.8 | 3124.6 / 1977.2 | 5066.5 / 3102.5 |
| fast | 82.7 / 113.0 | 231.1 / 200.9 | 328.1 / 257.5 | 488.1 / 350.6 | 755.7 / 506.3 | 1201.5 / 765.6 | 1944.4 / 1197.7 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 15.0 / 84.6 | 50.7 / -52.6 | 105.5 / 82.4 | 1.14 / 4.46 | 79.4 |
| slow | 33.8 / 131.6 | 86.5 / -78.9 | 169.6 / 131.0 | 0.96 / 3.69 | 341.9 |
| fast | 7.5 / 54.5 | 31.9 / -33.8 | 73.2 / 54.7 | 1.33 / 5.32 | 179.7 |

RESET_B arcs at RESET_B and CLK slew 0.0186 ns, ps: clear (RESET_B falling -> Q falling, 1 fF), recovery and removal (release against the rising CLK), minimum low pulse:

| corner | clear | recovery | removal | min low pulse |
|---|---|---|---|---|
| typ | 80.0 | 13.2 | 11.3 | 54.7 |
| slow | 127.5 | 22.6 | 22.6 | 82.7 |
| fast | 52.1 | 7.5 | 7.5 | 40.8 |

## Sign-off (`python -m mcs.verify mcs_dfrtspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 178.0 | 205.4 | 16.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 146.8 | 171.3 | 19.8 |
| 1 ns | mos_tt_1.08V_25C | yes | 227.4 | 258.4 | 13.1 |
| 1 ns | mos_ss_1.08V_125C | yes | 292.1 | 332.8 | 13.0 |
| 1 ns | mos_ss_1.188V_125C | yes | 233.7 | 270.9 | 15.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.2 | 431.6 | 10.4 |
| 100 ns | mos_tt_1.2V_25C | yes | 179.8 | 214.6 | 16.5 |
| 100 ns | mos_tt_1.32V_25C | yes | 146.6 | 174.2 | 20.0 |
| 100 ns | mos_tt_1.08V_25C | yes | 228.4 | 270.9 | 13.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 295.7 | 346.9 | 13.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 231.9 | 283.5 | 16.0 |
| 100 ns | mos_ss_0.972V_125C | yes | 390.8 | 461.9 | 10.7 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1779 MHz | 5.62e-06 s | 6.31e-06 s | simulation failed: bench.cir: ngspice rc=1: doAnalyses: TRAN:  Timestep too small; time = 6.22903e-06, timestep = 7.8875e-20: trouble with node "out5_q"; Error: incomplete or empty netlist |
| mos_ff_1.32V_125C | 7.937 MHz | 1.26e-07 s | 1.41e-07 s | after_rise, divide_by_2 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfrtspc_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 21.773 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 125.2 | 146.4 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 171.7 | 141.4 | ps |
| setup rise (0.0186 ns) | 15.0 | 120.3 | ps |
| setup fall (0.0186 ns) | 84.6 | 116.5 | ps |
| hold rise (0.0186 ns) | 50.7 | -48.9 | ps |
| hold fall (0.0186 ns) | -52.6 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 16.06 | 44.21 | fJ |
| leakage (mean over states) | 79.4 | 501.9 | pW |
