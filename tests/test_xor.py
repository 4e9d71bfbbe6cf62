"""The brief's check that no cell of ours is a kit cell: an XOR of Activ,
GatPoly and Metal1 against the kit cells of the same prBoundary size (mcs.xor)."""
import re

import klayout.db as db
import pytest

from mcs import spec, xor
from mcs.errors import InputError

# Our cell and a kit cell of the same size (1.92 x 3.78 um) for the damaged
# copies: the kit's inv_2 maps onto itself in no orientation but R0, so each
# orientation of the copy must be found as that orientation alone.
OURS, THEIRS = "mcs_nc_inv_1", "sg13g2_inv_2"


@pytest.fixture(scope="module")
def kit():
    return xor.Kit()


def kit_sizes(kit):
    """{kit cell: prBoundary (w, h) in dbu}, read here without mcs.xor's grouping."""
    pr = kit.layout.layer(*xor.PR_BOUNDARY)
    out = {}
    for c in kit.layout.each_cell():
        box = c.bbox_per_layer(pr)
        if not box.empty():
            out[c.name] = (box.width(), box.height())
    return out


@pytest.mark.parametrize("cell", list(spec.CELLS))
def test_no_cell_equals_a_kit_cell(cell, kit):
    res = xor.compare(cell, kit)
    lay = db.Layout()
    lay.read(str(xor.cell_gds(cell)))
    box = lay.cell(cell).bbox_per_layer(lay.layer(*xor.PR_BOUNDARY))
    same = sorted(n for n, s in kit_sizes(kit).items() if s == (box.width(), box.height()))
    assert sorted(res.compared) == same, f"{cell}: compared {res.compared}, kit cells of its size {same}"
    if not same:
        why = f"no kit cell is {box.width()} x {box.height()} dbu: {cell} passes trivially"
    else:
        why = f"nearest of {len(same)} kit cells: {res.nearest}"
    assert not res.equal, f"{cell} equals kit cell(s) {res.equal} in Activ, GatPoly and Metal1; {why}"
    assert not same or res.nearest[0] > 0, why


def damaged(tmp_path, kit, orient, extra=None):
    """A copy of OURS whose Activ, GatPoly and Metal1 are THEIRS's, turned by
    orient about its prBoundary, plus an optional (layer, box) shape; written
    to tmp_path, never into build/."""
    lay = db.Layout()
    lay.read(str(xor.cell_gds(OURS)))
    top = lay.cell(OURS)
    box = top.bbox_per_layer(lay.layer(*xor.PR_BOUNDARY))
    src = kit.layout.cell(THEIRS)
    kbox = src.bbox_per_layer(kit.layout.layer(*xor.PR_BOUNDARY))
    t = db.Trans(xor.RECT[orient])
    turned = kbox.transformed(t)
    t = db.Trans(box.left - turned.left, box.bottom - turned.bottom) * t
    for ld in xor.LAYERS.values():
        li = lay.layer(*ld)
        top.shapes(li).clear()
        top.shapes(li).insert(db.Region(src.begin_shapes_rec(kit.layout.layer(*ld))).transformed(t))
    if extra:
        name, shape = extra
        top.shapes(lay.layer(*xor.LAYERS[name])).insert(shape)
    path = tmp_path / f"{OURS}.gds"
    lay.write(str(path))
    return path


def free_square(path, name, side=10):
    """A side x side dbu square inside the cell's prBoundary touching nothing on layer name."""
    lay = db.Layout()
    lay.read(str(path))
    top = lay.cell(OURS)
    drawn = db.Region(top.begin_shapes_rec(lay.layer(*xor.LAYERS[name]))).sized(side)
    box = top.bbox_per_layer(lay.layer(*xor.PR_BOUNDARY))
    for y in range(box.bottom + side, box.top - side, side):
        for x in range(box.left + side, box.right - side, side):
            sq = db.Box(x, y, x + side, y + side)
            if drawn.interacting(db.Region(sq)).is_empty():
                return sq
    raise AssertionError(f"no free {side} dbu square on {name} in {path}")


def test_pair_has_a_kit_cell_of_its_size(kit):
    assert THEIRS in xor.compare(OURS, kit).compared


@pytest.mark.parametrize("orient", list(xor.RECT))
def test_damaged_copy_is_equal(tmp_path, kit, orient):
    res = xor.compare(OURS, kit, damaged(tmp_path, kit, orient))
    assert res.equal == [(THEIRS, orient)], f"{OURS} with {THEIRS}'s layers ({orient}): equal pairs {res.equal}"
    assert res.nearest[0] == 0


@pytest.mark.parametrize("name", list(xor.LAYERS))
def test_one_small_square_more_is_not_equal(tmp_path, kit, name):
    sq = free_square(damaged(tmp_path, kit, "R0"), name)
    res = xor.compare(OURS, kit, damaged(tmp_path, kit, "R0", (name, sq)))
    assert res.equal == [], f"a {sq} square on {name} still equal: {res.equal}"
    assert res.nearest == (pytest.approx(0.01 * 0.01), THEIRS, "R0")


def test_cli_exit_code(tmp_path, kit, monkeypatch, capsys):
    assert xor.main([OURS]) == 0
    path = damaged(tmp_path, kit, "MY")
    monkeypatch.setattr(xor, "cell_gds", lambda cell: path)
    assert xor.main([OURS]) == 1
    assert f"EQUAL to {THEIRS} MY" in capsys.readouterr().out


def test_missing_gds_names_the_file(tmp_path, kit):
    with pytest.raises(InputError, match=re.escape(str(tmp_path / "none.gds"))):
        xor.compare(OURS, kit, tmp_path / "none.gds")


def test_missing_kit_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="sg13g2_stdcell.gds: GDS file not found"):
        xor.Kit()
    assert xor.main([OURS]) == 2


def test_square_boundary_tries_all_eight_orientations(tmp_path):
    """No cell here is square; a made-up kit cell and our cell turned R90 show the square branch."""
    def write(path, name, t):
        lay = db.Layout()
        lay.dbu = 0.001
        top = lay.create_cell(name)
        top.shapes(lay.layer(*xor.PR_BOUNDARY)).insert(db.Box(0, 0, 1000, 1000))
        # an L with no symmetry of the square, on each of the three layers
        ell = db.Polygon([db.Point(*p) for p in [(100, 100), (700, 100), (700, 300), (300, 300), (300, 900), (100, 900)]])
        for ld in xor.LAYERS.values():
            top.shapes(lay.layer(*ld)).insert(ell.transformed(t))
        lay.write(str(path))
        return path
    kit = xor.Kit(write(tmp_path / "kit.gds", "K", db.Trans()))
    ours = write(tmp_path / "ours.gds", OURS, db.Trans(1000, 0) * db.Trans(db.Trans.R90))
    res = xor.compare(OURS, kit, ours)
    assert res.compared == ["K"]
    assert res.equal == [("K", "R90")]
