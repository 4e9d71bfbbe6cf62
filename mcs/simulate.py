"""Transient bench for clocked cells with ngspice and the IHP SG13G2 models.

One bench serves every clocked cell: `run_signoff` drives the clock and any
number of inputs and samples any number of outputs as the cell's BENCH says
(docs/bench.md; mcs.golden.Bench), with the data edges placed at every phase
of the clock and, for a flop, its divide-by-2 use, each an instance of one
ngspice deck; port order comes from the netlist (or `ports`).  Timing
follows mcs.golden: cycle i is one period, CLK low in its first half and
rising mid-cycle.  `run_bench` is one instance (the data on the launch edge,
or moved: the constraint searches); `run_sequence` is the flop's case: D
takes bits[i] at the start of cycle i; q[i] is Q sampled just before the
next rising edge.

    python -m mcs.simulate CELL [--period 1e-9] [--tt] [--kit sg13g2_dfrbp_1]
"""

import argparse
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mcs import slots, spec
from mcs.errors import HANG_S, HangError, ToolError
from mcs.extract import subckt_ports  # noqa: F401 (the one port reader; callers use it from here too)
from mcs.golden import LAUNCHES, SAMPLES, SEQ10, Bench, divide_bench, expected, expected_q, make_bench  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
PDK = "ihp-sg13g2"

PINS_DFF = {"clk": "CLK", "d": "D", "q": "Q", "vdd": "VDD", "vss": "VSS"}
LOGIC_MARGIN = spec.SIGNOFF["logic_margin"]  # Q this close (x VDD) to mid-rail at a sample is no logic level


class SimulationError(ToolError):
    """ngspice failed, did not converge, or left no usable output."""


@dataclass(frozen=True)
class Condition:
    corner: str   # section of cornerMOSlv.lib
    vdd: float    # V
    temp: float   # deg C

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"


def condition(row):
    """A Condition from a spec row [process, VDD, temperature]."""
    return Condition(*row)   # the spec's own types: a deck writes 25, not 25.0


def corner_condition(name):
    """The Condition of a Liberty corner of the spec (typ, slow, fast)."""
    c = spec.CORNERS[name]
    return Condition(c["process"], c["vdd"], c["temp"])


# the library's post-layout sign-off conditions (spec: signoff.conditions)
SIX_CONDITIONS = [condition(r) for r in spec.SIGNOFF["conditions"]]


@dataclass
class SeqResult:
    cond: Condition
    period: float
    q: list                  # first output's samples per cycle; None where not a logic level
    e_vdd: float             # J per cycle from the supply
    e_clk: float             # J per cycle a CMOS clock driver on VDD would supply
    e_d: float               # J per cycle likewise for all data inputs together
    rise: list = field(default_factory=list)   # clock edge -> output rising delays (s), all outputs
    fall: list = field(default_factory=list)   # clock edge -> output falling delays (s)
    deck: Path = None
    outs: dict = field(default_factory=dict)   # output port -> samples per cycle
    e_in: dict = field(default_factory=dict)   # input port -> J per cycle
    # output port -> [(delay s, 20-80 % transition s, +1 rising / -1 falling)]
    arcs: dict = field(default_factory=dict)
    c_in: dict = field(default_factory=dict)   # input port (and the clock) -> F, charge per rising ramp / VDD

    @property
    def e_total(self):
        return self.e_vdd + self.e_clk + self.e_d

    @property
    def t_rise(self):
        return float(np.mean(self.rise)) if self.rise else None

    @property
    def t_fall(self):
        return float(np.mean(self.fall)) if self.fall else None


@dataclass
class Check:
    ok: bool
    mismatches: list   # (cycle, expected, got)
    first: int         # first compared cycle


def pdk_paths():
    """Kit files the bench needs; ToolError naming the first one missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    kit = Path(root) / PDK
    paths = {"kit": kit,
             "spiceinit": kit / "libs.tech/ngspice/.spiceinit",
             "corners": kit / "libs.tech/ngspice/models/cornerMOSlv.lib",
             "osdi": kit / "libs.tech/ngspice/osdi/psp103.osdi",
             "stdcells": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}
    for p in paths.values():
        if not p.exists():
            raise ToolError(f"{p}: missing from the {PDK} kit")
    if not shutil.which("ngspice"):
        raise ToolError("ngspice not found on PATH")
    return paths


def _node(port):
    return re.sub(r"\W", "_", port.lower())


@dataclass(frozen=True)
class Variant:
    """One instance of a bench deck: the bench it is driven with and checked
    against, and where its data edges sit (s from the launch edge, per input)."""
    label: str
    bench: Bench
    shift: dict = field(default_factory=dict)
    timed: bool = False   # the placement the delays are read from: data settled farthest from the edges


def guards(period, bench=None):
    """(hold, setup) distances (s) of the placements nearest the capturing
    edges: the bench's own guards or the spec's, at most a quarter of the
    period (the mid-phase placements lie there)."""
    own = lambda k: getattr(bench, k, None) if bench is not None else None
    return tuple(min((own(k) if own(k) is not None else spec.SIGNOFF[k]) * 1e-12, period / 4)
                 for k in ("hold_guard_ps", "setup_guard_ps"))


def variants(bench, period):
    """The sign-off instances of `bench` (docs/bench.md): its data edges at
    each phase of its window, and its divide-by-2 use if it has one."""
    if not bench.clock:     # a buffer: its input changes are its edges
        return [Variant("at_launch", bench, {p: 0.0 for p in bench.inputs}, True)]
    g_h, g_s = guards(period, bench)
    edge = {"fall": ("fall", "rise"), "rise": ("rise", "fall")}[bench.launch]   # launch edge, the other edge
    half = {"fall": "low", "rise": "high"}
    if bench.window == "cycle":     # between the capturing edges around the launch edge
        at = [(f"after_{edge[1]}", -period / 2 + g_h), (f"mid_{half[edge[1]]}", -period / 4),
              (f"at_{edge[0]}", 0.0), (f"mid_{half[edge[0]]}", period / 4), (f"before_{edge[1]}", period / 2 - g_s)]
    elif bench.window == "half":    # within the launch half period
        at = [(f"after_{edge[0]}", g_h), (f"mid_{half[edge[0]]}", period / 4), (f"before_{edge[1]}", period / 2 - g_s)]
    else:
        at = [(f"at_{edge[0]}" if bench.inputs else "sequence", 0.0)]
    # delays are read where the data sit farthest from both capturing edges
    # (near one, a flop's clock-to-output delay grows: setup push-out)
    timed = {"cycle": 2, "half": 1}.get(bench.window, 0)
    out = [Variant(label, bench, {p: dt for p in bench.inputs}, k == timed) for k, (label, dt) in enumerate(at)]
    if bench.divide:
        out.append(Variant("divide_by_2", divide_bench(bench)))
    return out


def _nodes(ports, bench, k):
    """Bench node of instance k for each port: clock, inputs, outputs,
    supplies, tie rails, fed-back inputs, else a private node."""
    role = {"VDD": f"vdd{k}", "VSS": "0"}
    if bench.clock:
        role[bench.clock.upper()] = f"clk{k}"
    role.update({p.upper(): f"in{k}_{_node(p)}" for p in bench.inputs})
    role.update({p.upper(): f"out{k}_{_node(p)}" for p in bench.outputs})
    role.update({p.upper(): (f"vdd{k}" if v else "0") for p, v in bench.ties.items()})
    role.update({p.upper(): f"fb{k}_{_node(p)}" for p in bench.feedback})
    missing = sorted(set(role) - {p.upper() for p in ports})
    if missing:
        raise ToolError(f"ports {ports} lack {missing}")
    return [role.get(p.upper(), f"nc{k}_{p}") for p in ports]


def deck_time(t):
    """A time in a deck, in whole femtoseconds: a 30 ps edge or a 100 ps guard
    keeps its place at a 10 ms period (7 digits put a data edge on the clock
    edge there: a bench fault), and every source's times are exact."""
    return f"{round(t * 1e15)}e-15"


def _pwl(bits, period, t0, edge, vdd):
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += [(t0 + k * period, bits[k - 1]), (t0 + k * period + edge, bits[k])]
    return " ".join(f"{deck_time(t)} {b * vdd:g}" for t, b in pts)


def _clock_pwl(period, high, edge, tstop, vdd):
    """The clock as PWL points up to tstop: rising edges at period / 2 + k
    period.  Not a PULSE: ngspice places a PULSE's breakpoints by modular
    arithmetic, and at a 10 ms period two of them landed 1e-16 s apart
    (timestep too small at the last edge, or a wrong state there)."""
    pts, k = [(0.0, 0)], 0
    while period / 2 + k * period < tstop:
        t = period / 2 + k * period
        pts += [(t, 0), (t + edge, 1), (t + high, 1), (t + high + edge, 0)]
        k += 1
    return " ".join(f"{deck_time(t)} {b * vdd:g}" for t, b in pts)


def _vectors(k, bench):
    """The columns instance k writes, in the order _analyse reads them."""
    return ([f"v(clk{k})"] + [f"v(in{k}_{_node(p)})" for p in bench.inputs] +
            [f"v(out{k}_{_node(p)})" for p in bench.outputs] +
            [f"i(vvdd{k})", f"i(vclk{k})"] + [f"i(vin{k}_{_node(p)})" for p in bench.inputs])


# The sign-off bench's largest step is period / this (10 ps at 1 GHz: 200
# moved energies 0.02-0.07 %, delays <= 0.2 %, flops at 1 GHz).  It judges
# function at every period; a run that times edges at a longer period passes
# its own max_step (mcs.arcs: spec [characterisation]).
STEPS_PER_PERIOD = 100
INVERTER = "sg13g2_inv_1"   # the kit's, in a divide-by-2 bench's feedback


def write_deck(path, netlist, subckt, ports, cond, insts, period, load_ff, edge, high=None, max_step=None):
    """A deck of the Variants `insts`, each instance with its own supply,
    clock and input sources (so each one's energy is its own) and its
    loads; a fed-back input is driven by the kit's inverter from its output
    (supplied apart, not counted).  `high` is the clock's high time between
    its 50 % points (default half the period; the pulse-width searches of
    mcs.arcs).  The rising edges stay where they are.  `max_step` (s) bounds
    the transient step (default period / STEPS_PER_PERIOD)."""
    high = period / 2 if high is None else high
    max_step = period / STEPS_PER_PERIOD if max_step is None else max_step
    cycles = {v.bench.cycles for v in insts}
    tstop = (max(cycles) + 0.5) * period
    kit = pdk_paths()["stdcells"]
    lines, vecs = [], []
    for k, v in enumerate(insts):
        b = v.bench
        t0 = LAUNCHES[b.launch] * period / 2
        lines += [f"* instance {k}: {v.label}", f"Vvdd{k} vdd{k} 0 {cond.vdd}",
                  f"Vclk{k} clk{k} 0 PWL({_clock_pwl(period, high, edge, tstop, cond.vdd)})"]
        lines += [f"Vin{k}_{_node(p)} in{k}_{_node(p)} 0 PWL({_pwl(bits, period, t0 + v.shift.get(p, 0.0), edge, cond.vdd)})"
                  for p, bits in b.inputs.items()]
        lines += [f"Cout{k}_{_node(p)} out{k}_{_node(p)} 0 {load_ff}f" for p in b.outputs]
        lines += [f"Xfb{k}_{_node(p)} fb{k}_{_node(p)} out{k}_{_node(o)} vdd_fb 0 {INVERTER}"
                  for p, o in b.feedback.items()]
        lines.append(f"Xdut{k} {' '.join(_nodes(ports, b, k))} {subckt}")
        vecs += _vectors(k, b)
    feedback = any(v.bench.feedback for v in insts)
    inc = f".include {Path(netlist).resolve()}"
    if feedback:
        inc += f"\n.include {kit}" * (Path(netlist).resolve() != kit.resolve()) + f"\nVvdd_fb vdd_fb 0 {cond.vdd}"
    path.write_text(f"""* {subckt} sequence bench, {cond.name}, period {period:g} s, {len(insts)} instances
{inc}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
{chr(10).join(lines)}
.tran {edge / 10:.6e} {tstop:.6e} 0 {max_step:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {" ".join(vecs)}
.endc
.end
""")
    return tstop


def write_spiceinit(folder):
    """The kit's .spiceinit in `folder`, with ngspice's OpenMP device loading
    held to one thread: we run one ngspice per core, and several threads per
    run on a full machine made each run 5-10x slower (8 runs at once: 1.5 s
    with one thread each, 8-11 s with the default)."""
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + pdk_paths()["spiceinit"].read_text())


def _ngspice(deck, writes=True):
    """Run `deck` in its folder, holding a CPU slot; its log.  With `writes`
    (its .control writes out.txt with wrdata) the path of out.txt instead.
    SimulationError on any ngspice error or non-convergence; a stale out.txt
    never passes for this run's.  A run past the hang guard is a HangError,
    never a failed simulation."""
    deck = Path(deck)
    out = deck.parent / "out.txt"
    out.unlink(missing_ok=True)
    write_spiceinit(deck.parent)
    try:
        with slots.slot():
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=dict(os.environ, PDK=PDK),
                                 capture_output=True, text=True, timeout=HANG_S["ngspice"])
    except subprocess.TimeoutExpired:
        raise HangError(f"{deck}: ngspice still running after the {HANG_S['ngspice']} s hang guard") from None
    log = run.stdout + run.stderr
    (deck.parent / "ngspice.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.match(r"\s*error", ln, re.I) or "timestep too small" in ln.lower()]
    if run.returncode or bad or (writes and not out.exists()):
        raise SimulationError(f"{deck}: ngspice rc={run.returncode}: " +
                              "; ".join(bad[:5] or log.splitlines()[-5:]))
    return out if writes else log


def run_meas(deck, names):
    """A deck whose .control runs `meas` commands: {name: value} of each
    of `names` (lower case, as ngspice prints them); SimulationError if one
    is missing (a measurement that found nothing is no value)."""
    if any(n != n.lower() for n in names):
        raise ValueError(f"meas names must be lower case: {names}")
    log = _ngspice(deck, writes=False)
    got = {k: float(x) for k, x in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", log, re.M) if k in names}
    if set(got) != set(names):
        raise SimulationError(f"{deck}: no value for {sorted(set(names) - set(got))}")
    return got


def run_ngspice(deck, tstop):
    """A transient `deck`: the columns of out.txt (time first); also an
    error when the output stops before tstop."""
    out = _ngspice(deck)
    try:
        cols = np.loadtxt(out, skiprows=1, unpack=True)
    except ValueError as e:
        raise SimulationError(f"{deck}: unreadable {out.name}: {e}") from None
    if cols[0][-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{deck}: output incomplete (ends at {cols[0][-1]:.4g} s of {tstop:.4g} s)")
    return cols


def run_op(deck):
    """An operating-point `deck`: the values written (after the scale column)."""
    return np.loadtxt(_ngspice(deck), ndmin=2)[0][1:]


def multi_deck(path, title, includes, cond, body, tstep, tstop, tmax, vectors):
    """A deck of many independent instances (`body`: SPICE lines) at `cond`,
    writing `vectors` to out.txt: one ngspice run measures a whole batch."""
    inc = "\n".join(f".include {Path(p).resolve()}" for p in includes)
    path.write_text(f"""* {title}, {cond.name}
{inc}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
{body}
.tran {tstep:.6e} {tstop:.6e} 0 {tmax:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {" ".join(vectors)}
.endc
.end
""")
    return path


def _crossings(t, v, level, t0, t1):
    """Every time in (t0, t1] where v crosses level, linearly interpolated, with
    its direction (+1 rising)."""
    i = np.flatnonzero((t > t0) & (t <= t1))
    s = np.sign(v[i] - level)
    out = []
    for j in np.flatnonzero(s[:-1] * s[1:] < 0):
        a, b = i[j], i[j] + 1
        out.append((t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a]), int(s[j + 1])))
    return out


RAMP_PS = spec.SIGNOFF["slew_20_80_ps"] / (spec.THRESHOLDS[2] - spec.THRESHOLDS[0])   # linear 0-100 % ramp


def bench_line(load_ff, ramp_ps=RAMP_PS):
    """How a loop record names the bench it was made on: the sequence at
    every data phase, the load, the edges' 20-80 % time."""
    slew = ramp_ps * (spec.THRESHOLDS[2] - spec.THRESHOLDS[0])
    return f"seq10-phases load={load_ff:g}fF slew2080={slew:g}ps"


def run_variants(netlist, subckt, ports, cond, insts, period, workdir, *,
                 load_ff=spec.SIGNOFF["load_ff"], ramp_ps=RAMP_PS, high=None, max_step=None):
    """Every Variant of `insts` in one ngspice run: {label: SeqResult};
    SimulationError unless ngspice ran cleanly.  `ramp_ps` is the clock's and
    the data's linear 0-100 % ramp; `max_step` (s) as write_deck."""
    pdk_paths()
    netlist = Path(netlist)
    if not netlist.exists():
        raise ToolError(f"{netlist}: netlist not found")
    ports = ports or subckt_ports(netlist, subckt)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "bench.cir"
    edge = ramp_ps * 1e-12
    tstop = write_deck(deck, netlist, subckt, ports, cond, insts, period, load_ff, edge, high, max_step)
    cols = run_ngspice(deck, tstop)
    out, at = {}, 1
    for v in insts:
        n = len(_vectors(0, v.bench))
        out[v.label] = _analyse(cols[0], cols[at:at + n], v.bench, cond, period, edge, deck)
        at += n
    return out


def run_bench(netlist, subckt, ports, cond, bench, period, workdir, *, shift=None, **kw):
    """`bench` (a golden.Bench) as one instance, its inputs changing on the
    launch edge or moved by `shift` {input: s} (the constraint searches of
    mcs.arcs): a SeqResult."""
    return run_variants(netlist, subckt, ports, cond, [Variant("launch", bench, dict(shift or {}))],
                        period, workdir, **kw)["launch"]


@dataclass
class Signoff:
    """The phase-covering sign-off bench at one condition and period: a
    SeqResult per Variant.  Energies and delays are the worst of the data
    placements (the divide-by-2 use is a check of function: its data come
    from the cell itself and an inverter)."""
    cond: Condition
    period: float
    runs: dict          # label -> SeqResult
    timed_label: str

    @property
    def placements(self):
        return [r for label, r in self.runs.items() if label != "divide_by_2"]

    @property
    def worst(self):
        """The placement that draws the most energy per cycle."""
        return max(self.placements, key=lambda r: r.e_total)

    def __getattr__(self, name):
        if name in ("e_vdd", "e_clk", "e_d", "e_in", "e_total"):
            return getattr(self.worst, name)
        if name in ("q", "outs", "arcs", "c_in", "rise", "fall"):
            return getattr(self.timed, name)
        raise AttributeError(name)

    @property
    def timed(self):
        """The placement the delays are read from (Variant.timed)."""
        return self.runs[self.timed_label]

    @property
    def t_rise(self):
        return self.timed.t_rise

    @property
    def t_fall(self):
        return self.timed.t_fall

    @property
    def deck(self):
        return next(iter(self.runs.values())).deck


def run_signoff(netlist, subckt, ports, cond, bench, period, workdir, **kw):
    """The sign-off bench: every placement of the data and the divide-by-2
    use (variants) in one ngspice run.  A Signoff."""
    insts = variants(bench, period)
    return Signoff(cond, period, run_variants(netlist, subckt, ports, cond, insts, period, workdir, **kw),
                   next(v.label for v in insts if v.timed))


def signoff_goldens(model_v, cell, bench):
    """{label: golden.expected} for the sign-off variants of `bench` (the
    placements share one model run; the period does not change the model)."""
    out, memo = {}, {}
    for v in variants(bench, 1e-9):
        key = repr(v.bench)
        if key not in memo:
            memo[key] = expected(model_v, cell, v.bench)
        out[v.label] = memo[key]
    return out


def check_signoff(result, goldens):
    """Every variant of a Signoff against its goldens (signoff_goldens): ok
    only if all pass; mismatches as (label, ...) of each failing variant."""
    checks = {label: check_bench(r, goldens[label]) for label, r in result.runs.items()}
    bad = [(label,) + m for label, c in checks.items() if not c.ok for m in (c.mismatches or [("no defined cycle",)])]
    return Check(ok=all(c.ok for c in checks.values()), mismatches=bad,
                 first=max(c.first for c in checks.values()))


def _analyse(t, cols, bench, cond, period, edge, deck):
    """A SeqResult from one instance's columns (_vectors order)."""
    ni, no = len(bench.inputs), len(bench.outputs)
    vclk = cols[0]
    vin = dict(zip(bench.inputs, cols[1:1 + ni]))
    vout = dict(zip(bench.outputs, cols[1 + ni:1 + ni + no]))
    ivdd, iclk = cols[1 + ni + no], cols[2 + ni + no]
    iin = dict(zip(bench.inputs, cols[3 + ni + no:]))
    if not np.all(np.isfinite([*vout.values(), ivdd])):
        raise SimulationError(f"{deck}: output is not finite")

    vdd, n = cond.vdd, bench.cycles
    ts = [(k + SAMPLES[bench.sample] / 2) * period - edge for k in range(n)]   # sample times
    # Delays run from the last clock edge before the output change; a flop
    # (launched on falling edges, sampled at next_rise) only switches on rising
    # edges, so it is timed from those alone: its delay may be longer than half
    # a period.  Stages switch on both edges (a PC stage, launched on rising
    # edges, evaluates on the falling one and predischarges on the rising).
    # A cell without a clock is timed from its input changes (the launch edges).
    if bench.clock and bench.sample == "next_rise" and bench.launch == "fall":
        edges = (np.arange(n + 2) + 0.5) * period + edge / 2
    elif bench.clock:
        edges = np.arange(1, 2 * n + 3) * period / 2 + edge / 2
    else:
        edges = (np.arange(n + 1) + LAUNCHES[bench.launch] / 2) * period + edge / 2
    outs, rise, fall, arcs = {}, [], [], {}
    for p, v in vout.items():
        vs = np.interp(ts, t, v)
        outs[p] = [1 if x > (0.5 + LOGIC_MARGIN) * vdd else 0 if x < (0.5 - LOGIC_MARGIN) * vdd else None
                   for x in vs]
        # Every output transition between consecutive samples after the first,
        # timed from the last clock edge before it; its 20-80 % time from the
        # nearest 20 % and 80 % crossings of the same direction around it.
        lo, mid, hi = spec.THRESHOLDS
        c20, c80 = (_crossings(t, v, x * vdd, ts[0] - period, ts[-1] + period) for x in (lo, hi))
        arcs[p] = []
        for tq, up in _crossings(t, v, mid * vdd, ts[0], ts[-1]):
            tc = edges[edges <= tq]
            if len(tc):
                (rise if up > 0 else fall).append(tq - tc[-1])
                lo = [x for x, u in (c20 if up > 0 else c80) if u == up and x <= tq]
                hi = [x for x, u in (c80 if up > 0 else c20) if u == up and x >= tq]
                tr = hi[0] - lo[-1] if lo and hi else None
                arcs[p].append((tq - tc[-1], tr, up))

    # Energy over cycles 1..n-1 (cycle 0 starts from the DC operating point).
    def per_cycle(power, mask=True):
        seg = np.where(mask, (power[1:] + power[:-1]) / 2 * np.diff(t), 0.0)
        e0, e1 = np.interp([period, n * period], t, np.concatenate([[0], np.cumsum(seg)]))
        return float(e1 - e0) / (n - 1)

    # A CMOS driver of an input draws from VDD all the charge its output
    # delivers while its pull-up is on: from the start of a rising ramp to
    # the start of the next falling one (the ramp's own charge and the Miller
    # charge that follows while the cell's nodes switch); what flows back
    # into it while it is high returns to VDD and counts negative.
    def pull_up(v):
        dv = np.diff(v)
        return (dv > 1e-6 * vdd) | (((v[1:] + v[:-1]) / 2 > vdd / 2) & (dv > -1e-6 * vdd))

    e_in = {p: per_cycle(-iin[p] * vdd, pull_up(vin[p])) for p in bench.inputs}
    rises = {p: sum(1 for a, b in zip(bits, bits[1:]) if b > a) for p, bits in bench.inputs.items()}
    # input capacitance: the charge of the rising ramps alone (no held phase)
    c_in = {p: per_cycle(-iin[p] * vdd, np.diff(vin[p]) > 1e-6 * vdd) * (n - 1) / rises[p] / vdd ** 2
            for p in bench.inputs if rises[p]}
    e_clk = per_cycle(-iclk * vdd, pull_up(vclk))
    if bench.clock:
        c_in[bench.clock] = per_cycle(-iclk * vdd, np.diff(vclk) > 1e-6 * vdd) / vdd ** 2
    return SeqResult(cond, period, outs[bench.outputs[0]],
                     e_vdd=per_cycle(-ivdd * vdd), e_clk=e_clk,
                     e_d=sum(e_in.values()), rise=rise, fall=fall, deck=deck, outs=outs, e_in=e_in,
                     arcs=arcs, c_in=c_in)


def flop_bench(bits=SEQ10, pins=PINS_DFF, ties=None):
    """The D flop's bench: `bits` into pins['d'], Q sampled before the next
    rising edge, data at every phase and the divide-by-2 use."""
    return Bench(clock=pins["clk"], inputs={pins["d"]: list(bits)}, ties=dict(ties or {}),
                 outputs=(pins["q"],), divide={pins["d"]: pins["q"]})


def run_sequence(netlist, subckt, ports, cond, bits, period, workdir, *, pins=PINS_DFF, ties=None, **kw):
    """The flop's bench with D changing on the falling edge alone (one
    instance; the datasheet's energy figure and the tests' raw runs)."""
    return run_bench(netlist, subckt, ports, cond, flop_bench(bits, pins, ties), period, workdir, **kw)


def run_conditions(netlist, subckt, ports, conditions, bench, period, workdir, jobs=None, **kw):
    """run_signoff of `bench` (a Bench, or bits for the flop's) at each
    condition in parallel, each in workdir/<condition>."""
    bench = bench if isinstance(bench, Bench) else flop_bench(bench, ties=kw.pop("ties", None))
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:  # the cores this run may use
        futs = [pool.submit(run_signoff, netlist, subckt, ports, c, bench, period,
                            Path(workdir) / c.name, **kw) for c in conditions]
        return [f.result() for f in futs]


def check_sequence(q, golden):
    """Compare sampled Q with the golden model from its first defined cycle."""
    first = next((i for i, g in enumerate(golden) if g is not None), len(golden))
    bad = [(i, g, s) for i, (g, s) in enumerate(zip(golden, q)) if i >= first and g is not None and g != s]
    return Check(ok=first < len(golden) and len(q) == len(golden) and not bad, mismatches=bad, first=first)


def check_bench(result, goldens):
    """Every output of `result` against the golden model run from each start
    state (golden.expected); passes if one start state matches on all outputs.
    Mismatches of the closest start: (cycle, expected, got), with the port
    first when the cell has several outputs."""
    checks = []
    for g in goldens:
        per = {p: check_sequence(result.outs[p], g[p]) for p in g}
        multi = len(per) > 1
        bad = [((p,) if multi else ()) + m for p, c in per.items() for m in c.mismatches]
        checks.append(Check(ok=all(c.ok for c in per.values()), mismatches=bad,
                            first=max(c.first for c in per.values())))
    return next((c for c in checks if c.ok), min(checks, key=lambda c: len(c.mismatches)))


def cell_bench(cell):
    """The Bench of cells/<cell>/ from its netlist's BENCH (the flop's if none)."""
    from mcs import netlist as nl
    net = nl.load(cell)
    return make_bench(net.bench, net.source)


def kit_flop(cellname):
    """(netlist, ports, ties) of a kit flop (sg13g2_dfrbp_1, ...), RESET_B tied high."""
    netlist = pdk_paths()["stdcells"]
    ports = subckt_ports(netlist, cellname)
    return netlist, ports, {"RESET_B": 1} if "RESET_B" in ports else {}


def ideal_flop_goldens(bench):
    """signoff_goldens of a D flop without a model of ours (the kit's): Q
    after each cycle is that cycle's D; as a divide-by-2 it alternates from
    either start."""
    (d, bits), = bench.inputs.items()
    q = bench.outputs[0]
    out = {}
    for v in variants(bench, 1e-9):
        n = v.bench.cycles
        out[v.label] = ([{q: [(s + i) % 2 for i in range(n)]} for s in (0, 1)] if v.bench.feedback
                        else [{q: list(bits)}])
    return out


def measure_kit_flop(cellname, cond, period, workdir, bits=SEQ10, **kw):
    """The sign-off bench on a kit flop, for comparison: (Signoff, Check)."""
    netlist, ports, ties = kit_flop(cellname)
    bench = flop_bench(bits, ties=ties)
    r = run_signoff(netlist, cellname, ports, cond, bench, period, workdir, **kw)
    return r, check_signoff(r, ideal_flop_goldens(bench))


def check_cell(cell, conditions, period, bench=None, netlist=None, jobs=None, tag="pre", **kw):
    """The sign-off bench of a cell of cells/<cell>/ (its BENCH, or `bench`)
    at each condition against its model.v: [(Signoff, Check)]."""
    netlist = netlist or ROOT / "build" / cell / f"{cell}.spice"
    bench = bench or cell_bench(cell)
    goldens = signoff_goldens(ROOT / "cells" / cell / "model.v", cell, bench)
    res = run_conditions(netlist, cell, None, conditions, bench, period,
                         ROOT / "build" / cell / "sim" / f"{tag}_{period:g}", jobs, **kw)
    return [(r, check_signoff(r, goldens)) for r in res]


def _row(label, r, chk=None):
    ps = lambda x: f"{x * 1e12:6.1f}" if x is not None else "   n/a"
    verdict = "" if chk is None else ("PASS" if chk.ok else f"FAIL {chk.mismatches}")
    return (f"{label:32s} rise {ps(r.t_rise)} ps  fall {ps(r.t_fall)} ps  E/cycle vdd {r.e_vdd * 1e15:6.2f} "
            f"clk {r.e_clk * 1e15:5.2f} d {r.e_d * 1e15:5.2f} total {r.e_total * 1e15:6.2f} fJ  {verdict}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="default build/<cell>/<cell>.spice")
    ap.add_argument("--period", type=float, default=1e-9)
    ap.add_argument("--tt", action="store_true", help="only mos_tt 1.2 V 25 C")
    ap.add_argument("--kit", help="also run this kit flop, e.g. sg13g2_dfrbp_1")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    conds = SIX_CONDITIONS[:1] if a.tt else SIX_CONDITIONS
    results = check_cell(a.cell, conds, a.period, netlist=a.netlist, jobs=a.jobs)
    for r, chk in results:
        print(_row(f"{a.cell} {r.cond.name}", r, chk))
    if a.kit:
        wd = ROOT / "build" / a.cell / "sim" / f"{a.kit}_{a.period:g}"
        for c in conds:
            print(_row(f"{a.kit} {c.name}", *measure_kit_flop(a.kit, c, a.period, wd / c.name)))
    return 0 if all(chk.ok for _, chk in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
