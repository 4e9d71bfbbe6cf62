"""Golden reference: the cell's Verilog model run in Icarus on a bench.

Timing convention, shared with mcs.simulate (docs/bench.md): cycle i lasts one
period, CLK is low in its first half and rises mid-cycle.  Inputs take bit i
at the start of cycle i (launch "fall", the previous falling edge) or at its
rising edge (launch "rise").  Outputs are sampled for cycle i just before the
rising edge of cycle i ("rise"), just before the falling edge ending it
("fall") or just before the next rising edge ("next_rise", a flop's state
after the edge of cycle i).
"""

import itertools
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from mcs import spec
from mcs.errors import InputError, ToolError

BUILD = Path(__file__).resolve().parents[1] / "build"
HALF_PS = 5000  # half period; far longer than the model's placeholder delays
SAMPLE_BEFORE_PS = 100

# Starting from 0, consecutive pairs give 0->0, 0->1, 1->1 and 1->0 at least
# twice each (0-1, 1-1, 1-0, 0-0, 0-1, 1-0, 0-1, 1-1, 1-0), including an
# isolated one-cycle 1 (0,1,0) and 0 (1,0,1); the first cycle loads a known
# state whatever the flop powered up with.
SEQ10 = list(spec.SIGNOFF["sequence"])

SAMPLES = {"rise": 1, "fall": 2, "next_rise": 3}   # sample point, in half periods after cycle start
LAUNCHES = {"fall": 0, "rise": 1}                  # input change, in half periods after cycle start
WINDOWS = ("cycle", "half", None)


@dataclass(frozen=True)
class Bench:
    """What a clocked cell's sequence bench drives and samples (docs/bench.md)."""
    clock: str = "CLK"   # None: a cell without clock (a buffer); inputs still change on its edges
    inputs: dict = field(default_factory=lambda: {"D": SEQ10})   # port -> bits per cycle
    ties: dict = field(default_factory=dict)                     # port -> 0/1
    outputs: tuple = ("Q",)
    sample: str = "next_rise"
    launch: str = "fall"
    # Model reg -> start values tried (cells without reset).  Such a bench
    # begins with one pre-roll cycle, inputs at their first bit (make_bench),
    # and the start state is forced just after its rising edge: a DC operating
    # point with floating dynamic nodes need not be a state of the model at
    # all (the 2/3 cell at mos_fs -40 C: its floating stage-3 node read as 1 by
    # one gate and 0 by another), but after a clock edge each flop holds a level.
    init: dict = field(default_factory=dict)
    # Where the inputs may change (docs/bench.md): "cycle", anywhere between
    # two capturing edges (a flop: D moves one CLK->Q after an edge in any
    # synchronous use); "half", in the launch half period only (a stage, whose
    # predecessor holds its input in the other half); None, on the launch edge
    # alone (a clock buffer's input, a prescaler's modulus control).
    window: str = "cycle"
    # input -> output: the cell is also run as a divide-by-2, that input
    # driven from that output through the kit's sg13g2_inv_1 (a flop in the
    # first stage of a divider)
    divide: dict = field(default_factory=lambda: {"D": "Q"})
    # input -> output, in a divide-by-2 bench made from `divide`: the input is
    # the inverted output; a start state names the input's value before the
    # first edge (pre-roll) instead of a model reg
    feedback: dict = field(default_factory=dict)
    # the placements nearest the capturing edges keep these distances (ps)
    # from them: None, the spec's; a cell whose hold or setup time is longer
    # states its own (its Liberty must agree: tests/test_views.py)
    hold_guard_ps: float = None
    setup_guard_ps: float = None

    @property
    def cycles(self):
        if self.inputs:
            return len(next(iter(self.inputs.values())))
        return len(SEQ10) + bool(self.init)   # a cell without data inputs (a divider), plus its pre-roll

    def starts(self):
        """Each start state the golden model is run from ({} when none is forced)."""
        regs = list(self.init)
        return [dict(zip(regs, vals)) for vals in itertools.product(*(self.init[r] for r in regs))]


def make_bench(spec=None, where="BENCH"):
    """A Bench from a cell's BENCH dict (None: the flop's); InputError naming `where`."""
    spec = dict(spec or {})
    unknown = set(spec) - set(Bench.__dataclass_fields__)
    if unknown:
        raise InputError(where, 0, f"unknown BENCH keys {sorted(unknown)}")
    if "inputs" in spec:
        spec["inputs"] = {p: SEQ10 if b == "SEQ10" else [int(x) for x in b] for p, b in spec["inputs"].items()}
    if "outputs" in spec:
        spec["outputs"] = tuple(spec["outputs"])
    b = Bench(**spec)
    if b.sample not in SAMPLES or b.launch not in LAUNCHES or b.window not in WINDOWS:
        raise InputError(where, 0, f"sample must be one of {list(SAMPLES)}, launch one of {list(LAUNCHES)}, "
                                   f"window one of {list(WINDOWS)}")
    if any(i not in b.inputs or o not in b.outputs for i, o in b.divide.items()) or b.feedback:
        raise InputError(where, 0, f"divide {b.divide} must map inputs of the bench to its outputs "
                                   "(feedback is set by divide_bench, not by a cell)")
    if b.window and not b.clock:
        raise InputError(where, 0, "a cell without clock has no window: set window None")
    lengths = {len(v) for v in b.inputs.values()}
    if len(lengths) > 1 or not b.outputs or any(x not in (0, 1) for v in b.inputs.values() for x in v):
        raise InputError(where, 0, "inputs must be 0/1 sequences of one length, outputs not empty")
    if b.init:    # the pre-roll cycle (Bench.init)
        b = replace(b, inputs={p: bits[:1] + bits for p, bits in b.inputs.items()})
    return b


def _with_inputs(bench, vecs):
    """`bench` driven by the input vectors `vecs`, one per cycle (and its
    pre-roll, make_bench's, where it has one)."""
    ins = list(bench.inputs)
    bits = {p: [v[i] for v in vecs] for i, p in enumerate(ins)}
    return replace(bench, inputs={p: (b[:1] + b if bench.init else b) for p, b in bits.items()})


def switching_ways(model_v, cell, bench):
    """A stage bench whose inputs run its own sequence and then step between
    every two input vectors on which the model's output differs, both ways
    (u v u v' ... over the smaller side, an Euler circuit of those steps),
    so each way the output can switch is timed; the bench itself where its
    sequence already holds every such step.  The output of each vector is the model's, sampled on
    a bench through all of them."""
    ins = list(bench.inputs)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    probe = _with_inputs(bench, vecs + vecs[:1])
    got = expected(model_v, cell, probe)[0]
    out = next(iter(got.values()))[-len(vecs) - 1:-1]
    f = dict(zip(vecs, out))
    if None in out or len(set(out)) != 2:
        raise InputError(model_v, 0, f"{cell}: the model gives no 0/1 output per input vector on {probe.inputs}")
    one, zero = [v for v in vecs if f[v]], [v for v in vecs if not f[v]]
    steps = {(u, v) for u in one for v in zero} | {(v, u) for u in one for v in zero}
    n = len(next(iter(bench.inputs.values()))) - bool(bench.init)
    own = [tuple(bench.inputs[p][-n:][k] for p in ins) for k in range(n)]
    if steps <= set(zip(own, own[1:])):
        return bench
    outer, inner = sorted((one, zero), key=len)
    seq = []
    for u in outer:
        for w in inner:
            seq += [u, w]
    return _with_inputs(bench, own + seq + [outer[-1]])   # its own ways too: none is lost


def divide_bench(bench):
    """The divide-by-2 use of a cell with `divide`: no driven data, each
    divide input fed from its output through an inverter, both start states
    tried (Bench.feedback)."""
    return replace(bench, inputs={}, ties=dict(bench.ties), feedback=dict(bench.divide), divide={},
                   window=None, init={p: [0, 1] for p in bench.divide})


def _testbench(cell, bench, start):
    ins = list(bench.inputs)
    reg = {p: f"in_{i}" for i, p in enumerate(ins)}
    conns = [f".{bench.clock}(clk)"] * bool(bench.clock) + [f".{p}({reg[p]})" for p in ins]
    conns += [f".{p}(out_{i})" for i, p in enumerate(bench.outputs)]
    # a fed-back input takes its start value until mid-high of the pre-roll
    # cycle, then the inverted output: away from both edges, after the model's
    # clock-to-output delay, so its setup and hold checks are met
    fb = {p: f"fb_{i}" for i, p in enumerate(bench.feedback)}
    conns += [f".{p}({w})" for p, w in fb.items()]
    fb_decl = "".join(f"  reg {w}_0 = 1'b{start.get(p, 0)};\n  wire {w} = pre ? {w}_0 : ~out_{bench.outputs.index(bench.feedback[p])};\n"
                      for p, w in fb.items())
    start = {r: v for r, v in start.items() if r not in fb}
    conns += [f".{p}(1'b{v})" for p, v in bench.ties.items()]
    fmt = " ".join(["%b"] * len(bench.outputs))
    outs = ", ".join(f"out_{i}" for i in range(len(bench.outputs)))
    events = []          # (time ps, order, statement); order keeps clock before inputs before samples
    launch, sample = LAUNCHES[bench.launch], SAMPLES[bench.sample]
    for i in range(bench.cycles + 1):     # the clock runs on to the last "next_rise" sample
        t = 2 * HALF_PS * i
        if i:
            events.append((t, 0, "clk = 0;"))
        events.append((t + HALF_PS, 0, "clk = 1;"))
        if i == bench.cycles:
            break
        sets = " ".join(f"{reg[p]} = 1'b{bench.inputs[p][i]};" for p in ins)
        events.append((t + launch * HALF_PS + 1, 1, sets))          # 1 ps after the edge: no race
        if i == 0 and start:
            events.append((HALF_PS + 1, 1, " ".join(f"dut.{r} = 1'b{v};" for r, v in start.items())))
        if i == 0 and fb:
            events.append((HALF_PS + HALF_PS // 2, 1, "pre = 0;"))
        events.append((t + sample * HALF_PS - SAMPLE_BEFORE_PS, 2, f'$display("{fmt}", {outs});'))
    events.sort()
    now, lines = 0, []
    for t, _, stmt in events:
        lines.append(f"    #{t - now} {stmt}")
        now = t
    first = " ".join(f"{reg[p]} = 1'b{bench.inputs[p][0]};" for p in ins)
    return f"""`timescale 1ps/1ps
module tb;
  reg clk = 0;
  reg pre = 1;
  {f"reg {', '.join(reg.values())};" if reg else ""}
  wire {outs};
{fb_decl}  {cell} dut({", ".join(conns)});
  initial begin
    {first}
{chr(10).join(lines)}
    $finish;
  end
endmodule
"""


def _icarus(model_v, cell, testbench, rows, width, specify=True):
    """The samples a testbench of the model prints: `rows` lines of `width`
    0/1/x/z values (ToolError otherwise).  specify False: logic only, the
    model's specify delays and timing checks left out."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ToolError(f"{model_v}: iverilog/vvp not found on PATH")
    BUILD.joinpath(cell).mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="golden_", dir=BUILD / cell))
    tb = work / "tb.v"
    tb.write_text(testbench)
    comp = subprocess.run(["iverilog"] + ["-gspecify"] * specify + ["-o", str(work / "tb.vvp"), str(model_v), str(tb)],
                          capture_output=True, text=True)
    if comp.returncode:
        raise ToolError(f"{model_v}: iverilog failed:\n{comp.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, cwd=work)
    got = [ln.split() for ln in run.stdout.splitlines()
           if ln.split() and all(s in ("0", "1", "x", "z") for s in ln.split())]
    if run.returncode or len(got) != rows or any(len(r) != width for r in got):
        raise ToolError(f"{model_v}: vvp run in {work} failed or gave {len(got)} samples "
                        f"for {rows}:\n{run.stdout}{run.stderr}")
    shutil.rmtree(work)
    return [[int(s) if s in "01" else None for s in r] for r in got]


def _run(model_v, cell, bench, start):
    rows = _icarus(model_v, cell, _testbench(cell, bench, start), bench.cycles, len(bench.outputs))
    return {p: [r[j] for r in rows] for j, p in enumerate(bench.outputs)}


STEPS = ("held", "async", "edge")


def state_steps(model_v, cell, clock, regs, outputs, cases):
    """The model from forced states, logic only (no specify delays or timing
    checks).  Per case (state {reg: 0/1}, inputs before, inputs after),
    {step: {reg or output: 0/1, None for X/Z}} at three steps: "held", the
    clock low, the inputs `before` and the state forced in; "async", the
    inputs changed to `after`, no clock edge; "edge", after a rising edge of
    `clock` with the inputs `after`."""
    ins = sorted({p for _, before, after in cases for p in (*before, *after)})
    wire = {**{p: f"in_{i}" for i, p in enumerate(ins)}, **{p: f"out_{i}" for i, p in enumerate(outputs)}}
    show = (f'    $display("{" ".join(["%b"] * (len(regs) + len(outputs)))}", '
            + ", ".join([f"dut.{r}" for r in regs] + [wire[p] for p in outputs]) + ");\n")

    def drive(values, name):
        return "".join(f"{name(p)} = 1'b{v}; " for p, v in values.items())
    body = ""
    for state, before, after in cases:
        body += f"    clk = 0; {drive(before, wire.get)}#10;\n    {drive(state, 'dut.{}'.format)}#10;\n{show}"
        body += f"    {drive(after, wire.get)}#10;\n{show}    clk = 1; #10;\n{show}"
    decl = "".join(f"  {kind} {', '.join(w)};\n" for kind, w in
                   (("reg", [wire[p] for p in ins]), ("wire", [wire[p] for p in outputs])) if w)
    conns = ", ".join([f".{clock}(clk)"] + [f".{p}({w})" for p, w in wire.items()])
    tb = (f"`timescale 1ps/1ps\nmodule tb;\n  reg clk = 0;\n{decl}  {cell} dut({conns});\n"
          f"  initial begin\n{body}    $finish;\n  end\nendmodule\n")
    rows = _icarus(Path(model_v).resolve(), cell, tb, len(STEPS) * len(cases), len(regs) + len(outputs), specify=False)
    keys = list(regs) + list(outputs)
    return [{step: dict(zip(keys, rows[len(STEPS) * k + i])) for i, step in enumerate(STEPS)}
            for k in range(len(cases))]


def expected(model_v, cell, bench):
    """Per start state (Bench.starts), each output's sample per cycle per the
    Verilog model; None where it is X/Z."""
    model_v = Path(model_v).resolve()
    return [_run(model_v, cell, bench, s) for s in bench.starts()]


def expected_q(model_v, cell, bits, pins=None, ties=None):
    """Q after each cycle of `bits` per a flop's Verilog model; None where Q is X/Z."""
    pins = pins or {"clk": "CLK", "d": "D", "q": "Q"}
    bench = Bench(clock=pins["clk"], inputs={pins["d"]: list(bits)}, ties=dict(ties or {}),
                  outputs=(pins["q"],))
    return expected(model_v, cell, bench)[0][pins["q"]]
