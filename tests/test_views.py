"""Library views: LEF pins on their metal, Liberty read by OpenSTA and mapped
by Yosys, regeneration equals the committed files, one arc re-measured by an
independent bench (mcs.simulate's sequence bench, not the characteriser)."""
import json
import re
import subprocess

import numpy as np
import pytest

from mcs import characterise, lef, simulate, views
from mcs.characterise import CORNERS, LOADS, SLEWS

LIB = views.LIB
FLOP = "mcs_dfftspc_1"
LIBS = {k: LIB / f"{views.NAME}_{CORNERS[k][1]}.lib" for k in CORNERS}


@pytest.fixture(autouse=True)
def _pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def _chars():
    return {FLOP: {k: json.loads((LIB / "char" / f"{FLOP}_{k}.json").read_text()) for k in CORNERS}}


def _fmins():
    return {FLOP: json.loads((LIB / "char" / f"{FLOP}_fmin.json").read_text())}


@pytest.mark.parametrize("cell", list(views.CELLS))
def test_lef_pins_lie_on_their_metal(cell):
    geo = lef.read(views.build_file(cell, "gds"), cell)
    assert lef.check_pins(geo) == []
    assert set(geo["pins"]) == set(views.load(cell).ports)


def test_lef_pin_check_catches_a_pin_off_its_metal():
    geo = lef.read(views.build_file(FLOP, "gds"), FLOP)
    geo["pins"]["D"] = geo["pins"]["D"].moved(0, 600)   # 0.6 um up, off the D wire
    assert any(p.startswith("D:") for p in lef.check_pins(geo))


def test_lef_and_liberty_regenerate_to_committed_files():
    assert views.lef_text() == (LIB / f"{views.NAME}.lef").read_text()
    for corner, path in LIBS.items():
        assert views.liberty_text(corner, _chars(), _fmins())[1] == path.read_text(), corner


def test_committed_data_matches_current_netlist():
    fp = characterise.fingerprint(characterise.our_flop(FLOP))
    for corner in CORNERS:
        assert _chars()[FLOP][corner]["fingerprint"] == fp, f"{corner}: rerun python -m mcs.views"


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


def _independent_arc(tmp_path):
    """CLK->Q rise and fall at CLK slew SLEWS[1] and load LOADS[1] from the
    10-bit sequence bench of mcs.simulate (PULSE clock, own measurement)."""
    edge_ps = SLEWS[1] / 0.6 * 1e3
    r = simulate.run_sequence(views.pex(FLOP), FLOP, None, CORNERS["typ"][0], simulate.SEQ10, 4e-9, tmp_path,
                              load_ff=LOADS[1] * 1e3, edge_ps=edge_ps)
    return r.t_rise * 1e9, r.t_fall * 1e9


def _arc_agrees(text, measured):
    return all(abs(_liberty_arc(text, FLOP, k)[1][1] / m - 1) < 0.10
               for k, m in zip(("cell_rise", "cell_fall"), measured))


def test_independent_bench_agrees_and_halved_delay_fails(tmp_path):
    text = LIBS["typ"].read_text()
    measured = _independent_arc(tmp_path)
    assert _arc_agrees(text, measured), measured
    # halve one delay: both the one-arc check and the regeneration check must fail
    rows = _liberty_arc(text, FLOP, "cell_rise")
    old = f"{rows[1][1]:.5g}"
    bad = text.replace(f"{old},", f"{float(old) / 2:.5g},", 1)
    assert bad != text
    assert not _arc_agrees(bad, measured)
    assert bad != views.liberty_text("typ", _chars(), _fmins())[1]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_liberty_cleanly(corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and f"cells {len(views.CELLS)}" in out, out
    assert not re.search(r"warning|error", out, re.I), out


def test_yosys_maps_flops_onto_ours(tmp_path):
    design = tmp_path / "shift.v"
    design.write_text("module shift(input clk, input d, output q);\n  reg [3:0] r;\n"
                      "  always @(posedge clk) r <= {r[2:0], d};\n  assign q = r[3];\nendmodule\n")
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {design}; synth -top shift; "
                        f"dfflibmap -liberty {LIBS['typ']}; stat"], capture_output=True, text=True,
                       env={"TMPDIR": "/tmp", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert r.returncode == 0, r.stderr
    r2 = subprocess.run(["yosys", "-p", f"read_verilog {design}; synth -top shift; "
                         f"dfflibmap -liberty {LIBS['typ']}; stat"], capture_output=True, text=True,
                        env={"TMPDIR": "/tmp", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    m = re.search(rf"{FLOP}\s+(\d+)|(\d+)\s+\S*\s*{FLOP}", r2.stdout)
    assert m and int(m.group(1) or m.group(2)) == 4, r2.stdout[-2000:]


def test_library_verilog_reads_in_icarus_and_yosys(tmp_path):
    v = LIB / f"{views.NAME}.v"
    assert subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(v)]).returncode == 0
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib -specify {v}"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
