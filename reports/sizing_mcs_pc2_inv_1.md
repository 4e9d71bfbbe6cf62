# Sizing report: mcs_pc2_inv_1

Made by `python -m mcs.sweep mcs_pc2_inv_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc2_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc2_inv_1/sweep/result.json by `python -m mcs.plots mcs_pc2_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.96 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1995 MHz, max 1995 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.550 | 1.608 | mos_ff:1.1:125 | 31242.9 | mos_ss:0.9:-40 | 910.1 | 7.26 |
| 31.6 | hand | 0.600 | 1.726 | mos_ff:1.1:125 | 8858.2 | mos_ss:0.9:-40 | 563.4 | 7.26 |
| 100 | hand | 0.650 | 1.934 | mos_ff:1.1:125 | 3232.4 | mos_ss:0.9:-40 | 385.0 | 7.26 |
| 316 | hand | 0.750 | 2.608 | mos_ff:1.1:125 | 846.1 | mos_ss:0.9:-40 | 219.8 | 7.26 |
| 1000 | hand | 0.900 | 3.778 | mos_ff:1.1:125 | 285.7 | mos_ss:0.9:-40 | 128.1 | 7.26 |
| 1995 | hand | 1.175 | 6.567 | mos_ff:1.1:125 | 113.4 | mos_ss:0.9:25 | 73.1 | 7.26 |
| 2000 | hand | 1.175 | 6.563 | mos_ff:1.1:125 | 113.4 | mos_ss:0.9:25 | 73.1 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 7.628 | 1.608 @ 0.550 V (hand) | 67.518 |
| 31.6 | 7.123 | 1.726 @ 0.600 V (hand) | 59.482 |
| 100 | 6.852 | 1.934 @ 0.650 V (hand) | 56.742 |
| 316 | 6.888 | 2.608 @ 0.750 V (hand) | 55.911 |
| 1000 | 6.861 | 3.778 @ 0.900 V (hand) | 55.306 |
| 1995 | 6.861 | 6.567 @ 1.175 V (hand) | 55.164 |
| 2000 | 6.857 | 6.563 @ 1.175 V (hand) | 55.163 |

## Every candidate

```
    2000 MHz hand  VDD 1.175 V  worst E 6.563 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 113.4 ps at mos_ss:0.9:25
    2000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(3, 1, None), (6, 1, None), (9, 1, None)]
    2000 MHz max   VDD 1.175 V  worst E 7.811 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 120.8 ps at mos_ss:0.9:25
    1995 MHz hand  VDD 1.175 V  worst E 6.567 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 113.4 ps at mos_ss:0.9:25
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(3, 1, None), (6, 1, None), (9, 1, None)]
    1995 MHz max   VDD 1.175 V  worst E 7.816 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 120.8 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.900 V  worst E 3.778 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 285.7 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.150 V  worst E 4.493 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 271.7 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.925 V  worst E 4.696 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 270.5 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 2.608 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 846.1 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 2.575 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 872.2 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz max   VDD 0.750 V  worst E 3.038 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 901.8 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.650 V  worst E 1.934 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3232.4 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 1.864 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2564.9 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.675 V  worst E 2.428 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2274.6 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 1.726 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8858.2 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 1.557 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7312.8 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz max   VDD 0.600 V  worst E 2.002 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9302.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.550 V  worst E 1.608 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 31242.9 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 1.424 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19343.1 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.550 V  worst E 1.874 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32762.4 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_pc2_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_pc2_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 203.1 s wall on 7 jobs, 1840 simulations run (574 from the cache), 740.6 s of simulation time summed over jobs, 78.3 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc2_inv_1`)

```
target_hz 1e+09
vdd 0.9
size.wn 0.42
size.wp 0.8
energy_fj 3.77761
energy_at mos_ff:1.1:125
delay_ps 285.667
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
