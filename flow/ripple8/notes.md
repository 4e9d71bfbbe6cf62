What the rows compare: the same counter, eight toggle stages, stage i clocked
by ~q[i-1], asynchronous active-low reset. `--lib kit` is the RTL
(`flow/ripple8/ripple8.v`) mapped onto the kit's flops. `--lib ours`
(`flow/ripple8/ripple8_hold.v`) places each stage's flop by its clock: our
fast dynamic `mcs_dfrtspc_1` in stages 0 and 1, which run at the input clock
and its half, and static flops in stages 2 to 7, whose clocks fall to 1/128
of the input, below what a dynamic flop holds at mos_ff 1.32 V 125 C: the
kit's `sg13g2_dfrbpq_1` until a holding reset flop of ours is drawn
(docs/holding_cells.md). fmax is the toggle limit of stage 0 (CLK->Q, the
inverter, setup), the only stage at the full clock. Power is dominated by
the flops' internal (clock) power: every net of a ripple counter is a clock.

Why ours is smaller but not faster: the two TSPC stages are 21.8 um2 each
against the kit flop's 49.0 um2 and their clocks see three small gates
instead of a master-slave pair; the six slow stages are the kit's flops in
both runs. Stage 0's toggle loop (CLK->Q, the inverter, setup) is slower
through the TSPC flop than through the kit's flop at typ and slow. With all
eight stages dynamic (the previous version of this block) the flow's
lowest-clock check failed it at typ and fast: its last stages ran below
`mcs_dfrtspc_1`'s lowest clock at 500 MHz in; with static late stages it
passes at every corner down to the lowest input clock stated below.
