# Sizing report: mcs_div23_1

Made by `python -m mcs.sweep mcs_div23_1 --target 3.16e8 --jobs 8 --report` (sweep) and `python -m mcs.sweep mcs_div23_1 --bench` (benchmark); tables and figures are copied from build/mcs_div23_1/sweep/result.json by `python -m mcs.plots mcs_div23_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wpa1 0.3-0.48, wna1 0.3-0.34, wna2 0.3-0.34, wpb1 0.3-0.48, wnb1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 79.43 MHz (hand 79.43 MHz, min fails at 10 MHz, max fails at 10 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 11.140 | mos_ff:1.1:125 | 33567.9 | mos_ss:0.9:-40 | 2453.7 | 43.55 |
| 31.6 | min | 0.675 | 12.323 | mos_ff:1.1:125 | 12660.5 | mos_ss:0.9:-40 | 1616.8 | 43.55 |
| 79.43 | min | 0.725 | 14.105 | mos_ff:1.1:125 | 6165.0 | mos_ss:0.9:-40 | 1162.4 | 43.55 |
| 100 | min | 0.750 | 15.053 | mos_ff:1.1:125 | 4706.1 | mos_ss:0.9:-40 | 1007.2 | 43.55 |
| 316 | hand | 0.825 | 20.581 | mos_ff:1.1:125 | 1716.9 | mos_ss:0.9:-40 | 587.3 | 43.55 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 100.102 | 11.140 @ 0.625 V (min) | 67.518 |
| 31.6 | 45.645 | 12.323 @ 0.675 V (min) | 59.482 |
| 79.43 | 44.605 | 14.105 @ 0.725 V (min) | 57.066 |
| 100 | FAIL mos_fs_1.08V_-40C | 15.053 @ 0.750 V (min) | 56.742 |
| 316 | FAIL mos_fs_1.08V_-40C | 20.581 @ 0.825 V (hand) | 55.911 |
| 1000 | FAIL mos_fs_1.08V_-40C | infeasible | 55.306 |
| 2000 | FAIL mos_fs_1.08V_-40C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 1, 1, 0), ('FOUT', 2, 0, 1), ('FOUT', 3, 1, 0), ('FOUT', 4, 0, 1), ('FOUT', 5, 1, 0), ('FOUT', 6, 0, 1), ('FOUT', 7, 1, 0), ('MODOUT_B', 0, 0, 1), ('MODOUT_B', 2, 1, 0), ('MODOUT_B', 4, 1, 0), ('MODOUT_B', 6, 1, 0), ('MODOUT_B', 7, 0, 1)]
    2000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 1, 1, 0), ('FOUT', 2, 0, 1), ('FOUT', 3, 1, 0), ('FOUT', 4, 0, 1), ('FOUT', 5, 1, 0), ('FOUT', 6, 0, 1), ('FOUT', 7, 1, 0), ('MODOUT_B', 0, 0, 1), ('MODOUT_B', 7, 0, 1)]
    2000 MHz max   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 1, 1, 0), ('FOUT', 2, 0, 1), ('FOUT', 3, 1, 0), ('FOUT', 4, 0, 1), ('FOUT', 5, 1, 0), ('FOUT', 6, 0, 1), ('FOUT', 7, 1, 0), ('MODOUT_B', 0, 0, 1), ('MODOUT_B', 2, 1, 0), ('MODOUT_B', 4, 1, 0), ('MODOUT_B', 6, 1, 0), ('MODOUT_B', 7, 0, 1)]
    1000 MHz hand  INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 1, 1, 0), ('FOUT', 2, 0, 1), ('FOUT', 3, 1, 0), ('FOUT', 4, 0, 1), ('FOUT', 5, 1, 0), ('FOUT', 6, 0, 1), ('FOUT', 7, 1, 0), ('MODOUT_B', 0, 0, 1), ('MODOUT_B', 2, 1, 0), ('MODOUT_B', 4, 1, 0), ('MODOUT_B', 6, 1, 0), ('MODOUT_B', 7, 0, 1)]
    1000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 0, 0, None)]
    1000 MHz max   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('FOUT', 1, 1, 0), ('FOUT', 2, 0, 1), ('FOUT', 3, 1, 0), ('FOUT', 4, 0, 1), ('FOUT', 5, 1, 0), ('FOUT', 6, 0, 1), ('FOUT', 7, 1, 0), ('MODOUT_B', 0, 0, 1), ('MODOUT_B', 2, 1, 0), ('MODOUT_B', 4, 1, 0), ('MODOUT_B', 6, 1, 0), ('MODOUT_B', 7, 0, 1)]
     316 MHz hand  VDD 0.825 V  worst E 20.581 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1716.9 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.875 V  worst E 20.735 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1554.8 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.825 V  worst E 20.866 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1763.4 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.725 V  worst E 15.748 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4796.1 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 15.053 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4706.1 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.725 V  worst E 15.962 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 4843.8 ps at mos_ss:0.9:-40
   79.43 MHz hand  VDD 0.700 V  worst E 14.724 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6195.8 ps at mos_ss:0.9:-40
   79.43 MHz min   VDD 0.725 V  worst E 14.105 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6165.0 ps at mos_ss:0.9:-40
   79.43 MHz max   VDD 0.700 V  worst E 14.922 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6233.2 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.650 V  worst E 12.850 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 14995.8 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 12.323 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 12660.5 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.650 V  worst E 13.019 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 15143.3 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 11.776 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 42858.4 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 11.140 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 33567.9 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.600 V  worst E 12.005 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 45965.5 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div23_1_energy_vs_freq.png)
![vdd](figures/mcs_div23_1_vdd_vs_freq.png)

## Cost

Full sweep: 812.9 s wall on 8 jobs, 2746 simulations run (1355 from the cache), 4706.0 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div23_1`)

```
target_hz 3.16e+08
vdd 0.825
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
energy_fj 20.5813
energy_at mos_ff:1.1:125
delay_ps 1716.91
delay_at mos_ss:0.9:-40
area_um2 43.5456
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
