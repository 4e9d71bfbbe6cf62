# Sizing report: mcs_nc2_inv_1

Made by `python -m mcs.sweep mcs_nc2_inv_1 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_nc2_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc2_inv_1/sweep/result.json by `python -m mcs.plots mcs_nc2_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-1.24, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.975 | 4.29539 | 280.343 | 7.2576 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 0.9 | 4.61252 | 491.654 | 7.2576 | 0.6 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 1778 MHz, max 2512 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 1.781 | mos_ff:1.1:125 | 39113.5 | mos_ss:0.9:-40 | 25746.7 | 7.26 |
| 100 | min | 0.700 | 2.300 | mos_ff:1.1:125 | 4389.7 | mos_ss:0.9:-40 | 2860.9 | 7.26 |
| 1000 | refined | 0.900 | 4.613 | mos_ff:1.1:125 | 491.7 | mos_ss:1:-40 | 420.3 | 7.26 |
| 2512 | hand | 1.175 | 8.362 | mos_ff:1.1:125 | 182.5 | mos_ss:0.9:25 | 156.2 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 9.388 | 1.781 @ 0.600 V (min) | 69.040 |
| 100 | 8.848 | 2.300 @ 0.700 V (min) | 58.384 |
| 1000 | 8.774 | 4.613 @ 0.900 V (refined) | 56.747 |
| 2512 | 8.725 | 8.362 @ 1.175 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    2512 MHz hand  VDD 1.175 V  worst E 8.362 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 182.5 ps at mos_ss:0.9:25
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('after_fall', 5, 0, None), ('after_fall', 7, 0, None), ('mid_low', 1, 0, None), ('mid_low', 5, 0, None), ('mid_low', 7, 0, None), ('before_rise', 1, 0, None), ('before_rise', 5, 0, None), ('before_rise', 7, 0, None)]
    2512 MHz max   VDD 1.150 V  worst E 9.699 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 156.2 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.875 V  worst E 4.656 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 462.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 4.700 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 468.7 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.875 V  worst E 5.635 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 375.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 2.776 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3799.9 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 2.300 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4389.7 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.650 V  worst E 3.128 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3362.6 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 2.174 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 34793.5 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 1.781 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 39113.5 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 2.718 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 29414.4 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.900 V  worst E 4.613 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 491.7 ps at mos_ss:1:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.6 -> 0.3          from hand     VDD 0.900 V, worst E 4.613 fJ  kept
wp 0.3 -> 1.24         from refined  VDD 0.900 V, worst E 5.598 fJ
wn 0.6 -> 0.3          from refined  VDD 1.000 V, worst E 4.700 fJ
wn 0.6 -> 0.73         from refined  VDD 0.900 V, worst E 4.970 fJ
wp 0.3 -> 0.6          from refined  VDD 0.875 V, worst E 4.656 fJ
wp 0.3 -> 1.24         from refined  VDD 0.900 V, worst E 5.598 fJ
wn 0.6 -> 0.3          from refined  VDD 1.000 V, worst E 4.700 fJ
wn 0.6 -> 0.73         from refined  VDD 0.900 V, worst E 4.970 fJ
```

![energy](figures/mcs_nc2_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_nc2_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 365.3 s wall on 2 jobs, 1300 simulations run (769 from the cache), 535.9 s of simulation time summed over jobs, 128.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc2_inv_1`)

```
target_hz 1e+09
vdd 0.9
size.wn 0.6
size.wp 0.3
energy_fj 4.61252
energy_at mos_ff:1.1:125
delay_ps 491.654
delay_at mos_ss:1:-40
area_um2 7.2576
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
