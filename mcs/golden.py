"""Golden reference: the cell's Verilog model run in Icarus on a bit sequence.

Timing convention, shared with mcs.simulate: cycle i lasts one period, CLK is
low in its first half and rises mid-cycle; D takes bits[i] at the start of
cycle i (the previous falling edge).  q[i] is Q sampled just before the next
rising edge, i.e. the state the flop holds after the edge of cycle i.
"""

import shutil
import subprocess
import tempfile
from pathlib import Path

from mcs.errors import ToolError

BUILD = Path(__file__).resolve().parents[1] / "build"
HALF_PS = 5000  # half period; far longer than the model's placeholder delays


def _testbench(cell, bits, pins, ties):
    conns = [f".{pins['clk']}(clk)", f".{pins['d']}(d)", f".{pins['q']}(q)"]
    conns += [f".{p}(1'b{v})" for p, v in ties.items()]
    show = '$display("%b", q); '
    steps = "\n".join(f"    d = 1'b{b}; #{HALF_PS - 100} {show if i else ''}"
                      f"#100 clk = 1; #{HALF_PS} clk = 0;" for i, b in enumerate(bits))
    return f"""`timescale 1ps/1ps
module tb;
  reg clk = 0, d = 0;
  wire q;
  {cell} dut({", ".join(conns)});
  initial begin
{steps}
    #{HALF_PS - 100} $display("%b", q);
    $finish;
  end
endmodule
"""


def expected_q(model_v, cell, bits, pins=None, ties=None):
    """Q after each cycle of `bits` per the Verilog model; None where Q is X/Z."""
    pins = pins or {"clk": "CLK", "d": "D", "q": "Q"}
    model_v = Path(model_v).resolve()
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ToolError(f"{model_v}: iverilog/vvp not found on PATH")
    BUILD.joinpath(cell).mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="golden_", dir=BUILD / cell))
    tb = work / "tb.v"
    tb.write_text(_testbench(cell, bits, pins, ties or {}))
    comp = subprocess.run(["iverilog", "-gspecify", "-o", str(work / "tb.vvp"), str(model_v), str(tb)],
                          capture_output=True, text=True)
    if comp.returncode:
        raise ToolError(f"{model_v}: iverilog failed:\n{comp.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, cwd=work)
    lines = [s for s in run.stdout.split() if s in ("0", "1", "x", "z")]
    if run.returncode or len(lines) != len(bits):
        raise ToolError(f"{model_v}: vvp run in {work} failed or gave {len(lines)} samples "
                        f"for {len(bits)} cycles:\n{run.stdout}{run.stderr}")
    shutil.rmtree(work)
    return [int(s) if s in "01" else None for s in lines]
