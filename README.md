# multicorner-sizer: TSPC standard cells for IHP SG13G2

True-single-phase-clock cells (flip-flops, later dividers and prescalers) that
sit in the kit's 3.78 um rows on the 0.48 um CoreSite, rails and pins on
Metal1, wells tied as the kit's cells tie them. Each cell is a netlist
(Hdl21) plus a stick diagram; the layout is generated from both, signed off
with the kit's own DRC and LVS decks, extracted with Magic and simulated with
ngspice at the kit's corners against the cell's Verilog model.

```
make          # set up, build and sign off every cell, write reports/cells.md and the views in lib/
make test     # the test suite (sets up and builds what it needs first), as CI runs it
```

`make` uses every core by default (`JOBS=N` or `make -jN` to change it) and
prints a line per cell as it is signed off (`[k/25 signed off] cell: PASS`);
on a clean clone it rewrites no committed file (the views and reports it
writes come out byte for byte as committed). Times on a clean clone with 2
cores are in [reports/benchmarks.md](reports/benchmarks.md) (rows "README's
first command" and "test suite on 2 cores").

Both need the machine's tools: the IHP kit at `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`), the kit's Python with klayout at `$PYTHON_EXE` (default
`/opt/eda/bin/python3`, for the kit's run_drc.py and run_lvs.py), KLayout,
Magic, ngspice, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD and OpenSTA
(`openroad`, `sta`), OpenROAD-flow-scripts at `$FLOW_HOME` (default
`/opt/orfs/flow`; the test suite routes one block), tclsh with tcllib, GNU
make and Python 3.11. The first command creates `.venv` and fetches its
Python packages from PyPI (requirements.txt: hdl21, ihp-hdl21, klayout,
numpy, matplotlib, pytest, pytest-xdist); it exports `PDK=ihp-sg13g2` for the
tools. `.ci/run` checks each of these tools first and names any that is
missing (installing it from Debian where Debian has it). A missing kit stops
with `error: IHP kit not found: <path>`.

The `python -m mcs...` commands below run in the venv: `.venv/bin/python -m
mcs...` (or activate `.venv` first). Run by another Python without Hdl21
they fall back to the plain SPICE writer and say so on stderr.

## The spec and the list of what is not yet met

[spec.toml](spec.toml) holds once every value the code, the views and the
blocks share: the library, the corners and the RC corner each pairs with,
the sign-off conditions and sequence, the sizing loop's conditions, the
Liberty thresholds and limits (and each cell's CLK slew limit per corner),
every cell, each block's SDC values and derates, the damage kinds and the
cells they apply to, the brief's later items and the targets, each with
where it comes from. `mcs/spec.py` reads it; the block constraints are
written from it (`python -m mcs.sdc BLOCK [--sta]`), and `tests/test_spec.py`
compares what the tools read (each block's SDC evaluated in Tcl, its
config.mk as make expands it, each corner's STA script, every Liberty
header and pin limit) with it.

`python -m mcs.unmet` (`make unmet`) prints every row of the spec that is not
yet built or met (cells, views, damage kinds per cell, blocks per corner, the
brief's later items, figures below target), each with the command that shows
it, judged only from committed results (lib/, reports/*.json). `.ci/run`
prints it at the end of every run, pass or fail; [reports/unmet.md](reports/unmet.md)
is the committed copy, which `tests/test_unmet.py` keeps true both ways.
**No release is tagged while the list holds a row.**

Library prefix: `mcs_` (the kit's is `sg13g2_`).

## Cells

| cell | what |
|---|---|
| `mcs_dfftspc_1` | positive-edge TSPC D flip-flop, drive 1, static output inverter |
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
cells/<cell>/model.v        Verilog model with specify block (numbers filled from Liberty in lib/)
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
spec.toml, mcs/spec.py      the spec and its reader;  mcs/sdc.py  block constraints from it
mcs/unmet.py                the list of what is not yet met;  mcs/damage.py  damage kinds against their tests
mcs/xor.py                  no cell equal to a kit cell;  mcs/dc.py  DC test of tap and fills
mcs/crosscheck.py           Liberty entries re-measured on independent, converged decks; checks of a library
mcs/specify.py              the Verilog's specify numbers from the Liberty
mcs/speed.py                toggle limits and CLK->Q beside the kit's flops (reports/speed.json)
mcs/slots.py                one tool run per core across all processes of a checkout
flow/<block>/               a block's RTL, testbench, notes;  flow/lowest_clock.tcl  the lowest-clock check
tests/cases/                test inputs the project wrote (bad stick files, spec cases, record edits)
tests/fixtures/             cases taken from elsewhere (c-libstep, c-leakage, c-libdamage, c-lvsdamage)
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
make low-clock                       # reports/low_clock.{md,json}: every dynamic cell's lowest clock (python -m mcs.holdtime)
python -m mcs.unmet [--show ID]      # what is not yet met (make unmet); --write renews reports/unmet.md
python -m mcs.speed                  # toggle limits and CLK->Q beside the kit's flops: reports/speed.{md,json}
python -m mcs.xor                    # no cell equal to a kit cell
python -m mcs.dc                     # DC test of tap and fills
python -m mcs.sdc BLOCK [--sta]      # a block's constraints as written from spec.toml
```

(`python` is the venv's: `.venv/bin/python`, as above.)

## The sizing loop

As the reference paper sized TSPC: supply, device widths and, where they
help a dynamic node hold, gate lengths are the variables; at each clock
rate the loop keeps the smallest worst-case energy per cycle (supply, clock and data sources) for which the cell's
sign-off bench ([docs/bench.md](docs/bench.md): the 10-bit sequence with the data edges at every phase of the
clock, a flop also as a divide-by-2) still passes at 45 conditions: VDD +-10 %, mos_tt/ss/ff/sf/fs, -40/25/125 C.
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
The candidates are the hand sizes, every size at its minimum, every
width at its maximum (lengths at their hand values; or, where the stick
holds each maximum alone but not all together, the largest common step toward them that it holds), and the
sizes of the record being replaced. Each is
drawn and passed through the kit's DRC and LVS (against the netlist at
those sizes) before it is simulated; one that fails either or does not
extract is dropped and the sizing report says why. At the target clock,
and at the lowest clock of the list where leakage weighs most, the best of
them is then refined one size at a time: each width or length takes each
other value of its minimum, hand size and maximum with the rest held, and a
move is kept if the stick holds the set, it is DRC- and LVS-clean, passes
the sign-off at 1.2 V and lowers the worst-case energy at its own lowest
supply (passes repeat until one keeps nothing, at most two; the sizing
report lists every move). A move stops early once it cannot win: at the
lowest supply its screen passes, if it already draws the best point's
energy at that point's energy-deciding condition, no higher supply (where
every condition draws more) can lower it, and the 45 conditions are not
run. Gate lengths run from 0.13 to 0.26 um and are
given only to p devices whose off current discharges a dynamic node: the
kit's LV pmos leaks 4.3x less at 0.26 um than at 0.13 um (mos_ff 125 C), its
nmos 5.6x more (reverse short-channel effect), measured by `python -m
mcs.holdtime` ([reports/low_clock.md](reports/low_clock.md)). The generator
widens a gate column by its extra length. Every record names the bench it
was made on (`record bench`); one made on an earlier bench is a row of the
unmet list, and `mcs.record check` refuses it. The phase-covering bench
costs 5 to 7 times the simulation of the old one (an instance per data
placement), so the records on it were made in one session on reduced
sweeps, each sizing report naming its command: eight stages and clock
buffers at 10 MHz, 100 MHz and 1 GHz plus their limit, the other six at
1 GHz plus their limit, all refined at 1 GHz (`--refine target`); the
flops and dividers at 1 GHz plus their limit, the best of the candidates
(the previous record's sizes among them) without refinement (`--freqs 1e9
--refine none`). Each cell whose sweep misses a clock of the spec's list
or did not refine is a `sizing:` row of the unmet list, with the command
that completes it. A cell that must hold its state with the clock stopped (the keeper
flop: `hold = true` in spec.toml) is not asked to by the loop: with the data
at every phase no size set of today's keeper flop holds 10 ms, and the unmet
list carries the row until a holding topology does. ngspice runs with `set num_threads=1` (one run
per core): its default OpenMP threads, with a run on every core, made each
run 5 to 27 times slower.
`mcs.record check` re-simulates the recorded point (its worst-energy, worst-delay
and nominal conditions) and fails beyond 1 %, or if the supply one 25 mV
step below the record passes all 45 conditions (the record must be the
loop's minimum, not merely a supply that works): runs repeat bit for bit on
one machine, 1 % covers another machine's rounding, and one 25 mV supply
step moves the energy by about 5 %. First it asks whether the recorded
sizes are the loop's at all: each must be one of the values the loop gives
that size (its minimum, hand size and maximum as the generator finds them,
and its value in the `max` set: `mcs.sweep.loop_values`), so a width moved
by 5 nm or a length by 10 nm fails even where energy and delay stay within
1 % (issue 28: `size.wn1` 0.3 -> 0.305, `size.wpo` 0.3 -> 0.35,
`size.lp1` 0.13 -> 0.14 once passed; tests/cases/record_edits.toml). A
size moved to another of the loop's own values is caught only by what it
does to energy, delay, area or the lowest supply: the check does not
re-run the loop's neighbours to show the record beats them (20 drawn,
extracted and bisected moves for a flop, too long for CI). See [reports/sizing_mcs_dfftspc_1.md](reports/sizing_mcs_dfftspc_1.md).

`make -j` rebuilds only what changed: a cell's GDS depends on its netlist,
stick and the package; its sign-off on its GDS and model.

## Library views

`make views` (`python -m mcs.views [--jobs N] [--recharacterise] [--no-datasheets]`)
writes lib/: `mcs_sg13g2_stdcell.{cdl,v,lef}` for every cell, Liberty files
`mcs_sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`
(the five D flops with `ff` groups, so Yosys's `dfflibmap -liberty` maps onto
them; the divider, prescalers and clock buffers from their own benches; tap
and fill as physical cells) and
`lib/datasheets/<cell>.md` with a layout picture (a flop's sheet sets it
beside the kit's `sg13g2_dfrbpq_1` measured by the same characteriser and
bench, shown only from data the current characteriser made; the divider
and prescaler sheets have no comparison with a shipped cell yet, rows
`datasheet:<cell>:comparison` of the unmet list, and a kit
characterisation made by another characteriser version judges no
target). The flops are characterised
by `mcs.characterise` with ngspice on the extracted netlists: many copies per
ngspice run, every batch of every cell and corner in one pool, each batch
cached in build/char by a hash of netlist and settings, results in
`lib/char/<cell>_<corner>.json` under the same hash (a stale one is re-run).
The hash covers the netlist and the settings, not the measuring code: a
change of that code shows in CI instead, through `tests/test_worst.py`
(every worst, least or greatest value written to the Liberty, the slowest
edge of each kind, the slowest data phase, the largest pin capacitance,
the greatest leakage over histories, the capture boundary, on unequal
inputs in both orders; a copy of `mcs/arcs.py` taking the fastest edge, a
deliberate test bug, is rejected) and through re-runs of the committed
data: one table point of every bench cell at typ
(`test_bench_cell_point_reproduces_committed_data`) and `mcs_dfftspc_1`'s
fastest-slew delay batch (`tests/test_views.py`) must reproduce it to the
written digits.
The CLK tables stop at a 1.263 ns CLK slew (max_transition on CLK): with a
slower clock ramp both TSPC stages conduct at once, and at mos_ff -40 C
CLK->Q turns negative ([reports/clock_slew_limit.md](reports/clock_slew_limit.md)). Leakage is per held state, and a state is its inputs and the outputs
they hold (`when : "!CLK&D&RESET_B&Q"`, as the kit's Liberty names its
flops' states; a divide-by-2 with CLK high draws 15x more with one Q than
with the other): each input state is driven in by three or four cycles of
a 2 ns clock, the data at their level throughout or at the other one until
a period after the clock is parked, and the transient runs on; the value
is the mean power from VDD and from the inputs held high over the
microsecond before 10 us after the data settle (spec.toml
`[characterisation]`). A dynamic cell at mos_ss 1.08 V 125 C, where its
lowest clock was measured, is read by half that clock's period instead
when that is sooner: in use its nodes are refreshed by then. Every output
must still hold its level when read (three times later, the flop's Q with
CLK high at that condition has leaked away: `tests/test_leakage.py`).
Near the end of a hold some dynamic nodes have drifted into the next
gate's crowbar current, and the Liberty says so: `mcs_div2tspc_1` with CLK
and Q high draws 1.5 uW at slow (10 us), 0.65 nW at typ. The method
before froze every net 20 ns after the last edge and took an operating
point: a node still settling at 0.88 V drew the next gate's crowbar
current, 22 to 42x what the state draws (case c-leakage). A bare
operating point cannot give it either: for a latch it often lands at the
metastable mid-rail point, and a TSPC cell's dynamic nodes have no DC
value but their leaked-out one (both drew microwatts
before). The divide-by-2, the 2/3 and 4/5 prescalers
and the clock buffers and the twelve TSPC stages are measured by `mcs.arcs`
on each cell's own 10-bit sign-off bench (one bench generator for every
cell): delay and transition tables per output on the kit's 7x7 indices
(the slowest transition of each kind in the sequence; the sequence must
pass at every table point). A C2MOS latch stage
(PC2, NC2), whose Y follows f while transparent, is timed on a sequence
stepping between every two input vectors on which f differs, both ways
(`golden.switching_ways`: its own sequence, then 7 cycles for a two-input gate), where its
sign-off sequence misses one: `mcs_pc2_nand2_1`'s Y rose 12 % later after
B alone fell than after A at slow (0.174 ns, 1 fF), a step its sequence
lacks, and its table had the faster value (found by `tests/test_libcheck.py`).
A precharged stage (PC, NC) resets Y every cycle; its sequence holds every
input vector. The
flops' delay runs move D a quarter and three quarters of a period
after the clock edge, two rise-fall pairs each (the second must repeat the
first within 1 %), and each table is the slowest: at slow clock edges
where D moved sets Q's delay (`mcs_dfftspc_1` at fast, 1.263 ns, 1 fF:
Q rises 34 ps after CLK with D moved in the high phase, 76 in the low;
the tables had only the low phase's, and Q's rise transition there, 61
ps, is 69 ps with D moved in the high phase). So a table is a maximum
delay: a hold check on it is optimistic by as much. Every characterisation run that times an
output edge, flops and bench cells alike, steps at most 2.5 ps whatever its
clock period, and the capture searches at most 20 ps (spec.toml
`[characterisation]`): a step tied to the period (240 to 400 ps at the
24 to 40 ns of the bench cells' tables) once stepped over the edges it
timed, and their delays were off by up to 2.5x and transitions by 6.7x.
`mcs.crosscheck` re-measures a point on a plain deck of its own (the
extracted netlist, a square wave of the table's slew, a load capacitor,
ngspice's `.meas`), its step halved from 4 ps until halving it moves no
value by 0.5 %; `tests/test_crosscheck.py` holds the points of case
c-libstep (`tests/fixtures/`) to it, all four delay and transition entries
within 10 % or 2 ps, both characterisers' own step halved moves no entry
by 1 %, and no delay or transition row of any table falls as the load
grows. `tests/test_libcheck.py` checks the library as a whole and
damaged copies of it (the damaged lib/char data written out by the
project's own Liberty writer, case c-libdamage and the brief's kinds): every
timed cell at the point where its rise and fall differ most, at a corner
turning from cell to cell (so an exchange of rise and fall shows); every
delay slower at slow than at typ than at fast at every point, and every
transition from the second load up (a corner's tables in another's place,
or one scaled by 2, breaks it); where rise and fall differ at every corner,
the same one the slower at each (an exchange at one corner breaks it); and
each flop's setup and hold at the first table point against a re-simulation
of the same criterion (capture with CLK->Q at most 10 % above relaxed),
within 10 ps + 10 %. What these checks find on the committed library is
reports/libcheck.json (`python -m mcs.crosscheck library --write`), a cell
with a finding a row of the unmet list (`libcheck:<cell>`), and the test
holds the file to the checks both ways. Which Liberty entry types no independent check covers
yet is in the unmet list (damage rows `liberty_pulse_width_halved`,
`liberty_reset_halved`, `liberty_power_halved`, `liberty_cap_halved`, and
the dividers' setup and hold). Their CLK index stops at 0.6408 ns (5x7 tables,
max_transition of their CLK pins): at mos_ff 1.32 V -40 C the 4/5 cell
fails its sequence from a 0.8482 ns clock ramp and the 2/3 cell at
1.263 ns. A cell that fails earlier at some corner has its own limit in
spec.toml (`limits.clk_max_slew`, tables overriding the template's index,
max_transition the limit): at mos_ff 1.32 V -40 C six stages stop at
0.3294 ns, since with a 0.6408 ns ramp their Y crosses 50 % before CLK
does (a negative delay, which the characteriser refuses rather than
timing the crossing from the edge before), and so does the 4/5 cell,
whose FOUT is still mid-rail at its first sample with that ramp and
0.108 pF or more; `tests/test_views.py` checks that at each declared
limit's next delay-index slew the cell fails at some load. (The 4/5 and 2/3 cells
once declared limits from 0.174 ns; those failures came from the 240 ps
step and are gone at 2.5 ps.) Setup and hold per data input are the smallest separation from
the clock edge at which the sequence still passes, and the minimum clock
pulse width, high and low, the narrowest pulse at which it still passes
(bisection to 9 ps and 4 ps, at CLK slews 0.0186 and 0.4334 ns); then pin
caps, energy per cycle and leakage. The divide-by-2 and the prescalers
are sequential: an `ff` group per register of model.v, named as its reg,
and each output a function of them, written from their rows of spec.toml
(`ff`, `outputs`; an asynchronous `clear` or `preset` where a cell has one),
so OpenSTA (report_power's Sequential group), OpenROAD (`report_cell_usage`)
and Yosys (`stat -liberty`) count them as registers, and
`tests/test_sequential.py` checks every state and input against model.v.
The stages are `dont_use`/`dont_touch` and timing-only: their CLK
arcs are combinational (Y moves on both edges: precharge and evaluate),
their data inputs untimed. The Verilog's specify numbers are the typ Liberty's
at a 0.0186 ns input slew and a 5 fF output load (spec.toml `[views]`,
`mcs.specify`), in ps: path delays to the nearest, setup, hold,
recovery, removal and pulse widths rounded up, a negative setup or hold
written as 0 (Verilog's checks take none); a stage's data inputs have no
path, as its Liberty has none. `tests/test_specify.py` reads each number
back against the Liberty and runs the flops' models in Icarus, which keeps
the path delays but ignores timing checks (Icarus 13 warns "Timing checks
are not supported"). The LEF obstructs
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
(`flow/ripple8`: ours with our fast flop in its first two stages and the
kit's static flop in the slow ones) and a programmable divider by 64..127 (`flow/pdiv`:
the kit run is the synchronous RTL, ours a chain of six `mcs_div23_1`), kit
alone against kit plus ours, at typ, slow and fast. The every-cell block
(`flow/everycell`, RTL generated from our LEF, our taps and fillers) places
and routes every cell of ours once and runs in the test suite
(`tests/test_flow.py`, about 2 minutes here). Every run's constraints come
from spec.toml (`mcs.sdc`; derates: none, stated there), every ORFS run has
the spec's fixed `OR_SEED`, and the final STA of each corner reads that
corner's Liberty files and the SPEF of the RC corner the spec pairs with it:
the platform ships one set of OpenRCX rules (rcx_patterns.rules, one
density model), so typ, slow and fast all pair with it. The report's numbers
are also in [reports/blocks.json](reports/blocks.json).

## Lowest clock of dynamic cells: the flow check

A dynamic (TSPC) cell clocked slower than its lowest working clock loses
its state as its nodes leak, and STA checks nothing of it. Our Liberty
files state that clock for every dynamic cell as the cell attributes
`mcs_lowest_clock_mhz_mos_ss_1p08v_125c` and
`mcs_lowest_clock_mhz_mos_ff_1p32v_125c` (MHz, measured at 125 C, `make
low-clock`). [flow/lowest_clock.tcl](flow/lowest_clock.tcl) checks them in
OpenSTA or OpenROAD: for every instance of such a cell it takes the clocks
STA brings to its CLK pin (a generated clock with the period STA derives
from its master and `-divide_by` or `-edges`) and reports the instance if
its slowest clock is below the cell's lowest clock, or if no clock reaches
it (it cannot be checked). Source it after the Liberty files, the netlist
or database and the SDC, and give it our Liberty of the same corner and the
condition: `mos_ss_1p08v_125c` at slow, `mos_ff_1p32v_125c` at typ and fast
(spec.toml `[low_clock] corner_process`: a typical die may run hot too,
and the fast die's figure bounds it). In an ORFS flow, for example, as the
hook ORFS runs after its final report (`export POST_FINAL_REPORT_TCL =
.../lowest_clock_hook.tcl` in config.mk):

```tcl
# lowest_clock_hook.tcl: the design, its Liberty and SDC are loaded here
source /path/to/multicorner-sizer/flow/lowest_clock.tcl
if {[mcs_check_lowest_clock -liberty $::env(ADDITIONAL_TYP_LIBS) -condition mos_ff_1p32v_125c \
        -longest {f0 1.5 f1 1.75}] > 0} {
    error "dynamic cells clocked below their lowest clock"
}
```

It prints a line per checked instance (its slowest clock, that clock's
longest period and frequency, the cell's lowest clock), a `VIOLATION` line
per failing instance and `MCS_LOWEST_CLOCK violations N checked M`, and
returns N. A condition no cell states, or a `-longest` clock the SDC does
not define, is an error, not a pass.

The SDC it needs: a clock reaching every dynamic cell's CLK. A cell clocked
by another cell's output (a ripple counter's next stage, a divider chain's
next cell) needs a generated clock on that output; without one STA (and
ORFS) leaves everything it clocks untimed, warns of unclocked pins, and
this check reports the cell unclocked. Give the master, its pin as the
source, and `-divide_by` or the `-edges` of the master at which the output
rises, falls and rises again (`mcs.flow` adds them in its final STA only:
in the flow's SDC, CTS buffered every ripple stage, see `mcs/sdc.py`):

```tcl
create_clock -name clk -period 2 [get_ports clk]
# a ripple counter: stage 0's Q rises at clk edges 1, 5, 9 ... and falls at 3, 7 ...
create_generated_clock -name q0 -master_clock clk -source [get_ports clk] -edges {1 3 5} [get_pins st0/Q]
# a 2/3 chain: cell i's FOUT clocks cell i+1; declared at its shortest period (divide-by-2)
create_generated_clock -name f0 -master_clock clk -source [get_ports clk] -divide_by 2 [get_pins d0/FOUT]
create_generated_clock -name f1 -master_clock f0 -source [get_pins d0/FOUT] -divide_by 2 [get_pins d1/FOUT]
```

A clock whose period varies is declared at its shortest period, which
timing needs; the check needs its longest, so give it the factor by which
that exceeds the declared one: `-longest {clock factor ...}`. In a chain of
2/3 cells, cell i's FOUT spans 2^(i+1) to 2^(i+2)-1 input periods: factors
1.5, 1.75, 1.875 ... (spec.toml `[blocks.pdiv.div23]`, recomputed from the
cell's model by `tests/test_lowest_clock.py`).

`python -m mcs.flow` runs the check in the final STA of every block at
every corner it runs, with our Liberty of that corner and the spec's
factors (a kit-only block has no dynamic instance: 0 checked), and fails the
block on any violation (its failed.json keeps the check's results).
[reports/blocks.md](reports/blocks.md) states per corner the instances
checked, the violations and the block's lowest input clock: the highest,
over its dynamic instances, of the cell's lowest clock times the
instance's longest clock period in input periods. With our dynamic flop in
all eight stages ripple8 failed it at typ and fast (its last stages ran at
1/64 and 1/128 of the 500 MHz clock, below `mcs_dfrtspc_1`'s lowest clock
at mos_ff 1.32 V 125 C); it now takes our fast flop in the first two stages
only and the kit's static flop in the others (`flow/ripple8/ripple8_hold.v`;
our holding flops are drawn but not yet in the library: docs/pending), and
passes at every corner. `python -m mcs.slowstage` then simulates the
slowest dynamic stages of each block of ours at transistor level (extracted
cells, mos_ff 1.32 V 125 C) at the lowest input clock the check states,
and one grid step below (reports/slow_stages.json, quoted in
reports/blocks.md).

## What sign-off means here

- DRC: the kit's `run_drc.py --no_density`, main and maximal decks, zero
  errors, alone and in a two-row mirrored abutment array beside taps, every
  fill and the kit's `sg13g2_inv_1` and `sg13g2_dfrbpq_1` (copied from the
  kit's GDS at run time).
- LVS: the kit's KLayout deck against the CDL written from the Hdl21 netlist
  (not from the layout); `run_lvs.py` exits 0 on mismatch, so the lvsdb and
  its log are read. The deck extracts nothing from a cell without devices,
  so tap and fill are compared net by net (VDD and VSS, labelled, not shorted).
  The deck matches a cell's pins by name, so a .SUBCKT line with two ports
  exchanged matched (a SPICE netlist instantiating the cell by position
  would connect CLK to D): `mcs.lvs.cell_lvs` also places the cell in a
  wrapper whose schematic instantiates it by position in its Verilog
  model's port order (cells/<cell>/model.v, written by hand, not from the
  CDL), and the deck fails that wrapper when the orders differ; tap and
  fill compare their port order directly. The deck compares MOS W and L
  exactly: `tests/test_lvsdamage.py` widens and narrows one device of every
  logic cell by one 5 nm grid step and exchanges two signal ports of each,
  and every one fails (case c-lvsdamage, tests/fixtures/).
- Post-layout: Magic extraction with coupling capacitance (its cards sorted
  and each capacitor's two nodes ordered: Magic's own order followed the
  length of the folder's path, and a clean clone once simulated a different
  matrix and converged differently at a marginal point), then the sign-off
  bench: the 10-bit sequence `0110010110` (every transition 0->0, 0->1,
  1->1, 1->0 at least twice) with the data edges at every phase of the clock
  (just after the capturing edge, mid-high, at the falling edge, mid-low,
  just before the next capturing edge; a stage within its launch half), each
  placement its own instance, and a flop also as a divide-by-2 through the
  kit's sg13g2_inv_1 ([docs/bench.md](docs/bench.md)), at mos_tt 25 C and
  mos_ss 125 C with VDD nominal and +-10 %, at 1 GHz and 10 MHz, every output
  compared each cycle with the Verilog model run in Icarus; clock and data
  edges 30 ps 20-80 %. Non-convergence is a failure. A bench that changed
  the data only while CLK was low stated lowest clocks 4 to 10 times too low:
  a flop's first-stage node floats once D falls after the rising edge. Cells without reset (the dividers)
  get one pre-roll clock cycle first, and every state of their model after
  its edge is a start state: a DC operating point with floating dynamic
  nodes need not be any state at all ([docs/bench.md](docs/bench.md)).
- Not a kit cell: `python -m mcs.xor` XORs Activ, GatPoly and Metal1 of every
  cell of ours against every kit cell of the same size in every orientation
  that keeps the boundary; no XOR may be empty (a copy with a kit cell's
  three layers is caught in the suite).
- Tap and fills: `python -m mcs.dc` (see mcs/dc.py for the bound and its
  reason): the current between VDD and VSS on the extracted netlist at
  mos_ff 1.32 V 125 C, and the n-well reaching VDD and the substrate tie
  VSS through their contacts (a removed tie contact and a drawn short fail).
- No tool run's result depends on wall time: limits are counts (bisection
  rounds, ngspice's own step limits); each tool has a hang guard hundreds of
  times its normal run (mcs/errors.py), whose expiry fails the command and is
  never cached or read as "fails". A simulation that fails is never cached.
  At most one ngspice, Magic or KLayout run per core is in flight across
  every process of a checkout (mcs/slots.py), however many pytest workers.
