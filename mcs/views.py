"""Library views into lib/: CDL, Verilog, LEF, Liberty per corner and a
datasheet per cell, all from build/ outputs and cells/ sources.  Characterisation
results are kept in lib/char/<cell>_<corner>.json with the fingerprint of the
extracted netlist and characteriser; a stale or missing one is re-run.

    python -m mcs.views [--recharacterise] [--no-datasheets] [--jobs N]

A new cell is added by a row in spec.toml's [cells] (kind and footprint);
kinds are "dff" (positive-edge D flop), "bench" (measured on its own
sequence bench), "tap" and "fill".
"""
import argparse
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import arcs, characterise, holdtime, lef, liberty, simulate, spec, specify
from .build import write_atomic
from .extract import cell_pex, layout_digest
from .netlist import cell_dir, load

ROOT = simulate.ROOT
LIB = ROOT / "lib"
NAME = liberty.LIBNAME
CELLS = spec.CELLS    # every cell, its kind, footprint and function (spec.toml)
CORNERS_SUFFIX = {k: v[1] for k, v in characterise.CORNERS.items()}
FMIN_CONDITIONS = holdtime.CONDITIONS


def build_file(cell, ext):
    p = ROOT / "build" / cell / f"{cell}.{ext}"
    if not p.exists():
        raise FileNotFoundError(f"{p}: run `python -m mcs.build {cell}`")
    return p


def pex(cell):
    return cell_pex(cell, ROOT)


def area(cell):
    return json.loads(build_file(cell, "json").read_text())["area"]


def char_all(cells, force=False, jobs=None, simulate_missing=True):
    """{cell: {corner: data}}: cached where the fingerprint matches, the rest
    characterised in one pool (all cells and corners in parallel).  With
    simulate_missing False, only what the batch caches already complete is
    used and a missing corner is left out (never filled in)."""
    out, todo = {}, []
    for cell in cells:
        flop = characterise.our_flop(cell)
        for corner in characterise.CORNERS:
            path = LIB / "char" / f"{cell}_{corner}.json"
            if path.exists() and not force:
                data = json.loads(path.read_text())
                if data["fingerprint"] == characterise.fingerprint(flop) and "failed" not in data:
                    out.setdefault(cell, {})[corner] = data
                    continue
            todo.append((flop, corner))
    if todo and not simulate_missing:
        for (cell, corner), data in characterise.assemble_cached(todo, ROOT / "build" / "char").items():
            path = LIB / "char" / f"{cell}_{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            out.setdefault(cell, {})[corner] = data
        todo = []
    if todo:
        t0 = time.time()
        res = characterise.characterise_many(todo, ROOT / "build" / "char", jobs)
        wall = time.time() - t0
        print(f"characterised {[(f.cell, c) for f, c in todo]} in {wall:.0f} s", file=sys.stderr)
        for (cell, corner), data in res.items():
            path = LIB / "char" / f"{cell}_{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            out.setdefault(cell, {})[corner] = data
    return {c: {k: out[c][k] for k in characterise.CORNERS if k in out.get(c, {})} for c in cells}


def bench_cell(cell):
    """The mcs.arcs view of a bench-measured cell (stages: no setup/hold search)."""
    return arcs.Cell(cell, CELLS[cell]["form"] != "stage")


def arcs_all(cells, force=False, jobs=None, simulate_missing=True):
    """{cell: {corner: data}} of the bench-measured cells (mcs.arcs), as char_all."""
    out, todo = {}, []
    for cell in cells:
        fp = bench_cell(cell).fingerprint()
        for corner in characterise.CORNERS:
            path = LIB / "char" / f"{cell}_{corner}.json"
            data = json.loads(path.read_text()) if path.exists() and not force else {}
            if data.get("fingerprint") == fp and "failed" not in data:   # a failure is always run again
                out.setdefault(cell, {})[corner] = data
            elif cell not in todo:
                todo.append(cell)
    if todo and simulate_missing:
        t0 = time.time()
        res = arcs.characterise(todo, list(characterise.CORNERS), jobs,
                                [c for c in todo if CELLS[c]["form"] == "stage"])
        print(f"characterised {todo} on their benches in {time.time() - t0:.0f} s", file=sys.stderr)
        for (cell, corner), data in res.items():
            write(LIB / "char" / f"{cell}_{corner}.json", json.dumps(data, indent=1) + "\n")
            out.setdefault(cell, {})[corner] = data
    return {c: {k: out[c][k] for k in characterise.CORNERS if k in out.get(c, {})} for c in cells}


def verilog_model(cell, lib_text):
    """The cell's model.v, its specify numbers from `lib_text` (mcs.specify)."""
    model = cell_dir(cell) / "model.v"
    if model.exists():
        return specify.fill(model.read_text(), cell, lib_text, model)
    if CELLS[cell]["kind"] not in ("tap", "fill"):
        raise Incomplete(f"{model}: a logic cell needs its Verilog model")
    return (f"// {cell}: {CELLS[cell]['function']}, no logic\n`celldefine\nmodule {cell} (\n`ifdef USE_POWER_PINS\n"
            f"    VDD, VSS\n`endif\n);\n`ifdef USE_POWER_PINS\n    inout VDD, VSS;\n`endif\nendmodule\n`endcelldefine\n")


def lef_text():
    macros = []
    for cell, info in CELLS.items():
        klass = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(info["kind"], "CORE")
        net = load(cell)
        macros.append(lef.macro(cell, build_file(cell, "gds"), net.port_dirs, klass,
                                pex(cell) if pex(cell).exists() else None))
    return lef.library(macros)


class Incomplete(Exception):
    """A logic cell has no characterisation at a corner, or its bench fails
    there: its Liberty is not written (no cell is left out of a view)."""


def liberty_text(corner, chars, fmins):
    cells = []
    for cell, info in sorted(CELLS.items()):
        if info["kind"] in ("dff", "bench") and corner not in chars.get(cell, {}):
            raise Incomplete(f"{cell}: not characterised at {corner} (python -m mcs.views)")
        if "failed" in chars.get(cell, {}).get(corner, {}):
            raise Incomplete(f"{cell}: its bench fails at {corner}: {chars[cell][corner]['failed']}")
        if info["kind"] == "dff":
            cells.append(liberty.flop_cell(cell, area(cell), chars[cell][corner], info["footprint"],
                                           fmins.get(cell)))
        elif info["kind"] == "bench":
            cells.append(liberty.bench_cell(cell, area(cell), chars[cell][corner], info["footprint"],
                                            info["form"], fmins.get(cell)))
        else:
            cells.append(liberty.physical_cell(cell, area(cell), info["footprint"], info["function"]))
    return liberty.library(corner, cells)


def write(path, text):
    write_atomic(path, text)
    return path


def generate(force=False, datasheets=True, jobs=None, simulate_missing=True):
    """Every view; returns the written paths."""
    out = []
    flops = [c for c, i in CELLS.items() if i["kind"] == "dff"]
    chars = char_all(flops, force, jobs, simulate_missing)
    chars.update(arcs_all([c for c, i in CELLS.items() if i["kind"] == "bench"], force, jobs, simulate_missing))
    dyn = [c for c, i in CELLS.items() if i.get("dynamic")]
    per = len(FMIN_CONDITIONS)     # each cell bisects its conditions side by side
    with ThreadPoolExecutor(max(1, (jobs or os.cpu_count()) // per)) as pool:
        fmins = dict(zip(dyn, pool.map(lambda c: holdtime.data(c, force, per), dyn)))
    # every text first: a cell that cannot be described stops the command before any view is replaced
    libs = [liberty_text(corner, chars, fmins) for corner in characterise.CORNERS]
    name, typ = libs[list(characterise.CORNERS).index(specify.POINT["corner"])]
    verilog = (f"// {NAME}: behavioural models; specify numbers in ps from {name}.lib at "
               f"{specify.POINT['slew_ns']} ns input slew and {specify.POINT['load_pf']} pF output load\n\n"
               + "\n".join(verilog_model(c, typ) for c in CELLS))
    out.append(write(LIB / f"{NAME}.cdl", "".join(build_file(c, "cdl").read_text() + "\n" for c in CELLS)))
    out.append(write(LIB / f"{NAME}.v", verilog))
    out.append(write(LIB / f"{NAME}.lef", lef_text()))
    for name, text in libs:
        out.append(write(LIB / f"{name}.lib", text))
    if datasheets:
        from . import datasheet
        out += datasheet.write_all(CELLS, chars, fmins, LIB / "datasheets")
    return out


KIT_ARCS = [(("Q", "CLK", "rising_edge", k), k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")] + \
    [(("D", "CLK", f"{t}_rising", f"{e}_constraint"), f"{t}_{e}") for t in ("setup", "hold") for e in ("rise", "fall")] + \
    [(("CLK", "CLK", "min_pulse_width", "rise_constraint"), "mpw_high"),
     (("CLK", "CLK", "min_pulse_width", "fall_constraint"), "mpw_low")]


def kit_report(kit="sg13g2_dfrbpq_1", corner="typ", force=False, jobs=None):
    """Our characteriser on a kit flop (its SPICE netlist, RESET_B high) against
    the kit's Liberty, per arc and table point: reports/kit_flop_characterisation.md."""
    path = LIB / "char" / f"{kit}_{corner}.json"
    flop = characterise.kit_flop(kit)
    t0 = time.time()
    if path.exists() and not force and json.loads(path.read_text())["fingerprint"] == characterise.fingerprint(flop):
        data, wall = json.loads(path.read_text()), None
    else:
        data = characterise.characterise(flop, corner, ROOT / "build" / "char" / kit, jobs)
        wall = time.time() - t0
        path.write_text(json.dumps(data, indent=1) + "\n")
    kitlib = simulate.pdk_paths()["kit"] / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNERS_SUFFIX[corner]}.lib"
    ref = liberty.read_tables(kitlib, kit)
    lines = [f"# Characteriser check on the kit's {kit} ({corner})\n\n",
             f"Command: `python -m mcs.views --kit-report` (characterisation data: lib/char/{path.name}; "
             f"reference: {kitlib.name}). Our characteriser (mcs.characterise) on the kit's SPICE netlist "
             f"with RESET_B tied high, compared with the kit's own Liberty tables point by point. "
             f"Difference = ours / kit - 1 (constraints: ours - kit in ps, since they cross zero).\n\n"]
    if wall:
        lines.append(f"Characterisation wall time for this run: {wall:.0f} s.\n\n")
    lines.append("| arc | points | max abs diff | mean diff | within 10 % | within 10 % or 10 ps |\n"
                 "|---|---|---|---|---|---|\n")
    detail = []
    for key, ours_key in KIT_ARCS:
        a, b = characterise.table(data, ours_key), ref[key].reshape(characterise.table(data, ours_key).shape)
        name = f"{key[1]}->{key[0]} {key[3]}" if key[2] == "rising_edge" else f"{key[2]} {key[3]}"
        if key[2] == "rising_edge":
            d = a / b - 1
            lines.append(f"| {name} | {d.size} | {abs(d).max() * 100:.1f} % | {d.mean() * 100:+.1f} % | "
                         f"{(abs(d) <= 0.10).sum()}/{d.size} | |\n")
        else:
            d = (a - b) * 1e3
            rel = np.abs(a - b) / np.maximum(np.abs(b), 1e-12)
            lines.append(f"| {name} | {d.size} | {abs(d).max():.1f} ps | {d.mean():+.1f} ps | "
                         f"{(rel <= 0.10).sum()}/{d.size} | {((rel <= 0.10) | (abs(d) <= 10)).sum()}/{d.size} |\n")
        detail.append(f"\n### {name}\n\nours / kit, ns, rows = first index, columns = second index\n\n```\n" +
                      "\n".join("  ".join(f"{x:8.4f}/{y:8.4f}" for x, y in zip(ra, rb))
                                for ra, rb in zip(np.atleast_2d(a), np.atleast_2d(b))) + "\n```\n")
    ramps = ", ".join(f"{x:.3f}" for x in np.array(flop.clk_cslews) * characterise.FULL)
    kit_mpw = ", ".join(f"{x:.3f}" for x in ref[("CLK", "CLK", "min_pulse_width", "rise_constraint")].ravel())
    lines.append(f"\nMinimum pulse width: the kit's values ({kit_mpw} ns at CLK slews "
                 f"{', '.join(f'{x:g}' for x in flop.clk_cslews)} ns) follow the clock ramp's full 0-100 % "
                 f"duration ({ramps} ns) above the fastest slew: a pulse that reaches both rails. Ours is the "
                 "narrowest pulse (50 % to 50 %, possibly a triangle) after which Q still follows, so it is lower "
                 "there; at the fastest slew, where the ramp does not limit, the two agree.\n")
    ours, theirs = data["leakage"], liberty.cell_leakage(kitlib, kit)
    lines.append(f"\nLeakage (pW, mean over states): ours {sum(ours.values()) / len(ours):.1f} "
                 f"(per state: {', '.join(f'{k} {v:.1f}' for k, v in ours.items())}), the kit's "
                 f"cell_leakage_power {theirs:.1f}: ours / kit = {sum(ours.values()) / len(ours) / theirs:.2f}. "
                 "Ours is the mean power from VDD and the inputs held high 10 us after the state is driven in "
                 "(mcs.characterise.held_leakage).\n")
    out = ROOT / "reports" / "kit_flop_characterisation.md"
    write(out, "".join(lines + detail))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--recharacterise", action="store_true")
    ap.add_argument("--no-datasheets", action="store_true")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--cached-only", action="store_true",
                    help="simulate nothing: leave out flop corners whose batches are not all cached")
    ap.add_argument("--kit-report", action="store_true", help="only the kit-flop check of the characteriser")
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.kit_report:
        print(kit_report(force=a.recharacterise, jobs=a.jobs).relative_to(ROOT))
        return 0
    try:
        paths = generate(a.recharacterise, not a.no_datasheets, a.jobs, not a.cached_only)
    except Incomplete as e:
        print(f"error: {e}; no Liberty file was written", file=sys.stderr)
        return 1
    for p in paths:
        print(p.relative_to(ROOT))
    print(f"views written in {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
