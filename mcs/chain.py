"""A programmable divider chained from mcs_div23_1 cells (Vaucher style),
simulated in one ngspice deck: cell i's CLK is cell i-1's FOUT, its MODIN_B
cell i+1's MODOUT_B, the last cell's MODIN_B is tied low, and the output is
cell 0's MODOUT_B.  n cells divide by 2^n + sum(P_i 2^i).  One deck holds one
chain per program word, so a whole ratio range is one ngspice run.
`run_divider` measures single divider cells (mcs_div45_1) the same way.

    python -m mcs.chain [--cells 3] [--netlist build/mcs_div23_1/verify/pex/mcs_div23_1_pex.spice]
"""
import argparse
from pathlib import Path

import numpy as np

from mcs import simulate
from mcs.build import out_dir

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


def _ratios(netlist, cond, title, lines, outs, ratio_max, period, workdir, edge_ps):
    """One deck of `lines` driven by the input clock; per output node, the
    input clocks between consecutive falling edges after SETTLE output periods."""
    edge = edge_ps * 1e-12
    tstop = (SETTLE + 3) * ratio_max * period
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
        res.append([int(round(g)) for g in np.diff(falls)[SETTLE:] / period])
    return res


def run_chain(netlist, cond, words, n, period, workdir, *, subckt=CELL, ports=None,
              edge_ps=50.0, load_ff=5.0, swap=None):
    """Input clocks between consecutive falling edges of the output, per
    program word, after SETTLE output periods.  `swap` (a pair of ports) wires
    the cells with those two ports exchanged: a damaged chain for tests."""
    ports = _swapped(ports or simulate.subckt_ports(netlist, subckt), swap)
    lines = []
    for k, w in enumerate(words):
        lines += _chain(k, w, n, ports, subckt, load_ff)
    got = _ratios(netlist, cond, f"{n}-cell {subckt} chain", lines,
                  [f"m{k}_0" for k in range(len(words))], 2 ** (n + 1) - 1, period, workdir, edge_ps)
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", type=int, default=3)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--period", type=float, default=1e-9)
    a = ap.parse_args(argv)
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
