# Sizing report: mcs_nc2_nand2_1

Made by `python -m mcs.sweep mcs_nc2_nand2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc2_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc2_nand2_1/sweep/result.json by `python -m mcs.plots mcs_nc2_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.635, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1778 MHz, min 1259 MHz, max 1995 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 1.455 | mos_ff:1.1:125 | 21924.3 | mos_ss:0.9:-40 | 1433.5 | 9.07 |
| 31.6 | min | 0.675 | 1.606 | mos_ff:1.1:125 | 8024.8 | mos_ss:0.9:-40 | 935.7 | 9.07 |
| 100 | min | 0.750 | 1.929 | mos_ff:1.1:125 | 2751.3 | mos_ss:0.9:-40 | 560.2 | 9.07 |
| 316 | min | 0.875 | 2.672 | mos_ff:1.1:125 | 883.4 | mos_ss:0.9:-40 | 302.6 | 9.07 |
| 1000 | min | 1.100 | 4.243 | mos_ff:1.1:125 | 284.3 | mos_ss:0.9:-40 | 153.2 | 9.07 |
| 1995 | max | 1.150 | 6.839 | mos_ff:1.1:125 | 116.4 | mos_ss:0.9:-40 | 71.3 | 9.07 |
| 2000 | max | 1.150 | 6.835 | mos_ff:1.1:125 | 116.4 | mos_ss:0.9:-40 | 71.3 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 7.559 | 1.455 @ 0.625 V (min) | 67.518 |
| 31.6 | 7.032 | 1.606 @ 0.675 V (min) | 59.482 |
| 100 | 6.828 | 1.929 @ 0.750 V (min) | 56.742 |
| 316 | 6.885 | 2.672 @ 0.875 V (min) | 55.911 |
| 1000 | 6.858 | 4.243 @ 1.100 V (min) | 55.306 |
| 1995 | FAIL mos_ss_1.08V_125C | 6.839 @ 1.150 V (max) | 55.164 |
| 2000 | FAIL mos_ss_1.08V_125C | 6.835 @ 1.150 V (max) | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(10, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 0, None), (10, 0, None)]
    2000 MHz max   VDD 1.150 V  worst E 6.835 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 116.4 ps at mos_ss:0.9:-40
    1995 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(10, 0, None)]
    1995 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(1, 0, None), (10, 0, None)]
    1995 MHz max   VDD 1.150 V  worst E 6.839 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 116.4 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 4.482 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 268.8 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 4.243 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 284.3 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.925 V  worst E 4.377 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 285.4 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.800 V  worst E 2.999 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 846.2 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 2.672 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 883.4 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.775 V  worst E 3.055 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 862.6 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 2.257 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2636.5 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 1.929 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2751.3 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 2.275 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3075.6 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 1.862 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10157.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 1.606 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8024.8 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 2.025 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7962.6 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 1.876 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 18388.7 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 1.455 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 21924.3 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 1.869 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 27855.3 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc2_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc2_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 22.5 s wall on 7 jobs, 0 simulations run (2253 from the cache), 0.0 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc2_nand2_1`)

```
target_hz 1e+09
vdd 1.1
size.wn 0.3
size.wp 0.3
energy_fj 4.24271
energy_at mos_ff:1.1:125
delay_ps 284.263
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
