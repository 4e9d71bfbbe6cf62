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
| CLK | I | 0.0032435 |
| D | I | 0.0016633 |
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
| delay_ps | 688.983 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 11.3979 |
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
| vdd | 0.95 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_dfftspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_dfftspc_1_energy_vs_freq.png](../../reports/figures/mcs_dfftspc_1_energy_vs_freq.png)
![mcs_dfftspc_1_vdd_vs_freq.png](../../reports/figures/mcs_dfftspc_1_vdd_vs_freq.png)

## Timing and energy (extracted netlist, `python -m mcs.views`)
CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):

| corner | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|---|
| typ | 91.2 / 154.9 | 320.8 / 286.2 | 477.0 / 372.2 | 735.0 / 514.0 | 1166.8 / 751.4 | 1886.3 / 1146.8 | 3085.4 / 1805.8 |
| slow | 145.2 / 252.9 | 517.1 / 475.0 | 770.1 / 621.7 | 1187.8 / 864.0 | 1887.0 / 1269.2 | 3052.1 / 1944.4 | 4993.9 / 3069.4 |
| fast | 61.9 / 104.6 | 204.9 / 189.8 | 301.8 / 246.1 | 461.6 / 339.0 | 729.2 / 494.6 | 1174.9 / 753.8 | 1917.8 / 1185.8 |

Constraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:

| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |
|---|---|---|---|---|---|
| typ | -2.4 / 90.2 | 53.7 / 0.0 | 68.5 / 82.4 | 1.70 / 4.68 | 1089.0 |
| slow | 0.0 / 142.8 | 90.2 / -75.2 | 111.7 / 131.0 | 1.43 / 3.86 | 1136.7 |
| fast | -3.8 / 58.3 | 35.7 / -30.1 | 50.0 / 54.7 | 1.92 / 5.52 | 68.6 |

## Sign-off (`python -m mcs.verify mcs_dfftspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, 50 ps edges): delays from the clock (or input) edge, energy per cycle incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 141.1 | 188.7 | 14.8 |
| 1 ns | mos_tt_1.32V_25C | yes | 118.5 | 158.1 | 18.0 |
| 1 ns | mos_tt_1.08V_25C | yes | 176.1 | 236.2 | 11.9 |
| 1 ns | mos_ss_1.08V_125C | yes | 225.1 | 304.5 | 11.8 |
| 1 ns | mos_ss_1.188V_125C | yes | 183.8 | 249.0 | 14.3 |
| 1 ns | mos_ss_0.972V_125C | yes | 291.4 | 393.4 | 9.5 |
| 100 ns | mos_tt_1.2V_25C | yes | 135.8 | 195.1 | 14.6 |
| 100 ns | mos_tt_1.32V_25C | yes | 110.9 | 162.5 | 17.7 |
| 100 ns | mos_tt_1.08V_25C | yes | 173.2 | 252.4 | 11.7 |
| 100 ns | mos_ss_1.08V_125C | yes | 219.2 | 316.2 | 11.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 179.1 | 265.8 | 14.1 |
| 100 ns | mos_ss_0.972V_125C | yes | 294.0 | 423.3 | 9.5 |

## Lowest clock at 125 C
Dynamic nodes must be refreshed: below this clock the 10-bit sequence bench fails on the extracted netlist (mcs.holdtime.lowest_clock: bisection of the period, 8 steps on a log scale between 1 ns and 100 us, the cell's sign-off bench (10-bit sequence, 5 fF)). STA does not check it.

| condition | lowest clock MHz |
|---|---|
| mos_ss_1.08V_125C | 0.0205 |
| mos_ff_1.32V_125C | 0.939 |

From reports/low_clock.md (`python -m mcs.holdtime`: the same bisection to 10 ms):

| cell | netlist | condition | lowest clock | period bracket |
|---|---|---|---|---|
| mcs_dfftspc_1 | extracted | mos_ff_1.32V_125C | 937 kHz | 1.07e-06 s passes, 1.08e-06 s fails |
| mcs_dfftspc_1 | extracted | mos_ss_1.08V_125C | 20.4 kHz | 4.89e-05 s passes, 4.97e-05 s fails |

## Side by side with sg13g2_dfrbpq_1 (typ, same characteriser and bench)

| quantity | mcs_dfftspc_1 | sg13g2_dfrbpq_1 | unit |
|---|---|---|---|
| area | 18.144 | 48.989 | um2 |
| CLK->Q rise (0.0186 ns, 1 fF) | 91.2 | 147.8 | ps |
| CLK->Q fall (0.0186 ns, 1 fF) | 154.9 | 143.8 | ps |
| setup rise (0.0186 ns) | -2.4 | 120.3 | ps |
| setup fall (0.0186 ns) | 90.2 | 116.5 | ps |
| hold rise (0.0186 ns) | 53.7 | -48.9 | ps |
| hold fall (0.0186 ns) | 0.0 | -22.6 | ps |
| energy per cycle (SEQ10 bench, 1 GHz, 5 fF) | 14.80 | 42.85 | fJ |
| leakage (mean over states) | 1089.0 | 292.0 | pW |
