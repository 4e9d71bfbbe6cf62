# Sizing report: mcs_dfrtspc_2

Made by `python -m mcs.sweep mcs_dfrtspc_2 --freqs 1e9 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_dfrtspc_2 --bench` (benchmark); tables and figures are copied from build/mcs_dfrtspc_2/sweep/result.json by `python -m mcs.plots mcs_dfrtspc_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, wpr 0.3-0.48 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum; the main variable, as in the paper, is VDD.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | min | 1.025 | 14.833 | mos_ff:1.1:125 | 611.2 | mos_ss:0.9:-40 | 311.2 | 23.59 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 23.467 | 14.833 @ 1.025 V (min) | 55.306 |

## Every candidate

```
    1000 MHz hand  VDD 1.000 V  worst E 15.997 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 589.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.025 V  worst E 14.833 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 611.2 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.000 V  worst E 16.256 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 586.1 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_dfrtspc_2_energy_vs_freq.png)
![vdd](figures/mcs_dfrtspc_2_vdd_vs_freq.png)

## Cost

Full sweep: 390.2 s wall on 6 jobs, 258 simulations run (69 from the cache), 2203.9 s of simulation time summed over jobs, 1.2 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfrtspc_2`)

```
target_hz 1e+09
vdd 1.025
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
size.wpr 0.3
energy_fj 14.8327
energy_at mos_ff:1.1:125
delay_ps 611.212
delay_at mos_ss:0.9:-40
area_um2 23.5872
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
