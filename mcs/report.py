"""The cell report (reports/cells.md) from each cell's build/<cell>/verify.json,
with the kit's flops measured on the same bench from the kit's SPICE netlist.

    python -m mcs.report        (make report)
"""
import json
import sys

from . import simulate, spec
from .build import out_dir, write_atomic
from .netlist import CELLS, ROOT
from .verify import PERIODS

TYP = simulate.corner_condition("typ")
SLOW = simulate.corner_condition("slow")
KIT_FLOPS = ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"]
FAST = PERIODS[0]


def _f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def kit_area(name):
    """Cell area from the kit's LEF SIZE line."""
    lef = simulate.pdk_paths()["stdcells"].parents[1] / "lef" / "sg13g2_stdcell.lef"
    lines = lef.read_text().splitlines()
    i = lines.index(f"MACRO {name}")
    size = next(l for l in lines[i:] if l.strip().startswith("SIZE")).split()
    return float(size[1]) * float(size[3])


def kit_rows():
    rows = []
    for name in KIT_FLOPS:
        for cond in (TYP, SLOW):
            r, chk = simulate.measure_kit_flop(name, cond, FAST, ROOT / "build" / "kit" / name / cond.name)
            rows.append((name, cond, r, chk))
    return rows


def cell_rows():
    out = []
    for d in sorted(p for p in CELLS.iterdir() if p.is_dir()):
        f = out_dir(d.name) / "verify.json"
        if not f.exists():
            raise SystemExit(f"error: {f} missing: run `make verify CELL={d.name}` first")
        out.append(json.loads(f.read_text()))
    return out


def render(cells, kit):
    L = ["# Cell report", "",
         "Made by `python -m mcs.report` (`make report`) from each cell's `python -m mcs.verify CELL`.", "",
         "- DRC: the kit's `run_drc.py --no_density` (main and maximal decks).",
         "- Array DRC: two abutted rows, the second mirrored, the cell between taps and every fill width",
         "  and directly beside the kit's sg13g2_inv_1 and sg13g2_dfrbpq_1 (tap and fill sit beside mcs_dfftspc_1).",
         "- LVS: the kit's KLayout deck against the Hdl21 netlist; cells without devices by a net comparison",
         "  (the deck extracts nothing from them).",
         "- Post-layout: Magic-extracted netlist on the sign-off bench (docs/bench.md): the 10-bit sequence with",
         "  the data edges at every phase of the clock, each placement its own instance, a flop also as a",
         "  divide-by-2 through the kit's sg13g2_inv_1; every output compared each cycle with the cell's Verilog",
         "  model in Icarus, at 1 GHz and 10 MHz, mos_tt 25 C and mos_ss 125 C at VDD and +-10 %. A run passes",
         "  only if every placement passes; delays are read where the data sit farthest from the capturing",
         "  edges, energies are the worst placement's.",
         "- The same results, machine-readable: reports/cells.json. Wall times: reports/benchmarks.md.", "",
         "| cell | area um2 | DRC | array DRC | LVS | post-layout runs passed |",
         "|---|---|---|---|---|---|"]
    for c in cells:
        sims = c.get("sim", [])
        passed = f"{sum(r['pass'] for r in sims)}/{len(sims)}" if sims else "no devices"
        L.append(f"| {c['cell']} | {c['geometry']['area']:.2f} | {c['drc']['count']} | {c['drc_array']['count']} "
                 f"| {'match' if c['lvs']['match'] else 'MISMATCH'} | {passed} |")
    L += ["", f"## Post-layout sign-off per condition ({spec.SIGNOFF['slew_20_80_ps']:g} ps 20-80 % clock and data "
          f"edges, {spec.SIGNOFF['load_ff']:g} fF on each output)", "",
          "| cell | condition | 1 GHz | 10 MHz | CLK->Q rise / fall ps (1 GHz) | energy/cycle fJ, VDD + CLK + D (1 GHz) |",
          "|---|---|---|---|---|---|"]
    for c in cells:
        sims = c.get("sim", [])
        for r in (r for r in sims if r["period"] == FAST):
            slow = next((s for s in sims if s["period"] != FAST and s["condition"] == r["condition"]), None)
            L.append(f"| {c['cell']} | {r['condition']} | {'pass' if r['pass'] else 'FAIL'} | "
                     f"{'-' if slow is None else 'pass' if slow['pass'] else 'FAIL'} | "
                     f"{_f(r.get('t_rise_ps'))} / {_f(r.get('t_fall_ps'))} | {_f(r.get('e_total_fj'), 2)} |")
    L += ["", "## Beside the kit's flops (same bench, 1 GHz; kit flops from the kit's SPICE netlist, RESET_B high)", "",
          "| cell | area um2 | condition | CLK->Q rise / fall ps | E from VDD fJ | E total fJ | sign-off bench |",
          "|---|---|---|---|---|---|---|"]
    for c in cells:
        for r in c.get("sim", []):
            if r["period"] == FAST and r["condition"] in (TYP.name, SLOW.name):
                L.append(f"| {c['cell']} (extracted layout) | {c['geometry']['area']:.2f} | {r['condition']} | "
                         f"{_f(r['t_rise_ps'])} / {_f(r['t_fall_ps'])} | {_f(r['e_vdd_fj'], 2)} | {_f(r['e_total_fj'], 2)} "
                         f"| {'pass' if r['pass'] else 'FAIL'} |")
    for name, cond, r, chk in kit:
        L.append(f"| {name} (kit schematic) | {kit_area(name):.2f} | {cond.name} | {_f(r.t_rise * 1e12)} / "
                 f"{_f(r.t_fall * 1e12)} | {r.e_vdd * 1e15:.2f} | {r.e_total * 1e15:.2f} | "
                 f"{'pass' if chk.ok else 'FAIL ' + ', '.join(sorted({m[0] for m in chk.mismatches}))} |")
    L += ["", "The kit's flops are simulated from their schematic netlist, without layout parasitics, and ours",
          "after extraction, so the comparison leans toward the kit. Energy counts the supply and the charge",
          "each clock and data source delivers while its pull-up would be on, the Miller charge after a ramp",
          "included (mcs/simulate.py).", ""]
    return "\n".join(L)


def summary_json(cells):
    """Per cell: area, DRC counts, LVS, post-layout runs passed of run; the whole verdict."""
    return {"command": "python -m mcs.report",
            "cells": {c["cell"]: {"area_um2": c["geometry"]["area"], "drc": c["drc"]["count"],
                                  "drc_array": c["drc_array"]["count"], "lvs": c["lvs"]["match"],
                                  "sim_passed": sum(r["pass"] for r in c.get("sim", [])),
                                  "sim_runs": len(c.get("sim", [])), "pass": c["pass"]} for c in cells}}


def main():
    cells = cell_rows()
    text = render(cells, kit_rows())
    write_atomic(ROOT / "reports" / "cells.md", text)
    write_atomic(ROOT / "reports" / "cells.json", json.dumps(summary_json(cells), indent=1, sort_keys=True) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
