"""The one list of what is not yet met: every row of spec.toml (cells,
views, corners, damage kinds, blocks, the brief's later items, targets) that
is not built or whose figure misses its target, each with the command that
shows it.  Judged only from committed, machine-readable results: lib/ (the
views and characterisation data), reports/*.json, cells/.

    python -m mcs.unmet            # print the list (exit 0 whatever it holds)
    python -m mcs.unmet --all      # every row, met or not
    python -m mcs.unmet --write    # rewrite reports/unmet.md, the committed list
    python -m mcs.unmet --show ID  # one row and its evidence

tests/test_unmet.py keeps reports/unmet.md true both ways: a listed row that
is met fails, and an unmet row that is not listed fails.  No release is cut
while the list holds a row.
"""
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import damage, slowstage, spec

ROOT = spec.ROOT
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"
UNMET = REPORTS / "unmet.md"
NAME = spec.LIBRARY["name"]
KIT_REF = "sg13g2_dfrbp_1"
KIT_CHAR = "sg13g2_dfrbpq_1"


@dataclass
class Row:
    id: str
    kind: str
    what: str
    met: bool
    now: str
    command: str


def _json(path):
    path = ROOT / path
    return json.loads(path.read_text()) if path.exists() else None


def _text(path):
    path = ROOT / path
    return path.read_text() if path.exists() else ""


# ---------------------------------------------------------------- cells and views

def cell_rows():
    signed = (_json("reports/cells.json") or {}).get("cells", {})
    rows = []
    for cell in spec.CELLS:
        d = ROOT / "cells" / cell
        have = (d / "netlist.py").exists() and (d / f"{cell}.stick").exists()
        s = signed.get(cell)
        ok = have and bool(s and s["pass"])
        now = ("no cells/ folder" if not have else "not in reports/cells.json" if not s else
               f"DRC {s['drc']}, array DRC {s['drc_array']}, LVS {'match' if s['lvs'] else 'MISMATCH'}, "
               f"post-layout {s['sim_passed']}/{s['sim_runs']}")
        rows.append(Row(f"cell:{cell}", "cell", f"{cell} built and signed off", ok, now,
                        f"make verify CELL={cell}"))
    return rows


def record_rows():
    """Every loop record made on the current sign-off bench (the bench line it
    names); `mcs.record check` regenerates it (tests/test_record.py)."""
    from . import simulate, stick
    from .netlist import load
    rows = []
    for cell, info in spec.CELLS.items():
        path = ROOT / "cells" / cell / f"{cell}.stick"
        if info["kind"] in ("tap", "fill") or not (ROOT / "cells" / cell).exists():
            continue
        rec = stick.parse(path).record
        want = simulate.bench_line(load(cell).sizing_load_ff or spec.SIGNOFF["load_ff"])
        ok = rec.get("bench") == want
        rows.append(Row(f"record:{cell}", "record", f"{cell}'s loop record made on the sign-off bench ({want})", ok,
                        f"made on {rec.get('bench', 'no record')!r}", f"python -m mcs.record check {cell}"))
    return rows


def sizing_rows():
    """Every sized cell's committed sweep (the command its sizing report
    names) ran on the current sign-off bench (the bench line the report
    states), at every clock of spec.toml's sizing.freqs_hz, and refined the
    sizes at the target clock."""
    import shlex
    from . import simulate, sweep
    from .netlist import load
    rows = []
    for cell, info in spec.CELLS.items():
        if info["kind"] in ("tap", "fill") or not (ROOT / "cells" / cell).exists():
            continue
        rel = f"reports/sizing_{cell}.md"
        made = re.search(r"Made by `python -m mcs\.sweep ([^`]*)`", _text(rel))
        a = sweep.parser().parse_args(shlex.split(made.group(1))) if made else None
        missing = sorted(set(sweep.FREQS) - set(a.freqs)) if a else list(sweep.FREQS)
        bench = f"`bench {simulate.bench_line(load(cell).sizing_load_ff or spec.SIGNOFF['load_ff'])}`"
        current = bench in _text(rel)
        ok = a is not None and a.cell == cell and current and not missing and a.refine != "none"
        now = (f"{rel}: no sweep command" if a is None else
               f"{rel}: swept at {' '.join(f'{f / 1e6:g}' for f in a.freqs)} MHz, refine {a.refine}"
               + (f"; not at {' '.join(f'{f / 1e6:g}' for f in missing)} MHz" if missing else "")
               + ("" if current else f"; not on {bench}"))
        rows.append(Row(f"sizing:{cell}", "sizing", f"{cell} swept on the sign-off bench at every clock of "
                        "spec.toml sizing.freqs_hz, sizes refined at the target", ok, now,
                        f"python -m mcs.sweep {cell} --refine target --report"))
    return rows


def _liberty_cells(corner):
    text = _text(f"lib/{NAME}_{spec.CORNERS[corner]['liberty']}.lib")
    return set(re.findall(r"^  cell \((\S+)\) \{", text, re.M))


def view_rows():
    cdl = set(re.findall(r"^\.SUBCKT (\S+)", _text(f"lib/{NAME}.cdl"), re.M | re.I))
    lef = set(re.findall(r"^MACRO (\S+)", _text(f"lib/{NAME}.lef"), re.M))
    vtext = _text(f"lib/{NAME}.v")
    modules = dict(re.findall(r"^module (\S+) \((.*?)^endmodule", vtext, re.M | re.S))
    libs = {k: _liberty_cells(k) for k in spec.CORNERS}
    rows = []
    for cell, info in spec.CELLS.items():
        logic = info["kind"] not in ("tap", "fill")
        body = modules.get(cell)
        checks = {"cdl": (cell in cdl, "in the library CDL"),
                  "verilog": (body is not None and (not logic or "specify" in body),
                              "in the library Verilog" + (", with a specify block" if logic else "")),
                  "lef": (cell in lef, "in the library LEF"),
                  "datasheet": ((LIB / "datasheets" / f"{cell}.md").exists(), "datasheet in lib/datasheets")}
        checks.update({f"liberty_{k}": (cell in libs[k], f"in the {k} Liberty") for k in spec.CORNERS})
        for view, (ok, what) in checks.items():
            rows.append(Row(f"view:{cell}:{view}", "view", f"{cell} {what}", ok, "present" if ok else "missing",
                            "make views"))
    return rows


# ---------------------------------------------------------------- damage, blocks, brief

def damage_rows():
    missing = set(damage.missing())
    rows = []
    for kind, d in spec.DAMAGE.items():
        for cell in damage.applies(kind):
            test = damage.COVERED.get(kind, {}).get(cell)
            rows.append(Row(f"damage:{kind}:{cell}", "damage", f"{d['what']} on {cell}", (kind, cell) not in missing,
                            f"tried by {test}" if test else "no test tries it",
                            f"pytest {test}" if test else f"python -m mcs.unmet --show damage:{kind}:{cell}"))
    return rows


def datasheet_rows():
    """The brief: each flop's and divider's datasheet compares it with the
    nearest shipped cell; met where the committed sheet shows that table."""
    rows = []
    for cell, info in spec.CELLS.items():
        if info["kind"] != "dff" and info.get("form") not in ("div2", "prescaler"):
            continue
        text = _text(f"lib/datasheets/{cell}.md")
        m = re.search(r"\n## Side by side with (\S+)[^\n]*\n+(.*?)(\n## |\Z)", text, re.S)
        ok = bool(m and m.group(2).lstrip().startswith("|"))
        now = (f"compared with {m.group(1)}" if ok else
               (m.group(2).strip().split("\n")[0] if m else "no comparison section"))
        rows.append(Row(f"datasheet:{cell}:comparison", "view", f"{cell}'s datasheet compares it with the nearest "
                        "shipped cell (area, CLK->Q, setup/hold, energy per cycle; a divider's toggle limit)",
                        ok, now, "python -m mcs.views --kit-report; python -m mcs.views"))
    return rows


def libcheck_rows():
    """Each timed cell's Liberty against the checks of mcs.crosscheck
    (reports/libcheck.json, what `python -m mcs.crosscheck library` found)."""
    found = (_json("reports/libcheck.json") or {}).get("cells", {})
    rows = []
    for cell in sorted(c for c, i in spec.CELLS.items() if i["kind"] in ("dff", "bench")):
        bad = found.get(cell)
        rows.append(Row(f"libcheck:{cell}", "libcheck", f"{cell}'s Liberty entries agree with independent "
                        "re-simulations (arc at its most asymmetric point, setup and hold) and physical order",
                        bad == [], "not checked" if bad is None else "; ".join(bad) or "every check passes",
                        "python -m mcs.crosscheck library"))
    return rows


def block_rows():
    runs = (_json("reports/blocks.json") or {}).get("runs", {})
    rows = []
    for block in spec.BLOCKS:
        b = spec.block(block)
        libs = ["ours"] if block == "everycell" else ["kit", "ours"]
        for lib in libs:
            r = runs.get(f"{block}_{lib}")
            for corner in b["corners"]:
                ok = bool(r and r["drc_errors"] == 0 and r["lvs_match"] and r["sim"].startswith("PASS")
                          and corner in r["corners"])
                now = ("no run in reports/blocks.json" if not r else
                       f"DRC {r['drc_errors']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}, {r['sim']}, "
                       f"{'fmax ' + str(r['corners'][corner]['fmax_mhz']) + ' MHz' if corner in r['corners'] else 'no ' + corner + ' STA'}")
                rows.append(Row(f"block:{block}:{lib}:{corner}", "block", f"{block} with --lib {lib} at {corner}",
                                ok, now, f"python -m mcs.flow {block} --lib {lib}; python -m mcs.flow report"))
    return rows


def brief_rows():
    rows = []
    for item in spec.BRIEF:
        data = _json(item["result"])
        ok = bool(data and data.get(item["key"]) is True)
        rows.append(Row(f"brief:{item['id']}", "brief", item["what"], ok,
                        "not built" if data is None else f"{item['key']} = {data.get(item['key'])}",
                        f"python -m mcs.unmet --show brief:{item['id']}"))
    return rows


# ---------------------------------------------------------------- targets: each judge -> (value or None, evidence)

def toggle_ratio():
    s = _json("reports/speed.json")
    if not s:
        return None, "reports/speed.json missing (python -m mcs.speed)"
    lim = {d: {c: v[c]["last_pass_hz"] / 1e9 for c in ("typ", "slow")} for d, v in s["toggle_limit"].items()}
    ref = next(d for d in lim if d.startswith(KIT_REF + "+"))    # the kit's flop, Q_N to D
    ours = {d: v for d, v in lim.items() if d.startswith(spec.LIBRARY["prefix"])}
    out = []
    for corner in ("typ", "slow"):
        best = max(ours, key=lambda d: ours[d][corner])
        out.append((ours[best][corner] / lim[ref][corner], f"{corner}: {best} {ours[best][corner]:.3g} GHz / "
                    f"{ref} {lim[ref][corner]:.3g} GHz"))
    return min(r for r, _ in out), "; ".join(f"{t} = {r:.2f}" for r, t in out)


def _block_metric(block, key, corners):
    runs = (_json("reports/blocks.json") or {}).get("runs", {})
    k, o = runs.get(f"{block}_kit"), runs.get(f"{block}_ours")
    if not (k and o) or any(c not in k["corners"] or c not in o["corners"] for c in corners):
        return None, f"reports/blocks.json lacks {block} kit and ours at {corners}"
    r = {c: o["corners"][c][key] / k["corners"][c][key] for c in corners}
    return r, "; ".join(f"{c}: ours {o['corners'][c][key]} / kit {k['corners'][c][key]} = {v:.2f}" for c, v in r.items())


def ripple8_fmax_ratio():
    r, ev = _block_metric("ripple8", "fmax_mhz", ["typ", "slow"])
    return (None if r is None else min(r.values())), ev


def ripple8_area_ratio():
    r, ev = _block_metric("ripple8", "cell_area_um2", ["typ"])
    return (None if r is None else r["typ"]), ev


def dff1_area():
    lef = _text(f"lib/{NAME}.lef")
    areas = {}
    for cell, w, h in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE ([\d.]+) BY ([\d.]+) ;", lef, re.M):
        if spec.CELLS.get(cell, {}).get("kind") == "dff" and cell.endswith("_1"):
            areas[cell] = float(w) * float(h)
    if not areas:
        return None, f"no drive-1 D flop in lib/{NAME}.lef"
    best = min(areas, key=areas.get)
    return areas[best], f"{best} {areas[best]:.2f} um2 (lib/{NAME}.lef)"


def clkq_ratio():
    s = _json("reports/speed.json")
    if not s:
        return None, "reports/speed.json missing (python -m mcs.speed)"
    q = s["clk_q"]
    ref = q[KIT_REF]
    worst = {c: max(v["rise_ps"] / ref["rise_ps"], v["fall_ps"] / ref["fall_ps"]) for c, v in q.items()
             if c.startswith(spec.LIBRARY["prefix"])}
    best = min(worst, key=worst.get)
    return worst[best], (f"{best}: rise {q[best]['rise_ps']:.1f} / {ref['rise_ps']:.1f} ps, fall "
                         f"{q[best]['fall_ps']:.1f} / {ref['fall_ps']:.1f} ps ({KIT_REF}): the worse {worst[best]:.2f}")


def _flag(path, key, missing):
    d = _json(path)
    if not d or key not in d:
        return None, missing
    return float(bool(d[key])), f"{path}: {key} = {d[key]}"


def low_clock_all_phases():
    return _flag("reports/low_clock.json", "all_phases_every_dynamic_cell",
                 "not measured with D changing at every phase (reports/low_clock.json has no such result)")


def holding_cells():
    return _flag("reports/low_clock.json", "holding_cells_hold_all_phases",
                 "not measured with D changing at every phase (reports/low_clock.json has no such result)")


def blocks_every_corner():
    """Every block passes the flow's lowest-clock check at every corner, and
    the transistor-level simulation of each block of ours (mcs.slowstage)
    works at the lowest input clock the check states."""
    value, evidence = _flag("reports/blocks.json", "every_block_every_corner_lowest_clock",
                            "the flow does not check the lowest clock of dynamic instances (reports/blocks.json)")
    slow = _json("reports/slow_stages.json") or {}
    runs = {b: r["runs"]["at"] for b, r in slow.items() if isinstance(r, dict) and "runs" in r}
    missing = [b for b in slowstage.CONFIRM if b not in runs]
    failing = [f"{b} at {r['input_mhz']:g} MHz" for b, r in runs.items() if not r["pass"]]
    if value is None or missing:
        return None, evidence if value is None else f"reports/slow_stages.json lacks {', '.join(missing)}"
    confirm = ("transistor level fails: " + ", ".join(failing)) if failing else "transistor level confirms every block"
    return float(value and not failing), f"{evidence}; {confirm} (reports/slow_stages.json)"


def _kit_fraction(ours, theirs, within, what):
    """Fraction of table points of our characterisation of the kit flop
    (lib/char, `ours` % edge) within `within(a, b)` of the kit's Liberty
    (`theirs` % edge), rise and fall together."""
    from . import liberty
    from .characterise import table
    from .simulate import pdk_paths
    from .characterise import fingerprint, kit_flop
    data = _json(f"lib/char/{KIT_CHAR}_typ.json")
    if not data:
        return None, f"lib/char/{KIT_CHAR}_typ.json missing (python -m mcs.views --kit-report)"
    if data["fingerprint"] != fingerprint(kit_flop(KIT_CHAR)):   # an older characteriser's data judges nothing
        return None, (f"lib/char/{KIT_CHAR}_typ.json was made by another characteriser version or settings "
                      f"(version {data.get('version')}; python -m mcs.views --kit-report)")
    kitlib = pdk_paths()["kit"] / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{spec.CORNERS['typ']['liberty']}.lib"
    ref = liberty.read_tables(kitlib, KIT_CHAR)
    ok = n = 0
    for e in ("rise", "fall"):
        a = table(data, ours % e)
        good = within(a, ref[theirs(e)].reshape(a.shape))
        ok, n = ok + int(good.sum()), n + good.size
    return ok / n, f"{ok}/{n} {what} (lib/char/{KIT_CHAR}_typ.json against the kit's Liberty)"


def hold_within(a, b):
    """Ours `a` agrees with the kit's `b` (ns): within 10 % or 10 ps (compared
    at 1e-9, below the tables' 5 digits: 0.22 vs 0.2 is 10 %, not 10.000000000000009)."""
    d = np.abs(a - b)
    return (np.round(d / np.abs(b), 9) <= 0.10) | (np.round(d, 9) <= 0.010)


def transition_within(a, b):
    """Ours `a` agrees with the kit's `b`: within 10 % (compared at 1e-9, as hold_within)."""
    return np.round(np.abs(a / b - 1), 9) <= 0.10


def kit_hold_fraction():
    return _kit_fraction("hold_%s", lambda e: ("D", "CLK", "hold_rising", f"{e}_constraint"), hold_within,
                         "hold points within 10 % or 10 ps")


def kit_transition_fraction():
    return _kit_fraction("%s_transition", lambda e: ("Q", "CLK", "rising_edge", f"{e}_transition"),
                         transition_within, "transition points within 10 %")


JUDGES = {f.__name__: f for f in (toggle_ratio, ripple8_fmax_ratio, ripple8_area_ratio, dff1_area, clkq_ratio,
                                  low_clock_all_phases, holding_cells, blocks_every_corner, kit_hold_fraction,
                                  kit_transition_fraction)}
OPS = {">=": lambda a, b: a >= b, "<=": lambda a, b: a <= b, "==": lambda a, b: a == b}


def target_rows():
    rows = []
    for t in spec.TARGETS:
        if t["judge"] not in JUDGES:
            raise spec.SpecError(f"{spec.PATH}: target {t['id']}: no judge {t['judge']!r} in mcs.unmet")
        value, evidence = JUDGES[t["judge"]]()
        ok = value is not None and OPS[t["op"]](value, t["value"])
        now = evidence if value is None else f"{value:.3g} ({evidence})"
        rows.append(Row(f"target:{t['id']}", "target", f"{t['what']}: {t['op']} {t['value']:g}", ok, now,
                        f"python -m mcs.unmet --show target:{t['id']}"))
    return rows


def rows():
    return (cell_rows() + record_rows() + sizing_rows() + view_rows() + datasheet_rows() + damage_rows()
            + libcheck_rows() + block_rows() + brief_rows() + target_rows())


def table(rs):
    out = ["| row | what | now | command |", "|---|---|---|---|"]
    out += [f"| {r.id} | {r.what} | {r.now} | `{r.command}` |" for r in rs]
    return "\n".join(out) + "\n"


def listed_ids(path=UNMET):
    """Row ids of the committed list."""
    return re.findall(r"^\| (\S+:\S+) \|", Path(path).read_text(), re.M) if Path(path).exists() else []


def disagreements(rs, path=UNMET):
    """(rows listed in `path` that are met or unknown, unmet rows it does not list)."""
    listed, unmet = set(listed_ids(path)), {r.id for r in rs if not r.met}
    return sorted(listed - unmet), sorted(unmet - listed)


def document(rs):
    unmet = [r for r in rs if not r.met]
    return ("# What is not yet met\n\nWritten by `python -m mcs.unmet --write` from spec.toml and the committed "
            "results; `.ci/run` prints it at the end of every run. No release is tagged while it holds a row.\n\n"
            f"{len(unmet)} of {len(rs)} rows not yet met.\n\n" + table(unmet))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--all", action="store_true", help="every row, met or not")
    ap.add_argument("--write", action="store_true", help=f"rewrite {UNMET.relative_to(ROOT)}")
    ap.add_argument("--show", metavar="ID", help="one row and its evidence")
    a = ap.parse_args(argv)
    rs = rows()
    if a.show:
        hit = [r for r in rs if r.id == a.show]
        if not hit:
            print(f"error: no row {a.show!r} (python -m mcs.unmet --all lists them)", file=sys.stderr)
            return 2
        r = hit[0]
        print(f"{r.id}: {'met' if r.met else 'NOT MET'}\n  what: {r.what}\n  now: {r.now}\n  command: {r.command}")
        return 0
    if a.write:
        UNMET.write_text(document(rs))
    unmet = [r for r in rs if not r.met]
    print(f"Not yet met: {len(unmet)} of {len(rs)} rows (spec.toml; reports/unmet.md)\n")
    print(table(rs if a.all else unmet), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
