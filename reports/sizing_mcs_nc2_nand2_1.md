# Sizing report: mcs_nc2_nand2_1

Made by `python -m mcs.sweep mcs_nc2_nand2_1 --freqs 1e7 1e8 1e9 --target 1e9 --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_nc2_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc2_nand2_1/sweep/result.json by `python -m mcs.plots mcs_nc2_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "ramp_ps": 49.99999999999999}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.635, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock and at the lowest clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1.1 | 4.24271 | 284.263 | 9.072 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 0.925 | 4.28851 | 440.442 | 9.072 | 0.73 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1778 MHz, max 1995 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | refined | 0.575 | 1.816 | mos_ff:1.1:125 | 33052.4 | mos_fs:0.9:-40 | 25867.5 | 9.07 |
| 100 | hand | 0.700 | 2.478 | mos_ff:1.1:125 | 3217.0 | mos_ss:0.9:-40 | 2673.8 | 9.07 |
| 1000 | refined | 0.925 | 4.289 | mos_ff:1.1:125 | 440.4 | mos_ss:1:-40 | 386.9 | 9.07 |
| 1995 | max | 1.175 | 7.573 | mos_ff:1.1:125 | 196.7 | mos_ss:0.9:25 | 174.8 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 8.142 | 1.816 @ 0.575 V (refined) | 69.040 |
| 100 | 7.351 | 2.478 @ 0.700 V (hand) | 58.384 |
| 1000 | 7.267 | 4.289 @ 0.925 V (refined) | 56.747 |
| 1995 | FAIL mos_ss_1.08V_-40C | 7.573 @ 1.175 V (max) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    1995 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('after_fall', 10, 0, None), ('mid_low', 1, 0, None), ('mid_low', 10, 0, None), ('before_rise', 1, 0, None), ('before_rise', 10, 0, None)]
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('after_fall', 10, 0, None), ('mid_low', 1, 0, None), ('mid_low', 10, 0, None), ('before_rise', 1, 0, None), ('before_rise', 10, 0, None)]
    1995 MHz max   VDD 1.175 V  worst E 7.573 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 196.7 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.975 V  worst E 4.781 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 363.2 ps at mos_ss:0.9:25
    1000 MHz min   VDD 1.125 V  worst E 4.663 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 368.8 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.950 V  worst E 4.949 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 375.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 2.478 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3217.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 2.074 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3322.3 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.700 V  worst E 2.703 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3255.1 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 2.066 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 29433.2 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 1.582 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 31466.4 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.575 V  worst E 2.067 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 31891.8 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.925 V  worst E 4.289 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 440.4 ps at mos_ss:1:-40
      10 MHz refined VDD 0.575 V  worst E 1.816 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 33052.4 ps at mos_fs:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.6 -> 0.3          from hand     VDD 0.975 V, worst E 4.387 fJ  kept
wp 0.3 -> 0.635        from refined  VDD 0.975 V, worst E 4.827 fJ
wn 0.6 -> 0.3          from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wn 0.6 -> 0.73         from refined  VDD 0.925 V, worst E 4.289 fJ  kept
wp 0.3 -> 0.6          from refined  VDD 0.950 V, worst E 4.905 fJ
wp 0.3 -> 0.635        from refined  VDD 0.950 V, worst E 4.949 fJ
wn 0.73 -> 0.3         from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wn 0.73 -> 0.6         from refined  VDD 0.975 V, worst E 4.387 fJ
```

## Refinement at 10 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.6 -> 0.3          from hand     VDD 0.600 V, worst E 1.816 fJ  kept
wp 0.3 -> 0.635        from refined  VDD 0.600 V, worst E 2.094 fJ
wn 0.6 -> 0.3          from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wn 0.6 -> 0.73         from refined  VDD 0.575 V, worst E 1.816 fJ  kept
wp 0.3 -> 0.6          from refined  VDD 0.575 V, worst E 2.041 fJ
wp 0.3 -> 0.635        from refined  VDD 0.575 V, worst E 2.067 fJ
wn 0.73 -> 0.3         from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wn 0.73 -> 0.6         from refined  VDD 0.600 V, worst E 1.816 fJ
```

![energy](figures/mcs_nc2_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc2_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 925.3 s wall on 2 jobs, 1640 simulations run (591 from the cache), 1690.0 s of simulation time summed over jobs, 81.4 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc2_nand2_1`)

```
target_hz 1e+09
vdd 0.925
size.wn 0.73
size.wp 0.3
energy_fj 4.28851
energy_at mos_ff:1.1:125
delay_ps 440.442
delay_at mos_ss:1:-40
area_um2 9.072
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
