# Sizing report: mcs_dfftspck_1

Made by `python -m mcs.sweep mcs_dfftspck_1 --freqs 1e9 --target 1e9 --refine none --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_dfftspck_1 --bench` (benchmark); tables and figures are copied from build/mcs_dfftspck_1/sweep/result.json by `python -m mcs.plots mcs_dfftspck_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-1.24, wn1 0.3-0.34, wp2 0.3-0.635, wn2 0.3-0.96, wp3 0.3-0.48, wn3 0.3-0.96, wpo 0.3-0.48, wno 0.3-0.96, wpk 0.3-0.87, wnk 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states. A holding cell must also hold its state with a 0.01 s clock period at both low-clock conditions (mcs.holdtime, the same bench).

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1413 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_tt_1.2V_25C at 1 ns: not kept.
Candidate `max` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | hand | 1.125 | 38.371 | mos_ff:1.1:125 | 357.7 | mos_ss:0.9:-40 | 216.2 | 34.47 |
| 1413 | hand | 1.175 | 41.863 | mos_ff:1.1:125 | 312.4 | mos_ss:0.9:-40 | 197.4 | 34.47 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 43.832 | 38.371 @ 1.125 V (hand) | 56.747 |
| 1413 | 43.720 | 41.863 @ 1.175 V (hand) | 56.610 |

## Every candidate

```
    1413 MHz hand  VDD 1.175 V  worst E 41.863 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 312.4 ps at mos_ss:0.9:-40
    1413 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 0, 0, 1), ('after_rise', 3, 0, 1), ('after_rise', 4, 0, 1), ('after_rise', 6, 0, 1), ('after_rise', 9, 0, 1), ('mid_high', 0, 0, 1), ('mid_high', 3, 0, 1), ('mid_high', 4, 0, 1), ('mid_high', 6, 0, 1), ('mid_high', 9, 0, 1), ('at_fall', 3, 0, 1), ('at_fall', 6, 0, 1), ('at_fall', 9, 0, 1), ('mid_low', 0, 0, None), ('mid_low', 3, 0, 1), ('mid_low', 4, 0, 1), ('mid_low', 6, 0, 1), ('mid_low', 9, 0, 1), ('before_rise', 0, 0, None), ('before_rise', 3, 0, 1), ('before_rise', 4, 0, 1), ('before_rise', 6, 0, 1), ('before_rise', 9, 0, 1), ('divide_by_2', 1, 0, 1), ('divide_by_2', 5, 0, 1), ('divide_by_2', 9, 0, 1)]
    1413 MHz max   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('mid_low', 3, 0, 1), ('mid_low', 6, 0, 1), ('mid_low', 9, 0, 1), ('before_rise', 3, 0, 1), ('before_rise', 6, 0, 1), ('before_rise', 9, 0, 1)]
    1000 MHz hand  VDD 1.125 V  worst E 38.371 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 357.7 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 0, 0, 1), ('after_rise', 4, 0, 1), ('after_rise', 6, 0, 1), ('mid_high', 6, 0, 1), ('at_fall', 3, 0, None), ('at_fall', 6, 0, None), ('at_fall', 9, 0, None), ('mid_low', 3, 0, 1), ('mid_low', 6, 0, 1), ('mid_low', 9, 0, 1), ('before_rise', 3, 0, 1), ('before_rise', 6, 0, 1), ('before_rise', 9, 0, 1)]
    1000 MHz max   VDD 1.175 V  worst E 58.092 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 336.3 ps at mos_ss:0.9:-40  (not kept: fails sign-off at mos_ss_0.972V_125C at 1 ns)
```

![energy](figures/mcs_dfftspck_1_energy_vs_freq.png)
![vdd](figures/mcs_dfftspck_1_vdd_vs_freq.png)

## Cost

Full sweep: 1086.9 s wall on 2 jobs, 383 simulations run (92 from the cache), 1986.3 s of simulation time summed over jobs, 66.7 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_dfftspck_1`)

```
target_hz 1e+09
vdd 1.125
size.wn1 0.3
size.wn2 0.7
size.wn3 0.34
size.wnk 0.3
size.wno 0.36
size.wp1 1.2
size.wp2 0.4
size.wp3 0.48
size.wpk 0.3
size.wpo 0.48
energy_fj 38.3713
energy_at mos_ff:1.1:125
delay_ps 357.695
delay_at mos_ss:0.9:-40
area_um2 34.4736
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
