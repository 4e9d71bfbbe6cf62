# Sizing report: mcs_clkbuf_1

Made by `python -m mcs.sweep mcs_clkbuf_1 --target 1e9 --jobs 7 --report` (sweep) and `python -m mcs.sweep mcs_clkbuf_1 --bench` (benchmark); tables and figures are copied from build/mcs_clkbuf_1/sweep/result.json by `python -m mcs.plots mcs_clkbuf_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 20.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.01, wn1 0.3-0.89, wp2 0.3-1.005, wn2 0.3-0.635 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1413 MHz, min 1122 MHz); it is added to the list of clocks.

Candidate `max` dropped: mcs_clkbuf_1 at {'wp1': 1.01, 'wn1': 0.89, 'wp2': 1.005, 'wn2': 0.635}: kit LVS mcs_clkbuf_1 <-> MCS_CLKBUF_1: NoMatch

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 5.266 | mos_ff:1.1:125 | 36148.9 | mos_ss:0.9:-40 | 1813.9 | 10.89 |
| 31.6 | min | 0.650 | 5.675 | mos_ff:1.1:125 | 12070.7 | mos_ss:0.9:-40 | 1181.7 | 10.89 |
| 100 | min | 0.725 | 6.870 | mos_ff:1.1:125 | 3775.4 | mos_ss:0.9:-40 | 720.8 | 10.89 |
| 316 | min | 0.850 | 9.403 | mos_ff:1.1:125 | 1166.7 | mos_ss:0.9:-40 | 399.5 | 10.89 |
| 1000 | min | 1.125 | 16.508 | mos_ff:1.1:125 | 328.6 | mos_ss:0.9:-40 | 188.8 | 10.89 |
| 1413 | hand | 1.175 | 21.894 | mos_ff:1.1:125 | 238.6 | mos_ss:0.9:-40 | 148.7 | 10.89 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 26.361 | 5.266 @ 0.600 V (min) | 67.518 |
| 31.6 | 23.910 | 5.675 @ 0.650 V (min) | 59.482 |
| 100 | 23.148 | 6.870 @ 0.725 V (min) | 56.742 |
| 316 | 22.945 | 9.403 @ 0.850 V (min) | 55.911 |
| 1000 | 22.880 | 16.508 @ 1.125 V (min) | 55.306 |
| 1413 | 22.870 | 21.894 @ 1.175 V (hand) | 55.229 |
| 2000 | FAIL mos_ss_1.08V_125C | infeasible | 55.163 |

## Every candidate

```
    2000 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 1, None), (3, 0, 1), (5, 1, None), (6, 0, 1), (7, 1, None), (9, 0, 1)]
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [(1, 1, 0), (3, 0, 1), (5, 1, 0), (6, 0, 1), (7, 1, 0), (9, 0, 1)]
    1413 MHz hand  VDD 1.175 V  worst E 21.894 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 238.6 ps at mos_ss:0.9:-40
    1413 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 1, None), (3, 0, None), (5, 1, None), (6, 0, None), (7, 1, None), (9, 0, None)]
    1000 MHz hand  VDD 1.050 V  worst E 17.370 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 344.7 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.125 V  worst E 16.508 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 328.6 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.825 V  worst E 10.668 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1066.3 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.850 V  worst E 9.403 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 1166.7 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 7.727 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3660.0 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.725 V  worst E 6.870 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 3775.4 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.650 V  worst E 6.926 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 8173.5 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 5.675 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 12070.7 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.600 V  worst E 6.663 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 24040.2 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 5.266 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 36148.9 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_clkbuf_1_energy_vs_freq.png)
![vdd](figures/mcs_clkbuf_1_vdd_vs_freq.png)

## Cost

Full sweep: 23.3 s wall on 7 jobs, 1 simulations run (1692 from the cache), 0.6 s of simulation time summed over jobs, 0.0 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_clkbuf_1`)

```
target_hz 1e+09
vdd 1.125
size.wn1 0.3
size.wn2 0.3
size.wp1 0.3
size.wp2 0.3
energy_fj 16.5081
energy_at mos_ff:1.1:125
delay_ps 328.558
delay_at mos_ss:0.9:-40
area_um2 10.8864
bench seq10 load=20fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
