"""Transistor-level confirmation of a block's lowest input clock: the stages
of our block up to and past its slowest-clocked dynamic instance, each one
our extracted cell, at the leakiest low-clock condition (mos_ff 1.32 V
125 C), clocked at the lowest input clock that the flow's lowest-clock check
states for the block (reports/blocks.json), and one grid step of
mcs.holdtime below it.  The block must count (ripple8) or divide (pdiv)
correctly at the stated lowest input clock.

    python -m mcs.slowstage [BLOCK ...]     -> reports/slow_stages.json
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, holdtime, simulate, spec
from .build import write_atomic
from .errors import ToolError
from .extract import cell_pex

ROOT = simulate.ROOT
OUT = ROOT / "reports" / "slow_stages.json"
COND = holdtime.LEAKIEST
EDGE = simulate.RAMP_PS * 1e-12
STEP = 10 ** (1 / spec.LOW_CLOCK["grid_per_decade"])   # one grid step of the lowest-clock bisection


def routed_masters(block, lib="ours"):
    """{instance: master} of our cells in the block's routed netlist."""
    v = ROOT / "build" / "flow" / f"{block}_{lib}" / "results" / spec.LIBRARY["kit"] / block / lib / "6_final.v"
    if not v.exists():
        raise ToolError(f"{v} missing: run `python -m mcs.flow {block} --lib {lib}` first")
    prefix = spec.LIBRARY["prefix"]
    return {inst: m for m, inst in re.findall(rf"^\s*({prefix}\w+)\s+\\?(\S+)\s*\(", v.read_text(), re.M)}


def ripple_deck(cells, period, tstop, t_release):
    """SPICE lines of a ripple counter of `cells` (stage 0 first): stage i's
    CLK is the kit inverter's output of stage i-1's Q, which is also stage
    i-1's D, as in flow/ripple8; RESET_B low until t_release."""
    kit = simulate.INVERTER
    lines = [f"Vvdd vdd 0 {COND.vdd}",
             f"Vclk clk 0 PWL({simulate._clock_pwl(period, period / 2, EDGE, tstop, COND.vdd)})",
             f"Vrb rb 0 PWL(0 0 {simulate.deck_time(t_release)} 0 "
             f"{simulate.deck_time(t_release + EDGE)} {COND.vdd})"]
    for i, cell in enumerate(cells):
        pex = cell_pex(cell, ROOT)
        node = {"CLK": "clk" if i == 0 else f"n{i - 1}", "D": f"n{i}", "RESET_B": "rb", "Q": f"q{i}",
                "VDD": "vdd", "VSS": "0"}
        lines += [f"X{i} {' '.join(node[p.upper()] for p in simulate.subckt_ports(pex, cell))} {cell}",
                  f"Xn{i} n{i} q{i} vdd 0 {kit}"]
    return lines


def ripple_counts(cells, period, workdir):
    """(counts read at each falling input edge after release, expected counts)."""
    n = len(cells)
    t_release = 3.25 * period                  # reset over two rising edges, released mid-low
    edges = 2 * 2 ** n                         # the last stage toggles four times
    tstop = (3.5 + edges + 0.75) * period
    includes = sorted({cell_pex(c, ROOT) for c in cells}) + [simulate.pdk_paths()["stdcells"]]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = simulate.multi_deck(workdir / "ripple.cir", f"{n}-stage ripple counter", includes, COND,
                               "\n".join(ripple_deck(cells, period, tstop, t_release)), EDGE / 10, tstop,
                               period / 100, [f"v(q{i})" for i in range(n)])
    t, *qs = simulate.run_ngspice(deck, tstop)
    got, want = [], []
    for j in range(edges):
        at = (4.0 + j) * period                # the falling edge after rising edge j
        bits = [int(np.interp(at, t, q) > COND.vdd / 2) for q in qs]
        got.append(sum(b << i for i, b in enumerate(bits)))
        want.append((j + 1) % 2 ** n)
    return got, want


def confirm_ripple(block, check):
    """The stages up to one past the instance that sets the lowest input
    clock, at that clock and one grid step below."""
    masters = routed_masters(block)
    stage = {int(m[1]): c for inst, c in masters.items() if (m := re.match(r"st\[(\d+)\]", inst))}
    slow = int(re.match(r"st\[(\d+)\]", check["set_by"]["instance"])[1])
    cells = [stage[i] for i in range(min(slow + 2, len(stage)))]
    out = {"stages": cells, "condition": COND.name, "runs": {}}
    for label, mhz in (("at", check["lowest_input_mhz"]), ("below", check["lowest_input_mhz"] / STEP)):
        got, want = ripple_counts(cells, 1e-6 / mhz, ROOT / "build" / "slowstage" / block / label)
        out["runs"][label] = {"input_mhz": float(f"{mhz:.6g}"), "pass": got == want,
                              "counts": got, "expected": want}
    return out


def confirm_chain(block, check):
    """The whole 2/3 chain of the routed block at its largest ratio (its
    slowest cell's longest clock period), at that clock and one grid step below."""
    masters = routed_masters(block)
    cells = sorted(set(masters.values()))
    if len(cells) != 1:
        raise ToolError(f"{block}: expected one 2/3 cell in the chain, found {cells}")
    cell, n = cells[0], len(masters)
    word = 2 ** n - 1
    out = {"cell": cell, "cells": n, "word": word, "condition": COND.name, "runs": {}}
    for label, mhz in (("at", check["lowest_input_mhz"]), ("below", check["lowest_input_mhz"] / STEP)):
        got = chain.run_chain(cell_pex(cell, ROOT), COND, [word], n, 1e-6 / mhz,
                              ROOT / "build" / "slowstage" / block / label, subckt=cell)[word]
        out["runs"][label] = {"input_mhz": float(f"{mhz:.6g}"), "pass": len(got) >= 2 and
                              set(got) == {chain.expected_ratio(word, n)}, "ratios": got,
                              "expected": chain.expected_ratio(word, n)}
    return out


CONFIRM = {"ripple8": confirm_ripple, "pdiv": confirm_chain}


def confirm(block):
    """The block's confirmation at the corner whose check states the highest
    lowest input clock (the corners that use COND's figures)."""
    run = (json.loads((ROOT / "reports/blocks.json").read_text())["runs"]).get(f"{block}_ours")
    if not run:
        raise ToolError(f"reports/blocks.json has no run of {block} --lib ours (python -m mcs.flow {block} --lib ours)")
    checks = {c: m["lowest_clock"] for c, m in run["corners"].items()
              if m.get("lowest_clock", {}).get("condition") == COND.name and "lowest_input_mhz" in m["lowest_clock"]}
    if not checks:
        raise ToolError(f"{block}: no corner's lowest-clock check at {COND.name} in reports/blocks.json")
    corner = max(checks, key=lambda c: checks[c]["lowest_input_mhz"])
    res = CONFIRM[block](block, checks[corner])
    res.update({"corner": corner, "set_by": checks[corner]["set_by"],
                "stated_mhz": 1e3 / spec.block(block)["period_ns"]})
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("blocks", nargs="*", default=list(CONFIRM))
    a = ap.parse_args(argv)
    data = json.loads(OUT.read_text()) if OUT.exists() else {}
    data["command"] = "python -m mcs.slowstage"
    for b in a.blocks:
        data[b] = confirm(b)
        r = data[b]["runs"]
        print(f"{b}: at {r['at']['input_mhz']:g} MHz {'PASS' if r['at']['pass'] else 'FAIL'}; "
              f"one step below, {r['below']['input_mhz']:g} MHz: {'passes' if r['below']['pass'] else 'fails'}")
    write_atomic(OUT, json.dumps(data, indent=1) + "\n")
    return 0 if all(data[b]["runs"]["at"]["pass"] for b in a.blocks) else 1


if __name__ == "__main__":
    sys.exit(main())
