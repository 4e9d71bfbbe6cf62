# Sizing report: mcs_dfrtspc_1

Made by `python -m mcs.sweep mcs_dfrtspc_1 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_dfrtspc_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfrtspc_1/sweep/result.json by `python -m mcs.plots mcs_dfrtspc_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, wpr 0.3-0.48, lp1 0.13-0.26, lp3 0.13-0.26, lpr 0.13-0.26 um (found by the generator's own check; lp1, lp3, lpr are gate lengths, tried up to twice the minimum). The candidates are the hand sizes, every size at its minimum, and every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2239 MHz (hand 2239 MHz, min 1995 MHz, max 2239 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | refined | 0.600 | 5.211 | mos_ff:1.1:125 | 61912.8 | mos_ss:0.9:-40 | 2987.1 | 23.59 |
| 31.6 | min | 0.650 | 5.603 | mos_ff:1.1:125 | 18329.1 | mos_ss:0.9:-40 | 1678.6 | 21.77 |
| 100 | min | 0.725 | 6.752 | mos_ff:1.1:125 | 5327.9 | mos_ss:0.9:-40 | 983.9 | 21.77 |
| 316 | min | 0.825 | 8.778 | mos_ff:1.1:125 | 1863.5 | mos_ss:0.9:-40 | 585.2 | 21.77 |
| 1000 | refined | 0.975 | 12.760 | mos_ff:1.1:125 | 687.4 | mos_ss:0.9:-40 | 334.8 | 21.77 |
| 2000 | min | 1.175 | 17.993 | mos_ff:1.1:125 | 367.8 | mos_ss:0.9:-40 | 217.5 | 21.77 |
| 2239 | hand | 1.175 | 20.250 | mos_ff:1.1:125 | 299.6 | mos_ss:0.9:-40 | 190.3 | 21.77 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 25.630 | 5.211 @ 0.600 V (refined) | 67.518 |
| 31.6 | 22.534 | 5.603 @ 0.650 V (min) | 59.482 |
| 100 | 21.565 | 6.752 @ 0.725 V (min) | 56.742 |
| 316 | 21.419 | 8.778 @ 0.825 V (min) | 55.911 |
| 1000 | 21.285 | 12.760 @ 0.975 V (refined) | 55.306 |
| 2000 | 21.192 | 17.993 @ 1.175 V (min) | 55.163 |
| 2239 | 21.163 | 20.250 @ 1.175 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    2239 MHz hand  VDD 1.175 V  worst E 20.250 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 299.6 ps at mos_ss:0.9:-40
    2239 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(3, 0, None), (6, 0, None), (9, 0, None)]
    2239 MHz max   VDD 1.175 V  worst E 20.604 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 302.6 ps at mos_ss:0.9:-40
    2000 MHz hand  VDD 1.125 V  worst E 18.523 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 342.7 ps at mos_ss:0.9:-40
    2000 MHz min   VDD 1.175 V  worst E 17.993 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 367.8 ps at mos_ss:0.9:-40
    2000 MHz max   VDD 1.125 V  worst E 18.847 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 346.9 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 13.843 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 607.9 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 12.963 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 652.6 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.975 V  worst E 14.086 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 612.6 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.800 V  worst E 9.265 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1834.8 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.825 V  worst E 8.778 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1863.5 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.800 V  worst E 9.429 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1847.5 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.725 V  worst E 7.599 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4589.9 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.725 V  worst E 6.752 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5327.9 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.700 V  worst E 7.201 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6148.3 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.650 V  worst E 6.319 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 16255.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 5.603 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 18329.1 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.650 V  worst E 6.461 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 15868.2 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 6.060 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 53873.8 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 5.778 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 37159.9 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.600 V  worst E 6.310 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 51016.2 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.975 V  worst E 12.760 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 687.4 ps at mos_ss:0.9:-40
      10 MHz refined VDD 0.600 V  worst E 5.211 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 61912.8 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.975 V, worst E 12.760 fJ  kept
wn1 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.798 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.975 V, worst E 12.975 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 13.150 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.889 fJ
wp3 0.3 -> 0.48        from refined  VDD 1.000 V, worst E 13.676 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.971 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 12.968 fJ
wno 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.811 fJ
wpr 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 12.844 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.975 V, worst E 13.697 fJ
lp3 0.13 -> 0.26       from refined  VDD 1.000 V, worst E 13.743 fJ
lpr 0.13 -> 0.26       from refined  VDD 0.975 V, worst E 12.795 fJ
wp1 0.48 -> 0.3        from refined  VDD 1.000 V, worst E 12.963 fJ
wn1 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.798 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.975 V, worst E 12.975 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 13.150 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.889 fJ
wp3 0.3 -> 0.48        from refined  VDD 1.000 V, worst E 13.676 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.971 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 12.968 fJ
wno 0.3 -> 0.34        from refined  VDD 0.975 V, worst E 12.811 fJ
wpr 0.3 -> 0.48        from refined  VDD 0.975 V, worst E 12.844 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.975 V, worst E 13.697 fJ
lp3 0.13 -> 0.26       from refined  VDD 1.000 V, worst E 13.743 fJ
lpr 0.13 -> 0.26       from refined  VDD 0.975 V, worst E 12.795 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.625 V, worst E 5.985 fJ
wn1 0.3 -> 0.34        from min      VDD 0.625 V, worst E 5.795 fJ
wp2 0.3 -> 0.4         from min      VDD 0.600 V, worst E 5.394 fJ  kept
wp2 0.4 -> 0.48        from refined  VDD 0.600 V, worst E 5.458 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.445 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.079 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.473 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.509 fJ
wno 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.417 fJ
wpr 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.571 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.600 V, worst E 5.513 fJ
lp3 0.13 -> 0.26       from refined  VDD 0.600 V, worst E 5.382 fJ  kept
lpr 0.13 -> 0.26       from refined  VDD 0.600 V, worst E 5.211 fJ  kept
wp1 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.415 fJ
wn1 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.228 fJ
wp2 0.4 -> 0.3         from refined  VDD 0.625 V, worst E 5.565 fJ
wp2 0.4 -> 0.48        from refined  VDD 0.600 V, worst E 5.267 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.266 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 5.816 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.279 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.315 fJ
wno 0.3 -> 0.34        from refined  VDD 0.600 V, worst E 5.234 fJ
wpr 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.275 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.600 V, worst E 5.342 fJ
lp3 0.26 -> 0.13       from refined  VDD 0.600 V, worst E 5.222 fJ
lpr 0.26 -> 0.13       from refined  VDD 0.600 V, worst E 5.382 fJ
```

![energy](figures/mcs_dfrtspc_1_energy_vs_freq.png)
![vdd](figures/mcs_dfrtspc_1_vdd_vs_freq.png)

## Cost

Full sweep: 912.8 s wall on 6 jobs, 5236 simulations run (2119 from the cache), 3062.6 s of simulation time summed over jobs, 690.1 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfrtspc_1`)

```
target_hz 1e+09
vdd 0.975
size.lp1 0.13
size.lp3 0.13
size.lpr 0.13
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.48
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
size.wpr 0.3
energy_fj 12.7603
energy_at mos_ff:1.1:125
delay_ps 687.445
delay_at mos_ss:0.9:-40
area_um2 21.7728
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
