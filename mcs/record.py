"""The loop record: `record <key> <value>` lines in a cell's stick file, and
regenerate-and-compare.

    python -m mcs.record check CELL [--stick PATH]   # exit 1 unless the record reproduces
    python -m mcs.record build CELL                   # build/<cell>/ at the recorded sizes
    python -m mcs.record show CELL

`check` draws the cell at the recorded sizes, extracts it, and re-simulates
(never from the cache) the recorded supply at the conditions the record names:
the one that set the worst-case energy, the one that set the worst delay, and
tt nominal.  Each must pass the sequence; energy and delay must agree within
TOLERANCE, the area exactly.  The recorded supply must also be the loop's
minimum: one grid step (VSTEP) lower, some worst-case condition must fail
(the 45 are run likeliest-failing first, stopping at the first failure), so
a supply edited upward, with its energy edited to match, still fails.  A tolerance is needed because a record made on
another machine or with a rebuilt ngspice differs in floating-point rounding
and time-step choices (on one machine runs repeat bit for bit); 1 % is far
below any hand edit worth making: one 25 mV supply step moves energy ~5 %.
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import simulate, stick, sweep
from .build import build
from .netlist import cell_dir, load

TOLERANCE = 0.01
HEADER = "# Loop record: written by `python -m mcs.sweep`, checked by `python -m mcs.record check`. Do not edit."


def stick_path(cell):
    return cell_dir(cell) / f"{cell}.stick"


def from_point(p, tools, sets):
    """Record lines (key -> value) of a kept sweep point."""
    rec = {"target_hz": f"{p['freq']:g}", "vdd": f"{p['vdd']:g}"}
    rec.update({f"size.{k}": f"{v:g}" for k, v in sorted(p["params"].items())})
    rec.update({"energy_fj": f"{p['energy_j'] * 1e15:.6g}", "energy_at": p["energy_at"],
                "delay_ps": f"{p['delay_s'] * 1e12:.6g}", "delay_at": p["delay_at"],
                "area_um2": f"{p['area']:.6g}",
                "bench": bench_line(sets),
                **{f"tool.{k}": v for k, v in tools.items()}})
    return rec


def bench_line(sets):
    """The bench a record was made on (simulate.bench_line) from sweep settings."""
    return simulate.bench_line(sets["load_ff"], sets["ramp_ps"])


def write(cell, rec, path=None):
    """Replace the stick file's record lines by rec, atomically; every other
    line is kept byte for byte.  The block goes where the old one began, or
    at the end."""
    path = Path(path or stick_path(cell))
    lines = path.read_text().splitlines(keepends=True)
    is_rec = [ln.split("#", 1)[0].split()[:1] == ["record"] or ln.rstrip("\n") == HEADER for ln in lines]
    if True in is_rec:
        at = is_rec.index(True)
        head, tail = lines[:at], [ln for ln, r in zip(lines[at:], is_rec[at:]) if not r]
    else:
        head, tail = lines + (["\n"] if lines and lines[-1].strip() else []), []
    block = [HEADER + "\n"] + [f"record {k} {v}\n" for k, v in rec.items()]
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write("".join(head + block + tail))
    os.replace(tmp, path)


def read(cell, path=None):
    rec = stick.parse(path or stick_path(cell)).record
    if not rec:
        raise SystemExit(f"{path or stick_path(cell)}: no loop record (run python -m mcs.sweep {cell})")
    return rec


def sizes(rec):
    return {k[5:]: float(v) for k, v in rec.items() if k.startswith("size.")}


def off_grid(cell, rec):
    """Recorded sizes the loop never gives (sweep.loop_values: a size's
    minimum, hand and maximum, its value in the `max` set): a hand edit
    whose energy and delay stay within TOLERANCE is still caught."""
    allowed = sweep.loop_values(cell)
    return [f"size.{k}: recorded {v:g} um, which the loop never tries (its values: "
            f"{', '.join(f'{x:g}' for x in allowed[k])})"
            for k, v in sizes(rec).items() if k in allowed and not any(abs(v - x) < 1e-9 for x in allowed[k])]


def check(cell, path=None, jobs=2, log=print):
    """Regenerate the recorded point; returns the list of discrepancies (empty: reproduced)."""
    rec = read(cell, path)
    off = off_grid(cell, rec)
    if off:     # not a point the loop could have made: nothing to re-simulate
        return off
    vdd, period = float(rec["vdd"]), 1 / float(rec["target_hz"])
    dut = sweep.layout_dut(cell, sizes(rec), use_cache=False, stick_path=path)
    m_e, m_d = sweep.Margin.parse(rec["energy_at"]), sweep.Margin.parse(rec["delay_at"])
    margins = list(dict.fromkeys([m_e, m_d, sweep.NOMINAL]))
    ev = sweep.Evaluator(jobs, sweep.Progress(quiet=True), use_cache=False)
    res, _ = ev.run(dut, vdd, period, margins, stop_first=False)
    bad = [f"{m.at(vdd).name}: {r['error']}" for m, r in res.items() if not r["ok"]]
    below = round(vdd - sweep.VSTEP, 4)
    if below >= sweep.VFLOOR - 1e-9:
        _, fail = ev.run(dut, below, period, sweep.MARGINS)
        if fail is None:
            bad.append(f"vdd: {below:g} V passes all {len(sweep.MARGINS)} conditions, "
                       f"so the recorded {vdd:g} V is not the loop's minimum")
        else:
            log(f"vdd: {below:g} V fails at {fail.at(below).name}: the recorded {vdd:g} V is the minimum")
    ev.pool.shutdown()
    if rec.get("bench") != bench_line(dut.sets):
        bad.append(f"bench: recorded on {rec.get('bench')!r}, the sign-off bench is now {bench_line(dut.sets)!r}")
    if set(sizes(rec)) != set(load(cell).params):
        bad.append(f"recorded sizes {sorted(sizes(rec))} are not the netlist's {sorted(load(cell).params)}")
    bad += off_grid(cell, rec)
    pairs = [("energy_fj", res[m_e].get("e_total"), 1e15), ("delay_ps", res[m_d].get("delay"), 1e12)]
    for key, got, scale in pairs:
        want = float(rec[key])
        if got is None or abs(got * scale - want) > TOLERANCE * abs(want):
            bad.append(f"{key}: recorded {want:g}, regenerated {'none' if got is None else f'{got * scale:.6g}'}"
                       f" (tolerance {TOLERANCE:.0%})")
        else:
            log(f"{key}: recorded {want:g}, regenerated {got * scale:.6g}: ok")
    if abs(dut.area - float(rec["area_um2"])) > 1e-6:
        bad.append(f"area_um2: recorded {rec['area_um2']}, regenerated {dut.area:g}")
    now = sweep.tool_versions()
    for k, v in now.items():
        if rec.get(f"tool.{k}") != v:
            log(f"note: {k} is {v}, record made with {rec.get(f'tool.{k}')}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description="loop record: check, build, show")
    ap.add_argument("action", choices=["check", "build", "show"])
    ap.add_argument("cell")
    ap.add_argument("--stick", help="stick file to read (default cells/<cell>/<cell>.stick)")
    ap.add_argument("--jobs", type=int, default=min(3, os.cpu_count()))
    a = ap.parse_args(argv)
    os.environ["PDK"] = simulate.PDK
    if a.action == "show":
        for k, v in read(a.cell, a.stick).items():
            print(f"{k:16s} {v}")
        return 0
    if a.action == "build":
        geo = build(a.cell, sizes(read(a.cell, a.stick)))
        print(f"{a.cell}: built at recorded sizes {geo['params']}: {geo['area']:.3f} um2")
        return 0
    bad = check(a.cell, a.stick, a.jobs)
    for b in bad:
        print(f"MISMATCH {b}")
    print(f"{a.cell}: record {'does NOT reproduce' if bad else 'reproduces'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
