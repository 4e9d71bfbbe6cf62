What the rows compare: the same RTL (`flow/ripple8/ripple8.v`, eight toggle
stages, stage i clocked by ~q[i-1], asynchronous active-low reset); with
`--lib ours` Yosys maps the flops from our Liberty only (`DFF_LIB_FILE`), so
the block needs a reset flop of ours (`mcs_dfrtspc_1`). fmax is the toggle
limit of stage 0 (CLK->Q, the inverter, setup), the only stage at the full
clock; the other stages run at 1/2 ... 1/128 of it. Power is dominated by the
flops' internal (clock) power: every net of a ripple counter is a clock.

Why ours wins on area and power and loses on fmax: `mcs_dfrtspc_1` is 21.8
um2 against the kit's 49.0 um2 `sg13g2_dfrbpq_1` (12.96 x 3.78 um), and its clock sees three
small gates instead of a master-slave pair, so the eight flops and their clock
power shrink; but stage 0's toggle loop (CLK->Q, the inverter, setup) is
slower through the TSPC flop than through the kit's flop at typ and slow.
What STA does not check, the flow's lowest-clock check does (below): the TSPC
flops are dynamic, and the later stages run at ever lower clocks.
