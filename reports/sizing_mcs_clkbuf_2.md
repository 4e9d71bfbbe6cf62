# Sizing report: mcs_clkbuf_2

Made by `python -m mcs.sweep mcs_clkbuf_2 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_2 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_2/sweep/result.json by `python -m mcs.plots mcs_clkbuf_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 35 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=35fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.005, wn2 0.3-0.635 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=35fF edge=50ps | 1.075 | 30.4721 | 343.623 | 14.5152 | 0.53 | 0.53 | 0.7 | 0.7 |
| now | seq10-phases load=35fF slew2080=30ps | 1.05 | 27.9738 | 328.434 | 14.5152 | 0.53 | 0.3 | 1.01 | 0.7 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1259 MHz (hand 1259 MHz, min 1000 MHz); it is added to the list of clocks.

Candidate `max` dropped: mcs_clkbuf_2 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.005, 'wn2': 0.635}: kit LVS mcs_clkbuf_2 <-> MCS_CLKBUF_2: NoMatch

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 9.396 | mos_ff:1.1:125 | 27193.6 | mos_ss:0.9:-40 | 1975.9 | 14.52 |
| 100 | min | 0.750 | 12.241 | mos_ff:1.1:125 | 3755.4 | mos_ss:0.9:-40 | 825.8 | 14.52 |
| 1000 | refined | 1.050 | 27.974 | mos_ff:1.1:125 | 328.4 | mos_ss:0.9:-40 | 182.3 | 14.52 |
| 1259 | hand | 1.150 | 35.488 | mos_ff:1.1:125 | 276.4 | mos_ss:0.9:-40 | 169.7 | 14.52 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 44.320 | 9.396 @ 0.625 V (min) | 69.040 |
| 100 | 39.184 | 12.241 @ 0.750 V (min) | 58.384 |
| 1000 | 38.790 | 27.974 @ 1.050 V (refined) | 56.747 |
| 1259 | 38.773 | 35.488 @ 1.150 V (hand) | 56.658 |

## Every candidate

```
    1259 MHz hand  VDD 1.150 V  worst E 35.488 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 276.4 ps at mos_ss:0.9:-40
    1259 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('at_launch', 1, 1, None), ('at_launch', 3, 0, None), ('at_launch', 5, 1, None), ('at_launch', 6, 0, None), ('at_launch', 7, 1, None), ('at_launch', 9, 0, None)]
    1000 MHz hand  VDD 1.075 V  worst E 30.884 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 343.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.200 V  worst E 31.412 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 349.5 ps at mos_ss:0.9:25
     100 MHz hand  VDD 0.700 V  worst E 13.075 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3770.4 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 12.241 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3755.4 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 11.186 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 22672.7 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 9.396 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 27193.6 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 1.050 V  worst E 27.974 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 328.4 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.7 -> 0.3         from hand     fails sign-off at mos_ss_0.972V_125C at 1 ns
wp1 0.7 -> 1.01        from hand     VDD 1.025 V, worst E 28.348 fJ  kept
wn1 0.53 -> 0.3        from refined  cannot beat 28.3482 fJ: draws 35.7451 fJ at mos_ff:1.1:125 already at 1.15 V, the lowest supply its screen passes
wn1 0.53 -> 0.89       from refined  cannot beat 28.3482 fJ: draws 28.9 fJ at mos_ff:1.1:125 already at 1.025 V, the lowest supply its screen passes
wp2 0.7 -> 0.3         from refined  cannot beat 28.3482 fJ: draws 32.3988 fJ at mos_ff:1.1:125 already at 1.15 V, the lowest supply its screen passes
wp2 0.7 -> 1.005       from refined  mcs_clkbuf_2 at {'wp1': 1.01, 'wn1': 0.53, 'wp2': 1.005, 'wn2': 0.53}: kit LVS mcs_clkbuf_2 <-> MCS_CLKBUF_2: NoMatch
wn2 0.53 -> 0.3        from refined  VDD 1.050 V, worst E 27.974 fJ  kept
wn2 0.3 -> 0.635       from refined  cannot beat 27.9738 fJ: draws 30.6138 fJ at mos_ff:1.1:125 already at 1.05 V, the lowest supply its screen passes
wp1 1.01 -> 0.3        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wp1 1.01 -> 0.7        from refined  cannot beat 27.9738 fJ: draws 30.2827 fJ at mos_ff:1.1:125 already at 1.1 V, the lowest supply its screen passes
wn1 0.53 -> 0.3        from refined  cannot beat 27.9738 fJ: draws 30.4136 fJ at mos_ff:1.1:125 already at 1.1 V, the lowest supply its screen passes
wn1 0.53 -> 0.89       from refined  cannot beat 27.9738 fJ: draws 28.5388 fJ at mos_ff:1.1:125 already at 1.05 V, the lowest supply its screen passes
wp2 0.7 -> 0.3         from refined  cannot beat 27.9738 fJ: draws 28.9589 fJ at mos_ff:1.1:125 already at 1.125 V, the lowest supply its screen passes
wp2 0.7 -> 1.005       from refined  mcs_clkbuf_2 at {'wp1': 1.01, 'wn1': 0.53, 'wp2': 1.005, 'wn2': 0.3}: kit LVS mcs_clkbuf_2 <-> MCS_CLKBUF_2: NoMatch
wn2 0.3 -> 0.53        from refined  cannot beat 27.9738 fJ: draws 28.3482 fJ at mos_ff:1.1:125 already at 1.025 V, the lowest supply its screen passes
wn2 0.3 -> 0.635       from refined  cannot beat 27.9738 fJ: draws 30.6138 fJ at mos_ff:1.1:125 already at 1.05 V, the lowest supply its screen passes
```

![energy](figures/mcs_clkbuf_2_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_2_vdd_vs_freq.png)

## Cost

Full sweep: 2159.0 s wall on 2 jobs, 1322 simulations run (266 from the cache), 3070.7 s of simulation time summed over jobs, 717.6 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_2`)

```
target_hz 1e+09
vdd 1.05
size.wn1 0.53
size.wn2 0.3
size.wp1 1.01
size.wp2 0.7
energy_fj 27.9738
energy_at mos_ff:1.1:125
delay_ps 328.434
delay_at mos_ss:0.9:-40
area_um2 14.5152
bench seq10-phases load=35fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
