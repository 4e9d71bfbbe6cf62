"""LVS through the kit's KLayout deck.

run_lvs.py exits 0 even on mismatch, so the verdict is read back. Strict: every
circuit pair in the .lvsdb must be Match (MatchWithWarning means the compare
had to guess, e.g. between symmetric nets, and is refused), and the deck's own
log must report the match: its top-level port check (a missing pin label)
fails the run while the .lvsdb still says Match."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .drc import fresh_dir, kit_env, kit_python, kit_root
from . import slots
from .errors import InputError, ToolError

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


def subckt_text(cdl, cell):
    """The .SUBCKT ... .ENDS block of `cell` in a CDL file."""
    out, inside = [], False
    for line in Path(cdl).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT" and len(tok) > 1 and tok[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if tok and tok[0].upper() == ".ENDS":
                return "\n".join(out) + "\n"
    raise ToolError(f"{cdl}: no .SUBCKT {cell}")


def positional_lvs(gds, cdl, cell, ports, run_dir) -> LvsResult:
    """LVS of the cell placed in a wrapper whose schematic instantiates it by
    position in the order `ports` (a view not written from the CDL: the
    Verilog model's): two ports exchanged in the CDL's .SUBCKT line connect
    the wrapper's nets to the wrong pins, which the kit's deck, matching a
    cell's pins by name, cannot see on the cell alone."""
    run_dir = fresh_dir(run_dir)
    top = f"{cell}_BYPOS"
    ly = db.Layout()
    ly.read(str(gds))
    ly.create_cell(top).insert(db.CellInstArray(ly.cell(cell).cell_index(), db.Trans()))
    ly.write(str(run_dir / f"{top}.gds"))
    (run_dir / f"{top}.cdl").write_text(subckt_text(cdl, cell) + f".SUBCKT {top} {' '.join(ports)}\n"
                                        f"X0 {' '.join(ports)} {cell}\n.ENDS\n")
    return run_lvs(run_dir / f"{top}.gds", run_dir / f"{top}.cdl", top, run_dir / "lvs")


SUPPLIES = ("VDD", "VSS")   # the models' power pins, in their order (USE_POWER_PINS)


def model_ports(cell):
    """The cell's ports in its Verilog model's order (cells/<cell>/model.v,
    written by hand, not from the CDL), its power pins last; a cell without a
    model (tap, fill) has only the power pins."""
    from .netlist import cell_dir
    model = cell_dir(cell) / "model.v"
    if not model.exists():
        return list(SUPPLIES)
    m = re.search(rf"\bmodule {cell} \((.*?)\);", model.read_text(), re.S)
    if not m:
        raise InputError(model, 0, f"no `module {cell} (...);` header")
    body = "\n".join(ln for ln in m.group(1).splitlines() if not ln.strip().startswith("`"))
    ports = re.findall(r"\w+", body)
    return ports + [s for s in SUPPLIES if s not in ports]


def cell_lvs(gds, cdl, cell, run_dir) -> LvsResult:
    """A library cell's LVS: the kit's deck on the cell (pins by name), and
    its .SUBCKT port order against the model's, by positional_lvs where the
    cell has devices (the deck refuses an empty circuit) and directly on the
    tap and fill cells."""
    run_dir = Path(run_dir)
    named = run_lvs(gds, cdl, cell, run_dir / "cell")
    ports = model_ports(cell)
    if _cdl_ports_devices(cdl, cell)[1] == 0:
        got = _cdl_ports_devices(cdl, cell)[0]
        ok = got == ports
        return LvsResult(named.match and ok, named.summary + f"\nport order {got} vs model {ports}: "
                         f"{'Match' if ok else 'Mismatch'}", named.lvsdb_path)
    pos = positional_lvs(gds, cdl, cell, ports, run_dir / "bypos")
    return LvsResult(named.match and pos.match, named.summary + "\nby position in the model's order " +
                     f"{' '.join(ports)}:\n" + pos.summary, named.lvsdb_path)
