"""Sign-off of every cell, and damage tests on copies that must fail it
(the flops' D/CLK swap is in test_flops.py)."""
import klayout.db as db
import pytest

from mcs import build, lvs, simulate, verify
from mcs.netlist import CELLS, cell_dir

CELL_NAMES = sorted(p.name for p in CELLS.iterdir() if p.is_dir())
FLOP = "mcs_dfftspc_1"


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_cell_signs_off(cell):
    res = verify.verify(cell)
    assert res["drc"]["count"] == 0, res["drc"]["by_rule"]
    assert res["drc_array"]["count"] == 0, res["drc_array"]["by_rule"]
    assert res["lvs"]["match"], res["lvs"]["summary"]
    if (cell_dir(cell) / "model.v").exists():
        sims = res["sim"]
        assert len(sims) == len(verify.PERIODS) * len(simulate.SIX_CONDITIONS)
        assert all(r["pass"] for r in sims), [r for r in sims if not r["pass"]]
    assert res["pass"]


@pytest.fixture(scope="module")
def flop_copy(tmp_path_factory):
    """The flop built afresh into a scratch folder: damage goes there only."""
    out = tmp_path_factory.mktemp("flop")
    build.build(FLOP, out=out)
    return out


def _slot_x(gds, col):
    """x of the flop's diffusion column `col`, from the cell's width and the stick grid."""
    from mcs import rules as r
    from mcs import stick
    st = stick.parse(cell_dir(FLOP) / f"{FLOP}.stick")
    ly = db.Layout()
    ly.read(str(gds))
    bw = ly.top_cell().dbbox_per_layer(ly.layer(189, 4)).width()
    content = 2 * r.EDGE_X + (st.ncols - 1) * r.HALF_PITCH
    return (bw - content) / 2 + r.EDGE_X + col * r.HALF_PITCH


def test_precharged_node_contact_removed_fails_lvs(flop_copy, tmp_path):
    """Y is the precharged node; its p-side contact (column 6, the only one on
    MP3's drain) removed must fail LVS."""
    gds = flop_copy / f"{FLOP}.gds"
    bad = tmp_path / f"{FLOP}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(FLOP)
    x = _slot_x(gds, 6)
    cont = ly.layer(6, 0)
    hits = [s for s in top.shapes(cont).each() if abs(s.dbbox().center().x - x) < 0.01
            and s.dbbox().center().y > 2.5]
    assert len(hits) == 1
    top.shapes(cont).erase(hits[0])
    ly.write(str(bad))
    good = lvs.run_lvs(gds, flop_copy / f"{FLOP}.cdl", FLOP, tmp_path / "lvs_good")
    broken = lvs.run_lvs(bad, flop_copy / f"{FLOP}.cdl", FLOP, tmp_path / "lvs_bad")
    assert good.match and not broken.match

