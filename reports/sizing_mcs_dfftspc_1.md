# Sizing report: mcs_dfftspc_1

Made by `python -m mcs.sweep mcs_dfftspc_1 --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_dfftspc_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspc_1/sweep/result.json by `python -m mcs.plots mcs_dfftspc_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum; the main variable, as in the paper, is VDD.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.575 | 4.436 | mos_ff:1.1:125 | 67310.7 | mos_ss:0.9:-40 | 2792.6 | 18.14 |
| 31.6 | min | 0.625 | 4.930 | mos_ff:1.1:125 | 20062.5 | mos_ss:0.9:-40 | 1710.9 | 18.14 |
| 100 | min | 0.700 | 6.091 | mos_ff:1.1:125 | 5798.8 | mos_ss:0.9:-40 | 974.5 | 18.14 |
| 316 | min | 0.775 | 7.523 | mos_ff:1.1:125 | 2264.2 | mos_ss:0.9:-40 | 636.9 | 18.14 |
| 1000 | min | 0.950 | 11.385 | mos_ff:1.1:125 | 689.0 | mos_ss:0.9:-40 | 326.8 | 18.14 |
| 2000 | min | 1.125 | 16.083 | mos_ff:1.1:125 | 357.6 | mos_ss:0.9:-40 | 215.0 | 18.14 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 22.929 | 4.436 @ 0.575 V (min) | 67.518 |
| 31.6 | 21.281 | 4.930 @ 0.625 V (min) | 59.482 |
| 100 | 20.865 | 6.091 @ 0.700 V (min) | 56.742 |
| 316 | 20.770 | 7.523 @ 0.775 V (min) | 55.911 |
| 1000 | 20.706 | 11.385 @ 0.950 V (min) | 55.306 |
| 2000 | 20.653 | 16.083 @ 1.125 V (min) | 55.163 |

## Every candidate

```
    2000 MHz hand  VDD 1.075 V  worst E 16.426 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 353.7 ps at mos_ss:0.9:-40
    2000 MHz min   VDD 1.125 V  worst E 16.083 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 357.6 ps at mos_ss:0.9:-40
    2000 MHz max   VDD 1.075 V  worst E 16.698 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 353.3 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.900 V  worst E 11.415 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 725.9 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 0.950 V  worst E 11.385 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 689.0 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.900 V  worst E 11.600 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 724.9 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.750 V  worst E 7.875 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2233.2 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.775 V  worst E 7.523 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2264.2 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.750 V  worst E 8.000 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2217.5 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.675 V  worst E 6.336 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6410.5 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 6.091 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5798.8 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.675 V  worst E 6.436 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 6296.2 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.600 V  worst E 5.097 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 24949.1 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.625 V  worst E 4.930 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 20062.5 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 5.636 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17429.0 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 5.058 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 57887.0 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.575 V  worst E 4.436 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 67310.7 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 5.178 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 57388.2 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_dfftspc_1_energy_vs_freq.png)
![vdd](figures/mcs_dfftspc_1_vdd_vs_freq.png)

## Cost

Full sweep: 724.6 s wall on 2 jobs, 1635 simulations run (211 from the cache), 1410.2 s of simulation time summed over jobs, 0.8 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspc_1`)

```
target_hz 1e+09
vdd 0.95
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
energy_fj 11.3853
energy_at mos_ff:1.1:125
delay_ps 689.044
delay_at mos_ss:0.9:-40
area_um2 18.144
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
