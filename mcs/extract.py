"""Parasitic extraction with Magic: an ngspice netlist of sg13_lv_* subcircuit
calls (w/l in u, as/ad in p = um2, ps/pd in u) and every coupling capacitance."""
import subprocess
from pathlib import Path

from .drc import fresh_dir, kit_env, kit_root
from . import slots
from .errors import HANG_S, HangError, ToolError

SCRIPT = """\
gds read {gds}
load {top}
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


# A cell extracts in under a second; Magic 8.3.629 was seen spinning for
# ever in `extract all` on one geometry (mcs_pc2_nand2_1 at wp 0.87, wn 0.73):
# the hang guard stops it and the command fails (HangError).


def extract(gds, topcell, out_dir) -> Path:
    out_dir = fresh_dir(out_dir)
    out = out_dir / f"{topcell}_pex.spice"
    script = out_dir / "extract.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), top=topcell, out=out.name))
    log = out_dir / "magic.log"
    rcfile = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    with open(log, "w") as f:
        try:
            with slots.slot():
                rc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                    cwd=out_dir, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=kit_env(), timeout=HANG_S["magic"]).returncode
        except subprocess.TimeoutExpired:
            raise HangError(f"Magic extraction of {gds} ({topcell}) still running after the "
                            f"{HANG_S['magic']} s hang guard; see {log}") from None
    if rc != 0 or not out.exists():
        raise ToolError(f"Magic extraction of {gds} ({topcell}) failed (exit {rc}, {out} missing?); see {log}")
    subckt_ports(out, topcell)  # raises if the top cell did not come out
    _canonical(out)
    return out


def _canonical(path):
    """Magic writes the coupling capacitors in an order, and each one's two
    nodes in an orientation, that depend on its memory layout (the checkout's
    path and the work folder's pid changed them): orient every capacitor's
    node pair, sort the device cards and renumber them, so one layout gives
    one netlist text wherever it is extracted, and ngspice one matrix order."""
    lines = Path(path).read_text().splitlines()
    slots = [i for i, ln in enumerate(lines) if ln[:1] in "CX" and " " in ln]
    cards = sorted((lines[i][0], _oriented(lines[i])) for i in slots)
    count = {}
    for i, (kind, rest) in zip(slots, cards):
        lines[i] = f"{kind}{count.setdefault(kind, 0)} {rest}"
        count[kind] += 1
    Path(path).write_text("\n".join(lines) + "\n")


def _oriented(card):
    """A card without its name; a capacitor's two nodes in sorted order."""
    rest = card.split(" ", 1)[1]
    if card[0] != "C":
        return rest
    a, b, tail = rest.split(" ", 2)
    return " ".join([*sorted((a, b)), tail])


def cell_pex(cell, root):
    """build/<cell>/pex/<cell>_pex.spice, extracted again whenever the built
    GDS is newer; written by rename, so parallel callers never read half."""
    import os
    import shutil
    import tempfile
    gds = Path(root) / "build" / cell / f"{cell}.gds"
    out = Path(root) / "build" / cell / "pex" / f"{cell}_pex.spice"
    if not out.exists() or out.stat().st_mtime < gds.stat().st_mtime:
        out.parent.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix="pex.", dir=out.parent.parent))   # its own folder per caller
        fresh = extract(gds, cell, tmp)
        out.parent.mkdir(parents=True, exist_ok=True)
        os.replace(fresh, out)
        shutil.rmtree(tmp, ignore_errors=True)
    return out


def subckt_ports(path, name) -> list:
    """Port order of .subckt `name` as the netlist writes it (Magic's order is
    not the CDL's); SPICE names are case-insensitive."""
    lines, cur = [], None
    for raw in Path(path).read_text().splitlines():
        if cur is not None and raw.startswith("+"):
            cur.extend(raw[1:].split())
            continue
        cur = None
        words = raw.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            cur = words[2:]
            lines.append(cur)
    if len(lines) != 1:
        raise ToolError(f"{path}: {len(lines)} .subckt lines for {name}, expected one")
    return [w for w in lines[0] if "=" not in w]


def layout_digest(gds, cell) -> str:
    """Hash of the cell's merged shapes and labels per layer (integer database
    units, no GDS timestamps).  Results derived from an extraction are keyed by
    this, not by the extracted text: the layout is what they describe."""
    import hashlib

    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ToolError(f"{gds}: no cell {cell}")
    h = hashlib.sha256()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        shapes = db.Region(top.begin_shapes_rec(li))
        shapes.merge()
        texts = db.Texts(top.begin_shapes_rec(li))
        h.update(f"{info.layer}/{info.datatype}\n".encode())
        h.update("\n".join(sorted(str(p) for p in shapes.each())).encode())
        h.update("\n".join(sorted(str(t) for t in texts.each())).encode())
    return h.hexdigest()
