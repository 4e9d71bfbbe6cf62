# Holding cells: keepers on every dynamic node

A TSPC flop has three nodes that float in one phase of the clock: X (the
first stage, while CLK is high and D is low), Y (the precharged stage, while
CLK is high) and QB (the third stage, while CLK is low). Each leaks, and at
mos_ff 1.32 V 125 C the plain flop `mcs_dfftspc_1` loses its state below
about 4 MHz ([reports/low_clock.md](../reports/low_clock.md)). The holding
cells (`hold = true` in spec.toml) keep every one of them, so that they hold
their state with the clock stopped in either phase and the data changing at
any phase: the late stages of a ripple counter or a divider chain, whose
clocks fall to a small fraction of the input, are static, while the first
stages stay the fast dynamic cells.

Status: three holding cells are drawn and pass the sign-off (kit DRC, the
abutment array, LVS, the phase-covering bench at 1 ns and 100 ns in all six
conditions) with a loop record, in [docs/pending](pending/README.md): the
reset flop `mcs_dfrtspck_1`, the D flop `mcs_dfftspck_1` and the
divide-by-2 `mcs_div2tspck_1`. None is in the library yet: the router finds
no access point on the reset flop's D pin (DRT-0073 in ripple8 and in the
every-cell block), and the other two were not yet characterised. Each is a
row of the unmet list (`brief:holding_reset_dff`, `brief:holding_dff`,
`brief:holding_div2`); ripple8's slow stages are the kit's static flop
meanwhile.

## The keepers

Each keeper acts only while its node floats, so none fights a driver: there
is no ratio to size and no static current.

| node | floats | kept by | gated so that |
|---|---|---|---|
| X low | CLK high, D low after the edge captured D = 1 | MNKX (gate xk = !X, an inverter MPXI/MNXI) to b | b reaches VSS through MN3 only while CLK is high: stage 1 never fights it. Gated by xk, not by Y: Y is still high when an X that rose just before the edge must discharge it |
| Y high | CLK high, X low | MPKY1-2 (gates X and yk = !Y, an inverter MPYI/MNYI) | both off while X evaluates Y: the evaluation never fights them |
| Y low | CLK high, after evaluation | MNKY (gate yk) to b | CLK high only: the precharge never fights it |
| QB | CLK low | MPKQ1-2 (gates CLK and Q), MNKQ (gate Q) to c | c reaches VSS through MN5 while Y is high, which it always is with CLK low |

The reset flop adds MNKR (gate RESET_B) in X's keeper (reset must raise X
through MPRX with the clock stopped high) and takes QB's n keeper to c,
above MNRQ, which the reset cuts.

What the keepers cost: stage 1 must raise X before the clock edge while xk
still holds X's keeper on (else the keeper pulls X back as CLK rises), against
the inverter's gates and the charge of b, so its p stack is wide; and once X
falls after the edge, Y's p keeper restores Y unless Y has fallen past yk's
threshold, so the evaluate stack is wide. In `mcs_dfrtspck_1`, extracted, at
mos_ss 0.972 V 125 C and 1 GHz: the stage-1 stack at 0.70, 0.85 and 0.97 um
missed D 200-250 ps before the edge, 1.20 um holds; the evaluate stack at
0.50 um failed D 100 ps after the edge, 0.70 um holds (its netlist).

## Measuring a hold of 10 ms

The bench (mcs.simulate) writes its times with 13 digits and the clock as a
piecewise-linear source: with 7 digits a data edge 100 ps after the clock
edge landed on the clock edge at a 10 ms period (a hold violation of the
bench, not of the cell), and ngspice's own PULSE source placed its
breakpoints by modular arithmetic and stalled at its last edge there
(tests/test_bench.py). mcs.holdtime keeps the bench's 30 ps edges at every
period; the sizing loop asks a holding cell to hold at the spec's hold
period at both low-clock conditions before it keeps a size set; and
a holding cell's datasheet states its hold from mcs.holdtime.

## The previous keeper flop

`mcs_dfftspck_1` as it was (Y kept up only, by a keeper that fought the
evaluation; X not kept) held only down to about 1 MHz at mos_ff 1.32 V
125 C with D at every phase and, on the bench with exact edge times, failed
D 250 ps after the edge at mos_ss 0.972 V 125 C: it has left the library;
its successor with these keepers is in docs/pending.

## Not built: a holding 2/3 cell

A 2/3 cell with reset (38 devices: flop A cleared as `mcs_dfrtspc_1` is,
flop B set, FOUT = 0 and MODOUT_B = 1, through an inverter RST = !RESET_B
inside the cell; from that state a chain divides right from its first
output period, its model says) did not fit the one-row stick either: at
three columns of `mcs_div23_1` all five tracks are taken (FOUT, CLK and a
stage loop run the cell's length), so RESET_B has no way from one flop to
the other (`brief:div23_reset`). The same keepers on both of its flops
(with MNKR in flop A's X keeper and a RESET_B device in flop B's Y keeper to
VSS, where the reset raises Y) give a 62-device cell that holds a 10 ms period at both 125 C
conditions and passes the six sign-off conditions at 1 GHz and 10 MHz
pre-layout (flop A's stage-1 p network 0.70 um, flop B's 0.80 um, the
evaluate stacks 0.50 um). Its layout does not fit the one-row stick: at
these widths the row has three contact tracks and five Metal1 tracks in
all, and an ordering search of its devices found no arrangement with fewer
than about nine nets crossing one column (CLK and RESET_B run the length of
both flops). It needs horizontal Metal2 routing in the generator or a
double-height cell; until then it is a row of the unmet list
(`brief:holding_div23`), and a chain's last cells are the dynamic
`mcs_div23r_1`, which the lowest-clock check bounds (reports/blocks.md).
