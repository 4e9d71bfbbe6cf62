"""Lowest working clock of a dynamic cell: the cell's sign-off bench of
mcs.simulate at ever longer periods, bisected on a log scale.  Writes
reports/low_clock.md for the flops without and with keepers, and the off
current of the kit's LV devices against gate length, which decides where a
gate length is a sizing variable (mcs.sweep).

    python -m mcs.holdtime [CELL ...]

Two numerical guards for millisecond periods, where the bench's maximum step
is period / 200 (both seen to flip a keeper flop at 10 ms, ff 125 C, a failure
of the solver, not the cell):
- edges are 50 ps or period * 2e-6, whichever is longer: ngspice merges
  breakpoints closer than 5e-5 of the maximum step, so a 50 ps edge became a
  step discontinuity;
- the netlist is wrapped with `.options method=gear`: trapezoidal integration
  stepped across a clock edge in one go and landed in the other stable state.
"""
import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, simulate, spec
from .netlist import cell_dir

ROOT = simulate.ROOT
CONDITIONS = [simulate.condition(r) for r in spec.LOW_CLOCK["conditions"]]
# the fast hot condition, where an off device leaks most (the off-current table)
LEAKIEST = max(CONDITIONS, key=lambda c: (c.corner == "mos_ff", c.temp, c.vdd))
FLOPS = ["mcs_dfftspc_1", "mcs_dfftspck_1"]   # without and with keepers, those present in cells/
LO, HI, STEPS = 1e-9, 1e-2, 10     # periods (s); 10 halvings of 7 decades: 2 % resolution
OFF_LENGTHS = (0.13, 0.16, 0.2, 0.26, 0.4)   # um
OFF_WIDTH = 0.3                               # um


def cell_netlist(cell):
    """(netlist, kind): the extracted netlist if the cell has been signed off,
    else the schematic written from cells/<cell>/netlist.py (no parasitics)."""
    pex = ROOT / "build" / cell / "verify" / "pex" / f"{cell}_pex.spice"
    if pex.exists():
        return pex, "extracted"
    path = ROOT / "build" / cell / "holdtime" / f"{cell}_schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.spice(netlist.load(cell)))
    return path, "schematic"


def passes(cell, cond, period, net, work=None):
    """True if the cell's bench at `period` matches the model (a simulation
    that fails counts as not passing)."""
    bench = simulate.cell_bench(cell)
    goldens = simulate.expected(cell_dir(cell) / "model.v", cell, bench)
    base = Path(work or ROOT / "build" / cell / "holdtime" / cond.name)
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{period:.3e}-", dir=base))   # its own folder: callers run in parallel
    gear = work / "gear.spice"
    net = Path(net).resolve()
    gear.write_text(f".options method=gear\n.include {net}\n")
    try:
        r = simulate.run_bench(gear, cell, simulate.subckt_ports(net, cell), cond, bench, period, work,
                               edge_ps=max(50.0, period * 2e-6 * 1e12))
    except simulate.SimulationError:
        return False
    return simulate.check_bench(r, goldens).ok


def lowest_clock(cell, cond, net, lo=LO, hi=HI, steps=STEPS, work=None):
    """(f_min in Hz, bracket (lo, hi) of periods): the longest passing period
    found by bisection on log(period); f_min None if `hi` itself passes.
    Assumes one pass/fail boundary, which holds for leakage-limited nodes.
    Runs go to work/<condition>/<period> (default: passes' own folders)."""
    def ok(period):
        return passes(cell, cond, period, net, work and Path(work) / cond.name / f"{period:.3e}")
    if ok(hi):
        return None, (hi, hi)
    if not ok(lo):
        raise simulate.SimulationError(f"{cell} fails at {cond.name} even at period {lo:g} s")
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return 1 / lo, (lo, hi)


def long_gate_netlist(cell):
    """The signed-off cell redrawn with every gate length its netlist names
    at the sweep's L_MAX (the other sizes as recorded), extracted; None if it
    names none.  What a length buys a dynamic node, beside the record."""
    from . import build, extract, sweep
    net = netlist.load(cell)
    if not net.lengths:
        return None
    out = ROOT / "build" / cell / "holdtime" / "long"
    build.build(cell, {k: sweep.L_MAX for k in net.lengths}, out / "gds")
    return extract.extract(out / "gds" / f"{cell}.gds", cell, out / "pex")


def off_current(typ, l, cond, work):
    """Drain current (A, magnitude) of an off sg13_lv_{typ}mos, OFF_WIDTH
    wide and `l` long, at `cond`: gate, source and bulk at 0 V (n) or VDD (p),
    the drain at the other rail."""
    work = Path(work) / f"{typ}_{l:g}"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "off.cir"
    rail = "0" if typ == "n" else "vdd"
    deck.write_text(f"""* off current, {netlist.MODEL[typ]} L {l} um, {cond.name}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
Vdd vdd 0 {cond.vdd}
Vd d {"vdd" if typ == "n" else "0"} 0
X1 d {rail} {rail} {rail} {netlist.MODEL[typ]} w={OFF_WIDTH}u l={l}u
.control
op
wrdata out.txt i(Vd)
.endc
.end
""")
    return abs(float(simulate.run_op(deck)[0]))


def off_table(work):
    """{(typ, l): A} at the fast hot corner, where dynamic nodes leak fastest."""
    cond = LEAKIEST
    return {(t, l): off_current(t, l, cond, work) for t in "np" for l in OFF_LENGTHS}


def _hz(f):
    for unit, k in (("MHz", 1e6), ("kHz", 1e3), ("Hz", 1)):
        if f >= k:
            return f"{f / k:.3g} {unit}"
    return f"{f:.3g} Hz"


def report(cells):
    from .sweep import L_MAX
    nets = {c: cell_netlist(c) for c in cells}
    jobs = [(c, k, nets[c][0], nets[c][1], None) for c in cells for k in CONDITIONS]
    for c in cells:
        long = long_gate_netlist(c)
        if long:
            what = f"extracted, {' = '.join(sorted(netlist.load(c).lengths))} = {L_MAX:g} um (not the record)"
            jobs += [(c, k, long, what, long.parent.parent / "runs") for k in CONDITIONS]
    with ThreadPoolExecutor(len(jobs)) as pool:
        res = list(pool.map(lambda j: lowest_clock(j[0], j[1], j[2], work=j[4]), jobs))
    off = off_table(ROOT / "build" / "holdtime" / "off")
    lines = ["# Lowest working clock at 125 C", "",
             "Made by `python -m mcs.holdtime`. The extracted netlist (Magic, with coupling",
             "capacitance) where the cell is signed off, else the schematic (column",
             "`netlist`); the cell's sign-off bench (10-bit sequence, 5 fF load) at ever",
             f"longer periods, bisected {STEPS} times on a log scale between {LO:g} s and",
             f"{HI:g} s; the lowest clock is 1 / the longest period that passed. Runs",
             "integrate with Gear's method (see mcs/holdtime.py). Rows marked \"not the",
             "record\": the cell redrawn with every gate length its netlist names at the",
             "sizing loop's longest (the other sizes as recorded) and extracted, to show what a",
             "length buys a dynamic node; the loop keeps it only where it lowers the",
             "worst-case energy (reports/sizing_<cell>.md).", "",
             "| cell | netlist | condition | lowest clock | period bracket |", "|---|---|---|---|---|"]
    for (cell, cond, _, what, _), (f, (lo, hi)) in zip(jobs, res):
        if f is None:
            lines.append(f"| {cell} | {what} | {cond.name} | {_hz(1 / HI)} or lower | passes at {HI:g} s |")
        else:
            lines.append(f"| {cell} | {what} | {cond.name} | {_hz(f)} | {lo:.3g} s passes, {hi:.3g} s fails |")
    lines += ["", f"## Off current against gate length, {LEAKIEST.name}", "",
              f"One device {OFF_WIDTH} um wide, gate and source at its off rail, drain at the other (same",
              "command). The pmos leaks less with a longer gate; the nmos leaks more (a reverse",
              "short-channel effect in the kit's model), so gate lengths are sizing variables",
              "only on p devices whose off current discharges a dynamic node (mcs.sweep, L_MAX).", "",
              "| L (um) | " + " | ".join(f"{l:g}" for l in OFF_LENGTHS) + " |",
              "|---|" + "---|" * len(OFF_LENGTHS)]
    for t in "np":
        lines.append(f"| {netlist.MODEL[t]} off current (nA) | " +
                     " | ".join(f"{off[t, l] * 1e9:.3g}" for l in OFF_LENGTHS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=[c for c in FLOPS if cell_dir(c).exists()])
    a = ap.parse_args(argv)
    text = report(a.cells)
    out = ROOT / "reports" / "low_clock.md"
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
