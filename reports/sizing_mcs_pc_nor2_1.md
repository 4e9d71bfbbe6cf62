# Sizing report: mcs_pc_nor2_1

Made by `python -m mcs.sweep mcs_pc_nor2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc_nor2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc_nor2_1/sweep/result.json by `python -m mcs.plots mcs_pc_nor2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1413 MHz, max 1413 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.575 | 2.756 | mos_ff:1.1:125 | 28265.6 | mos_ss:0.9:-40 | 1296.5 | 9.07 |
| 31.6 | hand | 0.625 | 3.102 | mos_ff:1.1:125 | 9128.3 | mos_ss:0.9:-40 | 839.1 | 9.07 |
| 100 | hand | 0.700 | 3.793 | mos_ff:1.1:125 | 2686.2 | mos_ss:0.9:-40 | 509.5 | 9.07 |
| 316 | hand | 0.800 | 5.012 | mos_ff:1.1:125 | 964.6 | mos_ss:0.9:-40 | 315.6 | 9.07 |
| 1000 | hand | 1.025 | 8.329 | mos_ff:1.1:125 | 294.2 | mos_ss:0.9:-40 | 163.6 | 9.07 |
| 1413 | hand | 1.175 | 11.064 | mos_ff:1.1:125 | 194.5 | mos_ss:0.9:25 | 124.1 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 12.442 | 2.756 @ 0.575 V (hand) | 67.518 |
| 31.6 | 12.023 | 3.102 @ 0.625 V (hand) | 59.482 |
| 100 | 11.710 | 3.793 @ 0.700 V (hand) | 56.742 |
| 316 | 11.727 | 5.012 @ 0.800 V (hand) | 55.911 |
| 1000 | 11.604 | 8.329 @ 1.025 V (hand) | 55.306 |
| 1413 | 11.567 | 11.064 @ 1.175 V (hand) | 55.229 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(4, 1, None), (5, 1, None), (6, 1, None), (9, 1, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(4, 1, 0), (5, 1, 0), (6, 1, 0), (9, 1, 0)]
    2000 MHz max   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [(4, 1, None), (5, 1, None), (6, 1, None), (9, 1, None)]
    1413 MHz hand  VDD 1.175 V  worst E 11.064 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 194.5 ps at mos_ss:0.9:25
    1413 MHz min   INFEASIBLE: first failure mos_ff_1.08V_125C: sequence mismatch [(4, 1, None), (5, 1, None), (6, 1, None), (9, 1, None)]
    1413 MHz max   VDD 1.175 V  worst E 12.648 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 196.1 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 1.025 V  worst E 8.329 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 294.2 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(4, 1, None), (5, 1, None), (6, 1, None), (9, 1, None)]
    1000 MHz max   VDD 1.025 V  worst E 9.495 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 297.1 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.800 V  worst E 5.012 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 964.6 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.950 V  worst E 5.000 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 940.9 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz max   VDD 0.800 V  worst E 5.691 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 971.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 3.793 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2686.2 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.775 V  worst E 3.269 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3298.9 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.700 V  worst E 4.296 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2688.6 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 3.102 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9128.3 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.700 V  worst E 2.719 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8302.7 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz max   VDD 0.625 V  worst E 3.510 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9077.5 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 2.756 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 28265.6 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 2.226 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32553.6 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.575 V  worst E 3.114 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 28019.5 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_pc_nor2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc_nor2_1_vdd_vs_freq.png)

## Cost

Full sweep: 182.5 s wall on 7 jobs, 1569 simulations run (541 from the cache), 634.0 s of simulation time summed over jobs, 74.2 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc_nor2_1`)

```
target_hz 1e+09
vdd 1.025
size.wn 0.42
size.wp 0.8
energy_fj 8.32857
energy_at mos_ff:1.1:125
delay_ps 294.238
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
