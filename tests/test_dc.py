"""The DC test of the cells without logic (mcs.dc): the built tap and fills
pass; copies with a tie's contacts removed or the rails shorted fail; the
current bound holds at its edge; bad input is an error naming the file."""
import math

import klayout.db as db
import pytest

from mcs import build, dc, spec
from mcs.errors import ToolError

FILLS = [c for c in dc.cells() if spec.CELLS[c]["kind"] == "fill"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Each tap/fill cell built afresh (never into build/): cell -> GDS path."""
    out = tmp_path_factory.mktemp("built")
    for cell in dc.cells():
        build.build(cell, out=out / cell)
    return lambda cell: out / cell / f"{cell}.gds"


def damaged(src, cell, dst, edit):
    ly = db.Layout()
    ly.read(str(src))
    edit(ly, ly.cell(cell))
    ly.write(str(dst))
    return dst


def drop_tie_contacts(well_tie):
    """An edit removing every Cont on the n+ well tie (or the p+ substrate tie)."""
    def edit(ly, top):
        region = lambda ld: db.Region(top.begin_shapes_rec(ly.layer(*ld)))
        activ, psd, nwell = region(dc.ACTIV), region(dc.PSD), region(dc.NWELL)
        tie = (activ - psd) & nwell if well_tie else (activ & psd) - nwell
        conts = top.shapes(ly.layer(*dc.CONT))
        gone = [s for s in conts.each() if not (tie & db.Region(s.polygon)).is_empty()]
        assert gone, "no contact on that tie to remove"
        for s in gone:
            conts.erase(s)
    return edit


def short_rails(ly, top):
    """A vertical Metal1 strip, 0.16 um wide, from the VSS rail to the VDD rail."""
    x = top.bbox().center().x
    top.shapes(ly.layer(*dc.METAL1)).insert(db.Box(x - 80, 0, x + 80, 3780))


@pytest.mark.parametrize("cell", dc.cells())
def test_every_tap_and_fill_cell_passes(cell, gds, tmp_path):
    r = dc.check(cell, gds(cell), tmp_path)
    assert r.ok, r.problems
    assert r.current is not None and dc.current_ok(r.current)


@pytest.mark.parametrize("cell", dc.cells())
def test_well_tie_without_contacts_fails(cell, gds, tmp_path):
    bad = damaged(gds(cell), cell, tmp_path / f"{cell}.gds", drop_tie_contacts(well_tie=True))
    r = dc.check(cell, bad, tmp_path / "dc")
    assert not r.ok
    assert any(p.startswith("NWell at") and p.endswith("not connected to VDD") for p in r.problems), r.problems
    assert any(p.endswith("floats") for p in r.problems), r.problems   # the well floats in the extraction too


@pytest.mark.parametrize("cell", ["mcs_tap", FILLS[0]])
def test_substrate_tie_without_contacts_fails(cell, gds, tmp_path):
    bad = damaged(gds(cell), cell, tmp_path / f"{cell}.gds", drop_tie_contacts(well_tie=False))
    r = dc.check(cell, bad, tmp_path / "dc")
    assert not r.ok
    assert any(p.startswith("p+ substrate tie at") and p.endswith("not connected to VSS")
               for p in r.problems), r.problems


@pytest.mark.parametrize("cell", ["mcs_tap", FILLS[0]])
def test_rail_to_rail_short_fails(cell, gds, tmp_path):
    bad = damaged(gds(cell), cell, tmp_path / f"{cell}.gds", short_rails)
    r = dc.check(cell, bad, tmp_path / "dc")
    assert not r.ok and r.current is None        # one net: never a pass with zero current
    assert "VDD and VSS are one net (shorted)" in r.problems
    assert any(p.startswith("extracted ports") for p in r.problems), r.problems


def test_bound_edge():
    assert dc.current_ok(0.99 * dc.I_MAX) and dc.current_ok(-0.99 * dc.I_MAX)
    assert not dc.current_ok(1.01 * dc.I_MAX) and not dc.current_ok(-1.01 * dc.I_MAX)
    assert not dc.current_ok(math.nan)


def netlist(path, body, ports="VDD VSS"):
    path.write_text(f".subckt mcs_tap {ports}\n{body}\n.ends\n")
    return path


@pytest.mark.parametrize("fraction, ok", [(0.99, True), (1.01, False)])
def test_resistor_just_inside_and_just_past_the_bound(tmp_path, fraction, ok):
    ohms = dc.CONDITION.vdd / (fraction * dc.I_MAX)
    amps, problems = dc.leakage(netlist(tmp_path / "r.spice", f"R0 VDD VSS {ohms:.6e}"), "mcs_tap", tmp_path)
    assert amps == pytest.approx(fraction * dc.I_MAX, rel=1e-6)
    assert (not problems) == ok, problems


def test_an_off_minimum_transistor_between_the_rails_fails(tmp_path):
    body = "XN0 VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"
    amps, problems = dc.leakage(netlist(tmp_path / "n.spice", body), "mcs_tap", tmp_path)
    assert amps > 10 * dc.I_MAX and problems


def test_a_netlist_with_vdd_and_vss_as_one_net_fails(tmp_path):
    amps, problems = dc.leakage(netlist(tmp_path / "one.spice", "", ports="VSS"), "mcs_tap", tmp_path)
    assert amps is None and problems


def test_an_ngspice_failure_is_an_error_naming_the_deck(tmp_path):
    bad = netlist(tmp_path / "bad.spice", "X0 VDD VSS nokit_device")
    with pytest.raises(ToolError, match="dc.cir"):
        dc.leakage(bad, "mcs_tap", tmp_path)


def test_a_missing_gds_is_an_error_naming_it(tmp_path):
    with pytest.raises(ToolError, match="none.gds: layout not found"):
        dc.check("mcs_tap", tmp_path / "none.gds", tmp_path / "dc")


def test_a_missing_kit_is_an_error_naming_it(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ToolError, match="nokit"):
        dc.check("mcs_tap", gds("mcs_tap"), tmp_path / "dc")


def test_a_cell_with_logic_is_refused():
    with pytest.raises(ToolError, match="not a tap or fill cell"):
        dc.check("mcs_div45_1")


def test_command_fails_on_an_unknown_cell(capsys):
    assert dc.main(["mcs_nosuch"]) == 1
    assert "ERROR" in capsys.readouterr().out
