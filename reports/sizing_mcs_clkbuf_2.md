# Sizing report: mcs_clkbuf_2

Made by `python -m mcs.sweep mcs_clkbuf_2 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_2 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_2/sweep/result.json by `python -m mcs.plots mcs_clkbuf_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.01, wn2 0.3-0.89 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

Candidate `max` dropped: mcs_clkbuf_2 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.01, 'wn2': 0.89}: kit DRC errors {'M1.b': 5}

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 4.088 | mos_ff:1.1:125 | 40395.5 | mos_ss:0.9:-40 | 1821.6 | 14.52 |
| 31.6 | min | 0.650 | 4.050 | mos_ff:1.1:125 | 13352.8 | mos_ss:0.9:-40 | 1190.3 | 14.52 |
| 100 | min | 0.725 | 4.777 | mos_ff:1.1:125 | 4063.3 | mos_ss:0.9:-40 | 723.9 | 14.52 |
| 316 | min | 0.850 | 6.566 | mos_ff:1.1:125 | 1219.8 | mos_ss:0.9:-40 | 398.1 | 14.52 |
| 1000 | min | 1.100 | 11.448 | mos_ff:1.1:125 | 358.7 | mos_ss:0.9:-40 | 193.1 | 14.52 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 27.147 | 4.088 @ 0.600 V (min) | 67.518 |
| 31.6 | 23.242 | 4.050 @ 0.650 V (min) | 59.482 |
| 100 | 21.997 | 4.777 @ 0.725 V (min) | 56.742 |
| 316 | 21.762 | 6.566 @ 0.850 V (min) | 55.911 |
| 1000 | 21.720 | 11.448 @ 1.100 V (min) | 55.306 |
| 2000 | FAIL mos_fs_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 1, None), (3, 0, None), (5, 1, None), (6, 0, None), (7, 1, None), (9, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(1, 1, None), (3, 0, None), (5, 1, None), (6, 0, None), (7, 1, None), (9, 0, None)]
    1000 MHz hand  VDD 1.000 V  worst E 14.202 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 359.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 11.448 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 358.7 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.800 V  worst E 8.756 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1108.0 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.850 V  worst E 6.566 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1219.8 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 6.734 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3094.5 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.725 V  worst E 4.777 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4063.3 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 5.698 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10799.5 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 4.050 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 13352.8 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 5.966 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 36425.4 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 4.088 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 40395.5 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_clkbuf_2_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_2_vdd_vs_freq.png)

## Cost

Full sweep: 115.5 s wall on 8 jobs, 951 simulations run (368 from the cache), 541.6 s of simulation time summed over jobs, 0.8 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_2`)

```
target_hz 1e+09
vdd 1.1
size.wn1 0.3
size.wn2 0.3
size.wp1 0.3
size.wp2 0.3
energy_fj 11.4483
energy_at mos_ff:1.1:125
delay_ps 358.689
delay_at mos_ss:0.9:-40
area_um2 14.5152
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
