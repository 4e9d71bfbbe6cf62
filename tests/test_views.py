"""Library views: LEF pins on their metal, Liberty read by OpenSTA and mapped
by Yosys, regeneration equals the committed files, one flop arc re-measured
by mcs.simulate's sequence bench (every cell's timing against independent,
converged decks: tests/test_crosscheck.py)."""
import json
import os
import re
import subprocess

import klayout.db as db
import numpy as np
import pytest

from mcs import arcs, characterise, holdtime, lef, liberty, simulate, views
from mcs.characterise import CORNERS, LOADS

LIB = views.LIB
FLOP = "mcs_dfftspc_1"
FLOPS = [c for c, i in views.CELLS.items() if i["kind"] == "dff"]
BENCH_CELLS = [c for c, i in views.CELLS.items() if i["kind"] == "bench"]
LIBERTY_CELLS = list(views.CELLS)
LIBS = {k: LIB / f"{views.NAME}_{CORNERS[k][1]}.lib" for k in CORNERS}


@pytest.fixture(autouse=True)
def _pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def _chars():
    """The committed characterisation data (a corner not characterised yet is absent)."""
    return {f: {k: json.loads((LIB / "char" / f"{f}_{k}.json").read_text()) for k in CORNERS
                if (LIB / "char" / f"{f}_{k}.json").exists()} for f in FLOPS + BENCH_CELLS}


def _fmins():
    return {f: json.loads((LIB / "char" / f"{f}_fmin.json").read_text())
            for f, i in views.CELLS.items() if i.get("dynamic")}


@pytest.mark.parametrize("cell", list(views.CELLS))
def test_lef_pins_lie_on_their_metal(cell):
    geo = lef.read(views.build_file(cell, "gds"), cell)
    assert lef.check_pins(geo) == []
    assert set(geo["pins"]) == set(views.load(cell).ports)


def test_lef_obstructs_the_cells_metal2_jumpers():
    """The router must not cross a cell's own Via1/Metal2 jumpers (it did,
    before the LEF carried them: M2.b and V1.b errors in a routed block)."""
    text = (LIB / f"{views.NAME}.lef").read_text()
    for cell in ("mcs_dfrtspc_1", "mcs_div23_1"):
        macro = text.split(f"MACRO {cell}\n")[1].split(f"END {cell}\n")[0]
        obs = macro.split("  OBS\n")[1]
        for name in ("Via1", "Metal2"):
            rects = re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", obs.split(f"LAYER {name} ;")[1].split("LAYER")[0])
            geo = lef.read(views.build_file(cell, "gds"), cell)
            drawn = geo["jumpers"][name]
            got = db.Region([db.Box(*(round(float(v) * 1000) for v in r)) for r in rects])
            assert not drawn.is_empty() and (drawn ^ got.merged()).is_empty(), (cell, name)
            # with the pins' own jumpers, that is every drawn shape of the layer
            gds = db.Layout()
            gds.read(str(views.build_file(cell, "gds")))
            every = db.Region(gds.cell(cell).begin_shapes_rec(gds.layer(*dict(lef.JUMPER_LAYERS)[name]))).merged()
            pinned = db.Region()
            for j in geo["pin_jumpers"].values():
                pinned += j[name]
            assert (every ^ (drawn + pinned).merged()).is_empty(), (cell, name)


def test_a_jumper_on_a_pin_is_in_that_pins_port():
    """mcs_div23_1's MODOUT_B jumper lands on the pin's Metal1: the router
    reaches the pin on its Metal2 (as an obstruction it blocked all access)."""
    text = (LIB / f"{views.NAME}.lef").read_text()
    macro = text.split("MACRO mcs_div23_1\n")[1].split("END mcs_div23_1\n")[0]
    port = macro.split("  PIN MODOUT_B\n")[1].split("  END MODOUT_B\n")[0]
    assert "LAYER Metal2 ;" in port and "LAYER Via1 ;" in port


def test_lef_pin_check_catches_a_pin_off_its_metal():
    geo = lef.read(views.build_file(FLOP, "gds"), FLOP)
    geo["pins"]["D"] = geo["pins"]["D"].moved(0, 600)   # 0.6 um up, off the D wire
    assert any(p.startswith("D:") for p in lef.check_pins(geo))


def _moved_pin_copy(cell, tmp_path):
    """A copy of the committed LEF with the first Metal1 RECT of the cell's
    first signal pin moved clear of that pin's Metal1 island."""
    path = LIB / f"{views.NAME}.lef"
    text = path.read_text()
    geo = lef.read(views.build_file(cell, "gds"), cell)
    start = text.index(f"MACRO {cell}\n")
    m = re.compile(r"^  PIN (\S+)\n(?:.*\n)*?\s+USE SIGNAL ;\n(?:.*\n)*?\s+(RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;)",
                   re.M).search(text, start)
    pin, line = m.group(1), m.group(2)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[2:])
    island = geo["m1"].interacting(geo["pins"][pin])
    for dx, dy in ((0, 0.6), (0, -0.6), (0.6, 0), (-0.6, 0), (0, 1.2), (0, -1.2)):
        moved = db.Region(db.DBox(x0 + dx, y0 + dy, x1 + dx, y1 + dy).to_itype(geo["dbu"]))
        inside = 0 <= x0 + dx and x1 + dx <= geo["box"].width() * geo["dbu"] and 0 <= y0 + dy and y1 + dy <= 3.78
        if inside and (moved & island).is_empty():
            break
    else:
        raise AssertionError(f"{cell}: no place clear of pin {pin}'s metal")
    bad = tmp_path / path.name
    bad.write_text(text[:m.start(2)] + f"RECT {x0 + dx:g} {y0 + dy:g} {x1 + dx:g} {y1 + dy:g} ;" + text[m.end(2):])
    return bad, pin


@pytest.mark.parametrize("cell", [c for c, i in views.CELLS.items() if i["kind"] not in ("tap", "fill")])
def test_lef_file_with_a_pin_moved_off_its_metal_fails(cell, tmp_path):
    """The committed LEF file's pins lie on their metal; a copy of the file
    with one pin RECT moved off its shape is caught."""
    gds = views.build_file(cell, "gds")
    assert lef.check_file(LIB / f"{views.NAME}.lef", cell, gds) == []
    bad, pin = _moved_pin_copy(cell, tmp_path)
    problems = lef.check_file(bad, cell, gds)
    assert any(f"{pin}: pin shape not covered" in p for p in problems), problems


def test_lef_and_liberty_regenerate_to_committed_files():
    assert views.lef_text() == (LIB / f"{views.NAME}.lef").read_text()
    for corner, path in LIBS.items():
        assert views.liberty_text(corner, _chars(), _fmins())[1] == path.read_text(), corner


@pytest.mark.parametrize("flop", FLOPS)
def test_committed_data_matches_current_netlist(flop):
    fp = characterise.fingerprint(characterise.our_flop(flop))
    for corner in CORNERS:
        assert corner in _chars()[flop], f"{flop} {corner}: not characterised, run python -m mcs.views"
        assert _chars()[flop][corner]["fingerprint"] == fp, f"{corner}: rerun python -m mcs.views"


def test_clock_slew_index_stays_where_the_flop_works():
    """Every Liberty limits CLK to the characterised (working) range."""
    for path in LIBS.values():
        text = path.read_text()
        for flop in FLOPS:
            body = text[text.index(f"cell ({flop})"):]
            clk = body[body.index("pin (CLK)"):]
            assert re.search(r"max_transition : ([\d.]+);", clk).group(1) == f"{characterise.CLK_SLEWS[-1]:g}"


def test_leakage_is_positive_supply_power():
    for flop in FLOPS:
        for corner, d in _chars()[flop].items():
            assert d["leakage"] and all(v > 0 for v in d["leakage"].values()), (flop, corner)


def test_a_declared_clock_slew_limit_is_where_the_cell_fails(tmp_path):
    """A cell's CLK_MAX_SLEW is measured, not chosen: at the next slew of the
    delay index the cell fails at that corner at some load of the index (its
    sequence, or a negative delay); at the limit itself every point was
    measured (the characterisation)."""
    declared = [(c, k, lim) for c in BENCH_CELLS for k, lim in arcs.Cell(c).clk_max_slew.items()]
    assert declared, "no cell declares a CLK slew limit"
    for cell, corner, lim in declared:
        c = views.bench_cell(cell)
        nxt = min(s for s in characterise.CLK_SLEWS if s > lim)
        why = None
        for load in LOADS:
            try:
                arcs.timed_point(c, CORNERS[corner][0], nxt, load, tmp_path / f"{cell}_{corner}_{load}")
            except simulate.SimulationError as e:
                why = str(e)
                break
        assert why and re.search("sequence fails|negative delay", why), (cell, corner, nxt, why)


def test_delay_batch_resimulates_to_committed_values(tmp_path):
    """A deterministic subset (the fastest clock slew, 7 loads, typ) re-run."""
    flop = characterise.our_flop(FLOP)
    new = characterise.characterise(flop, "typ", tmp_path, subset={"delay0"})
    old = _chars()[FLOP]["typ"]["tables"]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert new["tables"][key]["0"] == old[key]["0"], key


def _liberty_arc(text, cell, kind):
    """Values of the first `kind` table (cell_rise ...) of `cell` in Liberty text."""
    body = text[text.index(f"cell ({cell})"):]
    m = re.search(kind + r" \([^)]*\) \{\s*values \(([^;]*)\);", body)
    return np.array([[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))])


def _independent_arc(flop, tmp_path):
    """CLK->Q rise and fall at CLK slew index 1 (0.0966 ns) and load LOADS[1]
    from the 10-bit sequence bench of mcs.simulate (PULSE clock, own measurement)."""
    ramp_ps = characterise.CLK_SLEWS[1] / 0.6 * 1e3
    ties = {"RESET_B": 1} if characterise.our_flop(flop).reset else None
    r = simulate.run_sequence(views.pex(flop), flop, None, CORNERS["typ"][0], simulate.SEQ10, 4e-9, tmp_path,
                              load_ff=LOADS[1] * 1e3, ramp_ps=ramp_ps, ties=ties)
    return r.t_rise * 1e9, r.t_fall * 1e9


def _arc_agrees(text, measured, flop=FLOP):
    return all(abs(_liberty_arc(text, flop, k)[1][1] / m - 1) < 0.10
               for k, m in zip(("cell_rise", "cell_fall"), measured))


def _halved(text, cell, kind, pin=None, r=1, c=1):
    """Liberty text with entry (r, c) of the first `kind` table of `cell` (on
    `pin`, if given) halved; everything else byte for byte."""
    at = text.index(f"cell ({cell})")
    at = text.index(f"pin ({pin})", at) if pin else at
    m = re.compile(kind + r" \([^)]*\) \{\s*(?:index_1[^;]*;\s*)?values \(([^;]*)\);").search(text, at)
    rows = list(re.finditer(r'"([^"]*)"', m.group(1)))
    row = rows[r].group(1).split(", ")
    row[c] = f"{float(row[c]) / 2:.5g}"
    a, b = m.start(1) + rows[r].start(1), m.start(1) + rows[r].end(1)
    return text[:a] + ", ".join(row) + text[b:]


@pytest.mark.parametrize("flop", FLOPS)
def test_independent_bench_agrees_and_halved_delay_fails(flop, tmp_path):
    text = LIBS["typ"].read_text()
    measured = _independent_arc(flop, tmp_path)
    assert _arc_agrees(text, measured, flop), measured
    # halve one delay: both the one-arc check and the regeneration check must fail
    for kind in ("cell_rise", "cell_fall"):
        bad = _halved(text, flop, kind)
        assert bad != text and not _arc_agrees(bad, measured, flop), kind
        assert bad != views.liberty_text("typ", _chars(), _fmins())[1]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_liberty_cleanly(corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and f"cells {len(LIBERTY_CELLS)}" in out, out
    assert not re.search(r"warning|error", out, re.I), out


def test_yosys_maps_flops_onto_ours(tmp_path):
    design = tmp_path / "shift.v"
    design.write_text("module shift(input clk, input d, input rst_n, output q, output c);\n  reg [3:0] r;\n"
                      "  reg [2:0] n;\n  always @(posedge clk) r <= {r[2:0], d};\n  assign q = r[3];\n"
                      "  always @(posedge clk or negedge rst_n) if (!rst_n) n <= 0; else n <= {n[1:0], r[3]};\n"
                      "  assign c = n[2];\nendmodule\n")
    r = subprocess.run(["yosys", "-p", f"read_verilog {design}; synth -top shift; "
                        f"dfflibmap -liberty {LIBS['typ']}; stat"], capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR="/tmp"))
    assert r.returncode == 0, r.stderr
    final = r.stdout[r.stdout.rindex("Printing statistics"):]
    assert re.search(rf"^\s*4\s+{FLOP}\s*$", final, re.M), final   # the four plain flops are ours
    assert re.search(r"^\s*3\s+mcs_dfrtspc_1\s*$", final, re.M), final   # the reset flops too
    assert "$_DFF" not in final


def test_library_verilog_reads_in_icarus_and_yosys(tmp_path):
    v = LIB / f"{views.NAME}.v"
    assert subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(v)]).returncode == 0
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib -specify {v}"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_openroad_reads_lef_with_kit_tech(tmp_path):
    tech = simulate.pdk_paths()["kit"] / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    tcl = tmp_path / "lef.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {LIB / f'{views.NAME}.lef'}\nexit\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and f"created {len(views.CELLS)} library cells" in out, out
    assert not re.search(r"\[(WARNING|ERROR)", out), out


@pytest.mark.parametrize("cell", BENCH_CELLS)
def test_bench_cell_data_matches_current_layout(cell):
    fp = views.bench_cell(cell).fingerprint()
    for corner in CORNERS:
        assert corner in _chars()[cell], f"{cell} {corner}: not characterised, run python -m mcs.views"
        assert _chars()[cell][corner]["fingerprint"] == fp, f"{corner}: rerun python -m mcs.views"
        assert "failed" not in _chars()[cell][corner], (corner, _chars()[cell][corner]["failed"])
        assert all(v > 0 for v in _chars()[cell][corner]["leakage"].values())


@pytest.mark.parametrize("cell", [c for c, i in views.CELLS.items() if i.get("dynamic")])
def test_lowest_clock_data_matches_current_layout(cell):
    """The lowest-clock figures in the Liberty comments and datasheets belong
    to the layout and bench as they are now."""
    d = json.loads((LIB / "char" / f"{cell}_fmin.json").read_text())
    assert d["fingerprint"] == holdtime.fingerprint(cell), "stale: rerun python -m mcs.views"
    assert set(d["mhz"]) == {c.name for c in views.FMIN_CONDITIONS}


@pytest.mark.parametrize("cell", [c for c, i in views.CELLS.items() if i.get("dynamic")])
def test_lowest_clock_in_every_liberty_and_datasheet(cell):
    """Both 125 C figures, as the attribute a script reads (declared in each
    library's header) in every corner's Liberty and in the datasheet, equal
    lib/char; a cell that holds states the longest period's clock."""
    d = json.loads((LIB / "char" / f"{cell}_fmin.json").read_text())
    sheet = (LIB / "datasheets" / f"{cell}.md").read_text()
    for corner in CORNERS:
        text = (LIB / f"{views.NAME}_{views.CORNERS_SUFFIX[corner]}.lib").read_text()
        body = text[text.index(f"cell ({cell})"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else None]
        for cond, mhz in d["mhz"].items():
            attr = liberty.lowest_clock_attr(cond)
            assert f"define ({attr}, cell, float);" in text
            got = float(re.search(rf"^\s*{attr} : (\S+);", body, re.M).group(1))
            assert got == pytest.approx(mhz if mhz is not None else liberty.HOLD_MHZ, rel=1e-3), (corner, cond)
    for cond, mhz in d["mhz"].items():
        assert re.search(rf"\| {re.escape(cond)} \| {'none found' if mhz is None else f'{mhz:g} MHz'}", sheet), cond


def _guards_ps(cell):
    return [x * 1e12 for x in simulate.guards(1.0, simulate.cell_bench(cell))]


@pytest.mark.parametrize("cell", [c for c in FLOPS + BENCH_CELLS
                                  if simulate.cell_bench(c).window == "cycle" and simulate.cell_bench(c).inputs])
def test_the_bench_places_data_beyond_the_liberty_hold_and_setup(cell):
    """The sign-off bench's placements nearest the capturing edges keep the
    cell's guards from them; the Liberty's hold and setup at the smallest
    slews (the bench's are 30 ps) must lie within them at every corner, or
    the bench would test a use STA forbids."""
    g_hold, g_setup = _guards_ps(cell)
    for corner, d in _chars()[cell].items():
        if "tables" in d and "hold_rise" in d["tables"]:     # a D flop (mcs.characterise)
            hold = max(d["tables"][k]["0_0"] for k in ("hold_rise", "hold_fall")) * 1e3
            setup = max(d["tables"][k]["0_0"] for k in ("setup_rise", "setup_fall")) * 1e3
        else:                                                 # a bench cell (mcs.arcs)
            hold = max(v[0] for k, v in d["constraints"].items() if k.startswith("hold:")) * 1e3
            setup = max(v[0] for k, v in d["constraints"].items() if k.startswith("setup:")) * 1e3
        assert hold <= g_hold and setup <= g_setup, (corner, hold, g_hold, setup, g_setup)
