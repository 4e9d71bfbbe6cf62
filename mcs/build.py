"""Build one cell: netlist (SPICE and CDL through Hdl21) and layout from its
stick file, into build/<cell>/.  Every file is written to a temporary name
and renamed, so a failed build leaves the previous good files in place.

    python -m mcs.build CELL [--params k=v ...] [--out DIR]
"""
import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from . import layout, netlist, stick
from .errors import InputError

ROOT = netlist.ROOT


def out_dir(cell):
    return ROOT / "build" / cell


def write_atomic(path, text):
    """Write through a temporary file of its own (parallel writers of one
    path never share one) renamed into place: a reader sees the old file or
    the new one, never half of either."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def build(cell, params=None, out=None, stick_path=None, writer="auto"):
    """Check the stick against the netlist at the recorded sizes (overridden by
    params), then write .spice, .cdl, .gds and .json (geometry) into out."""
    out = Path(out or out_dir(cell))
    st = stick.parse(stick_path or netlist.cell_dir(cell) / f"{cell}.stick")
    # the loop record's sizes where the cell has been sized, then any overrides
    sizes = {k[5:]: v for k, v in st.record.items() if k.startswith("size.")}
    net = netlist.load(cell, {**sizes, **(params or {})})
    if st.cell != cell:
        raise InputError(st.path, 0, f"stick is for {st.cell!r}, not {cell!r}")
    stick.check(st, net)
    text = netlist.spice(net, writer)
    cdl = netlist.cdl(net, text)
    # all checks and drawing happen before anything in out is replaced
    geo = layout.build(st, net, out / f"{cell}.gds")
    write_atomic(out / f"{cell}.spice", text)
    write_atomic(out / f"{cell}.cdl", cdl)
    geo["params"] = net.params
    write_atomic(out / f"{cell}.json", json.dumps(geo, indent=1, sort_keys=True))
    return geo


def main(argv=None):
    ap = argparse.ArgumentParser(description="build a cell's netlist and layout")
    ap.add_argument("cell")
    ap.add_argument("--params", nargs="*", default=[], help="size overrides, name=um")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        params = dict(p.split("=", 1) for p in a.params)
        geo = build(a.cell, params, a.out)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.cell}: {geo['width']:.2f} x {geo['height']:.2f} um = {geo['area']:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
