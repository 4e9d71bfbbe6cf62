# Sizing report: mcs_nc_inv_1

Made by `python -m mcs.sweep mcs_nc_inv_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_inv_1/sweep/result.json by `python -m mcs.plots mcs_nc_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-1.24, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2512 MHz (hand 2512 MHz, min 1778 MHz, max 2512 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 2.515 | mos_ff:1.1:125 | 21813.0 | mos_ss:0.9:-40 | 1089.7 | 7.26 |
| 31.6 | min | 0.650 | 2.888 | mos_ff:1.1:125 | 6998.7 | mos_ss:0.9:-40 | 688.1 | 7.26 |
| 100 | min | 0.700 | 3.312 | mos_ff:1.1:125 | 2981.7 | mos_ss:0.9:-40 | 470.8 | 7.26 |
| 316 | min | 0.800 | 4.369 | mos_ff:1.1:125 | 937.0 | mos_ss:0.9:-40 | 265.5 | 7.26 |
| 1000 | hand | 0.875 | 6.789 | mos_ff:1.1:125 | 288.2 | mos_ss:0.9:-40 | 119.9 | 7.26 |
| 2000 | hand | 1.075 | 10.340 | mos_ff:1.1:125 | 117.4 | mos_ss:0.9:-40 | 70.4 | 7.26 |
| 2512 | hand | 1.200 | 12.978 | mos_ff:1.1:125 | 84.5 | mos_ss:0.9:125 | 57.4 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 13.737 | 2.515 @ 0.600 V (min) | 67.518 |
| 31.6 | 13.359 | 2.888 @ 0.650 V (min) | 59.482 |
| 100 | 13.105 | 3.312 @ 0.700 V (min) | 56.742 |
| 316 | 13.117 | 4.369 @ 0.800 V (min) | 55.911 |
| 1000 | 13.058 | 6.789 @ 0.875 V (hand) | 55.306 |
| 2000 | 13.002 | 10.340 @ 1.075 V (hand) | 55.163 |
| 2512 | 12.978 | 12.978 @ 1.200 V (hand) | FAIL mos_ss_1.08V_25C |

## Every candidate

```
    2512 MHz hand  VDD 1.200 V  worst E 12.978 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 84.5 ps at mos_ss:0.9:125
    2512 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 0, None), (2, 0, None), (5, 0, None), (7, 0, None), (8, 0, None)]
    2512 MHz max   VDD 1.150 V  worst E 14.826 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 92.0 ps at mos_ss:0.9:-40
    2000 MHz hand  VDD 1.075 V  worst E 10.340 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 117.4 ps at mos_ss:0.9:-40
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (2, 0, None), (5, 0, None), (7, 0, None), (8, 0, None)]
    2000 MHz max   VDD 1.050 V  worst E 12.277 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 123.5 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.875 V  worst E 6.789 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 288.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 6.870 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 260.5 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.875 V  worst E 8.449 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 275.4 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 4.963 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 806.6 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.800 V  worst E 4.369 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 937.0 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.725 V  worst E 5.752 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 986.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.650 V  worst E 3.683 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3270.7 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 3.312 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2981.7 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.650 V  worst E 4.584 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2960.8 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 3.186 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9646.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 2.888 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6998.7 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.600 V  worst E 3.974 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8593.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 3.030 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 18729.2 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 2.515 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 21813.0 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.550 V  worst E 3.486 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 34103.0 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 23.1 s wall on 7 jobs, 0 simulations run (2446 from the cache), 0.0 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_inv_1`)

```
target_hz 1e+09
vdd 0.875
size.wn 0.6
size.wp 0.6
energy_fj 6.78852
energy_at mos_ff:1.1:125
delay_ps 288.222
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
