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
the clock, so area falls about 3x and power about 17x, and fmax rises
about 1.6x (the loop sized `mcs_div23_1` to its minimum widths for
316 MHz at all 45 worst-case conditions, where its hand sizes failed at
mos_fs 1.08 V -40 C; at typ the chain ran at 1926 MHz with the hand sizes,
1587 MHz now).
What STA does not check: the last cell of the chain is clocked by the fifth
cell's FOUT, a period of 32 input cycles plus up to 31 more once per output
period (each earlier cell swallows at most one extra cycle), so its longest
clock period is about 63 input periods; `mcs_div23_1` holds only above
3.31 MHz at mos_ff 1.32 V 125 C (`lib/char/mcs_div23_1_fmin.json`), so the
chain needs an input clock of at least about 63 x 3.31 = 209 MHz at that
corner (0.108 MHz at ss: about 7 MHz). The stated 500 MHz clock meets both.
