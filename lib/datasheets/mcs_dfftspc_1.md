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
| CLK | I | 0.0034374 |
| D | I | 0.0019 |
| Q | O |  |
| VDD | B |  |
| VSS | B |  |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 18.144 |
| bench | seq10 load=5fF edge=50ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 798.689 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 10.6693 |
| size.lp1 | 0.13 |
| size.lp3 | 0.13 |
| size.wn1 | 0.3 |
| size.wn2 | 0.34 |
| size.wn3 | 0.3 |
| size.wno | 0.3 |
| size.wp1 | 0.48 |
| size.wp2 | 0.3 |
| size.wp3 | 0.3 |
| size.wpo | 0.3 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 0.9 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspc_1_energy_vs_freq.png](../../reports/figures/mcs_dfftspc_1_energy_vs_freq.png)
![mcs_dfftspc_1_vdd_vs_freq.png](../../reports/figures/mcs_dfftspc_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 91.2 / 149.2 | 320.7 / 280.3 | 476.9 / 366.3 | 735.0 / 508.2 | 1166.7 / 745.5 | 1886.2 / 1140.9 | 3085.4 / 1799.9 |
| slow | 145.1 / 242.9 | 517.0 / 464.6 | 770.0 / 611.3 | 1187.7 / 853.6 | 1886.9 / 1258.8 | 3052.1 / 1934.0 | 4993.8 / 3058.9 |
| fast | 61.8 / 101.5 | 204.9 / 186.2 | 301.7 / 242.5 | 461.6 / 335.4 | 729.1 / 491.0 | 1174.9 / 750.2 | 1917.7 / 1182.2 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | 0.0 / 69.5 | 47.0 / -37.6 | 68.5 / 82.4 | 1.66 / 4.41 | 568.0 |
| slow | 3.8 / 105.2 | 78.9 / -56.4 | 111.7 / 131.0 | 1.39 / 3.67 | 1183.1 |
| fast | -1.3 / 45.1 | 32.5 / -25.8 | 50.0 / 54.7 | 1.87 / 5.21 | 77.3 |

## Sign-off (`python -m mcs.verify mcs_dfftspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 141.0 | 183.2 | 15.5 |
| 1 ns | mos_tt_1.32V_25C | yes | 118.5 | 153.6 | 18.8 |
| 1 ns | mos_tt_1.08V_25C | yes | 176.1 | 229.2 | 12.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 225.0 | 294.7 | 12.3 |
| 1 ns | mos_ss_1.188V_125C | yes | 183.7 | 241.2 | 15.0 |
| 1 ns | mos_ss_0.972V_125C | yes | 291.3 | 380.4 | 9.9 |
| 100 ns | mos_tt_1.2V_25C | yes | 135.8 | 187.1 | 15.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 110.9 | 158.6 | 18.5 |
| 100 ns | mos_tt_1.08V_25C | yes | 173.1 | 245.4 | 12.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 218.3 | 305.6 | 12.2 |
| 100 ns | mos_ss_1.188V_125C | yes | 179.1 | 259.5 | 14.8 |
| 100 ns | mos_ss_0.972V_125C | yes | 293.5 | 417.8 | 9.9 |

## Lowest clock at 125 C
Dynamic nodes must be refreshed: below this clock the 10-bit sequence bench fails on the extracted netlist (mcs.holdtime.lowest_clock: bisection of the period, 8 steps on a log scale between 1 ns and 100 us, the cell's sign-off bench (10-bit sequence, 5 fF)). STA does not check it.

| condition | lowest clock MHz |
|---|---|
| mos_ss_1.08V_125C | 0.0205 |
| mos_ff_1.32V_125C | 0.982 |

From reports/low_clock.md (`python -m mcs.holdtime`: the same bisection to 10 ms):

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspc_1 | extracted | mos_ff_1.32V_125C | 952 kHz | 1.05e-06 s passes, 1.07e-06 s fails |
| mcs_dfftspc_1 | extracted | mos_ss_1.08V_125C | 20.4 kHz | 4.89e-05 s passes, 4.97e-05 s fails |
| mcs_dfftspc_1 | extracted, lp1 = lp3 = 0.26 um (not the record) | mos_ff_1.32V_125C | 131 kHz | 7.64e-06 s passes, 7.76e-06 s fails |
| mcs_dfftspc_1 | extracted, lp1 = lp3 = 0.26 um (not the record) | mos_ss_1.08V_125C | 18.9 kHz | 5.29e-05 s passes, 5.38e-05 s fails |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfftspc_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 18.144 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 91.2 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 149.2 | 143.8 | ps |
| setup rise (0.0186 ns) | 0.0 | 120.3 | ps |
| setup fall (0.0186 ns) | 69.5 | 116.5 | ps |
| hold rise (0.0186 ns) | 47.0 | -48.9 | ps |
| hold fall (0.0186 ns) | -37.6 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 15.46 | 42.85 | fJ |
| leakage (mean over states) | 568.0 | 292.0 | pW |
