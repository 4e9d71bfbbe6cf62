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
| kit | typ | 573.35 | 1.6709 | 3038.8 | 125.565 | 0 errors | match | PASS counts 600 edges | 48 / 103 |
| kit | slow | 573.35 | 1.4779 | 1915.4 | 102.085 | 0 errors | match | PASS counts 600 edges | 48 / 103 |
| kit | fast | 573.35 | 1.7837 | 4622.2 | 154.937 | 0 errors | match | PASS counts 600 edges | 48 / 103 |
| ours | typ | 518.92 | 1.6522 | 2875.4 | 66.172 | 0 errors | match | PASS counts 600 edges | 38 / 76 |
| ours | slow | 518.92 | 1.4373 | 1777.0 | 52.8 | 0 errors | match | PASS counts 600 edges | 38 / 76 |
| ours | fast | 518.92 | 1.7743 | 4430.2 | 82.973 | 0 errors | match | PASS counts 600 edges | 38 / 76 |

- kit: `python -m mcs.flow ripple8 --lib kit --corner typ --corner slow --corner fast`; masters: sg13g2_buf_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2
- ours: `python -m mcs.flow ripple8 --lib ours --corner typ --corner slow --corner fast`; masters: mcs_dfrtspc_1, sg13g2_buf_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2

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

Lowest-clock check (`flow/lowest_clock.tcl`), --lib kit:
- typ (mos_ff_1.32V_125C): 0 dynamic instances checked, 0 violations.
- slow (mos_ss_1.08V_125C): 0 dynamic instances checked, 0 violations.
- fast (mos_ff_1.32V_125C): 0 dynamic instances checked, 0 violations.

Lowest-clock check (`flow/lowest_clock.tcl`), --lib ours:
- typ (mos_ff_1.32V_125C): 2 dynamic instances checked, 0 violations; lowest input clock 15.87 MHz = 7.937 MHz x 2, the lowest clock of `mcs_dfrtspc_1` times the longest period of clock q0 at `st[1].fast.ff` in input periods; the stated 500 MHz clock meets it.
- slow (mos_ss_1.08V_125C): 2 dynamic instances checked, 0 violations; lowest input clock 0.3558 MHz = 0.1779 MHz x 2, the lowest clock of `mcs_dfrtspc_1` times the longest period of clock q0 at `st[1].fast.ff` in input periods; the stated 500 MHz clock meets it.
- fast (mos_ff_1.32V_125C): 2 dynamic instances checked, 0 violations; lowest input clock 15.87 MHz = 7.937 MHz x 2, the lowest clock of `mcs_dfrtspc_1` times the longest period of clock q0 at `st[1].fast.ff` in input periods; the stated 500 MHz clock meets it.

Transistor-level confirmation (`python -m mcs.slowstage`, the fast figure): the stages mcs_dfrtspc_1, mcs_dfrtspc_1, extracted, at mos_ff_1.32V_125C: at the lowest input clock, 15.874 MHz, it works; one grid step below, 14.1477 MHz, it fails.

## pdiv

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| kit | typ | 927.16 | 0.9506 | 952.9 | 386.739 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 59 / 126 |
| kit | slow | 927.16 | 0.3332 | 599.9 | 310.541 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 59 / 126 |
| kit | fast | 927.16 | 1.312 | 1453.5 | 479.154 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 59 / 126 |
| ours | typ | 326.59 | 1.4999 | 1999.5 | 27.068 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 40 / 78 |
| ours | slow | 326.59 | 1.1852 | 1227.3 | 21.808 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 40 / 78 |
| ours | fast | 326.59 | 1.676 | 3086.6 | 33.229 | 0 errors | match | PASS divides by 64, 127, 101, 69 | 40 / 78 |

- kit: `python -m mcs.flow pdiv --lib kit --corner typ --corner slow --corner fast`; masters: sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_a221oi_1, sg13g2_buf_1, sg13g2_buf_4, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_nor2b_1, sg13g2_nor3_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or4_1, sg13g2_tiehi, sg13g2_xnor2_1, sg13g2_xor2_1
- ours: `python -m mcs.flow pdiv --lib ours --corner typ --corner slow --corner fast`; masters: mcs_div23_1, sg13g2_buf_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_inv_2, sg13g2_tielo

What the rows compare: a divider by N = 64 + p (p = 0..63, six input bits),
one out pulse per N clk cycles, synchronous reset. `--lib kit` is the natural
synchronous RTL (`flow/pdiv/pdiv.v`: a 7-bit down-counter with reload, eight
flops and the compare/decrement logic). `--lib ours` is the classic form, a chain
of six of our 2/3 prescaler cells (`flow/pdiv/pdiv_div23.v`, the same ratio
range and ports; the cells have no reset, so the testbench forces their start
state during rst; from its worst start state a chain of six divides wrong for
up to five output periods, reports/div23_chain.md). In the kit run the critical path is the cnt == 0 compare and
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
What STA does not check, the flow's lowest-clock check does (below): the 2/3
cells are dynamic, and the chain's later cells run at ever lower and varying
clocks.

Lowest-clock check (`flow/lowest_clock.tcl`), --lib kit:
- typ (mos_ff_1.32V_125C): 0 dynamic instances checked, 0 violations.
- slow (mos_ss_1.08V_125C): 0 dynamic instances checked, 0 violations.
- fast (mos_ff_1.32V_125C): 0 dynamic instances checked, 0 violations.

Lowest-clock check (`flow/lowest_clock.tcl`), --lib ours:
- typ (mos_ff_1.32V_125C): 6 dynamic instances checked, 0 violations; lowest input clock 315 MHz = 5 MHz x 63, the lowest clock of `mcs_div23_1` times the longest period of clock f4 at `d5` in input periods; the stated 500 MHz clock meets it.
- slow (mos_ss_1.08V_125C): 6 dynamic instances checked, 0 violations; lowest input clock 7.932 MHz = 0.1259 MHz x 63, the lowest clock of `mcs_div23_1` times the longest period of clock f4 at `d5` in input periods; the stated 500 MHz clock meets it.
- fast (mos_ff_1.32V_125C): 6 dynamic instances checked, 0 violations; lowest input clock 315 MHz = 5 MHz x 63, the lowest clock of `mcs_div23_1` times the longest period of clock f4 at `d5` in input periods; the stated 500 MHz clock meets it.

Transistor-level confirmation (`python -m mcs.slowstage`, the fast figure): the chain of 6 `mcs_div23_1` at word 63, extracted, at mos_ff_1.32V_125C: at the lowest input clock, 315 MHz, it works; one grid step below, 280.744 MHz, it still works (the check is conservative by up to that step).

## everycell

| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | DRC | LVS | gate-level sim | flow / total s |
|---|---|---|---|---|---|---|---|---|---|
| ours | typ | 540.69 | 0.3808 | 617.6 | 305.297 | 0 errors | match | PASS routed = RTL on 200 cycles | 41 / 75 |

- ours: `python -m mcs.flow everycell --lib ours --corner typ`; masters: mcs_clkbuf_1, mcs_clkbuf_2, mcs_dfftspc_1, mcs_dfftspc_2, mcs_dfrtspc_1, mcs_dfrtspc_2, mcs_div23_1, mcs_div2tspc_1, mcs_div45_1, mcs_fill_1, mcs_fill_2, mcs_fill_4, mcs_nc2_inv_1, mcs_nc2_nand2_1, mcs_nc2_nor2_1, mcs_nc_inv_1, mcs_nc_nand2_1, mcs_nc_nor2_1, mcs_pc2_inv_1, mcs_pc2_nand2_1, mcs_pc2_nor2_1, mcs_pc_inv_1, mcs_pc_nand2_1, mcs_pc_nor2_1, mcs_tap, sg13g2_buf_1, sg13g2_dlygate4sd3_1, sg13g2_inv_4, sg13g2_xor2_1

Lowest-clock check (`flow/lowest_clock.tcl`), --lib ours:
- typ (mos_ff_1.32V_125C): 19 dynamic instances checked, 0 violations; lowest input clock 7.937 MHz = 7.937 MHz x 1, the lowest clock of `mcs_dfrtspc_2` times the longest period of clock clk at `u3` in input periods; the stated 500 MHz clock meets it.
