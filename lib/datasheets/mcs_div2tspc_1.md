# mcs_div2tspc_1

TSPC divide-by-2: Q toggles on each rising edge of CLK.

![layout](mcs_div2tspc_1.png)

Area 18.144 um2 (4.80 um wide).  Views: LEF, CDL, Verilog; Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench).

## Pins

| pin | direction |
|---|---|
| CLK | I |
| Q | O |
| VDD | B |
| VSS | B |

## Loop record
Written by the sizing loop (`python -m mcs.sweep`) into the stick file:

| key | value |
|---|---|
| area_um2 | 18.144 |
| bench | seq10-phases load=5fF slew2080=30ps |
| delay_at | mos_ss:0.9:-40 |
| delay_ps | 748.191 |
| energy_at | mos_ff:1.1:-40 |
| energy_fj | 16.2357 |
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
| vdd | 1 |

The loop's sweep ([sizing report](../../reports/sizing_mcs_div2tspc_1.md)): worst-case energy per cycle and the optimum supply against clock frequency.

![mcs_div2tspc_1_energy_vs_freq.png](../../reports/figures/mcs_div2tspc_1_energy_vs_freq.png)
![mcs_div2tspc_1_vdd_vs_freq.png](../../reports/figures/mcs_div2tspc_1_vdd_vs_freq.png)

## Sign-off (`python -m mcs.verify mcs_div2tspc_1`)

DRC 0, abutment-array DRC 0, LVS match; overall PASS.

Extracted netlist on the sign-off bench (5 fF, clock and data edges 30 ps 20-80 %; the data at every phase of the clock, a flop also as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of the worst placement incl. a CMOS clock and input driver.

| period | condition | pass | rise ps | fall ps | energy fJ |
|---|---|---|---|---|---|
| 1 ns | mos_tt_1.2V_25C | yes | 186.7 | 228.1 | 19.1 |
| 1 ns | mos_tt_1.32V_25C | yes | 155.6 | 189.6 | 23.1 |
| 1 ns | mos_tt_1.08V_25C | yes | 235.9 | 287.9 | 15.5 |
| 1 ns | mos_ss_1.08V_125C | yes | 302.4 | 369.2 | 15.4 |
| 1 ns | mos_ss_1.188V_125C | yes | 245.1 | 300.0 | 18.6 |
| 1 ns | mos_ss_0.972V_125C | yes | 387.4 | 478.8 | 12.3 |
| 100 ns | mos_tt_1.2V_25C | yes | 194.5 | 239.3 | 19.2 |
| 100 ns | mos_tt_1.32V_25C | yes | 160.9 | 192.1 | 23.1 |
| 100 ns | mos_tt_1.08V_25C | yes | 238.4 | 298.1 | 15.3 |
| 100 ns | mos_ss_1.08V_125C | yes | 318.4 | 388.5 | 15.5 |
| 100 ns | mos_ss_1.188V_125C | yes | 249.4 | 308.9 | 18.5 |
| 100 ns | mos_ss_0.972V_125C | yes | 405.1 | 509.6 | 12.4 |

## Liberty numbers at slew 0.0966 ns, load 23.4 fF

Delays are the slowest transition of each kind in the 10-bit sequence, from the rising clock edge.

| corner | arc | delay ps | transition ps |
|---|---|---|---|
| typ | CLK -> Q rise | 405.3 | 350.9 |
| typ | CLK -> Q fall | 364.2 | 190.8 |
| slow | CLK -> Q rise | 643.0 | 562.5 |
| slow | CLK -> Q fall | 588.1 | 322.7 |
| fast | CLK -> Q rise | 267.8 | 220.2 |
| fast | CLK -> Q fall | 241.6 | 127.7 |

CLK slew limit (20-80 %, the Liberty max_transition of CLK): typ 0.6408 ns, slow 0.6408 ns, fast 0.6408 ns; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).

Setup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the sequence still passes (clock slew 0.0186 ns).

| corner | check | ps |
|---|---|---|
| typ | mpw high | 116.9 |
| typ | mpw low | 42.7 |
| slow | mpw high | 195.1 |
| slow | mpw low | 58.3 |
| fast | mpw high | 81.8 |
| fast | mpw low | 31.0 |

| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |
|---|---|---|---|
| typ | CLK 3.71 | 198.7 (35.3, 648.8) | 10.16 |
| slow | CLK 3.63 | 377835.6 (397.6, 1501300.0) | 8.37 |
| fast | CLK 3.78 | 1007.0 (76.7, 3689.4) | 12.21 |

## Lowest working clock at 125 C (not checked by STA)

Dynamic nodes must be refreshed: below this clock the sign-off bench fails on the extracted netlist (mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of 20 periods a decade from 1e-08 s to 0.01 s; `python -m mcs.holdtime`, reports/low_clock.md). The Liberty files carry both figures as the cell attributes `mcs_lowest_clock_mhz_mos_ss_1p08v_125c`, `mcs_lowest_clock_mhz_mos_ff_1p32v_125c`.

| condition | lowest clock | passes at period | fails at period | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 0.01585 MHz | 6.31e-05 s | 7.08e-05 s | sequence |
| mos_ff_1.32V_125C | 0.7937 MHz | 1.26e-06 s | 1.41e-06 s | sequence |
