"""The divider cells are sequential in every Liberty file: OpenSTA, OpenROAD
and Yosys report them so, and the ff groups and output functions of every
cell with registers, evaluated as Boolean logic, are the state machine of its
model.v on every state and input (a copy with one next_state negated fails
that check).  No characterisation runs: the committed files are read."""
import itertools
import re
import subprocess

import pytest

from mcs import golden, liberty, simulate, spec, views
from mcs.characterise import CORNERS
from mcs.netlist import cell_dir

LIBS = {k: views.LIB / f"{views.NAME}_{CORNERS[k][1]}.lib" for k in CORNERS}
DIVIDERS = [c for c, i in views.CELLS.items() if i.get("form") in ("div2", "prescaler")]
FLOPS = [c for c, i in views.CELLS.items() if i["kind"] == "dff"]
# a D flop's state variable (liberty.flop_cell) is the reg of its model;
# a divider's are named as its model's regs
FLOP_STATE = {"IQ": "q_r"}
CASES = spec.read(simulate.ROOT / "tests" / "cases" / "registers.toml")["cells"]


def _netlist(path):
    """A module t_<cell> per divider (its pins on ports) and `dividers`, one
    instance of each."""
    mods, tops = [], []
    for cell in DIVIDERS:
        dirs = {p: d for p, d in views.load(cell).port_dirs.items() if d in "IO"}
        decl = "".join(f"  {'input' if d == 'I' else 'output'} {p};\n" for p, d in dirs.items())
        mods.append(f"module t_{cell} ({', '.join(dirs)});\n{decl}  {cell} u ("
                    + ", ".join(f".{p}({p})" for p in dirs) + ");\nendmodule\n")
        tops.append(f"  {cell} u_{cell} (" + ", ".join(f".{p}({p if p == 'CLK' else f'{cell}_{p}'})" for p in dirs)
                    + ");\n")
    ports = sorted({"CLK"} | {f"{c}_{p}" for c in DIVIDERS for p, d in views.load(c).port_dirs.items()
                              if d in "IO" and p != "CLK"})
    path.write_text("".join(mods) + f"module dividers ({', '.join(ports)});\n  input {', '.join(ports)};\n"
                    + "".join(tops) + "endmodule\n")
    return path


def _run(cmd, tmp_path, script, ext="tcl"):
    f = tmp_path / f"run.{ext}"
    f.write_text(script)
    r = subprocess.run(cmd + [str(f)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    return r.stdout + r.stderr


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_counts_each_divider_as_sequential(corner, tmp_path):
    """report_power puts a cell in its Sequential group only if its Liberty
    gives it registers (the prescalers without ff groups were Combinational)."""
    net = _netlist(tmp_path / "net.v")
    script = f"read_liberty {LIBS[corner]}\n" + "".join(   # linking consumes the Verilog read
        f"read_verilog {net}\nlink_design t_{c}\ncreate_clock -name clk -period 10 [get_ports CLK]\n"
        f"puts \"== {c}\"\nreport_power\n" for c in DIVIDERS)
    out = _run(["sta", "-no_init", "-no_splash", "-exit"], tmp_path, script)
    assert not re.search(r"warning|error", out, re.I), out
    for cell, part in zip(DIVIDERS, out.split("== ")[1:]):
        assert part.startswith(cell)
        total = {g: float(v) for g, v in re.findall(r"^(Sequential|Combinational)\s+\S+\s+\S+\s+\S+\s+(\S+)",
                                                    part, re.M)}
        assert total["Sequential"] > 0 and total["Combinational"] == 0, (cell, part)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_openroad_reports_the_dividers_as_sequential_cells(corner, tmp_path):
    tech = simulate.pdk_paths()["kit"] / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    net = _netlist(tmp_path / "net.v")
    out = _run(["openroad", "-no_init", "-no_splash", "-exit"], tmp_path,
               f"read_lef {tech}\nread_lef {views.LIB / f'{views.NAME}.lef'}\nread_liberty {LIBS[corner]}\n"
               f"read_verilog {net}\nlink_design dividers\nreport_cell_usage\n")
    usage = out[out.index("Cell type report:"):]
    assert re.search(rf"^\s*Sequential cell\s+{len(DIVIDERS)}\s", usage, re.M), usage
    assert "combinational" not in usage.lower(), usage


@pytest.mark.parametrize("corner", list(CORNERS))
def test_yosys_counts_the_dividers_as_sequential_and_maps_no_flop_onto_them(corner, tmp_path):
    net = _netlist(tmp_path / "net.v")
    lib = LIBS[corner]
    out = _run(["yosys", "-s"], tmp_path, f"read_liberty -lib {lib}\nread_verilog {net}\nstat -liberty {lib}\n"
               f"dfflibmap -info -liberty {lib}\n", ext="ys")
    for cell in DIVIDERS:
        m = re.search(rf"Chip area for module '\\t_{cell}': ([\d.]+)\s+of which used for sequential elements: "
                      r"([\d.]+)", out)
        assert m and float(m.group(1)) > 0 and m.group(1) == m.group(2), (cell, out[-3000:])
    mapped = re.findall(r"^\s*\\(\w+) _D", out, re.M)    # "\cell _DFF_P_ (...)": what dfflibmap maps onto
    assert mapped and set(mapped) <= set(FLOPS), mapped


def _mismatches(text, cell):
    """Where the Liberty registers of `cell` in `text` and its model.v part,
    from every state (forced in) with every input vector: the outputs with
    the state held, the state after the inputs change (clear and preset
    act), and state and outputs after a rising clock edge."""
    ffs, complements, functions, inputs = liberty.read_states(text, cell)
    assert ffs and all(functions.values()), (cell, ffs, functions)
    clock, = {a["clocked_on"] for a in ffs.values()}
    data = [p for p in inputs if p != clock]
    vectors = [dict(zip(data, bits)) for bits in itertools.product((0, 1), repeat=len(data))]

    def forced(s, x):    # the state with any asynchronous clear or preset applied
        return {v: 0 if "clear" in a and liberty.evaluate(a["clear"], x) else
                1 if "preset" in a and liberty.evaluate(a["preset"], x) else s[v] for v, a in ffs.items()}

    def pins(s, x):      # every name an expression may read: state, complements, inputs, outputs
        s = {**s, **{qn: 1 - s[q] for qn, q in complements.items()}}
        return {**s, **x, **{p: liberty.evaluate(f, {**s, **x}) for p, f in functions.items()}}
    quiet = next(x for x in vectors if all(forced({v: None for v in ffs}, x)[v] is None for v in ffs))
    states = [dict(zip(ffs, bits)) for bits in itertools.product((0, 1), repeat=len(ffs))]
    regs = {FLOP_STATE.get(v, v): v for v in ffs}
    pairs = [(s, x) for s in states for x in vectors]
    got = golden.state_steps(cell_dir(cell) / "model.v", cell, clock, list(regs), list(functions),
                             [({r: s[v] for r, v in regs.items()}, quiet, x) for s, x in pairs])
    bad = []
    for (s, x), g in zip(pairs, got):
        after = forced(s, x)
        edge = forced({v: liberty.evaluate(a["next_state"], pins(after, x)) for v, a in ffs.items()}, x)
        for step, state, ins in (("held", s, quiet), ("async", after, x), ("edge", edge, x)):
            want = {**{r: state[v] for r, v in regs.items()}, **{p: pins(state, ins)[p] for p in functions}}
            if g[step] != want:
                bad.append((step, s, x, g[step], want))
    return bad


@pytest.mark.parametrize("cell", FLOPS + DIVIDERS)
def test_liberty_registers_are_the_model(cell):
    texts = {k: p.read_text() for k, p in LIBS.items()}
    assert _mismatches(texts["typ"], cell) == []
    # every corner states the same registers
    assert len({repr(liberty.read_states(t, cell)) for t in texts.values()}) == 1


@pytest.mark.parametrize("cell", DIVIDERS)
def test_a_negated_next_state_fails_the_model_check(cell):
    text = LIBS["typ"].read_text()
    start = text.index(f"cell ({cell})")
    for var in liberty.read_states(text, cell)[0]:
        m = re.compile(rf"ff \({var},\w+\) \{{[^}}]*?next_state : \"([^\"]*)\"").search(text, start)
        bad = text[:m.start(1)] + f"!({m.group(1)})" + text[m.end(1):]
        assert liberty.read_states(bad, cell)[0][var]["next_state"] == f"!({m.group(1)})"
        assert _mismatches(bad, cell), var


def _groups(name):
    row = CASES[name]
    return liberty.ff_groups(name, "CLK", row["ff"], row["outputs"], row["pins"])


def test_ff_groups_write_clear_and_preset_and_read_only_what_is_declared():
    """A 2/3 cell with an asynchronous reset, by data only: its groups say
    what its row says (each expression the same function, clear and preset
    kept), and each group reads only pins and the groups up to it (what
    OpenSTA resolves)."""
    row = CASES["mcs_div23r_1"]
    ffs = liberty.read_states(f"  cell (x) {{\n{_groups('mcs_div23r_1')}  }}\n", "x")[0]
    assert set(ffs) == set(row["ff"])
    for i, (var, attrs) in enumerate(ffs.items()):
        assert set(attrs) == set(row["ff"][var]) | {"clocked_on"} and attrs["clocked_on"] == "CLK"
        assert set(liberty.NAME.findall(" ".join(attrs.values()))) <= set(row["pins"]) | set(list(ffs)[:i + 1])
        for bits in itertools.product((0, 1), repeat=len(row["pins"]) + len(ffs)):
            v = dict(zip(row["pins"] + list(ffs), bits))
            v.update({p: v[f] for p, f in row["outputs"].items()})   # an output is the register it shows
            for k, expr in row["ff"][var].items():
                assert liberty.evaluate(attrs[k], v) == liberty.evaluate(expr, v), (var, k, v)


@pytest.mark.parametrize("name, why", [("hidden_ring", "read each other"), ("misspelt", "neither a pin"),
                                       ("latch_attribute", "next_state and")])
def test_ff_groups_refuse_what_no_tool_would_read_right(name, why):
    with pytest.raises(spec.SpecError, match=why):
        _groups(name)
