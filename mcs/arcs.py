"""Liberty data for the cells that are not D flops (divide-by-2, the 2/3 and
4/5 prescalers, the clock buffers), measured on each cell's own sign-off
bench (mcs.simulate.run_bench, the 10-bit sequence of its netlist's BENCH)
on the extracted netlist, so one bench generator serves every cell.

- Delay and transition tables, per output and direction: the bench at each
  (input slew, load) of the kit's 7x7 indices (the clock index cut at
  CLK_GRID, below); the value is the slowest transition of
  that kind in the sequence (clock edge -> output for clocked cells, input
  change -> output for the buffer).  A C2MOS latch stage, whose output
  follows f while transparent, is timed on a sequence through every change
  of f (golden.switching_ways) where its own misses one.  The sequence must pass at every point:
  a point where it does not is an error, never a table entry.
- Setup and hold per data input, per clock slew: the smallest separation
  between the input's changes (every change of it in the sequence moved
  together) and the capturing clock edge at which the sequence still passes,
  by bisection.  One value serves rising and falling data.  (Not for the
  TSPC stages, whose data inputs pass through while they evaluate.)
- Minimum clock pulse width, high and low, per clock slew (clocked cells
  other than the stages): the narrowest pulse (50 % to 50 %, the rising
  edges kept in place) at which the sequence still passes, by bisection; a
  pulse no wider than its own ramp that still passes is reported as that
  bound.
- A corner where any point fails is not tabulated: its data says why
  ("failed"), and the Liberty of that corner leaves the cell out.
- Pin capacitance from the charge a rising input ramp draws; internal
  energy per clock cycle (supply energy less the loads' C V^2); leakage with
  every input low and with every input high, each state driven in and held
  (characterise.held_leakage).

    python -m mcs.arcs CELL [--corner typ]
"""
import argparse
import hashlib
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import simulate, spec
from .characterise import (CLK_CSLEWS, CLK_SLEWS, CORNERS, FULL, HISTORIES, LEAK_EDGE, LEAK_PERIOD, LEAK_STEP,
                           LEAK_WINDOW, LOADS, SEARCH_STEP, SLEWS, TIMING_STEP, cached, held_leakage, leak_read_ns)
from .extract import cell_pex, layout_digest
from .golden import switching_ways
from .netlist import cell_dir, load
from .simulate import SimulationError, check_bench, expected, run_bench

ROOT = simulate.ROOT
VERSION = 4           # 2: clock pulse width added; 3: held-state leakage; 4: sign-off bench check
BISECT = 9           # halvings of the constraint search window (<= 9 ps)
MPW_SPAN = 2.0       # ns: pulse-width search window above the ramp (4 ps steps)
# setup/hold at the fastest clock slew and at 0.4334 ns (within the clock
# index below): each point is an 11-run search, and CPU is the limit
CSLEW_IDX = (0, 1)
# the kit's 7x7 indices; each point is a full 10-bit sequence run
GRID = tuple(range(7))
# The clock index stops at 0.6408 ns: at mos_ff 1.32 V -40 C the sequence
# fails with slower clock ramps (mcs_div23_1 at 1.263 ns, mcs_div45_1 at
# 0.8482 ns): both TSPC stages conduct at once during a slow edge.
CLK_GRID = tuple(i for i, s in enumerate(CLK_SLEWS) if s <= spec.LIMITS["bench_clk_max_transition_ns"])
if CLK_SLEWS[CLK_GRID[-1]] != spec.LIMITS["bench_clk_max_transition_ns"]:
    raise spec.SpecError(f"{spec.PATH}: limits.bench_clk_max_transition_ns is no CLK index point {CLK_SLEWS}")
CSLEWS_USED = [CLK_CSLEWS[j] for j in CSLEW_IDX]
LOADS_USED = [LOADS[j] for j in GRID]


def period_ns(cond):
    """Bench clock period: the slowest ramp (2.1 ns) and 0.3 pF settle in
    each half at every corner; 40 ns (25 MHz) is well above the 125 C hold limit."""
    return 40.0 if cond.corner == "mos_ss" else 24.0


class Cell:
    """A cell, its extracted netlist, bench and golden samples."""

    def __init__(self, name, constraints=True):
        self.name = name
        self.constraints = constraints   # measure setup/hold of the data inputs
        self.pex = cell_pex(name, ROOT)
        self.gds = ROOT / "build" / name / f"{name}.gds"
        self.bench = simulate.cell_bench(name)
        self.ports = simulate.subckt_ports(self.pex, name)
        self.goldens = expected(cell_dir(name) / "model.v", name, self.bench)
        # the delay and energy bench: a latch stage's on every way its output switches
        self.ways = (switching_ways(cell_dir(name) / "model.v", name, self.bench)
                     if spec.CELLS[name].get("latch") else self.bench)
        self.ways_goldens = (self.goldens if self.ways is self.bench
                             else expected(cell_dir(name) / "model.v", name, self.ways))
        self.clk_max_slew = load(name).clk_max_slew

    def grid(self, corner):
        """Input-slew indices of the delay tables at `corner`: the clock index
        stops at the cell's own CLK slew limit there (spec: limits.clk_max_slew), if it has one."""
        if not self.bench.clock:
            return GRID
        lim = self.clk_max_slew.get(corner, CLK_SLEWS[-1])
        return tuple(i for i in CLK_GRID if CLK_SLEWS[i] <= lim)

    def slews(self, corner):
        return [(CLK_SLEWS if self.bench.clock else SLEWS)[i] for i in self.grid(corner)]

    def cslew_idx(self, corner):
        """Clock slews (CLK_CSLEWS indices) of the constraint tables at `corner`."""
        lim = self.clk_max_slew.get(corner, CLK_SLEWS[-1])
        return tuple(j for j in CSLEW_IDX if CLK_CSLEWS[j] <= lim)

    def kind_settings(self):
        """{task kind: the settings its points depend on} (characterise.kind_settings)."""
        full = CLK_SLEWS if self.bench.clock else SLEWS
        search = [CLK_CSLEWS, CSLEW_IDX, BISECT, SEARCH_STEP]
        return {"delay": [full, LOADS, GRID, CLK_GRID, TIMING_STEP] + ([repr(self.ways)] if self.ways is not self.bench else []),
                "setup": search, "hold": search, "mpw": search + [MPW_SPAN],
                "leakage": [LEAK_PERIOD, LEAK_EDGE, LEAK_STEP, LEAK_WINDOW, HISTORIES,
                            {k: leak_read_ns(self.name, c) for k, (c, _) in CORNERS.items()}],
                "phases": [spec.SIGNOFF]}

    def fingerprint(self, task=None):
        """Of the cell's whole characterisation (its tables' extent, the CLK
        slew limits, included), or with `task` of that point alone (its
        kind's settings: the cache key)."""
        h = hashlib.sha256(layout_digest(self.gds, self.name).encode())
        ks = self.kind_settings()
        kind = re.match(r"[a-z]+", task).group(0) if task else None
        h.update(json.dumps([repr(self.bench), VERSION, ks if task is None else [kind, ks[kind]]]
                            + ([self.clk_max_slew] if task is None and self.clk_max_slew else [])).encode())
        if not self.constraints:
            h.update(b"no constraints")
        return h.hexdigest()[:16]

    def run(self, cond, slew, load, work, bench=None, shift=None, period=None, high=None, step=SEARCH_STEP):
        """The bench at one point; `step` is the largest transient step (ns):
        TIMING_STEP where output edges are timed."""
        return run_bench(self.pex, self.name, self.ports, cond, bench or self.bench,
                         (period or period_ns(cond)) * 1e-9, work, load_ff=load * 1e3,
                         ramp_ps=slew * FULL * 1e3, shift=shift, high=high, max_step=step * 1e-9)


def slowest(arcs, where):
    """{port:cell_rise, port:rise_transition, ...} in ns: the slowest delay
    and the slowest transition of each direction of each output among its
    timed edges (arcs: {port: [(delay s, transition s, +1 | -1)]})."""
    out = {}
    for port, edges in arcs.items():
        for up, key in ((1, "rise"), (-1, "fall")):
            got = [(d, t) for d, t, u in edges if u == up]
            if not got or any(t is None for _, t in got):
                raise SimulationError(f"{where}: {port} has no complete {key} transition")
            out[f"{port}:cell_{key}"] = max(d for d, _ in got) * 1e9
            out[f"{port}:{key}_transition"] = max(t for _, t in got) * 1e9
    return out


def largest_caps(caps):
    """{pin: the largest of its capacitances} over table points' {pin: pF}."""
    return {p: max(c[p] for c in caps) for p in caps[0]}


def delay_point(cell, cond, slew, load, work):
    """The bench at one table point: slowest delay and transition per output
    and direction (ns), supply energy per cycle net of the loads (pJ), caps (pF)."""
    r = cell.run(cond, slew, load, work, bench=cell.ways, step=TIMING_STEP)
    chk = check_bench(r, cell.ways_goldens)
    if not chk.ok:
        raise SimulationError(f"{r.deck}: sequence fails at slew {slew} ns, load {load} pF: {chk.mismatches[:3]}")
    out = slowest(r.arcs, r.deck)
    n = cell.ways.cycles
    # the rises after the first sample lie in the energy window (cycles 1..n-1)
    e_load = sum(1 for a in r.arcs.values() for _, _, u in a if u > 0) * load * 1e-12 * cond.vdd ** 2
    out["internal_energy"] = (r.e_vdd - e_load / (n - 1)) * 1e12
    out["events"] = sum(len(a) for a in r.arcs.values()) / (n - 1)   # output transitions per cycle
    out["cap"] = {p: c * 1e12 for p, c in r.c_in.items()}
    return out


def judge_point(cell, cond, slew, load, out):
    """`out` of delay_point (fresh or cached), or SimulationError if an
    output crossed 50 % inside the clock ramp before an edge: there it
    crossed before that edge did (a negative delay: a slow clock ramp opens
    both networks at once), and was timed from the edge before.  Edges lie
    half a period apart or more; a real delay, however long (a stage's
    weak pull-up into 0.3 pF: over 6 ns), ends before the next ramp."""
    half, ramp = period_ns(cond) / 2, slew * FULL
    for k, d in out.items():
        if ":cell_" in k and d % half > half - ramp:
            raise SimulationError(f"{cell.name} {cond.name}: {k} {d:.3f} ns at slew {slew} ns, load {load} pF: "
                                  "the output crossed 50 % before its own clock edge (a negative delay)")
    return out


def timed_point(cell, cond, slew, load, work):
    """delay_point, judged."""
    return judge_point(cell, cond, slew, load, delay_point(cell, cond, slew, load, work))


def constraint(cell, cond, port, kind, slew, work):
    """Setup (input before the edge) or hold (after) of `port` in ns: the
    smallest separation at which the sequence passes, by bisection."""
    import dataclasses
    p = 10.0 + 2 * slew * FULL        # short period: a finer bisection for the same steps
    # setup: launched for the next rising edge, moved towards it; hold: launched
    # at the rising edge itself (the golden model's "rise"), moved after it
    bench = dataclasses.replace(cell.bench, launch="fall" if kind == "setup" else "rise")
    goldens = expected(cell_dir(cell.name) / "model.v", cell.name, bench)
    shift = (lambda tau: p / 2 - tau) if kind == "setup" else (lambda tau: tau)
    # the other inputs change where they are safe: at the falling edge (setup
    # bench), a quarter period after the rising edge (hold bench)
    others = {q: 0.0 if kind == "setup" else p / 4 * 1e-9 for q in cell.bench.inputs if q != port}

    def ok(tau, k):
        try:
            r = cell.run(cond, slew, LOADS[0], work / f"{k}", bench=bench,
                         shift={**others, port: shift(tau) * 1e-9}, period=p)
        except SimulationError:
            return False
        return check_bench(r, goldens).ok

    lo, hi = -1.0, 1.5 + slew * FULL
    if not ok(hi, "hi"):
        raise SimulationError(f"{work}: {cell.name} {port} {kind}: fails even {hi:.3f} ns from the edge")
    if ok(lo, "lo"):
        raise SimulationError(f"{work}: {cell.name} {port} {kind}: passes even at {lo:.3f} ns: no boundary")
    for k in range(BISECT):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid, k) else (mid, hi)
    return hi


def pulse_width(cell, cond, level, slew, work):
    """Minimum width (ns) of the clock's high or low pulse at which the
    sequence passes: bisection between the pulse's own ramp (a triangle) and
    MPW_SPAN ns, the rest of the bench period unchanged."""
    per = period_ns(cond)
    ramp = slew * FULL

    def ok(w, k):
        high = w if level == "high" else per - w
        try:
            r = cell.run(cond, slew, LOADS[0], work / f"{k}", high=high * 1e-9)
        except SimulationError:
            return False
        return check_bench(r, cell.goldens).ok

    lo, hi = ramp, MPW_SPAN + ramp
    if not ok(hi, "hi"):
        raise SimulationError(f"{work}: {cell.name} CLK {level} pulse: fails even at {hi:.3f} ns")
    if ok(lo, "lo"):
        return lo
    for k in range(BISECT):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid, k) else (mid, hi)
    return hi


def leakage(cell, cond, work):
    """{when: pW} of the held states with every input (and the clock) low,
    and every one high, each with each output state it reaches
    (characterise.held_leakage)."""
    ins = ([cell.bench.clock] if cell.bench.clock else []) + list(cell.bench.inputs)
    states = [{p: lvl for p in ins} for lvl in (0, 1)]

    def place(n, nets, vdd):
        nodes = {"VDD": vdd, "VSS": "0", **nets, **{p: (vdd if b else "0") for p, b in cell.bench.ties.items()},
                 **{p: f"n{n}_{p}" for p in cell.bench.outputs}}
        return (f"X{n} {' '.join(nodes.get(p, f'n{n}_{p}') for p in cell.ports)} {cell.name}",
                {p: f"n{n}_{p}" for p in cell.bench.outputs})
    return held_leakage(f"{cell.name} leakage", cell.pex, cond, states, cell.bench.clock, place, work,
                        leak_read_ns(cell.name, cond))


def tasks(cell, corner, work):
    cond = CORNERS[corner][0]
    work = Path(work) / corner
    out = {}
    for i, s in zip(cell.grid(corner), cell.slews(corner)):    # named by the 7x7 index
        for j, c in zip(GRID, LOADS_USED):
            out[f"delay{i}_{j}"] = lambda s=s, c=c, i=i, j=j: delay_point(cell, cond, s, c, work / f"delay{i}_{j}")
    if cell.bench.clock and cell.constraints:
        for port in cell.bench.inputs:
            for kind in ("setup", "hold"):
                for j in cell.cslew_idx(corner):
                    out[f"{kind}:{port}:{j}"] = lambda port=port, kind=kind, j=j: constraint(
                        cell, cond, port, kind, CLK_CSLEWS[j], work / f"{kind}_{port}_{j}")
    if cell.bench.clock and cell.constraints:
        for level in ("high", "low"):
            for j in cell.cslew_idx(corner):
                out[f"mpw:{level}:{j}"] = lambda level=level, j=j: pulse_width(
                    cell, cond, level, CLK_CSLEWS[j], work / f"mpw_{level}_{j}")
    out["leakage"] = lambda: leakage(cell, cond, work / "leakage")
    out["phases"] = lambda: phase_check(cell, cond, work / "phases")
    return out


def phase_check(cell, cond, work):
    """The sign-off bench (data at every phase of the clock) at the corner's
    condition and each sign-off period; SimulationError if it fails: a
    corner where the cell's own use fails gets no tables."""
    goldens = simulate.signoff_goldens(cell_dir(cell.name) / "model.v", cell.name, cell.bench)
    for period in spec.SIGNOFF["periods_s"]:
        r = simulate.run_signoff(cell.pex, cell.name, cell.ports, cond, cell.bench, period, Path(work) / f"{period:g}")
        chk = simulate.check_signoff(r, goldens)
        if not chk.ok:
            raise SimulationError(f"{r.deck}: the sign-off bench fails at {period:g} s: {chk.mismatches[:4]}")
    return True


def characterise(cells, corners, jobs=None, unconstrained=()):
    """{(cell, corner): data}; every point cached under build/arcs by its own
    fingerprint (Cell.fingerprint(point)), all cells and corners in one pool.  Cells in
    `unconstrained` get no setup/hold search."""
    flat = []
    for name in cells:
        cell = Cell(name, name not in unconstrained)
        fp = cell.fingerprint()
        for corner in corners:
            for key, fn in tasks(cell, corner, ROOT / "build" / "arcs" / name).items():
                path = ROOT / "build" / "arcs" / name / corner / key.replace(":", "_") / "result.json"
                flat.append((cell, corner, key, fp,
                             lambda fn=fn, path=path, tfp=cell.fingerprint(key): cached(fn, path, tfp)))
    # corner by corner (typ first: a cut-short run leaves whole corners), long searches first
    flat.sort(key=lambda x: (corners.index(x[1]), 0 if x[2].startswith(("setup", "hold", "mpw")) else 1))
    def one(x):
        cell, corner, key = x[:3]
        try:
            r = x[4]()
            if key.startswith("delay"):   # judged whether fresh or cached
                i, j = map(int, key[5:].split("_"))
                judge_point(cell, CORNERS[corner][0], dict(zip(cell.grid(corner), cell.slews(corner)))[i],
                            LOADS_USED[j], r)
            return r
        except SimulationError as e:   # the cell fails at this point: no table for this corner
            return SimulationError(str(e))

    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        results = list(pool.map(one, flat))
    done = {}
    for (cell, corner, key, fp, _), r in zip(flat, results):
        done.setdefault((cell.name, corner), {"cell": cell, "fp": fp, "r": {}})["r"][key] = r
    out = {}
    for k, v in done.items():
        errors = sorted(str(e) for e in v["r"].values() if isinstance(e, SimulationError))
        out[k] = ({"cell": k[0], "corner": k[1], "fingerprint": v["fp"], "version": VERSION,
                   "failed": errors[0].replace(str(ROOT) + "/", "")} if errors
                  else assemble(v["cell"], k[1], v["fp"], v["r"]))
    return out


def assemble(cell, corner, fp, r):
    rnd = lambda x: float(f"{x:.5g}")
    data = {"cell": cell.name, "corner": corner, "condition": CORNERS[corner][0].name, "fingerprint": fp,
            "version": VERSION, "clock": cell.bench.clock, "inputs": list(cell.bench.inputs),
            "outputs": list(cell.bench.outputs), "slews": cell.slews(corner), "loads": LOADS_USED,
            "clk_cslews": [CLK_CSLEWS[j] for j in cell.cslew_idx(corner)], "tables": {}, "constraints": {}}
    keys = [k for k in r["delay0_0"] if ":" in k]
    for k in keys:
        data["tables"][k] = [[rnd(r[f"delay{i}_{j}"][k]) for j in GRID] for i in cell.grid(corner)]
    data["internal_energy"] = [[rnd(r[f"delay{i}_{j}"]["internal_energy"]) for j in GRID] for i in cell.grid(corner)]
    data["events_per_cycle"] = rnd(r["delay0_0"]["events"])
    caps = [r[f"delay{i}_0"]["cap"] for i in cell.grid(corner)]
    data["cap"] = {p: rnd(c) for p, c in largest_caps(caps).items()}
    for key, v in r.items():
        if key.startswith(("setup", "hold", "mpw")):
            kind, port, j = key.split(":")
            data["constraints"].setdefault(f"{kind}:{port}", [None] * len(cell.cslew_idx(corner)))[
                cell.cslew_idx(corner).index(int(j))] = rnd(v)
    data["leakage"] = {k: rnd(v) for k, v in r["leakage"].items()}
    data["constraints"] = dict(sorted(data["constraints"].items()))
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ", choices=CORNERS)
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    print(json.dumps(characterise([a.cell], [a.corner], a.jobs)[(a.cell, a.corner)], indent=1))


if __name__ == "__main__":
    raise SystemExit(main())
