"""NLDM characterisation of edge-triggered flops with ngspice (mcs.simulate's
deck writer and runner).  Every ngspice run is a batch of independent copies
of the cell (one per load, or per data offset / pulse width of a sweep), and
the runs of a corner go in parallel.

Measurements follow the kit's Liberty conventions: delays 50 %-50 %,
transitions 20 %-80 % (an input slew s is a linear ramp of s/0.6 rail to
rail), energies in pJ per event, setup/hold/pulse width as the smallest value
at which the flop still captures and CLK->Q grows by at most PUSHOUT.

    python -m mcs.characterise CELL [--corner typ] [--kit sg13g2_dfrbpq_1]
"""
import argparse
import hashlib
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import holdtime, simulate, spec
from .build import write_atomic
from .extract import cell_pex, layout_digest
from .simulate import Condition, SimulationError, multi_deck, run_meas, run_ngspice, subckt_ports

ROOT = simulate.ROOT
# The kit's table indices (sg13g2_stdcell, TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4), ns and pF.
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CSLEWS = [0.0186, 0.51636, 1.263, 2.5074]
# CLK slews of our TSPC flops.  A slow clock ramp leaves both TSPC stages
# partly open at once: at mos_ff 1.32 V -40 C CLK->Q rise (1 fF) falls from
# 76 ps at a 1.263 ns CLK slew to 23 ps at 1.6 ns and turns negative at 2 ns
# (Q moves before CLK reaches 50 %; reports/clock_slew_limit.md), and an
# earlier characterisation found no capture at 2.5074 ns.  The CLK index
# stops at the kit's 1.263 ns point at every corner; Liberty max_transition
# on CLK is its last value.
CLK_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263]
CLK_CSLEWS = [0.0186, 0.4334, 0.8482, 1.263]
CORNERS = {k: (simulate.corner_condition(k), c["liberty"]) for k, c in spec.CORNERS.items()}
if CLK_SLEWS[-1] != spec.LIMITS["flop_clk_max_transition_ns"]:
    raise spec.SpecError(f"{spec.PATH}: limits.flop_clk_max_transition_ns must be the last CLK index "
                         f"point of mcs.characterise ({CLK_SLEWS[-1]} ns)")
PUSHOUT = 0.10          # constraint criterion: CLK->Q at most 10 % above its relaxed value
SWEEP = 8               # copies per sweep family and pass (coarse, then fine)
RESOLUTION = 0.01       # ns: the fine passes stop when every bracket is this narrow (midpoint within 5 ps)
FINE_PASSES = 3         # at most: a coarse step of 0.57 ns (a 4 ns window) narrows to 2 ps in 3
# 2: a fine pass where every point passes puts the boundary at its low end (1 kept the
# coarse bracket: mcs_dfftspc_1's hold_fall read 0 ps, the midpoint of -46..46 ps, for -45 ps)
SWEEP_METHOD = 2
CONSTRAINT_LOAD = 0.005  # pF on Q while measuring constraints
D_EDGE = 0.05           # ns, data ramp in the delay runs
LO, MID, HI = spec.THRESHOLDS   # 0.2, 0.5, 0.8 of VDD
FULL = 1 / round(HI - LO, 6)   # rail-to-rail ramp per 20-80 % slew (rounded: 0.8 - 0.2 is not 0.6 in floats)
VERSION = 4             # bump when a measurement changes meaning (3: held-state leakage; 4: sign-off bench check)
# largest transient steps, ns (spec [characterisation]): runs that time output
# edges, and the capture searches and state drive-ins
TIMING_STEP = spec.CHARACTERISATION["timing_step_ps"] * 1e-3
SEARCH_STEP = spec.CHARACTERISATION["search_step_ps"] * 1e-3


@dataclass(frozen=True)
class Flop:
    """What the characteriser needs of a positive-edge flop."""
    cell: str
    netlist: Path
    ports: tuple
    clk: str = "CLK"
    d: str = "D"
    q: str = "Q"
    ties: tuple = ()     # ((port, 0|1), ...) e.g. RESET_B high
    reset: str = None    # active-low asynchronous clear (characterised), else None
    clk_slews: tuple = tuple(CLK_SLEWS)     # delay-table CLK index
    clk_cslews: tuple = tuple(CLK_CSLEWS)   # constraint-table CLK index
    gds: Path = None     # our cells: the layout the netlist was extracted from (keys the cache)

    def inst(self, name, nodes):
        """An instance line; `nodes` maps our roles to nets, ties and rails fill the rest
        (the reset, when not driven, is held inactive at VDD)."""
        m = {self.clk: nodes["clk"], self.d: nodes["d"], self.q: nodes["q"],
             "VDD": nodes.get("vdd", "vdd"), "VSS": "0"}
        m.update({p: (m["VDD"] if v else "0") for p, v in self.ties})
        if self.reset:
            m[self.reset] = nodes.get("rst", nodes.get("vdd", "vdd"))
        return f"X{name} {' '.join(m.get(p, f'nc_{name}_{p}') for p in self.ports)} {self.cell}"


def our_flop(cell):
    pex = cell_pex(cell, ROOT)
    ports = tuple(subckt_ports(pex, cell))
    return Flop(cell, pex, ports, reset="RESET_B" if "RESET_B" in ports else None,
                gds=ROOT / "build" / cell / f"{cell}.gds")


def kit_flop(cell):
    """A kit flop on the kit's own indices (its Liberty is the reference)."""
    netlist, ports, ties = simulate.kit_flop(cell)
    return Flop(cell, Path(netlist), tuple(ports), ties=tuple(sorted(ties.items())),
                clk_slews=tuple(SLEWS), clk_cslews=tuple(CSLEWS))


def task_kind(name):
    """The kind of a batch from its name: delay3 -> delay, cons0_1 -> cons."""
    return re.match(r"[a-z]+", name).group(0)


def kind_settings(flop):
    """{kind: the settings its batches depend on}: a batch is re-run when its
    own kind's settings change, not another's."""
    search = [PUSHOUT, SWEEP, RESOLUTION, FINE_PASSES, CONSTRAINT_LOAD, D_EDGE, SEARCH_STEP, SWEEP_METHOD]
    return {"delay": [list(flop.clk_slews), LOADS, D_EDGE, TIMING_STEP, DELAY_PHASES, DELAY_PAIRS, STEADY],
            "clear": [SLEWS, LOADS, D_EDGE, TIMING_STEP],
            "cons": [CSLEWS, list(flop.clk_cslews)] + search, "rec": [CSLEWS, list(flop.clk_cslews)] + search,
            "mpw": [list(flop.clk_cslews)] + search, "rpw": [CSLEWS] + search,
            "leakage": [LEAK_PERIOD, LEAK_EDGE, LEAK_WINDOW, LEAK_STEP, HISTORIES,
                        {k: leak_read_ns(flop.cell, c) for k, (c, _) in CORNERS.items()}],
            "phases": [spec.SIGNOFF]}


def _digest(flop, settings):
    h = hashlib.sha256(layout_digest(flop.gds, flop.cell).encode() if flop.gds else Path(flop.netlist).read_bytes())
    h.update(json.dumps([flop.ports, flop.ties, flop.reset, VERSION, settings]).encode())
    return h.hexdigest()[:16]


def fingerprint(flop, task=None):
    """Changes when the netlist or the characteriser's settings change (bump
    VERSION when a measurement changes meaning); with `task`, only that
    batch's kind's settings count (the batch cache key)."""
    ks = kind_settings(flop)
    return _digest(flop, ks if task is None else [task_kind(task), ks[task_kind(task)]])


# ---------------------------------------------------------------- waveforms
def pwl(points):
    """PWL text from (t ns, v V) points."""
    return "PWL(" + " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points) + ")"


def ramps(v0, edges, vdd):
    """Points of a signal starting at v0 (0/1) with (t50 ns, ramp ns) edges."""
    pts, level = [(0.0, v0 * vdd)], v0
    for t50, r in edges:
        pts += [(t50 - r / 2, level * vdd), (t50 + r / 2, (1 - level) * vdd)]
        level = 1 - level
    return pts


def pulse(t_a, width, r, high, vdd):
    """A clock pulse (high or low) of 50 %-50 % width after a first edge at
    t_a; clipped to a triangle when narrower than its ramps."""
    lo, hi = (0, vdd) if high else (vdd, 0)
    t_b = t_a + width
    if width >= r:
        return [(0, lo), (t_a - r / 2, lo), (t_a + r / 2, hi), (t_b - r / 2, hi), (t_b + r / 2, lo)]
    peak = lo + (hi - lo) * (width + r) / (2 * r)
    return [(0, lo), (t_a - r / 2, lo), ((t_a + t_b) / 2, peak), (t_b + r / 2, lo)]


def cross(t, v, level, t0, rising=None):
    """First crossing of level after t0 (ns), linear interpolation; None if none."""
    i = np.flatnonzero(t >= t0)
    d = v[i] - level
    s = (d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0) if rising is False \
        else np.sign(d[:-1]) * np.sign(d[1:]) <= 0
    j = np.flatnonzero(s)
    if not len(j):
        return None
    a = i[j[0]]
    return t[a] + (level - v[a]) * (t[a + 1] - t[a]) / (v[a + 1] - v[a])


def energy(t, p, t0, t1):
    """Integral of p over [t0, t1] (t in ns, p in W) in pJ."""
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(p[m], t[m]) * 1e3)


def run(flop, cond, body, tstop, vectors, work, tmax=SEARCH_STEP):
    """One batch: returns (t ns, {vector: array}); `tmax` is the largest step
    (ns): TIMING_STEP where output edges are timed."""
    return run_deck(flop.cell, flop.netlist, cond, body, tstop, vectors, work, tmax)


def run_deck(title, netlist, cond, body, tstop, vectors, work, tmax=SEARCH_STEP):
    work.mkdir(parents=True, exist_ok=True)
    deck = multi_deck(work / "bench.cir", title, [netlist], cond, body,
                      tmax * 1e-10, tstop * 1e-9, tmax * 1e-9, vectors)
    cols = run_ngspice(deck, tstop * 1e-9)
    if not np.all(np.isfinite(cols)):
        raise SimulationError(f"{deck}: output is not finite")
    return cols[0] * 1e9, dict(zip(vectors, cols[1:]))


# ---------------------------------------------------------------- delay, power, caps, leakage
# D in the delay runs: cycle 0 loads 0, then Q toggles in pairs of cycles
# (a rise, a fall), D moving a quarter of the clock period after the rising
# edge (in the high phase) for DELAY_PAIRS pairs, then three quarters (in
# the low phase).  Where D moved sets the delay at slow clock edges
# (mcs_dfftspc_1 fast, 1.263 ns: Q rises 34 ps after CLK, 60 with D moved
# at the falling edge, 76), so each kind's table is its slowest; the last
# two pairs of a phase must agree within STEADY (the first is its
# drive-in).  A last cycle holds 0 (passive clock power).
DELAY_PHASES = (0.25, 0.75)
DELAY_PAIRS = 2
STEADY = 0.01


def steady(first, second):
    """Two successive (delay, transition) of one kind agree within STEADY."""
    return all(abs(b / a - 1) < STEADY for a, b in zip(first, second))


def slowest_pair(pairs):
    """(the slowest delay, the slowest transition) of (delay, transition)
    pairs, each kind on its own (as a Liberty table takes them)."""
    return max(d for d, _ in pairs), max(t for _, t in pairs)


def delay_batch(flop, cond, slew, work):
    """Seven loads at one clock slew, D as above: per kind the slowest of
    the phases; energies and input caps from the last phase's last pair."""
    v, r = cond.vdd, slew * FULL
    h = r + (12.0 if cond.corner != "mos_ss" else 20.0)   # half period, ns: 0.3 pF settles
    moves = [(f, b) for f in DELAY_PHASES for _ in range(DELAY_PAIRS) for b in (1, 0)]
    n = len(moves) + 2
    edge = [(2 * c + 1) * h + r / 2 for c in range(n)]    # rising CLK 50 % points
    d = [0] + [b for _, b in moves] + [0]
    clk = ramps(0, [(h * m + r / 2, r) for m in range(1, 2 * n)], v)
    d_at = [(edge[c] + f * 2 * h, D_EDGE) for c, (f, _) in enumerate(moves)]   # before edge c + 1
    lines = [f"Vclk clk 0 {pwl(clk)}", f"Vd d 0 {pwl(ramps(0, d_at, v))}"]
    for j, c in enumerate(LOADS):
        lines += [f"Vdd{j} vdd{j} 0 {v}", f"Cl{j} q{j} 0 {c}p",
                  flop.inst(f"d{j}", {"clk": "clk", "d": "d", "q": f"q{j}", "vdd": f"vdd{j}"})]
    vec = ["v(clk)", "i(vclk)", "i(vd)"] + [f"v(q{j})" for j in range(7)] + [f"i(vdd{j})" for j in range(7)]
    tstop = 2 * n * h
    t, w = run(flop, cond, "\n".join(lines), tstop, vec, work, TIMING_STEP)
    res = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power")}
    for j, c in enumerate(LOADS):
        q, p = w[f"v(q{j})"], -w[f"i(vdd{j})"] * v
        for k, e in enumerate(edge):     # Q holds D's value by the falling edge
            if abs(float(np.interp(e + h - r / 2 - 0.5, t, q)) - d[k] * v) > 0.1 * v:
                raise SimulationError(f"{work}: Q is not {d[k]} after the clock edge at {e:.3f} ns, load {c} pF")
        for key, up in (("rise", 1), ("fall", 0)):
            per_phase = []
            for f in DELAY_PHASES:
                got = []
                for x in [1 + i for i, m in enumerate(moves) if m == (f, up)][-2:]:
                    e = edge[x]
                    t50 = cross(t, q, MID * v, e - r / 2, bool(up))
                    t20, t80 = cross(t, q, LO * v, e - r / 2, bool(up)), cross(t, q, HI * v, e - r / 2, bool(up))
                    if None in (t50, t20, t80) or t50 > e + h:
                        raise SimulationError(f"{work}: no Q {key} after clock edge at {e:.3f} ns, load {c} pF")
                    got.append((t50 - e, abs(t80 - t20)))
                (d0, s0), (d1, s1) = got
                if not steady((d0, s0), (d1, s1)):
                    raise SimulationError(f"{work}: Q {key} not steady (D at {f} of the period), load {c} pF: "
                                          f"delay {d0:.4f} then {d1:.4f} ns, transition {s0:.4f} then {s1:.4f} ns")
                per_phase.append((d1, s1))
            slow_d, slow_s = slowest_pair(per_phase)
            res[f"cell_{key}"].append(slow_d)
            res[f"{key}_transition"].append(slow_s)
        # event energies, each from its clock edge to the falling one; leakage
        # (pW, nanowatts at most) is left in: < 0.1 % of them
        e1, e2, e3 = edge[n - 3], edge[n - 2], edge[n - 1]
        res["rise_power"].append(energy(t, p, e1 - r / 2, e1 - r / 2 + h - 0.2) - c * v * v)
        res["fall_power"].append(energy(t, p, e2 - r / 2, e2 - r / 2 + h - 0.2))
        if j == 0:
            clk_rise = energy(t, p, e3 - r / 2, tstop - 0.1)
            clk_fall = energy(t, p, e3 - r / 2 - h, e3 - r / 2 - 0.2)
    # input capacitance: charge from the source on its rising ramp, per copy
    iclk, idd = -w["i(vclk)"], -w["i(vd)"]
    c_clk = float(np.trapezoid(iclk[(t >= e1 - r) & (t <= e1 + r)], t[(t >= e1 - r) & (t <= e1 + r)])) * 1e3 / v / 7
    d_up = d_at[n - 4][0]
    md = (t >= d_up - D_EDGE) & (t <= d_up + D_EDGE)
    c_d = float(np.trapezoid(idd[md], t[md])) * 1e3 / v / 7
    return res, {"clk_rise_power": clk_rise, "clk_fall_power": clk_fall, "cap_clk": c_clk, "cap_d": c_d}


# Leakage of a held state (spec [characterisation]).  Each input state is
# driven in in four histories (three or four clock cycles; the data inputs
# at their level throughout, or at the other one until a period after the
# clock is parked), so every output state those inputs allow is reached,
# and the transient runs on: the leakage is the mean power a copy draws
# from VDD and from the inputs held high (their gate leakage, as a Liberty
# counts it) over the LEAK_WINDOW before the read time.  A state is its
# inputs and its outputs (`when` names both, as the kit's Liberty does for
# its flops: a divide-by-2 with CLK high draws 15x more with one Q than
# with the other); histories that end in the same pin state but differ
# inside keep the largest.  A TSPC cell's dynamic nodes drift for
# microseconds after the last edge and draw current while they do; an
# operating point of the state frozen 20 ns after its last edge (the method
# before) held a node at 0.88 V where it was still settling, and read its
# crowbar current: 22 to 42x the state's.  Every output must hold the level
# it took after the drive-in.
LEAK_PERIOD = spec.CHARACTERISATION["leakage_clock_ns"]          # ns
LEAK_EDGE = spec.CHARACTERISATION["leakage_edge_ps"] * 1e-3      # ns
LEAK_READ = spec.CHARACTERISATION["leakage_read_us"] * 1e3      # ns
LEAK_WINDOW = spec.CHARACTERISATION["leakage_window_us"] * 1e3  # ns
LEAK_STEP = spec.CHARACTERISATION["leakage_step_ns"]             # ns
HISTORIES = [(cycles, flip) for cycles in (3, 4) for flip in (0, 1)]


def leak_read_ns(cell, cond):
    """When a state is read (ns): LEAK_READ, or half the period of the
    cell's lowest clock at `cond` where one was measured there and that is
    sooner (in use its dynamic nodes are refreshed by then)."""
    if not spec.CELLS.get(cell, {}).get("dynamic"):
        return LEAK_READ
    mhz = holdtime.data(cell)["mhz"].get(cond.name)
    return LEAK_READ if mhz is None else min(LEAK_READ, float(f"{0.5e3 / mhz:.6g}"))


def when(levels):
    """A Liberty `when` of {pin: 0/1}, in the given order."""
    return "&".join(("" if b else "!") + p for p, b in levels.items())


def held_leakage(title, netlist, cond, states, clock, place, work, read_ns):
    """{when: pW} of every held state reached from the input states
    `states` ({pin: 0/1} each), one copy per input state and history on its
    own supply, read as above `read_ns` after the data settle.
    `place(n, {pin: net}, vdd)` returns copy n's instance line and {output
    pin: net}.  SimulationError if an output does not hold or a state draws
    no power."""
    v, per = cond.vdd, LEAK_PERIOD
    work.mkdir(parents=True, exist_ok=True)
    lines, meas, copies = [], [], []
    for st in states:
        for cycles, flip in HISTORIES:
            n = len(copies)
            park = (cycles + 0.5) * per          # the clock's last edge
            settled = park + per                 # the data take their level
            nets = {}
            for pin, b in st.items():
                if pin == clock:
                    edges = [(t, LEAK_EDGE) for k in range(cycles) for t in ((k + 0.5) * per, (k + 1) * per)]
                    edges += [(park, LEAK_EDGE)] if b else []
                    wave = pwl(ramps(0, edges, v))
                else:
                    wave = pwl(ramps(b ^ flip, [(settled, LEAK_EDGE)] if flip else [], v))
                nets[pin] = f"{pin.lower()}{n}"
                lines.append(f"V{nets[pin]} {nets[pin]} 0 {wave}")
            inst, outs = place(n, nets, f"vdd{n}")
            lines += [f"Vdd{n} vdd{n} 0 {v}", inst]
            sources = [f"vdd{n}"] + [f"v{nets[p]}" for p, b in st.items() if b]
            t_read = settled + read_ns
            meas += [f"meas tran p{n}_{k} avg i({src}) from={t_read - LEAK_WINDOW:g}n to={t_read:g}n"
                     for k, src in enumerate(sources)]
            meas += [f"meas tran o{n}_{k}_{at} find v({net}) at={t:g}n"
                     for k, net in enumerate(outs.values()) for at, t in (("set", settled + per), ("read", t_read))]
            copies.append((st, len(sources), list(outs), t_read))
    tstop = max(c[-1] for c in copies) + LEAK_STEP
    deck = work / "leak.cir"
    deck.write_text(f"* {title}, held states, {cond.name}\n.include {Path(netlist).resolve()}\n"
                    f".lib cornerMOSlv.lib {cond.corner}\n.temp {cond.temp}\n" + "\n".join(lines) +
                    f"\n.tran {LEAK_STEP / 100:g}n {tstop:g}n 0 {LEAK_STEP:g}n\n.control\nrun\n"
                    + "\n".join(meas) + "\n.endc\n.end\n")
    got = run_meas(deck, [m.split()[2] for m in meas])
    level = lambda x: 1 if x > (0.5 + simulate.LOGIC_MARGIN) * v else 0 if x < (0.5 - simulate.LOGIC_MARGIN) * v else None
    res = {}
    for n, (st, k_src, outs, t_read) in enumerate(copies):
        held = {}
        for k, pin in enumerate(outs):
            a, b = got[f"o{n}_{k}_set"], got[f"o{n}_{k}_read"]
            if level(a) is None or level(a) != level(b):
                raise SimulationError(f"{deck}: {when(st)} (copy {n}): {pin} went from {a:.3g} V after the drive-in "
                                      f"to {b:.3g} V at {t_read:g} ns: the state does not hold")
            held[pin] = level(a)
        res.setdefault(when({**st, **held}), []).append(-sum(got[f"p{n}_{k}"] for k in range(k_src)) * v * 1e12)
    res = greatest(res)
    if any(x <= 0 for x in res.values()):
        raise SimulationError(f"{deck}: a held state draws no power: {res}")
    return dict(sorted(res.items()))


def greatest(per_state):
    """{state: the greatest of its values}: a state reached by several
    histories leaks the most any of them leaves it drawing."""
    return {k: max(v) for k, v in per_state.items()}


def leakage_batch(flop, cond, work):
    """held_leakage of every input state of the flop."""
    pins = [flop.clk, flop.d] + ([flop.reset] if flop.reset else [])
    role = {flop.clk: "clk", flop.d: "d", flop.reset: "rst"}
    states = [dict(zip(pins, ((k >> i) & 1 for i in reversed(range(len(pins)))))) for k in range(2 ** len(pins))]
    place = lambda n, nets, vdd: (flop.inst(f"l{n}", {**{role[p]: x for p, x in nets.items()}, "q": f"q{n}", "vdd": vdd}),
                                  {flop.q: f"q{n}"})
    return held_leakage(f"{flop.cell} leakage", flop.netlist, cond, states, flop.clk, place, work,
                        leak_read_ns(flop.cell, cond))


# ---------------------------------------------------------------- setup, hold, pulse width
FAMILIES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def constraint_batch(flop, cond, sd, sc, grids, work):
    """One copy per (family, offset).  Clock edge 0 loads the old value, edge 1
    (50 % at e1) is measured; tau is D-before-CLK for setup, D-after-CLK for
    hold, both 50 %-50 %.  Returns {family: [(tau, delay or None), ...]}."""
    v, rc, rd = cond.vdd, sc * FULL, sd * FULL
    span = max(max(abs(x) for x in g) for g in grids.values())
    h = rc + rd + span + 1.5
    e0, e1 = h + rc / 2, 3 * h + rc / 2
    clk = ramps(0, [(h + rc / 2, rc), (2 * h + rc / 2, rc), (3 * h + rc / 2, rc), (4 * h + rc / 2, rc)], v)
    pre = 2.5 * h + rc / 2     # mid low phase before edge 1
    lines, probes = [f"Vclk clk 0 {pwl(clk)}", f"Vdd vdd 0 {v}"], []
    for fam, taus in grids.items():
        up = fam.endswith("rise")       # the constrained D transition
        for i, tau in enumerate(taus):
            n = f"{fam[0]}{fam[-4]}{i}"
            if fam.startswith("setup"):       # old value !up, D goes to up at e1 - tau
                d = ramps(0 if up else 1, [(e1 - tau, rd)], v)
            else:                               # captured value !up set before; D goes to up at e1 + tau
                d = ramps(1 if up else 0, [(pre, rd), (e1 + tau, rd)], v)
            lines += [f"Vd{n} d{n} 0 {pwl(d)}", f"Cl{n} q{n} 0 {CONSTRAINT_LOAD}p",
                      flop.inst(n, {"clk": "clk", "d": f"d{n}", "q": f"q{n}"})]
            probes.append((fam, tau, f"v(q{n})"))
    tstop = 5 * h - 0.2     # before the third rising edge's effect on Q
    t, w = run(flop, cond, "\n".join(lines), tstop, [p for _, _, p in probes], work)
    out = {f: [] for f in grids}
    for fam, tau, p in probes:
        q = w[p]
        final = 1 if fam in ("setup_rise", "hold_fall") else 0   # expected after edge 1
        ok_before = (float(np.interp(e1 - rc / 2, t, q)) > v / 2) != bool(final)
        tq = cross(t, q, v / 2, e1 - rc / 2, bool(final))
        ok_after = float(np.interp(tstop, t, q)) > v / 2 if final else float(np.interp(tstop, t, q)) < v / 2
        out[fam].append((tau, tq - e1 if ok_before and ok_after and tq is not None else None))
    return out


def pulse_batch(flop, cond, sc, grids, work):
    """Narrow clock pulses: 'high' (edge 1 followed by a high pulse of width w,
    then low) must load D=1; 'low' (a low pulse of width w before the
    capturing edge) must load D=1 written during that pulse."""
    v, rc = cond.vdd, sc * FULL
    span = max(max(g) for g in grids.values())
    h = 2 * rc + span + 4.0
    lines, probes = [f"Vdd vdd 0 {v}"], []
    for kind, ws in grids.items():
        for i, wdt in enumerate(ws):
            n = f"{kind[0]}{i}"
            if kind == "high":   # edge0 loads 0; D=1 from 2.5h; pulse at 3h
                clk = pulse(h, h, rc, True, v) + pulse(3 * h, wdt, rc, True, v)[1:]
                d = ramps(0, [(2.5 * h, D_EDGE)], v)
                e1 = 3 * h
            else:               # high from h to 3h; D=1 from 2h; low pulse width w from 3h, rising edge after
                clk = pulse(h, 2 * h, rc, True, v)[:3] + pulse(3 * h, wdt, rc, False, v)[1:] + [(5 * h, v)]
                d = ramps(0, [(2 * h, D_EDGE)], v)
                e1 = 3 * h + wdt
            lines += [f"Vc{n} c{n} 0 {pwl(clk)}", f"Vd{n} d{n} 0 {pwl(d)}", f"Cl{n} q{n} 0 {CONSTRAINT_LOAD}p",
                      flop.inst(n, {"clk": f"c{n}", "d": f"d{n}", "q": f"q{n}"})]
            probes.append((kind, wdt, e1, f"v(q{n})"))
    tstop = 4.5 * h
    t, w = run(flop, cond, "\n".join(lines), tstop, [p for *_, p in probes], work)
    out = {k: [] for k in grids}
    for kind, wdt, e1, p in probes:
        q = w[p]
        tq = cross(t, q, v / 2, e1 - rc / 2, True)
        ok = float(np.interp(e1 - rc / 2 - 0.05, t, q)) < v / 2 and float(np.interp(tstop, t, q)) > v / 2
        out[kind].append((wdt, tq - e1 if ok and tq is not None else None))
    return out


def boundary(points, ref):
    """Smallest swept value from which every larger one passes (captured and
    delay <= ref * (1 + PUSHOUT)); (lo, hi) bracket, None at the grid's ends."""
    ok = [d is not None and d <= ref * (1 + PUSHOUT) for _, d in points]
    if all(ok) or not ok[-1]:
        return None
    k = max(i for i, o in enumerate(ok) if not o)
    return points[k][0], points[k + 1][0]


def sweep(batch, families, lo, hi, work, floor=None):
    """Coarse then fine sweeps of every family in one batch per pass (the
    coarse one widened when the boundary lies off the grid, the fine ones
    repeated until every bracket is within RESOLUTION); the bracket
    midpoint per family."""
    grids = {f: list(np.linspace(lo, hi, SWEEP)) for f in families}
    for attempt in range(4):
        res = batch(grids, work / f"coarse{attempt}")
        ref = {f: res[f][-1][1] for f in families}
        if any(r is None for r in ref.values()):
            raise SimulationError(f"{work}: no capture even at the most relaxed point")
        br = {f: boundary(res[f], ref[f]) for f in families}
        for f in families:   # passes everywhere down to the floor: the floor is the (tested) bound
            if br[f] is None and floor is not None and grids[f][0] <= floor and \
                    all(d is not None and d <= ref[f] * (1 + PUSHOUT) for _, d in res[f]):
                br[f] = (floor, floor)
        if all(br.values()):
            break
        lo, hi = lo - (hi - lo), hi + (hi - lo) * 0.5
        lo = lo if floor is None else max(lo, floor)
        grids = {f: list(np.linspace(lo, hi, SWEEP)) for f in families}
    else:
        raise SimulationError(f"{work}: no pass/fail boundary in [{lo:.3f}, {hi:.3f}] ns")
    for k in range(FINE_PASSES):
        if all(b - a <= RESOLUTION for a, b in br.values()):
            break
        fine = {f: list(np.linspace(a, b, SWEEP)) + [grids[f][-1]] for f, (a, b) in br.items()}
        res = batch(fine, work / f"fine{k}")
        for f in families:   # against this pass's own relaxed point: batches differ by ~2 %
            if res[f][-1][1] is None:
                raise SimulationError(f"{work}: no capture at the most relaxed point (fine pass {k})")
            b = boundary(res[f], res[f][-1][1])
            if b is None:    # every point passes: the boundary is just above the low end, which failed before
                b = (fine[f][0], fine[f][1])
            # a bracket outside the last one (a point at its edge that passed
            # there fails here, by timestep noise) is noise: keep the last one
            if br[f][0] <= b[0] and b[1] <= br[f][1]:
                br[f] = b
    return {f: (a + b) / 2 for f, (a, b) in br.items()}


# ---------------------------------------------------------------- asynchronous clear
def clear_batch(flop, cond, slew, work):
    """RESET_B falling (slew) -> Q falling, seven loads: CLK loads D=1, then
    RESET_B falls with CLK low.  Returns cell_fall, fall_transition lists."""
    v, r = cond.vdd, slew * FULL
    h = r + (12.0 if cond.corner != "mos_ss" else 20.0)
    clk = ramps(0, [(h, D_EDGE), (2 * h, D_EDGE)], v)
    e = 3 * h
    lines = [f"Vclk clk 0 {pwl(clk)}", f"Vd d 0 {v}", f"Vr rst 0 {pwl(ramps(1, [(e, r)], v))}", f"Vdd vdd 0 {v}"]
    for j, c in enumerate(LOADS):
        lines += [f"Cl{j} q{j} 0 {c}p", flop.inst(f"r{j}", {"clk": "clk", "d": "d", "q": f"q{j}", "rst": "rst"})]
    t, w = run(flop, cond, "\n".join(lines), 4 * h, [f"v(q{j})" for j in range(7)] + ["i(vr)"], work, TIMING_STEP)
    m = (t >= e - r) & (t <= e + r)
    res = {"clear_fall": [], "clear_fall_transition": [],   # input cap: charge the source takes back, per copy
           "cap": abs(float(np.trapezoid(w["i(vr)"][m], t[m]))) * 1e3 / v / 7}
    for j, c in enumerate(LOADS):
        q = w[f"v(q{j})"]
        if float(np.interp(e - r / 2, t, q)) < 0.9 * v:
            raise SimulationError(f"{work}: Q not high before the reset, load {c} pF")
        t50, t80, t20 = (cross(t, q, x * v, e - r / 2, False) for x in (MID, HI, LO))
        if None in (t50, t20, t80) or float(np.interp(4 * h, t, q)) > 0.1 * v:
            raise SimulationError(f"{work}: reset does not clear Q, load {c} pF")
        res["clear_fall"].append(t50 - e)
        res["clear_fall_transition"].append(t20 - t80)
    return res


def recovery_batch(flop, cond, sr, sc, grids, work):
    """RESET_B released (slew sr) tau before (recovery) or after (removal) the
    clock edge at e1 (slew sc), D=1.  Recovery passes when the edge loads the
    1 in time (CLK->Q within PUSHOUT), removal when Q stays 0 (pseudo-delay 0)."""
    v, rc, rr = cond.vdd, sc * FULL, sr * FULL
    span = max(max(abs(x) for x in g) for g in grids.values())
    h = rc + rr + span + 1.5
    e1 = 3 * h + rc / 2
    clk = ramps(0, [(h + rc / 2, rc), (2 * h + rc / 2, rc), (e1, rc), (4 * h + rc / 2, rc)], v)
    lines, probes = [f"Vclk clk 0 {pwl(clk)}", f"Vdd vdd 0 {v}", f"Vd d 0 {v}"], []
    for fam, taus in grids.items():
        for i, tau in enumerate(taus):
            n = f"{fam[:3]}{i}"
            t_rel = e1 - tau if fam == "recovery_rise" else e1 + tau
            lines += [f"Vr{n} r{n} 0 {pwl(ramps(0, [(t_rel, rr)], v))}", f"Cl{n} q{n} 0 {CONSTRAINT_LOAD}p",
                      flop.inst(n, {"clk": "clk", "d": "d", "q": f"q{n}", "rst": f"r{n}"})]
            probes.append((fam, tau, f"v(q{n})"))
    tstop = 5 * h - 0.2
    t, w = run(flop, cond, "\n".join(lines), tstop, [p for *_, p in probes], work)
    out = {f: [] for f in grids}
    for fam, tau, p in probes:
        q = w[p]
        low_before = float(np.interp(e1 - rc / 2, t, q)) < v / 2
        end_high = float(np.interp(tstop, t, q)) > v / 2
        if fam == "recovery_rise":
            tq = cross(t, q, v / 2, e1 - rc / 2, True)
            out[fam].append((tau, tq - e1 if low_before and end_high and tq is not None else None))
        else:
            out[fam].append((tau, 0.0 if low_before and not end_high and q.max() < v / 2 else None))
    return out


def reset_pulse_batch(flop, cond, sr, grids, work):
    """A low pulse of width w on RESET_B (slew sr) with CLK low and Q=1 must
    clear Q for good (pseudo-delay 0 when it does)."""
    v, rr = cond.vdd, sr * FULL
    span = max(grids["reset_low"])
    h = 2 * rr + span + 4.0
    lines, probes = [f"Vdd vdd 0 {v}", f"Vd d 0 {v}",
                     f"Vclk clk 0 {pwl(ramps(0, [(h / 2, D_EDGE), (h, D_EDGE)], v))}"], []
    for i, wdt in enumerate(grids["reset_low"]):
        n = f"p{i}"
        lines += [f"Vr{n} r{n} 0 {pwl(pulse(2 * h, wdt, rr, False, v) + [(4 * h, v)])}",
                  f"Cl{n} q{n} 0 {CONSTRAINT_LOAD}p", flop.inst(n, {"clk": "clk", "d": "d", "q": f"q{n}", "rst": f"r{n}"})]
        probes.append((wdt, f"v(q{n})"))
    tstop = 4 * h
    t, w = run(flop, cond, "\n".join(lines), tstop, [p for _, p in probes], work)
    out = {"reset_low": []}
    for wdt, p in probes:
        q = w[p]
        ok = float(np.interp(2 * h - rr, t, q)) > v / 2 and float(np.interp(tstop, t, q)) < 0.1 * v
        out["reset_low"].append((wdt, 0.0 if ok else None))
    return out


# ---------------------------------------------------------------- a corner
def tasks(flop, corner, work):
    """{name: callable} of every independent batch of one corner."""
    cond = CORNERS[corner][0]
    work = Path(work) / corner
    out = {}
    base = 1.0 if cond.corner != "mos_ss" else 2.0
    for i, sd in enumerate(CSLEWS):
        for j, sc in enumerate(flop.clk_cslews):
            span = base * (0.3 + 0.6 * (sd + sc))
            out[f"cons{i}_{j}"] = (lambda sd=sd, sc=sc, i=i, j=j, span=span: sweep(
                lambda g, wd: constraint_batch(flop, cond, sd, sc, g, wd), FAMILIES, -span, span,
                work / f"cons{i}_{j}"))
            if flop.reset:
                out[f"rec{i}_{j}"] = (lambda sd=sd, sc=sc, i=i, j=j, span=span: sweep(
                    lambda g, wd: recovery_batch(flop, cond, sd, sc, g, wd), ("recovery_rise", "removal_rise"),
                    -span, span, work / f"rec{i}_{j}"))
    for i, s in enumerate(flop.clk_slews):
        out[f"delay{i}"] = (lambda s=s, i=i: delay_batch(flop, cond, s, work / f"delay{i}"))
    for j, sc in enumerate(flop.clk_cslews):
        out[f"mpw{j}"] = (lambda sc=sc, j=j: sweep(
            lambda g, wd: pulse_batch(flop, cond, sc, g, wd), ("high", "low"), 0.02,
            base * (0.2 + 1.5 * sc * FULL), work / f"mpw{j}", floor=0.005))
    if flop.reset:
        for i, s in enumerate(SLEWS):
            out[f"clear{i}"] = (lambda s=s, i=i: clear_batch(flop, cond, s, work / f"clear{i}"))
        for j, sr in enumerate(CSLEWS):
            out[f"rpw{j}"] = (lambda sr=sr, j=j: sweep(
                lambda g, wd: reset_pulse_batch(flop, cond, sr, g, wd), ("reset_low",), 0.02,
                base * (0.2 + 1.5 * sr * FULL), work / f"rpw{j}", floor=0.005))
    out["leakage"] = lambda: leakage_batch(flop, cond, work / "leakage")
    if flop.gds:   # ours (the kit's flops are characterised as a reference for the method)
        out["phases"] = lambda: phase_check(flop, cond, work / "phases")
    return out


def cached(fn, path, fp):
    """fn() with its result kept in `path` (JSON) under the fingerprint `fp`:
    an interrupted or parallel run picks up what another already finished
    (a failure, raised or {"ok": False}, is not kept)."""
    hit = cached_result(path, fp)
    if hit is not None:
        return hit
    res = fn()
    if isinstance(res, dict) and res.get("ok") is False:
        return res     # a failed check is never cached: it is run again
    write_atomic(path, json.dumps({"fingerprint": fp, "result": res}))
    return json.loads(path.read_text())["result"]   # the same (JSON) form whether cached or not


def cached_result(path, fp):
    """The cached result at `path` if it carries fingerprint `fp`, else None."""
    try:
        d = json.loads(Path(path).read_text())
        return d["result"] if d["fingerprint"] == fp else None
    except (OSError, ValueError, KeyError):
        return None


def assemble_cached(jobs_list, work):
    """{(cell, corner): data} of those (flop, corner) whose every batch is
    already cached with the current fingerprint (nothing is simulated)."""
    out = {}
    for flop, corner in jobs_list:
        done = {}
        for name in tasks(flop, corner, Path(work) / flop.cell):
            r = cached_result(Path(work) / flop.cell / corner / name / "result.json", fingerprint(flop, name))
            if r is None:
                break
            done[name] = r
        else:
            out[(flop.cell, corner)] = assemble(flop, corner, done)
    return out


def characterise_many(jobs_list, work, jobs=None, subset=None, reverse=False):
    """Several (flop, corner) characterisations in one pool of `jobs` threads
    (each runs one ngspice at a time): corners and cells run in parallel.
    Every batch result is cached under work/<cell>/<corner>/<batch>/result.json
    by its own fingerprint (fingerprint(flop, batch)); `reverse` walks the batches from the other end, so
    a second process shares the work."""
    flat = []
    for flop, corner in jobs_list:
        for name, fn in tasks(flop, corner, Path(work) / flop.cell).items():
            if subset is None or name in subset:
                path = Path(work) / flop.cell / corner / name / "result.json"
                fp = fingerprint(flop, name)
                flat.append(((flop.cell, corner), name, lambda fn=fn, path=path, fp=fp: cached(fn, path, fp)))
    # in the order given (cell, corner), long sweeps first within each
    rank = {(f.cell, c): k for k, (f, c) in enumerate(jobs_list)}
    flat.sort(key=lambda x: (rank[x[0]], 0 if x[1].startswith(("cons", "rec", "mpw", "rpw")) else 1))
    order = flat[::-1] if reverse else flat
    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        res = dict(zip([id(x) for x in order], pool.map(lambda x: x[2](), order)))
        res = [res[id(x)] for x in flat]
    done = {}
    for (key, name, _), r in zip(flat, res):
        done.setdefault(key, {})[name] = r
    return {(f.cell, c): assemble(f, c, done.get((f.cell, c), {})) for f, c in jobs_list}


def characterise(flop, corner, work, jobs=None, subset=None):
    """All tables of one corner.  `subset` limits the batches to those named
    (e.g. {"delay0", "cons0_0"}) for quick reruns; returns a dict of lists."""
    return characterise_many([(flop, corner)], work, jobs, subset)[(flop.cell, corner)]


def phase_check(flop, cond, work):
    """The cell's sign-off bench (data at every phase, the divide-by-2 use)
    at the corner's condition and each sign-off period: {ok, why}.  A corner
    where the flop fails it gets no tables (assemble)."""
    bench = simulate.cell_bench(flop.cell)
    goldens = simulate.signoff_goldens(ROOT / "cells" / flop.cell / "model.v", flop.cell, bench)
    for period in spec.SIGNOFF["periods_s"]:
        try:
            r = simulate.run_signoff(flop.netlist, flop.cell, list(flop.ports), cond, bench, period,
                                     Path(work) / f"{period:g}")
        except SimulationError as e:
            return {"ok": False, "why": f"simulation failed at {period:g} s: {str(e)[-200:]}"}
        chk = simulate.check_signoff(r, goldens)
        if not chk.ok:
            return {"ok": False, "why": f"sign-off bench fails at {period:g} s: {chk.mismatches[:4]}"}
    return {"ok": True, "why": None}


def assemble(flop, corner, done):
    cond, suffix = CORNERS[corner]
    r = lambda x: float(f"{x:.5g}")
    data = {"cell": flop.cell, "corner": corner, "condition": cond.name, "fingerprint": fingerprint(flop),
            "version": VERSION, "slews": list(flop.clk_slews), "loads": LOADS, "cslews": CSLEWS,
            "clk_cslews": list(flop.clk_cslews), "tables": {}}
    if flop.reset:
        data["reset"] = flop.reset
    if "phases" in done and not done["phases"]["ok"]:
        data["failed"] = f"{cond.name}: {done['phases']['why']}".replace(str(ROOT) + "/", "")
    tab = data["tables"]
    for i in range(len(flop.clk_slews)):
        if f"delay{i}" not in done:
            continue
        res, extra = done[f"delay{i}"]
        for k, row in res.items():
            tab.setdefault(k, {})[str(i)] = [r(x) for x in row]
        tab.setdefault("clk_rise_power", {})[str(i)] = r(extra["clk_rise_power"])
        tab.setdefault("clk_fall_power", {})[str(i)] = r(extra["clk_fall_power"])
        if i == 0:
            data.setdefault("cap", {}).update({"CLK": r(extra["cap_clk"]), "D": r(extra["cap_d"])})
    if "leakage" in done:
        data["leakage"] = {k: r(x) for k, x in sorted(done["leakage"].items())}
    for name, val in done.items():
        if name.startswith("cons"):
            for f, x in val.items():
                tab.setdefault(f, {})[name[4:]] = r(x)
        elif name.startswith("rec"):
            for f, x in val.items():
                tab.setdefault(f, {})[name[3:]] = r(x)
        elif name.startswith("mpw"):
            for f, x in val.items():
                tab.setdefault(f"mpw_{f}", {})[name[3:]] = r(x)
        elif name.startswith("rpw"):
            tab.setdefault("mpw_reset_low", {})[name[3:]] = r(val["reset_low"])
        elif name.startswith("clear"):
            i = name[5:]
            for k in ("clear_fall", "clear_fall_transition"):
                tab.setdefault(k, {})[i] = [r(x) for x in val[k]]
            if i == "0":
                data.setdefault("cap", {})[flop.reset] = r(val["cap"])
    data["tables"] = {k: dict(sorted(v.items())) for k, v in sorted(tab.items())}
    return data


def table(data, key):
    """A characterised table as a numpy array (7x7, 4x4 or 4/7 vector)."""
    t = data["tables"][key]
    if all("_" in k for k in t):
        n = len(data["cslews"])
        return np.array([[t[f"{i}_{j}"] for j in range(n)] for i in range(n)])
    return np.array([t[str(i)] for i in range(len(t))])


def probe_clk_slews(flop, corner, slews, jobs=None):
    """The delay batch (7 loads) at each CLK slew; prints whether the flop
    captured and CLK->Q at 1 fF."""
    cond = CORNERS[corner][0]
    work = ROOT / "build" / "char" / "probe" / flop.cell / corner

    def one(s):
        try:
            res, _ = delay_batch(flop, cond, s, work / f"{s:g}")
            return f"| {s:g} | yes | {res['cell_rise'][0] * 1e3:.1f} | {res['cell_fall'][0] * 1e3:.1f} |"
        except SimulationError as e:
            return f"| {s:g} | NO: {str(e).split(': ', 1)[-1][:80]} | | |"
    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        rows = list(pool.map(one, slews))
    print(f"{flop.cell} at {cond.name}\n\n| CLK slew ns | captures at all 7 loads | CLK->Q rise ps (1 fF) | "
          f"CLK->Q fall ps (1 fF) |\n|---|---|---|---|\n" + "\n".join(rows))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ", choices=CORNERS)
    ap.add_argument("--kit", action="store_true", help="cell is a kit flop (RESET_B tied high)")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out")
    ap.add_argument("--probe-clk-slews", type=float, nargs="+", metavar="NS",
                    help="only the delay batch at these CLK slews: does the flop capture? (Markdown table)")
    a = ap.parse_args(argv)
    flop = kit_flop(a.cell) if a.kit else our_flop(a.cell)
    if a.probe_clk_slews:
        return probe_clk_slews(flop, a.corner, a.probe_clk_slews, a.jobs)
    t0 = time.time()
    data = characterise(flop, a.corner, ROOT / "build" / "char" / a.cell, a.jobs)
    data["wall_s"] = round(time.time() - t0, 1)
    text = json.dumps(data, indent=1)
    if a.out:
        Path(a.out).write_text(text)
    print(text)


if __name__ == "__main__":
    raise SystemExit(main())
