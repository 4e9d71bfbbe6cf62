# Sizing report: mcs_dfftspc_2

Made by `python -m mcs.sweep mcs_dfftspc_2 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_dfftspc_2 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspc_2/sweep/result.json by `python -m mcs.plots mcs_dfftspc_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, lp1 0.13-0.26, lp3 0.13-0.26 um (found by the generator's own check; lp1, lp3 are gate lengths, tried up to twice the minimum). The candidates are the hand sizes, every size at its minimum, and every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 2239 MHz, max 2512 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | refined | 0.575 | 4.862 | mos_ff:1.1:125 | 61861.5 | mos_ss:0.9:-40 | 3198.2 | 19.96 |
| 31.6 | min | 0.625 | 5.394 | mos_ff:1.1:125 | 20917.3 | mos_ss:0.9:-40 | 1785.9 | 19.96 |
| 100 | min | 0.700 | 6.644 | mos_ff:1.1:125 | 5941.1 | mos_ss:0.9:-40 | 1019.8 | 19.96 |
| 316 | min | 0.800 | 8.738 | mos_ff:1.1:125 | 1947.3 | mos_ss:0.9:-40 | 593.1 | 19.96 |
| 1000 | min | 0.950 | 12.385 | mos_ff:1.1:125 | 748.2 | mos_ss:0.9:-40 | 341.6 | 19.96 |
| 2000 | min | 1.150 | 18.323 | mos_ff:1.1:125 | 346.9 | mos_ss:0.9:-40 | 212.9 | 19.96 |
| 2512 | hand | 1.175 | 21.627 | mos_ff:1.1:125 | 274.6 | mos_ss:0.9:125 | 179.8 | 19.96 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 25.296 | 4.862 @ 0.575 V (refined) | 67.518 |
| 31.6 | 23.333 | 5.394 @ 0.625 V (min) | 59.482 |
| 100 | 22.820 | 6.644 @ 0.700 V (min) | 56.742 |
| 316 | 22.835 | 8.738 @ 0.800 V (min) | 55.911 |
| 1000 | 22.749 | 12.385 @ 0.950 V (min) | 55.306 |
| 2000 | 22.684 | 18.323 @ 1.150 V (min) | 55.163 |
| 2512 | 22.618 | 21.627 @ 1.175 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    2512 MHz hand  VDD 1.175 V  worst E 21.627 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 274.6 ps at mos_ss:0.9:125
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(3, 0, None), (6, 0, None), (9, 0, None)]
    2512 MHz max   VDD 1.175 V  worst E 21.954 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 277.8 ps at mos_ss:0.9:125
    2000 MHz hand  VDD 1.100 V  worst E 18.897 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 338.4 ps at mos_ss:0.9:-40
    2000 MHz min   VDD 1.150 V  worst E 18.323 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 346.9 ps at mos_ss:0.9:-40
    2000 MHz max   VDD 1.100 V  worst E 19.182 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 341.8 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.925 V  worst E 13.234 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 679.1 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 0.950 V  worst E 12.385 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 748.2 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.925 V  worst E 13.429 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 687.9 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.775 V  worst E 9.233 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1976.9 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.800 V  worst E 8.738 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1947.3 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.775 V  worst E 9.367 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1991.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 6.960 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6494.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 6.644 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5941.1 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 7.061 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6518.5 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 6.093 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17539.8 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.625 V  worst E 5.394 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20917.3 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 6.182 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17680.8 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 5.642 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 58675.0 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 5.332 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 43898.4 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 5.771 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 59000.7 ps at mos_ss:0.9:-40
      10 MHz refined VDD 0.575 V  worst E 4.862 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 61861.5 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.950 V, worst E 12.796 fJ
wn1 0.3 -> 0.34        from min      VDD 0.950 V, worst E 12.429 fJ
wp2 0.3 -> 0.4         from min      VDD 0.975 V, worst E 13.264 fJ
wp2 0.3 -> 0.48        from min      VDD 0.975 V, worst E 13.426 fJ
wn2 0.3 -> 0.34        from min      VDD 0.950 V, worst E 12.501 fJ
wp3 0.3 -> 0.48        from min      VDD 0.950 V, worst E 12.595 fJ
wn3 0.3 -> 0.34        from min      VDD 0.975 V, worst E 13.268 fJ
wpo 0.3 -> 0.48        from min      VDD 0.975 V, worst E 13.471 fJ
wno 0.3 -> 0.34        from min      VDD 0.950 V, worst E 12.478 fJ
lp1 0.13 -> 0.26       from min      VDD 0.975 V, worst E 13.581 fJ
lp3 0.13 -> 0.26       from min      VDD 1.000 V, worst E 14.158 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.48        from min      VDD 0.575 V, worst E 5.086 fJ  kept
wn1 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 5.104 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.575 V, worst E 5.166 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.575 V, worst E 5.227 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 5.132 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.650 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 5.157 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.575 V, worst E 5.298 fJ
wno 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 5.126 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.575 V, worst E 5.197 fJ
lp3 0.13 -> 0.26       from refined  VDD 0.575 V, worst E 5.031 fJ  kept
wp1 0.48 -> 0.3        from refined  VDD 0.575 V, worst E 4.862 fJ  kept
wn1 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 4.879 fJ
wp2 0.3 -> 0.4         from refined  VDD 0.575 V, worst E 4.973 fJ
wp2 0.3 -> 0.48        from refined  VDD 0.575 V, worst E 5.008 fJ
wn2 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 4.914 fJ
wp3 0.3 -> 0.48        from refined  VDD 0.600 V, worst E 5.498 fJ
wn3 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 4.932 fJ
wpo 0.3 -> 0.48        from refined  VDD 0.575 V, worst E 5.048 fJ
wno 0.3 -> 0.34        from refined  VDD 0.575 V, worst E 4.899 fJ
lp1 0.13 -> 0.26       from refined  VDD 0.575 V, worst E 4.948 fJ
lp3 0.26 -> 0.13       from refined  VDD 0.600 V, worst E 5.332 fJ
```

![energy](figures/mcs_dfftspc_2_energy_vs_freq.png)
![vdd](figures/mcs_dfftspc_2_vdd_vs_freq.png)

## Cost

Full sweep: 679.9 s wall on 8 jobs, 4711 simulations run (887 from the cache), 2444.2 s of simulation time summed over jobs, 548.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspc_2`)

```
target_hz 1e+09
vdd 0.95
size.lp1 0.13
size.lp3 0.13
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
energy_fj 12.3848
energy_at mos_ff:1.1:125
delay_ps 748.151
delay_at mos_ss:0.9:-40
area_um2 19.9584
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
