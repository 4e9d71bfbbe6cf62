"""LEF abstracts from the generated GDS: size from prBoundary, pins from
Metal1.pin shapes named by their Metal1.text label, OBS for the remaining
Metal1 and the cells' Via1/Metal2 jumpers (a jumper on a pin's Metal1 is
part of that pin), antenna areas from the netlists.  `check_pins` proves that every pin
shape lies on the Metal1 island that carries its label."""
import re
from pathlib import Path

import klayout.db as db

from . import spec

M1, M1PIN, M1TEXT, BOUNDARY = (8, 0), (8, 2), (8, 25), (189, 4)
# the cells' own Metal2 jumpers: the router must see them as obstructions
JUMPER_LAYERS = (("Via1", (19, 0)), ("Metal2", (10, 0)))
SITE = spec.LIBRARY["site"]
HEADER = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""
DIRS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def _region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def read(gds, cell):
    """Geometry of one cell in um: boundary box, pins {net: [rects]},
    labels {net: point}, and the merged Metal1 region (dbu)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    labels = {}
    for s in top.shapes(ly.layer(*M1TEXT)).each():
        if s.is_text():
            labels[s.text.string] = db.Point(s.text.x, s.text.y)
    pins = {}
    for poly in _region(top, ly, M1PIN).merged().each():
        names = [n for n, p in labels.items() if poly.inside(p)]
        if not names:   # a label on the shape's edge (not its bounding box: pins may be L-shaped)
            names = [n for n, p in labels.items()
                     if db.Region(poly).interacting(db.Region(db.Box(p, p).enlarged(1))).count()]
        if len(names) != 1:
            raise ValueError(f"{gds}: Metal1.pin shape {poly} carries labels {names}, expected one")
        pins.setdefault(names[0], db.Region()).insert(poly)
    jumpers = {name: _region(top, ly, layer).merged() for name, layer in JUMPER_LAYERS}
    # A jumper landing on a pin's Metal1 is pin metal: in the pin's PORT it
    # gives the router Metal2 access; as an obstruction it would block the
    # very landing the router needs (DRT-0073).
    pin_jumpers = {}
    for net, reg in pins.items():
        vias = jumpers["Via1"].interacting(reg)
        m2 = jumpers["Metal2"].interacting(vias)
        if not m2.is_empty():
            v = jumpers["Via1"].interacting(m2)
            pin_jumpers[net] = {"Via1": v, "Metal2": m2}
            jumpers = {"Via1": jumpers["Via1"] - v, "Metal2": jumpers["Metal2"] - m2}
    return {"dbu": ly.dbu, "box": _region(top, ly, BOUNDARY).bbox(), "pins": pins, "labels": labels,
            "m1": _region(top, ly, M1).merged(), "jumpers": jumpers, "pin_jumpers": pin_jumpers}


def check_pins(geo):
    """Problems (empty when sound): each pin shape must be covered by the one
    Metal1 island that holds its net's label, and islands of different pins
    must be distinct."""
    bad, islands = [], {}
    for net, reg in geo["pins"].items():
        isl = [p for p in geo["m1"].each() if p.inside(geo["labels"][net]) or
               db.Region(p).interacting(db.Region(db.Box(geo["labels"][net], geo["labels"][net]).enlarged(1))).count()]
        if len(isl) != 1:
            bad.append(f"{net}: label on {len(isl)} Metal1 islands")
            continue
        islands[net] = isl[0]
        if not (reg - db.Region(isl[0])).is_empty():
            bad.append(f"{net}: pin shape not covered by the Metal1 of net {net}")
    nets = list(islands)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if islands[a] == islands[b]:
                bad.append(f"{a} and {b} share one Metal1 island")
    return bad


def file_pins(text, cell, dbu):
    """{pin: Region (dbu)} of the Metal1 RECTs in each PIN of MACRO `cell` of
    LEF text, and its SIZE (um); ValueError naming the macro if absent."""
    m = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}$", text, re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {cell}")
    body = m.group(1)
    size = tuple(float(x) for x in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body).groups())
    pins = {}
    for name, pin in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        metal1 = re.findall(r"LAYER Metal1 ;\n((?:\s+RECT .*\n)+)", pin)
        rects = [tuple(round(float(v) / dbu) for v in r.split()[1:5]) for block in metal1 for r in block.splitlines()]
        pins[name] = db.Region([db.Box(*r) for r in rects]).merged()
    return pins, size


def check_file(lef, cell, gds):
    """Problems (empty when sound) of MACRO `cell` in the LEF file `lef`
    against the cell's layout: its SIZE is the prBoundary, it has a pin for
    each pin of the layout, and every pin RECT lies on the Metal1 island that
    carries the pin's label (check_pins on the file's pin shapes)."""
    geo = read(gds, cell)
    try:
        pins, size = file_pins(Path(lef).read_text(), cell, geo["dbu"])
    except ValueError as e:
        return [f"{lef}: {e}"]
    bad = []
    box = geo["box"]
    if (round(size[0] / geo["dbu"]), round(size[1] / geo["dbu"])) != (box.width(), box.height()):
        bad.append(f"SIZE {size[0]:g} BY {size[1]:g} is not the prBoundary")
    if set(pins) != set(geo["pins"]):
        bad.append(f"pins {sorted(pins)} are not the layout's {sorted(geo['pins'])}")
    return [f"{lef}: {cell}: {b}" for b in bad + check_pins({**geo, "pins": {n: r for n, r in pins.items()
                                                                             if n in geo["labels"]}})]


def _rects(region):
    """Rectangles covering a Manhattan region, sorted for deterministic output."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _num(x, dbu):
    return f"{round(x * dbu, 3):g}"


def antenna(pex, ports):
    """{port: (gate area um2, diffusion area um2)} from an extracted netlist:
    gate W*L on the port's net, drain/source area touching it."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    gate, diff = {p: 0.0 for p in ports}, {p: 0.0 for p in ports}
    unit = {"p": 1.0, "f": 1e-3, "u": 1e6, "": 1e12}
    val = lambda s: float(re.match(r"[-\d.e]+", s).group()) * unit[re.sub(r"[-\d.e]+", "", s, count=1)[:1]]
    for ln in text.splitlines():
        w = ln.split()
        if not w or not w[0].upper().startswith("X") or not any("sg13_lv_" in x for x in w):
            continue
        d, g, s = w[1:4]
        kv = dict(x.split("=") for x in w if "=" in x)
        wl = val(kv["w"]) * val(kv["l"]) * 1e-12
        if g in gate:
            gate[g] += wl
        for node, key in ((d, "ad"), (s, "as")):
            if node in diff and key in kv:
                diff[node] += val(kv[key])
    return {p: (gate[p], diff[p]) for p in ports}


def macro(cell, gds, port_dirs, klass="CORE", pex=None):
    """The LEF MACRO text of one cell; ValueError if a pin fails check_pins."""
    geo = read(gds, cell)
    bad = check_pins(geo)
    if bad:
        raise ValueError(f"{gds}: " + "; ".join(bad))
    dbu, box = geo["dbu"], geo["box"]
    n = lambda x: _num(x, dbu)
    ant = antenna(pex, list(port_dirs)) if pex else {}
    out = [f"MACRO {cell}", f"  CLASS {klass} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
           f"  SIZE {n(box.width())} BY {n(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for net in sorted(port_dirs):
        if net not in geo["pins"]:
            raise ValueError(f"{gds}: no Metal1.pin shape for port {net}")
        out += [f"  PIN {net}", f"    DIRECTION {DIRS[port_dirs[net]]} ;"]
        if net in ("VDD", "VSS"):
            out += [f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            out.append("    USE SIGNAL ;")
            g, d = ant.get(net, (0, 0))
            if g:
                out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {g:.4f} LAYER Metal1 ;"]
            if d:
                out.append(f"    ANTENNADIFFAREA {d:.4f} LAYER Metal1 ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {n(a)} {n(b)} {n(c)} {n(e)} ;" for a, b, c, e in _rects(geo["pins"][net])]
        for layer, reg in geo["pin_jumpers"].get(net, {}).items():
            out += [f"      LAYER {layer} ;"] + [f"        RECT {n(a)} {n(b)} {n(c)} {n(e)} ;" for a, b, c, e in _rects(reg)]
        out += ["    END", f"  END {net}"]
    pins = db.Region()
    for r in geo["pins"].values():
        pins += r
    obs = [("Metal1", _rects(geo["m1"] - pins))]   # all Metal1 outside the pin shapes
    obs += [(name, _rects(reg)) for name, reg in geo["jumpers"].items()]
    if any(rects for _, rects in obs):
        out.append("  OBS")
        for name, rects in obs:
            if rects:
                out += [f"    LAYER {name} ;"] + [f"      RECT {n(a)} {n(b)} {n(c)} {n(e)} ;" for a, b, c, e in rects]
        out.append("  END")
    out.append(f"END {cell}")
    return "\n".join(out) + "\n"


def library(macros, site_w=spec.LIBRARY["site_width_um"], site_h=spec.LIBRARY["row_height_um"]):
    return (HEADER + f"\nSITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {site_w:g} BY {site_h:g} ;\nEND {SITE}\n\n"
            + "\n".join(macros) + "\nEND LIBRARY\n")
