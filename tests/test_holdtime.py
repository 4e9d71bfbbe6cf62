"""The low-clock bisection finds the boundary of a pass/fail threshold."""
import pytest

from mcs import holdtime, simulate, spec

COND = holdtime.LEAKIEST   # mos_ff 1.32 V 125 C: dynamic nodes leak fastest


def test_bisection_brackets_the_threshold(monkeypatch):
    limit = 3.3e-5     # a cell that holds for periods up to 33 us
    monkeypatch.setattr(holdtime, "passes", lambda cell, cond, period, net, work: period <= limit)
    f, (lo, hi) = holdtime.lowest_clock("c", COND, "n", lo=1e-9, hi=1e-2, steps=10)
    assert lo <= limit < hi and hi / lo < 1.03 and f == pytest.approx(1 / lo)


def test_static_cell_and_broken_cell(monkeypatch):
    monkeypatch.setattr(holdtime, "passes", lambda *a: True)
    assert holdtime.lowest_clock("c", COND, "n")[0] is None
    monkeypatch.setattr(holdtime, "passes", lambda *a: False)
    with pytest.raises(simulate.SimulationError):
        holdtime.lowest_clock("c", COND, "n")


def test_kit_pmos_leaks_less_with_a_longer_gate_nmos_more(tmp_path):
    """The premise of gate lengths as sizing variables on p devices only."""
    off = holdtime.off_table(tmp_path)
    p = [off["p", l] for l in holdtime.OFF_LENGTHS]
    n = [off["n", l] for l in holdtime.OFF_LENGTHS]
    assert all(a > b for a, b in zip(p, p[1:])), p
    assert all(a < b for a, b in zip(n, n[1:])), n


def test_a_longer_p_gate_on_qb_holds_the_flop_at_a_lower_clock(tmp_path):
    """Post-layout at mos_ff 1.32 V 125 C: with MP4 (QB's pull-up, off while
    Y is precharged) drawn 0.26 um long the flop holds a 3 us period (measured:
    it passes to 6 us), where at 0.13 um QB leaks away (it fails from 1.07 us)."""
    from mcs import build, extract
    cell = "mcs_dfftspc_1"
    for lp3, holds in ((0.13, False), (0.26, True)):
        out = tmp_path / f"lp3_{lp3:g}"
        build.build(cell, {"lp3": lp3}, out)
        pex = extract.extract(out / f"{cell}.gds", cell, out / "pex")
        long = [ln for ln in pex.read_text().splitlines() if ln.startswith("X") and "l=0.13u" not in ln]
        assert [("sg13_lv_pmos" in ln, f"l={lp3:g}u" in ln) for ln in long] == ([(True, True)] if holds else [])
        assert holdtime.passes(cell, COND, 3e-6, pex, out / "run") is holds, lp3


def test_the_keeper_flop_holds_at_its_hold_period(tmp_path):
    """The keeper flop at its recorded sizes, built and extracted afresh,
    passes its bench with the 10 ms clock period it declares, at both 125 C
    conditions (the sizing loop's sign-off demands it)."""
    from mcs import build, extract, netlist
    cell = "mcs_dfftspck_1"
    period = netlist.load(cell).hold_period
    assert period == spec.LOW_CLOCK["hold_period_s"]
    build.build(cell, out=tmp_path)
    pex = extract.extract(tmp_path / f"{cell}.gds", cell, tmp_path / "pex")
    for cond in holdtime.CONDITIONS:
        assert holdtime.passes(cell, cond, period, pex, tmp_path / cond.name), cond.name
