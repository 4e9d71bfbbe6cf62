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

    python -m mcs.crosscheck CELL CORNER SLEW_NS LOAD_PF [--lib FILE]
"""
import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spec
from .arcs import period_ns   # the tables' clock period: a dynamic node's leak is part of the delay
from .simulate import SimulationError, corner_condition, deck_time, run_meas, subckt_ports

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
    toggled: tuple = ()          # ((pin, ...), "rise" | "fall"): pins toggled together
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
           # D flops: D toggles on the falling edge, so Q toggles on every rising one
           **{f"mcs_{k}_{d}": (Stimulus("CLK", "Q", {"RESET_B": 1} if k.startswith("dfr") else {}, (("D",), "fall"),
                                        out_period=2),)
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
        at = starts if on == "rise" else [t + per / 2 for t in starts]
        lines.append(f"Btog tog 0 {_wave([(t, ramp) for t in at], v, 0)}")
        nodes.update({p: "tog" for p in moving})
    ports = subckt_ports(netlist, cell)
    lines.append(f"X1 {' '.join(nodes.get(p, f'nc_{p}') for p in ports)} {cell}")
    # each output edge's 50 % crossing (7 digits: 0.01 ps at 100 ns), then the
    # nearest 20 and 80 % crossings of its direction around it (a glitch that
    # crosses one of them but not 50 % is no edge)
    meas = []
    for up, tag in ((True, "r"), (False, "f")):
        edge = "RISE" if up else "FALL"
        a, b = (LO, HI) if up else (HI, LO)
        for k in (1, 2):
            t50 = f"t{tag}50_{k}"
            meas += [f"meas tran {t50} WHEN v(out)={MID * v:.6g} {edge}={k} TD={t0:.6g}n",
                     f"let w{tag}_{k} = {t50} - {per / 2:.6g}e-9",
                     f"meas tran t{tag}a_{k} WHEN v(out)={a * v:.6g} {edge}=LAST FROM=$&w{tag}_{k} TO=$&{t50}",
                     f"meas tran t{tag}b_{k} WHEN v(out)={b * v:.6g} {edge}=1 TD=$&{t50}"]
    text = (f"* independent arc {cell} {cond.name} slew {slew} ns load {load} pF step {step_ps} ps\n"
            f".include {Path(netlist).resolve()}\n.lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n"
            + "\n".join(lines) + f"\n.tran {step_ps / 10:g}p {n * per:g}n 0 {step_ps:g}p\n"
            ".control\nrun\n" + "\n".join(meas) + "\n.endc\n.end\n")
    return text, {"rise": rises, "fall": [t + per / 2 for t in rises]}


def _run(text, work):
    """Every crossing time of the deck, ns."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "arc.cir").write_text(text)
    names = [f"t{tag}{x}_{k}" for tag in "rf" for x in ("50", "a", "b") for k in (1, 2)]
    return {k: v * 1e9 for k, v in run_meas(work / "arc.cir", names).items()}


def measure(cell, corner, slew, load, work, step_ps, netlist=None):
    """{cell_rise, cell_fall, rise_transition, fall_transition} in ns at one
    table point: the slowest of each kind over the cell's stimuli."""
    from .extract import cell_pex
    netlist = netlist or cell_pex(cell, spec.ROOT)
    each = [measure_one(cell, stim, corner, slew, load, Path(work) / str(k), step_ps, netlist)
            for k, stim in enumerate(STIMULI[cell])]
    return {key: max(m[key] for m in each) for key in KINDS}


def measure_one(cell, stim, corner, slew, load, work, step_ps, netlist):
    """measure() of one stimulus, each output edge timed from the last
    related-pin edge of its kind before it: the second rise and fall of the
    measured window, which must agree with the first within STEADY."""
    cond = corner_condition(corner)
    text, edges = deck(cell, stim, cond, netlist, slew, load, step_ps)
    got = _run(text, Path(work))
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
    lines, meas, copies = [], [], []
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
                meas += [f"meas tran p{n}_{k} avg i({src}) from={t1 - LEAK_WINDOW:g}n to={t1:g}n"
                         for k, src in enumerate(srcs)]
                meas += [f"meas tran q{n}_{k} find v(o{n}_{p.lower()}) at={t1:g}n" for k, p in enumerate(outputs)]
                copies.append((st, len(srcs), t1))
    tstop = max(t for *_, t in copies) + step_ns
    text = (f"* independent held-state leakage {cell} {cond.name}\n.include {Path(netlist).resolve()}\n"
            f".lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n" + "\n".join(lines) +
            f"\n.tran {step_ns / 100:g}n {tstop:g}n 0 {step_ns:g}n\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n.end\n")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "leak.cir").write_text(text)
    got = run_meas(work / "leak.cir", [m.split()[2] for m in meas])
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
    body = _cell_body(text, cell)
    return {w: float(x) for x, w in re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]*)";', body)}


# ---------------------------------------------------------------- Liberty
def _template_indices(text):
    """{template: (index_1, index_2 or None)} of a Liberty text."""
    out = {}
    for m in re.finditer(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.S):
        idx = [[float(x) for x in i.split(",")] for i in re.findall(r'index_\d \("([^"]*)"\)', m.group(2))]
        out[m.group(1)] = (idx[0], idx[1] if len(idx) > 1 else None)
    return out


def _cell_body(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else None]


def liberty_table(text, cell, pin, related, kind):
    """(index_1, index_2, values) of table `kind` in the timing group of
    `pin` related to `related` (the group's own index_1/2 if it gives them)."""
    templates = _template_indices(text)
    body = _cell_body(text, cell)
    pm = re.search(rf"\n    pin \({pin}\) \{{", body)
    if not pm:
        raise KeyError(f"{cell}: no pin {pin}")
    pin_body = body[pm.end():]
    nxt = re.search(r"\n    pin \(", pin_body)
    pin_body = pin_body[:nxt.start()] if nxt else pin_body
    for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin_body, re.S):
        g = tm.group(1)
        if re.search(rf'related_pin : "{related}"', g):
            km = re.search(rf"{kind} \((\w+)\) \{{\s*((?:index_\d[^;]*;\s*)*)values \(([^;]*)\);", g)
            if km:
                i1, i2 = templates[km.group(1)]
                own = dict(re.findall(r'(index_\d) \("([^"]*)"\)', km.group(2)))
                i1 = [float(x) for x in own["index_1"].split(",")] if "index_1" in own else i1
                i2 = [float(x) for x in own["index_2"].split(",")] if "index_2" in own else i2
                rows = np.array([[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', km.group(3))])
                return i1, i2, rows
    raise KeyError(f"{cell}: no {kind} on {pin} related to {related}")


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


def main(argv=None):
    from . import liberty
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(STIMULI))
    ap.add_argument("corner", choices=list(spec.CORNERS))
    ap.add_argument("slew", type=float)
    ap.add_argument("load", type=float)
    ap.add_argument("--lib", help="Liberty file (default: the library's at the corner)")
    a = ap.parse_args(argv)
    lib = Path(a.lib or spec.ROOT / "lib" / f"{liberty.LIBNAME}_{spec.CORNERS[a.corner]['liberty']}.lib")
    text = lib.read_text()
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
