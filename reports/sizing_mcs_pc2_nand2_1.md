# Sizing report: mcs_pc2_nand2_1

Made by `python -m mcs.sweep mcs_pc2_nand2_1 --freqs 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_pc2_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc2_nand2_1/sweep/result.json by `python -m mcs.plots mcs_pc2_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.635, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.975 | 3.67867 | 237.938 | 9.072 | 0.6 | 0.62 |
| now | seq10-phases load=5fF slew2080=30ps | 0.95 | 3.49923 | 497.881 | 9.072 | 0.3 | 0.635 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1585 MHz (hand 1585 MHz, max 1585 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | refined | 0.950 | 3.499 | mos_ff:1.1:125 | 497.9 | mos_sf:0.9:125 | 419.8 | 9.07 |
| 1585 | hand | 1.150 | 5.690 | mos_ff:1.1:125 | 259.9 | mos_ss:0.9:-40 | 222.8 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 6.220 | 3.499 @ 0.950 V (refined) | 56.747 |
| 1585 | 6.206 | 5.690 @ 1.150 V (hand) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    1585 MHz hand  VDD 1.150 V  worst E 5.690 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 259.9 ps at mos_ss:0.9:-40
    1585 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 4, 1, None), ('after_rise', 11, 1, None), ('mid_high', 4, 1, None), ('mid_high', 11, 1, None), ('before_fall', 4, 1, None), ('before_fall', 11, 1, None)]
    1585 MHz max   VDD 1.150 V  worst E 6.010 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 246.2 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 4.075 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 434.8 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.150 V  worst E 3.939 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 413.6 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.975 V  worst E 4.303 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 406.6 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.950 V  worst E 3.499 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 497.9 ps at mos_sf:0.9:125
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.62 -> 0.3         from hand     fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.62 -> 0.635       from hand     cannot beat 4.075 fJ: draws 4.11435 fJ at mos_ff:1.1:125 already at 0.975 V, the lowest supply its screen passes
wn 0.6 -> 0.3          from hand     VDD 0.975 V, worst E 3.652 fJ  kept
wn 0.3 -> 0.73         from refined  cannot beat 3.65181 fJ: draws 4.49017 fJ at mos_ff:1.1:125 already at 1 V, the lowest supply its screen passes
wp 0.62 -> 0.3         from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.62 -> 0.635       from refined  VDD 0.950 V, worst E 3.499 fJ  kept
wn 0.3 -> 0.6          from refined  cannot beat 3.49923 fJ: draws 4.11435 fJ at mos_ff:1.1:125 already at 0.975 V, the lowest supply its screen passes
wn 0.3 -> 0.73         from refined  cannot beat 3.49923 fJ: draws 4.30315 fJ at mos_ff:1.1:125 already at 0.975 V, the lowest supply its screen passes
```

![energy](figures/mcs_pc2_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc2_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 560.1 s wall on 2 jobs, 743 simulations run (272 from the cache), 830.7 s of simulation time summed over jobs, 192.6 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc2_nand2_1`)

```
target_hz 1e+09
vdd 0.95
size.wn 0.3
size.wp 0.635
energy_fj 3.49923
energy_at mos_ff:1.1:125
delay_ps 497.881
delay_at mos_sf:0.9:125
area_um2 9.072
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
