"""Speed of our flops against the kit's: the toggle limit as a divide-by-2
at typ and slow, and CLK->Q at typ.  Our cells are simulated from their
extracted netlists (Magic, with coupling capacitance), the kit's from its
schematic netlist (sg13g2_stdcell.spice, no parasitics).

    python -m mcs.speed [--jobs N]

Writes reports/speed.json and reports/speed.md.

Bench: clock edges 50 ps 20-80 % (linear ramps of 50/0.6 ps 0-100 %), 50 %
duty between the 50 % points, 5 fF on the output Q, every transient with a
maximum time step of TMAX so a frequency gives the same verdict on every run.

Toggle limit: a frequency passes when `divides` says so (its docstring is the
criterion); the limit is bisected on a log grid of GRID frequencies from F_LO
to F_HI, assuming one pass/fail boundary: both ends, then log2(GRID - 1)
halvings, a fixed count.  F_HI is the fastest clock with these edges
(the ramps meet, no flat top): a divider that passes there has no first
failing frequency on this bench.
"""
import argparse
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spec
from .extract import cell_pex, subckt_ports
from .simulate import SimulationError, corner_condition, multi_deck, pdk_paths, run_ngspice

ROOT = spec.ROOT
PREFIX = spec.LIBRARY["prefix"]
KIT_INV, KIT_REF = "sg13g2_inv_1", "sg13g2_dfrbp_1"
CORNERS = ("typ", "slow")

LOW, _, HIGH = spec.THRESHOLDS  # x VDD: a full transition passes through both
EDGE_2080 = spec.SPEED["edge_20_80_ps"] / 1e12
RAMP = EDGE_2080 / round(HIGH - LOW, 6)   # linear 0-100 % ramp with that 20-80 % time
LOAD_F = spec.SPEED["load_ff"] / 1e15
TMAX = 1e-12                    # s; 1/83 of a ramp
T_RST, T_CLK = 0.2e-9, 0.5e-9   # RESET_B starts rising; the first clock ramp starts
SETTLE, COUNT = 6, 20           # clock periods ignored, then judged
F_LO, F_HI, GRID = 1e9, 1 / (2 * RAMP), 129
CLKQ_PERIOD = 2e-9              # D changes on the falling clock edge, 1 ns before the capturing edge
CLKQ_BITS = [0, 1, 1, 0, 0, 1, 1, 0]   # D per rising edge: Q rises at edges 1 and 5, falls at 3 and 7

# divider -> (flop, feedback): "self" (the cell divides alone), "inv" (Q ->
# sg13g2_inv_1 -> D), "qn" (Q_N -> D)
DIVIDERS = {
    "mcs_div2tspc_1": ("mcs_div2tspc_1", "self"),
    "mcs_dfftspc_1+inv": ("mcs_dfftspc_1", "inv"),
    "mcs_dfftspc_2+inv": ("mcs_dfftspc_2", "inv"),
    "mcs_dfrtspc_1+inv": ("mcs_dfrtspc_1", "inv"),
    "sg13g2_dfrbp_1+qn": ("sg13g2_dfrbp_1", "qn"),
    "sg13g2_dfrbpq_1+inv": ("sg13g2_dfrbpq_1", "inv"),
}
FEEDBACK = {"self": "its own feedback", "inv": "Q -> sg13g2_inv_1 -> D", "qn": "Q_N -> D"}
FLOPS = [c for c, v in spec.CELLS.items() if v["kind"] == "dff"] + [KIT_REF, "sg13g2_dfrbpq_1"]


def netlist(cell):
    """(path, kind) of a cell's netlist: ours extracted, the kit's schematic."""
    if cell.startswith(PREFIX):
        return cell_pex(cell, ROOT), "extracted (Magic, with coupling C)"
    return pdk_paths()["stdcells"], "schematic (kit)"


def instance(name, cell, nets):
    """An X card of `cell` with each port on nets[port] (VDD, VSS on the
    rails); a port the bench does not name is an error, never left floating
    by accident."""
    nets = {"VDD": "vdd", "VSS": "0", **nets}
    ports = subckt_ports(netlist(cell)[0], cell)
    missing = [p for p in ports if p.upper() not in nets]
    if missing:
        raise ValueError(f"{cell}: bench gives no net for {missing}")
    return f"X{name} {' '.join(nets[p.upper()] for p in ports)} {cell}"


def sources(vdd, period, reset):
    """Supply, clock (first rising ramp at T_CLK) and, if `reset`, RESET_B
    low until T_RST, then high."""
    high = max(period / 2 - RAMP, 0.0)   # 0 at F_HI (rounding would make it negative)
    lines = [f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 PULSE(0 {vdd} {T_CLK:.6e} {RAMP:.6e} {RAMP:.6e} {high:.6e} {period:.9e})"]
    if reset:
        lines.append(f"Vrst rst 0 PWL(0 0 {T_RST:.6e} 0 {T_RST + RAMP:.6e} {vdd})")
    return lines


def rising_edge(k, period):
    """50 % point of the k-th rising clock edge."""
    return T_CLK + RAMP / 2 + k * period


def full_transitions(t, v, vdd):
    """[(time, +1 rising / -1 falling)]: each time v reaches 80 % of vdd
    after last being below 20 %, or 20 % after 80 % (interpolated crossing
    of the far threshold).  Swings that turn back between the thresholds
    are not transitions."""
    lvl = np.where(v >= HIGH * vdd, 1, np.where(v <= LOW * vdd, -1, 0))
    idx = np.flatnonzero(lvl)
    out = []
    for i in idx[1:][np.diff(lvl[idx]) != 0]:   # i > 0: the sample before is not at this level
        x = (HIGH if lvl[i] > 0 else LOW) * vdd
        out.append((t[i - 1] + (x - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]), int(lvl[i])))
    return out


def divides(t, v, vdd, start, period, count=COUNT):
    """The divide-by-2 pass criterion: let t1 be the first full transition of
    the output (`full_transitions`: through 20 % and 80 % of VDD, so
    successive ones alternate in direction) at or after `start`, a rising
    clock edge after settling.  It passes iff t1 < start + period and each of
    the `count` consecutive one-period bins [t1 + (k - 1/2) period,
    t1 + (k + 1/2) period), k = 0 .. count-1, holds exactly one full
    transition: the output toggles once per clock period, locked to the
    clock, i.e. divides by two.  A missed toggle leaves a bin empty, a glitch
    or extra toggle puts two in one, an output stuck at or between the rails
    has none.  Returns (passes, why)."""
    if t[-1] < start + (count + 0.5) * period:   # the last bin's end at the latest
        raise ValueError(f"waveform ends at {t[-1]:.4g} s, before the {count} periods judged")
    times = np.array([x for x, _ in full_transitions(t, v, vdd)])
    after = times[times >= start]
    if not len(after) or after[0] >= start + period:
        return False, "no full transition in the first period after settling"
    lo = after[0] + (np.arange(count) - 0.5) * period
    n = [int(np.sum((times >= a) & (times < a + period))) for a in lo]
    bad = next((k for k, m in enumerate(n) if m != 1), None)
    if bad is not None:
        return False, f"{n[bad]} full transitions in period {bad} of {count} after settling"
    return True, f"{count} alternating full transitions, one per period"


def toggles(divider, cond, freq, workdir):
    """(passes, why) of a divider at one clock frequency; a failed or
    non-converging simulation is a fail."""
    flop, feedback = DIVIDERS[divider]
    period = 1 / freq
    nets = {"CLK": "clk", "D": "d", "Q": "q", "Q_N": "d" if feedback == "qn" else "qn", "RESET_B": "rst"}
    cards = [instance("dut", flop, nets)]
    if feedback == "inv":
        cards.append(instance("inv", KIT_INV, {"A": "q", "Y": "d"}))
    net = netlist(flop)[0]
    reset = "RESET_B" in subckt_ports(net, flop)
    start = rising_edge(SETTLE, period)
    tstop = start + (COUNT + 1) * period
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    includes = sorted({net, netlist(KIT_INV)[0]})
    body = "\n".join(sources(cond.vdd, period, reset) + [f"Cq q 0 {LOAD_F:g}"] + cards)
    deck = multi_deck(workdir / "toggle.cir", f"{divider} divide-by-2 at {freq:.6g} Hz", includes, cond,
                      body, TMAX, tstop, TMAX, ["v(q)"])
    try:
        t, q = run_ngspice(deck, tstop)
    except SimulationError as e:
        return False, f"simulation failed: {e}"
    return divides(t, q, cond.vdd, start, period)


def bisect(passes, grid):
    """(last passing, first failing, tried [(x, ok, why)]) over the ascending
    `grid`, for `passes(x) -> (ok, why)` that passes below one boundary and
    fails above it: both ends, then ceil(log2(len(grid) - 1)) halvings.
    None where the grid holds no such point (the bottom fails, the top passes)."""
    tried = []

    def run(i):
        ok, why = passes(grid[i])
        tried.append((grid[i], bool(ok), why))
        return ok

    lo, hi = 0, len(grid) - 1
    if not run(lo):
        return None, grid[lo], tried
    if run(hi):
        return grid[hi], None, tried
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if run(mid) else (lo, mid)
    return grid[lo], grid[hi], tried


def grid():
    return [float(f) for f in np.geomspace(F_LO, F_HI, GRID)]


def toggle_limit(divider, corner):
    cond = corner_condition(corner)
    work = ROOT / "build" / "speed" / "toggle" / divider / cond.name
    last, first, tried = bisect(lambda f: toggles(divider, cond, f, work / f"{f / 1e9:.4f}GHz"), grid())
    return {"last_pass_hz": last, "first_fail_hz": first,
            "tried": [{"hz": f, "passes": ok, "why": why} for f, ok, why in tried]}


def clk_to_q(cell):
    """CLK->Q (50 % of CLK to 50 % of Q) of a flop at typ: {rise_s: [...],
    fall_s: [...]} over the edges where D changed (CLKQ_BITS)."""
    cond = corner_condition("typ")
    p = CLKQ_PERIOD
    net = netlist(cell)[0]
    reset = "RESET_B" in subckt_ports(net, cell)
    # D takes bit k at the falling clock edge half a period before rising edge k
    pts = [(0.0, CLKQ_BITS[0])]
    for k in range(1, len(CLKQ_BITS)):
        if CLKQ_BITS[k] != CLKQ_BITS[k - 1]:
            t0 = T_CLK + (k - 0.5) * p
            pts += [(t0, CLKQ_BITS[k - 1]), (t0 + RAMP, CLKQ_BITS[k])]
    pwl = " ".join(f"{t:.6e} {b * cond.vdd:g}" for t, b in pts)
    tstop = rising_edge(len(CLKQ_BITS), p)
    work = ROOT / "build" / "speed" / "clkq" / cell
    work.mkdir(parents=True, exist_ok=True)
    body = "\n".join(sources(cond.vdd, p, reset) + [f"Vd d 0 PWL({pwl})", f"Cq q 0 {LOAD_F:g}",
                     instance("dut", cell, {"CLK": "clk", "D": "d", "Q": "q", "Q_N": "qn", "RESET_B": "rst"})])
    deck = multi_deck(work / "clkq.cir", f"{cell} CLK->Q", [net], cond, body,
                      TMAX, tstop, TMAX, ["v(q)"])
    t, q = run_ngspice(deck, tstop)
    out = {"rise_s": [], "fall_s": []}
    for k in range(1, len(CLKQ_BITS)):
        if CLKQ_BITS[k] == CLKQ_BITS[k - 1]:
            continue
        c = rising_edge(k, p)
        i = np.flatnonzero((t > c) & (t < c + p))
        up = CLKQ_BITS[k] > CLKQ_BITS[k - 1]
        s = np.sign(q[i] - cond.vdd / 2)
        cross = np.flatnonzero(s[:-1] * s[1:] < 0)
        if len(cross) != 1 or (s[cross[0] + 1] > 0) != up:
            raise SimulationError(f"{deck}: Q did not make one {'rising' if up else 'falling'} "
                                  f"50 % crossing after edge {k}")
        a, b = i[cross[0]], i[cross[0]] + 1
        tq = t[a] + (cond.vdd / 2 - q[a]) * (t[b] - t[a]) / (q[b] - q[a])
        out["rise_s" if up else "fall_s"].append(float(tq - c))
    return out


def cond_dict(corner):
    c = corner_condition(corner)
    return {"name": c.name, "corner": c.corner, "vdd": c.vdd, "temp": c.temp}


def settings():
    return {"clock_edge_20_80_ps": EDGE_2080 * 1e12, "clock_ramp_0_100_ps": RAMP * 1e12,
            "load_fF": LOAD_F * 1e15, "tmax_ps": TMAX * 1e12, "full_transition_thresholds_vdd": [LOW, HIGH],
            "toggle": {"settle_periods": SETTLE, "judged_periods": COUNT, "grid_lo_hz": F_LO, "grid_hi_hz": F_HI,
                       "grid_points": GRID, "grid_spacing": "log", "halvings": math.ceil(math.log2(GRID - 1)),
                       "reset_b_high_from_s": T_RST + RAMP, "first_clock_ramp_s": T_CLK,
                       "criterion": " ".join(divides.__doc__.split(" Returns")[0].split())},
            "clk_q": {"period_s": CLKQ_PERIOD, "d_bits": CLKQ_BITS, "d_setup_s": CLKQ_PERIOD / 2,
                      "measure": "50 % of CLK to 50 % of Q, mean over the edges where D changed",
                      "q_n": "unloaded"}}


def measure(jobs):
    for cell in {f for f, _ in DIVIDERS.values()} | set(FLOPS):
        netlist(cell)   # extract serially, before the parallel runs read the netlists
    with ThreadPoolExecutor(jobs) as pool:
        lim = {(d, c): pool.submit(toggle_limit, d, c) for d in DIVIDERS for c in CORNERS}
        cq = {cell: pool.submit(clk_to_q, cell) for cell in FLOPS}
        lim = {k: f.result() for k, f in lim.items()}
        cq = {k: f.result() for k, f in cq.items()}
    toggle = {d: {"flop": f, "feedback": FEEDBACK[fb], "netlist": netlist(f)[1],
                  **{c: lim[d, c] for c in CORNERS}} for d, (f, fb) in DIVIDERS.items()}
    mean = {cell: {k: float(np.mean(v)) for k, v in r.items()} for cell, r in cq.items()}
    clkq = {cell: {"netlist": netlist(cell)[1], "rise_ps": mean[cell]["rise_s"] * 1e12,
                   "fall_ps": mean[cell]["fall_s"] * 1e12,
                   "ratio_rise": mean[cell]["rise_s"] / mean[KIT_REF]["rise_s"],
                   "ratio_fall": mean[cell]["fall_s"] / mean[KIT_REF]["fall_s"],
                   "rise_each_ps": [x * 1e12 for x in cq[cell]["rise_s"]],
                   "fall_each_ps": [x * 1e12 for x in cq[cell]["fall_s"]]} for cell in FLOPS}
    return {"command": "python -m mcs.speed",
            "conditions": {c: cond_dict(c) for c in CORNERS}, "bench": settings(),
            "toggle_limit": toggle, "clk_q": clkq, "clk_q_reference": KIT_REF}


def ghz(f):
    return "-" if f is None else f"{f / 1e9:.3f}"


def markdown(r, wall, jobs):
    b = r["bench"]
    lines = ["# Toggle limit and CLK->Q", "",
             f"Made by `{r['command']}` ({wall:.0f} s wall with --jobs {jobs}); every number in reports/speed.json. "
             "Ours: extracted netlists (Magic, with coupling capacitance); the kit's: its schematic netlist "
             "(no parasitics). Clock edges 50 ps 20-80 % (linear, "
             f"{b['clock_ramp_0_100_ps']:.1f} ps 0-100 %), 5 fF on Q, maximum time step {b['tmax_ps']:g} ps.", "",
             "## Toggle limit as a divide-by-2", "",
             f"Passes: after {SETTLE} settling periods, each of {COUNT} consecutive clock periods holds exactly one "
             "full output transition (through 20 % and 80 % of VDD), locked to the clock; a failed simulation "
             f"fails. Bisected on {GRID} log-spaced frequencies from {F_LO / 1e9:g} to {F_HI / 1e9:g} GHz "
             f"({b['toggle']['halvings']} halvings after both ends), assuming one boundary; {F_HI / 1e9:g} GHz is "
             "the fastest clock with these edges.", "",
             "| divider | feedback | " + " | ".join(f"{c} ({r['conditions'][c]['name']}) GHz, pass / fail"
                                                    for c in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for d, v in r["toggle_limit"].items():
        cells = []
        for c in CORNERS:
            last, first = v[c]["last_pass_hz"], v[c]["first_fail_hz"]
            cells.append(f">= {ghz(last)} (top of grid)" if first is None else
                         f"< {ghz(first)} (bottom of grid)" if last is None else f"{ghz(last)} / {ghz(first)}")
        lines.append(f"| {d} | {v['feedback']} | " + " | ".join(cells) + " |")
    lines += ["", f"## CLK->Q at typ ({r['conditions']['typ']['name']})", "",
              f"50 % of CLK to 50 % of Q, D set {CLKQ_PERIOD / 2 * 1e9:g} ns before the edge, mean of "
              f"{sum(a < b for a, b in zip(CLKQ_BITS, CLKQ_BITS[1:]))} edges each way (D bits {CLKQ_BITS}); "
              f"Q_N unloaded. Ratio: to {KIT_REF}.", "",
              "| flop | netlist | rise ps | fall ps | rise ratio | fall ratio |", "|---|---|---|---|---|---|"]
    for cell, v in r["clk_q"].items():
        lines.append(f"| {cell} | {v['netlist'].split(' ')[0]} | {v['rise_ps']:.1f} | {v['fall_ps']:.1f} | "
                     f"{v['ratio_rise']:.3f} | {v['ratio_fall']:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="parallel simulations (default 2)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    r = measure(a.jobs)
    wall = time.monotonic() - t0
    (ROOT / "reports" / "speed.json").write_text(json.dumps(r, indent=1) + "\n")
    (ROOT / "reports" / "speed.md").write_text(markdown(r, wall, a.jobs))
    print(markdown(r, wall, a.jobs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
