# Sizing report: mcs_pc2_nand2_1

Made by `python -m mcs.sweep mcs_pc2_nand2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc2_nand2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc2_nand2_1/sweep/result.json by `python -m mcs.plots mcs_pc2_nand2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.635, wn 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1778 MHz (hand 1778 MHz, max 1778 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.575 | 1.477 | mos_ff:1.1:125 | 20182.6 | mos_ss:0.9:-40 | 889.6 | 9.07 |
| 31.6 | hand | 0.625 | 1.555 | mos_ff:1.1:125 | 6281.0 | mos_ss:0.9:-40 | 548.9 | 9.07 |
| 100 | hand | 0.675 | 1.709 | mos_ff:1.1:125 | 2578.2 | mos_ss:0.9:-40 | 388.1 | 9.07 |
| 316 | hand | 0.775 | 2.303 | mos_ff:1.1:125 | 792.7 | mos_ss:0.9:-40 | 231.7 | 9.07 |
| 1000 | hand | 0.975 | 3.679 | mos_ff:1.1:125 | 237.9 | mos_ss:0.9:-40 | 122.7 | 9.07 |
| 1778 | hand | 1.200 | 5.636 | mos_ff:1.1:125 | 124.7 | mos_ss:0.9:25 | 80.8 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 6.426 | 1.477 @ 0.575 V (hand) | 67.518 |
| 31.6 | 5.906 | 1.555 @ 0.625 V (hand) | 59.482 |
| 100 | 5.624 | 1.709 @ 0.675 V (hand) | 56.742 |
| 316 | 5.681 | 2.303 @ 0.775 V (hand) | 55.911 |
| 1000 | 5.638 | 3.679 @ 0.975 V (hand) | 55.306 |
| 1778 | 5.636 | 5.636 @ 1.200 V (hand) | 55.186 |
| 2000 | FAIL mos_fs_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(11, 1, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ff_1.08V_125C: sequence mismatch [(11, 1, None)]
    2000 MHz max   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(11, 1, None)]
    1778 MHz hand  VDD 1.200 V  worst E 5.636 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 124.7 ps at mos_ss:0.9:25
    1778 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(4, 1, None), (11, 1, None)]
    1778 MHz max   VDD 1.200 V  worst E 5.923 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 126.9 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 0.975 V  worst E 3.679 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 237.9 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.150 V  worst E 3.619 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 239.6 ps at mos_ss:0.9:25  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    1000 MHz max   VDD 0.975 V  worst E 3.864 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 242.3 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.775 V  worst E 2.303 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 792.7 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 2.085 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 758.0 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     316 MHz max   VDD 0.775 V  worst E 2.417 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 804.7 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 1.709 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2578.2 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 1.499 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2208.6 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
     100 MHz max   VDD 0.675 V  worst E 1.794 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2606.4 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 1.555 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6281.0 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 1.273 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6261.3 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
    31.6 MHz max   VDD 0.625 V  worst E 1.631 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6334.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 1.477 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20182.6 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 1.189 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 16552.4 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
      10 MHz max   VDD 0.575 V  worst E 1.550 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20038.4 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_pc2_nand2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc2_nand2_1_vdd_vs_freq.png)

## Cost

Full sweep: 229.0 s wall on 7 jobs, 1607 simulations run (578 from the cache), 906.6 s of simulation time summed over jobs, 78.2 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc2_nand2_1`)

```
target_hz 1e+09
vdd 0.975
size.wn 0.6
size.wp 0.62
energy_fj 3.67867
energy_at mos_ff:1.1:125
delay_ps 237.938
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
