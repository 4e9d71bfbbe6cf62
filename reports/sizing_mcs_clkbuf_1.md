# Sizing report: mcs_clkbuf_1

Made by `python -m mcs.sweep mcs_clkbuf_1 --target 1e9 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_1 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_1/sweep/result.json by `python -m mcs.plots mcs_clkbuf_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.01, wn2 0.3-0.89 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

Candidate `max` dropped: mcs_clkbuf_1 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.01, 'wn2': 0.89}: kit DRC errors {'M1.b': 3}

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 3.021 | mos_ff:1.1:125 | 29675.3 | mos_ss:0.9:-40 | 1400.9 | 10.89 |
| 31.6 | min | 0.650 | 3.040 | mos_ff:1.1:125 | 9849.1 | mos_ss:0.9:-40 | 922.9 | 10.89 |
| 100 | min | 0.700 | 3.352 | mos_ff:1.1:125 | 4262.2 | mos_ss:0.9:-40 | 654.6 | 10.89 |
| 316 | min | 0.825 | 4.625 | mos_ff:1.1:125 | 1122.0 | mos_ss:0.9:-40 | 345.7 | 10.89 |
| 1000 | min | 1.025 | 7.177 | mos_ff:1.1:125 | 367.4 | mos_ss:0.9:-40 | 182.8 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 17.807 | 3.021 @ 0.600 V (min) | 67.518 |
| 31.6 | 15.333 | 3.040 @ 0.650 V (min) | 59.482 |
| 100 | 14.584 | 3.352 @ 0.700 V (min) | 56.742 |
| 316 | 14.342 | 4.625 @ 0.825 V (min) | 55.911 |
| 1000 | 14.309 | 7.177 @ 1.025 V (min) | 55.306 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 1, None), (3, 0, None), (5, 1, None), (6, 0, None), (7, 1, None), (9, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(3, 0, None), (6, 0, None), (9, 0, None)]
    1000 MHz hand  VDD 1.000 V  worst E 9.571 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 347.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.025 V  worst E 7.177 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 367.4 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.800 V  worst E 6.010 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1088.8 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.825 V  worst E 4.625 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1122.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 4.636 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3124.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 3.352 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4262.2 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 3.920 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 11742.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 3.040 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9849.1 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 4.033 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 40703.6 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 3.021 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 29675.3 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_clkbuf_1_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_1_vdd_vs_freq.png)

## Cost

Full sweep: 96.6 s wall on 8 jobs, 951 simulations run (368 from the cache), 402.7 s of simulation time summed over jobs, 0.7 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_1`)

```
target_hz 1e+09
vdd 1.025
size.wn1 0.3
size.wn2 0.3
size.wp1 0.3
size.wp2 0.3
energy_fj 7.17746
energy_at mos_ff:1.1:125
delay_ps 367.356
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
