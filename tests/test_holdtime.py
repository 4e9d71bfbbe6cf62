"""The lowest clock: the grid bisection finds the boundary, the phase-covering
bench finds what a bench with data changing only while CLK is low misses,
and a plain deck written here (not the sign-off bench code) re-measures the
committed figure of one flop as a divide-by-2."""
import json
import re

import numpy as np
import pytest

from mcs import holdtime, simulate, spec
from mcs.extract import cell_pex
from mcs.simulate import ROOT

COND = holdtime.LEAKIEST   # mos_ff 1.32 V 125 C: dynamic nodes leak fastest
FLOP = "mcs_dfftspc_1"


def test_grid_is_the_spec_grid():
    g = holdtime.grid()
    n = spec.LOW_CLOCK["grid_per_decade"]
    assert g[0] == spec.LOW_CLOCK["grid_lo_s"] and g[-1] == pytest.approx(spec.LOW_CLOCK["hold_period_s"])
    assert len(g) == n * round(np.log10(g[-1] / g[0])) + 1
    assert all(1.11 < b / a < 1.14 for a, b in zip(g, g[1:]))


def test_bisection_brackets_the_threshold_on_the_grid(monkeypatch):
    limit = 3.3e-5     # a cell that holds for periods up to 33 us
    monkeypatch.setattr(holdtime, "run", lambda cell, cond, period, net, work: (period <= limit, ["x"]))
    f, (lo, hi), why = holdtime.lowest_clock("c", COND, "n")
    g = holdtime.grid()
    assert lo in g and hi in g and g.index(hi) == g.index(lo) + 1      # adjacent grid points
    assert lo <= limit < hi and f == pytest.approx(1 / lo) and why == ["x"]


def test_static_cell_and_broken_cell(monkeypatch):
    monkeypatch.setattr(holdtime, "run", lambda *a: (True, []))
    assert holdtime.lowest_clock("c", COND, "n")[0] is None
    monkeypatch.setattr(holdtime, "run", lambda *a: (False, ["sequence"]))
    with pytest.raises(simulate.SimulationError):
        holdtime.lowest_clock("c", COND, "n")


def test_kit_pmos_leaks_less_with_a_longer_gate_nmos_more(tmp_path):
    """The premise of gate lengths as sizing variables on p devices only."""
    off = holdtime.off_table(tmp_path)
    p = [off["p", l] for l in holdtime.OFF_LENGTHS]
    n = [off["n", l] for l in holdtime.OFF_LENGTHS]
    assert all(a > b for a, b in zip(p, p[1:])), p
    assert all(a < b for a, b in zip(n, n[1:])), n


def test_longer_p_gates_hold_the_flop_at_a_lower_clock(tmp_path):
    """Post-layout at mos_ff 1.32 V 125 C on the phase-covering bench: with
    the p gates its netlist names (stage 1's stack, QB's pull-up) drawn
    0.26 um long the flop holds a 0.5 us period (measured: to 0.89 us), where
    at 0.13 um X leaks up once D falls after the edge (it fails from 0.2 us)."""
    from mcs import build, extract
    for lp, holds in ((0.13, False), (0.26, True)):
        out = tmp_path / f"lp_{lp:g}"
        build.build(FLOP, {"lp1": lp, "lp3": lp}, out)
        pex = extract.extract(out / f"{FLOP}.gds", FLOP, out / "pex")
        longs = [ln for ln in pex.read_text().splitlines() if ln.startswith("X") and "l=0.13u" not in ln]
        assert all("sg13_lv_pmos" in ln and f"l={lp:g}u" in ln for ln in longs) and (len(longs) == 3) is holds
        assert holdtime.passes(FLOP, COND, 5e-7, pex, out / "run") is holds, lp


def _committed(cell):
    return json.loads((ROOT / "lib" / "char" / f"{cell}_fmin.json").read_text())


def test_data_only_while_clk_is_low_hides_the_failure(tmp_path):
    """The flop passes its sequence at a 1 us period (1 MHz) at mos_ff 1.32 V
    125 C when D changes only on the falling edge, as the old bench drove
    it; the phase-covering bench fails it there (D falling after the rising
    edge, and as a divide-by-2), and its committed lowest clock lies above
    1 MHz."""
    period = 1e-6
    pex = cell_pex(FLOP, ROOT)
    bench = simulate.cell_bench(FLOP)
    goldens = simulate.signoff_goldens(ROOT / "cells" / FLOP / "model.v", FLOP, bench)
    gear = tmp_path / "gear.spice"
    gear.write_text(f".options method=gear\n.include {pex}\n")
    low_only = simulate.run_bench(gear, FLOP, simulate.subckt_ports(pex, FLOP), COND, bench, period, tmp_path / "low")
    assert simulate.check_bench(low_only, goldens["at_fall"]).ok
    ok, failing = holdtime.run(FLOP, COND, period, pex, tmp_path / "phases")
    assert not ok and "divide_by_2" in failing and "at_fall" not in failing, failing
    assert _committed(FLOP)["mhz"][COND.name] > 1 / period / 1e6


INV = re.compile(r"^\.subckt sg13g2_inv_1\b.*?^\.ends", re.S | re.M | re.I)


def _divide_by_2_deck(path, pex, period, cycles=12, cell=FLOP, cond=COND):
    """A plain deck: the flop's Q through the kit's inverter to D (a reset
    held inactive), a clock with 50 ps ramps written point by point here,
    Gear integration; v(q) written out."""
    kit = simulate.pdk_paths()["stdcells"].read_text()
    vdd = cond.vdd
    nets = {"CLK": "ck", "D": "d", "Q": "q", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    ports = " ".join(nets[p] for p in simulate.subckt_ports(pex, cell))
    clock = " ".join(f"{t!r} {v}" for k in range(cycles) for t, v in (
        ((k + 0.5) * period, 0), ((k + 0.5) * period + 50e-12, vdd), ((k + 1) * period, vdd),
        ((k + 1) * period + 50e-12, 0)))
    path.write_text(f"""* {cell} as a divide-by-2, {cond.name}, period {period:g}
.options method=gear
.include {pex}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
{INV.search(kit).group(0)}
Vdd vdd 0 {vdd}
Vck ck 0 PWL(0 0 {clock})
Xff {ports} {cell}
Xinv d q vdd 0 sg13g2_inv_1
Cq q 0 5f
.tran 5p {cycles * period} 0 {period / 200}
.control
set wr_singlescale
run
wrdata out.txt v(q)
.endc
.end
""")


def _divides(tmp_path, pex, period, cell=FLOP, cond=COND):
    """True if Q alternates, at a logic level, just before each rising edge from the third on."""
    work = tmp_path / f"{cell}_{cond.name}_{period:.3e}"
    work.mkdir()
    _divide_by_2_deck(work / "div2.cir", pex, period, cell=cell, cond=cond)
    t, q = simulate.run_ngspice(work / "div2.cir", 12 * period)
    qs = np.interp([(k + 0.5) * period - 60e-12 for k in range(2, 12)], t, q) / cond.vdd
    bits = [1 if x > 0.75 else 0 if x < 0.25 else None for x in qs]
    return None not in bits and all(a != b for a, b in zip(bits, bits[1:]))


def test_committed_lowest_clock_agrees_with_a_plain_divide_by_2_deck(tmp_path):
    """The committed figure at mos_ff 1.32 V 125 C, where the divide-by-2 use
    decides it, within one grid step either way: the plain deck divides one
    step below the committed passing period and fails one step above the
    committed failing one."""
    d = _committed(FLOP)
    lo, hi = d["bracket"][COND.name]
    assert "divide_by_2" in d["fails"][COND.name]
    g = holdtime.grid()
    pex = cell_pex(FLOP, ROOT)
    assert _divides(tmp_path, pex, g[g.index(lo) - 1])
    assert not _divides(tmp_path, pex, g[g.index(hi) + 1])
