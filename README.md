# multicorner-sizer: TSPC standard cells for IHP SG13G2

True-single-phase-clock cells (flip-flops, later dividers and prescalers) that
sit in the kit's 3.78 um rows on the 0.48 um CoreSite, rails and pins on
Metal1, wells tied as the kit's cells tie them. Each cell is a netlist
(Hdl21) plus a stick diagram; the layout is generated from both, signed off
with the kit's own DRC and LVS decks, extracted with Magic and simulated with
ngspice at the kit's corners against the cell's Verilog model.

```
make          # set up, build every cell, sign each off, write reports/cells.md
make test     # the test suite (sets up and builds what it needs first)
```

On a clean clone with 2 cores the second command takes about 15 to 19 minutes
(venv, cell builds and 256 tests; [reports/benchmarks.md](reports/benchmarks.md)).

Both need only the machine's tools: the IHP kit at `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`), the kit's Python with klayout at `$PYTHON_EXE` (default
`/opt/eda/bin/python3`), KLayout, Magic, ngspice, Icarus Verilog and a Python
3.11. The first command creates `.venv` (Python 3.11: hdl21, ihp-hdl21,
klayout, numpy, matplotlib, pytest) and exports `PDK=ihp-sg13g2` for the
tools. A missing kit stops with `error: IHP kit not found: <path>`.

Library prefix: `mcs_` (the kit's is `sg13g2_`).

## Cells

| cell | what |
|---|---|
| `mcs_dfftspc_1` | positive-edge TSPC D flip-flop, drive 1, static output inverter |
| `mcs_dfftspck_1` | the same with keepers on Y and QB: holds at a stopped clock ([reports/low_clock.md](reports/low_clock.md)) |
| `mcs_dfrtspc_1` | TSPC D flip-flop, drive 1, asynchronous active-low reset `RESET_B` |
| `mcs_dfftspc_2`, `mcs_dfrtspc_2` | the same flops at drive 2: output inverter in two fingers |
| `mcs_div2tspc_1` | TSPC divide-by-2: the D flop with its first stage fed from its own QB |
| `mcs_div23_1` | divide-by-2/3 cell of a programmable divider chain (active-low MODIN_B/MODOUT_B, program bit P; n cells divide by 2^n..2^(n+1)-1, `python -m mcs.chain`) |
| `mcs_div45_1` | dual-modulus divide-by-4/5 prescaler, modulus control MC (0: /4, 1: /5) |
| `mcs_nc_*`, `mcs_nc2_*`, `mcs_pc_*`, `mcs_pc2_*` (`inv_1`, `nand2_1`, `nor2_1`) | the four TSPC stage types of the reference's pipeline, as inverting latch, NAND2 and NOR2 ([docs/stages.md](docs/stages.md)); for hand-built pipelines, not free synthesis |
| `mcs_clkbuf_1`, `mcs_clkbuf_2` | clock buffers for rows of our flops (20 fF and 35 fF design loads) |
| `mcs_tap` | well and substrate tie, 2 sites |
| `mcs_fill_1`, `_2`, `_4` | fillers (tied, as the kit's fillers are) |

Results: [reports/cells.md](reports/cells.md) (area, DRC, LVS, post-layout
pass per condition, CLK->Q and energy beside the kit's `sg13g2_dfrbpq_1` and
`sg13g2_dfrbp_1`). Benchmarks: [reports/benchmarks.md](reports/benchmarks.md).

## Layout of the repository

```
cells/<cell>/netlist.py     topology and size parameters (um); one per cell
cells/<cell>/<cell>.stick   stick diagram (docs/stick-format.md)
cells/<cell>/model.v        Verilog model with specify block (clocked cells)
mcs/netlist.py              Hdl21 module per cell, SPICE/CDL; plain writer as fallback
mcs/stick.py                stick parser and netlist/connectivity check
mcs/layout.py               klayout.db generator;  mcs/rules.py  rule values (deck names)
mcs/build.py                one cell: stick + netlist -> build/<cell>/{gds,spice,cdl,json}
mcs/drc.py mcs/lvs.py       the kit's run_drc.py / run_lvs.py, results read back
mcs/extract.py              Magic extraction;  mcs/array.py  abutment test array
mcs/simulate.py             the one ngspice bench;  mcs/golden.py  Icarus on model.v
mcs/verify.py               sign-off of one cell -> build/<cell>/verify.json
mcs/report.py               reports/cells.md;  mcs/bench.py  reports/benchmarks.md
mcs/sweep.py mcs/record.py  the sizing loop and its record in the stick;  mcs/plots.py  its figures
mcs/holdtime.py             lowest working clock at 125 C;  mcs/chain.py  prescaler chains
tests/cases/                test inputs the project wrote (bad stick files)
```

Everything under `build/` (GDS, extracted netlists, simulation decks, run
folders) is rebuilt and never committed.

## Commands

```
make verify CELL=mcs_dfftspc_1       # build and sign off one cell
python -m mcs.build CELL --params wn1=0.32 --out DIR   # draw at other sizes
python -m mcs.simulate CELL --kit sg13g2_dfrbp_1       # pre-layout bench
make bench                           # reports/benchmarks.md
python -m mcs.sweep CELL --report    # size a cell (reference paper's method), write its record
python -m mcs.record check CELL      # re-evaluate the recorded point; fails if it does not reproduce
python -m mcs.holdtime               # reports/low_clock.md
```

## The sizing loop

As the reference paper sized TSPC: supply, device widths and, where they
help a dynamic node hold, gate lengths are the variables; at each clock
rate the loop keeps the smallest worst-case energy per cycle (supply, clock and data sources) for which the cell's sequence
still passes at 45 conditions: VDD +-10 %, mos_tt/ss/ff/sf/fs, -40/25/125 C.
The clocks are half-decades from 10 MHz to 2 GHz plus the cell's own limit:
the highest clock at which a kept size set passes all 45 conditions at
1.2 V, found by the same bisection on a 1/20-decade grid.
Every kept point is drawn from the stick at its sizes, extracted and
simulated; the supply is bisected on a 25 mV grid from 1.2 V, probing the
likeliest failing conditions first; results are cached by netlist and
condition so an interrupted sweep resumes. The result is written into the
stick as `record` lines, and the cell is built at the recorded sizes.
The bench load is 5 fF, or the design load a cell's netlist names
(`SIZING_LOAD_FF`: 20 fF for `mcs_clkbuf_1`, 35 fF for `mcs_clkbuf_2`).
The candidates are the hand sizes, every size at its minimum, and every
width at its maximum (lengths at their hand values; or, where the stick
holds each maximum alone but not all together, the largest common step toward them that it holds). Each is
drawn and passed through the kit's DRC and LVS (against the netlist at
those sizes) before it is simulated; one that fails either or does not
extract is dropped and the sizing report says why. At the target clock,
and at the lowest clock of the list where leakage weighs most, the best of
them is then refined one size at a time: each width or length takes each
other value of its minimum, hand size and maximum with the rest held, and a
move is kept if the stick holds the set, it is DRC- and LVS-clean, passes
the sign-off at 1.2 V and lowers the worst-case energy at its own lowest
supply (passes repeat until one keeps nothing, at most two; the sizing
report lists every move). Gate lengths run from 0.13 to 0.26 um and are
given only to p devices whose off current discharges a dynamic node: the
kit's LV pmos leaks 4.3x less at 0.26 um than at 0.13 um (mos_ff 125 C), its
nmos 5.6x more (reverse short-channel effect), measured by `python -m
mcs.holdtime` ([reports/low_clock.md](reports/low_clock.md)). The generator
widens a gate column by its extra length. The five D flops' records were
made with this step; the stages, dividers and clock buffers keep records of
the three-set loop (their reports name the command). A cell that must hold
its state with the clock stopped (the keeper flop declares `HOLD_PERIOD`) is
accepted only if its bench also passes with a 10 ms period at mos_ff 1.32 V
and mos_ss 1.08 V, 125 C: refined at 1 GHz without that check, the keeper
flop held only to 4.1 ms. ngspice runs with `set num_threads=1` (one run
per core): its default OpenMP threads, with a run on every core, made each
run 5 to 27 times slower.
`mcs.record check` re-simulates the recorded point (its worst-energy, worst-delay
and nominal conditions) and fails beyond 1 %, or if the supply one 25 mV
step below the record passes all 45 conditions (the record must be the
loop's minimum, not merely a supply that works): runs repeat bit for bit on
one machine, 1 % covers another machine's rounding, and one 25 mV supply
step moves the energy by about 5 %. See [reports/sizing_mcs_dfftspc_1.md](reports/sizing_mcs_dfftspc_1.md).

`make -j` rebuilds only what changed: a cell's GDS depends on its netlist,
stick and the package; its sign-off on its GDS and model.

## Library views

`make views` (`python -m mcs.views [--jobs N] [--recharacterise] [--no-datasheets]`)
writes lib/: `mcs_sg13g2_stdcell.{cdl,v,lef}` for every cell, Liberty files
`mcs_sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`
(the five D flops with `ff` groups, so Yosys's `dfflibmap -liberty` maps onto
them; the divider, prescalers and clock buffers from their own benches; tap
and fill as physical cells) and
`lib/datasheets/<cell>.md` with a layout picture. The flops are characterised
by `mcs.characterise` with ngspice on the extracted netlists: many copies per
ngspice run, every batch of every cell and corner in one pool, each batch
cached in build/char by a hash of netlist and settings, results in
`lib/char/<cell>_<corner>.json` under the same hash (a stale one is re-run).
The CLK tables stop at a 1.263 ns CLK slew (max_transition on CLK): with a
slower clock ramp both TSPC stages conduct at once, and at mos_ff -40 C
CLK->Q turns negative ([reports/clock_slew_limit.md](reports/clock_slew_limit.md)). Leakage is the power a held state draws from VDD and from the
inputs held high: a short transient drives the state in (a reset pulse,
two clock cycles, then the inputs and the clock at their held levels),
every net of the cell is frozen at its value about 20 ns after the last edge and
an operating point gives the current. A bare operating point cannot give
it: for a latch it often lands at the metastable mid-rail point, and a
TSPC cell's dynamic nodes have no DC value but their leaked-out one, which
a cell clocked above its hold limit never reaches (both drew microwatts
before). The divide-by-2, the 2/3 and 4/5 prescalers
and the clock buffers and the twelve TSPC stages are measured by `mcs.arcs`
on each cell's own 10-bit sign-off bench (one bench generator for every
cell): delay and transition tables per output on the kit's 7x7 indices
(the slowest transition of each kind in the sequence; the sequence must
pass at every table point). Their CLK index stops at 0.6408 ns (5x7 tables,
max_transition of their CLK pins): at mos_ff 1.32 V -40 C the 2/3 cell
fails its sequence with a 1.263 ns clock ramp. A cell that fails earlier
at some corner declares `CLK_MAX_SLEW` in its netlist: the 4/5 cell fails
at mos_ff 1.32 V -40 C from 0.3294 ns, so its fast Liberty stops at
0.174 ns (3x7 tables overriding the template's index, max_transition
0.174, constraints at the 0.0186 ns clock slew only). Setup and hold per data input are the smallest separation from
the clock edge at which the sequence still passes, and the minimum clock
pulse width, high and low, the narrowest pulse at which it still passes
(bisection to 9 ps and 4 ps, at CLK slews 0.0186 and 0.4334 ns); then pin
caps, energy per cycle and leakage. The divide-by-2 is an `ff` with
`next_state : "IQN"`; the prescalers, several registers each, carry timing
only. The stages are `dont_use`/`dont_touch` and timing-only: their CLK
arcs are combinational (Y moves on both edges: precharge and evaluate),
their data inputs untimed. The LEF obstructs
Metal1 outside the pins and the cells' own Via1/Metal2 jumpers (without
them a router crossed the jumpers: M2.b errors in a routed block). `python -m mcs.views --kit-report` checks the
characteriser on the kit's `sg13g2_dfrbpq_1`
([reports/kit_flop_characterisation.md](reports/kit_flop_characterisation.md)).

## Blocks (OpenROAD-flow-scripts)

`python -m mcs.flow BLOCK --lib kit|ours --corner typ [--corner slow]` runs
ORFS on ihp-sg13g2 (`$FLOW_HOME`), then the kit's DRC (`run_drc.py
--no_density`) and KLayout LVS on the merged GDS against `write_cdl
-include_fillers`, Icarus on the routed netlist, and OpenSTA with the flow's
SPEF; any failure fails the command. `python -m mcs.flow report` writes
[reports/blocks.md](reports/blocks.md): an 8-bit ripple counter
(`flow/ripple8`) and a programmable divider by 64..127 (`flow/pdiv`: the kit
run is the synchronous RTL, ours a chain of six `mcs_div23_1`), kit alone
against kit plus ours, at typ and slow. The every-cell block
(`flow/everycell`, RTL generated from our LEF, our taps and fillers) places
and routes every cell of ours once and runs in the test suite
(`tests/test_flow.py`, about 2 minutes here).

## What sign-off means here

- DRC: the kit's `run_drc.py --no_density`, main and maximal decks, zero
  errors, alone and in a two-row mirrored abutment array beside taps, every
  fill and the kit's `sg13g2_inv_1` and `sg13g2_dfrbpq_1` (copied from the
  kit's GDS at run time).
- LVS: the kit's KLayout deck against the CDL written from the Hdl21 netlist
  (not from the layout); `run_lvs.py` exits 0 on mismatch, so the lvsdb and
  its log are read. The deck extracts nothing from a cell without devices,
  so tap and fill are compared net by net (VDD and VSS, labelled, not shorted).
- Post-layout: Magic extraction with coupling capacitance (its cards sorted
  and each capacitor's two nodes ordered: Magic's own order followed the
  length of the folder's path, and a clean clone once simulated a different
  matrix and converged differently at a marginal point), then the 10-bit
  sequence `0110010110` (every transition 0->0, 0->1, 1->1, 1->0 at least
  twice) at mos_tt 25 C and mos_ss 125 C with VDD nominal and +-10 %, at
  1 GHz and 10 MHz, Q compared each cycle with the Verilog model run in
  Icarus. Non-convergence is a failure. Cells without reset (the dividers)
  get one pre-roll clock cycle first, and every state of their model after
  its edge is a start state: a DC operating point with floating dynamic
  nodes need not be any state at all ([docs/bench.md](docs/bench.md)).
