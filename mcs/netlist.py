"""Cell netlists: one topology per cell (cells/<cell>/netlist.py), written
through Hdl21 (with the ihp-hdl21 LV primitives) or, where Hdl21 cannot be
imported, through a plain SPICE writer that gives the same devices."""
import importlib.util
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
L_MIN = 0.13  # um, a gate whose device names no length parameter
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Device:
    name: str
    type: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float  # um
    l: float  # um


@dataclass
class CellNetlist:
    name: str
    ports: list
    port_dirs: dict
    devices: list
    params: dict
    source: Path
    bench: dict = None   # the cell's BENCH (docs/bench.md); None: the flop's bench
    sizing_load_ff: float = None   # the load the sizing loop drives (None: its default)
    clk_max_slew: dict = None   # {corner: ns}: the slowest CLK ramp the cell is characterised for (spec)
    lengths: frozenset = frozenset()   # the params that are gate lengths (the rest are widths)
    hold_period: float = None   # s: a holding cell (spec) must hold its state this long without a clock edge

    def device(self, name):
        return next(d for d in self.devices if d.name == name)


def cell_dir(cell):
    return CELLS / cell


def load(cell, params=None):
    """The cell's devices at its default sizes, overridden by params (um)."""
    path = cell_dir(cell) / "netlist.py"
    if not path.exists():
        raise InputError(path, 0, "no netlist for cell")
    found = importlib.util.spec_from_file_location(f"cells.{cell}.netlist", path)
    mod = importlib.util.module_from_spec(found)
    found.loader.exec_module(mod)
    p = dict(getattr(mod, "PARAMS", {}))
    for k, v in (params or {}).items():
        if k not in p:
            raise InputError(path, 0, f"unknown size parameter {k!r}")
        p[k] = float(v)
    devs, lengths = [], set()
    for entry in getattr(mod, "DEVICES", []):
        name, typ, d, g, s, wp = entry[:6]
        lp = entry[6] if len(entry) > 6 else None
        w = p[wp]
        l = p[lp] if lp else L_MIN
        lengths |= {lp} if lp else set()
        devs.append(Device(name, typ, d, g, s, "VDD" if typ == "p" else "VSS",
                           round(w, 3), round(l, 3)))
    return CellNetlist(cell, list(mod.PORTS), dict(mod.PORT_DIRS), devs, p, path,
                       getattr(mod, "BENCH", None), getattr(mod, "SIZING_LOAD_FF", None),
                       spec.clk_max_slew(cell), frozenset(lengths),
                       spec.LOW_CLOCK["hold_period_s"] if spec.CELLS.get(cell, {}).get("hold") else None)


def hdl21_available():
    try:
        import hdl21  # noqa: F401
        import ihp_hdl21  # noqa: F401
        return True
    except ImportError:
        return False


def hdl21_module(net):
    """An Hdl21 module of the cell: one Mos instance per device."""
    import hdl21 as h
    from hdl21.prefix import µ

    m = h.Module(name=net.name)
    for p in net.ports:
        sig = {"I": h.Input, "O": h.Output}.get(net.port_dirs[p], h.Inout)()
        m.add(sig, name=p)
    internal = sorted({n for dv in net.devices for n in (dv.d, dv.g, dv.s, dv.b)} - set(net.ports))
    for n in internal:
        m.add(h.Signal(), name=n)
    for dv in net.devices:
        tp = h.MosType.PMOS if dv.type == "p" else h.MosType.NMOS
        mos = h.Mos(tp=tp, family=h.MosFamily.CORE, w=dv.w * µ, l=dv.l * µ)
        inst = mos(d=m.get(dv.d), g=m.get(dv.g), s=m.get(dv.s), b=m.get(dv.b))
        m.add(inst, name=dv.name)
    return m


def spice_hdl21(net):
    import hdl21 as h
    import ihp_hdl21

    m = hdl21_module(net)
    ihp_hdl21.compile(m)
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    return buf.getvalue()


def spice_plain(net):
    """Fallback writer: the same subcircuit Hdl21 writes, without Hdl21."""
    out = [f"* {net.name}: plain SPICE writer (Hdl21 not importable)",
           f".SUBCKT {net.name} " + " ".join(net.ports)]
    for dv in net.devices:
        out.append(f"x{dv.name} {dv.d} {dv.g} {dv.s} {dv.b} {MODEL[dv.type]} "
                   f"w={dv.w:g}u l={dv.l:g}u ng=1 m=1")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


_WARNED = []


def spice(net, writer="auto"):
    if writer == "hdl21" or (writer == "auto" and hdl21_available()):
        return spice_hdl21(net)
    if writer == "auto" and not _WARNED:   # said once per process: not the writer the README names
        _WARNED.append(True)
        print(f"warning: hdl21/ihp-hdl21 not importable by {sys.executable}: netlists come from the plain "
              "SPICE writer (run with .venv/bin/python to use Hdl21)", file=sys.stderr)
    return spice_plain(net)


_NUM = re.compile(r"^([0-9.eE+-]+)([a-zA-Zµ]*)$")
_SCALE = {"": 1.0, "u": 1e-6, "µ": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def _um(val):
    m = _NUM.match(val.strip("'\""))
    return round(float(m.group(1)) * _SCALE[m.group(2).lower()] * 1e6, 4)


def parse_spice(text):
    """(ports, {name: (type, d, g, s, b, w_um, l_um)}) of the first subcircuit,
    for comparing writers and checking netlists read back."""
    lines, cur = [], ""
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            cur += " " + s[1:]
        else:
            if cur:
                lines.append(cur)
            cur = s
    if cur:
        lines.append(cur)
    ports, devs = None, {}
    for ln in lines:
        tok = ln.split()
        if tok[0].upper() == ".SUBCKT":
            ports = tok[2:]
        elif tok[0][0] in "xXmM" and ports is not None:
            kv = dict(t.split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            model = pos[4]
            typ = {v: k for k, v in MODEL.items()}[model]
            devs[tok[0][1:]] = (typ, *pos[:4], _um(kv["w"]), _um(kv["l"]))
        elif tok[0].upper() == ".ENDS":
            break
    return ports, devs


def cdl(net, spice_text):
    """The LVS schematic: Hdl21's subcircuit with devices as M cards, as the
    kit's CDL writes them (the KLayout deck reads M sg13_lv_nmos cards)."""
    ports, devs = parse_spice(spice_text)
    out = [f".SUBCKT {net.name} " + " ".join(ports),
           "*.PININFO " + " ".join(f"{p}:{net.port_dirs[p]}" for p in ports)]
    for name, (typ, d, g, s, b, w, l) in devs.items():
        out.append(f"{name if name[:1] in 'mM' else 'M' + name} {d} {g} {s} {b} {MODEL[typ]} m=1 w={w:g}u l={l:g}u ng=1")
    out.append(".ENDS")
    return "\n".join(out) + "\n"
