# Sizing report: mcs_div2tspck_1

Made by `python -m mcs.sweep mcs_div2tspck_1 --freqs 1e9 --target 1e9 --refine none --jobs 4 --report` (sweep) and `python -m mcs.sweep mcs_div2tspck_1 --bench` (benchmark); tables and figures are copied from build/mcs_div2tspck_1/sweep/result.json by `python -m mcs.plots mcs_div2tspck_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.85, wn1 0.3-0.36, wp2 0.3-0.46, wn2 0.3-0.75, wp3 0.3-1.24, wn3 0.3-0.725, wpo 0.3-1.24, wno 0.3-0.75, wpk 0.3-0.46, wnk 0.3-0.36 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states. A holding cell must also hold its state with a 0.01 s clock period at both low-clock conditions (mcs.holdtime, the same bench).

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1413 MHz (hand 1259 MHz, max 1413 MHz); it is added to the list of clocks.

Candidate `min` fails sign-off at mos_ss_1.08V_125C at 1 ns: not kept.
## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | max | 1.075 | 42.534 | mos_fs:1.1:-40 | 632.1 | mos_ss:0.9:-40 | 334.5 | 27.22 |
| 1413 | max | 1.175 | 50.593 | mos_fs:1.1:-40 | 479.4 | mos_ss:0.9:-40 | 272.9 | 27.22 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 49.846 | 42.534 @ 1.075 V (max) | 56.747 |
| 1413 | FAIL mos_ss_1.08V_125C | 50.593 @ 1.175 V (max) | 56.610 |

## Every candidate

```
    1413 MHz hand  INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('sequence', 1, 0, None), ('sequence', 3, 0, None), ('sequence', 5, 0, None), ('sequence', 7, 0, None), ('sequence', 9, 0, None)]
    1413 MHz min   INFEASIBLE: first failure mos_sf_1.08V_-40C: sequence mismatch [('sequence', 0, 1, None), ('sequence', 1, 0, 1), ('sequence', 5, 0, 1), ('sequence', 6, 1, 0), ('sequence', 7, 0, 1)]
    1413 MHz max   VDD 1.175 V  worst E 50.593 fJ/cycle at mos_fs:1.1:-40  CLK->Q worst 479.4 ps at mos_ss:0.9:-40
    1000 MHz hand  VDD 1.125 V  worst E 43.908 fJ/cycle at mos_fs:1.1:-40  CLK->Q worst 622.2 ps at mos_ss:0.9:-40
    1000 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('sequence', 0, 0, 1), ('sequence', 4, 0, 1), ('sequence', 5, 1, 0), ('sequence', 6, 0, 1), ('sequence', 10, 0, 1)]
    1000 MHz max   VDD 1.075 V  worst E 42.534 fJ/cycle at mos_fs:1.1:-40  CLK->Q worst 632.1 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div2tspck_1_energy_vs_freq.png)
![vdd](figures/mcs_div2tspck_1_vdd_vs_freq.png)

## Cost

Full sweep: 1245.8 s wall on 4 jobs, 446 simulations run (114 from the cache), 3842.1 s of simulation time summed over jobs, 167.2 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div2tspck_1`)

```
target_hz 1e+09
vdd 1.075
size.wn1 0.31
size.wn2 0.425
size.wn3 0.42
size.wnk 0.31
size.wno 0.425
size.wp1 0.73
size.wp2 0.41
size.wp3 0.635
size.wpk 0.33
size.wpo 0.635
energy_fj 42.5341
energy_at mos_fs:1.1:-40
delay_ps 632.094
delay_at mos_ss:0.9:-40
area_um2 27.216
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
