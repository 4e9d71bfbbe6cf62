# Sizing report: mcs_pc_nand2_1

Made by `python -m mcs.sweep mcs_pc_nand2_1 --freqs 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_pc_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc_nand2_1/sweep/result.json by `python -m mcs.plots mcs_pc_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.975, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.95 | 11.6979 | 202.62 | 10.8864 | 0.42 | 0.8 |
| now | seq10-phases load=5fF slew2080=30ps | 0.9 | 12.2887 | 240.226 | 10.8864 | 0.42 | 0.975 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1778 MHz, max 1995 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | refined | 0.900 | 12.289 | mos_ff:1.1:125 | 240.2 | mos_ss:0.9:-40 | 110.9 | 10.89 |
| 1995 | max | 1.200 | 23.529 | mos_ff:1.1:125 | 93.1 | mos_ss:0.9:25 | 61.9 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 20.139 | 12.289 @ 0.900 V (refined) | 56.747 |
| 1995 | FAIL mos_ss_1.08V_125C | 23.529 @ 1.200 V (max) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    1995 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 0, 1, None), ('after_rise', 7, 1, None), ('after_rise', 8, 1, None), ('after_rise', 11, 1, None), ('mid_high', 0, 1, None), ('mid_high', 7, 1, None), ('mid_high', 8, 1, None), ('mid_high', 11, 1, None), ('before_fall', 0, 1, None), ('before_fall', 7, 1, None), ('before_fall', 8, 1, None), ('before_fall', 11, 1, None)]
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 0, 1, None), ('after_rise', 4, 1, None), ('after_rise', 5, 1, None), ('after_rise', 6, 1, None), ('after_rise', 7, 1, None), ('after_rise', 8, 1, None), ('after_rise', 9, 1, None), ('after_rise', 11, 1, None), ('mid_high', 0, 1, None), ('mid_high', 4, 1, None), ('mid_high', 5, 1, None), ('mid_high', 6, 1, None), ('mid_high', 7, 1, None), ('mid_high', 8, 1, None), ('mid_high', 9, 1, None), ('mid_high', 11, 1, None), ('before_fall', 0, 1, None), ('before_fall', 4, 1, None), ('before_fall', 5, 1, None), ('before_fall', 6, 1, None), ('before_fall', 7, 1, None), ('before_fall', 8, 1, None), ('before_fall', 9, 1, None), ('before_fall', 11, 1, None)]
    1995 MHz max   VDD 1.200 V  worst E 23.529 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 93.1 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.950 V  worst E 12.497 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 201.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.175 V  worst E 13.223 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 210.1 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.925 V  worst E 13.924 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 208.3 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.900 V  worst E 12.289 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 240.2 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.8 -> 0.3          from hand     fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.8 -> 0.975        from hand     VDD 0.900 V, worst E 12.289 fJ  kept
wn 0.42 -> 0.3         from refined  cannot beat 12.2887 fJ: draws 12.6665 fJ at mos_ff:1.1:125 already at 0.925 V, the lowest supply its screen passes
wn 0.42 -> 0.73        from refined  cannot beat 12.2887 fJ: draws 13.9239 fJ at mos_ff:1.1:125 already at 0.925 V, the lowest supply its screen passes
wp 0.975 -> 0.3        from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.975 -> 0.8        from refined  cannot beat 12.2887 fJ: draws 12.4971 fJ at mos_ff:1.1:125 already at 0.95 V, the lowest supply its screen passes
wn 0.42 -> 0.3         from refined  cannot beat 12.2887 fJ: draws 12.6665 fJ at mos_ff:1.1:125 already at 0.925 V, the lowest supply its screen passes
wn 0.42 -> 0.73        from refined  cannot beat 12.2887 fJ: draws 13.9239 fJ at mos_ff:1.1:125 already at 0.925 V, the lowest supply its screen passes
```

![energy](figures/mcs_pc_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 195.9 s wall on 2 jobs, 145 simulations run (700 from the cache), 155.6 s of simulation time summed over jobs, 177.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc_nand2_1`)

```
target_hz 1e+09
vdd 0.9
size.wn 0.42
size.wp 0.975
energy_fj 12.2887
energy_at mos_ff:1.1:125
delay_ps 240.226
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
