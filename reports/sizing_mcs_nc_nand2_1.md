# Sizing report: mcs_nc_nand2_1

Made by `python -m mcs.sweep mcs_nc_nand2_1 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_nc_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_nand2_1/sweep/result.json by `python -m mcs.plots mcs_nc_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1.1 | 6.85119 | 273.094 | 9.072 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 0.975 | 7.06607 | 326.893 | 9.072 | 0.6 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1778 MHz, min 1259 MHz, max 1995 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 2.382 | mos_ff:1.1:125 | 19871.9 | mos_ss:0.9:-40 | 1390.8 | 9.07 |
| 100 | min | 0.750 | 3.308 | mos_ff:1.1:125 | 2532.5 | mos_ss:0.9:-40 | 539.0 | 9.07 |
| 1000 | refined | 0.975 | 7.066 | mos_ff:1.1:125 | 326.9 | mos_ss:0.9:-40 | 167.9 | 9.07 |
| 1995 | max | 1.175 | 13.160 | mos_ff:1.1:125 | 117.8 | mos_ss:0.9:-40 | 76.0 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 12.704 | 2.382 @ 0.625 V (min) | 69.040 |
| 100 | 12.131 | 3.308 @ 0.750 V (min) | 58.384 |
| 1000 | 11.886 | 7.066 @ 0.975 V (refined) | 56.747 |
| 1995 | FAIL mos_ss_1.08V_125C | 13.160 @ 1.175 V (max) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    1995 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('mid_low', 1, 0, None), ('before_rise', 1, 0, None)]
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('after_fall', 2, 0, None), ('after_fall', 3, 0, None), ('after_fall', 10, 0, None), ('mid_low', 1, 0, None), ('mid_low', 2, 0, None), ('mid_low', 3, 0, None), ('mid_low', 10, 0, None), ('before_rise', 1, 0, None), ('before_rise', 2, 0, None), ('before_rise', 3, 0, None), ('before_rise', 10, 0, None)]
    1995 MHz max   VDD 1.175 V  worst E 13.160 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 117.8 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 7.725 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 263.9 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 7.158 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 273.0 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.950 V  worst E 8.519 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 262.6 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 3.962 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2431.7 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 3.308 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2532.5 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 4.273 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3002.3 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 3.063 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 16665.1 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 2.382 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19871.9 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 3.289 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 26678.9 ps at mos_ss:0.9:-40
    1000 MHz refined VDD 0.975 V  worst E 7.066 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 326.9 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.3 -> 0.6          from min      fails sign-off at mos_ss_0.972V_125C at 1 ns
wp 0.3 -> 0.87         from min      fails sign-off at mos_ss_0.972V_125C at 1 ns
wn 0.3 -> 0.6          from min      VDD 0.975 V, worst E 7.066 fJ  kept
wn 0.6 -> 0.73         from refined  cannot beat 7.06607 fJ: draws 8.15413 fJ at mos_ff:1.1:125 already at 1 V, the lowest supply its screen passes
wp 0.3 -> 0.6          from refined  cannot beat 7.06607 fJ: draws 7.72543 fJ at mos_ff:1.1:125 already at 0.975 V, the lowest supply its screen passes
wp 0.3 -> 0.87         from refined  cannot beat 7.06607 fJ: draws 8.33197 fJ at mos_ff:1.1:125 already at 0.975 V, the lowest supply its screen passes
wn 0.6 -> 0.3          from refined  cannot beat 7.06607 fJ: draws 7.15769 fJ at mos_ff:1.1:125 already at 1.1 V, the lowest supply its screen passes
wn 0.6 -> 0.73         from refined  cannot beat 7.06607 fJ: draws 8.15413 fJ at mos_ff:1.1:125 already at 1 V, the lowest supply its screen passes
```

![energy](figures/mcs_nc_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 1701.2 s wall on 2 jobs, 1287 simulations run (271 from the cache), 2936.1 s of simulation time summed over jobs, 300.1 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_nand2_1`)

```
target_hz 1e+09
vdd 0.975
size.wn 0.6
size.wp 0.3
energy_fj 7.06607
energy_at mos_ff:1.1:125
delay_ps 326.893
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
