# Sizing report: mcs_nc2_inv_1

Made by `python -m mcs.sweep mcs_nc2_inv_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc2_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc2_inv_1/sweep/result.json by `python -m mcs.plots mcs_nc2_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-1.24, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2818 MHz (hand 2512 MHz, min 1778 MHz, max 2818 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 1.684 | mos_ff:1.1:125 | 21237.8 | mos_ss:0.9:-40 | 1017.0 | 7.26 |
| 31.6 | min | 0.650 | 1.910 | mos_ff:1.1:125 | 6784.2 | mos_ss:0.9:-40 | 642.3 | 7.26 |
| 100 | min | 0.700 | 2.176 | mos_ff:1.1:125 | 2882.1 | mos_ss:0.9:-40 | 439.2 | 7.26 |
| 316 | min | 0.800 | 2.880 | mos_ff:1.1:125 | 898.1 | mos_ss:0.9:-40 | 246.4 | 7.26 |
| 1000 | min | 0.975 | 4.295 | mos_ff:1.1:125 | 280.3 | mos_ss:0.9:-40 | 131.7 | 7.26 |
| 2000 | hand | 1.050 | 6.380 | mos_ff:1.1:125 | 116.6 | mos_ss:0.9:-40 | 71.4 | 7.26 |
| 2818 | max | 1.200 | 9.990 | mos_ff:1.1:125 | 73.2 | mos_ss:0.9:125 | 48.7 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 9.012 | 1.684 @ 0.600 V (min) | 67.518 |
| 31.6 | 8.538 | 1.910 @ 0.650 V (min) | 59.482 |
| 100 | 8.393 | 2.176 @ 0.700 V (min) | 56.742 |
| 316 | 8.435 | 2.880 @ 0.800 V (min) | 55.911 |
| 1000 | 8.394 | 4.295 @ 0.975 V (min) | 55.306 |
| 2000 | 8.376 | 6.380 @ 1.050 V (hand) | 55.163 |
| 2818 | FAIL mos_ss_1.08V_125C | 9.990 @ 1.200 V (max) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2818 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (5, 0, None), (7, 0, None)]
    2818 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(1, 0, None), (5, 0, None), (7, 0, None)]
    2818 MHz max   VDD 1.200 V  worst E 9.990 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 73.2 ps at mos_ss:0.9:125
    2000 MHz hand  VDD 1.050 V  worst E 6.380 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 116.6 ps at mos_ss:0.9:-40
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 0, None), (5, 0, None), (7, 0, None)]
    2000 MHz max   VDD 1.025 V  worst E 7.253 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 121.5 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.875 V  worst E 4.411 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 265.8 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 0.975 V  worst E 4.295 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 280.3 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.850 V  worst E 4.967 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 294.3 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.725 V  worst E 3.008 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 996.8 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.800 V  worst E 2.880 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 898.1 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.725 V  worst E 3.598 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 916.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.650 V  worst E 2.386 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3116.6 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 2.176 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2882.1 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.650 V  worst E 2.857 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2811.7 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 2.084 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9265.5 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 1.910 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6784.2 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.600 V  worst E 2.512 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8237.5 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 2.020 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17996.8 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 1.684 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 21237.8 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.550 V  worst E 2.274 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32845.4 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc2_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_nc2_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 88.2 s wall on 7 jobs, 2 simulations run (2319 from the cache), 2.3 s of simulation time summed over jobs, 82.8 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc2_inv_1`)

```
target_hz 1e+09
vdd 0.975
size.wn 0.3
size.wp 0.3
energy_fj 4.29539
energy_at mos_ff:1.1:125
delay_ps 280.343
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
