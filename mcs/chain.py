"""A programmable divider chained from mcs_div23_1 cells (Vaucher style),
simulated in one ngspice deck: cell i's CLK is cell i-1's FOUT, its MODIN_B
cell i+1's MODOUT_B, the last cell's MODIN_B is tied low, and the output is
cell 0's MODOUT_B.  n cells divide by 2^n + sum(P_i 2^i).  One deck holds one
chain per program word, so a whole ratio range is one ngspice run.
`run_divider` measures single divider cells (mcs_div45_1) the same way.
`settling` runs the chain of the cell's Verilog model in Icarus from every
start state: how many output periods it divides wrong after power-up.

    python -m mcs.chain [--cells 3] [--netlist build/mcs_div23_1/verify/pex/mcs_div23_1_pex.spice]
    python -m mcs.chain --report     # reports/div23_chain.md
"""
import argparse
import itertools
import json
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from mcs import simulate
from mcs.build import out_dir, write_atomic
from mcs.errors import ToolError
from mcs.netlist import cell_dir

CELL = "mcs_div23_1"
SETTLE = 2   # output periods discarded: the cells start in any state


def pex_netlist(cell=CELL):
    return out_dir(cell) / "verify" / "pex" / f"{cell}_pex.spice"


def _chain(k, words, n, ports, subckt, load_ff):
    """SPICE lines of chain k: n cells, program bits `words` (LSB = cell 0)."""
    lines = []
    for i in range(n):
        node = {"CLK": "clk" if i == 0 else f"f{k}_{i - 1}",
                "P": "vdd" if words >> i & 1 else "0",
                "MODIN_B": "0" if i == n - 1 else f"m{k}_{i + 1}",
                "FOUT": f"f{k}_{i}", "MODOUT_B": f"m{k}_{i}", "VDD": "vdd", "VSS": "0"}
        lines.append(f"X{k}_{i} {' '.join(node[p.upper()] for p in ports)} {subckt}")
    lines.append(f"Cout{k} m{k}_0 0 {load_ff}f")
    return lines


def _swapped(ports, swap):
    """Port order with the two ports of `swap` exchanged: a damaged wiring."""
    ports = list(ports)
    if swap:
        a, b = (ports.index(p) for p in swap)
        ports[a], ports[b] = ports[b], ports[a]
    return ports


def _ratios(netlist, cond, title, lines, outs, ratio_max, period, workdir, edge_ps, settle=SETTLE):
    """One deck of `lines` driven by the input clock; per output node, the
    input clocks between consecutive falling edges after `settle` output periods."""
    edge = edge_ps * 1e-12
    tstop = (settle + 3) * ratio_max * period
    body = [f"Vvdd vdd 0 {cond.vdd}",
            f"Vclk clk 0 PULSE(0 {cond.vdd} {period / 2:.6e} {edge:.6e} {edge:.6e} "
            f"{period / 2 - edge:.6e} {period:.6e})"] + lines
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = simulate.multi_deck(workdir / "chain.cir", title, [netlist], cond, "\n".join(body),
                               edge / 10, tstop, period / 50, [f"v({o})" for o in outs])
    t, *vs = simulate.run_ngspice(deck, tstop)
    res = []
    for v in vs:
        falls = [tc for tc, d in simulate._crossings(t, v, cond.vdd / 2, 0, tstop) if d < 0]
        res.append([int(round(g)) for g in np.diff(falls)[settle:] / period])
    return res


def run_chain(netlist, cond, words, n, period, workdir, *, subckt=CELL, ports=None,
              edge_ps=50.0, load_ff=5.0, swap=None):
    """Input clocks between consecutive falling edges of the output, per
    program word, after SETTLE output periods (n - 1 for a longer chain).  `swap` (a pair of ports) wires
    the cells with those two ports exchanged: a damaged chain for tests."""
    ports = _swapped(ports or simulate.subckt_ports(netlist, subckt), swap)
    lines = []
    for k, w in enumerate(words):
        lines += _chain(k, w, n, ports, subckt, load_ff)
    # from its worst start state a chain of n cells divides wrong for n - 1
    # output periods (reports/div23_chain.md)
    got = _ratios(netlist, cond, f"{n}-cell {subckt} chain", lines,
                  [f"m{k}_0" for k in range(len(words))], 2 ** (n + 1) - 1, period, workdir, edge_ps,
                  max(SETTLE, n - 1))
    return dict(zip(words, got))


def run_divider(netlist, subckt, cond, settings, period, workdir, *, ratio_max, clock="CLK",
                out="FOUT", ports=None, edge_ps=50.0, load_ff=5.0, swap=None):
    """One divider cell per entry of `settings` (port -> 0/1 ties, e.g. the
    modulus control), clocked by the input clock: input clocks between
    consecutive falling edges of `out` per setting.  `swap` as for run_chain."""
    ports = _swapped(ports or simulate.subckt_ports(netlist, subckt), swap)
    lines = []
    for k, ties in enumerate(settings):
        node = {clock: "clk", out: f"o{k}", "VDD": "vdd", "VSS": "0",
                **{p: "vdd" if v else "0" for p, v in ties.items()}}
        lines += [f"X{k} {' '.join(node[p.upper()] for p in ports)} {subckt}", f"Cout{k} o{k} 0 {load_ff}f"]
    return _ratios(netlist, cond, f"{subckt} dividers", lines, [f"o{k}" for k in range(len(settings))],
                   ratio_max, period, workdir, edge_ps)


def expected_ratio(word, n):
    return 2 ** n + word


def _model_tb(cell, n, cases, cycles):
    """A testbench of one n-cell chain of `cell`'s model run once per case
    (word, start): start a tuple of (FOUT, MODOUT_B) per cell, forced with
    the clock low.  It prints `F case edge` at each falling edge of the
    output, edge counted in input rising edges from the start."""
    insts = []
    for i in range(n):
        conns = {"CLK": "clk" if i == 0 else f"f[{i - 1}]", "P": f"p[{i}]",
                 "MODIN_B": "1'b0" if i == n - 1 else f"mb[{i + 1}]", "FOUT": f"f[{i}]", "MODOUT_B": f"mb[{i}]"}
        insts.append(f"  {cell} c{i} ({', '.join(f'.{p}({w})' for p, w in conns.items())});")
    body = []
    for k, (word, start) in enumerate(cases):
        body.append(f"    k = -1; p = {n}'d{word};")
        # forced with the clock low; a fall the forcing makes is not counted
        body.append("    " + " ".join(f"c{i}.fout_r = 1'b{s[0]}; c{i}.modout_b_r = 1'b{s[1]};"
                                      for i, s in enumerate(start)) + " #1;")
        body.append(f"    k = {k}; e = 0; repeat ({cycles}) @(negedge clk);")
    return f"""`timescale 1ns/1ps
module tb;
  reg clk = 0;
  reg [{n - 1}:0] p = 0;
  wire [{n - 1}:0] f, mb;
  integer k = -1, e = 0;
{chr(10).join(insts)}
  always #5 clk = ~clk;
  always @(posedge clk) e = e + 1;
  always @(negedge mb[0]) if (k >= 0) $display("F %0d %0d", k, e);
  initial begin
    @(negedge clk);
{chr(10).join(body)}
    $finish;
  end
endmodule
"""


def model_falls(cell, n, cases, cycles, model_v=None):
    """Per case (word, start), the input rising edges at which the output
    falls, from the chain of `cell`'s Verilog model (`model_v`, default
    cells/<cell>/model.v) in Icarus, logic only."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ToolError("iverilog/vvp not found on PATH")
    model_v = Path(model_v or cell_dir(cell) / "model.v").resolve()
    with tempfile.TemporaryDirectory(prefix="chain_") as work:
        tb = Path(work) / "tb.v"
        tb.write_text(_model_tb(cell, n, cases, cycles))
        subprocess.run(["iverilog", "-o", f"{work}/tb.vvp", str(model_v), str(tb)], check=True,
                       capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", f"{work}/tb.vvp"], capture_output=True, text=True, check=True)
    falls = [[] for _ in cases]
    for k, e in re.findall(r"^F (\d+) (\d+)$", run.stdout, re.M):
        falls[int(k)].append(int(e))
    return falls


def periods_from(falls):
    """Output periods (input clocks) between consecutive falling edges."""
    return [b - a for a, b in zip(falls, falls[1:])]


def settled_after(falls, ratio):
    """Wrong output periods before the chain divides by `ratio` for good
    (None if the last period seen is still wrong)."""
    per = periods_from(falls)
    if not per or per[-1] != ratio:
        return None
    return max((j + 1 for j, g in enumerate(per) if g != ratio), default=0)


def settling(n, cell=CELL, batch=1024):
    """The chain of n cells without reset from every start state of its
    registers (4^n) at every program word: {word: (worst wrong periods, a
    start state giving them, worst input clocks from the start to the
    falling edge that begins the right periods)}."""
    starts = list(itertools.product(itertools.product((0, 1), repeat=2), repeat=n))
    cycles = (max(4, n + 3)) * (2 ** (n + 1) - 1)
    out = {}
    for w in range(2 ** n):
        worst, start, clocks = -1, None, -1
        for b in range(0, len(starts), batch):
            chunk = starts[b:b + batch]
            for s, falls in zip(chunk, model_falls(cell, n, [(w, s) for s in chunk], cycles)):
                k = settled_after(falls, expected_ratio(w, n))
                if k is None:
                    raise ToolError(f"{cell} x{n}, P={w}, start {s}: no right period in {cycles} cycles: {falls}")
                if k > worst:
                    worst, start = k, s
                clocks = max(clocks, falls[k])
        out[w] = (worst, start, clocks)
    return out


SETTLING_CELLS = (2, 3, 4, 5, 6)   # chain lengths whose settling the report states (pdiv: 6)


def report():
    """reports/div23_chain.md and .json: how many output periods a chain of
    mcs_div23_1 (no reset) divides wrong from its worst start state (the
    Verilog model, every start state and program word)."""
    data = {"command": "python -m mcs.chain --report", "settling": {},
            # no 2/3 cell with reset is drawn (docs/holding_cells.md): nothing to measure from reset
            "from_reset_pass": False}
    for n in SETTLING_CELLS:
        res = settling(n)
        worst = max(res.values(), key=lambda r: r[0])
        data["settling"][n] = {"worst_wrong_periods": worst[0], "worst_start": worst[1],
                               "right_from_input_clock": max(r[2] for r in res.values())}
    s = data["settling"]
    lines = ["# The 2/3 chain without reset: how long it takes to divide right", "",
             f"Made by `{data['command']}` (mcs/chain.py): the chain of mcs_div23_1's Verilog model in "
             "Icarus, from each of the 4^n start states of its registers at every program word; the output "
             "periods that are wrong before it divides by 2^n + P for good, and the latest input clock from "
             "which it does.", "",
             "| cells | worst wrong output periods | right from input clock | a worst start (FOUT, MODOUT_B per cell) |",
             "|---|---|---|---|"]
    lines += [f"| {k} | {v['worst_wrong_periods']} | {v['right_from_input_clock']} | {v['worst_start']} |"
              for k, v in s.items()]
    lines += ["", f"A chain of {max(s)} cells, as pdiv's, divides wrong for up to "
              f"{s[max(s)]['worst_wrong_periods']} output periods after power-up, and in gate-level simulation its "
              "models stay X until their state is forced (flow/pdiv/tb.v forces it). A 2/3 cell with reset is "
              "designed but not drawn (docs/holding_cells.md; the unmet list's `brief:div23_reset`)."]
    root = simulate.ROOT / "reports"
    write_atomic(root / "div23_chain.md", "\n".join(lines) + "\n")
    write_atomic(root / "div23_chain.json", json.dumps(data, indent=1) + "\n")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", type=int, default=3)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--period", type=float, default=1e-9)
    ap.add_argument("--report", action="store_true",
                    help="reports/div23_chain.md: the settling of the chain's model from every start state")
    a = ap.parse_args(argv)
    if a.report:
        report()
        return 0
    netlist = Path(a.netlist) if a.netlist else pex_netlist()
    ok = True
    for cond in (simulate.SIX_CONDITIONS[0], simulate.SIX_CONDITIONS[3]):
        words = range(2 ** a.cells)
        got = run_chain(netlist, cond, words, a.cells, a.period,
                        out_dir(CELL) / "chain" / f"{cond.name}_{a.period:g}")
        for w in words:
            good = len(got[w]) >= 2 and set(got[w]) == {expected_ratio(w, a.cells)}
            ok &= good
            print(f"{cond.name:20s} P={w:0{a.cells}b} divide by {expected_ratio(w, a.cells):2d}: "
                  f"{got[w]} {'pass' if good else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
