# Sizing report: mcs_dfrtspc_2

Made by `python -m mcs.sweep mcs_dfrtspc_2 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_dfrtspc_2 --bench` (benchmark); tables and figures are copied from build/mcs_dfrtspc_2/sweep/result.json by `python -m mcs.plots mcs_dfrtspc_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, wpr 0.3-0.48, lp1 0.13-0.26, lp3 0.13-0.26, lpr 0.13-0.26 um (found by the generator's own check; lp1, lp3, lpr are gate lengths, tried up to twice the minimum). The candidates are the hand sizes, every size at its minimum, and every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1995 MHz, min 1778 MHz, max 1995 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | refined | 0.625 | 6.067 | mos_ff:1.1:125 | 44353.3 | mos_ss:0.9:-40 | 2505.1 | 25.40 |
| 31.6 | min | 0.675 | 6.568 | mos_ff:1.1:125 | 13879.5 | mos_ss:0.9:-40 | 1435.9 | 23.59 |
| 100 | min | 0.750 | 7.864 | mos_ff:1.1:125 | 4355.8 | mos_ss:0.9:-40 | 883.4 | 23.59 |
| 316 | min | 0.850 | 10.132 | mos_ff:1.1:125 | 1626.5 | mos_ss:0.9:-40 | 547.3 | 23.59 |
| 1000 | min | 1.025 | 14.833 | mos_ff:1.1:125 | 611.2 | mos_ss:0.9:-40 | 311.2 | 23.59 |
| 1995 | hand | 1.200 | 23.354 | mos_ff:1.1:125 | 288.3 | mos_ss:0.9:-40 | 186.1 | 23.59 |
| 2000 | hand | 1.200 | 23.351 | mos_ff:1.1:125 | 288.1 | mos_ss:0.9:-40 | 186.1 | 23.59 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 28.063 | 6.067 @ 0.625 V (refined) | 67.518 |
| 31.6 | 24.748 | 6.568 @ 0.675 V (min) | 59.482 |
| 100 | 23.715 | 7.864 @ 0.750 V (min) | 56.742 |
| 316 | 23.625 | 10.132 @ 0.850 V (min) | 55.911 |
| 1000 | 23.467 | 14.833 @ 1.025 V (min) | 55.306 |
| 1995 | 23.354 | 23.354 @ 1.200 V (hand) | 55.164 |
| 2000 | 23.351 | 23.351 @ 1.200 V (hand) | 55.163 |

## Every candidate

```
    2000 MHz hand  VDD 1.200 V  worst E 23.351 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 288.1 ps at mos_ss:0.9:-40
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(3, 0, None), (9, 0, None)]
    2000 MHz max   VDD 1.200 V  worst E 23.728 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 291.4 ps at mos_ss:0.9:-40
    1995 MHz hand  VDD 1.200 V  worst E 23.354 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 288.3 ps at mos_ss:0.9:-40
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(9, 0, None)]
    1995 MHz max   VDD 1.200 V  worst E 23.731 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 291.6 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 1.000 V  worst E 15.997 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 589.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.025 V  worst E 14.833 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 611.2 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.000 V  worst E 16.256 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 586.1 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.825 V  worst E 10.796 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1808.0 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.850 V  worst E 10.132 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1626.5 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.825 V  worst E 10.972 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1771.2 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.725 V  worst E 8.315 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5351.5 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 7.864 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4355.8 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.725 V  worst E 8.458 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5212.6 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.675 V  worst E 7.457 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 12331.0 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 6.568 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 13879.5 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.675 V  worst E 7.608 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 11761.1 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.625 V  worst E 7.206 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 36436.2 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 6.326 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 41908.1 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.625 V  worst E 7.475 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 33887.4 ps at mos_ss:0.9:-40
      10 MHz refined VDD 0.625 V  worst E 6.067 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 44353.3 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 1.025 V, worst E 15.339 fJ
wn1 0.3 -> 0.34        from min      VDD 1.025 V, worst E 14.875 fJ
wp2 0.3 -> 0.4         from min      VDD 1.025 V, worst E 15.065 fJ
wp2 0.3 -> 0.48        from min      VDD 1.025 V, worst E 15.253 fJ
wn2 0.3 -> 0.34        from min      VDD 1.025 V, worst E 14.973 fJ
wp3 0.3 -> 0.48        from min      VDD 1.025 V, worst E 15.076 fJ
wn3 0.3 -> 0.34        from min      VDD 1.025 V, worst E 15.059 fJ
wpo 0.3 -> 0.48        from min      VDD 1.025 V, worst E 15.330 fJ
wno 0.3 -> 0.34        from min      VDD 1.025 V, worst E 14.952 fJ
wpr 0.3 -> 0.48        from min      VDD 1.025 V, worst E 14.945 fJ
lp1 0.13 -> 0.26       from min      VDD 1.025 V, worst E 15.541 fJ
lp3 0.13 -> 0.26       from min      VDD 1.050 V, worst E 16.043 fJ
lpr 0.13 -> 0.26       from min      VDD 1.025 V, worst E 14.872 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.625 V, worst E 6.527 fJ
wn1 0.3 -> 0.34        from min      VDD 0.625 V, worst E 6.342 fJ
wp2 0.3 -> 0.4         from min      VDD 0.625 V, worst E 6.382 fJ
wp2 0.3 -> 0.48        from min      VDD 0.625 V, worst E 6.467 fJ
wn2 0.3 -> 0.34        from min      VDD 0.625 V, worst E 6.376 fJ
wp3 0.3 -> 0.48        from min      VDD 0.625 V, worst E 6.524 fJ
wn3 0.3 -> 0.34        from min      VDD 0.625 V, worst E 6.397 fJ
wpo 0.3 -> 0.48        from min      VDD 0.625 V, worst E 6.575 fJ
wno 0.3 -> 0.34        from min      VDD 0.625 V, worst E 6.375 fJ
wpr 0.3 -> 0.48        from min      VDD 0.625 V, worst E 6.517 fJ
lp1 0.13 -> 0.26       from min      VDD 0.625 V, worst E 6.455 fJ
lp3 0.13 -> 0.26       from min      VDD 0.625 V, worst E 6.256 fJ  kept
lpr 0.13 -> 0.26       from refined  VDD 0.625 V, worst E 6.067 fJ  kept
wp1 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.294 fJ
wn1 0.3 -> 0.34        from refined  VDD 0.625 V, worst E 6.085 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.625 V, worst E 6.154 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.223 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.625 V, worst E 6.130 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.278 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.625 V, worst E 6.138 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.289 fJ
wno 0.3 -> 0.34        from refined  VDD 0.625 V, worst E 6.114 fJ
wpr 0.3 -> 0.48        from refined  VDD 0.625 V, worst E 6.140 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.625 V, worst E 6.232 fJ
lp3 0.26 -> 0.13       from refined  VDD 0.625 V, worst E 6.144 fJ
lpr 0.26 -> 0.13       from refined  VDD 0.625 V, worst E 6.256 fJ
```

![energy](figures/mcs_dfrtspc_2_energy_vs_freq.png)
![vdd](figures/mcs_dfrtspc_2_vdd_vs_freq.png)

## Cost

Full sweep: 502.2 s wall on 8 jobs, 4828 simulations run (1169 from the cache), 2700.5 s of simulation time summed over jobs, 373.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfrtspc_2`)

```
target_hz 1e+09
vdd 1.025
size.lp1 0.13
size.lp3 0.13
size.lpr 0.13
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
size.wpr 0.3
energy_fj 14.8327
energy_at mos_ff:1.1:125
delay_ps 611.212
delay_at mos_ss:0.9:-40
area_um2 23.5872
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
