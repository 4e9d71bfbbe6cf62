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
from .errors import ToolError

PASS = "Congratulations! Netlists match."
FAIL = "Netlists don't match"


@dataclass
class LvsResult:
    match: bool
    summary: str
    lvsdb_path: Path


def run_lvs(gds, netlist_cdl, topcell, run_dir) -> LvsResult:
    run_dir = fresh_dir(run_dir)
    deck = kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(deck), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist_cdl).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    log = run_dir / "run_lvs.out"
    with open(log, "w") as f:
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
