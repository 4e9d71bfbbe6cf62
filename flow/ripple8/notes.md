What the rows compare: the same RTL (`flow/ripple8/ripple8.v`, eight toggle
stages, stage i clocked by ~q[i-1], asynchronous active-low reset); with
`--lib ours` Yosys maps the flops from our Liberty only (`DFF_LIB_FILE`), so
the block needs a reset flop of ours (`mcs_dfrtspc_1`). fmax is the toggle
limit of stage 0 (CLK->Q, the inverter, setup), the only stage at the full
clock; the other stages run at 1/2 ... 1/128 of it. Power is dominated by the
flops' internal (clock) power: every net of a ripple counter is a clock.
