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
| CLK | I | 0.0035187 |
| D | I | 0.0021454 |
| RESET_B | I | 0.0037744 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 23.5872 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 430.176 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 19.2667 |
| size.lp1 | 0.13 |
| size.lp3 | 0.13 |
| size.lpr | 0.13 |
| size.wn1 | 0.34 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wno | 0.34 |
| size.wp1 | 0.48 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpo | 0.48 |
| size.wpr | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.075 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfrtspc_2.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfrtspc_2_energy_vs_freq.png](../../reports/figures/mcs_dfrtspc_2_energy_vs_freq.png)
![mcs_dfrtspc_2_vdd_vs_freq.png](../../reports/figures/mcs_dfrtspc_2_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 140.3 / 165.8 | 237.0 / 234.9 | 289.5 / 274.4 | 373.2 / 338.4 | 511.4 / 444.9 | 740.8 / 621.7 | 1122.4 / 916.1 |
| slow | 230.1 / 266.5 | 384.4 / 380.6 | 467.4 / 447.4 | 599.6 / 556.2 | 818.0 / 737.2 | 1180.2 / 1038.2 | 1782.9 / 1539.2 |
| fast | 94.9 / 110.8 | 158.4 / 156.4 | 192.1 / 182.4 | 245.2 / 224.5 | 332.4 / 294.4 | 476.9 / 410.6 | 717.2 / 603.9 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 13.2 / 88.3 | 52.6 / -52.6 | 124.0 / 77.8 | 3.89 / 7.43 | 134.8 |
| slow | 30.1 / 135.3 | 90.2 / -82.7 | 208.2 / 111.7 | 3.12 / 6.03 | 632.2 |
| fast | 5.6 / 56.4 | 35.7 / -35.7 | 87.0 / 50.0 | 4.98 / 9.07 | 299.5 |

RESET_B arcs at RESET_B and CLK slew 0.0186 ns, ps: clear (RESET_B falling -> Q falling, 1 fF), recovery and removal (release against the rising CLK), minimum low pulse:

| corner | clear | recovery | removal | min low pulse |
|---|---|---|---|---|
| typ | 106.8 | 13.2 | 13.2 | 96.3 |
| slow | 169.6 | 22.6 | 22.6 | 140.7 |
| fast | 68.9 | 7.5 | 7.5 | 63.9 |

## Sign-off (`python -m mcs.verify mcs_dfrtspc_2`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 168.3 | 187.2 | 19.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 137.7 | 156.0 | 23.3 |
| 1 ns | mos_tt_1.08V_25C | yes | 217.3 | 235.7 | 15.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 274.6 | 297.1 | 15.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 218.1 | 242.2 | 18.5 |
| 1 ns | mos_ss_0.972V_125C | yes | 367.7 | 383.3 | 12.2 |
| 100 ns | mos_tt_1.2V_25C | yes | 169.7 | 197.1 | 19.5 |
| 100 ns | mos_tt_1.32V_25C | yes | 137.6 | 159.7 | 23.6 |
| 100 ns | mos_tt_1.08V_25C | yes | 215.4 | 243.0 | 15.6 |
| 100 ns | mos_ss_1.08V_125C | yes | 276.9 | 307.5 | 15.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 214.4 | 251.4 | 18.8 |
| 100 ns | mos_ss_0.972V_125C | yes | 366.3 | 401.8 | 12.5 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1779 MHz | 5.62e-06 s | 6.31e-06 s | divide_by_2 |
| mos_ff_1.32V_125C | 7.937 MHz | 1.26e-07 s | 1.41e-07 s | divide_by_2 |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfrtspc_2 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 23.587 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 140.3 | 146.4 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 165.8 | 141.4 | ps |
| setup rise (0.0186 ns) | 13.2 | 120.3 | ps |
| setup fall (0.0186 ns) | 88.3 | 116.5 | ps |
| hold rise (0.0186 ns) | 52.6 | -48.9 | ps |
| hold fall (0.0186 ns) | -52.6 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 18.90 | 44.21 | fJ |
| leakage (mean over states) | 134.8 | 501.9 | pW |
