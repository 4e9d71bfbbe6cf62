"""The library Verilog's specify numbers against the Liberty they come from
(issue 27): every path delay and timing check of every logic cell equals
the spec's corner's Liberty at the spec's slew and load, read with the
library's Liberty readers and interpolated and mapped here, apart from
mcs.specify; a number one ps off is caught;
and in Icarus the flops' models delay Q as the Liberty says."""
import math
import re
import subprocess

import numpy as np
import pytest

from mcs import liberty, spec, specify, views
from mcs.errors import InputError

LIB = spec.ROOT / "lib"
VERILOG = LIB / f"{views.NAME}.v"
CORNER, SLEW, LOAD = (spec.need("views", f"specify_{k}") for k in ("corner", "slew_ns", "load_pf"))
LOGIC = [c for c, i in views.CELLS.items() if i["kind"] not in ("tap", "fill")]
FLOPS = [c for c, i in views.CELLS.items() if i["kind"] == "dff"]


def _liberty():
    return (LIB / f"{views.NAME}_{views.CORNERS_SUFFIX[CORNER]}.lib").read_text()


def _modules(text):
    return dict(re.findall(r"module (\w+) \(.*?\n(.*?)\nendmodule", text, re.S))


def _groups(lib, cell):
    """[(pin, related, timing_type, {table: (indices, rows)})] of a cell,
    through the library's Liberty readers (read_tables lists the groups,
    timing_table gives each table's indices)."""
    path = LIB / f"{views.NAME}_{views.CORNERS_SUFFIX[CORNER]}.lib"
    out = {}
    for pin, rel, typ, kind in liberty.read_tables(path, cell):
        i1, i2, rows = liberty.timing_table(lib, cell, pin, rel, kind, typ)
        out.setdefault((pin, rel, typ), {})[kind] = ([i1] + ([i2] if i2 else []), np.atleast_2d(rows).tolist())
    return [(*k, t) for k, t in out.items()]


def _entry(idx_rows, second):
    """Row at SLEW (an index point of every table), interpolated at `second`."""
    idx, rows = idx_rows
    i = min(range(len(idx[0])), key=lambda k: abs(idx[0][k] - SLEW))
    assert abs(idx[0][i] - SLEW) < 1e-9, "the spec's slew must be an index point"
    if len(idx) == 1:
        return rows[0][i]
    return float(np.interp(second, idx[1], rows[i]))


def expected(lib, cell):
    """{statement key: numbers} the Liberty gives for each specify statement kind."""
    exp = {}
    for pin, rel, typ, t in _groups(lib, cell):
        if typ in ("rising_edge", "combinational", "clear"):
            d = {k: round(_entry(t[k], LOAD) * 1e3) for k in ("cell_rise", "cell_fall") if k in t}
            exp[("path", rel, pin)] = (d.get("cell_rise", d.get("cell_fall")), d.get("cell_fall", d.get("cell_rise")))
        elif typ == "min_pulse_width":
            for k, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if k in t:
                    exp[("width", e, pin)] = (math.ceil(_entry(t[k], SLEW) * 1e3 - 1e-6),)
        elif typ.endswith("_rising"):
            lim = max(_entry(t[k], SLEW) for k in ("rise_constraint", "fall_constraint") if k in t)
            exp[(typ[:-len("_rising")], pin)] = (max(0, math.ceil(lim * 1e3 - 1e-6)),)
    return exp


def _statements(module):
    """[(statement key, [(start, end) of each number])] of a module's
    specify block, parsed here (a statement may be in each `ifdef branch)."""
    out, at = [], module.index("specify")
    block = module[at:module.index("endspecify")]
    for m in re.finditer(r"\((?:(?:pos|neg)edge )?(\w+) => \(?(\w+)[^=]*\) = \((\d+), (\d+)\);", block):
        out.append((("path", m.group(1), m.group(2)), [(at + m.start(k), at + m.end(k)) for k in (3, 4)]))
    for m in re.finditer(r"\$(\w+)\(([^;]*)\);", block):
        args = list(re.finditer(r"[^,]+", m.group(2)))
        a = [x.group(0).strip() for x in args]
        if m.group(1) == "width":
            edge, pin = a[0].split()
            key, k = ("width", edge, pin), 1
        else:
            pin = (a[1] if m.group(1) == "hold" else a[0]).split("&&&")[0].split()[-1]
            key, k = (m.group(1), pin), 2
        num = re.search(r"\d+", args[k].group(0))
        start = at + m.start(2) + args[k].start() + num.start()
        out.append((key, [(start, start + len(num.group(0)))]))
    return out


def found(module):
    """[(statement key, numbers)] of a module's specify block."""
    return [(k, tuple(int(module[a:b]) for a, b in spans)) for k, spans in _statements(module)]


def mismatches(verilog, lib, cell):
    exp, got = expected(lib, cell), found(_modules(verilog)[cell])
    return [(k, v, exp.get(k)) for k, v in got if v != exp.get(k)]


@pytest.mark.parametrize("cell", LOGIC)
def test_every_specify_number_is_the_liberty_at_the_stated_point(cell):
    lib, verilog = _liberty(), VERILOG.read_text()
    assert not mismatches(verilog, lib, cell)
    got = {k for k, _ in found(_modules(verilog)[cell])}
    assert any(k[0] == "path" for k in got), "a logic cell's model has a path delay"
    assert set(expected(lib, cell)) <= got, set(expected(lib, cell)) - got   # every Liberty entry is in the model


@pytest.mark.parametrize("cell", ["mcs_dfrtspc_1", "mcs_div23_1", "mcs_pc2_nand2_1"])
def test_a_specify_number_one_ps_off_is_caught(cell):
    lib, verilog = _liberty(), VERILOG.read_text()
    mod = _modules(verilog)[cell]
    spans = [s for _, ss in _statements(mod) for s in ss]
    assert len(spans) >= 2
    for a, b in spans:
        for d in (1, -1):
            bad = verilog.replace(mod, mod[:a] + str(int(mod[a:b]) + d) + mod[b:])
            assert mismatches(bad, lib, cell), (mod[a - 30:b + 5], d)


def test_a_statement_without_a_liberty_entry_names_model_v_and_line():
    model = "module x;\n  specify\n    (A => Y) = (50, 50);\n  endspecify\nendmodule\n"
    with pytest.raises(InputError, match=r"model\.v:3"):
        specify.fill(model, "mcs_pc2_nand2_1", _liberty(), "model.v")


# ---------------------------------------------------------------- in Icarus
def _run(tmp_path, cell, d0, events):
    """Icarus on the library's model of `cell`: D starts at d0, `events`
    (time ps, "CLK"|"D", value) in order; returns ([(time, Q)], Q at the end)."""
    ports = ["CLK", "D", "Q"] + (["RESET_B"] if "RESET_B" in views.load(cell).port_dirs else [])
    steps, now = [], 0
    for t, sig, v in events:
        steps.append(f"#{t - now} {sig} = {v};")
        now = t
    tmp_path.mkdir(parents=True, exist_ok=True)
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ps/1ps\nmodule tb;\n"
                  f"  reg CLK = 0, D = {d0}, RESET_B = 1;\n  wire Q;\n"
                  f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ports)});\n"
                  "  always @(Q) $display(\"Q %0d %b\", $time, Q);\n"
                  f"  initial begin {' '.join(steps)} #2000 $display(\"END %b\", Q); end\nendmodule\n")
    sim = tmp_path / "sim"
    subprocess.run(["iverilog", "-gspecify", "-o", str(sim), str(tb), str(VERILOG)], check=True)
    out = subprocess.run(["vvp", str(sim)], capture_output=True, text=True, check=True).stdout
    return [(int(t), v) for t, v in re.findall(r"Q (\d+) (\S)", out)], re.search(r"END (\S)", out).group(1)


@pytest.mark.parametrize("flop", FLOPS)
def test_flop_model_delays_and_checks_as_its_liberty(flop, tmp_path):
    """Q rises and falls its Liberty delay after CLK (Icarus 13 keeps the
    path delays; it ignores timing checks, which the text test covers)."""
    exp = expected(_liberty(), flop)
    rise, fall = exp[("path", "CLK", "Q")]
    q, _ = _run(tmp_path / "delay", flop, 1, [(1000, "CLK", 1), (2000, "CLK", 0), (2500, "D", 0),
                                             (3000, "CLK", 1), (4000, "CLK", 0)])
    assert (1000 + rise, "1") in q and (3000 + fall, "0") in q, (q, rise, fall)
