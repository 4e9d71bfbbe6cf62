"""Sign-off of one built cell: the kit's DRC alone and in an abutment array,
the kit's LVS against the Hdl21 netlist, Magic extraction, and the 10-bit
sequence on the extracted netlist at the six conditions, checked against the
cell's Verilog model in Icarus.  Writes build/<cell>/verify.json.

    python -m mcs.verify CELL [--jobs N]
"""
import argparse
import json
import sys
import time
from pathlib import Path

from . import array, drc, extract, lvs, simulate, spec
from .build import out_dir, write_atomic
from .netlist import cell_dir

TAP, FILLS = "mcs_tap", ["mcs_fill_1", "mcs_fill_2", "mcs_fill_4"]
ARRAY_HOST = "mcs_dfftspc_1"    # the logic cell that tap and fill are checked beside
PERIODS = list(spec.SIGNOFF["periods_s"])   # 1 GHz and 10 MHz: fast edges and dynamic-node hold


def array_pattern(cell):
    """Our cell between taps and every fill width, and directly beside the
    kit's inv_1 and dfrbpq_1."""
    logic = ARRAY_HOST if cell == TAP or cell in FILLS else cell
    return [TAP, FILLS[0], logic, FILLS[1], TAP, "sg13g2_inv_1", logic,
            "sg13g2_dfrbpq_1", logic, FILLS[2], TAP]


def _gds(name):
    return out_dir(name) / f"{name}.gds"


def check_array(cell, work):
    pattern = array_pattern(cell)
    ours = {n: _gds(n) for n in pattern if not n.startswith("sg13g2_")}
    missing = [str(p) for p in ours.values() if not p.exists()]
    if missing:
        raise FileNotFoundError(f"build these first: {missing}")
    kit = array.kit_cells([n for n in pattern if n.startswith("sg13g2_")], work / "kit")
    gds = array.build_array({**ours, **kit}, pattern, work / "array.gds", top="ARRAY")
    return drc.run_drc(gds, "ARRAY", work / "drc_array")


def simulate_cell(cell, pex, work, jobs=None):
    """Every condition and period on the extracted netlist; a failed or
    non-converging simulation is a failure."""
    bench = simulate.cell_bench(cell)
    goldens = simulate.signoff_goldens(cell_dir(cell) / "model.v", cell, bench)
    rows = []
    for period in PERIODS:
        try:
            res = simulate.run_conditions(pex, cell, None, simulate.SIX_CONDITIONS, bench,
                                          period, work / f"sim_{period:g}", jobs)
        except simulate.SimulationError as e:
            rows.append({"period": period, "condition": "any", "pass": False, "error": str(e)})
            continue
        for r in res:
            chk = simulate.check_signoff(r, goldens)
            rows.append({"period": period, "condition": r.cond.name, "pass": chk.ok,
                         "variants": {label: simulate.check_bench(v, goldens[label]).ok for label, v in r.runs.items()},
                         "mismatches": chk.mismatches, "t_rise_ps": _ps(r.t_rise), "t_fall_ps": _ps(r.t_fall),
                         "e_vdd_fj": r.e_vdd * 1e15, "e_clk_fj": r.e_clk * 1e15, "e_total_fj": r.e_total * 1e15,
                         "e_in_fj": {p: e * 1e15 for p, e in r.e_in.items()}})
    return rows


def _ps(t):
    return None if t is None else round(t * 1e12, 2)


def verify(cell, jobs=None):
    base = out_dir(cell)
    gds, cdl = base / f"{cell}.gds", base / f"{cell}.cdl"
    for p in (gds, cdl):
        if not p.exists():
            raise FileNotFoundError(f"{p} missing: run `make build/{cell}/{cell}.gds` (python -m mcs.build {cell})")
    work = base / "verify"
    t0 = time.time()
    res = {"cell": cell, "geometry": json.loads((base / f"{cell}.json").read_text())}
    d = drc.run_drc(gds, cell, work / "drc")
    res["drc"] = {"count": d.count, "by_rule": dict(d.by_rule)}
    a = check_array(cell, work / "array")
    res["drc_array"] = {"count": a.count, "by_rule": dict(a.by_rule), "pattern": array_pattern(cell)}
    v = lvs.cell_lvs(gds, cdl, cell, work / "lvs")
    res["lvs"] = {"match": v.match, "summary": v.summary}
    if spec.cell(cell)["kind"] not in ("tap", "fill"):   # a logic cell: model.v is its golden reference
        if not (cell_dir(cell) / "model.v").exists():
            raise FileNotFoundError(f"{cell_dir(cell) / 'model.v'} missing: a logic cell is checked against its model")
        pex = extract.extract(gds, cell, work / "pex")
        res["sim"] = simulate_cell(cell, pex, work, jobs)
    res["pass"] = (d.count == 0 and a.count == 0 and v.match
                   and all(r["pass"] for r in res.get("sim", [])))
    res["wall_s"] = round(time.time() - t0, 1)
    write_atomic(base / "verify.json", json.dumps(res, indent=1))
    return res


def summary(res):
    lines = [f"{res['cell']}: DRC {res['drc']['count']} {res['drc']['by_rule'] or ''}, "
             f"array DRC {res['drc_array']['count']} {res['drc_array']['by_rule'] or ''}, "
             f"LVS {'match' if res['lvs']['match'] else 'MISMATCH'}"]
    if not res["lvs"]["match"]:
        lines.append(res["lvs"]["summary"])
    for r in res.get("sim", []):
        lines.append(f"  {r['period'] * 1e9:g} ns {r['condition']:24s} {'pass' if r['pass'] else 'FAIL'}"
                     + (f" {r.get('error') or r.get('mismatches')}" if not r["pass"] else ""))
    lines.append(f"{res['cell']}: {'PASS' if res['pass'] else 'FAIL'} ({res['wall_s']} s)")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="sign off one built cell")
    ap.add_argument("cell")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    res = verify(a.cell, a.jobs)
    print(summary(res))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
