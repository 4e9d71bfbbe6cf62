# Sizing report: mcs_div2tspc_1

Made by `python -m mcs.sweep mcs_div2tspc_1 --freqs 1e9 --target 1e9 --refine none --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_div2tspc_1 --bench` (benchmark); tables and figures are copied from build/mcs_div2tspc_1/sweep/result.json by `python -m mcs.plots mcs_div2tspc_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.87, wn1 0.3-0.34, wp2 0.3-0.87, wn2 0.3-0.34, wp3 0.3-0.87, wn3 0.3-0.34, wpo 0.3-0.87, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn1 | wn2 | wn3 | wno | wp1 | wp2 | wp3 | wpo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1 | 15.6114 | 747.842 | 18.144 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 1 | 16.2357 | 748.191 | 18.144 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2239 MHz (hand 2239 MHz, min 1778 MHz, max 2239 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | min | 1.000 | 16.236 | mos_ff:1.1:-40 | 748.2 | mos_ss:0.9:-40 | 348.9 | 18.14 |
| 2239 | hand | 1.200 | 25.980 | mos_ff:1.1:125 | 315.5 | mos_ss:0.9:125 | 196.3 | 18.14 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 26.129 | 16.236 @ 1.000 V (min) | 56.747 |
| 2239 | 25.980 | 25.980 @ 1.200 V (hand) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2239 MHz hand  VDD 1.200 V  worst E 25.980 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 315.5 ps at mos_ss:0.9:125
    2239 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('sequence', 1, 0, None), ('sequence', 3, 0, None), ('sequence', 5, 0, None), ('sequence', 7, 0, None), ('sequence', 9, 0, None)]
    2239 MHz max   VDD 1.175 V  worst E 30.340 fJ/cycle at mos_ff:1.1:-40  CLK->Q worst 300.2 ps at mos_ss:0.9:125
    1000 MHz hand  VDD 0.975 V  worst E 17.234 fJ/cycle at mos_ff:1.1:-40  CLK->Q worst 655.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.000 V  worst E 16.236 fJ/cycle at mos_ff:1.1:-40  CLK->Q worst 748.2 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 0.950 V  worst E 19.954 fJ/cycle at mos_ff:1.1:-40  CLK->Q worst 649.2 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div2tspc_1_energy_vs_freq.png)
![vdd](figures/mcs_div2tspc_1_vdd_vs_freq.png)

## Cost

Full sweep: 1626.0 s wall on 2 jobs, 547 simulations run (238 from the cache), 2802.3 s of simulation time summed over jobs, 139.3 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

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
energy_fj 16.2357
energy_at mos_ff:1.1:-40
delay_ps 748.191
delay_at mos_ss:0.9:-40
area_um2 18.144
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
