"""The low-clock bisection finds the boundary of a pass/fail threshold."""
import pytest

from mcs import holdtime, simulate

COND = holdtime.CONDITIONS[0]


def test_bisection_brackets_the_threshold(monkeypatch):
    limit = 3.3e-5     # a cell that holds for periods up to 33 us
    monkeypatch.setattr(holdtime, "passes", lambda cell, cond, period, net: period <= limit)
    f, (lo, hi) = holdtime.lowest_clock("c", COND, "n", lo=1e-9, hi=1e-2, steps=10)
    assert lo <= limit < hi and hi / lo < 1.03 and f == pytest.approx(1 / lo)


def test_static_cell_and_broken_cell(monkeypatch):
    monkeypatch.setattr(holdtime, "passes", lambda *a: True)
    assert holdtime.lowest_clock("c", COND, "n")[0] is None
    monkeypatch.setattr(holdtime, "passes", lambda *a: False)
    with pytest.raises(simulate.SimulationError):
        holdtime.lowest_clock("c", COND, "n")
