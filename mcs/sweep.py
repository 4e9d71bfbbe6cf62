"""The sizing loop (issue 3): at each clock frequency, the lowest supply and the
device widths with the smallest worst-case energy per cycle at which the
10-bit sequence passes at all 45 worst-case conditions, on the extracted layout.

    python -m mcs.sweep CELL [--freqs 1e7 1e8 1e9] [--target 1e9] [--jobs N]
                             [--no-record] [--report]
    python -m mcs.sweep CELL --bench      # simulations/s on 1 and N cores

Method (after the reference paper): VDD walks a 25 mV grid down from 1.2 V
and is bisected, assuming that a supply that passes also passes above it.
Conditions are VDD x {0.9, 1.0, 1.1}, mos_tt/ss/ff/sf/fs, -40/25/125 C.  The
bisection probes only the SCREEN conditions likeliest to fail (learned: any
condition that failed moves to the front); the lowest supply passing the
screen is then simulated at all 45 conditions, and if one fails it joins the
screen and the bisection resumes below.  Every simulation is of the layout
drawn at the candidate sizes and extracted by Magic; each result is cached in
build/cache/ under a hash of the netlist text, the condition, the bits, the
bench settings and the bench's own source, so an interrupted sweep resumes.
The list of clocks ends at the cell's limit: the highest clock at which a
kept size set passes all 45 conditions at 1.2 V, bisected on a 1/20-decade
grid the same way, is added as the last frequency.  The size sets are the
hand sizes, all minima and all maxima (widths; gate lengths stay at their
hand values in the maximum set); at the target clock and at the lowest clock
of the list, where leakage weighs most, the best of them is refined one size
at a time (refine).  Gate lengths are variables where a cell's netlist names
them: SG13G2's LV pmos leaks less with a longer gate, its nmos more
(reports/low_clock.md), so the cells give lengths to p devices whose off
current discharges a dynamic node.
"""
import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from collections import Counter
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import holdtime, layout, rules, simulate, spec, stick
from .build import build, write_atomic
from .drc import run_drc
from .lvs import run_lvs
from .errors import InputError, ToolError
from .extract import extract
from .netlist import ROOT, cell_dir, load
from .rules import R
from .verify import PERIODS
from .simulate import Condition, SimulationError

CACHE = ROOT / "build" / "cache"
_S = spec.SIZING
VTOP, VFLOOR, VSTEP = _S["vdd_top"], _S["vdd_floor"], _S["vdd_step"]   # V: supply grid, walked downward
CORNERS = tuple(_S["processes"])
SPREADS = tuple(_S["spreads"])
TEMPS = tuple(_S["temps"])
FREQS = tuple(_S["freqs_hz"])   # half-decades; the sweep adds the cell's own limit
TARGET = _S["target_hz"]
SCREEN = 6            # conditions the bisection probes
BENCH = {"load_ff": spec.SIGNOFF["load_ff"], "ramp_ps": simulate.RAMP_PS}   # run_signoff settings, part of the cache key
W_GRID = 0.005        # um, the kit's manufacturing grid
W_MIN = round(R["Cnt_a"] + 2 * R["Cnt_c"], 3)            # um, narrowest contacted diffusion
L_GRID = layout.L_GRID
# um, the longest gate tried: twice Gat.a; the pmos off current at mos_ff 125 C
# falls 4.3x from 0.13 to 0.26 um and only 1.6x more out to 0.4 um
# (reports/low_clock.md), while gate capacitance grows with L
L_MAX = 2 * R["Gat_a"]
KIT_REF = "sg13g2_dfrbpq_1"
REFINE_PASSES = 2    # coordinate passes over the sizes at each refined clock
FMAX_STEPS = 20      # the limit search: 1/20-decade (12 %) steps, up to 10x the top listed clock


@dataclass(frozen=True)
class Margin:
    """A worst-case condition relative to the nominal supply."""
    corner: str
    spread: float
    temp: float

    def at(self, vdd):
        return Condition(self.corner, round(vdd * self.spread, 4), self.temp)

    @property
    def name(self):
        return f"{self.corner}:{self.spread:g}:{self.temp:g}"

    @classmethod
    def parse(cls, text):
        c, s, t = text.split(":")
        return cls(c, float(s), float(t))


def _base_order():
    """All 45 margins, likeliest to fail first: slow at low supply (hot, then
    cold for temperature inversion), then fast and hot at high supply (the
    dynamic nodes leak away at low frequency), then the rest."""
    head = [Margin("mos_ss", 0.9, 125), Margin("mos_ss", 0.9, -40), Margin("mos_ff", 1.1, 125),
            Margin("mos_sf", 0.9, -40), Margin("mos_fs", 0.9, -40), Margin("mos_ff", 0.9, 125)]
    rest = [Margin(c, s, t) for s in SPREADS for c in CORNERS for t in TEMPS]
    return [m for m in head if m in rest] + [m for m in rest if m not in head]


MARGINS = _base_order()
NOMINAL = Margin("mos_tt", 1.0, 25)


@dataclass(frozen=True)
class Fixed:
    """A sign-off condition: the same whatever supply the loop tries."""
    cond: Condition

    def at(self, vdd):
        return self.cond

    @property
    def name(self):
        return self.cond.name


# The library's own sign-off (mcs.verify): the sized cell must still pass it.
SIGNOFF = [Fixed(c) for c in simulate.SIX_CONDITIONS]


def vdd_grid():
    n = int(round((VTOP - VFLOOR) / VSTEP)) + 1
    return [round(VTOP - k * VSTEP, 4) for k in range(n)]


def _sha(*parts):
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


BENCH_SRC = _sha(Path(simulate.__file__).read_text())
# the generator's own source: a changed generator draws other layouts and accepts other widths
GEN_SRC = _sha(*(Path(m.__file__).read_text() for m in (layout, rules, stick)))


# ---------------------------------------------------------------- progress

class Progress:
    """Counts simulations and prints one overwritten stderr line."""

    def __init__(self, quiet=False):
        self.lock = threading.Lock()
        self.runs = self.hits = 0
        self.sim_s = self.layout_s = 0.0
        self.t0 = time.time()
        self.label = ""
        self.quiet = quiet or not sys.stderr.isatty() and not os.environ.get("MCS_PROGRESS")

    def add(self, hit, secs=0.0):
        with self.lock:
            self.hits += hit
            self.runs += not hit
            self.sim_s += secs
        self.show()

    def show(self):
        if self.quiet:
            return
        dt = time.time() - self.t0
        sys.stderr.write(f"\r{self.label:46s} sims {self.runs} (+{self.hits} cached) "
                         f"{self.runs / max(dt, 1e-9):.2f}/s {dt:5.0f} s ")
        sys.stderr.flush()


# ---------------------------------------------------------------- simulation with cache

def settings(cell):
    """run_bench settings of a cell: BENCH, at the cell's own design load if
    its netlist names one (a clock buffer is sized for a row of flops, not 5 fF)."""
    return dict(BENCH, load_ff=load(cell).sizing_load_ff or BENCH["load_ff"])


def simulate_cached(netlist, cell, ports, m_cond, period, bench, golden, progress, use_cache=True, sets=None):
    """One run of the cell's bench as a dict {ok, error, outs, e_*, delay}; a
    simulation that fails or does not converge is a failure (ok False), and
    unlike a sequence that ran and mismatched it is not cached."""
    sets = sets or BENCH
    key = _sha(Path(netlist).read_text(), cell, ports, m_cond.corner, m_cond.vdd, m_cond.temp,
               period, repr(bench), sets, BENCH_SRC)
    path = CACHE / "sim" / key[:2] / f"{key}.json"
    if use_cache and path.exists():
        progress.add(True)
        return json.loads(path.read_text())
    (CACHE / "run").mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=key[:16] + "-", dir=CACHE / "run"))   # never shared by parallel callers
    t0 = time.time()
    try:
        r = simulate.run_signoff(netlist, cell, ports, m_cond, bench, period, work, **sets)
        chk = simulate.check_signoff(r, golden)
        delays = [d for d in (r.t_rise, r.t_fall) if d is not None]
        res = {"ok": chk.ok, "error": None if chk.ok else f"sequence mismatch {chk.mismatches}",
               "outs": r.outs, "e_vdd": r.e_vdd, "e_clk": r.e_clk, "e_d": r.e_d, "e_total": r.e_total,
               "delay": max(delays) if delays else None}
    except SimulationError as e:
        # a failure, never cached: the next sweep runs it again
        progress.add(False, time.time() - t0)
        return {"ok": False, "error": f"simulation failed: {str(e)[-300:]}", "e_total": None, "delay": None}
    progress.add(False, time.time() - t0)
    write_atomic(path, json.dumps(res))
    shutil.rmtree(work, ignore_errors=True)
    return res


class Evaluator:
    """Runs margins of one netlist in parallel, stopping at the first failure."""

    def __init__(self, jobs, progress, use_cache=True):
        self.pool = ThreadPoolExecutor(jobs)
        self.jobs = jobs
        self.progress = progress
        self.use_cache = use_cache
        self.fails = Counter()     # margin -> failures seen: the learned order

    def order(self):
        return sorted(MARGINS, key=lambda m: -self.fails[m])   # stable: base order breaks ties

    def run(self, dut, vdd, period, margins, stop_first=True, sets=None):
        """{margin: result} for the margins run; (results, first failing margin or None)."""
        pending = list(margins)
        running, done, failed = {}, {}, None
        while pending or running:
            while pending and len(running) < self.jobs and not (failed and stop_first):
                m = pending.pop(0)
                running[self.pool.submit(simulate_cached, dut.netlist, dut.cell, dut.ports, m.at(vdd),
                                         period, dut.bench, dut.golden, self.progress, self.use_cache,
                                         sets or dut.sets)] = m
            if not running:
                break
            fin, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in fin:
                m = running.pop(f)
                done[m] = f.result()
                if not done[m]["ok"]:
                    self.fails[m] += 1
                    failed = failed or m
        return done, failed


@dataclass
class Dut:
    cell: str
    netlist: Path
    ports: list
    bench: object        # golden.Bench
    golden: dict         # simulate.signoff_goldens: per variant, outputs per start state
    area: float = None
    params: dict = None
    sets: dict = None    # run_bench settings (settings())


def summarize(results, vdd):
    """Worst-case energy and delay of a fully passing point."""
    m_e = max(results, key=lambda m: results[m]["e_total"])
    m_d = max(results, key=lambda m: results[m]["delay"] or 0)
    return {"vdd": vdd, "energy_j": results[m_e]["e_total"], "energy_at": m_e.name,
            "delay_s": results[m_d]["delay"], "delay_at": m_d.name,
            "delay_tt_s": results.get(NOMINAL, {}).get("delay")}


def last_passing(ev, dut, at, n, log=None, hopeless=None):
    """Bisect a grid of n ever harder operating points, at(i) -> (vdd, period),
    assuming a point that passes also passes every easier one: the screen
    conditions bisect, the whole set confirms, and a failure there joins the
    screen and the bisection resumes below.  Returns (i, results at all
    margins) for the hardest passing point, or (None, (margin, result)) for
    the first failure at the easiest.  `hopeless(point)`, asked before the
    whole set runs at the screen's hardest passing point, may end the search
    there: (None, reason)."""
    fail_idx = n
    while True:
        res, bad = ev.run(dut, *at(0), ev.order()[:SCREEN])
        if bad:
            return None, (bad, res[bad])
        a, b = 0, fail_idx
        while b - a > 1:
            mid = (a + b) // 2
            if ev.run(dut, *at(mid), ev.order()[:SCREEN])[1]:
                b = mid
            else:
                a = mid
        why = hopeless(at(a)) if hopeless else None
        if why:
            return None, why
        full, bad = ev.run(dut, *at(a), ev.order())
        if not bad:
            return a, full
        if log:
            log(f"full set failed at {bad.at(at(a)[0]).name}: resuming bisection below")
        fail_idx = a


def best_vdd(ev, dut, period, log=None, beat=None):
    """Lowest grid supply at which all margins pass, or the failure at the top.

    With `beat` (a point of the same clock) the search stops as soon as the
    cell cannot beat its worst-case energy: at the lowest supply the screen
    passes, its energy at beat's energy-deciding condition is already no
    lower.  Sound because the lowest supply of all margins is at least the
    screen's, and each condition's energy per cycle rises with the supply."""
    grid = vdd_grid()

    def hopeless(point):
        m = Margin.parse(beat["energy_at"])
        res, _ = ev.run(dut, *point, [m], stop_first=False)
        e = res[m]["e_total"]
        if e is not None and e >= beat["energy_j"]:
            return (f"cannot beat {beat['energy_j'] * 1e15:.6g} fJ: draws {e * 1e15:.6g} fJ at {m.name} "
                    f"already at {point[0]:g} V, the lowest supply its screen passes")
        return None

    i, res = last_passing(ev, dut, lambda k: (grid[k], period), len(grid), log, hopeless if beat else None)
    if i is None and isinstance(res, str):
        return {"ok": False, "vdd": None, "why": res}
    if i is None:
        bad, r = res
        return {"ok": False, "vdd": grid[0], "failed_at": bad.at(grid[0]).name, "error": r["error"]}
    return {"ok": True, **summarize(res, grid[i])}


def fmax(ev, dut, f_lo, f_hi, log=None):
    """The cell's limit: the highest clock at which all margins pass at VTOP,
    on a grid of FMAX_STEPS per decade from f_lo up to f_hi; None if f_lo
    itself fails."""
    freq = lambda k: float(f"{f_lo * 10 ** (k / FMAX_STEPS):.4g}")
    n = int(np.floor(FMAX_STEPS * np.log10(f_hi / f_lo) + 1e-9)) + 1
    i, _ = last_passing(ev, dut, lambda k: (VTOP, 1 / freq(k)), n, log)
    return None if i is None else freq(i)


# ---------------------------------------------------------------- layout at a size

def _layout_text(stick_path):
    """The stick without its loop record, which does not change the layout."""
    return [ln for ln in Path(stick_path).read_text().splitlines() if ln.split()[:1] != ["record"]]


def feasible(cell, params):
    """Does the stick hold these widths?  Asks the generator itself."""
    out = CACHE / "feasible" / _sha(cell, params)
    try:
        build(cell, params, out)
        return True
    except InputError:
        return False
    finally:
        shutil.rmtree(out, ignore_errors=True)


def size_bounds(cell):
    """(min, max) of each size the generator accepts with the others at their
    default, found by bisection on its grid; cached per stick and netlist
    source.  The generator does not refuse widths below a contacted diffusion
    (Cnt.a + 2 Cnt.c), so a width's minimum starts there; a length runs from
    Gat.a to at most L_MAX."""
    src = [(cell_dir(cell) / "netlist.py").read_text(), _layout_text(cell_dir(cell) / f"{cell}.stick"), GEN_SRC]
    path = CACHE / "bounds" / f"{_sha(cell, src, W_MIN, W_GRID, L_MAX, L_GRID)}.json"
    if path.exists():
        return {k: tuple(v) for k, v in json.loads(path.read_text()).items()}
    net = load(cell)
    base = net.params
    bounds = {}
    for k, v in base.items():
        grid, floor, top = (L_GRID, R["Gat_a"], L_MAX) if k in net.lengths else (W_GRID, W_MIN, 2.0)

        def ok(n):
            return feasible(cell, {**base, k: round(n * grid, 3)})
        hand = int(round(v / grid))
        lo, hi = int(round(floor / grid)) - 1, hand   # lo: below the rules, hi: accepted
        while hi - lo > 1:
            mid = (lo + hi) // 2
            lo, hi = (lo, mid) if ok(mid) else (mid, hi)
        smin = hi
        # upward to the first size refused: for a width 2 um (never fits a TSPC
        # row), for a length one step past L_MAX
        lo, hi = hand, int(round(top / grid)) + (k in net.lengths)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            lo, hi = (mid, hi) if ok(mid) else (lo, mid)
        bounds[k] = (round(smin * grid, 3), round(lo * grid, 3))
    write_atomic(path, json.dumps(bounds))
    return bounds


def max_set(cell):
    """Every width at its maximum (gate lengths at their hand values: a
    longer gate is never faster).  Where the stick holds each maximum alone
    but not all together, the largest common step from the hand sizes
    towards them that it holds (w = hand + t (max - hand), t bisected on 1/64)."""
    net = load(cell)
    hand = net.params
    b = size_bounds(cell)
    toward = lambda t: {k: hand[k] if k in net.lengths else
                        round(round((hand[k] + t * (b[k][1] - hand[k])) / W_GRID) * W_GRID, 3) for k in hand}
    a, z = 0, 64            # steps of t: a held (the hand sizes), z not yet known to
    if not feasible(cell, toward(1)):
        while z - a > 1:
            mid = (a + z) // 2
            a, z = (mid, z) if feasible(cell, toward(mid / 64)) else (a, mid)
    else:
        a = z
    return toward(a / 64)


def loop_values(cell):
    """{size: every value the loop gives it}: its minimum, hand and maximum
    (refine's moves) and its value in the `max` set."""
    hand, b, top = load(cell).params, size_bounds(cell), max_set(cell)
    return {k: sorted({b[k][0], hand[k], b[k][1], top[k]}) for k in hand}


def candidates(cell):
    """Named size sets: the hand sizes, every size at its minimum, the `max`
    set (max_set).  A cell with a loop record also tries the recorded sizes
    (`record`): the last optimum, made on an earlier bench or clock, is where
    a refinement most likely starts near the new one."""
    hand = load(cell).params
    b = size_bounds(cell)
    sets = {"hand": hand, "min": {k: b[k][0] for k in hand}, "max": max_set(cell)}
    rec = stick.parse(cell_dir(cell) / f"{cell}.stick").record
    if rec:
        sets["record"] = {k: float(rec.get(f"size.{k}", hand[k])) for k in hand}
    out = {}
    for n, p in sets.items():
        if n == "hand" or (p not in out.values() and p != hand and feasible(cell, p)):
            out[n] = p
    return out


def layout_dut(cell, params, progress=None, use_cache=True, stick_path=None, signoff=False):
    """Draw the cell at params from its stick (or stick_path), extract it;
    cached by stick, netlist, generator and sizes.  With signoff, a layout the
    kit's DRC rejects, or whose LVS against the netlist at these sizes does
    not match, is a ToolError: the generator's own checks do not catch every
    rule at every size (pc2_nand2 at its maximum widths once broke M1.b; the
    clock buffer at wide p devices grows its VDD contacts into a track: VDD
    shorts to X)."""
    stick_path = Path(stick_path or cell_dir(cell) / f"{cell}.stick")
    src = [(cell_dir(cell) / "netlist.py").read_text(), _layout_text(stick_path), GEN_SRC]
    d = CACHE / "layout" / _sha(cell, params, src)
    if not use_cache:   # a private folder: parallel uncached callers (record checks) must not share one
        (CACHE / "layout").mkdir(parents=True, exist_ok=True)
        d = Path(tempfile.mkdtemp(prefix=d.name[:16] + "-", dir=CACHE / "layout"))
    done, drc_done, lvs_done = d / "done.json", d / "drc.json", d / "lvs.json"
    gds = d / "gds" / f"{cell}.gds"
    fresh = not (use_cache and done.exists())
    t0 = time.time()
    if fresh or not gds.exists():
        geo = build(cell, params, d / "gds", stick_path)
    if signoff and not (use_cache and drc_done.exists()):
        write_atomic(drc_done, json.dumps(run_drc(gds, cell, d / "drc").by_rule))
    if signoff and json.loads(drc_done.read_text()):
        raise ToolError(f"{cell} at {params}: kit DRC errors {json.loads(drc_done.read_text())}")
    if signoff and not (use_cache and lvs_done.exists()):
        lvs = run_lvs(gds, gds.with_suffix(".cdl"), cell, d / "lvs")
        write_atomic(lvs_done, json.dumps({"match": lvs.match, "summary": lvs.summary}))
    if signoff and not json.loads(lvs_done.read_text())["match"]:
        raise ToolError(f"{cell} at {params}: kit LVS {json.loads(lvs_done.read_text())['summary']}")
    if fresh:
        pex = extract(gds, cell, d / "pex")
        write_atomic(done, json.dumps({"area": geo["area"], "pex": str(pex.relative_to(d))}))
        if progress:
            with progress.lock:     # layouts are drawn from several threads
                progress.layout_s += time.time() - t0
    info = json.loads(done.read_text())
    bench = simulate.cell_bench(cell)
    golden = simulate.signoff_goldens(cell_dir(cell) / "model.v", cell, bench)
    return Dut(cell, d / info["pex"], None, bench, golden, area=info["area"], params=dict(params),
               sets=settings(cell))


def signed_layouts(cell, sets, progress, use_cache, jobs):
    """{name: Dut, or the InputError/ToolError that refused it} for named
    size sets, drawn, DRC- and LVS-checked and extracted in parallel: each
    kit DRC run takes 13-19 s, and one after another they were half of a
    sweep's wall time."""
    with ThreadPoolExecutor(max(1, min(jobs, len(sets)))) as pool:
        return dict(zip(sets, pool.map(lambda p: _signed(cell, p, progress, use_cache), sets.values())))


def _signed(cell, params, progress, use_cache):
    """layout_dut with sign-off, or the error that refused the set: the
    generator's own (InputError: the stick does not hold it) or the kit's."""
    try:
        return layout_dut(cell, params, progress, use_cache, signoff=True)
    except (InputError, ToolError) as e:
        return e


def kit_dut(name):
    """A kit flop on the flop's sign-off bench, RESET_B high: Q follows D one
    edge later, and toggles as a divide-by-2."""
    netlist, ports, ties = simulate.kit_flop(name)
    bench = simulate.flop_bench(ties=ties)
    return Dut(name, netlist, ports, bench, simulate.ideal_flop_goldens(bench), sets=BENCH)


# ---------------------------------------------------------------- tool versions

def tool_versions():
    ng = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    mg = subprocess.run(["magic", "-dnull", "-noconsole", "--version"], capture_output=True, text=True,
                        stdin=subprocess.DEVNULL).stdout
    kit = simulate.pdk_paths()["kit"] / "libs.tech/ngspice/models"
    lib_hash = _sha(*[(kit / f).read_text() for f in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib")])[:12]
    ngv = next((w for w in ng.split() if w.startswith("ngspice-")), "ngspice-?")
    return {"ngspice": ngv.split("-", 1)[1], "magic": mg.strip().split()[0] if mg.strip() else "?",
            "kit_models": lib_hash}


# ---------------------------------------------------------------- the loop

def sweep(cell, freqs=FREQS, jobs=None, use_cache=True, log=print, progress=None, target=TARGET,
          refine_at="both"):
    jobs = jobs or os.cpu_count()
    progress = progress or Progress()
    ev = Evaluator(jobs, progress, use_cache)
    t0 = time.time()
    bounds = size_bounds(cell)
    cands = candidates(cell)
    duts, dropped = {}, {}
    for n, d in signed_layouts(cell, cands, progress, use_cache, jobs).items():
        if not isinstance(d, Exception):
            duts[n] = d
        elif n == "hand":   # DRC-dirty, not LVS-clean or unextractable: no candidate; the hand sizes must pass
            raise d
        else:
            dropped[n] = str(d).replace(str(ROOT) + "/", "")
            log(f"\n{cell}: candidate {n} dropped: {dropped[n]}")
    signoff = {}     # candidate -> first sign-off failure, None: passes
    for name, dut in duts.items():
        progress.label = f"{cell} {name} sign-off"
        signoff[name] = signoff_failure(ev, dut)
    limits = {}      # kept candidate -> highest passing clock at VTOP (the cell's limit)
    for name, dut in duts.items():
        if not signoff[name]:
            progress.label = f"{cell} {name} limit at {VTOP} V"
            limits[name] = fmax(ev, dut, min(freqs), 10 * max(freqs),
                                lambda s: log(f"\n{progress.label}: {s}"))
    limit = max((f for f in limits.values() if f), default=None)
    if limit and all(abs(limit - f) > 1e-6 * f for f in freqs):
        freqs = [*freqs, limit]     # the curve runs to the cell's limit, as the paper's Fig. 5
    points = []
    for f in sorted(freqs, reverse=True):
        for name, dut in duts.items():
            progress.label = f"{cell} {f / 1e6:g} MHz {name}"
            r = best_vdd(ev, dut, 1 / f, lambda s: log(f"\n{progress.label}: {s}"))
            points.append({"freq": f, "sizes": name, "params": dut.params, "area": dut.area,
                           "signoff": signoff[name], **r})
    kit = []
    for f in sorted(freqs, reverse=True):
        progress.label = f"{KIT_REF} {f / 1e6:g} MHz 1.2 V"
        res, bad = ev.run(kit_dut(KIT_REF), VTOP, 1 / f, ev.order())
        kit.append({"freq": f, "ok": not bad, **(summarize(res, VTOP) if not bad else
                                                {"failed_at": bad.at(VTOP).name, "error": res[bad]["error"]})})
    hand = []   # the hand-sized point as designed: hand sizes at 1.2 V
    for f in sorted(freqs, reverse=True):
        progress.label = f"{cell} {f / 1e6:g} MHz hand 1.2 V"
        res, bad = ev.run(duts["hand"], VTOP, 1 / f, ev.order())
        hand.append({"freq": f, "ok": not bad, **(summarize(res, VTOP) if not bad else
                                                 {"failed_at": bad.at(VTOP).name, "error": res[bad]["error"]})})
    best = {}
    for p in points:
        if p["ok"] and not p["signoff"] and (p["freq"] not in best or p["energy_j"] < best[p["freq"]]["energy_j"]):
            best[p["freq"]] = p
    refined = []     # the target clock, then ("both") the lowest clock of the list
    for want in dict.fromkeys({"both": (target, min(freqs)), "target": (target,), "none": ()}[refine_at]):
        at = next((f for f in best if abs(f - want) < 1e-6 * want), None)
        if at is None:
            continue
        best[at], steps = refine(ev, cell, best[at], bounds, progress, use_cache,
                                 lambda s: log(f"\n{progress.label}: {s}"), jobs)
        refined.append({"freq": at, "steps": steps})
        if best[at]["sizes"] == "refined":
            points.append(best[at])

    if not progress.quiet:
        sys.stderr.write("\n")
    ev.pool.shutdown()
    return {"cell": cell, "freqs": sorted(freqs), "bounds": bounds, "lengths": sorted(load(cell).lengths),
            "candidates": cands, "dropped": dropped,
            "signoff": signoff, "limits": limits, "limit_hz": limit, "target": target, "refine": refined,
            "refine_mode": refine_at,
            "points": points, "best": [best[f] for f in sorted(best)], "kit": kit, "hand_1v2": hand,
            "infeasible": [p for p in points if not p["ok"]],
            "stats": {"wall_s": round(time.time() - t0, 1), "jobs": jobs, "sims_run": progress.runs,
                      "cache_hits": progress.hits, "sim_s": round(progress.sim_s, 1),
                      "layout_s": round(progress.layout_s, 1)},
            "grid": {"vtop": VTOP, "vfloor": VFLOOR, "step": VSTEP, "screen": SCREEN},
            "bench": settings(cell), "tools": tool_versions()}


def signoff_failure(ev, dut):
    """The first failure of the library's sign-off (mcs.verify's six
    conditions at 1.2 V, each of its periods, on the phase-covering bench),
    or None.  A holding cell (spec: `hold`) must also hold its state at the
    spec's hold period at both low-clock conditions (mcs.holdtime)."""
    for per in PERIODS:
        _, bad = ev.run(dut, VTOP, per, SIGNOFF, sets=BENCH)
        if bad:
            return f"{bad.name} at {per * 1e9:g} ns"
    hold = load(dut.cell).hold_period
    if hold:
        held = list(ev.pool.map(lambda c: (c, holdtime.run(dut.cell, c, hold, dut.netlist)), holdtime.CONDITIONS))
        for c, (ok, bad) in held:
            if not ok:
                return f"does not hold at {c.name}, {hold:g} s period ({', '.join(bad)})"
    return None


def refine(ev, cell, start, bounds, progress, use_cache=True, log=None, jobs=1):
    """Sizes as variables beyond the three named sets, at start's clock: from
    the kept point `start`, each width or length in turn takes each other
    value of (its minimum, its hand size, its maximum) with the rest held; a move is
    kept if the stick holds the set, its layout is DRC- and LVS-clean, it
    passes the sign-off at 1.2 V and its worst-case energy at its own lowest
    supply is lower.  Passes repeat until one keeps nothing (at most
    REFINE_PASSES).  Each pass first draws and signs off, in parallel, every
    move from its starting point; a move made after a kept one is drawn when
    reached.  Every set is drawn once.  Returns (the best point, every move
    tried)."""
    hand = load(cell).params
    period = 1 / start["freq"]
    best, steps = start, []
    values = lambda k: sorted({bounds[k][0], hand[k], bounds[k][1]} - {best["params"][k]})
    for _ in range(REFINE_PASSES):
        kept = False
        sets = {(k, w): {**best["params"], k: w} for k in hand for w in values(k)}
        drawn = signed_layouts(cell, sets, progress, use_cache, jobs)
        for k in hand:
            for w in values(k):
                params = {**best["params"], k: w}
                step = {"move": f"{k} {best['params'][k]:g} -> {w:g}", "from": best["sizes"]}
                steps.append(step)
                progress.label = f"{cell} {start['freq'] / 1e6:g} MHz refine {step['move']}"
                dut = drawn[k, w] if sets.get((k, w)) == params else _signed(cell, params, progress, use_cache)
                if isinstance(dut, Exception):
                    step["why"] = str(dut).replace(str(ROOT) + "/", "")
                    continue
                step["why"] = signoff_failure(ev, dut)
                if step["why"]:
                    step["why"] = f"fails sign-off at {step['why']}"
                    continue
                r = best_vdd(ev, dut, period, log, beat=best)
                step.update(r)
                if r["ok"] and r["energy_j"] < best["energy_j"]:
                    best = {"freq": start["freq"], "sizes": "refined", "params": params, "area": dut.area,
                            "signoff": None, **r}
                    step["kept"] = kept = True
        if not kept:
            break
    return best, steps


def benchmark(cell, jobs, n=24):
    """Uncached simulations/s on one core and on `jobs` cores (same n runs)."""
    dut = layout_dut(cell, load(cell).params)
    margins = MARGINS[:n]   # 24 distinct conditions at 1 GHz, so nothing comes from the cache
    out = {}
    for j in sorted({1, jobs}):
        ev = Evaluator(j, Progress(quiet=True), use_cache=False)
        t0 = time.time()
        ev.run(dut, VTOP, 1e-9, margins, stop_first=False)
        out[j] = round(n / (time.time() - t0), 3)
        ev.pool.shutdown()
    return {"n": n, "sims_per_s": out, "efficiency": round(out[jobs] / (jobs * out[1]), 3)}


def result_path(cell):
    return ROOT / "build" / cell / "sweep" / "result.json"


def parser():
    """The command line; mcs.unmet reads a sizing report's command with it."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--freqs", type=float, nargs="+", default=list(FREQS))
    ap.add_argument("--target", type=float, default=TARGET, help="frequency the record is sized for (Hz)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--no-cache", action="store_true")
    ap.add_argument("--no-record", action="store_true", help="do not write the loop record into the stick")
    ap.add_argument("--report", action="store_true", help="write reports/sizing_<cell>.md and plots")
    ap.add_argument("--bench", action="store_true", help="measure simulations/s and exit")
    ap.add_argument("--refine", choices=["both", "target", "none"], default="both",
                    help="refine at the target and the lowest clock (default), at the target only, or not "
                         "(the best of the candidates)")
    return ap


def main(argv=None):
    a = parser().parse_args(argv)
    os.environ["PDK"] = simulate.PDK
    from . import plots, record     # plotting and record need only the result
    if a.bench:
        b = benchmark(a.cell, a.jobs)
        write_atomic(ROOT / "build" / a.cell / "sweep" / "bench.json", json.dumps(b, indent=1))
        print(json.dumps(b))
        return 0
    argv_text = "python -m mcs.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    old = stick.parse(cell_dir(a.cell) / f"{a.cell}.stick").record
    res = sweep(a.cell, a.freqs, a.jobs, not a.no_cache, target=a.target, refine_at=a.refine)
    res["command"] = argv_text
    res["bench_line"] = record.bench_line(res["bench"])
    if old and old.get("bench") != res["bench_line"]:   # the record made on an earlier bench, for the report
        res["previous_record"] = old
    elif old:
        prev = json.loads(result_path(a.cell).read_text()) if result_path(a.cell).exists() else {}
        if prev.get("previous_record"):
            res["previous_record"] = prev["previous_record"]
    write_atomic(result_path(a.cell), json.dumps(res, indent=1, default=str))
    for p in res["points"]:
        print(plots.point_line(p))
    tgt = next((p for p in res["best"] if abs(p["freq"] - a.target) < 1e-6 * a.target), None)
    if tgt is None:
        fail = [p for p in res["points"] if abs(p["freq"] - a.target) < 1e-6 * a.target]
        print(f"{a.cell}: INFEASIBLE at {a.target:g} Hz: " +
              "; ".join(f"{p['sizes']}: first failure {p['failed_at']} ({p['error']})" for p in fail))
        return 1
    if not a.no_record:
        record.write(a.cell, record.from_point(tgt, res["tools"], res["bench"]))
        print(f"{a.cell}: record written for {a.target:g} Hz: VDD {tgt['vdd']} V, "
              f"{tgt['energy_j'] * 1e15:.3f} fJ/cycle worst case, sizes {tgt['sizes']}")
    if a.report:
        print(plots.report(a.cell, res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
