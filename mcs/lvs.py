"""LVS through the kit's KLayout deck.

run_lvs.py exits 0 even on mismatch, so the verdict is read back. Strict: every
circuit pair in the .lvsdb must be Match (MatchWithWarning means the compare
had to guess, e.g. between symmetric nets, and is refused), and the deck's own
log must report the match: its top-level port check (a missing pin label)
fails the run while the .lvsdb still says Match."""
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .drc import fresh_dir, kit_env, kit_python, kit_root
from . import slots
from .errors import ToolError

PASS = "Congratulations! Netlists match."
FAIL = "Netlists don't match"


@dataclass
class LvsResult:
    match: bool
    summary: str
    lvsdb_path: Path


def _cdl_ports_devices(cdl, topcell):
    ports, devices, inside = [], 0, False
    for line in Path(cdl).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT" and tok[1] == topcell:
            ports, inside = tok[2:], True
        elif inside and tok and tok[0].upper() == ".ENDS":
            break
        elif inside and tok and tok[0][0] in "MmXx":
            devices += 1
    return ports, devices


def supply_only_lvs(gds, netlist_cdl, topcell, run_dir) -> LvsResult:
    """A cell without devices (tap, fill): the kit's deck extracts an empty
    circuit and refuses it, so compare nets directly: the layout's connected
    tie diffusion, contacts and Metal1 must form exactly the schematic's
    ports, each labelled once, none shorted to another."""
    ports, _ = _cdl_ports_devices(netlist_cdl, topcell)
    ly = db.Layout()
    ly.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.cell(topcell), []))
    activ = l2n.make_layer(ly.layer(1, 0), "Activ")
    cont = l2n.make_layer(ly.layer(6, 0), "Cont")
    m1 = l2n.make_layer(ly.layer(8, 0), "Metal1")
    lbl = l2n.make_text_layer(ly.layer(8, 25), "Metal1_text")
    for a, b in ((activ, cont), (cont, m1)):
        l2n.connect(a, b)
    l2n.connect(m1)
    l2n.connect(activ)
    l2n.connect(m1, lbl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(topcell)
    names = sorted(n.name or "" for n in circ.each_net()) if circ else []
    ok = sorted(ports) == names
    summary = f"{topcell}: layout nets {names} vs schematic ports {sorted(ports)}: {'Match' if ok else 'Mismatch'}"
    run_dir = fresh_dir(run_dir)
    (run_dir / "supply_lvs.txt").write_text(summary + "\n")
    return LvsResult(ok, summary, run_dir / "supply_lvs.txt")


def run_lvs(gds, netlist_cdl, topcell, run_dir, run_mode=None) -> LvsResult:
    """run_mode "deep" for routed blocks: in the deck's default flat mode the
    cells' pin labels rise to the top and its port check fails a match."""
    if _cdl_ports_devices(netlist_cdl, topcell)[1] == 0:
        return supply_only_lvs(gds, netlist_cdl, topcell, run_dir)
    run_dir = fresh_dir(run_dir)
    deck = kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(deck), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist_cdl).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir}"] + ([f"--run_mode={run_mode}"] if run_mode else [])
    log = run_dir / "run_lvs.out"
    with open(log, "w") as f, slots.slot():
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit_env()).returncode
    lvsdbs = list(run_dir.glob("*.lvsdb"))
    if rc != 0 or len(lvsdbs) != 1:
        raise ToolError(f"LVS of {gds} vs {netlist_cdl}: exit code {rc}, {len(lvsdbs)} .lvsdb in {run_dir}; see {log}")
    text = log.read_text(errors="replace")
    deck_pass, deck_fail = PASS in text, FAIL in text
    if deck_pass == deck_fail:
        raise ToolError(f"LVS of {gds}: no single verdict in {log}")

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdbs[0]))
    pairs = []
    for p in lvs.xref().each_circuit_pair():
        a, b = p.first(), p.second()
        pairs.append((a.name if a else "-", b.name if b else "-", p.status()))
    if not pairs:
        raise ToolError(f"LVS of {gds}: no circuit pairs in {lvsdbs[0]}")
    all_match = all(s == db.NetlistCrossReference.Match for _, _, s in pairs)
    lines = [f"{a} <-> {b}: {s}" for a, b, s in pairs]
    if all_match and deck_fail:
        lines.append(f"deck reports '{FAIL}' (top-level ports?)")
    return LvsResult(all_match and deck_pass, "\n".join(lines), lvsdbs[0])
