# Sizing report: mcs_dfftspc_1

Made by `python -m mcs.sweep mcs_dfftspc_1 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_dfftspc_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspc_1/sweep/result.json by `python -m mcs.plots mcs_dfftspc_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, lp1 0.13-0.26, lp3 0.13-0.26 um (found by the generator's own check; lp1, lp3 are gate lengths, tried up to twice the minimum). The candidates are the hand sizes, every size at its minimum, and every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 2239 MHz, max 2512 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.575 | 4.439 | mos_ff:1.1:125 | 63522.1 | mos_ss:0.9:-40 | 2788.3 | 18.14 |
| 31.6 | min | 0.625 | 4.935 | mos_ff:1.1:125 | 20063.7 | mos_ss:0.9:-40 | 1708.5 | 18.14 |
| 100 | min | 0.700 | 6.098 | mos_ff:1.1:125 | 5794.4 | mos_ss:0.9:-40 | 973.3 | 18.14 |
| 316 | min | 0.775 | 7.531 | mos_ff:1.1:125 | 2269.2 | mos_ss:0.9:-40 | 636.1 | 18.14 |
| 1000 | refined | 0.900 | 10.669 | mos_ff:1.1:125 | 798.7 | mos_ss:0.9:-40 | 369.4 | 18.14 |
| 2000 | min | 1.125 | 16.101 | mos_ff:1.1:125 | 357.6 | mos_ss:0.9:-40 | 214.8 | 18.14 |
| 2512 | hand | 1.150 | 18.869 | mos_ff:1.1:125 | 284.0 | mos_ss:0.9:-40 | 182.7 | 18.14 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 22.947 | 4.439 @ 0.575 V (min) | 67.518 |
| 31.6 | 21.300 | 4.935 @ 0.625 V (min) | 59.482 |
| 100 | 20.884 | 6.098 @ 0.700 V (min) | 56.742 |
| 316 | 20.789 | 7.531 @ 0.775 V (min) | 55.911 |
| 1000 | 20.725 | 10.669 @ 0.900 V (refined) | 55.306 |
| 2000 | 20.673 | 16.101 @ 1.125 V (min) | 55.163 |
| 2512 | 20.631 | 18.869 @ 1.150 V (hand) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2512 MHz hand  VDD 1.150 V  worst E 18.869 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 284.0 ps at mos_ss:0.9:-40
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(3, 0, None), (6, 0, None), (9, 0, None)]
    2512 MHz max   VDD 1.150 V  worst E 19.184 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 284.6 ps at mos_ss:0.9:125
    2000 MHz hand  VDD 1.075 V  worst E 16.442 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 353.5 ps at mos_ss:0.9:-40
    2000 MHz min   VDD 1.125 V  worst E 16.101 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 357.6 ps at mos_ss:0.9:-40
    2000 MHz max   VDD 1.075 V  worst E 16.713 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 353.1 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.900 V  worst E 11.427 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 725.5 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 0.950 V  worst E 11.398 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 689.0 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.900 V  worst E 11.611 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 724.4 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 7.883 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2232.1 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.775 V  worst E 7.531 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2269.2 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.750 V  worst E 8.008 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2215.6 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 6.342 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6408.2 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 6.098 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5794.4 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 6.442 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6294.7 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 5.101 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 24916.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.625 V  worst E 4.935 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20063.7 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 5.640 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17416.5 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 5.061 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 57844.6 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.575 V  worst E 4.439 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 63522.1 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 5.182 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 57354.3 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.900 V  worst E 10.669 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 798.7 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.925 V, worst E 11.178 fJ  kept
wn1 0.3 -> 0.34        from refined  VDD 0.925 V, worst E 11.219 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.925 V, worst E 11.360 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.510 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.900 V, worst E 10.669 fJ  kept
wp3 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.480 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.925 V, worst E 11.471 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.479 fJ
wno 0.3 -> 0.34        from refined  VDD 0.900 V, worst E 10.712 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.925 V, worst E 11.994 fJ
lp3 0.13 -> 0.26       from refined  VDD 0.925 V, worst E 11.557 fJ
wp1 0.48 -> 0.3        from refined  VDD 0.950 V, worst E 11.513 fJ
wn1 0.3 -> 0.34        from refined  VDD 0.900 V, worst E 10.710 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.925 V, worst E 11.471 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.621 fJ
wn2 0.34 -> 0.3        from refined  VDD 0.925 V, worst E 11.178 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.480 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.925 V, worst E 11.471 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.925 V, worst E 11.479 fJ
wno 0.3 -> 0.34        from refined  VDD 0.900 V, worst E 10.712 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.925 V, worst E 11.994 fJ
lp3 0.13 -> 0.26       from refined  VDD 0.925 V, worst E 11.557 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.575 V, worst E 4.607 fJ
wn1 0.3 -> 0.34        from min      VDD 0.600 V, worst E 4.846 fJ
wp2 0.3 -> 0.4         from min      VDD 0.600 V, worst E 4.910 fJ
wp2 0.3 -> 0.48        from min      VDD 0.600 V, worst E 4.979 fJ
wn2 0.3 -> 0.34        from min      VDD 0.575 V, worst E 4.487 fJ
wp3 0.3 -> 0.48        from min      VDD 0.575 V, worst E 4.566 fJ
wn3 0.3 -> 0.34        from min      VDD 0.575 V, worst E 4.508 fJ
wpo 0.3 -> 0.48        from min      VDD 0.575 V, worst E 4.552 fJ
wno 0.3 -> 0.34        from min      VDD 0.575 V, worst E 4.460 fJ
lp1 0.13 -> 0.26       from min      VDD 0.575 V, worst E 4.517 fJ
lp3 0.13 -> 0.26       from min      VDD 0.575 V, worst E 4.445 fJ
```

![energy](figures/mcs_dfftspc_1_energy_vs_freq.png)
![vdd](figures/mcs_dfftspc_1_vdd_vs_freq.png)

## Cost

Full sweep: 582.8 s wall on 8 jobs, 4474 simulations run (1124 from the cache), 2371.2 s of simulation time summed over jobs, 444.4 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspc_1`)

```
target_hz 1e+09
vdd 0.9
size.lp1 0.13
size.lp3 0.13
size.wn1 0.3
size.wn2 0.34
size.wn3 0.3
size.wno 0.3
size.wp1 0.48
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
energy_fj 10.6693
energy_at mos_ff:1.1:125
delay_ps 798.689
delay_at mos_ss:0.9:-40
area_um2 18.144
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
