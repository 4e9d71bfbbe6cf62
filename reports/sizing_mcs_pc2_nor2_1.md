# Sizing report: mcs_pc2_nor2_1

Made by `python -m mcs.sweep mcs_pc2_nor2_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_pc2_nor2_1 --bench` (benchmark); tables and figures are copied from build/mcs_pc2_nor2_1/sweep/result.json by `python -m mcs.plots mcs_pc2_nor2_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp 0.3-0.87, wn 0.3-0.685 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1259 MHz (hand 1259 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_1.08V_125C at 1 ns: not kept.
Candidate `max` dropped: mcs_pc2_nor2_1 at {'wp': 0.87, 'wn': 0.685}: kit DRC errors {'M1.c1': 2}

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | hand | 0.575 | 1.893 | mos_ff:1.1:125 | 32024.3 | mos_ss:0.9:-40 | 1345.7 | 9.07 |
| 31.6 | hand | 0.625 | 2.070 | mos_ff:1.1:125 | 10308.2 | mos_ss:0.9:-40 | 871.0 | 9.07 |
| 100 | hand | 0.700 | 2.506 | mos_ff:1.1:125 | 2992.0 | mos_ss:0.9:-40 | 525.8 | 9.07 |
| 316 | hand | 0.825 | 3.568 | mos_ff:1.1:125 | 864.6 | mos_ss:0.9:-40 | 292.0 | 9.07 |
| 1000 | hand | 1.050 | 5.857 | mos_ff:1.1:125 | 281.5 | mos_ss:0.9:-40 | 154.6 | 9.07 |
| 1259 | hand | 1.150 | 7.081 | mos_ff:1.1:125 | 210.0 | mos_ss:0.9:25 | 127.8 | 9.07 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 8.332 | 1.893 @ 0.575 V (hand) | 67.518 |
| 31.6 | 7.890 | 2.070 @ 0.625 V (hand) | 59.482 |
| 100 | 7.673 | 2.506 @ 0.700 V (hand) | 56.742 |
| 316 | 7.762 | 3.568 @ 0.825 V (hand) | 55.911 |
| 1000 | 7.732 | 5.857 @ 1.050 V (hand) | 55.306 |
| 1259 | 7.737 | 7.081 @ 1.150 V (hand) | 55.253 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(4, 1, None), (9, 1, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(4, 1, 0), (5, 1, None), (9, 1, 0)]
    1259 MHz hand  VDD 1.150 V  worst E 7.081 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 210.0 ps at mos_ss:0.9:25
    1259 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(4, 1, None), (9, 1, None)]
    1000 MHz hand  VDD 1.050 V  worst E 5.857 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 281.5 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(4, 1, None), (9, 1, None)]
     316 MHz hand  VDD 0.825 V  worst E 3.568 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 864.6 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.950 V  worst E 3.223 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 986.8 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_1.08V_125C at 1 ns)
     100 MHz hand  VDD 0.700 V  worst E 2.506 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2992.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.800 V  worst E 2.235 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2759.5 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_1.08V_125C at 1 ns)
    31.6 MHz hand  VDD 0.625 V  worst E 2.070 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10308.2 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.700 V  worst E 1.759 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8908.8 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_1.08V_125C at 1 ns)
      10 MHz hand  VDD 0.575 V  worst E 1.893 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 32024.3 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.650 V  worst E 1.592 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20944.4 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_1.08V_125C at 1 ns)
```

![energy](figures/mcs_pc2_nor2_1_energy_vs_freq.png)
![vdd](figures/mcs_pc2_nor2_1_vdd_vs_freq.png)

## Cost

Full sweep: 158.8 s wall on 7 jobs, 1083 simulations run (509 from the cache), 510.9 s of simulation time summed over jobs, 53.3 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_pc2_nor2_1`)

```
target_hz 1e+09
vdd 1.05
size.wn 0.6
size.wp 0.8
energy_fj 5.85748
energy_at mos_ff:1.1:125
delay_ps 281.48
delay_at mos_ss:0.9:-40
area_um2 9.072
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
