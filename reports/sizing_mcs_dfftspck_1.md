# Sizing report: mcs_dfftspck_1

Made by `python -m mcs.sweep mcs_dfftspck_1 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_dfftspck_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspck_1/sweep/result.json by `python -m mcs.plots mcs_dfftspck_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.73, wp2 0.3-0.48, wn2 0.3-0.685, wp3 0.3-0.48, wn3 0.3-0.73, wpo 0.3-0.48, wno 0.3-0.73, wpk 0.3-0.48, wnk 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, and every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states. The cell must also hold its state with a 0.01 s clock period (its HOLD_PERIOD) at mos_ff 1.32 V and mos_ss 1.08 V, 125 C; a set that does not is refused as failing sign-off.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1413 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
Candidate `max` dropped: mcs_dfftspck_1 at {'wp1': 0.48, 'wn1': 0.73, 'wp2': 0.48, 'wn2': 0.685, 'wp3': 0.48, 'wn3': 0.73, 'wpo': 0.48, 'wno': 0.73, 'wpk': 0.48, 'wnk': 0.73}: kit DRC errors {'M1.c1': 1}

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | refined | 0.850 | 28.821 | mos_sf:0.9:-40 | 15006.2 | mos_sf:0.9:-40 | 782.0 | 21.77 |
| 31.6 | hand | 0.825 | 23.654 | mos_sf:0.9:-40 | 12149.1 | mos_sf:0.9:-40 | 775.0 | 21.77 |
| 100 | hand | 0.875 | 16.492 | mos_sf:0.9:-40 | 4038.1 | mos_sf:0.9:-40 | 624.5 | 21.77 |
| 316 | hand | 0.950 | 18.641 | mos_sf:1.1:-40 | 1341.4 | mos_sf:0.9:-40 | 486.1 | 21.77 |
| 1000 | refined | 1.075 | 23.249 | mos_ff:1.1:125 | 640.8 | mos_ss:0.9:-40 | 365.3 | 21.77 |
| 1413 | hand | 1.175 | 28.344 | mos_ff:1.1:125 | 458.8 | mos_ss:0.9:125 | 289.0 | 21.77 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 32.256 | 28.821 @ 0.850 V (refined) | 67.518 |
| 31.6 | 30.936 | 23.654 @ 0.825 V (hand) | 59.482 |
| 100 | 30.090 | 16.492 @ 0.875 V (hand) | 56.742 |
| 316 | 29.927 | 18.641 @ 0.950 V (hand) | 55.911 |
| 1000 | 29.726 | 23.249 @ 1.075 V (refined) | 55.306 |
| 1413 | 29.622 | 28.344 @ 1.175 V (hand) | 55.229 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(1, 1, 0), (2, 1, None), (5, 1, 0), (7, 1, 0)]
    2000 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(1, 1, 0), (2, 1, 0), (5, 1, 0), (7, 1, 0), (8, 1, 0)]
    1413 MHz hand  VDD 1.175 V  worst E 28.344 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 458.8 ps at mos_ss:0.9:125
    1413 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(1, 1, 0), (5, 1, 0), (7, 1, 0), (8, 1, None)]
    1000 MHz hand  VDD 1.100 V  worst E 24.813 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 580.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.175 V  worst E 27.549 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 592.5 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz hand  VDD 0.950 V  worst E 18.641 fJ/cycle at mos_sf:1.1:-40  CLK->Q worst 1341.4 ps at mos_sf:0.9:-40
     316 MHz min   VDD 1.000 V  worst E 20.341 fJ/cycle at mos_sf:1.1:-40  CLK->Q worst 1449.6 ps at mos_sf:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz hand  VDD 0.875 V  worst E 16.492 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 4038.1 ps at mos_sf:0.9:-40
     100 MHz min   VDD 0.925 V  worst E 19.654 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 4016.8 ps at mos_sf:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz hand  VDD 0.825 V  worst E 23.654 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 12149.1 ps at mos_sf:0.9:-40
    31.6 MHz min   VDD 0.875 V  worst E 28.305 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 10923.8 ps at mos_sf:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz hand  VDD 0.775 V  worst E 41.137 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 40650.4 ps at mos_sf:0.9:-40
      10 MHz min   VDD 0.825 V  worst E 59.413 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 42780.9 ps at mos_sf:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz refined VDD 1.075 V  worst E 23.249 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 640.8 ps at mos_ss:0.9:-40
      10 MHz refined VDD 0.850 V  worst E 28.821 fJ/cycle at mos_sf:0.9:-40  CLK->Q worst 15006.2 ps at mos_sf:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.48 -> 0.3        from hand     VDD 1.100 V, worst E 24.261 fJ  kept
wn1 0.3 -> 0.73        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wp2 0.4 -> 0.3         from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wp2 0.4 -> 0.48        from refined  VDD 1.100 V, worst E 24.476 fJ
wn2 0.34 -> 0.3        from refined  fails sign-off at mos_ss_1.08V_125C: does not hold with a 0.01 s clock period
wn2 0.34 -> 0.685      from refined  mcs_dfftspck_1 at {'wp1': 0.3, 'wn1': 0.3, 'wp2': 0.4, 'wn2': 0.685, 'wp3': 0.48, 'wn3': 0.34, 'wpo': 0.48, 'wno': 0.34, 'wpk': 0.3, 'wnk': 0.3}: kit DRC errors {'M1.c1': 1}
wp3 0.48 -> 0.3        from refined  fails sign-off at mos_ss_1.08V_125C: does not hold with a 0.01 s clock period
wn3 0.34 -> 0.3        from refined  VDD 1.125 V, worst E 25.365 fJ
wn3 0.34 -> 0.73       from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wpo 0.48 -> 0.3        from refined  fails sign-off at mos_ss_1.08V_125C: does not hold with a 0.01 s clock period
wno 0.34 -> 0.3        from refined  VDD 1.100 V, worst E 24.165 fJ  kept
wno 0.3 -> 0.73        from refined  VDD 1.100 V, worst E 25.216 fJ
wpk 0.3 -> 0.48        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wnk 0.3 -> 0.73        from refined  VDD 1.125 V, worst E 27.278 fJ
wp1 0.3 -> 0.48        from refined  VDD 1.100 V, worst E 24.718 fJ
wn1 0.3 -> 0.73        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wp2 0.4 -> 0.3         from refined  VDD 1.100 V, worst E 23.888 fJ  kept
wp2 0.3 -> 0.48        from refined  VDD 1.075 V, worst E 23.249 fJ  kept
wn2 0.34 -> 0.3        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wn2 0.34 -> 0.685      from refined  mcs_dfftspck_1 at {'wp1': 0.3, 'wn1': 0.3, 'wp2': 0.48, 'wn2': 0.685, 'wp3': 0.48, 'wn3': 0.34, 'wpo': 0.48, 'wno': 0.3, 'wpk': 0.3, 'wnk': 0.3}: kit DRC errors {'M1.c1': 1}
wp3 0.48 -> 0.3        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wn3 0.34 -> 0.3        from refined  VDD 1.125 V, worst E 25.482 fJ
wn3 0.34 -> 0.73       from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wpo 0.48 -> 0.3        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wno 0.3 -> 0.34        from refined  VDD 1.100 V, worst E 24.476 fJ
wno 0.3 -> 0.73        from refined  VDD 1.100 V, worst E 25.428 fJ
wpk 0.3 -> 0.48        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wnk 0.3 -> 0.73        from refined  VDD 1.125 V, worst E 27.503 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.48 -> 0.3        from hand     VDD 0.775 V, worst E 42.322 fJ
wn1 0.3 -> 0.73        from hand     fails sign-off at mos_ss_1.08V_125C: does not hold with a 0.01 s clock period
wp2 0.4 -> 0.3         from hand     VDD 0.800 V, worst E 32.022 fJ  kept
wp2 0.3 -> 0.48        from refined  VDD 0.775 V, worst E 37.761 fJ
wn2 0.34 -> 0.3        from refined  fails sign-off at mos_ss_1.08V_125C: does not hold with a 0.01 s clock period
wn2 0.34 -> 0.685      from refined  mcs_dfftspck_1 at {'wp1': 0.48, 'wn1': 0.3, 'wp2': 0.3, 'wn2': 0.685, 'wp3': 0.48, 'wn3': 0.34, 'wpo': 0.48, 'wno': 0.34, 'wpk': 0.3, 'wnk': 0.3}: kit DRC errors {'M1.c1': 1}
wp3 0.48 -> 0.3        from refined  VDD 0.775 V, worst E 43.816 fJ
wn3 0.34 -> 0.3        from refined  VDD 0.850 V, worst E 28.821 fJ  kept
wn3 0.3 -> 0.73        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wpo 0.48 -> 0.3        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wno 0.34 -> 0.3        from refined  VDD 0.825 V, worst E 44.236 fJ
wno 0.34 -> 0.73       from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wpk 0.3 -> 0.48        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wnk 0.3 -> 0.73        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wp1 0.48 -> 0.3        from refined  VDD 0.825 V, worst E 43.718 fJ
wn1 0.3 -> 0.73        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wp2 0.3 -> 0.4         from refined  VDD 0.825 V, worst E 34.052 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.800 V, worst E 51.065 fJ
wn2 0.34 -> 0.3        from refined  VDD 0.825 V, worst E 42.226 fJ
wn2 0.34 -> 0.685      from refined  mcs_dfftspck_1 at {'wp1': 0.48, 'wn1': 0.3, 'wp2': 0.3, 'wn2': 0.685, 'wp3': 0.48, 'wn3': 0.3, 'wpo': 0.48, 'wno': 0.34, 'wpk': 0.3, 'wnk': 0.3}: kit DRC errors {'M1.c1': 1}
wp3 0.48 -> 0.3        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wn3 0.3 -> 0.34        from refined  VDD 0.800 V, worst E 32.022 fJ
wn3 0.3 -> 0.73        from refined  fails sign-off at mos_ff_1.32V_125C: does not hold with a 0.01 s clock period
wpo 0.48 -> 0.3        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wno 0.34 -> 0.3        from refined  VDD 0.825 V, worst E 44.236 fJ
wno 0.34 -> 0.73       from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wpk 0.3 -> 0.48        from refined  fails sign-off at mos_ss_1.08V_125C at 1 ns
wnk 0.3 -> 0.73        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
```

![energy](figures/mcs_dfftspck_1_energy_vs_freq.png)
![vdd](figures/mcs_dfftspck_1_vdd_vs_freq.png)

## Cost

Full sweep: 820.2 s wall on 8 jobs, 1742 simulations run (2493 from the cache), 1228.4 s of simulation time summed over jobs, 962.2 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspck_1`)

```
target_hz 1e+09
vdd 1.075
size.wn1 0.3
size.wn2 0.34
size.wn3 0.34
size.wnk 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.48
size.wp3 0.48
size.wpk 0.3
size.wpo 0.48
energy_fj 23.2494
energy_at mos_ff:1.1:125
delay_ps 640.782
delay_at mos_ss:0.9:-40
area_um2 21.7728
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
