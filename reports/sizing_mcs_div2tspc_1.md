# Sizing report: mcs_div2tspc_1

Made by `python -m mcs.sweep mcs_div2tspc_1 --target 1e9 --jobs 6 --report` (sweep) and `python -m mcs.sweep mcs_div2tspc_1 --bench` (benchmark); tables and figures are copied from build/mcs_div2tspc_1/sweep/result.json by `python -m mcs.plots mcs_div2tspc_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) with the 10-bit sequence at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: {"load_ff": 5.0, "edge_ps": 50.0}. Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.87, wn1 0.3-0.34, wp2 0.3-0.87, wn2 0.3-0.34, wp3 0.3-0.87, wn3 0.3-0.34, wpo 0.3-0.87, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes and every width at its minimum / maximum, each drawn and checked with the kit's DRC before it is simulated; the main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2239 MHz (hand 2239 MHz, min 1778 MHz, max 2239 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 10 | min | 0.600 | 5.935 | mos_ff:1.1:125 | 51666.4 | mos_ss:0.9:-40 | 2727.5 | 18.14 |
| 31.6 | min | 0.650 | 6.599 | mos_ff:1.1:125 | 17007.2 | mos_ss:0.9:-40 | 1742.8 | 18.14 |
| 100 | min | 0.700 | 7.583 | mos_ff:1.1:125 | 7733.3 | mos_ss:0.9:-40 | 1214.5 | 18.14 |
| 316 | hand | 0.775 | 10.418 | mos_ff:1.1:125 | 2402.5 | mos_ss:0.9:-40 | 661.7 | 18.14 |
| 1000 | min | 1.000 | 15.611 | mos_ff:1.1:-40 | 747.8 | mos_ss:0.9:-40 | 349.3 | 18.14 |
| 2000 | hand | 1.150 | 23.148 | mos_ff:1.1:125 | 357.0 | mos_ss:0.9:-40 | 214.5 | 18.14 |
| 2239 | hand | 1.200 | 25.236 | mos_ff:1.1:125 | 315.6 | mos_ss:0.9:125 | 196.4 | 18.14 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 10 | 32.795 | 5.935 @ 0.600 V (min) | 67.518 |
| 31.6 | 27.385 | 6.599 @ 0.650 V (min) | 59.482 |
| 100 | 25.966 | 7.583 @ 0.700 V (min) | 56.742 |
| 316 | 25.602 | 10.418 @ 0.775 V (hand) | 55.911 |
| 1000 | 25.372 | 15.611 @ 1.000 V (min) | 55.306 |
| 2000 | 25.271 | 23.148 @ 1.150 V (hand) | 55.163 |
| 2239 | 25.236 | 25.236 @ 1.200 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    2239 MHz hand  VDD 1.200 V  worst E 25.236 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 315.6 ps at mos_ss:0.9:125
    2239 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [(0, 0, 1)]
    2239 MHz max   VDD 1.175 V  worst E 29.285 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 300.2 ps at mos_ss:0.9:125
    2000 MHz hand  VDD 1.150 V  worst E 23.148 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 357.0 ps at mos_ss:0.9:-40
    2000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [(1, 0, None), (3, 0, None), (5, 0, None), (7, 0, None), (9, 0, None)]
    2000 MHz max   VDD 1.125 V  worst E 26.818 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 341.8 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 0.975 V  worst E 16.573 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 655.2 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 15.611 fJ/cycle at mos_ff:1.1:-40  CLK->Q worst 747.8 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.950 V  worst E 19.061 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 649.3 ps at mos_ss:0.9:-40
     316 MHz hand  VDD 0.775 V  worst E 10.418 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2402.5 ps at mos_ss:0.9:-40
     316 MHz min   VDD 0.825 V  worst E 10.585 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2005.9 ps at mos_ss:0.9:-40
     316 MHz max   VDD 0.775 V  worst E 12.632 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 2048.3 ps at mos_ss:0.9:-40
     100 MHz hand  VDD 0.700 V  worst E 8.486 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5593.9 ps at mos_ss:0.9:-40
     100 MHz min   VDD 0.700 V  worst E 7.583 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 7733.3 ps at mos_ss:0.9:-40
     100 MHz max   VDD 0.700 V  worst E 10.291 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 5194.7 ps at mos_ss:0.9:-40
    31.6 MHz hand  VDD 0.625 V  worst E 6.841 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 19474.9 ps at mos_ss:0.9:-40
    31.6 MHz min   VDD 0.650 V  worst E 6.599 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17007.2 ps at mos_ss:0.9:-40
    31.6 MHz max   VDD 0.625 V  worst E 8.312 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 17605.9 ps at mos_ss:0.9:-40
      10 MHz hand  VDD 0.575 V  worst E 6.221 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 63623.1 ps at mos_ss:0.9:-40
      10 MHz min   VDD 0.600 V  worst E 5.935 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 51666.4 ps at mos_ss:0.9:-40
      10 MHz max   VDD 0.575 V  worst E 7.713 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 57438.0 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div2tspc_1_energy_vs_freq.png)
![vdd](figures/mcs_div2tspc_1_vdd_vs_freq.png)

## Cost

Full sweep: 262.6 s wall on 6 jobs, 1922 simulations run (586 from the cache), 1138.7 s of simulation time summed over jobs, 52.1 s drawing and extracting layouts.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div2tspc_1`)

```
target_hz 1e+09
vdd 1
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
energy_fj 15.6114
energy_at mos_ff:1.1:-40
delay_ps 747.842
delay_at mos_ss:0.9:-40
area_um2 18.144
bench seq10 load=5fF edge=50ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
