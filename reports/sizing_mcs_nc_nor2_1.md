# Sizing report: mcs_nc_nor2_1

Made by `python -m mcs.sweep mcs_nc_nor2_1 --freqs 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_nc_nor2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_nor2_1/sweep/result.json by `python -m mcs.plots mcs_nc_nor2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.96 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1 | 9.56484 | 242.213 | 10.8864 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 1 | 9.84689 | 251.845 | 10.8864 | 0.3 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2818 MHz (hand 2239 MHz, min 1585 MHz, max 2818 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | min | 1.000 | 9.847 | mos_ff:1.1:125 | 251.8 | mos_ss:0.9:-40 | 138.9 | 10.89 |
| 2818 | max | 1.175 | 24.138 | mos_ff:1.1:125 | 93.3 | mos_ss:0.9:25 | 61.8 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 19.520 | 9.847 @ 1.000 V (min) | 56.747 |
| 2818 | FAIL mos_ss_1.08V_125C | 24.138 @ 1.175 V (max) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2818 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_fall', 0, 0, None), ('after_fall', 7, 0, None), ('after_fall', 8, 0, None), ('after_fall', 11, 0, None), ('mid_low', 0, 0, None), ('mid_low', 7, 0, None), ('mid_low', 8, 0, None), ('mid_low', 11, 0, None), ('before_rise', 0, 0, None), ('before_rise', 7, 0, None), ('before_rise', 8, 0, None), ('before_rise', 11, 0, None)]
    2818 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 0, 0, None), ('after_fall', 1, 0, None), ('after_fall', 4, 1, None), ('after_fall', 7, 0, None), ('after_fall', 8, 0, None), ('after_fall', 10, 0, None), ('after_fall', 11, 0, None), ('mid_low', 0, 0, None), ('mid_low', 1, 0, None), ('mid_low', 4, 1, None), ('mid_low', 7, 0, None), ('mid_low', 8, 0, None), ('mid_low', 10, 0, None), ('mid_low', 11, 0, None), ('before_rise', 0, 0, None), ('before_rise', 1, 0, None), ('before_rise', 4, 1, None), ('before_rise', 7, 0, None), ('before_rise', 8, 0, None), ('before_rise', 10, 0, None), ('before_rise', 11, 0, None)]
    2818 MHz max   VDD 1.175 V  worst E 24.138 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 93.3 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.900 V  worst E 10.803 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 241.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 9.847 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 251.8 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.850 V  worst E 12.509 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 267.0 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.3 -> 0.6          from min      cannot beat 9.84689 fJ: draws 11.2461 fJ at mos_ff:1.1:125 already at 1.025 V, the lowest supply its screen passes
wp 0.3 -> 0.87         from min      cannot beat 9.84689 fJ: draws 12.096 fJ at mos_ff:1.1:125 already at 1.025 V, the lowest supply its screen passes
wn 0.3 -> 0.6          from min      cannot beat 9.84689 fJ: draws 13.2321 fJ at mos_ff:1.1:125 already at 1.025 V, the lowest supply its screen passes
wn 0.3 -> 0.96         from min      cannot beat 9.84689 fJ: draws 18.4537 fJ at mos_ff:1.1:125 already at 1.075 V, the lowest supply its screen passes
```

![energy](figures/mcs_nc_nor2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_nor2_1_vdd_vs_freq.png)

## Cost

Full sweep: 180.3 s wall on 2 jobs, 130 simulations run (626 from the cache), 160.5 s of simulation time summed over jobs, 170.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_nor2_1`)

```
target_hz 1e+09
vdd 1
size.wn 0.3
size.wp 0.3
energy_fj 9.84689
energy_at mos_ff:1.1:125
delay_ps 251.845
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
