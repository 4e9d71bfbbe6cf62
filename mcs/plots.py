"""Plots and the sizing report from a sweep result (build/<cell>/sweep/result.json):
worst-case energy per cycle against frequency (the reference paper's Fig. 5),
optimum supply against frequency (its Fig. 6), the kit's flop at 1.2 V beside.

    python -m mcs.plots CELL [RESULT_JSON]   # rewrite plots and reports/sizing_<cell>.md
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import spec, stick  # noqa: E402
from .build import write_atomic  # noqa: E402
from .netlist import ROOT, load  # noqa: E402
from .record import stick_path  # noqa: E402
from .sweep import KIT_REF, result_path  # noqa: E402

REPORTS = ROOT / "reports"


def _fj(x):
    return f"{x * 1e15:.3f}"


def _ps(x):
    return "n/a" if x is None else f"{x * 1e12:.1f}"


def point_line(p):
    head = f"{p['freq'] / 1e6:8g} MHz {p['sizes']:5s}"
    if not p["ok"]:
        return f"{head} INFEASIBLE: first failure {p['failed_at']}: {p['error']}"
    return (f"{head} VDD {p['vdd']:.3f} V  worst E {_fj(p['energy_j'])} fJ/cycle at {p['energy_at']}  "
            f"CLK->Q worst {_ps(p['delay_s'])} ps at {p['delay_at']}"
            + (f"  (not kept: fails sign-off at {p['signoff']})" if p.get("signoff") else ""))


def plot(cell, res, out_dir):
    """Two PNGs; returns their paths."""
    out_dir.mkdir(parents=True, exist_ok=True)
    best = res["best"]
    kit = [k for k in res["kit"] if k["ok"]]
    f5 = out_dir / f"{cell}_energy_vs_freq.png"
    fig, ax = plt.subplots(figsize=(6, 4.2))
    for name in res["candidates"]:
        pts = [p for p in res["points"] if p["sizes"] == name and p["ok"]]
        ax.plot([p["freq"] for p in pts], [p["energy_j"] * 1e15 for p in pts], ":", marker=".", label=f"{cell} {name} sizes")
    ax.plot([p["freq"] for p in best], [p["energy_j"] * 1e15 for p in best], "-o", lw=2, label=f"{cell} optimum")
    ax.plot([k["freq"] for k in kit], [k["energy_j"] * 1e15 for k in kit], "-s", label=f"{KIT_REF} at 1.2 V")
    ax.set(xscale="log", yscale="log", xlabel="clock frequency (Hz)", ylabel="worst-case energy per cycle (fJ)",
           title="Worst case over VDD ±10 %, 5 corners, -40/25/125 °C (post-layout)")
    ax.title.set_fontsize(9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(f5, dpi=120)
    plt.close(fig)
    f6 = out_dir / f"{cell}_vdd_vs_freq.png"
    fig, ax = plt.subplots(figsize=(6, 4.2))
    ax.plot([p["freq"] for p in best], [p["vdd"] for p in best], "-o", label=f"{cell} optimum nominal VDD")
    ax.plot([k["freq"] for k in kit], [1.2] * len(kit), "--s", label=f"{KIT_REF} (fixed 1.2 V)")
    ax.set(xscale="log", xlabel="clock frequency (Hz)", ylabel="nominal VDD (V)", ylim=(0.4, 1.3))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(f6, dpi=120)
    plt.close(fig)
    return f5, f6


def _table(rows, cols):
    out = ["| " + " | ".join(c for c, _ in cols) + " |", "|" + "---|" * len(cols)]
    out += ["| " + " | ".join(fn(r) for _, fn in cols) + " |" for r in rows]
    return "\n".join(out)


def _limit_lines(res):
    """The cell's limit, if the sweep searched for it."""
    if "limits" not in res:
        return []
    per = ", ".join(f"{n} {f / 1e6:g} MHz" if f else f"{n} fails at {res['freqs'][0] / 1e6:g} MHz"
                    for n, f in res["limits"].items())
    top = res["limit_hz"]
    return [f"Limit: the highest clock at which a kept candidate passes all 45 conditions at "
            f"{res['grid']['vtop']} V, bisected on a 1/20-decade grid: "
            + (f"{top / 1e6:g} MHz" if top else "none") + f" ({per}); it is added to the list of clocks.", ""]


def _refine_lines(res):
    """The coordinate searches (the target clock, the lowest clock), if any ran."""
    def line(st):
        if st.get("ok"):
            out = f"VDD {st['vdd']:.3f} V, worst E {_fj(st['energy_j'])} fJ" + ("  kept" if st.get("kept") else "")
        else:
            out = st.get("why") or f"INFEASIBLE: first failure {st['failed_at']}"
        return f"{st['move']:22s} from {st['from']:8s} {out}"
    out = []
    for run in res.get("refine", []):
        out += [f"## Refinement at {run['freq'] / 1e6:g} MHz", "",
                "From the best candidate there, each width and gate length in turn takes each other value of "
                "its minimum, hand size and maximum, the rest held; a move is kept if the stick holds the set, "
                "its layout is DRC- and LVS-clean, it passes the sign-off at 1.2 V and its worst-case energy "
                "at its own lowest supply is lower; passes repeat until one keeps nothing (at most two).", "",
                "```", *[line(st) for st in run["steps"]], "```", ""]
    return out


def report(cell, res):
    """Write the plots and reports/sizing_<cell>.md; returns the report path."""
    figs = plot(cell, res, REPORTS / "figures")
    bench_path = result_path(cell).with_name("bench.json")
    bench = json.loads(bench_path.read_text()) if bench_path.exists() else None
    mhz = lambda r: f"{r['freq'] / 1e6:g}"
    ok_cols = [("MHz", mhz), ("sizes", lambda r: r["sizes"]), ("VDD (V)", lambda r: f"{r['vdd']:.3f}"),
               ("worst E (fJ/cycle)", lambda r: _fj(r["energy_j"])), ("at", lambda r: r["energy_at"]),
               ("worst CLK->Q (ps)", lambda r: _ps(r["delay_s"])), ("at", lambda r: r["delay_at"]),
               ("tt CLK->Q (ps)", lambda r: _ps(r["delay_tt_s"])), ("area (um2)", lambda r: f"{r['area']:.2f}")]
    fixed = lambda r: _fj(r["energy_j"]) if r["ok"] else f"FAIL {r['failed_at']}"
    cmp_rows = []
    for f in res["freqs"]:
        b = next((p for p in res["best"] if p["freq"] == f), None)
        h = next(p for p in res["hand_1v2"] if p["freq"] == f)
        k = next(p for p in res["kit"] if p["freq"] == f)
        cmp_rows.append({"freq": f, "hand": fixed(h), "loop": f"{_fj(b['energy_j'])} @ {b['vdd']:.3f} V ({b['sizes']})"
                         if b else "infeasible", "kit": fixed(k)})
    st = res["stats"]
    lines = [f"# Sizing report: {cell}", "",
             f"Made by `{res['command']}` (sweep) and "
             f"`python -m mcs.sweep {cell} --bench` (benchmark); tables and figures are copied from "
             f"build/{cell}/sweep/result.json by `python -m mcs.plots {cell} [RESULT_JSON]`.", "",
             "Method: the reference paper's. Each point is simulated post-layout (the stick drawn at the "
             "candidate's sizes, Magic extraction) on the sign-off bench (docs/bench.md: the 10-bit sequence with "
             "the data edges at every phase of the clock, each placement its own instance, and a flop also "
             "as a divide-by-2) at 45 conditions: VDD x 0.9/1.0/1.1, "
             "mos_tt/ss/ff/sf/fs, -40/25/125 C. Energy = worst case over them of energy per cycle from VDD "
             "plus the clock and data drivers. VDD is bisected on a "
             f"{res['grid']['step'] * 1000:g} mV grid from {res['grid']['vtop']} V down to "
             f"{res['grid']['vfloor']} V, probing the {res['grid']['screen']} likeliest-failing conditions, "
             "then confirmed at all 45. Bench: " + _bench_text(res["bench"])
             + (f" (the record's `bench {res['bench_line']}`)" if res.get("bench_line") else "")
             + f". Tools: {json.dumps(res['tools'])}.",
             "",
             "The size space is small: the stick's channel tracks hold each width only within "
             + ", ".join(f"{k} {lo}-{hi}" for k, (lo, hi) in res["bounds"].items())
             + " um (found by the generator's own check"
             + (f"; {', '.join(res['lengths'])} are gate lengths, tried up to twice the minimum"
                if res.get("lengths") else "") + "). The candidates are the hand sizes, every size at its minimum, "
             "every width at its maximum"
             + (" and the sizes of the record this sweep replaced (`record`)" if "record" in res["candidates"] else "")
             + ", each drawn and checked with the kit's DRC and LVS before it is "
             "simulated"
             + (("; at the target clock and at the lowest clock" if len(res.get("refine", [])) > 1 else
                 "; at the target clock") + " the best of them is then refined one size at a time (below)"
                if res.get("refine_mode") != "none" else "; no size refinement ran on this sweep (`--refine none`): "
                "the record is the best candidate") + ". The main variable, as in the paper, "
             "is VDD.", "",
             "A candidate is kept only if it also passes the library's sign-off at 1.2 V (mcs.verify: "
             "mos_tt 25 C and mos_ss 125 C at 1.2/1.08 V nominal +-10 %, 1 GHz and 10 MHz): a cell sized "
             "for a lower supply must still work at the supplies its Liberty states."
             + (f" A holding cell must also hold its state with a {hold:g} s clock period at both low-clock "
                "conditions (mcs.holdtime, the same bench)." if (hold := load(cell).hold_period) else ""), "",
             *_previous_lines(res),
             *_limit_lines(res),
             *[f"Candidate `{n}` fails sign-off at {why}: not kept." for n, why in res.get("signoff", {}).items() if why],
             *[f"Candidate `{n}` dropped: {why}" for n, why in res.get("dropped", {}).items()],
             *([""] if res.get("dropped") else []),
             "## Optimum per frequency", "", _table(res["best"], ok_cols), "",
             "## Hand-sized point (hand sizes at 1.2 V) against the loop's point, and the kit flop at 1.2 V", "",
             _table(cmp_rows, [("MHz", mhz), ("hand @ 1.2 V worst E (fJ)", lambda r: r["hand"]),
                               ("loop worst E (fJ)", lambda r: r["loop"]),
                               (f"{KIT_REF} @ 1.2 V worst E (fJ)", lambda r: r["kit"])]), "",
             "## Every candidate", "", "```", *[point_line(p) for p in res["points"]], "```", "",
             *_refine_lines(res),
             f"![energy]({figs[0].relative_to(REPORTS)})", f"![vdd]({figs[1].relative_to(REPORTS)})", "",
             "## Cost", "",
             f"Full sweep: {st['wall_s']} s wall on {st['jobs']} jobs, {st['sims_run']} simulations run "
             f"({st['cache_hits']} from the cache), {st['sim_s']} s of simulation time summed over jobs, "
             f"{st['layout_s']} s drawing, checking (kit DRC, LVS) and extracting layouts, summed over parallel jobs."]
    if bench:
        sp = bench["sims_per_s"]
        lines += ["", f"Benchmark ({bench['n']} uncached 1 GHz runs of the hand-sized extracted flop): "
                  + ", ".join(f"{v} sims/s on {k} job(s)" for k, v in sp.items())
                  + f"; parallel efficiency {bench['efficiency']:.0%}."]
    rec = stick.parse(stick_path(cell)).record
    lines += ["", "## Loop record in the stick file (check: `python -m mcs.record check " + cell + "`)", "", "```",
              *[f"{k} {v}" for k, v in rec.items()], "```"]
    path = REPORTS / f"sizing_{cell}.md"
    write_atomic(path, "\n".join(lines) + "\n")
    return path


def _bench_text(b):
    """The sweep's bench settings in words: load, and edges by their 20-80 % time."""
    if "ramp_ps" not in b:      # a result made before edges were stated 20-80 %
        return json.dumps(b)
    slew = b["ramp_ps"] * (spec.THRESHOLDS[2] - spec.THRESHOLDS[0])
    return (f"{b['load_ff']:g} fF on each output, clock and data edges {slew:g} ps 20-80 % "
            f"(linear ramps of {b['ramp_ps']:g} ps 0-100 %)")


def _previous_lines(res):
    """What the phase-covering bench changed: the record this sweep replaced
    (made on the bench named in it) beside the new one."""
    old = res.get("previous_record")
    if not old:
        return []
    new = next((p for p in res["best"] if abs(p["freq"] - res["target"]) < 1e-6 * res["target"]), None)
    keys = sorted({k for k in old if k.startswith("size.")})
    row = lambda r: [r.get("bench", "-"), r.get("vdd", "-"), r.get("energy_fj", "-"), r.get("delay_ps", "-"),
                     r.get("area_um2", "-")] + [r.get(k, "-") for k in keys]
    cur = {"bench": res.get("bench_line", "-"), "vdd": f"{new['vdd']:g}", "energy_fj": f"{new['energy_j'] * 1e15:.6g}",
           "delay_ps": f"{new['delay_s'] * 1e12:.6g}", "area_um2": f"{new['area']:.6g}",
           **{f"size.{k}": f"{v:g}" for k, v in new["params"].items()}} if new else {}
    head = ["record", "bench", "VDD (V)", "worst E (fJ)", "worst delay (ps)", "area (um2)"] + [k[5:] for k in keys]
    return ["## What the sign-off bench changed", "",
            "The record this sweep replaced, made on the bench it names (data changing only on the falling "
            "clock edge, energies counting each input driver during its rising ramp only), beside the new one "
            "(data at every phase, a flop also as a divide-by-2; each driver's energy while its pull-up is on, "
            "the charge that flows after the ramp included).", "",
            "| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            "| before | " + " | ".join(row(old)) + " |",
            "| now | " + (" | ".join(row(cur)) if cur else "infeasible at the target") + " |", ""]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cell = argv[0]
    src = Path(argv[1]) if len(argv) > 1 else result_path(cell)
    print(report(cell, json.loads(src.read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
