# Sizing report: mcs_dfftspck_1

Made by `python -m mcs.sweep mcs_dfftspck_1 --freqs 1e9 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_dfftspck_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspck_1/sweep/result.json by `python -m mcs.plots mcs_dfftspck_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.73, wp2 0.3-0.48, wn2 0.3-0.73, wp3 0.3-0.48, wn3 0.3-0.73, wpo 0.3-0.48, wno 0.3-0.73, wpk 0.3-0.48, wnk 0.3-0.73 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum; the main variable, as in the paper, is VDD.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | hand | 1.100 | 24.813 | mos_ff:1.1:125 | 580.0 | mos_ss:0.9:-40 | 333.9 | 21.77 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 29.726 | 24.813 @ 1.100 V (hand) | 55.306 |

## Every candidate

```
    1000 MHz hand  VDD 1.100 V  worst E 24.813 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 580.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.175 V  worst E 27.549 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 592.5 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.050 V  worst E 31.080 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 630.5 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_dfftspck_1_energy_vs_freq.png)
![vdd](figures/mcs_dfftspck_1_vdd_vs_freq.png)

## Cost

Full sweep: 255.0 s wall on 6 jobs, 287 simulations run (80 from the cache), 1418.1 s of simulation time summed over jobs, 0.8 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspck_1`)

```
target_hz 1e+09
vdd 1.1
size.wn1 0.3
size.wn2 0.34
size.wn3 0.34
size.wnk 0.3
size.wno 0.34
size.wp1 0.48
size.wp2 0.4
size.wp3 0.48
size.wpk 0.3
size.wpo 0.48
energy_fj 24.8134
energy_at mos_ff:1.1:125
delay_ps 580.014
delay_at mos_ss:0.9:-40
area_um2 21.7728
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
