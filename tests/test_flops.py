"""Flip-flops on their extracted netlists: the bench must catch D and CLK
swapped, the divide-by-2's bench a feedback from the wrong node, and the reset
flop must reset with the clock held either way and clock correctly after
release."""
import shutil

import pytest

from mcs import build, extract, golden, netlist, simulate
from mcs.netlist import CELLS, cell_dir

FLOPS = sorted(p.name for p in CELLS.iterdir() if {"D", "CLK"} <= set(netlist.load(p.name).ports))
RESET_FLOPS = [c for c in FLOPS if "RESET_B" in netlist.load(c).ports]
DIV2 = "mcs_div2tspc_1"
# the sign-off conditions plus the other corners: the reset must work at all of them
ALL_CORNERS = simulate.SIX_CONDITIONS + [simulate.Condition("mos_ff", 1.32, -40), simulate.Condition("mos_ff", 1.32, 125),
                                         simulate.Condition("mos_sf", 1.2, 25), simulate.Condition("mos_fs", 1.2, 25)]


@pytest.fixture(scope="module")
def pex(tmp_path_factory):
    """cell -> its layout built afresh and extracted (Magic, coupling capacitance)."""
    cache = {}

    def get(cell):
        if cell not in cache:
            out = tmp_path_factory.mktemp(cell)
            build.build(cell, out=out)
            cache[cell] = extract.extract(out / f"{cell}.gds", cell, out / "pex")
        return cache[cell]
    return get


@pytest.mark.parametrize("cell", FLOPS)
def test_d_and_clk_swapped_fails_the_sequence(cell, pex, tmp_path):
    net = pex(cell)
    bench = simulate.cell_bench(cell)
    goldens = simulate.signoff_goldens(cell_dir(cell) / "model.v", cell, bench)
    ports = simulate.subckt_ports(net, cell)
    swapped = [{"D": "CLK", "CLK": "D"}.get(p, p) for p in ports]
    cond = simulate.SIX_CONDITIONS[0]
    ok = simulate.run_signoff(net, cell, ports, cond, bench, 1e-9, tmp_path / "ok")
    bad = simulate.run_signoff(net, cell, swapped, cond, bench, 1e-9, tmp_path / "bad")
    assert simulate.check_signoff(ok, goldens).ok
    assert not simulate.check_signoff(bad, goldens).ok


def test_div2_fed_back_from_q_fails_the_sequence(pex, tmp_path, monkeypatch):
    """Its layout toggles; the same flop with its first stage gated by Q
    instead of QB holds its state, which neither start state's golden allows."""
    bench = simulate.cell_bench(DIV2)
    goldens = simulate.signoff_goldens(cell_dir(DIV2) / "model.v", DIV2, bench)
    cond = simulate.SIX_CONDITIONS[0]
    good = pex(DIV2)
    assert simulate.check_signoff(simulate.run_signoff(good, DIV2, None, cond, bench, 1e-9, tmp_path / "ok"), goldens).ok
    copy = tmp_path / "cells" / DIV2
    shutil.copytree(cell_dir(DIV2), copy)
    src = (copy / "netlist.py").read_text()
    bad_src = src.replace('"a",  "QB",  "VDD"', '"a",  "Q",   "VDD"').replace('"X",  "QB",  "VSS"', '"X",  "Q",   "VSS"')
    (copy / "netlist.py").write_text(bad_src)
    monkeypatch.setattr(netlist, "CELLS", copy.parent)
    net = netlist.load(DIV2)
    assert net.device("MP1").g == net.device("MN1").g == "Q"
    bad = tmp_path / f"{DIV2}.spice"
    bad.write_text(netlist.spice(net))
    assert not simulate.check_signoff(simulate.run_signoff(bad, DIV2, None, cond, bench, 1e-9, tmp_path / "bad"),
                                      goldens).ok


def reset_bench(clk, reset_b, d):
    """CLK, RESET_B and D as plain inputs, one bit per period, Q sampled at the
    end of each period: the clock can be held while the reset comes and goes.
    D changes only where CLK falls or stays, so no bit races a rising edge."""
    bits = lambda s: [int(c) for c in s]
    return golden.Bench(clock=None, inputs={"CLK": bits(clk), "RESET_B": bits(reset_b), "D": bits(d)},
                        outputs=("Q",), sample="fall", window=None, divide={})


RESET_CASES = {   # name -> (bench, Q the model gives from period 1 on)
    # Q = 1, reset while CLK stays high, release while it is still high (Q must
    # stay 0 with D = 1), then rising edges take 1, 0, 1
    "clk_high": (reset_bench("01111010101", "11001111111", "11111110011"), [1, 0, 0, 0, 0, 1, 1, 0, 0, 1]),
    # Q = 1, reset while CLK stays low, release while it is still low, then 1, 0, 1
    "clk_low": (reset_bench("01000010101", "11100111111", "11111110011"), [1, 1, 0, 0, 0, 1, 1, 0, 0, 1]),
}


@pytest.mark.parametrize("cell", RESET_FLOPS)
@pytest.mark.parametrize("case", RESET_CASES)
def test_reset_with_clock_held_then_clocks_after_release(cell, case, pex, tmp_path):
    bench, q = RESET_CASES[case]
    goldens = simulate.signoff_goldens(cell_dir(cell) / "model.v", cell, bench)
    assert goldens["at_launch"][0]["Q"][1:] == q     # the model itself resets and clocks as meant
    res = simulate.run_conditions(pex(cell), cell, None, ALL_CORNERS, bench, 1e-9, tmp_path, jobs=2)
    checks = {r.cond.name: simulate.check_signoff(r, goldens) for r in res}
    assert not {name: c.mismatches for name, c in checks.items() if not c.ok}
