"""Stick files (docs/stick-format.md): parse, then check against the cell's
netlist before anything is drawn. Every error names the file and line."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

SUPPLY = {"p": "VDD", "n": "VSS"}


@dataclass
class Slot:
    col: int
    row: str          # "p" or "n"
    net: str
    contacted: bool
    line: int


@dataclass
class Gate:
    col: int
    row: str
    device: str
    line: int
    net: str = ""      # filled from the netlist


@dataclass
class Pad:
    col: int
    track: str
    dx: float
    side: str          # "p", "n" or "" (the whole column)
    line: int
    net: str = ""


@dataclass
class Strap:
    col: int
    row: str
    track: str
    line: int
    net: str = ""


@dataclass
class Wire:
    net: str
    track: str
    c0: int
    c1: int
    line: int


@dataclass
class Via:
    net: str
    col: int
    t0: str
    t1: str
    line: int


@dataclass
class Pin:
    net: str
    kind: str          # "track" or "column"
    track: str
    c0: int
    c1: int
    line: int
    land: int = None   # column of the router's Via1 landing on a track pin


@dataclass
class Stick:
    path: Path
    cell: str = ""
    sites: int = 0     # 0: as few as the columns need
    ties: bool = True
    tracks: dict = field(default_factory=dict)     # name -> (y, line)
    slots: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    ncols: int = 0
    record: dict = field(default_factory=dict)     # loop record, key -> value
    record_lines: dict = field(default_factory=dict)

    def err(self, line, msg):
        return InputError(self.path, line, msg)


_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _int(st, tok, line, what):
    try:
        return int(tok)
    except ValueError:
        raise st.err(line, f"{what} must be an integer, got {tok!r}") from None


def _float(st, tok, line, what):
    try:
        return float(tok)
    except ValueError:
        raise st.err(line, f"{what} must be a number, got {tok!r}") from None


def _row(st, row, toks, line):
    """A diffusion row: slots at even columns, gates at odd columns."""
    for col, tok in enumerate(toks):
        if tok == ".":
            continue
        if col % 2 == 0:
            contacted = not (tok.startswith("(") and tok.endswith(")"))
            net = tok if contacted else tok[1:-1]
            if not _NET.match(net):
                raise st.err(line, f"column {col}: bad net name {tok!r}")
            st.slots.append(Slot(col, row, net, contacted, line))
        else:
            if not _NET.match(tok):
                raise st.err(line, f"column {col}: bad device name {tok!r}")
            st.gates.append(Gate(col, row, tok, line))
    st.ncols = max(st.ncols, len(toks))
    occupied = {s.col for s in st.slots if s.row == row} | {g.col for g in st.gates if g.row == row}
    for g in (g for g in st.gates if g.row == row):
        for c in (g.col - 1, g.col + 1):
            if c not in occupied:
                raise st.err(line, f"column {g.col}: gate {g.device} needs a diffusion slot at column {c}")
    for s in (s for s in st.slots if s.row == row and not s.contacted):
        if not all(c in occupied for c in (s.col - 1, s.col + 1)):
            raise st.err(line, f"column {s.col}: an uncontacted slot ({s.net}) must lie between two gates")


def parse(path):
    path = Path(path)
    if not path.exists():
        raise InputError(path, 0, "stick file not found")
    st = Stick(path)
    rows_seen = set()
    for ln, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        head, *rest = text.split()
        if head == "record":
            if len(rest) < 2:
                raise st.err(ln, "record needs a key and a value")
            st.record[rest[0]] = " ".join(rest[1:])
            st.record_lines[rest[0]] = ln
        elif head == "cell":
            if len(rest) != 1:
                raise st.err(ln, "cell needs one name")
            st.cell = rest[0]
        elif head == "sites":
            st.sites = _int(st, rest[0] if rest else "", ln, "sites")
        elif head == "ties":
            if rest not in (["yes"], ["no"]):
                raise st.err(ln, "ties is yes or no")
            st.ties = rest[0] == "yes"
        elif head == "track":
            if len(rest) != 2:
                raise st.err(ln, "track needs a name and a y in um")
            if rest[0] in st.tracks:
                raise st.err(ln, f"track {rest[0]} defined twice")
            st.tracks[rest[0]] = (_float(st, rest[1], ln, "track y"), ln)
        elif head in ("p:", "n:"):
            row = head[0]
            if row in rows_seen:
                raise st.err(ln, f"{row} row given twice")
            rows_seen.add(row)
            _row(st, row, rest, ln)
        elif head == "gate":
            if len(rest) not in (2, 3, 4):
                raise st.err(ln, "gate needs: column track [x-offset-um] [p|n]")
            col = _int(st, rest[0], ln, "gate column")
            dx, side = 0.0, ""
            for t in rest[2:]:
                if t in ("p", "n"):
                    side = t
                else:
                    dx = _float(st, t, ln, "gate x offset")
            st.pads.append(Pad(col, rest[1], dx, side, ln))
        elif head == "strap":
            if len(rest) != 3 or rest[1] not in ("p", "n"):
                raise st.err(ln, "strap needs: column p|n track")
            st.straps.append(Strap(_int(st, rest[0], ln, "strap column"), rest[1], rest[2], ln))
        elif head == "wire":
            if len(rest) != 4:
                raise st.err(ln, "wire needs: net track from-column to-column")
            c0, c1 = sorted(_int(st, t, ln, "wire column") for t in rest[2:])
            st.wires.append(Wire(rest[0], rest[1], c0, c1, ln))
        elif head == "via":
            if len(rest) != 4:
                raise st.err(ln, "via needs: net column track track")
            st.vias.append(Via(rest[0], _int(st, rest[1], ln, "via column"), rest[2], rest[3], ln))
        elif head == "pin":
            land = None
            if len(rest) == 6 and rest[4] == "land":
                land, rest = _int(st, rest[5], ln, "landing column"), rest[:4]
            if len(rest) == 4 and rest[1] != "column":
                c0, c1 = sorted(_int(st, t, ln, "pin column") for t in rest[2:])
                if land is None:
                    land = (c0 + c1) // 2
                if not c0 <= land <= c1:
                    raise st.err(ln, f"landing column {land} outside the pin's columns {c0}..{c1}")
                st.pins.append(Pin(rest[0], "track", rest[1], c0, c1, ln, land))
                st.wires.append(Wire(rest[0], rest[1], c0, c1, ln))  # a track pin is its own wire
            elif len(rest) == 3 and rest[1] == "column":
                c = _int(st, rest[2], ln, "pin column")
                st.pins.append(Pin(rest[0], "column", "", c, c, ln))
            else:
                raise st.err(ln, "pin needs: net track from-column to-column [land column], or net column c")
        else:
            raise st.err(ln, f"unknown statement {head!r}")
    if not st.cell:
        raise st.err(0, "no 'cell' line")
    for obj in st.pads + st.straps + st.wires + st.pins:
        if obj.track and obj.track not in st.tracks:
            raise st.err(obj.line, f"unknown track {obj.track!r}")
    for v in st.vias:
        for t in (v.t0, v.t1):
            if t not in st.tracks:
                raise st.err(v.line, f"unknown track {t!r}")
        if v.t0 == v.t1:
            raise st.err(v.line, "a via jumper joins two different tracks")
    return st


def check(st, net):
    """The stick's transistors must be exactly the netlist's (type, gate,
    source/drain nets, count), and its metal must join each net once."""
    devs = {d.name: d for d in net.devices}
    seen = {}
    slot_at = {(s.col, s.row): s for s in st.slots}
    for g in st.gates:
        if g.device not in devs:
            raise st.err(g.line, f"column {g.col}: device {g.device} is not in {net.source}")
        if g.device in seen:
            raise st.err(g.line, f"device {g.device} drawn twice (also line {seen[g.device]})")
        seen[g.device] = g.line
        d = devs[g.device]
        if d.type != g.row:
            raise st.err(g.line, f"{g.device} is {d.type}-type in the netlist but drawn in the {g.row} row")
        sd = {slot_at[(g.col - 1, g.row)].net, slot_at[(g.col + 1, g.row)].net}
        if sd != {d.d, d.s}:
            raise st.err(g.line, f"{g.device}: diffusion nets {sorted(sd)} but the netlist has "
                                 f"drain {d.d}, source {d.s}")
        g.net = d.g
    missing = sorted(set(devs) - set(seen))
    if missing:
        row = devs[missing[0]].type
        line = next((s.line for s in st.slots if s.row == row), 0)
        raise st.err(line, f"netlist devices not drawn in the {row} row: {', '.join(missing)}")
    for s in st.slots:
        if s.net in SUPPLY.values() and s.net != SUPPLY[s.row]:
            raise st.err(s.line, f"column {s.col}: {s.net} in the {s.row} row (rails: VDD over p, VSS under n)")
    # gate columns: one net per poly segment
    cols = {}
    for g in st.gates:
        cols.setdefault(g.col, {})[g.row] = g
    for pad in st.pads:
        segs = cols.get(pad.col)
        if not segs:
            raise st.err(pad.line, f"gate contact on column {pad.col}, which has no gate")
        nets = {g.net for g in segs.values()}
        if len(nets) > 1 and not pad.side:
            raise st.err(pad.line, f"column {pad.col} carries {sorted(nets)}: say p or n")
        side = pad.side or next(iter(segs))
        if side not in segs:
            raise st.err(pad.line, f"column {pad.col} has no {side} gate")
        pad.net = segs[side].net
        pad.side = pad.side or ("" if len(nets) == 1 else side)
    for sp in st.straps:
        s = slot_at.get((sp.col, sp.row))
        if not s or not s.contacted:
            raise st.err(sp.line, f"strap at column {sp.col} {sp.row}: no contacted slot there")
        if s.net in SUPPLY.values():
            raise st.err(sp.line, f"strap at column {sp.col}: supply slots go to their rail by themselves")
        sp.net = s.net
    _connectivity(st, net, cols)


def _connectivity(st, net, cols):
    """Union-find over slots, poly segments and wires: each net one piece,
    no two nets joined (a short), every port reachable."""
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(a, b):
        parent[find(a)] = find(b)

    owner = {}      # node -> (net, line)

    def node(key, netname, line):
        owner.setdefault(key, (netname, line))
        find(key)
        return key

    for s in st.slots:
        if s.contacted:
            node(("slot", s.col, s.row), s.net, s.line)
            if s.net in SUPPLY.values():
                union(("slot", s.col, s.row), node(("rail", s.net), s.net, s.line))
    for col, segs in cols.items():
        nets = {g.net for g in segs.values()}
        for row, g in segs.items():
            key = ("poly", col, row if len(nets) > 1 else "")
            node(key, g.net, g.line)
    for w in st.wires:
        node(("wire", w.line), w.net, w.line)

    def wire_at(col, track):
        return [w for w in st.wires if w.track == track and w.c0 <= col <= w.c1]

    for pad in st.pads:
        key = ("poly", pad.col, pad.side)
        hit = wire_at(pad.col, pad.track)
        for w in hit:
            if w.net != pad.net:
                raise st.err(pad.line, f"gate contact ({pad.net}) on column {pad.col} sits on wire {w.net} (line {w.line})")
            union(key, ("wire", w.line))
        if not hit:
            raise st.err(pad.line, f"gate contact on column {pad.col} track {pad.track} touches no wire or pin")
    for sp in st.straps:
        # the strap runs from its row to its track: it joins (or shorts) every
        # wire on the tracks it passes, not only the one it ends on
        y_end = st.tracks[sp.track][0]
        passed = [t for t, (y, _) in st.tracks.items() if (y >= y_end if sp.row == "p" else y <= y_end)]
        hit = [w for t in passed for w in wire_at(sp.col, t)]
        for w in hit:
            if w.net != sp.net:
                verb = "ends on" if w.track == sp.track else "crosses"
                raise st.err(sp.line, f"strap of {sp.net} at column {sp.col} {verb} wire {w.net} (line {w.line})")
            union(("slot", sp.col, sp.row), ("wire", w.line))
        if not wire_at(sp.col, sp.track):
            # a strap may end on the other row's strap of the same column
            other = [o for o in st.straps if o.col == sp.col and o is not sp and o.net == sp.net]
            if not other:
                raise st.err(sp.line, f"strap at column {sp.col} track {sp.track} reaches no wire")
            union(("slot", sp.col, sp.row), ("slot", other[0].col, other[0].row))
    for v in st.vias:
        # a Metal2 jumper: its two Via1 land on same-net Metal1 wires
        ends = []
        for t in (v.t0, v.t1):
            hit = wire_at(v.col, t)
            if not hit:
                raise st.err(v.line, f"via of {v.net} at column {v.col} track {t} lands on no wire")
            for w in hit:
                if w.net != v.net:
                    raise st.err(v.line, f"via of {v.net} at column {v.col} lands on wire {w.net} (line {w.line})")
            ends.append(("wire", hit[0].line))
        node(("via", v.line), v.net, v.line)
        for e in ends:
            union(("via", v.line), e)
        for u in st.vias:
            if u is not v and abs(u.col - v.col) < 2 and _overlap(st, u, v):
                raise st.err(v.line, f"Metal2 of via {v.net} too close to via {u.net} (line {u.line})")
    for w in st.wires:
        for v in st.wires:
            if v is not w and v.track == w.track and v.c0 <= w.c1 and w.c0 <= v.c1 and v.net != w.net:
                raise st.err(w.line, f"wire {w.net} overlaps wire {v.net} (line {v.line}) on track {w.track}")
    groups = {}
    for key, (netname, line) in owner.items():
        groups.setdefault(find(key), set()).add(netname)
    for nets in groups.values():
        if len(nets) > 1:
            raise st.err(0, f"nets shorted together: {sorted(nets)}")
    pieces = {}
    for key, (netname, line) in owner.items():
        pieces.setdefault(netname, set()).add(find(key))
    for netname, roots in pieces.items():
        if len(roots) > 1:
            lines = sorted(owner[k][1] for k in owner if owner[k][0] == netname)
            raise st.err(lines[0], f"net {netname} is drawn in {len(roots)} unconnected pieces (lines {lines})")
    for p in net.ports:
        if p in SUPPLY.values():
            continue
        if not any(pin.net == p for pin in st.pins):
            raise st.err(0, f"port {p} has no pin")
    for pin in st.pins:
        if pin.net not in net.ports:
            raise st.err(pin.line, f"pin {pin.net} is not a port of {net.name}")
        if pin.net not in pieces:
            raise st.err(pin.line, f"pin {pin.net} has nothing of its net to sit on")


def _overlap(st, u, v):
    """Do two Metal2 jumpers share any height?"""
    a = sorted(st.tracks[t][0] for t in (u.t0, u.t1))
    b = sorted(st.tracks[t][0] for t in (v.t0, v.t1))
    return a[0] <= b[1] and b[0] <= a[1]
