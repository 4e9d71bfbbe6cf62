"""Stick + netlist sizes -> GDS with klayout.db on the kit's layers.

Geometry (docs/stick-format.md): n devices grow up from N_Y0, p devices down
from P_Y1; slots and gates alternate every HALF_PITCH, a gate column longer
than Gat.a widening its pitch by the difference; Metal1 tracks are the
stick's; rails, ties, NWell and pSD follow the kit's row template."""
import math
import os
from pathlib import Path

import klayout.db as db

from . import rules as r
from .errors import InputError

DBU = 0.001
L_GRID = 0.01   # um: a gate length's half stays on the kit's 5 nm grid


def _snap(v):
    return round(round(v / r.GRID) * r.GRID, 4)


class Drawer:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(name)
        self.li = {}

    def layer(self, ld):
        if ld not in self.li:
            self.li[ld] = self.ly.layer(*ld)
        return self.li[ld]

    def box(self, ld, x0, y0, x1, y1):
        b = db.DBox(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1)))
        self.top.shapes(self.layer(ld)).insert(b)
        return b

    def cont(self, cx, cy):
        # centre on the grid first: edges snapped one by one make a 0.155 or
        # 0.165 um contact at an off-grid centre (the deck reads it as a ContBar)
        h = r.R["Cnt_a"] / 2
        cx, cy = _snap(cx), _snap(cy)
        return self.box(r.Cont, cx - h, cy - h, cx + h, cy + h)

    def label(self, text, x, y):
        t = db.DText(text, db.DTrans(db.DVector(_snap(x), _snap(y))))
        t.size = 0.2
        self.top.shapes(self.layer(r.Metal1_text)).insert(t)

    def merge(self):
        """One polygon per connected shape per drawing layer (text kept)."""
        for ld, li in self.li.items():
            if ld == r.Metal1_text:
                continue
            reg = db.Region(self.top.shapes(li)).merged()
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(reg)


def row_template(d, width, ties, n_devices=True):
    """Rails, ties, NWell and pSD as the kit's cells draw them."""
    H = r.ROW_H
    for y in (0.0, H):
        d.box(r.Metal1, 0, y - r.RAIL_HW, width, y + r.RAIL_HW)
        d.box(r.Metal1_pin, 0, y - r.RAIL_HW, width, y + r.RAIL_HW)
        d.box(r.Activ, 0, y - r.TIE_HW, width, y + r.TIE_HW)
        if ties:
            for k in range(int(round(width / r.TIE_PITCH))):
                d.cont(r.TIE_PITCH / 2 + k * r.TIE_PITCH, y)
    d.label("VSS", width / 2, 0)
    d.label("VDD", width / 2, H)
    d.box(r.NWell, -r.NWELL_OVER, r.NWELL_Y0, width + r.NWELL_OVER, r.NWELL_Y1)
    # A narrow cell without n devices grows its tie pSD to meet pSD.k alone,
    # into its own row only: below the rail the mirrored row's n gates sit
    # pSD.j from the standard PSD_TIE_HW edge (a symmetric growth broke pSD.j
    # under fill_1 in a routed block).
    up = r.PSD_TIE_HW if n_devices else max(
        r.PSD_TIE_HW, _snap(r.R["pSD_k"] / (width + 2 * r.PSD_OVER) - r.PSD_TIE_HW + r.GRID))
    d.box(r.pSD, -r.PSD_OVER, -r.PSD_TIE_HW, width + r.PSD_OVER, up)
    d.box(r.pSD, -r.PSD_OVER, r.PSD_Y0, width + r.PSD_OVER, r.PSD_Y1)
    d.box(r.prBoundary, 0, 0, width, H)


def _contacts(y0, y1):
    """Contact centres in a diffusion slot spanning y0..y1."""
    n = max(1, math.floor((y1 - y0 - 2 * r.R["Cnt_c"] + r.R["Cnt_b"]) / r.CNT_PITCH))
    mid = (y0 + y1) / 2
    return [mid + (k - (n - 1) / 2) * r.CNT_PITCH for k in range(n)]


def build(st, net, gds_path):
    """Draw the stick at the netlist's sizes and write gds_path atomically."""
    devs = {dv.name: dv for dv in net.devices}
    for g in st.gates:
        dv = devs[g.device]
        if dv.l < r.R["Gat_a"] - 1e-9 or abs(dv.l / L_GRID - round(dv.l / L_GRID)) > 1e-6:
            raise InputError(st.path, g.line, f"{g.device}: L = {dv.l} um is not drawn: L is at least Gat.a "
                                              f"{r.R['Gat_a']} um, on a {L_GRID} um grid (gate edges on the "
                                              f"{r.GRID} um grid either side of a column centre)")
    # a column's extra pitch: its longest gate beyond Gat.a, so every slot
    # keeps SLOT_W between the gate edges on either side
    extra = {}
    for g in st.gates:
        extra[g.col] = max(extra.get(g.col, 0.0), round(devs[g.device].l - r.R["Gat_a"], 4))
    content = 2 * r.EDGE_X + (max(st.ncols, 1) - 1) * r.HALF_PITCH + sum(extra.values()) if st.ncols else 0
    sites = max(st.sites, math.ceil(round(content / r.SITE_W, 6)), 1)
    if st.sites and math.ceil(round(content / r.SITE_W, 6)) > st.sites:
        raise InputError(st.path, 0, f"columns need {content:.3f} um, more than {st.sites} sites")
    width = sites * r.SITE_W
    x0 = _snap((width - content) / 2 + r.EDGE_X)

    def X(col):
        return round(x0 + col * r.HALF_PITCH + sum(e for c, e in extra.items() if c < col) + extra.get(col, 0) / 2, 4)

    d = Drawer(st.cell)
    row_template(d, width, st.ties, any(g.row == "n" for g in st.gates))

    # diffusion extent per gate: n grows up from N_Y0, p down from P_Y1
    def span(row, w):
        return (r.N_Y0, r.N_Y0 + w) if row == "n" else (r.P_Y1 - w, r.P_Y1)

    gate_at = {(g.col, g.row): devs[g.device] for g in st.gates}
    activ = []      # each gate's diffusion: gate contacts keep Cnt.e from it
    for g in st.gates:
        dv = devs[g.device]
        lo, hi = span(g.row, dv.w)
        if g.row == "n" and hi > r.N_YMAX + 1e-9 or g.row == "p" and lo < r.P_YMIN - 1e-9:
            raise InputError(st.path, g.line, f"{g.device}: width {dv.w} um does not fit its row")
        if dv.w < r.R["Cnt_a"] + 2 * r.R["Cnt_c"] - 1e-9:
            raise InputError(st.path, g.line, f"{g.device}: width {dv.w} um is narrower than a contacted diffusion")
        # Each side reaches the next gate, or past the end contact; beside a
        # narrower neighbour it stops Gat.d short of that gate's poly, so no
        # endcap runs along diffusion.
        xc = X(g.col)
        reach = []
        for sgn in (-1, 1):
            nb = gate_at.get((g.col + 2 * sgn, g.row))
            if nb is None:
                reach.append(abs(X(g.col + sgn) - xc) + r.SLOT_HW)
            else:
                edge = abs(X(g.col + 2 * sgn) - xc) - nb.l / 2      # the neighbour's near poly edge
                reach.append(edge - r.R["Gat_d"] if nb.w < dv.w - 1e-9 else edge)
        d.box(r.Activ, xc - reach[0], lo, xc + reach[1], hi)
        activ.append(db.DBox(xc - reach[0], lo, xc + reach[1], hi))

    # contacts sit where both neighbouring gates' diffusion is; supply slots
    # pack them against the rail side, so the channel stays free for tracks
    slot_span = {}
    drawn = []      # (stick line, box) of each Metal1 piece a statement drew: to name a rule break
    for s in st.slots:
        ws = [gate_at[(c, s.row)].w for c in (s.col - 1, s.col + 1) if (c, s.row) in gate_at]
        lo, hi = span(s.row, min(ws))
        slot_span[(s.col, s.row)] = (lo, hi)
        if not s.contacted:
            continue
        ys = _contacts(lo, hi)
        if s.net in ("VDD", "VSS"):
            shift = (hi - r.R["Cnt_c"] - r.R["Cnt_a"] / 2 - ys[-1]) if s.row == "p" else \
                (lo + r.R["Cnt_c"] + r.R["Cnt_a"] / 2 - ys[0])
            ys = [y + shift for y in ys]
        for y in ys:
            d.cont(X(s.col), y)
        c = r.R["Cnt_a"] / 2
        if s.net in ("VDD", "VSS"):
            # M1.c1 side enclosure and a flush channel-side end (one side
            # below 0.05 is allowed): the strap stops early for the tracks
            m0, m1 = (ys[0] - c, r.ROW_H) if s.net == "VDD" else (0.0, ys[-1] + c)
            hw = c + r.R["M1_c1"]
        else:
            m0, m1, hw = ys[0] - c - r.R["M1_c1"], ys[-1] + c + r.R["M1_c1"], r.M1_HW
        d.box(r.Metal1, X(s.col) - hw, m0, X(s.col) + hw, m1)
        drawn.append((s.line, db.DBox(X(s.col) - hw, m0, X(s.col) + hw, m1)))

    track_y = {k: v[0] for k, v in st.tracks.items()}

    # poly: each gate from endcap to endcap, joined to its contacts
    pads_by_col = {}
    for pad in st.pads:
        pads_by_col.setdefault(pad.col, []).append(pad)
        y = track_y[pad.track]
        c = r.R["Cnt_a"] / 2
        cx = X(pad.col) + pad.dx
        # Cnt.e from the diffusion actually drawn around it: a wide device
        # elsewhere in the row takes no track from this column
        keep = db.DBox(cx - c, y - c, cx + c, y + c).enlarged(r.R["Cnt_e"] - 1e-9, r.R["Cnt_e"] - 1e-9)
        near = [a for a in activ if a.overlaps(keep)]
        if near:
            raise InputError(st.path, pad.line,
                             f"gate contact at track {pad.track} (y {y}) is closer than Cnt.e "
                             f"{r.R['Cnt_e']} to the diffusion at x {near[0].left:.3f}..{near[0].right:.3f}, "
                             f"y {near[0].bottom:.3f}..{near[0].top:.3f}: the widths do not fit this stick")
        d.cont(cx, y)
        d.box(r.GatPoly, cx - r.PAD_HW, y - r.PAD_HW, cx + r.PAD_HW, y + r.PAD_HW)
        d.box(r.Metal1, cx - r.M1_HW, y - c - r.R["M1_c1"], cx + r.M1_HW, y + c + r.R["M1_c1"])
        drawn.append((pad.line, db.DBox(cx - r.PAD_HW, y - r.PAD_HW, cx + r.PAD_HW, y + r.PAD_HW)))
    cols = {}
    for g in st.gates:
        cols.setdefault(g.col, []).append(g)
    for col, gs in cols.items():
        xc = X(col)
        shared = len({g.net for g in gs}) == 1
        pieces = []     # [lo, hi, half length]: each gate's poly, endcap to endcap and on to its contacts
        for g in gs:
            lo, hi = span(g.row, devs[g.device].w)
            lo, hi = lo - r.R["Gat_c"], hi + r.R["Gat_c"]
            for pad in pads_by_col.get(col, []):
                if pad.side in ("", g.row):
                    y = track_y[pad.track]
                    lo, hi = min(lo, y), max(hi, y)
            pieces.append([lo, hi, devs[g.device].l / 2])
        if not shared and pieces[0][1] + r.R["Gat_b"] > pieces[1][0] - 1e-9 and \
                pieces[1][1] + r.R["Gat_b"] > pieces[0][0] - 1e-9:
            raise InputError(st.path, gs[0].line, f"column {col}: split poly pieces closer than Gat.b")
        # each gate at its own length as far as its contacts (stopping short
        # of a pad left a notch narrower than Gat.b), one poly joining a
        # shared column at the shorter length
        for lo, hi, hl in pieces:
            d.box(r.GatPoly, xc - hl, lo, xc + hl, hi)
        if shared:
            d.box(r.GatPoly, xc - min(p[2] for p in pieces), min(p[0] for p in pieces),
                  xc + min(p[2] for p in pieces), max(p[1] for p in pieces))

    # straps from a slot's contacts to its track
    for sp in st.straps:
        lo, hi = slot_span[(sp.col, sp.row)]
        y = track_y[sp.track]
        box = (X(sp.col) - r.M1_HW, min(lo + r.R["Cnt_c"], y - r.M1_HW),
               X(sp.col) + r.M1_HW, max(hi - r.R["Cnt_c"], y + r.M1_HW))
        d.box(r.Metal1, *box)
        drawn.append((sp.line, db.DBox(*box)))

    # wires: from the first to the last column, onto offset gate contacts
    def end_x(net_, track, col):
        for pad in pads_by_col.get(col, []):
            if pad.track == track and pad.net == net_:
                return X(col) + pad.dx
        return X(col)

    for w in st.wires:
        y = track_y[w.track]
        a, b = end_x(w.net, w.track, w.c0), end_x(w.net, w.track, w.c1)
        d.box(r.Metal1, a - r.M1_HW, y - r.M1_HW, b + r.M1_HW, y + r.M1_HW)
        drawn.append((w.line, db.DBox(a - r.M1_HW, y - r.M1_HW, b + r.M1_HW, y + r.M1_HW)))

    # Metal2 jumpers: Via1 on a Metal1 landing at each end, M2.d met by length
    for v in st.vias:
        ys = sorted(track_y[t] for t in (v.t0, v.t1))
        x = X(v.col)
        for y in ys:
            d.box(r.Via1, x - r.V1_HW, y - r.V1_HW, x + r.V1_HW, y + r.V1_HW)
            d.box(r.Metal1, x - r.V1_LAND[0], y - r.V1_LAND[1], x + r.V1_LAND[0], y + r.V1_LAND[1])
        lo, hi = ys[0] - r.M2_END, ys[1] + r.M2_END
        grow = max(0.0, r.R["Mn_d"] / r.R["Mn_a"] - (hi - lo)) / 2
        d.box(r.Metal2, x - r.M2_HW, lo - grow, x + r.M2_HW, hi + grow)

    d.merge()
    _check_m1_space(d, st, drawn)
    landings = {pin.net: _landing(d, pin, end_x, track_y) for pin in st.pins if pin.kind == "track"}
    d.merge()
    m1 = db.Region(d.top.shapes(d.layer(r.Metal1)))
    for pin in st.pins:
        if pin.kind == "track":
            y = track_y[pin.track]
            a, b = end_x(pin.net, pin.track, pin.c0), end_x(pin.net, pin.track, pin.c1)
            box = db.DBox(a - r.M1_HW, y - r.M1_HW, b + r.M1_HW, y + r.M1_HW)
        else:
            # the whole vertical Metal1 of the column
            probe = db.Region(db.DBox(X(pin.c0) - 0.01, 0.5, X(pin.c0) + 0.01, r.ROW_H - 0.5).to_itype(DBU))
            hit = m1.interacting(probe).bbox()
            box = db.DBox(X(pin.c0) - r.M1_HW, hit.bottom * DBU, X(pin.c0) + r.M1_HW, hit.top * DBU)
        # The pin is the net's whole Metal1 shape, contact pads included: a
        # pad left out would reach the LEF as an obstruction touching the pin
        # and leave the router no legal via on it.
        # (as rectangles: Magic makes no port of a label on a polygon pin)
        shape = m1.interacting(db.Region(box.to_itype(DBU))).decompose_trapezoids_to_region()
        d.top.shapes(d.layer(r.Metal1_pin)).insert(shape)
        d.label(pin.net, box.center().x, box.center().y)

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds_path.with_name(gds_path.stem + ".tmp.gds")
    d.ly.write(str(tmp))
    os.replace(tmp, gds_path)   # a failed build never leaves half a GDS
    return {"width": width, "height": r.ROW_H, "area": round(width * r.ROW_H, 4), "sites": sites,
            "via_landing": landings}


def _check_m1_space(d, st, drawn):
    """M1.b between the drawn Metal1 pieces.  Contacts and straps follow the
    widths, so a stick that holds each width alone can bring two pieces too
    close at larger ones; refuse that here, naming the statement nearest the
    break, rather than draw a cell the kit's DRC rejects."""
    m1 = db.Region(d.top.shapes(d.layer(r.Metal1))).merged()
    space = round(r.R["M1_b"] / DBU)
    bad = list(m1.space_check(space).each()) + list(m1.notch_check(space).each())
    if not bad:
        return
    box = bad[0].bbox().to_dtype(DBU)
    line = min(drawn, key=lambda lb: _box_distance(lb[1], box))[0] if drawn else 0
    raise InputError(st.path, line, f"Metal1 closer than M1.b {r.R['M1_b']} um near "
                                    f"({box.center().x:.3f}, {box.center().y:.3f}): the widths do not fit this stick")


def _box_distance(a, b):
    dx = max(a.left - b.right, b.left - a.right, 0.0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0.0)
    return math.hypot(dx, dy)


def _landing(d, pin, end_x, track_y):
    """Widen a track pin to hold one Via1 with the tech LEF's Metal1
    enclosure, so the router can land wholly on pin metal.  Tried at the
    landing column, then outwards along the pin (columns, then 10 nm steps),
    each way round; kept only
    where it leaves M1.b to other nets' metal and makes no notch.  Returns
    the column used, or None where no place fits (the pin is left as drawn)."""
    m1 = db.Region(d.top.shapes(d.layer(r.Metal1)))
    y = track_y[pin.track]
    probe = db.Region(db.DBox(end_x(pin.net, pin.track, pin.land) - 0.01, y - 0.01,
                              end_x(pin.net, pin.track, pin.land) + 0.01, y + 0.01).to_itype(DBU))
    own = m1.interacting(probe)
    other = m1 - own
    space = round(r.R["M1_b"] / DBU)
    cols = sorted(range(pin.c0, pin.c1 + 1), key=lambda c: (abs(c - pin.land), c))
    # the columns first, then every 10 nm along the pin between its ends
    # (where a neighbouring track's pad leaves room only between columns)
    x0, x1 = sorted((end_x(pin.net, pin.track, pin.c0), end_x(pin.net, pin.track, pin.c1)))
    xl = end_x(pin.net, pin.track, pin.land)
    steps = sorted((round(x0 + 0.01 * k, 3) for k in range(int(round((x1 - x0) / 0.01)) + 1)),
                   key=lambda x: (abs(x - xl), x))
    for col, x in [(c, end_x(pin.net, pin.track, c)) for c in cols] + [(f"x={x:g}", x) for x in steps]:
        for hx, hy in (r.V1_LAND, r.V1_LAND[::-1]):
            land = db.Region(db.DBox(_snap(x - hx), _snap(y - hy), _snap(x + hx), _snap(y + hy)).to_itype(DBU))
            grown = (own + land).merged()
            if (land.sized(space - 1) & other).is_empty() and grown.notch_check(space).is_empty() \
                    and len(grown) == len(own):
                d.top.shapes(d.layer(r.Metal1)).insert(land)
                return col
    return None
