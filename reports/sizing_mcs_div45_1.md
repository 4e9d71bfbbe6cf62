# Sizing report: mcs_div45_1

Made by `python -m mcs.sweep mcs_div45_1 --freqs 1e9 --target 1e9 --refine none --jobs 2 --report` (sweep) and `python -m mcs.sweep mcs_div45_1 --bench` (benchmark); tables and figures are copied from build/mcs_div45_1/sweep/result.json by `python -m mcs.plots mcs_div45_1 [RESULT_JSON]`.

Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with the data edges at every phase of the clock, each placement its own instance, and a flop also as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD plus the clock and data drivers. VDD is bisected on a 25 mV grid from 1.2 V down to 0.5 V, probing the 6 likeliest-failing conditions, then confirmed at all 45. Bench: 5 fF on each output, clock and data edges 30 ps 20-80 % (linear ramps of 50 ps 0-100 %) (the record's `bench seq10-phases load=5fF slew2080=30ps`). Tools: {"ngspice": "45", "magic": "8.3.629", "kit_models": "94b3b68089a6"}.

The size space is small: the stick's channel tracks hold each width only within wp1 0.3-0.48, wn1 0.3-0.34, wnd 0.3-0.34, wp2 0.3-0.48, wn2 0.3-0.34, wp3 0.3-0.48, wn3 0.3-0.34, wpo 0.3-0.48, wno 0.3-0.34 um (found by the generator's own check). The candidates are the hand sizes, every size at its minimum, every width at its maximum, each drawn and checked with the kit's DRC and LVS before it is simulated; no size refinement ran on this sweep (`--refine none`): the record is the best candidate. The main variable, as in the paper, is VDD.

A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized for a lower supply must still work at the supplies its Liberty states.

## What the sign-off bench changed

The record this sweep replaced, made on the bench it names (data changing only on the falling clock edge, energies counting each input driver during its rising ramp only), beside the new one (data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, the charge that flows after the ramp included).

| record | bench | VDD (V) | worst E (fJ) | worst delay (ps) | area (um2) | wn1 | wn2 | wn3 | wnd | wno | wp1 | wp2 | wp3 | wpo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | seq10 load=5fF edge=50ps | 1.025 | 43.6589 | 694.624 | 56.2464 | 0.34 | 0.34 | 0.34 | 0.3 | 0.34 | 0.48 | 0.4 | 0.48 | 0.48 |
| now | seq10-phases load=5fF slew2080=30ps | 1.025 | 45.9096 | 694.841 | 56.2464 | 0.34 | 0.34 | 0.34 | 0.3 | 0.34 | 0.48 | 0.4 | 0.48 | 0.48 |

Limit: the highest clock at which a kept candidate passes all 45 conditions at 1.2 V, bisected on a 1/20-decade grid: 1585 MHz (hand 1585 MHz, min 1259 MHz, max 1585 MHz); it is added to the list of clocks.

## Optimum per frequency

| MHz | sizes | VDD (V) | worst E (fJ/cycle) | at | worst CLK->Q (ps) | at | tt CLK->Q (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1000 | hand | 1.025 | 45.910 | mos_fs:1.1:125 | 694.8 | mos_ss:0.9:-40 | 357.9 | 56.25 |
| 1585 | hand | 1.175 | 60.582 | mos_fs:1.1:125 | 426.5 | mos_ss:0.9:-40 | 262.1 | 56.25 |

## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V

| MHz | hand @ 1.2 V worst E (fJ) | loop worst E (fJ) | sg13g2_dfrbpq_1 @ 1.2 V worst E (fJ) |
|---|---|---|---|
| 1000 | 63.439 | 45.910 @ 1.025 V (hand) | 56.747 |
| 1585 | 63.277 | 60.582 @ 1.175 V (hand) | FAIL mos_ss_1.08V_-40C |

## Every candidate

```
    1585 MHz hand  VDD 1.175 V  worst E 60.582 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 426.5 ps at mos_ss:0.9:-40
    1585 MHz min   INFEASIBLE: first failure mos_ss_1.08V_125C: sequence mismatch [('after_rise', 3, 0, None), ('after_rise', 8, 0, None), ('mid_high', 3, 0, None), ('mid_high', 8, 0, None), ('at_fall', 3, 0, None), ('at_fall', 8, 0, None), ('mid_low', 3, 0, None), ('mid_low', 8, 0, None), ('before_rise', 3, 0, None), ('before_rise', 8, 0, None)]
    1585 MHz max   VDD 1.200 V  worst E 64.371 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 398.6 ps at mos_ss:0.9:25
    1000 MHz hand  VDD 1.025 V  worst E 45.910 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 694.8 ps at mos_ss:0.9:-40
    1000 MHz min   VDD 1.100 V  worst E 47.241 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 677.0 ps at mos_ss:0.9:-40
    1000 MHz max   VDD 1.025 V  worst E 46.709 fJ/cycle at mos_fs:1.1:125  CLK->Q worst 709.3 ps at mos_ss:0.9:-40
```

![energy](figures/mcs_div45_1_energy_vs_freq.png)
![vdd](figures/mcs_div45_1_vdd_vs_freq.png)

## Cost

Full sweep: 3214.9 s wall on 2 jobs, 524 simulations run (229 from the cache), 5994.6 s of simulation time summed over jobs, 114.5 s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs.

## Loop record in the stick file (check: `python -m mcs.record check mcs_div45_1`)

```
target_hz 1e+09
vdd 1.025
size.wn1 0.34
size.wn2 0.34
size.wn3 0.34
size.wnd 0.3
size.wno 0.34
size.wp1 0.48
size.wp2 0.4
size.wp3 0.48
size.wpo 0.48
energy_fj 45.9096
energy_at mos_fs:1.1:125
delay_ps 694.841
delay_at mos_ss:0.9:-40
area_um2 56.2464
bench seq10-phases load=5fF slew2080=30ps
tool.ngspice 45
tool.magic 8.3.629
tool.kit_models 94b3b68089a6
```
