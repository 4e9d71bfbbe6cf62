"""Lowest working clock of a dynamic cell: the cell's sign-off bench of
mcs.simulate (data at every phase of the clock, a flop also as a
divide-by-2) at ever longer periods, bisected on the spec's log grid.  Writes
reports/low_clock.md for the flops without and with keepers, and the off
current of the kit's LV devices against gate length, which decides where a
gate length is a sizing variable (mcs.sweep).

    python -m mcs.holdtime [CELL ...]

The netlist is wrapped with `.options method=gear`: at millisecond periods
trapezoidal integration stepped across a clock edge in one go and landed in
the other stable state (seen to flip a keeper flop at 10 ms, ff 125 C, a
failure of the solver, not the cell).  The edges are the bench's at every
period: stretching them, as this module once did, put a data edge the hold
guard after the clock's 50 % point but inside its microsecond ramp, a hold
violation of the bench, not of the cell (what had looked like ngspice
merging the edges was the deck's 7-digit times: simulate.deck_time).
"""
import argparse
import hashlib
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, simulate, spec
from .build import write_atomic
from .extract import cell_pex, layout_digest
from .netlist import cell_dir

ROOT = simulate.ROOT
CONDITIONS = [simulate.condition(r) for r in spec.LOW_CLOCK["conditions"]]
# the fast hot condition, where an off device leaks most (the off-current table)
LEAKIEST = max(CONDITIONS, key=lambda c: (c.corner == "mos_ff", c.temp, c.vdd))
LONG_DEMO = "mcs_dfftspc_1"   # redrawn with long p gates beside its record (report)
# the grid of periods (s): GRID_N points a decade from LO up to the hold period
LO, HI, GRID_N = spec.LOW_CLOCK["grid_lo_s"], spec.LOW_CLOCK["hold_period_s"], spec.LOW_CLOCK["grid_per_decade"]


def grid(lo=LO, hi=HI, n=GRID_N):
    """The periods of the lowest-clock grid, shortest first (3 digits)."""
    k = int(round(n * math.log10(hi / lo)))
    return [float(f"{lo * 10 ** (i / n):.3g}") for i in range(k + 1)]


OFF_LENGTHS = (0.13, 0.16, 0.2, 0.26, 0.4)   # um
OFF_WIDTH = 0.3                               # um


def passes(cell, cond, period, net, work=None):
    """True if the cell's sign-off bench at `period` matches the model in
    every variant (a simulation that fails counts as not passing)."""
    return run(cell, cond, period, net, work)[0]


def run(cell, cond, period, net, work=None):
    """(passes, the labels of the variants that fail) of the sign-off bench."""
    bench = simulate.cell_bench(cell)
    goldens = simulate.signoff_goldens(cell_dir(cell) / "model.v", cell, bench)
    base = Path(work or ROOT / "build" / cell / "holdtime" / cond.name)
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{period:.3e}-", dir=base))   # its own folder: callers run in parallel
    gear = work / "gear.spice"
    net = Path(net).resolve()
    gear.write_text(f".options method=gear\n.include {net}\n")
    try:
        r = simulate.run_signoff(gear, cell, simulate.subckt_ports(net, cell), cond, bench, period, work)
    except simulate.SimulationError as e:
        # the deck named without its run folder (a temporary name): reports stay the same run to run
        msg = re.sub(r"\S*/bench[.]cir", "bench.cir", str(e))
        return False, [f"simulation failed: {msg[-200:]}"]
    chk = simulate.check_signoff(r, goldens)
    return chk.ok, sorted({m[0] for m in chk.mismatches})


def lowest_clock(cell, cond, net, periods=None, work=None):
    """(f_min in Hz, (longest passing period, shortest failing period or
    None), the variants failing there): bisection over the grid `periods`
    (default grid()), assuming one pass/fail boundary, which holds for
    leakage-limited nodes; f_min None if the longest period passes.  Runs go
    to work/<condition>/<period> (default: run's own folders)."""
    periods = periods or grid()

    def at(i):
        return run(cell, cond, periods[i], net, work and Path(work) / cond.name / f"{periods[i]:.3e}")
    if at(len(periods) - 1)[0]:
        return None, (periods[-1], None), []
    if not at(0)[0]:
        raise simulate.SimulationError(f"{cell} fails at {cond.name} even at period {periods[0]:g} s")
    lo, hi, why = 0, len(periods) - 1, []
    while hi - lo > 1:
        mid = (lo + hi) // 2
        ok, bad = at(mid)
        if ok:
            lo = mid
        else:
            hi, why = mid, bad
    if not why:
        why = at(hi)[1]
    return 1 / periods[lo], (periods[lo], periods[hi]), why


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


METHOD = ("mcs.holdtime.lowest_clock: the sign-off bench (data at every phase of the clock, a flop also "
          "as a divide-by-2; 5 fF) on the extracted netlist, bisected on a grid of {n} periods a decade "
          "from {lo:g} s to {hi:g} s")
VERSION = "fmin-v6"


def fingerprint(cell):
    """Changes with the layout, the bench, the grid and the method."""
    gds = ROOT / "build" / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds}: run `python -m mcs.build {cell}`")
    parts = [layout_digest(gds, cell), VERSION, repr(simulate.cell_bench(cell)), grid(),
             [c.name for c in CONDITIONS], simulate.RAMP_PS, spec.SIGNOFF["hold_guard_ps"],
             spec.SIGNOFF["setup_guard_ps"], spec.SIGNOFF["load_ff"]]
    return hashlib.sha256(repr(parts).encode()).hexdigest()[:16]


def data(cell, force=False, jobs=None):
    """The cell's lowest clock at each condition, cached in
    lib/char/<cell>_fmin.json by fingerprint: {mhz: {condition: MHz or None
    (holds at the longest period)}, bracket: {condition: [passing period,
    failing period]}, fails: {condition: variants failing there}}."""
    path = ROOT / "lib" / "char" / f"{cell}_fmin.json"
    fp = fingerprint(cell)
    if path.exists() and not force:
        d = json.loads(path.read_text())
        if d["fingerprint"] == fp:
            return d
    net = cell_pex(cell, ROOT)
    with ThreadPoolExecutor(jobs or len(CONDITIONS)) as pool:
        res = list(pool.map(lambda c: lowest_clock(cell, c, net), CONDITIONS))
    d = {"fingerprint": fp, "method": METHOD.format(n=GRID_N, lo=LO, hi=HI),
         "mhz": {c.name: (None if f is None else float(f"{f / 1e6:.4g}")) for c, (f, _, _) in zip(CONDITIONS, res)},
         "bracket": {c.name: list(b) for c, (_, b, _) in zip(CONDITIONS, res)},
         "fails": {c.name: why for c, (_, _, why) in zip(CONDITIONS, res)}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(d, indent=1) + "\n")
    return d


def dynamic_cells():
    return [c for c, i in spec.CELLS.items() if i.get("dynamic")]


def report(cells=None, jobs=None):
    """(reports/low_clock.md text, reports/low_clock.json dict) for every
    dynamic cell of the spec, from data() (measured where stale), the
    long-gate rows of LONG_DEMO and the off-current table."""
    from .sweep import L_MAX
    cells = cells or dynamic_cells()
    with ThreadPoolExecutor(jobs or 4) as pool:
        got = dict(zip(cells, pool.map(lambda c: data(c, jobs=len(CONDITIONS)), cells)))
    long_rows = []
    long = long_gate_netlist(LONG_DEMO) if LONG_DEMO in cells else None
    if long:
        with ThreadPoolExecutor(len(CONDITIONS)) as pool:
            long_rows = list(pool.map(lambda k: lowest_clock(LONG_DEMO, k, long, work=long.parent.parent / "runs"),
                                      CONDITIONS))
    off = off_table(ROOT / "build" / "holdtime" / "off")
    hold = [c for c in cells if spec.CELLS[c].get("hold")]
    lines = ["# Lowest working clock at 125 C", "",
             "Made by `python -m mcs.holdtime` (`make low-clock`), kept in lib/char/<cell>_fmin.json, which the",
             "Liberty files and datasheets read. Every dynamic cell's extracted netlist (Magic, with coupling",
             "capacitance) on the sign-off bench (docs/bench.md): the 10-bit sequence with the data edges at",
             "every phase of the clock (a flop also as a divide-by-2 through the kit's sg13g2_inv_1), each",
             "placement its own instance and the worst deciding; 5 fF on each output; clock and data edges",
             f"{spec.SIGNOFF['slew_20_80_ps']:g} ps 20-80 % at every period (see mcs/holdtime.py). The period is bisected on a grid of {GRID_N} points a decade from {LO:g} s to",
             f"{HI:g} s (12 % steps); the lowest clock is 1 / the longest period that passed, and the",
             "variants failing at the next grid point are named.", "",
             "| cell | condition | lowest clock | passes at | fails at | failing there |", "|---|---|---|---|---|---|"]
    for cell in cells:
        d = got[cell]
        for c in CONDITIONS:
            mhz, (lo, hi), why = d["mhz"][c.name], d["bracket"][c.name], d["fails"][c.name]
            if mhz is None:
                lines.append(f"| {cell} | {c.name} | {_hz(1 / HI)} or lower | {HI:g} s | - | - |")
            else:
                lines.append(f"| {cell} | {c.name} | {_hz(mhz * 1e6)} | {lo:.3g} s | {hi:.3g} s | "
                             f"{', '.join(why)} |")
    if long_rows:
        lines += ["", f"## {LONG_DEMO} with longer p gates (not the record)", "",
                  f"The cell redrawn with every gate length its netlist names at the sizing loop's longest,",
                  f"{L_MAX:g} um (the other sizes as recorded), extracted, on the same bench: what a length buys",
                  "a dynamic node; the loop keeps a length only where it lowers the worst-case energy",
                  f"(reports/sizing_{LONG_DEMO}.md).", "",
                  "| condition | lowest clock | passes at | fails at | failing there |", "|---|---|---|---|---|"]
        for c, (f, (lo, hi), why) in zip(CONDITIONS, long_rows):
            lines.append(f"| {c.name} | {_hz(1 / HI) + ' or lower' if f is None else _hz(f)} | {lo:.3g} s | "
                         f"{'-' if hi is None else f'{hi:.3g} s'} | {', '.join(why) or '-'} |")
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
    every = set(cells) == set(dynamic_cells()) and all(
        set(got[c]["mhz"]) == {k.name for k in CONDITIONS} and got[c]["fingerprint"] == fingerprint(c) for c in cells)
    js = {"command": "python -m mcs.holdtime", "bench": METHOD.format(n=GRID_N, lo=LO, hi=HI),
          "all_phases_every_dynamic_cell": every,
          "holding_cells_hold_all_phases": bool(hold) and every and all(
              m is None for c in hold for m in got[c]["mhz"].values()),
          "cells": {c: {"mhz": got[c]["mhz"], "bracket": got[c]["bracket"], "fails": got[c]["fails"]} for c in cells}}
    return "\n".join(lines) + "\n", js


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    text, js = report(jobs=a.jobs)
    write_atomic(ROOT / "reports" / "low_clock.md", text)
    write_atomic(ROOT / "reports" / "low_clock.json", json.dumps(js, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
