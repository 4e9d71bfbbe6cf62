# Sizing report: mcs_clkbuf_1

Made by `python -m mcs.sweep mcs_clkbuf_1 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_1 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_1/sweep/result.json by `python -m mcs.plots mcs_clkbuf_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 20 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=20fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.005, wn2 0.3-0.635 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=20fF edge=50ps | 1.125 | 16.5081 | 328.558 | 10.8864 | 0.3 | 0.3 | 0.3 | 0.3 |
| now | seq10-phases load=20fF slew2080=30ps | 1.125 | 16.771 | 328.209 | 10.8864 | 0.3 | 0.3 | 0.3 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1413 MHz, min 1122 MHz); it is added to the list of clocks.

Candidate `max` dropped: mcs_clkbuf_1 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.005, 'wn2': 0.635}: kit LVS mcs_clkbuf_1 <-> MCS_CLKBUF_1: NoMatch

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 5.370 | mos_ff:1.1:125 | 36153.0 | mos_ss:0.9:-40 | 1853.9 | 10.89 |
| 100 | min | 0.725 | 7.011 | mos_ff:1.1:125 | 3775.6 | mos_ss:0.9:-40 | 721.7 | 10.89 |
| 1000 | min | 1.125 | 16.771 | mos_ff:1.1:125 | 328.2 | mos_ss:0.9:-40 | 188.5 | 10.89 |
| 1413 | hand | 1.175 | 22.243 | mos_ff:1.1:125 | 238.4 | mos_ss:0.9:-40 | 148.5 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 26.724 | 5.370 @ 0.600 V (min) | 69.040 |
| 100 | 23.535 | 7.011 @ 0.725 V (min) | 58.384 |
| 1000 | 23.245 | 16.771 @ 1.125 V (min) | 56.747 |
| 1413 | 23.231 | 22.243 @ 1.175 V (hand) | 56.607 |

## Every candidate

```
    1413 MHz hand  VDD 1.175 V  worst E 22.243 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 238.4 ps at mos_ss:0.9:-40
    1413 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('at_launch', 1, 1, None), ('at_launch', 3, 0, None), ('at_launch', 5, 1, None), ('at_launch', 6, 0, None), ('at_launch', 7, 1, None), ('at_launch', 9, 0, None)]
    1000 MHz hand  VDD 1.050 V  worst E 17.671 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 344.3 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.125 V  worst E 16.771 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 328.2 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 7.878 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3660.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.725 V  worst E 7.011 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3775.6 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 6.784 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 24033.0 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 5.370 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 36153.0 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp1 0.3 -> 0.5         from min      cannot beat 16.771 fJ: draws 17.0528 fJ at mos_ff:1.1:125 already at 1.125 V, the lowest supply its screen passes
wp1 0.3 -> 1.01        from min      cannot beat 16.771 fJ: draws 17.8043 fJ at mos_ff:1.1:125 already at 1.125 V, the lowest supply its screen passes
wn1 0.3 -> 0.36        from min      cannot beat 16.771 fJ: draws 16.8769 fJ at mos_ff:1.1:125 already at 1.125 V, the lowest supply its screen passes
wn1 0.3 -> 0.89        from min      cannot beat 16.771 fJ: draws 17.8156 fJ at mos_ff:1.1:125 already at 1.125 V, the lowest supply its screen passes
wp2 0.3 -> 0.7         from min      cannot beat 16.771 fJ: draws 20.4492 fJ at mos_ff:1.1:125 already at 1.175 V, the lowest supply its screen passes
wp2 0.3 -> 1.005       from min      mcs_clkbuf_1 at {'wp1': 0.3, 'wn1': 0.3, 'wp2': 1.005, 'wn2': 0.3}: kit LVS mcs_clkbuf_1 <-> MCS_CLKBUF_1: NoMatch
wn2 0.3 -> 0.53        from min      cannot beat 16.771 fJ: draws 18.8512 fJ at mos_ff:1.1:125 already at 1.15 V, the lowest supply its screen passes
wn2 0.3 -> 0.635       from min      cannot beat 16.771 fJ: draws 19.4704 fJ at mos_ff:1.1:125 already at 1.15 V, the lowest supply its screen passes
```

![energy](figures/mcs_clkbuf_1_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_1_vdd_vs_freq.png)

## Cost

Full sweep: 1706.4 s wall on 2 jobs, 1160 simulations run (137 from the cache), 2889.7 s of simulation time summed over jobs, 340.4 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_1`)

```
target_hz 1e+09
vdd 1.125
size.wn1 0.3
size.wn2 0.3
size.wp1 0.3
size.wp2 0.3
energy_fj 16.771
energy_at mos_ff:1.1:125
delay_ps 328.209
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10-phases load=20fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
