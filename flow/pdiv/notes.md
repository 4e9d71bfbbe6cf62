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
