# Sizing report: mcs_div23_1

Made by `python -m mcs.sweep mcs_div23_1 --freqs 1e9 --target 1e9 --refine none --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_div23_1 --bench` (benchmark); tables and figures are copied from build/mcs_div23_1/sweep/result.json by `python -m mcs.plots mcs_div23_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wpa1 0.3-0.48, wna1 0.3-0.34, wna2 0.3-0.34, wpb1 0.3-0.48, wnb1 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn2 | wn3 | wna1 | wna2 | wnb1 | wno | wp2 | wp3 | wpa1 | wpb1 | wpo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1.05 | 35.1553 | 514.823 | 43.5456 | 0.34 | 0.34 | 0.3 | 0.34 | 0.3 | 0.34 | 0.4 | 0.48 | 0.48 | 0.48 | 0.48 |
| now | seq10-phases load=5fF slew2080=30ps | 1.1 | 41.6518 | 459.519 | 43.5456 | 0.34 | 0.34 | 0.3 | 0.34 | 0.3 | 0.34 | 0.4 | 0.48 | 0.48 | 0.48 | 0.48 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1585 MHz (hand 1585 MHz, max 1585 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_0.972V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | hand | 1.100 | 41.652 | mos_ff:1.1:125 | 459.5 | mos_ss:0.9:-40 | 263.7 | 43.55 |
| 1585 | hand | 1.200 | 49.544 | mos_ff:1.1:125 | 334.0 | mos_ss:0.9:-40 | 219.1 | 43.55 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 49.661 | 41.652 @ 1.100 V (hand) | 56.747 |
| 1585 | 49.544 | 49.544 @ 1.200 V (hand) | FAIL mos_ss_1.08V_125C |

## Every candidate

```
    1585 MHz hand  VDD 1.200 V  worst E 49.544 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 334.0 ps at mos_ss:0.9:-40
    1585 MHz min   INFEASIBLE: first failure mos_ss_1.08V_-40C: sequence mismatch [('after_rise', 'FOUT', 9, 1, 0), ('after_rise', 'FOUT', 10, 0, 1), ('after_rise', 'MODOUT_B', 8, 0, 1), ('mid_high', 'FOUT', 9, 1, 0), ('mid_high', 'FOUT', 10, 0, 1), ('mid_high', 'MODOUT_B', 8, 0, 1), ('at_fall', 'FOUT', 9, 1, 0), ('at_fall', 'FOUT', 10, 0, 1), ('at_fall', 'MODOUT_B', 8, 0, 1), ('mid_low', 'FOUT', 9, 1, 0), ('mid_low', 'FOUT', 10, 0, 1), ('mid_low', 'MODOUT_B', 8, 0, 1), ('before_rise', 'FOUT', 9, 1, 0), ('before_rise', 'FOUT', 10, 0, 1), ('before_rise', 'MODOUT_B', 8, 0, 1)]
    1585 MHz max   VDD 1.200 V  worst E 50.290 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 338.5 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 1.100 V  worst E 41.652 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 459.5 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_fs_1.08V_-40C: sequence mismatch [('after_rise', 'FOUT', 0, 0, None), ('after_rise', 'FOUT', 2, 1, 0), ('after_rise', 'FOUT', 3, 0, 1), ('after_rise', 'FOUT', 4, 1, 0), ('after_rise', 'FOUT', 5, 0, 1), ('after_rise', 'FOUT', 6, 1, 0), ('after_rise', 'FOUT', 7, 0, 1), ('after_rise', 'FOUT', 8, 1, 0), ('after_rise', 'MODOUT_B', 1, 0, 1), ('after_rise', 'MODOUT_B', 3, 1, 0), ('after_rise', 'MODOUT_B', 5, 1, 0), ('after_rise', 'MODOUT_B', 7, 1, 0), ('after_rise', 'MODOUT_B', 8, 0, 1), ('mid_high', 'FOUT', 0, 0, None), ('mid_high', 'FOUT', 2, 1, 0), ('mid_high', 'FOUT', 3, 0, 1), ('mid_high', 'FOUT', 4, 1, 0), ('mid_high', 'FOUT', 5, 0, 1), ('mid_high', 'FOUT', 6, 1, 0), ('mid_high', 'FOUT', 7, 0, 1), ('mid_high', 'FOUT', 8, 1, 0), ('mid_high', 'MODOUT_B', 1, 0, 1), ('mid_high', 'MODOUT_B', 3, 1, 0), ('mid_high', 'MODOUT_B', 5, 1, 0), ('mid_high', 'MODOUT_B', 7, 1, 0), ('mid_high', 'MODOUT_B', 8, 0, 1), ('at_fall', 'FOUT', 0, 0, None), ('at_fall', 'FOUT', 2, 1, 0), ('at_fall', 'FOUT', 3, 0, 1), ('at_fall', 'FOUT', 4, 1, 0), ('at_fall', 'FOUT', 5, 0, 1), ('at_fall', 'FOUT', 6, 1, 0), ('at_fall', 'FOUT', 7, 0, 1), ('at_fall', 'FOUT', 8, 1, 0), ('at_fall', 'MODOUT_B', 1, 0, 1), ('at_fall', 'MODOUT_B', 3, 1, 0), ('at_fall', 'MODOUT_B', 5, 1, 0), ('at_fall', 'MODOUT_B', 7, 1, 0), ('at_fall', 'MODOUT_B', 8, 0, 1), ('mid_low', 'FOUT', 0, 0, None), ('mid_low', 'FOUT', 2, 1, 0), ('mid_low', 'FOUT', 3, 0, 1), ('mid_low', 'FOUT', 4, 1, 0), ('mid_low', 'FOUT', 5, 0, 1), ('mid_low', 'FOUT', 6, 1, 0), ('mid_low', 'FOUT', 7, 0, 1), ('mid_low', 'FOUT', 8, 1, 0), ('mid_low', 'MODOUT_B', 1, 0, 1), ('mid_low', 'MODOUT_B', 3, 1, 0), ('mid_low', 'MODOUT_B', 5, 1, 0), ('mid_low', 'MODOUT_B', 7, 1, 0), ('mid_low', 'MODOUT_B', 8, 0, 1), ('before_rise', 'FOUT', 0, 0, None), ('before_rise', 'FOUT', 2, 1, 0), ('before_rise', 'FOUT', 3, 0, 1), ('before_rise', 'FOUT', 4, 1, 0), ('before_rise', 'FOUT', 5, 0, 1), ('before_rise', 'MODOUT_B', 1, 0, 1), ('before_rise', 'MODOUT_B', 3, 1, 0), ('before_rise', 'MODOUT_B', 5, 1, 0)]
    1000 MHz max   VDD 1.100 V  worst E 42.280 fJ/cycle at mos_ff:1.1:125  CLK->Q worst 464.6 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div23_1_energy_vs_freq.png)
![vdd](figures/mcs_div23_1_vdd_vs_freq.png)

## Cost

Full sweep: 1622.3 s wall on 2 jobs, 336 simulations run (242 from the cache), 2971.2 s of simulation time summed over jobs, 103.3 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div23_1`)

```
target_hz 1e+09
vdd 1.1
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
energy_fj 41.6518
energy_at mos_ff:1.1:125
delay_ps 459.519
delay_at mos_ss:0.9:-40
area_um2 43.5456
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
