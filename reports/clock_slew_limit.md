# CLK slew limit of the TSPC flops

Command (one delay batch per CLK slew: 7 loads, Q raised and lowered, on the
extracted netlist, at mos_ff 1.32 V -40 C, the fastest corner):

```
python -m mcs.characterise mcs_dfftspc_1 --corner fast --probe-clk-slews 1.263 1.6 2.0 2.5074 --jobs 1
python -m mcs.characterise mcs_dfrtspc_1 --corner fast --probe-clk-slews 1.263 1.6 2.0 2.5074 --jobs 1
```

mcs_dfftspc_1 at mos_ff_1.32V_-40C

| CLK slew ns | captures at all 7 loads | CLK->Q rise ps (1 fF) | CLK->Q fall ps (1 fF) |
|---|---|---|---|
| 1.263 | yes | 76.1 | 247.4 |
| 1.6 | yes | 23.3 | 262.9 |
| 2 | yes | -57.5 | 275.9 |
| 2.5074 | yes | -188.7 | 289.5 |

mcs_dfrtspc_1 at mos_ff_1.32V_-40C

| CLK slew ns | captures at all 7 loads | CLK->Q rise ps (1 fF) | CLK->Q fall ps (1 fF) |
|---|---|---|---|
| 1.263 | yes | 118.5 | 254.4 |
| 1.6 | yes | 71.7 | 269.8 |
| 2 | yes | -1.3 | 285.3 |
| 2.5074 | yes | -119.4 | 298.8 |


With a slow clock ramp both TSPC stages conduct at once: Q starts to move
while CLK is still below 50 %, so CLK->Q rise shrinks and turns negative
between 1.6 and 2 ns. (These delay runs still capture at 2.5074 ns; the
previous characterisation reported no capture at that slew in its
constraint runs, not re-run here.) The Liberty files therefore stop the
CLK index at the kit's 1.263 ns point at all three corners
(`CLK_SLEWS` = 0.0186 ... 0.9519, 1.263 ns; constraint CLK index 0.0186,
0.4334, 0.8482, 1.263 ns) and set `max_transition : 1.263` on CLK, so STA
flags a slower clock. D and RESET_B keep the kit's index up to 2.5074 ns.
