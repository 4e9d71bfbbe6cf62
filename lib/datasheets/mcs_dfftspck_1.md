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
| CLK | I | 0.0040963 |
| D | I | 0.0018697 |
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
| delay_ps | 535.626 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 26.2613 |
| size.wn1 | 0.3 |
| size.wn2 | 0.6 |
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
| typ | 175.3 / 200.9 | 362.1 / 320.6 | 479.9 / 398.2 | 672.4 / 525.7 | 992.1 / 738.1 | 1522.6 / 1091.6 | 2405.8 / 1680.2 |
| slow | 296.4 / 318.0 | 592.9 / 520.0 | 779.5 / 652.0 | 1084.8 / 868.8 | 1592.5 / 1230.5 | 2434.6 / 1832.0 | 3835.6 / 2833.8 |
| fast | 119.4 / 139.0 | 245.7 / 217.6 | 323.4 / 268.8 | 449.4 / 352.4 | 658.1 / 491.9 | 1004.4 / 724.0 | 1580.7 / 1110.6 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 33.0 / 83.0 | 77.1 / 0.0 | 165.6 / 114.8 | 11.31 / 13.97 | 1527.0 |
| slow | 60.1 / 127.8 | 120.3 / -67.7 | 275.8 / 179.3 | 9.27 / 11.33 | 1977.4 |
| fast | 13.2 / 54.5 | 54.5 / -33.8 | 100.9 / 74.8 | 14.28 / 17.39 | 125.9 |

## Sign-off (`python -m mcs.verify mcs_dfftspck_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 219.8 | 231.3 | 24.7 |
| 1 ns | mos_tt_1.32V_25C | yes | 179.4 | 194.1 | 29.9 |
| 1 ns | mos_tt_1.08V_25C | yes | 285.5 | 289.2 | 19.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 364.5 | 363.9 | 19.6 |
| 1 ns | mos_ss_1.188V_125C | yes | 288.5 | 298.9 | 23.8 |
| 1 ns | mos_ss_0.972V_125C | yes | 497.5 | 467.1 | 15.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 222.4 | 250.2 | 25.3 |
| 100 ns | mos_tt_1.32V_25C | yes | 185.8 | 200.3 | 30.8 |
| 100 ns | mos_tt_1.08V_25C | yes | 286.8 | 297.9 | 20.4 |
| 100 ns | mos_ss_1.08V_125C | yes | 366.0 | 378.2 | 20.3 |
| 100 ns | mos_ss_1.188V_125C | yes | 289.9 | 307.1 | 24.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 495.2 | 505.4 | 16.4 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.02817 MHz | 3.55e-05 s | 3.98e-05 s | after_rise, divide_by_2 |
| mos_ff_1.32V_125C | 1.259 MHz | 7.94e-07 s | 8.91e-07 s | after_rise, divide_by_2 |

## Side by side with sg13g2_dfrbpq_1

Not shown: lib/char/sg13g2_dfrbpq_1_typ.json is missing or was made by another characteriser version (`python -m mcs.views --kit-report` renews it).
