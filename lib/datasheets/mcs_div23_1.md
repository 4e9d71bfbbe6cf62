# mcs_div23_1

Divide-by-2/3 cell of a programmable divider chain.

![layout](mcs_div23_1.png)

Area 43.546 um2 (11.52 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| P | I |
| MODIN_B | I |
| FOUT | O |
| MODOUT_B | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 43.5456 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 459.519 |
| energy_at | mos_ff:1.1:125 |
| energy_fj | 41.6518 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wna1 | 0.3 |
| size.wna2 | 0.34 |
| size.wnb1 | 0.3 |
| size.wno | 0.34 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpa1 | 0.48 |
| size.wpb1 | 0.48 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div23_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div23_1_energy_vs_freq.png](../../reports/figures/mcs_div23_1_energy_vs_freq.png)
![mcs_div23_1_vdd_vs_freq.png](../../reports/figures/mcs_div23_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div23_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 190.0 | 219.5 | 40.3 |
| 1 ns | mos_tt_1.32V_25C | yes | 158.8 | 183.8 | 48.8 |
| 1 ns | mos_tt_1.08V_25C | yes | 239.0 | 275.0 | 32.6 |
| 1 ns | mos_ss_1.08V_125C | yes | 303.0 | 350.8 | 32.2 |
| 1 ns | mos_ss_1.188V_125C | yes | 247.0 | 287.5 | 39.1 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.6 | 451.1 | 25.7 |
| 100 ns | mos_tt_1.2V_25C | yes | 189.8 | 223.9 | 40.7 |
| 100 ns | mos_tt_1.32V_25C | yes | 157.4 | 186.3 | 49.2 |
| 100 ns | mos_tt_1.08V_25C | yes | 240.0 | 283.9 | 32.9 |
| 100 ns | mos_ss_1.08V_125C | yes | 307.9 | 361.3 | 32.6 |
| 100 ns | mos_ss_1.188V_125C | yes | 248.9 | 296.6 | 39.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 404.4 | 474.9 | 26.3 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 348.5 | 278.8 |
| typ | CLK -> FOUT fall | 351.2 | 204.1 |
| typ | CLK -> MODOUT_B rise | 319.8 | 234.2 |
| typ | CLK -> MODOUT_B fall | 321.5 | 172.8 |
| slow | CLK -> FOUT rise | 541.9 | 435.5 |
| slow | CLK -> FOUT fall | 562.2 | 343.4 |
| slow | CLK -> MODOUT_B rise | 494.0 | 366.5 |
| slow | CLK -> MODOUT_B fall | 511.2 | 291.3 |
| fast | CLK -> FOUT rise | 236.2 | 178.7 |
| fast | CLK -> FOUT fall | 235.4 | 137.4 |
| fast | CLK -> MODOUT_B rise | 218.0 | 149.9 |
| fast | CLK -> MODOUT_B fall | 216.8 | 116.0 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MODIN_B | 33.2 |
| typ | hold P | -80.5 |
| typ | mpw high | 109.1 |
| typ | mpw low | 70.1 |
| typ | setup MODIN_B | -26.2 |
| typ | setup P | -6.4 |
| slow | hold MODIN_B | 52.9 |
| slow | hold P | -130.0 |
| slow | mpw high | 179.4 |
| slow | mpw low | 109.1 |
| slow | setup MODIN_B | -45.9 |
| slow | setup P | -11.3 |
| fast | hold MODIN_B | 23.3 |
| fast | hold P | -50.9 |
| fast | mpw high | 74.0 |
| fast | mpw low | 46.6 |
| fast | setup MODIN_B | -16.3 |
| fast | setup P | -6.4 |

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 9.15, MODIN_B 1.92, P 1.89 | 200.4 (142.6, 278.1) | 18.73 |
| slow | CLK 8.86, MODIN_B 1.83, P 1.82 | 8044.8 (790.5, 43322.0) | 15.30 |
| fast | CLK 9.40, MODIN_B 2.02, P 1.98 | 559.5 (307.1, 911.7) | 22.68 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1259 MHz | 7.94e-06 s | 8.91e-06 s | at_fall, before_rise, mid_low |
| mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, at_fall, before_rise, mid_high, mid_low |
