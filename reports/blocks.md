# Blocks: the kit's library alone against the kit's plus ours

Written by `python -m mcs.flow report` from build/flow/*/result.json; each run was made by the
command in its row (ORFS on ihp-sg13g2, then the kit's DRC and LVS, Icarus on the routed
netlist, OpenROAD's STA with the flow's extracted SPEF). Cell area excludes fill and tap cells.
fmax = 1/(period - worst setup slack) at a 2.0 ns clock, or the pulse-width limit if
lower (ripple8: one generated clock per stage); power at that clock with the activity of the
gate-level simulation's VCD (zero-delay, so no glitch power). Wall times were measured on a
machine shared with other jobs (load average 20-58 on 8 cores); flows ran with NUM_CORES=2.

## ripple8

--lib ours FAILED: `python -m mcs.flow ripple8 --lib ours --corner typ --corner slow`: ORFS failed for ripple8 --lib ours (exit 2): ERROR: FF ripple8.st[7].r$_DFF_PN0_ (type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported; see build/flow/ripple8_ours/make.log

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| kit | typ | 573.35 | 1.6709 | 3038.8 | 125.565 | 0 errors | match | PASS counts 600 edges | 107 / 238 |
| kit | slow | 573.35 | 1.4779 | 1915.4 | 102.085 | 0 errors | match | PASS counts 600 edges | 107 / 238 |

- kit: `python -m mcs.flow ripple8 --lib kit --corner typ --corner slow`; masters: sg13g2_buf_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2

What the rows compare: the same RTL (`flow/ripple8/ripple8.v`, eight toggle
stages, stage i clocked by ~q[i-1], asynchronous active-low reset); with
`--lib ours` Yosys maps the flops from our Liberty only (`DFF_LIB_FILE`), so
the block needs a reset flop of ours (`mcs_dfrtspc_1`). fmax is the toggle
limit of stage 0 (CLK->Q, the inverter, setup), the only stage at the full
clock; the other stages run at 1/2 ... 1/128 of it. Power is dominated by the
flops' internal (clock) power: every net of a ripple counter is a clock.

## pdiv

--lib ours FAILED: `python -m mcs.flow pdiv --lib ours --corner typ --corner slow`: ORFS failed for pdiv --lib ours (exit 2): [ERROR DRT-0073] No access point for cnt\[0\]$_SDFF_PP0_/D (mcs_dfftspc_1).; see build/flow/pdiv_ours/make.log

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| kit | typ | 927.16 | 0.9506 | 952.9 | 386.739 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 132 / 283 |
| kit | slow | 927.16 | 0.3332 | 599.9 | 310.541 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 132 / 283 |

- kit: `python -m mcs.flow pdiv --lib kit --corner typ --corner slow`; masters: sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_a221oi_1, sg13g2_buf_1, sg13g2_buf_4, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_nor2b_1, sg13g2_nor3_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or4_1, sg13g2_tiehi, sg13g2_xnor2_1, sg13g2_xor2_1

What the rows compare: a divider by N = 64 + p (p = 0..63, six input bits),
one out pulse per N clk cycles, synchronous reset. `--lib kit` is the natural
synchronous RTL (`flow/pdiv/pdiv.v`: a 7-bit down-counter with reload, eight
flops and the compare/decrement logic). `--lib ours` maps the same RTL's
flops onto ours (`DFF_LIB_FILE`); the classic form, a chain of six of our
2/3 prescaler cells instantiated directly, replaces it once `mcs_div23_1`
is in lib/. In the kit run the critical path is the cnt == 0 compare and
reload (or4, nor4, o21ai, a21oi: 0.73 ns of 0.93 ns at typ, see
build/flow/pdiv_kit/sta_typ.log): replacing the flops alone moves fmax only
by the difference in CLK->Q and setup; the 2/3 chain removes that logic.

## everycell

--lib ours FAILED: `python -m mcs.flow everycell --lib ours --corner typ`: ORFS failed for everycell --lib ours (exit 2): [ERROR DRT-0073] No access point for u0/D (mcs_dfftspc_1).; see build/flow/everycell_ours/make.log
