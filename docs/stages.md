# TSPC stage cells

Twelve cells, the four stage types of the TSPC pipeline (Yuan and Svensson's
true-single-phase-clock technique, used by Frank's adder slice as a repeated
PC2-PC-NC2-NC pipeline), each as an inverter and in NAND2 and NOR2 form:
`mcs_{nc,nc2,pc,pc2}_{inv,nand2,nor2}_1`. Inputs `A` (and `B`), clock `CLK`,
output `Y`; f = !A, !(A & B) or !(A | B).

**dont_use for free synthesis.** A stage on its own is not a latch for every
input: it holds only when fed by the stage type before it in the pipeline.
The Liberty marks them `dont_use`; instantiate them by hand as a pipeline.

## Stage types

Naming: the letter is the type of the logic network (and of the clocked
C2MOS device); `2` marks the C2MOS latches, no `2` the precharged stages.

| stage | Yuan-Svensson | topology | CLK low | CLK high | dynamic node |
|---|---|---|---|---|---|
| NC  | precharged N-block | p precharge (CLK) on Y; n network in series with an n foot (CLK) | **precharge**: Y = 1 | **evaluate**: Y falls if f = 0, else holds 1 | Y while high with the network off |
| NC2 | N-C2MOS latch (n-latch) | p network on Y (unclocked); n clock device (CLK, next to Y) in series with the n network | only the p network acts: Y rises if f = 1, else holds | **transparent**: Y = f | Y while low with f = 0 |
| PC  | precharged P-block | n predischarge (CLK) on Y; p header (CLK) in series with the p network | **evaluate**: Y rises if f = 1, else holds 0 | **predischarge**: Y = 0 | Y while low with the network off |
| PC2 | P-C2MOS latch (p-latch) | n network on Y (unclocked); p clock device (CLK, next to Y) in series with the p network | **transparent**: Y = f | only the n network acts: Y falls if f = 0, else holds | Y while high with f = 1 |

The models (`model.v`) describe exactly this, phase by phase, so a chain of
models simulates as a chain of transistors does at the sampling points.

Forms where a node would join three devices use a split clock device
instead of a wire: `mcs_nc_nor2_1` has one n foot per branch (A and B each in
series with its own CLK device) and `mcs_pc_nand2_1` one p header per
branch. The function is the same; the clock sees one more gate.

## The pipeline

Each dynamic stage needs inputs that are stable, or change only in the safe
direction, while it evaluates, and each C2MOS latch holds only while its
input sits at its precharge level. That fixes the order of the stages:

```
 ... -> NC -> NC2 -> PC -> PC2 -> NC -> ...
        eval   transp  eval   transp
        high   high    low    low
```

- NC evaluates while CLK is high from a PC2 output, which holds while CLK is high.
- NC2 is transparent while CLK is high (its input falls only, monotonically);
  while CLK is low NC precharges its input high, which turns NC2's p network
  off, so NC2 holds.
- PC evaluates while CLK is low from the NC2 output, held while CLK is low.
- PC2 is transparent while CLK is low; while CLK is high PC predischarges its
  input low, which turns PC2's n network off, so PC2 holds.

Read from output to input this is the reference's PC2-PC-NC2-NC order (the
repeated slice PC2-PC-NC2-NC-PC2-... is the same ring). An N section (NC,
NC2) and a P section (PC, PC2) together take one clock cycle, like the TSPC
flip-flop (`mcs_dfftspc_1` is PC2-inverter, NC-inverter, NC2-inverter plus
an output inverter). `tests/test_pipeline.py` runs two sections of extracted
cells in one deck (NC-NAND2, NC2-NOR2, PC-NAND2, PC2-NOR2, then the four
inverters; unused gate inputs tied) at tt and at ss 0.972 V 125 C, 1 GHz and
10 MHz, against the chained models.

## Bench of each stage (docs/bench.md)

| stage | launch | sample | why |
|---|---|---|---|
| NC, NC2 | `fall` | `fall` | inputs settle while CLK is low; Y is read at the end of the high phase in which it evaluates / is transparent |
| PC, PC2 | `rise` | `next_rise` | inputs settle while CLK is high; Y is read at the end of the following low phase |

The NAND2 and NOR2 forms run 12 cycles, A = 111100010010, B = 011100001011:
every input combination at least twice, every output transition (0->0, 0->1,
1->1, 1->0) at least twice, and a cycle where A alone and one where B alone
changes the output, for both functions.
