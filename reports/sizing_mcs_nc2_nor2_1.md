# Sizing report: mcs_nc2_nor2_1

Made by `python -m mcs.sweep mcs_nc2_nor2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc2_nor2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc2_nor2_1/sweep/result.json by `python -m mcs.plots mcs_nc2_nor2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.635, wn 0.3-0.685 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 1585 MHz); it is added to the list of clocks.

Candidate `max` dropped: mcs_nc2_nor2_1 at {'wp': 0.635, 'wn': 0.685}: kit DRC errors {'M1.c1': 3}

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 1.409 | mos_ff:1.1:125 | 40753.2 | mos_ss:0.9:-40 | 1810.1 | 9.07 |
| 31.6 | min | 0.650 | 1.589 | mos_ff:1.1:125 | 13617.2 | mos_ss:0.9:-40 | 1199.0 | 9.07 |
| 100 | min | 0.700 | 1.801 | mos_ff:1.1:125 | 3361.7 | mos_ss:0.9:25 | 856.8 | 9.07 |
| 316 | min | 0.800 | 2.398 | mos_ff:1.1:125 | 1418.1 | mos_ss:0.9:25 | 512.4 | 9.07 |
| 1000 | min | 1.000 | 3.775 | mos_ff:1.1:125 | 449.3 | mos_ss:0.9:125 | 265.7 | 9.07 |
| 2000 | hand | 1.075 | 5.948 | mos_ff:1.1:125 | 231.7 | mos_ss:0.9:-40 | 135.6 | 9.07 |
| 2512 | hand | 1.200 | 7.441 | mos_ff:1.1:125 | 170.4 | mos_ss:0.9:25 | 109.2 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 7.912 | 1.409 @ 0.600 V (min) | 67.518 |
| 31.6 | 7.578 | 1.589 @ 0.650 V (min) | 59.482 |
| 100 | 7.421 | 1.801 @ 0.700 V (min) | 56.742 |
| 316 | 7.507 | 2.398 @ 0.800 V (min) | 55.911 |
| 1000 | 7.474 | 3.775 @ 1.000 V (min) | 55.306 |
| 2000 | 7.453 | 5.948 @ 1.075 V (hand) | 55.163 |
| 2512 | 7.441 | 7.441 @ 1.200 V (hand) | FAIL mos_ss_1.08V_25C |

## Every candidate

```
    2512 MHz hand  VDD 1.200 V  worst E 7.441 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 170.4 ps at mos_ss:0.9:25
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(0, 0, None), (4, 1, None), (7, 0, None), (9, 1, None)]
    2000 MHz hand  VDD 1.075 V  worst E 5.948 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 231.7 ps at mos_ss:0.9:-40
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(0, 0, None), (4, 1, None), (7, 0, None)]
    1000 MHz hand  VDD 0.900 V  worst E 4.142 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 470.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 3.775 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 449.3 ps at mos_ss:0.9:125
     316 MHz hand  VDD 0.750 V  worst E 2.850 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1431.3 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.800 V  worst E 2.398 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1418.1 ps at mos_ss:0.9:25
     100 MHz hand  VDD 0.675 V  worst E 2.265 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3664.6 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 1.801 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3361.7 ps at mos_ss:0.9:25
    31.6 MHz hand  VDD 0.600 V  worst E 1.835 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10788.7 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 1.589 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 13617.2 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 1.792 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 28101.8 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 1.409 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 40753.2 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc2_nor2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc2_nor2_1_vdd_vs_freq.png)

## Cost

Full sweep: 15.5 s wall on 7 jobs, 0 simulations run (1774 from the cache), 0.0 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc2_nor2_1`)

```
target_hz 1e+09
vdd 1
size.wn 0.3
size.wp 0.3
energy_fj 3.77478
energy_at mos_ff:1.1:125
delay_ps 449.291
delay_at mos_ss:0.9:125
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
