# Blocks: the kit's library alone against the kit's plus ours

Written by `python -m mcs.flow report` from build/flow/*/result.json; each run was made by the
command in its row (ORFS on ihp-sg13g2, then the kit's DRC and LVS, Icarus on the routed
netlist, OpenROAD's STA with the flow's extracted SPEF). Cell area excludes fill and tap cells.
fmax = 1/(period - worst setup slack) at the block's clock (spec.toml), or the pulse-width limit if
lower (ripple8: one generated clock per stage); power at that clock with the activity of the
gate-level simulation's VCD (zero-delay, so no glitch power). Wall times are one run's each, on an
8-core machine often shared with other jobs; flows ran with NUM_CORES=2.

## ripple8

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| kit | typ | 573.35 | 1.6709 | 3038.8 | 125.565 | 0 errors | match | PASS counts 600 edges | 110 / 227 |
| kit | slow | 573.35 | 1.4779 | 1915.4 | 102.085 | 0 errors | match | PASS counts 600 edges | 110 / 227 |
| ours | typ | 355.62 | 1.6447 | 2814.7 | 44.579 | 0 errors | match | PASS counts 600 edges | 105 / 200 |
| ours | slow | 355.62 | 1.4245 | 1737.5 | 35.268 | 0 errors | match | PASS counts 600 edges | 105 / 200 |

- kit: `python -m mcs.flow ripple8 --lib kit --corner typ --corner slow`; masters: sg13g2_buf_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2
- ours: `python -m mcs.flow ripple8 --lib ours --corner typ --corner slow`; masters: mcs_dfrtspc_1, sg13g2_buf_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2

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
What STA does not check: the TSPC flops are dynamic, and the later stages run
at ever lower clocks (below).

Lowest input clock: the slowest-clocked dynamic instance, a `mcs_dfrtspc_1`, runs at 1/128 of the input clock; its lowest working clock (`lib/char/mcs_dfrtspc_1_fmin.json`, the phase-covering sign-off bench) sets the input's:
- mos_ss_1.08V_125C: 0.1779 MHz x 128 = 22.77 MHz; the stated 500 MHz clock meets it.
- mos_ff_1.32V_125C: 7.937 MHz x 128 = 1016 MHz; the stated 500 MHz clock does NOT: stage clock 3.906 MHz.

## pdiv

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| kit | typ | 927.16 | 0.9506 | 952.9 | 386.739 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 167 / 301 |
| kit | slow | 927.16 | 0.3332 | 599.9 | 310.541 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 167 / 301 |
| ours | typ | 326.59 | 1.4791 | 1919.8 | 27.022 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 103 / 199 |
| ours | slow | 326.59 | 1.1561 | 1185.0 | 21.443 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 103 / 199 |

- kit: `python -m mcs.flow pdiv --lib kit --corner typ --corner slow`; masters: sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_a221oi_1, sg13g2_buf_1, sg13g2_buf_4, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_nor2b_1, sg13g2_nor3_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or4_1, sg13g2_tiehi, sg13g2_xnor2_1, sg13g2_xor2_1
- ours: `python -m mcs.flow pdiv --lib ours --corner typ --corner slow`; masters: mcs_div23_1, sg13g2_buf_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2, sg13g2_tielo

What the rows compare: a divider by N = 64 + p (p = 0..63, six input bits),
one out pulse per N clk cycles, synchronous reset. `--lib kit` is the natural
synchronous RTL (`flow/pdiv/pdiv.v`: a 7-bit down-counter with reload, eight
flops and the compare/decrement logic). `--lib ours` is the classic form, a chain
of six of our 2/3 prescaler cells (`flow/pdiv/pdiv_div23.v`, the same ratio
range and ports; the cells have no reset, so the testbench forces their start
state during rst). In the kit run the critical path is the cnt == 0 compare and
reload (or4, nor4, o21ai, a21oi: 0.73 ns of 0.93 ns at typ, see
build/flow/pdiv_kit/sta_typ.log): replacing the flops alone moves fmax only
by the difference in CLK->Q and setup; the 2/3 chain removes that logic.

Why ours wins here: the chain has no counter, no compare and no reload
logic; each 2/3 cell's critical loop is local (CLK->FOUT/MODOUT_B and the
next cell's setup), and the cells after the first run at 1/2, 1/4 ... of
the clock, so area falls about 3x and power about 14x, and fmax rises
about 2x at typ and slow. The loop sized `mcs_div23_1` for 1 GHz at all 45
worst-case conditions (hand sizes at 1.05 V; its limit at 1.2 V is
1778 MHz). An earlier record (316 MHz, then 1587 MHz for this chain) came
from a bench artifact, not the cell: see docs/bench.md, start states.
What STA does not check: the 2/3 cells are dynamic, and the chain's later
cells run at ever lower and varying clocks (below).

Lowest input clock (div23): the slowest-clocked dynamic instance, a `mcs_div23_1`, runs at 1/63 of the input clock; its lowest working clock (`lib/char/mcs_div23_1_fmin.json`, the phase-covering sign-off bench) sets the input's:
- mos_ss_1.08V_125C: 0.1259 MHz x 63 = 7.932 MHz; the stated 500 MHz clock meets it.
- mos_ff_1.32V_125C: 5 MHz x 63 = 315 MHz; the stated 500 MHz clock meets it.

## everycell

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| ours | typ | 582.42 | 0.3436 | 603.7 | 323.712 | 0 errors | match | PASS routed = RTL on 200 cycles | 118 / 198 |

- ours: `python -m mcs.flow everycell --lib ours --corner typ`; masters: mcs_clkbuf_1, mcs_clkbuf_2, mcs_dfftspc_1, mcs_dfftspc_2, mcs_dfftspck_1, mcs_dfrtspc_1, mcs_dfrtspc_2, mcs_div23_1, mcs_div2tspc_1, mcs_div45_1, mcs_fill_1, mcs_fill_2, mcs_fill_4, mcs_nc2_inv_1, mcs_nc2_nand2_1, mcs_nc2_nor2_1, mcs_nc_inv_1, mcs_nc_nand2_1, mcs_nc_nor2_1, mcs_pc2_inv_1, mcs_pc2_nand2_1, mcs_pc2_nor2_1, mcs_pc_inv_1, mcs_pc_nand2_1, mcs_pc_nor2_1, mcs_tap, sg13g2_buf_1, sg13g2_dlygate4sd3_1, sg13g2_inv_2, sg13g2_inv_8, sg13g2_xor2_1
