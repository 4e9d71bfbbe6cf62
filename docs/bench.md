# The sign-off bench

One bench signs off every clocked cell: `mcs.simulate.run_signoff` in ngspice
and `mcs.simulate.signoff_goldens` (the cell's model in Icarus), both from the
same spec, which each cell declares as data in `cells/<cell>/netlist.py`.
The sizing loop (`mcs.sweep`), `mcs.record check`, `mcs.verify`, the lowest
clock (`mcs.holdtime`), the characterisers' functional checks (`mcs.arcs`,
`mcs.characterise`) and the tests all run it:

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
    "window":  "cycle",               # "cycle" | "half" | None: where the inputs may change
    "divide":  {"D": "Q"},            # input <- output through sg13g2_inv_1: also run as a divide-by-2
    "hold_guard_ps": 250.0,           # optional: the cell's own guards (below), else the spec's
}
```

Absent keys take the flop's values, and a cell without `BENCH` gets the flop
bench: `{"clock": "CLK", "inputs": {"D": "SEQ10"}, "outputs": ["Q"],
"sample": "next_rise", "launch": "fall", "window": "cycle", "divide": {"D": "Q"}}`.
Unknown keys, unequal input lengths, other sample/launch/window names or a
`divide` that names ports the bench lacks stop with the netlist's path.

## Data at every phase of the clock

A dynamic cell fails where a node floats: a TSPC flop whose D falls while
CLK is high leaves its first stage's node floating low, it leaks up, drains
the precharged node and Q flips before CLK falls.  Data that change only
while CLK is low never show it, yet in every synchronous use D moves one
CLK->Q after the capturing edge.  So each run places the data edges at
several phases, each placement its own instance of one ngspice deck (own
supply, clock and data sources, so each one's energy is its own):

| window | cells | placements (50 % to 50 %, each input's changes moved together) |
|---|---|---|
| `cycle` | D flops, the 2/3 and 4/5 prescalers | `after_rise`: hold guard after the capturing edge; `mid_high`; `at_fall`; `mid_low`; `before_rise`: setup guard before the next capturing edge |
| `half` | TSPC stages (their predecessor holds their input in the other half, docs/stages.md) | `after_<launch edge>`: hold guard after it; the middle of the half; `before_<other edge>`: setup guard before it |
| None | the divide-by-2 (no data), clock buffers (no clock) | the launch edge only (`sequence`, `at_launch`) |

The guards are the spec's `signoff.hold_guard_ps` (100 ps) and
`setup_guard_ps` (200 ps), each at most a quarter of the period: above the
hold and setup times of the library's flops at the bench's slews.  A cell
whose hold or setup is longer states its own in its BENCH
(`"hold_guard_ps": 250.0` for the keeper flop, whose hold is longer than
the spec's 100 ps: its Liberty states it); `tests/test_views.py` checks that every cell's Liberty hold and setup
at the smallest slews lie within its guards at every corner, so the bench
never drives a cell where STA would forbid it.  A cell
with `divide` is also run as a divide-by-2 (`divide_by_2`): that input is
driven from that output through the kit's sg13g2_inv_1 (its own supply, not
counted), and the golden model takes the input's start value (0 or 1, both
tried) until mid-high of a pre-roll cycle, then the inverted output.

A run passes only if every instance matches its golden model.  Energies
(`e_vdd`, `e_clk`, `e_in`, `e_total`) are the worst placement's; delays are
read from the placement farthest from the capturing edges (`at_fall` of a
flop, the middle of a stage's half), since near an edge a flop's CLK->Q grows
(setup push-out) by an amount the guard, not the cell, decides.
`Signoff.runs` holds every instance's result; `mcs.verify` writes each
placement's verdict into verify.json.

## Timing

Cycle i lasts one period T: CLK is low for its first half and rises at
(i + 0.5) T.  Clock and data edges are linear ramps of 30 ps 20-80 % (the
spec's `signoff.slew_20_80_ps`; 50 ps 0-100 %).

| key | value | meaning for cycle i |
|---|---|---|
| launch | `fall` | inputs take bit i at i T (the falling edge starting the cycle) |
| launch | `rise` | inputs take bit i at (i + 0.5) T (the rising edge); bit 0 also before it |
| sample | `rise` | outputs sampled just before the rising edge of cycle i (end of the low phase) |
| sample | `fall` | just before the falling edge ending cycle i (end of the high phase) |
| sample | `next_rise` | just before the next rising edge, (i + 1.5) T: a flop's state after its edge in cycle i |

"Just before" is one ramp (50 ps) ahead in ngspice and 100 ps of a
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
  and per input `e_in_fj`: the charge each ideal source delivers while a CMOS
  driver's pull-up would be on (from the start of a rising ramp to the start
  of the next falling one: the ramp's charge and the Miller charge that
  flows after it while the cell's nodes switch), times VDD; `e_total_fj` is
  their sum.  Input capacitance is from the rising ramps' charge alone.
- Every output has a 5 fF load.

## API

- `simulate.run_signoff(netlist, subckt, ports, cond, bench, period, workdir)`
  -> `Signoff` (`runs` per placement label, worst energies, timed delays);
  `simulate.variants(bench, period)` -> the instances; `signoff_goldens`,
  `check_signoff`.  `simulate.ideal_flop_goldens(bench)` serves the kit's
  flops, which have no model of ours.
- `simulate.cell_bench(cell)` -> `golden.Bench`; `golden.make_bench(dict)`.
- `simulate.run_bench(netlist, subckt, ports, cond, bench, period, workdir)`
  -> `SeqResult` of one instance with the data on the launch edge (or moved
  by `shift`: the constraint searches) (`outs` per output, `q` = first
  output, `e_in` per input, `e_d` their sum).  `run_sequence(..., bits, ...)`
  is the flop's case; `run_conditions` runs the sign-off bench at several
  conditions and takes bits or a Bench.
- `golden.expected(model_v, cell, bench)` -> one `{output: samples}` per start
  state; `expected_q` is the flop's case.
- `simulate.check_bench(result, goldens)` -> `Check`.
