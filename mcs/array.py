"""Abutment test array: two rows of cells abutted on their prBoundary, the
second row mirrored (MX) so that both rows share the VDD rail at y = 3.78."""
from pathlib import Path

import klayout.db as db

from . import spec
from .drc import kit_root
from .errors import InputError, ToolError

ROW_H = spec.LIBRARY["row_height_um"]  # um, the kit's CoreSite height
PR_BOUNDARY = db.LayerInfo(189, 4)
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def default_pattern(cell, tap, fill):
    """Our flop between taps and fill, and as a direct neighbour of the kit's inv_1 and dfrbpq_1."""
    return [tap, fill, cell, fill, tap, "sg13g2_inv_1", cell, "sg13g2_dfrbpq_1", cell, tap]


def kit_cells(names, out_dir) -> dict:
    """Copy kit cells out of the kit GDS into out_dir (run-time copies, never in the repo)."""
    src = db.Layout()
    src.read(str(kit_root() / KIT_GDS))
    out = {}
    for name in names:
        if not src.has_cell(name):
            raise ToolError(f"{kit_root() / KIT_GDS}: no cell {name}")
        path = Path(out_dir) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        src.cell(name).write(str(path))
        out[name] = path
    return out


def build_array(cells_gds: dict, row_pattern: list, out_gds, top="ARRAY") -> Path:
    unknown = [n for n in row_pattern if n not in cells_gds]
    if unknown:
        raise ValueError(f"no GDS given for {unknown}")
    lay = db.Layout()
    lay.dbu = 0.001
    top_cell = lay.create_cell(top)
    # Create the masters first so that they keep their names; children copied
    # later from other files that clash with them are renamed (name$1) by KLayout.
    masters = {n: lay.create_cell(n) for n in dict.fromkeys(row_pattern)}
    if top in masters or any(c.name != n for n, c in masters.items()):
        raise ValueError(f"cell name clash between {top!r} and the pattern {row_pattern}")
    width = {}
    pr = lay.layer(PR_BOUNDARY)
    for name, cell in masters.items():
        src = db.Layout()
        src.read(str(cells_gds[name]))
        if not src.has_cell(name):
            raise InputError(cells_gds[name], 0, f"no cell {name}")
        cell.copy_tree(src.cell(name))
        box = cell.dbbox_per_layer(pr)
        if box.empty() or abs(box.height() - ROW_H) > 1e-6 or abs(box.bottom) > 1e-6:
            raise InputError(cells_gds[name], 0, f"{name}: prBoundary {box} is not a {ROW_H} um row from y=0")
        width[name] = (box.left, box.width())

    h = round(ROW_H / lay.dbu)
    for mirror, y in ((False, 0), (True, 2 * h)):
        x = 0
        for name in row_pattern:
            left, w = (round(v / lay.dbu) for v in width[name])
            trans = db.Trans(0, mirror, x - left, y)
            top_cell.insert(db.CellInstArray(masters[name].cell_index(), trans))
            x += w
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(out_gds))
    return out_gds
