"""Every cell model with a RESET_B starts from its reset in gate-level
simulation as the cell does in silicon: a reset held low from time 0 sets
its outputs with no clock edge at all (a chain's later cells are clocked by
outputs that are X until the reset acts)."""
import subprocess

import pytest

from mcs import spec
from mcs.simulate import ROOT

MODELS = {c: ROOT / "cells" / c / "model.v" for c in spec.CELLS}
RESET_CELLS = [c for c, m in MODELS.items() if m.exists() and "RESET_B" in m.read_text()]


def _reset_values(cell):
    """{output: value while RESET_B is low}, from the spec: a D flop's Q is
    cleared; a divider's outputs follow their registers' clear or preset."""
    c = spec.cell(cell)
    if c["kind"] == "dff":
        return {"Q": 0}
    ff = c["ff"]
    return {out: 0 if "clear" in ff[reg] else 1 for out, reg in c["outputs"].items()}


def _ports(cell):
    text = (ROOT / "cells" / cell / "model.v").read_text()
    start = text.index(f"module {cell}")
    head = text[start:text.index(");", start)]
    return [p.strip() for p in head.split("(", 1)[1].split("`ifdef")[0].split(",") if p.strip()]


@pytest.mark.parametrize("cell", RESET_CELLS)
def test_a_reset_held_from_time_zero_sets_the_outputs_without_a_clock(cell, tmp_path):
    want = _reset_values(cell)
    ports = _ports(cell)
    # the clock and data inputs X throughout: no edge ever reaches the cell
    net = {p: "rb" if p == "RESET_B" else p.lower() if p in want else "1'bx" for p in ports}
    conns = ", ".join(f".{p}({n})" for p, n in net.items())
    checks = "\n".join(f'        if ({o.lower()} !== 1\'b{v}) begin $display("FAIL {o}=%b", {o.lower()}); end'
                       for o, v in want.items())
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ps/1ps
module tb;
    reg rst = 1;
    wire rb = ~rst;
    wire {', '.join(o.lower() for o in want)};
    {cell} dut ({conns});
    initial begin
        #10;
{checks}
        $display("DONE");
        $finish;
    end
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(ROOT / "cells" / cell / "model.v")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
    assert "DONE" in out and "FAIL" not in out, out
