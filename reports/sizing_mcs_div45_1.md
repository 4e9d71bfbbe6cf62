# Sizing report: mcs_div45_1

Made by `python -m mcs.sweep mcs_div45_1 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_div45_1 --bench` (benchmark); tables and figures are copied from build/mcs_div45_1/sweep/result.json by `python -m mcs.plots mcs_div45_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wnd 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1585 MHz (hand 1585 MHz, min 1259 MHz, max 1585 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.700 | 19.195 | mos_ff:1.1:125 | 10674.6 | mos_ss:0.9:-40 | 1690.4 | 56.25 |
| 31.6 | hand | 0.700 | 20.341 | mos_ff:1.1:125 | 8204.1 | mos_ss:0.9:-40 | 1327.4 | 56.25 |
| 100 | min | 0.800 | 23.116 | mos_ff:1.1:125 | 3351.6 | mos_ss:0.9:-40 | 930.6 | 56.25 |
| 316 | min | 0.900 | 29.529 | mos_ff:1.1:125 | 1582.6 | mos_ss:0.9:-40 | 620.1 | 56.25 |
| 1000 | hand | 1.025 | 43.659 | mos_ff:1.1:125 | 694.6 | mos_ss:0.9:-40 | 358.3 | 56.25 |
| 1585 | hand | 1.175 | 58.104 | mos_ff:1.1:125 | 426.6 | mos_ss:0.9:-40 | 262.1 | 56.25 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 67.365 | 19.195 @ 0.700 V (min) | 67.518 |
| 31.6 | 62.812 | 20.341 @ 0.700 V (hand) | 59.482 |
| 100 | 61.619 | 23.116 @ 0.800 V (min) | 56.742 |
| 316 | 61.245 | 29.529 @ 0.900 V (min) | 55.911 |
| 1000 | 60.902 | 43.659 @ 1.025 V (hand) | 55.306 |
| 1585 | 60.751 | 58.104 @ 1.175 V (hand) | 55.207 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (3, 1, None), (6, 1, None), (8, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (2, 0, 1), (6, 0, None), (9, 0, None)]
    2000 MHz max   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (3, 1, None), (6, 1, None), (8, 0, None)]
    1585 MHz hand  VDD 1.175 V  worst E 58.104 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 426.6 ps at mos_ss:0.9:-40
    1585 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(3, 0, None), (8, 0, None)]
    1585 MHz max   VDD 1.175 V  worst E 59.063 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 432.2 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 1.025 V  worst E 43.659 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 694.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 44.833 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 676.7 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.025 V  worst E 44.372 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 708.8 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.850 V  worst E 29.612 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1696.1 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.900 V  worst E 29.529 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1582.6 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.875 V  worst E 31.991 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1513.2 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.775 V  worst E 24.475 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3335.1 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.800 V  worst E 23.116 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3351.6 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.775 V  worst E 24.875 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3237.0 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.700 V  worst E 20.341 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8204.1 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.750 V  worst E 20.680 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5553.4 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.725 V  worst E 22.251 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5595.7 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.675 V  worst E 20.455 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 12097.3 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.700 V  worst E 19.195 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10674.6 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.675 V  worst E 20.826 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 11429.5 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div45_1_energy_vs_freq.png)
![vdd](figures/mcs_div45_1_vdd_vs_freq.png)

## Cost

Full sweep: 579.6 s wall on 6 jobs, 1756 simulations run (515 from the cache), 2904.1 s of simulation time summed over jobs, 50.1 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div45_1`)

```
target_hz 1e+09
vdd 1.025
size.wn1 0.34
size.wn2 0.34
size.wn3 0.34
size.wnd 0.3
size.wno 0.34
size.wp1 0.48
size.wp2 0.4
size.wp3 0.48
size.wpo 0.48
energy_fj 43.6589
energy_at mos_ff:1.1:125
delay_ps 694.624
delay_at mos_ss:0.9:-40
area_um2 56.2464
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
