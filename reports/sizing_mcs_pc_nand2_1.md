# Sizing report: mcs_pc_nand2_1

Made by `python -m mcs.sweep mcs_pc_nand2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc_nand2_1/sweep/result.json by `python -m mcs.plots mcs_pc_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.975, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1778 MHz, max 1995 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.575 | 4.691 | mos_ff:1.1:125 | 13506.7 | mos_ss:0.9:-40 | 678.5 | 10.89 |
| 31.6 | hand | 0.600 | 4.755 | mos_ff:1.1:125 | 7189.0 | mos_ss:0.9:-40 | 518.2 | 10.89 |
| 100 | hand | 0.675 | 5.831 | mos_ff:1.1:125 | 1814.3 | mos_ss:0.9:-40 | 298.2 | 10.89 |
| 316 | hand | 0.750 | 7.230 | mos_ff:1.1:125 | 724.8 | mos_ss:0.9:-40 | 201.5 | 10.89 |
| 1000 | hand | 0.950 | 11.698 | mos_ff:1.1:125 | 202.6 | mos_ss:0.9:-40 | 104.7 | 10.89 |
| 1995 | max | 1.200 | 22.437 | mos_ff:1.1:125 | 93.5 | mos_ss:0.9:25 | 62.1 | 10.89 |
| 2000 | max | 1.200 | 22.428 | mos_ff:1.1:125 | 93.5 | mos_ss:0.9:25 | 62.1 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 20.914 | 4.691 @ 0.575 V (hand) | 67.518 |
| 31.6 | 19.889 | 4.755 @ 0.600 V (hand) | 59.482 |
| 100 | 19.316 | 5.831 @ 0.675 V (hand) | 56.742 |
| 316 | 19.278 | 7.230 @ 0.750 V (hand) | 55.911 |
| 1000 | 19.083 | 11.698 @ 0.950 V (hand) | 55.306 |
| 1995 | FAIL mos_ss_1.08V_125C | 22.437 @ 1.200 V (max) | 55.164 |
| 2000 | FAIL mos_ss_1.08V_125C | 22.428 @ 1.200 V (max) | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(0, 1, None), (7, 1, None), (8, 1, None), (11, 1, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(0, 1, None), (4, 1, None), (5, 1, None), (6, 1, None), (7, 1, None), (8, 1, None), (9, 1, None), (11, 1, None)]
    2000 MHz max   VDD 1.200 V  worst E 22.428 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 93.5 ps at mos_ss:0.9:25
    1995 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(0, 1, None), (7, 1, None), (8, 1, None), (11, 1, None)]
    1995 MHz min   INFEASIBLE: first failure mos_ff_1.08V_125C: sequence mismatch [(0, 1, None), (7, 1, None), (8, 1, None), (11, 1, None)]
    1995 MHz max   VDD 1.200 V  worst E 22.437 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 93.5 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.950 V  worst E 11.698 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 202.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.175 V  worst E 12.588 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 210.7 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.925 V  worst E 12.989 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 209.3 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 7.230 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 724.8 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 6.917 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 701.5 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz max   VDD 0.750 V  worst E 8.463 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 663.1 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 5.831 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1814.3 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 5.028 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2032.4 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.650 V  worst E 6.300 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2410.9 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 4.755 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7189.0 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 4.167 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5746.0 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz max   VDD 0.600 V  worst E 5.562 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6503.8 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 4.691 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 13506.7 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 3.731 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 15151.5 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.550 V  worst E 5.027 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 22832.3 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_pc_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 216.0 s wall on 7 jobs, 1631 simulations run (568 from the cache), 777.4 s of simulation time summed over jobs, 83.2 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc_nand2_1`)

```
target_hz 1e+09
vdd 0.95
size.wn 0.42
size.wp 0.8
energy_fj 11.6979
energy_at mos_ff:1.1:125
delay_ps 202.62
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
