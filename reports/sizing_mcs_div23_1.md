# Sizing report: mcs_div23_1

Made by `python -m mcs.sweep mcs_div23_1 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_div23_1 --bench` (benchmark); tables and figures are copied from build/mcs_div23_1/sweep/result.json by `python -m mcs.plots mcs_div23_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wpa1 0.3-0.48, wna1 0.3-0.34, wna2 0.3-0.34, wpb1 0.3-0.48, wnb1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1778 MHz (hand 1778 MHz, min 891.3 MHz, max 1585 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 11.618 | mos_ff:1.1:125 | 36673.5 | mos_ss:0.9:-40 | 2513.5 | 43.55 |
| 31.6 | min | 0.675 | 12.883 | mos_ff:1.1:125 | 13452.4 | mos_ss:0.9:-40 | 1641.2 | 43.55 |
| 100 | min | 0.750 | 15.758 | mos_ff:1.1:125 | 4795.9 | mos_ss:0.9:-40 | 1019.4 | 43.55 |
| 316 | hand | 0.825 | 21.486 | mos_ff:1.1:125 | 1714.4 | mos_ss:0.9:-40 | 592.7 | 43.55 |
| 1000 | hand | 1.050 | 35.155 | mos_ff:1.1:125 | 514.8 | mos_ss:0.9:-40 | 294.2 | 43.55 |
| 1778 | hand | 1.200 | 46.198 | mos_ff:1.1:125 | 352.8 | mos_ss:0.9:-40 | 218.7 | 43.55 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 96.825 | 11.618 @ 0.625 V (min) | 67.518 |
| 31.6 | 47.432 | 12.883 @ 0.675 V (min) | 59.482 |
| 100 | 46.174 | 15.758 @ 0.750 V (min) | 56.742 |
| 316 | 46.362 | 21.486 @ 0.825 V (hand) | 55.911 |
| 1000 | 46.255 | 35.155 @ 1.050 V (hand) | 55.306 |
| 1778 | 46.198 | 46.198 @ 1.200 V (hand) | 55.186 |
| 2000 | FAIL mos_ss_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('FOUT', 1, 0, None), ('FOUT', 9, 1, 0), ('FOUT', 10, 0, 1), ('MODOUT_B', 8, 0, 1)]
    2000 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [('MODOUT_B', 8, 0, 1)]
    2000 MHz max   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('FOUT', 1, 0, None), ('FOUT', 3, 0, None), ('FOUT', 5, 0, None), ('FOUT', 7, 0, None), ('FOUT', 9, 1, 0), ('FOUT', 10, 0, 1), ('MODOUT_B', 8, 0, 1)]
    1778 MHz hand  VDD 1.200 V  worst E 46.198 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 352.8 ps at mos_ss:0.9:-40
    1778 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('FOUT', 1, 0, None), ('FOUT', 3, 0, None), ('FOUT', 5, 0, None), ('FOUT', 7, 0, None), ('FOUT', 9, 1, None), ('FOUT', 10, 0, 1), ('MODOUT_B', 8, 0, 1)]
    1778 MHz max   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('MODOUT_B', 8, 0, 1)]
    1000 MHz hand  VDD 1.050 V  worst E 35.155 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 514.8 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 0, 0, None), ('FOUT', 2, 1, 0), ('FOUT', 3, 0, 1), ('FOUT', 4, 1, 0), ('FOUT', 5, 0, 1), ('FOUT', 6, 1, 0), ('FOUT', 7, 0, 1), ('FOUT', 8, 1, 0), ('MODOUT_B', 1, 0, 1), ('MODOUT_B', 3, 1, 0), ('MODOUT_B', 5, 1, 0), ('MODOUT_B', 7, 1, 0), ('MODOUT_B', 8, 0, 1)]
    1000 MHz max   VDD 1.050 V  worst E 35.645 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 522.2 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.825 V  worst E 21.486 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1714.4 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 21.703 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1568.0 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.825 V  worst E 21.779 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1757.1 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.725 V  worst E 16.437 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4856.7 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 15.758 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4795.9 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.725 V  worst E 16.656 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4897.7 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.650 V  worst E 13.391 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 15388.2 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 12.883 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 13452.4 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.650 V  worst E 13.564 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 15696.7 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 12.315 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 46251.7 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 11.618 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 36673.5 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.625 V  worst E 13.484 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 26338.1 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div23_1_energy_vs_freq.png)
![vdd](figures/mcs_div23_1_vdd_vs_freq.png)

## Cost

Full sweep: 520.0 s wall on 6 jobs, 1855 simulations run (278 from the cache), 2597.4 s of simulation time summed over jobs, 41.4 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div23_1`)

```
target_hz 1e+09
vdd 1.05
size.wn2 0.34
size.wn3 0.34
size.wna1 0.3
size.wna2 0.34
size.wnb1 0.3
size.wno 0.34
size.wp2 0.4
size.wp3 0.48
size.wpa1 0.48
size.wpb1 0.48
size.wpo 0.48
energy_fj 35.1553
energy_at mos_ff:1.1:125
delay_ps 514.823
delay_at mos_ss:0.9:-40
area_um2 43.5456
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
