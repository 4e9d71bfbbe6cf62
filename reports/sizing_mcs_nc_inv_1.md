# Sizing report: mcs_nc_inv_1

Made by `python -m mcs.sweep mcs_nc_inv_1 --freqs 1e7 1e8 1e9 --target 1e9 --refine target --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_nc_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_inv_1/sweep/result.json by `python -m mcs.plots mcs_nc_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-1.24, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; at the target clock the best of them is then refined one size at a time (below). The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn | wp |
|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.875 | 6.78852 | 288.222 | 7.2576 | 0.6 | 0.6 |
| now | seq10-phases load=5fF slew2080=30ps | 1 | 7.10089 | 259.63 | 7.2576 | 0.3 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 1778 MHz, max 2512 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 2.674 | mos_ff:1.1:125 | 21789.9 | mos_ss:0.9:-40 | 1102.2 | 7.26 |
| 100 | min | 0.700 | 3.484 | mos_ff:1.1:125 | 2977.5 | mos_ss:0.9:-40 | 470.7 | 7.26 |
| 1000 | min | 1.000 | 7.101 | mos_ff:1.1:125 | 259.6 | mos_ss:0.9:-40 | 130.0 | 7.26 |
| 2512 | hand | 1.175 | 12.940 | mos_ff:1.1:125 | 90.2 | mos_ss:0.9:25 | 60.9 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 14.522 | 2.674 @ 0.600 V (min) | 69.040 |
| 100 | 13.846 | 3.484 @ 0.700 V (min) | 58.384 |
| 1000 | 13.623 | 7.101 @ 1.000 V (min) | 56.747 |
| 2512 | 13.513 | 12.940 @ 1.175 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    2512 MHz hand  VDD 1.175 V  worst E 12.940 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 90.2 ps at mos_ss:0.9:25
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_fall', 1, 0, None), ('after_fall', 2, 0, None), ('after_fall', 5, 0, None), ('after_fall', 7, 0, None), ('after_fall', 8, 0, None), ('mid_low', 1, 0, None), ('mid_low', 2, 0, None), ('mid_low', 5, 0, None), ('mid_low', 7, 0, None), ('mid_low', 8, 0, None), ('before_rise', 1, 0, None), ('before_rise', 2, 0, None), ('before_rise', 5, 0, None), ('before_rise', 7, 0, None), ('before_rise', 8, 0, None)]
    2512 MHz max   VDD 1.150 V  worst E 15.607 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 91.6 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.875 V  worst E 7.149 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 286.7 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 7.101 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 259.6 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.875 V  worst E 8.990 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 274.2 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.650 V  worst E 3.963 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3261.7 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 3.484 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2977.5 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.650 V  worst E 4.993 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2953.0 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 3.307 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 18677.2 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 2.674 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 21789.9 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 4.207 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 16530.5 ps at mos_ss:0.9:-40
```

## Refinement at 1000 MHz

From the best candidate there, each width and gate length in turn takes each other value of its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).

```
wp 0.3 -> 0.6          from min      VDD 1.000 V, worst E 7.903 fJ
wp 0.3 -> 1.24         from min      VDD 1.025 V, worst E 10.184 fJ
wn 0.3 -> 0.6          from min      VDD 0.975 V, worst E 8.170 fJ
wn 0.3 -> 0.73         from min      VDD 0.975 V, worst E 8.804 fJ
```

![energy](figures/mcs_nc_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 330.2 s wall on 2 jobs, 1366 simulations run (352 from the cache), 563.6 s of simulation time summed over jobs, 59.2 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_inv_1`)

```
target_hz 1e+09
vdd 1
size.wn 0.3
size.wp 0.3
energy_fj 7.10089
energy_at mos_ff:1.1:125
delay_ps 259.63
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
