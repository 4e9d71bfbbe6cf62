"""No cell of ours may be a kit cell in disguise: a KLayout XOR of Activ,
GatPoly and Metal1 against every kit cell whose prBoundary has the same size,
in every orientation that maps that boundary onto itself, both cells aligned
on their prBoundary box.  A pair is equal when all three XORs are empty:
exact geometry, no tolerance.

    python -m mcs.xor [CELL ...]      exit 1 if any cell equals a kit cell
"""
import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import spec
from .drc import kit_root
from .errors import InputError

ROOT = spec.ROOT
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
PR_BOUNDARY = (189, 4)
# Orientations about the origin (KLayout's M0 mirrors y, M90 mirrors x).
RECT = {"R0": db.Trans.R0, "R180": db.Trans.R180, "MX": db.Trans.M0, "MY": db.Trans.M90}
SQUARE = {**RECT, "R90": db.Trans.R90, "R270": db.Trans.R270, "M45": db.Trans.M45, "M135": db.Trans.M135}


def kit_gds() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def cell_gds(cell) -> Path:
    return ROOT / "build" / cell / f"{cell}.gds"


def read_gds(path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "GDS file not found")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def boundary(layout, cell) -> db.Box:
    """The cell's prBoundary box (empty when it has none)."""
    li = layout.find_layer(*PR_BOUNDARY)
    return db.Box() if li is None else cell.bbox_per_layer(li)


def layers(layout, cell, box) -> dict:
    """{layer name: flattened Region}, moved so that box's lower left is the origin."""
    out = {}
    for name, ld in LAYERS.items():
        li = layout.find_layer(*ld)
        region = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = region.moved(-box.left, -box.bottom)
    return out


class Kit:
    """The kit GDS, read once: its cells grouped by prBoundary size, each
    cell's layers flattened on first use and kept for the next of our cells."""

    def __init__(self, path=None):
        self.path = Path(path or kit_gds())
        self.layout = read_gds(self.path)
        self.by_size = defaultdict(list)
        for c in self.layout.each_cell():
            box = boundary(self.layout, c)
            if not box.empty():
                self.by_size[box.width(), box.height()].append(c.name)
        self._layers = {}

    def layers(self, name) -> dict:
        if name not in self._layers:
            c = self.layout.cell(name)
            self._layers[name] = layers(self.layout, c, boundary(self.layout, c))
        return self._layers[name]


@dataclass
class Result:
    cell: str
    size: tuple                                  # prBoundary (w, h), um
    compared: list                               # kit cells of that size
    equal: list = field(default_factory=list)    # [(kit cell, its orientation laid on ours)]
    nearest: tuple = None                        # (XOR area um2, kit cell, orientation)


def compare(cell, kit, gds=None) -> Result:
    """Our cell (from build/ unless gds is given) against each kit cell of its size."""
    gds = Path(gds or cell_gds(cell))
    layout = read_gds(gds)
    if not layout.has_cell(cell):
        raise InputError(gds, 0, f"no cell {cell}")
    if layout.dbu != kit.layout.dbu:
        raise InputError(gds, 0, f"database unit {layout.dbu} um, the kit's is {kit.layout.dbu} um")
    top = layout.cell(cell)
    box = boundary(layout, top)
    if box.empty():
        raise InputError(gds, 0, f"{cell} has no prBoundary {PR_BOUNDARY}")
    ours = layers(layout, top, box)
    w, h = box.width(), box.height()
    res = Result(cell, (w * layout.dbu, h * layout.dbu), list(kit.by_size.get((w, h), [])))
    aligned = db.Box(0, 0, w, h)
    for name in res.compared:
        theirs = kit.layers(name)
        for orient, code in (SQUARE if w == h else RECT).items():
            t = db.Trans(code)
            # rotate/mirror about the origin, then put the box back on the origin
            tb = aligned.transformed(t)
            t = db.Trans(-tb.left, -tb.bottom) * t
            area = sum((ours[k] ^ theirs[k].transformed(t)).area() for k in LAYERS) * kit.layout.dbu ** 2
            if area == 0:
                res.equal.append((name, orient))
            if res.nearest is None or area < res.nearest[0]:
                res.nearest = (area, name, orient)
    return res


def check(cells=None, kit=None) -> dict:
    """{cell: Result} for the given cells (all of ours by default)."""
    kit = kit or Kit()
    return {c: compare(c, kit) for c in (cells or spec.CELLS)}


def table(results) -> str:
    lines = ["| cell | size um | kit cells compared | smallest XOR um2 (kit cell, orientation) | verdict |",
             "|---|---|---|---|---|"]
    for r in results.values():
        near = "-" if r.nearest is None else f"{r.nearest[0]:.4f} ({r.nearest[1]}, {r.nearest[2]})"
        if r.equal:
            verdict = "EQUAL to " + ", ".join(f"{k} {o}" for k, o in r.equal)
        else:
            verdict = "differs" if r.compared else "no kit cell of this size"
        lines.append(f"| {r.cell} | {r.size[0]:.2f} x {r.size[1]:.2f} | {len(r.compared)} | {near} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="default: every cell of mcs.spec.CELLS")
    a = ap.parse_args(argv)
    unknown = [c for c in a.cells if c not in spec.CELLS]
    if unknown:
        print(f"error: not cells of the library: {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        results = check(a.cells)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(results))
    return 1 if any(r.equal for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
