# The sequence bench

One bench signs off every clocked cell: `mcs.simulate.run_bench` in ngspice
and `mcs.golden.expected` in Icarus, both from the same spec, which each cell
declares as data in `cells/<cell>/netlist.py`:

```python
BENCH = {
    "clock":   "CLK",                 # the clock port; None for a cell without one (a buffer)
    "inputs":  {"A": [1, 1, 0, ...],  # port -> one bit per cycle: a list, a "0101..." string,
                "B": "SEQ10"},        #   or "SEQ10" (0110010110); all of one length
    "ties":    {"RESET_B": 1},        # ports held at VDD (1) or VSS (0)
    "outputs": ["Q", "QB"],           # every one is sampled and compared
    "sample":  "next_rise",           # "next_rise" | "rise" | "fall"
    "launch":  "fall",                # "fall" | "rise": the edge on which inputs change
    "init":    {"q_r": [0, 1]},       # model reg -> start values (cells without reset)
}
```

Absent keys take the flop's values, and a cell without `BENCH` gets exactly
today's flop bench: `{"clock": "CLK", "inputs": {"D": "SEQ10"}, "outputs": ["Q"],
"sample": "next_rise", "launch": "fall"}`. Unknown keys, unequal input
lengths or other sample/launch names stop with the netlist's path.

## Timing

Cycle i lasts one period T: CLK is low for its first half and rises at
(i + 0.5) T; 50 ps edges.

| key | value | meaning for cycle i |
|---|---|---|
| launch | `fall` | inputs take bit i at i T (the falling edge starting the cycle) |
| launch | `rise` | inputs take bit i at (i + 0.5) T (the rising edge); bit 0 also before it |
| sample | `rise` | outputs sampled just before the rising edge of cycle i (end of the low phase) |
| sample | `fall` | just before the falling edge ending cycle i (end of the high phase) |
| sample | `next_rise` | just before the next rising edge, (i + 1.5) T: a flop's state after its edge in cycle i |

"Just before" is one edge time (50 ps) ahead in ngspice and 100 ps of a
5 ns half period in Icarus; Icarus changes inputs 1 ps after their clock edge
so the model never sees a race the transistors do not.  A sample within 25 %
of VDD of mid-rail is no logic level and fails the cycle.

## Checking

The golden model is run once per start state: the cartesian product of the
`init` values, each forced on the named reg of the model (`dut.<reg>`); without
`init`, once.  A bench with `init` (a cell without reset) begins with one
pre-roll cycle, its inputs at their first bit, and the start state is forced
just after the pre-roll's rising edge, so such a bench runs 11 cycles and its
first sample is the start state.  The DC operating point of a cell with
floating dynamic nodes need not be a state of the model at all: mcs_div23_1 at
mos_fs 1.08 V -40 C came up with its floating stage-3 node read as 1 by flop
A's first stage and as 0 by the output inverter that flop B reads, so its first
edge left (FOUT, MODOUT_B) = (1, 1), which no start state forced at time 0
gives (a divider never relearns its phase, so the whole sequence failed).
After a clock edge each flop holds a level, and every such state is tried.  A cell passes a condition when one start
state's run matches every output on every cycle from that output's first
defined (non-X) cycle (`simulate.check_bench`).  Mismatches are reported as
`(cycle, expected, got)`, with the port first for cells with several outputs.

## Measurements (verify.json rows)

- `t_rise_ps`, `t_fall_ps`: mean delay from the last clock edge (50 %) to
  every output crossing of VDD/2 after the first sample, all outputs pooled.
  A flop's bench (launch `fall`, sample `next_rise`) counts rising edges only,
  since a flop switches on them alone (a slow one may cross after the falling
  edge); every other clocked bench counts both edges (a stage precharges on
  one and evaluates on the other). A cell without clock is timed from its
  input changes, so these are input-to-output delays.
- `e_vdd_fj`: energy per cycle from VDD over cycles 1..n-1; `e_clk_fj`,
  and per input `e_in_fj`: the charge each ideal source delivers while rising,
  times VDD (what a CMOS driver would draw); `e_total_fj` is their sum.
- Every output has a 5 fF load.

## API

- `simulate.cell_bench(cell)` -> `golden.Bench`; `golden.make_bench(dict)`.
- `simulate.run_bench(netlist, subckt, ports, cond, bench, period, workdir)`
  -> `SeqResult` (`outs` per output, `q` = first output, `e_in` per input,
  `e_d` their sum).  `run_sequence(..., bits, ...)` is the flop's case and
  keeps its old signature; `run_conditions` takes bits or a Bench.
- `golden.expected(model_v, cell, bench)` -> one `{output: samples}` per start
  state; `expected_q` is the flop's case.
- `simulate.check_bench(result, goldens)` -> `Check`.
