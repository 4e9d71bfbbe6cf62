# Sizing report: mcs_nc_nand2_1

Made by `python -m mcs.sweep mcs_nc_nand2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_nc_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_nc_nand2_1/sweep/result.json by `python -m mcs.plots mcs_nc_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1995 MHz, min 1259 MHz, max 1995 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 2.217 | mos_ff:1.1:125 | 19875.6 | mos_ss:0.9:-40 | 1370.5 | 9.07 |
| 31.6 | min | 0.675 | 2.547 | mos_ff:1.1:125 | 7307.8 | mos_ss:0.9:-40 | 893.2 | 9.07 |
| 100 | min | 0.750 | 3.112 | mos_ff:1.1:125 | 2533.3 | mos_ss:0.9:-40 | 538.4 | 9.07 |
| 316 | min | 0.850 | 4.048 | mos_ff:1.1:125 | 992.7 | mos_ss:0.9:-40 | 326.2 | 9.07 |
| 1000 | min | 1.100 | 6.851 | mos_ff:1.1:125 | 273.1 | mos_ss:0.9:-40 | 151.8 | 9.07 |
| 1995 | hand | 1.200 | 11.040 | mos_ff:1.1:125 | 123.6 | mos_ss:0.9:125 | 79.9 | 9.07 |
| 2000 | max | 1.150 | 11.690 | mos_ff:1.1:125 | 125.7 | mos_ss:0.9:-40 | 79.2 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 11.626 | 2.217 @ 0.625 V (min) | 67.518 |
| 31.6 | 11.396 | 2.547 @ 0.675 V (min) | 59.482 |
| 100 | 11.169 | 3.112 @ 0.750 V (min) | 56.742 |
| 316 | 11.207 | 4.048 @ 0.850 V (min) | 55.911 |
| 1000 | 11.121 | 6.851 @ 1.100 V (min) | 55.306 |
| 1995 | 11.040 | 11.040 @ 1.200 V (hand) | 55.164 |
| 2000 | FAIL mos_ss_1.08V_125C | 11.690 @ 1.150 V (max) | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(1, 0, None), (2, 0, None), (3, 0, None), (10, 0, None)]
    2000 MHz max   VDD 1.150 V  worst E 11.690 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 125.7 ps at mos_ss:0.9:-40
    1995 MHz hand  VDD 1.200 V  worst E 11.040 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 123.6 ps at mos_ss:0.9:125
    1995 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(1, 0, None), (2, 0, None), (3, 0, None), (10, 0, None)]
    1995 MHz max   VDD 1.150 V  worst E 11.693 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 125.7 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 7.196 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 264.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 6.851 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 273.1 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.950 V  worst E 7.879 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 262.8 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.775 V  worst E 4.487 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1009.2 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.850 V  worst E 4.048 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 992.7 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.775 V  worst E 5.184 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 871.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 3.622 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2434.8 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 3.112 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2533.3 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 3.874 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3006.7 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 2.921 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9217.1 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 2.547 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7307.8 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 3.378 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7699.5 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 2.535 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32385.4 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 2.217 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19875.6 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 2.944 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 26711.6 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_nc_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_nc_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 207.4 s wall on 7 jobs, 1751 simulations run (604 from the cache), 912.0 s of simulation time summed over jobs, 56.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_nc_nand2_1`)

```
target_hz 1e+09
vdd 1.1
size.wn 0.3
size.wp 0.3
energy_fj 6.85119
energy_at mos_ff:1.1:125
delay_ps 273.094
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
