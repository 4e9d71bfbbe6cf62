# Sizing report: mcs_clkbuf_2

Made by `python -m mcs.sweep mcs_clkbuf_2 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_2 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_2/sweep/result.json by `python -m mcs.plots mcs_clkbuf_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 35.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.005, wn2 0.3-0.635 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1259 MHz (hand 1259 MHz, min 1000 MHz); it is added to the list of clocks.

Candidate `max` dropped: mcs_clkbuf_2 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.005, 'wn2': 0.635}: kit LVS mcs_clkbuf_2 <-> MCS_CLKBUF_2: NoMatch

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.625 | 9.286 | mos_ff:1.1:125 | 27192.1 | mos_ss:0.9:-40 | 1909.5 | 14.52 |
| 31.6 | min | 0.675 | 10.037 | mos_ff:1.1:125 | 10389.9 | mos_ss:0.9:-40 | 1298.2 | 14.52 |
| 100 | min | 0.750 | 12.099 | mos_ff:1.1:125 | 3755.2 | mos_ss:0.9:-40 | 825.1 | 14.52 |
| 316 | min | 0.900 | 17.371 | mos_ff:1.1:125 | 1116.9 | mos_ss:0.9:-40 | 436.6 | 14.52 |
| 1000 | hand | 1.075 | 30.472 | mos_ff:1.1:125 | 343.6 | mos_ss:0.9:-40 | 195.9 | 14.52 |
| 1259 | hand | 1.150 | 35.036 | mos_ff:1.1:125 | 276.6 | mos_ss:0.9:-40 | 169.8 | 14.52 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 43.792 | 9.286 @ 0.625 V (min) | 67.518 |
| 31.6 | 39.991 | 10.037 @ 0.675 V (min) | 59.482 |
| 100 | 38.689 | 12.099 @ 0.750 V (min) | 56.742 |
| 316 | 38.417 | 17.371 @ 0.900 V (min) | 55.911 |
| 1000 | 38.303 | 30.472 @ 1.075 V (hand) | 55.306 |
| 1259 | 38.289 | 35.036 @ 1.150 V (hand) | 55.253 |
| 2000 | FAIL mos_ss_1.08V_125C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(1, 1, None), (3, 0, None), (5, 1, None), (6, 0, None), (7, 1, None), (9, 0, None)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 1, 0), (3, 0, 1), (5, 1, 0), (6, 0, 1), (7, 1, 0), (9, 0, 1)]
    1259 MHz hand  VDD 1.150 V  worst E 35.036 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 276.6 ps at mos_ss:0.9:-40
    1259 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(3, 0, None), (6, 0, None), (9, 0, None)]
    1000 MHz hand  VDD 1.075 V  worst E 30.472 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 343.6 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.200 V  worst E 31.088 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 349.7 ps at mos_ss:0.9:25
     316 MHz hand  VDD 0.825 V  worst E 17.791 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1131.7 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.900 V  worst E 17.371 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1116.9 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 12.883 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3770.1 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.750 V  worst E 12.099 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3755.2 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 10.652 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 12893.4 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.675 V  worst E 10.037 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 10389.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 11.032 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 22677.5 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.625 V  worst E 9.286 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 27192.1 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_clkbuf_2_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_2_vdd_vs_freq.png)

## Cost

Full sweep: 22.7 s wall on 7 jobs, 1 simulations run (1692 from the cache), 0.7 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_2`)

```
target_hz 1e+09
vdd 1.075
size.wn1 0.53
size.wn2 0.53
size.wp1 0.7
size.wp2 0.7
energy_fj 30.4721
energy_at mos_ff:1.1:125
delay_ps 343.623
delay_at mos_ss:0.9:-40
area_um2 14.5152
bench seq10 load=35fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
