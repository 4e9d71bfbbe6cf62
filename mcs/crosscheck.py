"""Liberty timing entries re-measured independently of the characterisers.

Each point is a plain deck of its own: the cell's extracted netlist, a
free-running clock (or input square wave) of the table's slew, the static
pins at levels that make the output toggle, a load capacitor, and ngspice's
own .meas for the output's 20, 50 and 80 % crossings, in each way of
making the output toggle that the cell's sequence holds (each input
toggling, each input state that lets the clock switch the output), the
slowest of each kind kept as the Liberty keeps it; none of mcs.simulate's
bench, mcs.arcs or mcs.characterise measures anything here.  The value
compared is read from the Liberty text itself.  The output's first two
rises and falls after a settling period must agree (a steady state), and
the step is halved from COARSE_PS until halving it moves no value by
CONVERGED or more (relative): a reference never shown converged fails.

    python -m mcs.crosscheck point CELL CORNER SLEW_NS LOAD_PF [--lib FILE]
    python -m mcs.crosscheck library [--write]   # every check of the library; --write: reports/libcheck.json

`library` runs every check of a library on the committed Liberty files
(library_findings); what it finds is written to reports/libcheck.json, whose
cells with findings are rows of the unmet list (tests/test_libcheck.py
holds the file to what the checks find, both ways).
"""
import argparse
import fcntl
import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spec
from .arcs import period_ns   # the tables' clock period: a dynamic node's leak is part of the delay
from .build import write_atomic
from .liberty import cell_body, timing_table as liberty_table
from .simulate import SimulationError, corner_condition, deck_time, run_meas, subckt_ports

CACHE = spec.ROOT / "build" / "crosscheck" / "cache"   # reference results by deck and netlist
COARSE_PS = 4.0         # the first largest step; halved until converged
FINEST_PS = 0.5         # no step below this: not converged by then is an error
CONVERGED = 0.005       # halving the step moves each value by less than this (relative)
STEADY = 0.01           # the two measured edges of a kind agree within this (relative)
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LO, MID, HI = spec.THRESHOLDS


@dataclass(frozen=True)
class Stimulus:
    """How a cell is made to toggle its output: the related pin (driven by a
    square wave), the output, the static pins' levels, a pin toggled once
    per cycle on the related pin's rising or falling edge, and which edges
    of the related pin an output rise and fall follow."""
    related: str
    out: str
    statics: dict = field(default_factory=dict)
    toggled: tuple = ()          # ((pin, ...), when): pins toggled together on the related
                                 # pin's "rise" or "fall", or that fraction of a period after its rise
    rise_after: str = "rise"     # related-pin edge an output rise follows
    fall_after: str = "rise"
    out_period: int = 1          # related-pin periods per output period


# The stages (docs/stages.md): Y rises after a falling CLK edge and falls
# after a rising one in all four types.  A precharged stage (PC, NC) toggles
# with the clock in each input state where its network would switch Y
# (PC: f = 1, NC: f = 0); a C2MOS latch (PC2, NC2) with one input toggling
# on its launch edge (PC2: rising, NC2: falling), the other at its
# non-controlling level.  Which input switches, and whether one or both of
# two parallel branches conduct, sets how fast Y moves.
_STATES = {"inv": {1: [{"A": 0}], 0: [{"A": 1}]},   # input states with f = 1 and f = 0
           "nand2": {1: [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 0, "B": 0}], 0: [{"A": 1, "B": 1}]},
           "nor2": {1: [{"A": 0, "B": 0}], 0: [{"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}]}}
_INPUTS = {"inv": ("A",), "nand2": ("A", "B"), "nor2": ("A", "B")}


def _stage(t, g):
    if t in ("pc", "nc"):
        return tuple(Stimulus("CLK", "Y", st, rise_after="fall", fall_after="rise")
                     for st in _STATES[g][1 if t == "pc" else 0])
    quiet = 1 if g == "nand2" else 0    # an input's non-controlling level
    ins = _INPUTS[g]
    return tuple(Stimulus("CLK", "Y", {q: quiet for q in ins if q not in moving},
                          (moving, "rise" if t == "pc2" else "fall"), rise_after="fall", fall_after="rise", out_period=2)
                 for moving in [(p,) for p in ins] + ([ins] if len(ins) > 1 else []))


STIMULI = {"mcs_div2tspc_1": (Stimulus("CLK", "Q", out_period=2),),
           "mcs_div23_1": (Stimulus("CLK", "FOUT", {"P": 0, "MODIN_B": 1}, out_period=2),    # divides by 2
                           Stimulus("CLK", "FOUT", {"P": 1, "MODIN_B": 0}, out_period=3)),   # by 3
           "mcs_div45_1": (Stimulus("CLK", "FOUT", {"MC": 0}, out_period=4),                 # by 4
                           Stimulus("CLK", "FOUT", {"MC": 1}, out_period=5)),                # by 5
           "mcs_clkbuf_1": (Stimulus("A", "X", rise_after="rise", fall_after="fall"),),
           "mcs_clkbuf_2": (Stimulus("A", "X", rise_after="rise", fall_after="fall"),),
           **{f"mcs_{t}_{g}_1": _stage(t, g) for t in ("pc", "nc", "pc2", "nc2") for g in ("inv", "nand2", "nor2")},
           # D flops: D toggles once a cycle, so Q toggles on every rising edge;
           # where in the cycle sets the delay at slow clock edges (mcs_dfftspc_1
           # fast, 1.263 ns: Q rises 34 ps after CLK when D moved in the high
           # phase, 60 at the falling edge, 76 in the low phase): both halves are tried
           **{f"mcs_{k}_{d}": tuple(Stimulus("CLK", "Q", {"RESET_B": 1} if k.startswith("dfr") else {},
                                              (("D",), at), out_period=2) for at in (0.25, 0.75))
              for k in ("dfftspc", "dfrtspc") for d in (1, 2)}}


def pins(cell):
    """(related pin, output) of the arc crosscheck measures on `cell`."""
    return STIMULI[cell][0].related, STIMULI[cell][0].out


def _wave(edges, v, start):
    """A behavioural source's pwl() of a square wave starting at level
    `start`, a linear ramp (t0, ramp) from each t0 (ns).  Not a PWL source:
    its corners are breakpoints, and with the small steps of a reference
    ngspice stopped at one ("timestep too small", delmin being 1e-11 of the
    largest step); the step bounds how far a corner is rounded."""
    pts, lvl = [(0.0, start)], start
    for t0, r in edges:
        pts += [(t0, lvl), (t0 + r, 1 - lvl)]
        lvl = 1 - lvl
    pts.append((1e9, lvl))    # pwl() extrapolates its last segment: hold the level instead
    return "V = pwl(time, " + ", ".join(f"{deck_time(t * 1e-9)}, {b * v:g}" for t, b in pts) + ")"


def deck(cell, stim, cond, netlist, slew, load, step_ps):
    """(deck text, {"rise"|"fall": related-pin 50 % times ns}): one settling
    output period, then two measured ones."""
    per, v = period_ns(cond), cond.vdd
    ramp = slew / (HI - LO)
    t0 = (stim.out_period + 0.25) * per     # a quarter period from every edge: no output edge has begun
    n = 3 * stim.out_period + 1
    starts = [(k + 0.5) * per for k in range(n)]
    edges = sorted([(t, ramp) for t in starts] + [(t + per / 2, ramp) for t in starts])
    rises = [t + ramp / 2 for t in starts]
    lines = [f"Vdd vdd 0 {v}", f"Brel rel 0 {_wave(edges, v, 0)}", f"Cl out 0 {load}p"]
    nodes = {"VDD": "vdd", "VSS": "0", stim.related: "rel", stim.out: "out"}
    nodes.update({p: ("vdd" if b else "0") for p, b in stim.statics.items()})
    if stim.toggled:
        moving, on = stim.toggled
        off = {"rise": 0.0, "fall": 0.5}.get(on, on)
        at = [t + off * per for t in starts]
        lines.append(f"Btog tog 0 {_wave([(t, ramp) for t in at], v, 0)}")
        nodes.update({p: "tog" for p in moving})
    ports = subckt_ports(netlist, cell)
    lines.append(f"X1 {' '.join(nodes.get(p, f'nc_{p}') for p in ports)} {cell}")
    # each output edge's 50 % crossing (7 digits: 0.01 ps at 100 ns), then the
    # nearest 20 and 80 % crossings of its direction around it (a glitch that
    # crosses one of them but not 50 % is no edge)
    cards = []
    for up, tag in ((True, "r"), (False, "f")):
        edge = "RISE" if up else "FALL"
        a, b = (LO, HI) if up else (HI, LO)
        for k in (1, 2):
            t50 = f"t{tag}50_{k}"
            cards += [f"meas tran {t50} WHEN v(out)={MID * v:.6g} {edge}={k} TD={t0:.6g}n",
                     f"let w{tag}_{k} = {t50} - {per / 2:.6g}e-9",
                     f"meas tran t{tag}a_{k} WHEN v(out)={a * v:.6g} {edge}=LAST FROM=$&w{tag}_{k} TO=$&{t50}",
                     f"meas tran t{tag}b_{k} WHEN v(out)={b * v:.6g} {edge}=1 TD=$&{t50}"]
    text = (f"* independent arc {cell} {cond.name} slew {slew} ns load {load} pF step {step_ps} ps\n"
            f".include {Path(netlist).resolve()}\n.lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n"
            + "\n".join(lines) + f"\n.tran {step_ps / 10:g}p {n * per:g}n 0 {step_ps:g}p\n"
            ".control\nrun\n" + "\n".join(cards) + "\n.endc\n.end\n")
    return text, {"rise": rises, "fall": [t + per / 2 for t in rises]}


def meas(text, names, work, netlist, name="ref.cir"):
    """run_meas of a reference deck, kept in build/crosscheck/cache under a
    hash of the deck and the netlist it includes: the checks of a library
    and of its damaged copies share one simulation.  Only a run that
    measured every name is kept."""
    key = hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()[:20]
    path = CACHE / f"{key}.json"
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / f"{key}.lock", "a") as lock:    # a second caller (another test worker) waits for the first
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            return json.loads(path.read_text())
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        (work / name).write_text(text)
        got = run_meas(work / name, names)
        write_atomic(path, json.dumps(got))
        return got


def _run(text, work, netlist):
    """Every crossing time of the deck, ns."""
    names = [f"t{tag}{x}_{k}" for tag in "rf" for x in ("50", "a", "b") for k in (1, 2)]
    return {k: v * 1e9 for k, v in meas(text, names, work, netlist, "arc.cir").items()}


def measure(cell, corner, slew, load, work, step_ps, netlist=None):
    """{cell_rise, cell_fall, rise_transition, fall_transition} in ns at one
    table point: the slowest of each kind over the cell's stimuli."""
    from .extract import cell_pex
    netlist = netlist or cell_pex(cell, spec.ROOT)
    each = [measure_one(cell, stim, corner, slew, load, Path(work) / str(k), step_ps, netlist)
            for k, stim in enumerate(STIMULI[cell])]
    return slowest_of(each)


def slowest_of(each):
    """{kind: its slowest value} over the stimuli's measurements."""
    return {key: max(m[key] for m in each) for key in KINDS}


def measure_one(cell, stim, corner, slew, load, work, step_ps, netlist):
    """measure() of one stimulus, each output edge timed from the last
    related-pin edge of its kind before it: the second rise and fall of the
    measured window, which must agree with the first within STEADY."""
    cond = corner_condition(corner)
    text, edges = deck(cell, stim, cond, netlist, slew, load, step_ps)
    got = _run(text, Path(work), netlist)
    out = []
    for k in (1, 2):
        one = {}
        for tag, key, after in (("r", "rise", stim.rise_after), ("f", "fall", stim.fall_after)):
            t50 = got[f"t{tag}50_{k}"]
            before = [t for t in edges[after] if t <= t50]
            if not before:
                raise SimulationError(f"{work}: {cell} {stim.out} {key} at {t50:.4f} ns follows no {after} edge")
            one[f"cell_{key}"] = t50 - before[-1]
            one[f"{key}_transition"] = got[f"t{tag}b_{k}"] - got[f"t{tag}a_{k}"]
        out.append(one)
    moved = {key: abs(out[1][key] / out[0][key] - 1) for key in KINDS}
    if max(moved.values()) >= STEADY:
        raise SimulationError(f"{work}: {cell} {corner}: no steady state, successive edges differ: {moved}")
    return out[1]


def converged(cell, corner, slew, load, work):
    """measure() with the step halved from COARSE_PS until halving it moves
    no value by CONVERGED or more: (values at the finer step, that step in
    ps, {kind: relative move}); SimulationError if FINEST_PS is passed first."""
    step = COARSE_PS
    a = measure(cell, corner, slew, load, Path(work) / f"{step:g}ps", step)
    while step / 2 >= FINEST_PS:
        b = measure(cell, corner, slew, load, Path(work) / f"{step / 2:g}ps", step / 2)
        moves = {k: abs(a[k] / b[k] - 1) for k in KINDS}
        if max(moves.values()) < CONVERGED:
            return b, step / 2, moves
        a, step = b, step / 2
    raise SimulationError(f"{work}: {cell} {corner} slew {slew} load {load}: not converged at {step:g} ps: {moves}")


# ---------------------------------------------------------------- leakage
# the drive-in the Liberty's leakage is defined by (spec [characterisation])
LEAK_PERIOD_NS = spec.CHARACTERISATION["leakage_clock_ns"]
LEAK_EDGE_NS = spec.CHARACTERISATION["leakage_edge_ps"] * 1e-3
LEAK_TOL = 1.5           # a Liberty leakage within this factor of the reference (catches a factor of 2)


def state_of(when):
    """{pin: 0/1} of a Liberty `when` that is a conjunction of pins and !pins."""
    out = {}
    for lit in when.split("&"):
        lit = lit.strip()
        if not re.fullmatch(r"!?\w+", lit):
            raise ValueError(f"when {when!r}: not a conjunction of pins")
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def leakage(cell, corner, inputs, outputs, work, step_ns, netlist=None, clock="CLK"):
    """{when: pW} of the held states reached from each input state of
    `inputs` ([{pin: 0/1}]): one copy per input state and history (three or
    four cycles of LEAK_PERIOD_NS on the clock, then parked at its level;
    the other inputs at their level throughout, or at the other level until
    a period after the clock is parked), each labelled by the levels of
    `outputs` at the read time, the largest kept per label.  The power is the mean from VDD
    and from the inputs held high over the last microsecond before the read
    time after the last edge (the characteriser's read time at that
    condition: mcs.characterise.leak_read_ns)."""
    from .characterise import LEAK_WINDOW, leak_read_ns
    from .extract import cell_pex
    cond = corner_condition(corner)
    netlist = netlist or cell_pex(cell, spec.ROOT)
    ports = subckt_ports(netlist, cell)
    v, per, e = cond.vdd, LEAK_PERIOD_NS, LEAK_EDGE_NS
    read = leak_read_ns(cell, cond)
    lines, cards, copies = [], [], []
    for st in inputs:
        for cycles in (3, 4):
            for flip in (0, 1):
                n = len(copies)
                nodes = {"VDD": f"vdd{n}", "VSS": "0"}
                lines.append(f"Vdd{n} vdd{n} 0 {v}")
                park = (cycles + 0.5) * per
                for pin, b in st.items():
                    if pin == clock:
                        pts = [(0.0, 0)] + [(t, x) for k in range(cycles) for t, x in
                                            (((2 * k + 1) * per / 2, 0), ((2 * k + 1) * per / 2 + e, 1),
                                             ((2 * k + 2) * per / 2, 1), ((2 * k + 2) * per / 2 + e, 0))]
                        pts += [(park, 0), (park + e, 1)] if b else []
                    else:
                        pts = [(0.0, b ^ flip), (park + per, b ^ flip), (park + per + e, b)]
                    nodes[pin] = f"s{n}_{pin.lower()}"
                    wave = "PWL(" + " ".join(f"{deck_time(t * 1e-9)} {x * v:g}" for t, x in pts) + ")"
                    lines.append(f"V{nodes[pin]} {nodes[pin]} 0 {wave}")
                lines.append(f"X{n} {' '.join(nodes.get(p, f'o{n}_{p.lower()}') for p in ports)} {cell}")
                t1 = park + per + read
                srcs = [f"vdd{n}"] + [f"v{nodes[p]}" for p, b in st.items() if b]
                cards += [f"meas tran p{n}_{k} avg i({src}) from={t1 - LEAK_WINDOW:g}n to={t1:g}n"
                         for k, src in enumerate(srcs)]
                cards += [f"meas tran q{n}_{k} find v(o{n}_{p.lower()}) at={t1:g}n" for k, p in enumerate(outputs)]
                copies.append((st, len(srcs), t1))
    tstop = max(t for *_, t in copies) + step_ns
    text = (f"* independent held-state leakage {cell} {cond.name}\n.include {Path(netlist).resolve()}\n"
            f".lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n" + "\n".join(lines) +
            f"\n.tran {step_ns / 100:g}n {tstop:g}n 0 {step_ns:g}n\n.control\nrun\n" + "\n".join(cards) + "\n.endc\n.end\n")
    got = meas(text, [m.split()[2] for m in cards], work, netlist, "leak.cir")
    out = {}
    for n, (st, k_src, _) in enumerate(copies):
        lv = {p: got[f"q{n}_{k}"] for k, p in enumerate(outputs)}
        if any(abs(x / v - 0.5) < 0.25 for x in lv.values()):
            continue   # an output between the levels: no held state to compare
        key = "&".join(("" if b else "!") + p for p, b in {**st, **{p: int(x > v / 2) for p, x in lv.items()}}.items())
        out[key] = max(out.get(key, 0.0), -sum(got[f"p{n}_{k}"] for k in range(k_src)) * v * 1e12)
    return out


def leakage_converged(cell, corner, inputs, outputs, work, step_ns=1.0):
    """leakage() at step_ns and at half of it: (values at the half step,
    their largest relative move); SimulationError if a state is reached at
    one step and not the other, or one moved by CONVERGED x 2 or more (a
    mean over a microsecond moves less with the step than an edge time)."""
    a = leakage(cell, corner, inputs, outputs, Path(work) / "step", step_ns)
    b = leakage(cell, corner, inputs, outputs, Path(work) / "half", step_ns / 2)
    if set(a) != set(b):
        raise SimulationError(f"{work}: {cell} {corner}: the states reached differ with the step: {sorted(a)} {sorted(b)}")
    move = max(abs(a[w] / b[w] - 1) for w in a)
    if move >= 2 * CONVERGED:
        raise SimulationError(f"{work}: {cell} {corner} leakage not converged at {step_ns} ns: {a} {b}")
    return b, move


def liberty_leakage(text, cell):
    """{when: pW} of a cell's leakage_power groups in Liberty text (the
    library's leakage unit is 1 pW)."""
    body = cell_body(text, cell)
    return {w: float(x) for x, w in re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]*)";', body)}


# ---------------------------------------------------------------- Liberty
def liberty_value(text, cell, pin, related, kind, slew, load):
    """A table entry at an index point of both indices (no interpolation)."""
    i1, i2, rows = liberty_table(text, cell, pin, related, kind)
    hit = lambda xs, x: next((k for k, y in enumerate(xs) if abs(y - x) <= 1e-9 * max(1.0, abs(x))), None)
    i, j = hit(i1, slew), hit(i2, load)
    if i is None or j is None:
        raise KeyError(f"{cell} {kind}: slew {slew} or load {load} is no index point ({i1}, {i2})")
    return float(rows[i][j])


def within(committed, reference, rel=0.10, abs_ns=0.002):
    """The brief's one-arc tolerance: 10 % or 2 ps, whichever is larger."""
    return abs(committed - reference) <= max(rel * abs(reference), abs_ns)


# ---------------------------------------------------------------- checks of a library
# Each returns its findings (empty: the library passes).  They take the
# Liberty texts, so a damaged copy is checked exactly as the library is.
def arc_point(text, cell):
    """(slew, load) where the cell's rise and fall differ most, in delay and
    in transition alike (the larger of the two smaller log ratios): where a
    rise for fall exchange shows."""
    related, out = pins(cell)
    t = {k: liberty_table(text, cell, out, related, k) for k in KINDS}
    i1, i2 = t["cell_rise"][:2]
    score = np.minimum(np.abs(np.log(t["cell_rise"][2] / t["cell_fall"][2])),
                       np.abs(np.log(t["rise_transition"][2] / t["fall_transition"][2])))
    i, j = np.unravel_index(score.argmax(), score.shape)
    return i1[i], i2[j]


def check_arc(text, cell, corner, work):
    """The four delay and transition entries at arc_point against the
    converged reference, each within `within`."""
    related, out = pins(cell)
    slew, load = arc_point(text, cell)
    ref, step, _ = converged(cell, corner, slew, load, work)
    bad = []
    for k in KINDS:
        lib = liberty_value(text, cell, out, related, k, slew, load)
        if not within(lib, ref[k]):
            bad.append(f"{corner} {cell} {k} at slew {slew} ns, load {load} pF: Liberty {lib:.5g} ns, "
                       f"re-simulated {ref[k]:.5g} ns ({step:g} ps step)")
    return bad


def _common(texts, cell, kind):
    """{corner: rows} of a delay table at the CLK slews every corner's table has, and the loads."""
    related, out = pins(cell)
    t = {c: liberty_table(x, cell, out, related, kind) for c, x in texts.items()}
    common = sorted(set.intersection(*(set(v[0]) for v in t.values())))
    return {c: np.array([v[2][v[0].index(x)] for x in common]) for c, v in t.items()}, common


def corner_order(texts, cells=None):
    """Every delay at every point slower at slow than at typ than at fast,
    and every transition from the second load up (at the smallest a slow
    input ramp, not the drive, sets some stages' output edge): a corner's
    values in another corner's place, or one scaled by 2, breaks it."""
    bad = []
    for cell in cells or sorted(STIMULI):
        for kind in KINDS:
            rows, slews = _common(texts, cell, kind)
            for i, j in out_of_order(rows, "transition" in kind):
                bad.append(f"{cell} {kind} at slew {slews[i]} ns, load index {j}: slow {rows['slow'][i, j]}, "
                           f"typ {rows['typ'][i, j]}, fast {rows['fast'][i, j]} ns are not in corner order")
    return bad


def out_of_order(rows, transition):
    """Indices where slow > typ > fast fails ({corner: array}); a
    transition's first load column is not judged."""
    ok = (rows["slow"] > rows["typ"]) & (rows["typ"] > rows["fast"])
    if transition:
        ok[:, 0] = True
    return np.argwhere(~ok)


def sense_flips(ratios, margin):
    """Indices where every corner's log ratio ({corner: array}) is past
    `margin` and their signs differ."""
    strong = np.all([np.abs(x) > margin for x in ratios.values()], axis=0)
    signs = np.array([np.sign(x) for x in ratios.values()])
    return np.argwhere(strong & ~np.all(signs == signs[0], axis=0))


def edge_sense(texts, cells=None, margin=0.15):
    """Where rise and fall differ by more than `margin` (log ratio) at every
    corner, the same one is the slower at every corner: a rise for fall
    exchange at one or two corners breaks it."""
    bad = []
    for cell in cells or sorted(STIMULI):
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            ra, slews = _common(texts, cell, a)
            rb, _ = _common(texts, cell, b)
            r = {c: np.log(ra[c] / rb[c]) for c in texts}
            for i, j in sense_flips(r, margin):
                bad.append(f"{cell} {a} against {b} at slew {slews[i]} ns, load index {j}: the slower edge "
                           f"differs from corner to corner ({ {c: round(float(x[i, j]), 3) for c, x in r.items()} })")
    return bad


# ---------------------------------------------------------------- flop constraints
FAMILIES = {"setup_rise": ("setup_rising", "rise_constraint"), "setup_fall": ("setup_rising", "fall_constraint"),
            "hold_rise": ("hold_rising", "rise_constraint"), "hold_fall": ("hold_rising", "fall_constraint")}
CON_TOL_NS = 0.010     # a constraint within 10 ps + 10 % of the reference
CON_PER = 4.0          # ns, the clock period of the constraint decks
CON_STEP_PS = 2.0
CON_SPAN = (-0.5, 0.7)  # ns, the first grid of separations


def _con_deck(cell, cond, netlist, family, taus, slew_d, slew_c, probes):
    """A deck of one flop copy per separation tau (ns): CLK rises at 0.5 and
    1.5 periods (e0 loads the old value, e1 is measured); setup: D takes the
    new value tau before e1; hold: D, having set the other value before
    e1, takes it back tau after e1.  `probes`: meas cards per copy n
    ({n} and {q} filled in)."""
    v, per = cond.vdd, CON_PER
    rc, rd = slew_c / (HI - LO), slew_d / (HI - LO)
    e0, e1 = 0.5 * per, 1.5 * per
    up = family.endswith("rise")
    clk = [(e0 - rc / 2, rc), (per - rc / 2, rc), (e1 - rc / 2, rc), (2 * per - rc / 2, rc)]
    ports = subckt_ports(netlist, cell)
    lines, cards = [f"Vdd vdd 0 {v}", f"Bclk clk 0 {_wave(clk, v, 0)}"], []
    for n, tau in enumerate(taus):
        if family.startswith("setup"):    # old value !up, the new one tau before e1
            d = _wave([(e1 - tau - rd / 2, rd)], v, 1 - up)
        else:                            # up loaded at e0; !up before e1; up again tau after e1
            d = _wave([(e1 - per / 4 - rd / 2, rd), (e1 + tau - rd / 2, rd)], v, up)
        nodes = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "D": f"d{n}", "Q": f"q{n}", "RESET_B": "vdd"}
        lines += [f"Bd{n} d{n} 0 {d}", f"Cq{n} q{n} 0 {characterise_load()}p",
                  f"X{n} {' '.join(nodes.get(p, f'nc{n}_{p}') for p in ports)} {cell}"]
        cards += [c.format(n=n, q=f"q{n}") for c in probes]
    tstop = 2 * per + 0.5
    return (f"* independent {family} {cell} {cond.name}\n.include {Path(netlist).resolve()}\n"
            f".lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n" + "\n".join(lines) +
            f"\n.tran {CON_STEP_PS / 10:g}p {tstop:g}n 0 {CON_STEP_PS:g}p\n.control\nrun\n" + "\n".join(cards)
            + "\n.endc\n.end\n"), e1


def characterise_load():
    """pF on Q while constraints are measured: the Liberty's definition."""
    from .characterise import CONSTRAINT_LOAD
    return CONSTRAINT_LOAD


def constraint(cell, corner, family, work, netlist=None):
    """A flop's `family` (setup_rise ...) in ns at the tables' first point
    (both slews 0.0186 ns), as the Liberty defines it: the smallest
    separation from which the flop captures with CLK->Q at most PUSHOUT
    above its relaxed value.  A relaxed copy gives that value; a coarse
    grid, then a fine one across its boundary, the separation."""
    from .characterise import CSLEWS, PUSHOUT
    from .extract import cell_pex
    cond = corner_condition(corner)
    netlist = netlist or cell_pex(cell, spec.ROOT)
    v, up = cond.vdd, family.endswith("rise")
    captured = up if family.startswith("setup") else 1 - up      # Q after e1
    edge = "RISE" if captured else "FALL"
    # the relaxed delay
    text, e1 = _con_deck(cell, cond, netlist, family, [1.5], CSLEWS[0], CSLEWS[0],
                         [f"meas tran d{{n}} WHEN v({{q}})={v / 2:g} {edge}=1 TD={1.5 * CON_PER - 0.5:g}n"])
    relaxed = meas(text, ["d0"], Path(work) / "relaxed", netlist)["d0"] * 1e9 - e1
    limit = e1 + relaxed * (1 + PUSHOUT)

    def passes(taus, tag):
        probes = [f"meas tran a{{n}} find v({{q}}) at={e1 - 0.3:g}n", f"meas tran b{{n}} find v({{q}}) at={limit:g}n",
                  f"meas tran c{{n}} find v({{q}}) at={2 * CON_PER + 0.4:g}n"]
        text, _ = _con_deck(cell, cond, netlist, family, taus, CSLEWS[0], CSLEWS[0], probes)
        got = meas(text, [f"{x}{n}" for n in range(len(taus)) for x in "abc"], Path(work) / tag, netlist)
        lvl = lambda x: x > v / 2
        return [lvl(got[f"a{n}"]) != captured and lvl(got[f"b{n}"]) == captured and lvl(got[f"c{n}"]) == captured
                for n in range(len(taus))]

    taus = list(np.linspace(*CON_SPAN, 25))
    ok = passes(taus, "coarse")
    if not ok[-1] or all(ok):
        raise SimulationError(f"{work}: {cell} {corner} {family}: no boundary in {CON_SPAN} ns ({ok})")
    k = max(i for i, o in enumerate(ok) if not o)
    taus = list(np.linspace(taus[k], taus[k + 1], 21))
    ok = passes(taus, "fine")
    k = max((i for i, o in enumerate(ok) if not o), default=-1)
    return taus[k + 1] if k >= 0 else taus[0]


def constraint_within(lib, ref):
    """A constraint's tolerance: CON_TOL_NS + 10 % of the reference (the
    characteriser's bisection ends within 5 ps)."""
    return abs(lib - ref) <= CON_TOL_NS + 0.10 * abs(ref)


def check_constraints(text, cell, corner, work):
    """Every setup and hold family of a flop at the tables' first point
    within constraint_within of constraint()."""
    bad = []
    for fam, (ttype, kind) in FAMILIES.items():
        lib = float(liberty_table(text, cell, "D", "CLK", kind, ttype)[2][0][0])
        ref = constraint(cell, corner, fam, Path(work) / fam)
        if not constraint_within(lib, ref):
            bad.append(f"{corner} {cell} {fam}: Liberty {lib:.4g} ns, re-simulated {ref:.4g} ns")
    return bad


def corner_of(cell):
    """The corner a cell's simulated checks run at, turning from cell to
    cell (in name order) so every corner is tried for every kind of entry."""
    return list(spec.CORNERS)[sorted(STIMULI).index(cell) % len(spec.CORNERS)]


RESULT = spec.ROOT / "reports" / "libcheck.json"
COMMAND = "python -m mcs.crosscheck library --write"


def committed_texts():
    """{corner: the committed Liberty text}."""
    from .liberty import LIBNAME
    return {k: (spec.ROOT / "lib" / f"{LIBNAME}_{spec.CORNERS[k]['liberty']}.lib").read_text() for k in spec.CORNERS}


def cell_findings(texts, cell, work):
    """Every check of a library that bears on `cell`: corner order and edge
    sense of its delays, its arc at arc_point, a flop's setup and hold."""
    corner = corner_of(cell)
    bad = corner_order(texts, [cell]) + edge_sense(texts, [cell])
    bad += check_arc(texts[corner], cell, corner, Path(work) / "arc")
    if spec.CELLS[cell]["kind"] == "dff":
        bad += check_constraints(texts[corner], cell, corner, Path(work) / "con")
    return bad


def library_findings(texts, work, cells=None):
    """{cell: its findings} for every timed cell."""
    return {c: cell_findings(texts, c, Path(work) / c) for c in (cells or sorted(STIMULI))}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    pt = sub.add_parser("point", help="one table point against a converged reference")
    pt.add_argument("cell", choices=sorted(STIMULI))
    pt.add_argument("corner", choices=list(spec.CORNERS))
    pt.add_argument("slew", type=float)
    pt.add_argument("load", type=float)
    pt.add_argument("--lib", help="Liberty file (default: the library's at the corner)")
    lb = sub.add_parser("library", help="every check of the committed library")
    lb.add_argument("--write", action="store_true", help=f"write {RESULT.relative_to(spec.ROOT)}")
    a = ap.parse_args(argv)
    if a.what == "library":
        found = library_findings(committed_texts(), spec.ROOT / "build" / "crosscheck" / "library")
        for c, bad in found.items():
            print(f"{c}: {'ok' if not bad else ''}" + "".join(f"\n  {b}" for b in bad))
        if a.write:
            write_atomic(RESULT, json.dumps({"command": COMMAND, "cells": found}, indent=1) + "\n")
        return 0
    text = Path(a.lib).read_text() if a.lib else committed_texts()[a.corner]
    related, out = pins(a.cell)
    ref, step, moves = converged(a.cell, a.corner, a.slew, a.load,
                           spec.ROOT / "build" / "crosscheck" / f"{a.cell}_{a.corner}_{a.slew}_{a.load}")
    bad = 0
    for k in KINDS:
        lib_v = liberty_value(text, a.cell, out, related, k, a.slew, a.load)
        ok = within(lib_v, ref[k])
        bad += not ok
        print(f"{a.cell} {a.corner} {related}->{out} {k} slew {a.slew} load {a.load}: Liberty {lib_v:.5g} ns, "
              f"independent {ref[k]:.4f} ns ({step:g} ps step, halving moved it {moves[k] * 100:.2f} %): "
              f"{'ok' if ok else 'OFF'}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
