# mcs_div45_1

Dual-modulus divide-by-4/5 prescaler.

![layout](mcs_div45_1.png)

Area 56.246 um2 (14.88 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| MC | I |
| FOUT | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 56.2464 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 694.841 |
| energy_at | mos_fs:1.1:125 |
| energy_fj | 45.9096 |
| size.wn1 | 0.34 |
| size.wn2 | 0.34 |
| size.wn3 | 0.34 |
| size.wnd | 0.3 |
| size.wno | 0.34 |
| size.wp1 | 0.48 |
| size.wp2 | 0.4 |
| size.wp3 | 0.48 |
| size.wpo | 0.48 |
| target_hz | 1e+09 |
| tool.kit_models | 94b3b68089a6 |
| tool.magic | 8.3.629 |
| tool.ngspice | 45 |
| vdd | 1.025 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div45_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div45_1_energy_vs_freq.png](../../reports/figures/mcs_div45_1_energy_vs_freq.png)
![mcs_div45_1_vdd_vs_freq.png](../../reports/figures/mcs_div45_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div45_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 242.1 | 251.2 | 50.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 201.6 | 210.0 | 61.0 |
| 1 ns | mos_tt_1.08V_25C | yes | 306.1 | 315.5 | 40.4 |
| 1 ns | mos_ss_1.08V_125C | yes | 390.6 | 403.0 | 39.9 |
| 1 ns | mos_ss_1.188V_125C | yes | 317.1 | 329.6 | 48.6 |
| 1 ns | mos_ss_0.972V_125C | yes | 541.3 | 495.9 | 32.1 |
| 100 ns | mos_tt_1.2V_25C | yes | 243.8 | 262.3 | 50.9 |
| 100 ns | mos_tt_1.32V_25C | yes | 203.1 | 215.0 | 61.9 |
| 100 ns | mos_tt_1.08V_25C | yes | 313.4 | 324.0 | 41.0 |
| 100 ns | mos_ss_1.08V_125C | yes | 405.1 | 423.4 | 40.7 |
| 100 ns | mos_ss_1.188V_125C | yes | 323.7 | 338.0 | 49.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 531.3 | 546.2 | 32.8 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> FOUT rise | 391.0 | 287.5 |
| typ | CLK -> FOUT fall | 376.6 | 211.9 |
| slow | CLK -> FOUT rise | 613.2 | 448.6 |
| slow | CLK -> FOUT fall | 604.3 | 356.3 |
| fast | CLK -> FOUT rise | 264.2 | 184.9 |
| fast | CLK -> FOUT fall | 250.8 | 142.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.3294 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | hold MC | 18.3 |
| typ | mpw high | 128.7 |
| typ | mpw low | 54.4 |
| typ | setup MC | -11.3 |
| slow | hold MC | 28.2 |
| slow | mpw high | 206.8 |
| slow | mpw low | 74.0 |
| slow | setup MC | -21.2 |
| fast | hold MC | 13.4 |
| fast | mpw high | 85.7 |
| fast | mpw low | 38.8 |
| fast | setup MC | -11.3 |

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 14.14, MC 2.23 | 244.9 (188.3, 303.4) | 26.92 |
| slow | CLK 13.75, MC 2.15 | 3558.0 (698.0, 8793.8) | 21.98 |
| fast | CLK 14.51, MC 2.31 | 600.4 (455.7, 745.6) | 33.16 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.1259 MHz | 7.94e-06 s | 8.91e-06 s | after_rise, at_fall, before_rise, mid_high, mid_low |
| mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, at_fall, before_rise, mid_high, mid_low |
