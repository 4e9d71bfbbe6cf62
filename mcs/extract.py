"""Parasitic extraction with Magic: an ngspice netlist of sg13_lv_* subcircuit
calls (w/l in u, as/ad in p = um2, ps/pd in u) and every coupling capacitance."""
import subprocess
from pathlib import Path

from .drc import fresh_dir, kit_env, kit_root
from .errors import ToolError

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


def extract(gds, topcell, out_dir) -> Path:
    out_dir = fresh_dir(out_dir)
    out = out_dir / f"{topcell}_pex.spice"
    script = out_dir / "extract.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), top=topcell, out=out.name))
    log = out_dir / "magic.log"
    rcfile = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    with open(log, "w") as f:
        rc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=out_dir, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            env=kit_env(), timeout=600).returncode
    if rc != 0 or not out.exists():
        raise ToolError(f"Magic extraction of {gds} ({topcell}) failed (exit {rc}, {out} missing?); see {log}")
    subckt_ports(out, topcell)  # raises if the top cell did not come out
    return out


def subckt_ports(path, name) -> list:
    """Port order of .subckt `name` (Magic's order, not the CDL's)."""
    lines, cur = [], None
    for raw in Path(path).read_text().splitlines():
        if cur is not None and raw.startswith("+"):
            cur.extend(raw[1:].split())
            continue
        cur = None
        words = raw.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            cur = words[2:]
            lines.append(cur)
    if len(lines) != 1:
        raise ToolError(f"{path}: {len(lines)} .subckt lines for {name}, expected one")
    return [w for w in lines[0] if "=" not in w]
