# Sizing report: mcs_pc_inv_1

Made by `python -m mcs.sweep mcs_pc_inv_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc_inv_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc_inv_1/sweep/result.json by `python -m mcs.plots mcs_pc_inv_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.96 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1995 MHz (hand 1995 MHz, max 1778 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.550 | 2.570 | mos_ff:1.1:125 | 32327.5 | mos_ss:0.9:-40 | 1012.0 | 7.26 |
| 31.6 | hand | 0.600 | 2.851 | mos_ff:1.1:125 | 9260.5 | mos_ss:0.9:-40 | 628.2 | 7.26 |
| 100 | hand | 0.675 | 3.508 | mos_ff:1.1:125 | 2276.9 | mos_ss:0.9:-40 | 367.2 | 7.26 |
| 316 | hand | 0.750 | 4.362 | mos_ff:1.1:125 | 912.4 | mos_ss:0.9:-40 | 246.9 | 7.26 |
| 1000 | hand | 0.925 | 6.704 | mos_ff:1.1:125 | 278.6 | mos_ss:0.9:-40 | 134.8 | 7.26 |
| 1995 | hand | 1.200 | 11.551 | mos_ff:1.1:125 | 120.6 | mos_ss:0.9:25 | 78.8 | 7.26 |
| 2000 | hand | 1.200 | 11.545 | mos_ff:1.1:125 | 120.6 | mos_ss:0.9:25 | 78.8 | 7.26 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 12.635 | 2.570 @ 0.550 V (hand) | 67.518 |
| 31.6 | 12.033 | 2.851 @ 0.600 V (hand) | 59.482 |
| 100 | 11.681 | 3.508 @ 0.675 V (hand) | 56.742 |
| 316 | 11.685 | 4.362 @ 0.750 V (hand) | 55.911 |
| 1000 | 11.598 | 6.704 @ 0.925 V (hand) | 55.306 |
| 1995 | 11.551 | 11.551 @ 1.200 V (hand) | 55.164 |
| 2000 | 11.545 | 11.545 @ 1.200 V (hand) | 55.163 |

## Every candidate

```
    2000 MHz hand  VDD 1.200 V  worst E 11.545 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 120.6 ps at mos_ss:0.9:25
    2000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(0, 1, None), (3, 1, None), (4, 1, None), (6, 1, None), (9, 1, None)]
    2000 MHz max   INFEASIBLE: first failure mos_ss_1.08V_25C: sequence mismatch [(0, 1, None), (3, 1, None), (4, 1, None), (6, 1, None), (9, 1, None)]
    1995 MHz hand  VDD 1.200 V  worst E 11.551 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 120.6 ps at mos_ss:0.9:25
    1995 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(0, 1, None), (3, 1, None), (4, 1, None), (6, 1, None), (9, 1, None)]
    1995 MHz max   INFEASIBLE: first failure mos_ss_1.08V_25C: sequence mismatch [(0, 1, None), (3, 1, None), (4, 1, None), (6, 1, None), (9, 1, None)]
    1000 MHz hand  VDD 0.925 V  worst E 6.704 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 278.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.150 V  worst E 7.676 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 286.8 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.925 V  worst E 8.193 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 295.6 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 4.362 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 912.4 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 4.395 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 911.8 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz max   VDD 0.750 V  worst E 5.295 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 967.0 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 3.508 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2276.9 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 3.189 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2654.9 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.675 V  worst E 4.242 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2400.4 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 2.851 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9260.5 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 2.633 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7518.3 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz max   VDD 0.600 V  worst E 3.438 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 9706.0 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.550 V  worst E 2.570 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32327.5 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 2.352 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19833.9 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.550 V  worst E 3.088 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 34129.7 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_pc_inv_1_energy_vs_freq.png)
![vdd](figures/mcs_pc_inv_1_vdd_vs_freq.png)

## Cost

Full sweep: 169.6 s wall on 7 jobs, 1636 simulations run (646 from the cache), 533.0 s of simulation time summed over jobs, 77.3 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc_inv_1`)

```
target_hz 1e+09
vdd 0.925
size.wn 0.42
size.wp 0.8
energy_fj 6.70354
energy_at mos_ff:1.1:125
delay_ps 278.625
delay_at mos_ss:0.9:-40
area_um2 7.2576
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
