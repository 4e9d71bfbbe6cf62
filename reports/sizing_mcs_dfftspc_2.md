# Sizing report: mcs_dfftspc_2

Made by `python -m mcs.sweep mcs_dfftspc_2 --freqs 1e9 --target 1e9 --refine none --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_dfftspc_2 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspc_2/sweep/result.json by `python -m mcs.plots mcs_dfftspc_2 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34, lp1 0.13-0.26, lp3 0.13-0.26 um (found by the generator's own check; lp1, lp3 are gate lengths, tried up to twice the minimum). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | lp1 | lp3 | wn1 | wn2 | wn3 | wno | wp1 | wp2 | wp3 | wpo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 0.95 | 12.3848 | 748.151 | 19.9584 | 0.13 | 0.13 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| now | seq10-phases load=5fF slew2080=30ps | 1.1 | 17.4228 | 417.308 | 19.9584 | 0.13 | 0.13 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 2239 MHz (hand 2239 MHz, min 1778 MHz, max 1995 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | min | 1.100 | 17.423 | mos_ff:1.1:125 | 417.3 | mos_ss:0.9:-40 | 235.5 | 19.96 |
| 2239 | hand | 1.200 | 23.492 | mos_ff:1.1:125 | 269.0 | mos_ss:0.9:125 | 172.7 | 19.96 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 23.639 | 17.423 @ 1.100 V (min) | 56.747 |
| 2239 | 23.492 | 23.492 @ 1.200 V (hand) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    2239 MHz hand  VDD 1.200 V  worst E 23.492 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 269.0 ps at mos_ss:0.9:125
    2239 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('mid_low', 3, 0, 1), ('mid_low', 6, 0, 1), ('mid_low', 9, 0, 1), ('before_rise', 3, 0, 1), ('before_rise', 6, 0, 1), ('before_rise', 9, 0, 1)]
    2239 MHz max   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('mid_low', 3, 0, None), ('mid_low', 6, 0, None), ('mid_low', 9, 0, None), ('before_rise', 3, 0, None), ('before_rise', 6, 0, None), ('before_rise', 9, 0, None)]
    1000 MHz hand  VDD 1.075 V  worst E 18.848 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 387.0 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 17.423 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 417.3 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.100 V  worst E 20.078 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 360.1 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_dfftspc_2_energy_vs_freq.png)
![vdd](figures/mcs_dfftspc_2_vdd_vs_freq.png)

## Cost

Full sweep: 2079.1 s wall on 2 jobs, 429 simulations run (213 from the cache), 3732.6 s of simulation time summed over jobs, 155.4 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspc_2`)

```
target_hz 1e+09
vdd 1.1
size.lp1 0.13
size.lp3 0.13
size.wn1 0.3
size.wn2 0.3
size.wn3 0.3
size.wno 0.3
size.wp1 0.3
size.wp2 0.3
size.wp3 0.3
size.wpo 0.3
energy_fj 17.4228
energy_at mos_ff:1.1:125
delay_ps 417.308
delay_at mos_ss:0.9:-40
area_um2 19.9584
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
