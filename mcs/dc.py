"""DC test of the cells without logic (tap, fills).

No current between the rails, and the well and the substrate tied to them.

    python -m mcs.dc [CELL ...]      (default: every tap and fill cell of the spec)

1. Current.  The cell is extracted with Magic and its operating point run in
   ngspice at the fast low-clock condition of the spec (mos_ff 1.32 V 125 C:
   fast transistors, high supply, hot), VDD driven, VSS at 0; the current
   drawn from VDD must not exceed I_MAX = 100 pA.

   What the extraction holds: Magic's ngspice style (the kit's
   ihp-sg13g2-extract.tech) emits for these cells one capacitor between VDD
   and VSS and nothing else.  It does not model the NWell-substrate junction
   (the tech file leaves well junctions "TBD ... a proper solution would be
   to model as a diode"; the tie devices ntap1/ptap1 exist only in its LVS
   style), and the kit has no NWell diode model; the kit's own
   sg13g2_fill_* are empty subcircuits with cell_leakage_power 0 in every
   Liberty.  So a good cell measures 0 A, and this test can say nothing
   about the silicon's junction leakage.

   Why 100 pA: it is about the kit's smallest logic cell at its fast
   Liberty corner (sg13g2_inv_1: 118.481 pW / 1.32 V = 90 pA at fast
   1.32 V -40 C), and over 20x below any transistor at this condition: one
   minimum (0.15/0.13 um) sg13_lv_nmos or pmos, off, across 1.32 V draws
   2.2 or 2.8 nA, the kit's inv_1 netlist 5.2 nA (A low) and 16.8 nA (A
   high) (measured with the kit's models).

   What it catches: any DC path Magic extracts between the rails: a stray
   transistor (even off and of minimum width), any resistance below
   13 GOhm.  What it cannot: the junction leakage (not
   extracted); a well or substrate tie left uncontacted, where the current
   stays 0 (ngspice's transient fallback read 0.8 pA for mcs_tap without
   n+ contacts); so a singular operating point (a floating node) fails
   too, and 2 below names what is missing.  A short that makes VDD and VSS
   one net leaves no current to measure: the extracted cell must have VDD
   and VSS as two ports, or it fails.

2. Connectivity, from the layout with KLayout's LayoutToNetlist: n+
   diffusion (Activ outside pSD) conducts into the NWell it lies in, p+
   (Activ in pSD) outside the NWell is the substrate tie; Cont joins
   diffusion to Metal1, the labels on Metal1.text name the nets.  Every
   NWell must be on the VDD net (so through an n+ tie, its contacts and
   Metal1), every p+ substrate tie on the VSS net, and VDD and VSS must be
   two nets.

An ngspice failure, a missing GDS or kit file is an error (ToolError naming
the file), never a pass.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import spec
from .errors import ToolError
from .extract import extract, subckt_ports
from .simulate import condition, pdk_paths, run_op

ROOT = Path(__file__).resolve().parents[1]
I_MAX = 100e-12     # A; see the docstring
ACTIV, CONT, METAL1, METAL1_TEXT, PSD, NWELL = (1, 0), (6, 0), (8, 0), (8, 25), (14, 0), (31, 0)


def _fast_condition():
    rows = [r for r in spec.LOW_CLOCK["conditions"] if r[0] == "mos_ff"]
    if len(rows) != 1:
        raise spec.SpecError(f"{spec.PATH}: [low_clock] conditions hold {len(rows)} mos_ff rows, expected one")
    return condition(rows[0])


CONDITION = _fast_condition()


def cells():
    """The spec's cells without logic."""
    return [c for c, info in spec.CELLS.items() if info["kind"] in ("tap", "fill")]


@dataclass
class DcResult:
    cell: str
    current: float | None   # A drawn from VDD; None when the netlist could not be simulated as two nets
    problems: list           # what failed, in words; empty on a pass

    @property
    def ok(self):
        return not self.problems


def current_ok(amps):
    """Within the bound (a NaN is not)."""
    return abs(amps) <= I_MAX


def leakage(netlist, cell, workdir, cond=CONDITION):
    """(current drawn from VDD, problems) of the extracted subcircuit `cell`
    at `cond`; SimulationError (naming the deck) if ngspice fails."""
    ports = subckt_ports(netlist, cell)
    if sorted(p.upper() for p in ports) != ["VDD", "VSS"]:
        return None, [f"extracted ports {ports}: VDD and VSS are not two nets (shorted into one, or unlabelled)"]
    nodes = " ".join("vdd" if p.upper() == "VDD" else "0" for p in ports)
    deck = Path(workdir) / "dc.cir"
    deck.write_text(f"""* {cell} DC current, {cond.name}
.include {Path(netlist).resolve()}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
Vvdd vdd 0 {cond.vdd}
Xdut {nodes} {cell}
.control
op
wrdata out.txt i(vvdd)
.endc
.end
""")
    amps = 0.0 - float(run_op(deck)[0])   # a source's current flows into its + node (0.0 -: no "-0")
    problems = [] if current_ok(amps) else [f"I(VDD) {amps:.3g} A exceeds the {I_MAX:.3g} A bound"]
    # ngspice falls back to a transient when the matrix is singular: its
    # value then is no operating point, and the node named floats
    log = (deck.parent / "ngspice.log").read_text()
    floating = sorted(set(re.findall(r"singular matrix:\s+check node (\S+)", log)))
    return amps, problems + [f"no operating point: node {n} floats" for n in floating]


def connectivity(gds, cell):
    """What is missing from the ties and rails of `cell` in `gds`, in words."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"{gds}: unreadable layout: {e}") from None
    top = ly.cell(cell)
    if top is None:
        raise ToolError(f"{gds}: no cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    activ, cont, m1, psd, nwell = (l2n.make_layer(ly.layer(*ld), n) for ld, n in
                                   ((ACTIV, "Activ"), (CONT, "Cont"), (METAL1, "Metal1"), (PSD, "pSD"), (NWELL, "NWell")))
    pplus, nplus = activ & psd, activ - psd
    l2n.register(pplus, "pplus")
    l2n.register(nplus, "nplus")
    # n+ in the NWell is its tie; p+ in it would be a junction, not a contact
    for a, b in ((pplus, cont), (nplus, cont), (nplus, nwell), (cont, m1)):
        l2n.connect(a, b)
    for layer in (pplus, nplus, m1, nwell):
        l2n.connect(layer)
    l2n.extract_netlist()

    um = lambda shape: str(shape.bbox().to_dtype(ly.dbu))
    problems, rails = [], {}
    for text in db.Texts(top.begin_shapes_rec(ly.layer(*METAL1_TEXT))).each():
        if text.string in ("VDD", "VSS"):
            net = l2n.probe_net(m1, text.position())
            if net is None:
                problems.append(f"{text.string} label at {text.position().to_dtype(ly.dbu)} is not on Metal1")
            else:
                rails.setdefault(text.string, net)
    for name in ("VDD", "VSS"):
        if name not in rails:
            problems.append(f"no {name} label on Metal1")
    if len(rails) == 2 and rails["VDD"].cluster_id == rails["VSS"].cluster_id:
        return problems + ["VDD and VSS are one net (shorted)"]

    flat = lambda ld: db.Region(top.begin_shapes_rec(ly.layer(*ld)))
    wells = flat(NWELL)
    subs_ties = (flat(ACTIV) & flat(PSD)) - wells
    for what, shapes, rail, layer in (("NWell", wells, "VDD", nwell), ("p+ substrate tie", subs_ties, "VSS", pplus)):
        if shapes.is_empty():
            problems.append(f"no {what}")
        elif rail in rails:
            loose = shapes - l2n.shapes_of_net(rails[rail], layer, True)
            problems += [f"{what} at {um(p)} um not connected to {rail}" for p in loose.each()]
    return problems


def check(cell, gds=None, workdir=None):
    """DcResult of `cell` (default layout build/<cell>/<cell>.gds, work in
    build/<cell>/dc); ToolError on bad input or a failed tool."""
    if cell not in cells():
        raise ToolError(f"{cell}: not a tap or fill cell of {spec.PATH} (those are {', '.join(cells())})")
    gds = Path(gds or ROOT / "build" / cell / f"{cell}.gds")
    if not gds.is_file():
        raise ToolError(f"{gds}: layout not found (python -m mcs.build {cell})")
    pdk_paths()                       # names a missing kit file before any tool runs
    workdir = Path(workdir or ROOT / "build" / cell / "dc")
    workdir.mkdir(parents=True, exist_ok=True)
    amps, problems = leakage(extract(gds, cell, workdir / "pex"), cell, workdir)
    return DcResult(cell, amps, problems + connectivity(gds, cell))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", metavar="CELL", help="default: every tap and fill cell of the spec")
    a = ap.parse_args(argv)
    print(f"{'cell':12s} {'I(VDD) at ' + CONDITION.name:>30s}  bound {I_MAX * 1e12:g} pA")
    failed = False
    for cell in a.cells or cells():
        try:
            r = check(cell)
        except ToolError as e:
            print(f"{cell:12s} {'ERROR':>30s}  {e}")
            failed = True
            continue
        amps = "-" if r.current is None else f"{r.current * 1e12:.4g} pA"
        print(f"{cell:12s} {amps:>30s}  {'PASS' if r.ok else 'FAIL'}")
        for p in r.problems:
            print(f"{'':14s}- {p}")
        failed |= not r.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
