# Sizing report: mcs_pc_inv_1

Made by `python -m mcs.sweep mcs_pc_inv_1 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_pc_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc_inv_1/sweep/result.json by `python -m mcs.plots mcs_pc_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "ramp_ps": 49.99999999999999}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.96 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.925 | 6.70354 | 278.625 | 7.2576 | 0.42 | 0.8 |
| now | seq10-phases load=5fF slew2080=30ps | 0.9 | 6.6851 | 278.221 | 7.2576 | 0.3 | 0.87 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1995 MHz, max 1778 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.550 | 2.842 | mos_ff:1.1:125 | 32177.7 | mos_ss:0.9:-40 | 1008.6 | 7.26 |
| 100 | hand | 0.675 | 3.848 | mos_ff:1.1:125 | 2268.6 | mos_ss:0.9:-40 | 366.4 | 7.26 |
| 1000 | refined | 0.900 | 6.685 | mos_ff:1.1:125 | 278.2 | mos_ss:0.9:-40 | 131.6 | 7.26 |
| 1995 | hand | 1.200 | 12.002 | mos_ff:1.1:125 | 120.0 | mos_ss:0.9:25 | 78.5 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 13.282 | 2.842 @ 0.550 V (hand) | 69.040 |
| 100 | 12.350 | 3.848 @ 0.675 V (hand) | 58.384 |
| 1000 | 12.095 | 6.685 @ 0.900 V (refined) | 56.747 |
| 1995 | 12.002 | 12.002 @ 1.200 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    1995 MHz hand  VDD 1.200 V  worst E 12.002 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 120.0 ps at mos_ss:0.9:25
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 0, 1, None), ('after_rise', 3, 1, None), ('after_rise', 4, 1, None), ('after_rise', 6, 1, None), ('after_rise', 9, 1, None), ('mid_high', 0, 1, None), ('mid_high', 3, 1, None), ('mid_high', 4, 1, None), ('mid_high', 6, 1, None), ('mid_high', 9, 1, None), ('before_fall', 0, 1, None), ('before_fall', 3, 1, None), ('before_fall', 4, 1, None), ('before_fall', 6, 1, None), ('before_fall', 9, 1, None)]
    1995 MHz max   INFEASIBLE: first failure mos_ss_1.08V_25C: sequence mismatch [('after_rise', 0, 1, None), ('after_rise', 3, 1, None), ('after_rise', 4, 1, None), ('after_rise', 6, 1, None), ('after_rise', 9, 1, None), ('mid_high', 0, 1, None), ('mid_high', 3, 1, None), ('mid_high', 4, 1, None), ('mid_high', 6, 1, None), ('mid_high', 9, 1, None), ('before_fall', 0, 1, None), ('before_fall', 3, 1, None), ('before_fall', 4, 1, None), ('before_fall', 6, 1, None), ('before_fall', 9, 1, None)]
    1000 MHz hand  VDD 0.925 V  worst E 7.114 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 277.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.150 V  worst E 8.015 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 286.1 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.925 V  worst E 8.701 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 294.3 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 3.848 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2268.6 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 3.422 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2651.4 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.675 V  worst E 4.676 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2392.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.550 V  worst E 2.842 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32177.7 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 2.537 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19810.1 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.575 V  worst E 3.742 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17679.3 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.900 V  worst E 6.685 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 278.2 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.8 -> 0.3          from hand     fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.8 -> 0.87         from hand     VDD 0.900 V, worst E 6.948 fJ  kept
wn 0.42 -> 0.3         from refined  VDD 0.900 V, worst E 6.685 fJ  kept
wn 0.3 -> 0.96         from refined  VDD 0.925 V, worst E 8.701 fJ
wp 0.87 -> 0.3         from refined  fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.87 -> 0.8         from refined  VDD 0.925 V, worst E 6.835 fJ
wn 0.3 -> 0.42         from refined  VDD 0.900 V, worst E 6.948 fJ
wn 0.3 -> 0.96         from refined  VDD 0.925 V, worst E 8.701 fJ
```

![energy](figures/mcs_pc_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_pc_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 732.0 s wall on 2 jobs, 1281 simulations run (511 from the cache), 1265.4 s of simulation time summed over jobs, 119.4 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc_inv_1`)

```
target_hz 1e+09
vdd 0.9
size.wn 0.3
size.wp 0.87
energy_fj 6.6851
energy_at mos_ff:1.1:125
delay_ps 278.221
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
