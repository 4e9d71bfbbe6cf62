"""Every worst, least or greatest value the characterisers write to the
Liberty, on unequal inputs in both orders (issue 25): each fails when min
and max change places.  The case of issue 25 is a deliberate test bug:
test_case_fastest_edge_instead_of_slowest_is_caught loads a copy of
mcs/arcs.py whose delay_point keeps the fastest delay of each kind, and the
check below must reject it.  And the bench cells' characteriser re-run at
one table point of every cell reproduces the committed data, so a change
of the measuring code that moves a result shows."""
import importlib.util
import json

import pytest

from mcs import arcs, characterise, crosscheck, spec
from mcs.simulate import corner_condition

BENCH_CELLS = [c for c, i in spec.CELLS.items() if i["kind"] == "bench"]


def slowest_holds(mod):
    """mod.slowest on edges of unequal delay and transition, in both orders."""
    edges = [(1.0e-10, 5e-11, 1), (2.0e-10, 3e-11, 1), (1.5e-10, 4e-11, -1), (0.5e-10, 6e-11, -1)]
    want = {"Y:cell_rise": 0.2, "Y:rise_transition": 0.05, "Y:cell_fall": 0.15, "Y:fall_transition": 0.06}
    for order in (edges, edges[::-1]):
        got = mod.slowest({"Y": order}, "test")
        if any(abs(got[k] - v) > 1e-12 for k, v in want.items()):
            return False
    return True


def test_slowest_edge_of_each_kind_is_kept():
    assert slowest_holds(arcs)


def test_case_fastest_edge_instead_of_slowest_is_caught(tmp_path):
    """A DELIBERATE TEST BUG: the one-line change of issue 25 (max -> min in
    the slowest delay of each kind) in a copy of mcs/arcs.py."""
    src = (spec.ROOT / "mcs" / "arcs.py").read_text()
    line = 'out[f"{port}:cell_{key}"] = max(d for d, _ in got) * 1e9'
    assert src.count(line) == 1
    path = tmp_path / "arcs.py"
    path.write_text(src.replace(line, line.replace("max(", "min(")))
    s = importlib.util.spec_from_file_location("mcs._arcs_with_a_test_bug", path)
    mutant = importlib.util.module_from_spec(s)
    mutant.__package__ = "mcs"
    s.loader.exec_module(mutant)
    assert not slowest_holds(mutant)


def test_largest_pin_cap_is_kept():
    caps = [{"A": 0.002, "CLK": 0.003}, {"A": 0.004, "CLK": 0.001}]
    for order in (caps, caps[::-1]):
        assert arcs.largest_caps(order) == {"A": 0.004, "CLK": 0.003}


def test_flop_delay_is_the_slowest_phase_each_kind_alone():
    pairs = [(0.076, 0.061), (0.034, 0.069)]
    for order in (pairs, pairs[::-1]):
        assert characterise.slowest_pair(order) == (0.076, 0.069)


def test_leakage_is_the_greatest_over_histories():
    for order in ([3.0, 7.0], [7.0, 3.0]):
        assert characterise.greatest({"!CLK&D&Q": order}) == {"!CLK&D&Q": 7.0}


def test_crosscheck_reference_is_the_slowest_stimulus():
    a = {"cell_rise": 1.0, "cell_fall": 4.0, "rise_transition": 2.0, "fall_transition": 3.0}
    b = {"cell_rise": 2.0, "cell_fall": 3.0, "rise_transition": 1.0, "fall_transition": 5.0}
    for order in ([a, b], [b, a]):
        assert crosscheck.slowest_of(order) == {"cell_rise": 2.0, "cell_fall": 4.0, "rise_transition": 2.0,
                                                "fall_transition": 5.0}


def test_constraint_boundary_is_above_the_last_failing_point():
    """A capture search's boundary lies above the largest separation that
    failed (a pass below a failure is noise), wherever the failures lie."""
    ref, late = 1.0, 2.0     # late: CLK->Q pushed out past the criterion
    grid = (0.0, 0.1, 0.2, 0.3)
    for ds, want in (((late, 1.0, late, 1.0), (0.2, 0.3)), ((None, late, 1.0, 1.0), (0.1, 0.2)),
                     ((late, None, 1.0, 1.0), (0.1, 0.2))):
        assert characterise.boundary(list(zip(grid, ds)), ref) == want, ds


@pytest.mark.parametrize("cell", BENCH_CELLS)
def test_bench_cell_point_reproduces_committed_data(cell, tmp_path):
    """The first table point (fastest slew, lightest load) at typ re-run by
    the characteriser's code reproduces lib/char: a change of that code that
    moves a result (the slowest edge taken as the fastest, a bench edited)
    leaves the committed data behind and fails here."""
    c = arcs.Cell(cell)
    data = json.loads((spec.ROOT / "lib" / "char" / f"{cell}_typ.json").read_text())
    out = arcs.timed_point(c, corner_condition("typ"), data["slews"][0], data["loads"][0], tmp_path)
    rnd = lambda x: float(f"{x:.5g}")
    for k, rows in data["tables"].items():
        assert rnd(out[k]) == rows[0][0], (k, out[k], rows[0][0])
    assert rnd(out["internal_energy"]) == data["internal_energy"][0][0]


def test_flop_steadiness_gate_at_and_past_its_limit():
    """The delay runs' two pairs of a phase must agree within STEADY, delay
    and transition each, either way."""
    lim = characterise.STEADY
    for k in range(2):
        for sign in (1, -1):
            near, past = [1.0, 1.0], [1.0, 1.0]
            near[k], past[k] = 1 + sign * lim * 0.99, 1 + sign * lim * 1.01
            assert characterise.steady((1.0, 1.0), tuple(near))
            assert not characterise.steady((1.0, 1.0), tuple(past))
