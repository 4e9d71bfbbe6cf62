# Sizing report: mcs_nc_nor2_1

Made by `python -m mcs.sweep mcs_nc_nor2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc_nor2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_nor2_1/sweep/result.json by `python -m mcs.plots mcs_nc_nor2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.96 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2818 MHz (hand 2239 MHz, min 1585 MHz, max 2818 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 3.520 | mos_ff:1.1:125 | 16824.8 | mos_ss:0.9:-40 | 858.0 | 10.89 |
| 31.6 | min | 0.650 | 4.020 | mos_ff:1.1:125 | 5402.2 | mos_ss:0.9:-40 | 562.0 | 10.89 |
| 100 | min | 0.700 | 4.605 | mos_ff:1.1:125 | 2226.9 | mos_ss:0.9:-40 | 409.5 | 10.89 |
| 316 | min | 0.825 | 6.481 | mos_ff:1.1:125 | 634.4 | mos_ss:0.9:-40 | 229.5 | 10.89 |
| 1000 | min | 1.000 | 9.565 | mos_ff:1.1:125 | 242.2 | mos_ss:0.9:-40 | 138.1 | 10.89 |
| 2000 | hand | 1.100 | 15.562 | mos_ff:1.1:125 | 117.9 | mos_ss:0.9:25 | 75.8 | 10.89 |
| 2818 | max | 1.175 | 23.075 | mos_ff:1.1:125 | 87.6 | mos_ss:0.9:25 | 59.2 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 19.890 | 3.520 @ 0.600 V (min) | 67.518 |
| 31.6 | 19.275 | 4.020 @ 0.650 V (min) | 59.482 |
| 100 | 18.932 | 4.605 @ 0.700 V (min) | 56.742 |
| 316 | 18.912 | 6.481 @ 0.825 V (min) | 55.911 |
| 1000 | 18.780 | 9.565 @ 1.000 V (min) | 55.306 |
| 2000 | 18.668 | 15.562 @ 1.100 V (hand) | 55.163 |
| 2818 | FAIL mos_ss_1.08V_-40C | 23.075 @ 1.175 V (max) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2818 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(0, 0, None), (7, 0, None), (8, 0, None), (11, 0, None)]
    2818 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(0, 0, None), (4, 1, None), (7, 0, None), (8, 0, None)]
    2818 MHz max   VDD 1.175 V  worst E 23.075 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 87.6 ps at mos_ss:0.9:25
    2000 MHz hand  VDD 1.100 V  worst E 15.562 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 117.9 ps at mos_ss:0.9:25
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(0, 0, None), (7, 0, None), (8, 0, None)]
    2000 MHz max   VDD 1.000 V  worst E 16.482 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 132.3 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.900 V  worst E 10.325 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 226.8 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 9.565 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 242.2 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.850 V  worst E 11.822 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 247.2 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 7.121 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 639.2 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.825 V  worst E 6.481 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 634.4 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.725 V  worst E 8.552 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 631.4 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 5.718 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1696.3 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 4.605 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2226.9 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.650 V  worst E 6.816 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1664.3 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 4.983 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4290.5 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 4.020 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5402.2 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.600 V  worst E 5.920 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4594.7 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 4.344 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 14831.3 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 3.520 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 16824.8 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.550 V  worst E 5.161 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17908.2 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc_nor2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_nor2_1_vdd_vs_freq.png)

## Cost

Full sweep: 260.2 s wall on 7 jobs, 1844 simulations run (483 from the cache), 1076.5 s of simulation time summed over jobs, 82.2 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_nor2_1`)

```
target_hz 1e+09
vdd 1
size.wn 0.3
size.wp 0.3
energy_fj 9.56484
energy_at mos_ff:1.1:125
delay_ps 242.213
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
