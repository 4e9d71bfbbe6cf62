"""The general bench (docs/bench.md): spec, golden model from several start
states, several inputs and outputs on real ngspice runs."""
import itertools
from dataclasses import replace
from pathlib import Path

import pytest

from mcs import netlist as nl
from mcs import spec
from mcs.errors import InputError
from mcs.golden import SEQ10, Bench, expected, make_bench
from mcs.simulate import (Condition, SeqResult, cell_bench, check_bench, check_signoff, run_bench,
                          run_sequence, run_signoff, signoff_goldens, variants, write_deck)

CELLS = Path(__file__).resolve().parents[1] / "cells"
FLOP = "mcs_dfftspc_1"
NAND = "mcs_nc2_nand2_1"
TT = Condition("mos_tt", 1.2, 25)
BENCHED = [FLOP] + sorted(c.name for c in CELLS.iterdir() if (c / "model.v").exists()
                          and nl.load(c.name).bench is not None)


def test_default_bench_is_the_flops():
    assert make_bench(None) == Bench() == replace(Bench(), inputs={"D": SEQ10})
    assert cell_bench(FLOP) == Bench()


@pytest.mark.parametrize("spec", [{"sample": "middle"}, {"launch": "low"}, {"colour": 1},
                                  {"inputs": {"A": [0, 1], "B": [0]}}, {"inputs": {"A": [0, 2]}},
                                  {"outputs": []}])
def test_bad_spec_named(spec):
    with pytest.raises(InputError, match="here.py"):
        make_bench(spec, "here.py")


@pytest.mark.parametrize("cell", BENCHED)
def test_every_clocked_cell_bench_exercises_its_inputs(cell):
    """Each input takes both values in both states of every other input, and
    the model's outputs change (a stuck output would pass nothing)."""
    b = cell_bench(cell)
    if b.inputs:     # a divider has none: its clock is its input
        rows = set(zip(*b.inputs.values()))
        assert rows == set(itertools.product((0, 1), repeat=len(b.inputs))), rows
    for g in expected(CELLS / cell / "model.v", cell, b):
        for p, q in g.items():
            assert {0, 1} <= set(q), (p, q)


def test_golden_from_each_start_state():
    """A bench with start states has a pre-roll cycle (inputs at their first
    bit), and the state is forced after its edge: a flop sampled before its
    edges shows X first, then its start state; the two runs differ only there."""
    b = make_bench({"sample": "rise", "init": {"q_r": [0, 1]}})
    assert b.cycles == len(SEQ10) + 1 and b.inputs["D"] == SEQ10[:1] + SEQ10
    g0, g1 = expected(CELLS / FLOP / "model.v", FLOP, b)
    assert g0["Q"][:2] == [None, 0] and g1["Q"][:2] == [None, 1]
    assert g0["Q"][2:] == g1["Q"][2:] == SEQ10[:-1]
    fake = SeqResult(TT, 1e-9, None, 0, 0, 0, outs={"Q": [0, 1] + SEQ10[:-1]})
    assert check_bench(fake, [g0, g1]).ok
    fake.outs["Q"] = [0, 1, 1] + SEQ10[1:-1]
    chk = check_bench(fake, [g0, g1])
    assert not chk.ok and chk.mismatches == [(2, 0, 1)]


def test_a_cell_without_reset_may_start_in_any_state():
    """The 2/3 cell's first edge may leave any (FOUT, MODOUT_B), even (1, 1),
    which no state before an edge with MODIN_B = 0 leads to: every state is a
    start after the pre-roll edge (docs/bench.md)."""
    cell = "mcs_div23_1"
    b = cell_bench(cell)
    starts = {(g["FOUT"][0], g["MODOUT_B"][0]) for g in expected(CELLS / cell / "model.v", cell, b)}
    assert starts == set(itertools.product((0, 1), repeat=2))


def test_several_outputs_report_the_port():
    g = [{"Q": [0, 1], "QB": [1, 0]}]
    r = SeqResult(TT, 1e-9, None, 0, 0, 0, outs={"Q": [0, 1], "QB": [1, 1]})
    chk = check_bench(r, g)
    assert not chk.ok and chk.mismatches == [("QB", 1, 0, 1)]


@pytest.fixture(scope="module")
def nand(tmp_path_factory):
    path = tmp_path_factory.mktemp("net") / f"{NAND}.spice"
    path.write_text(nl.spice(nl.load(NAND)))
    return path


def test_two_input_stage_prelayout(nand, tmp_path):
    b = cell_bench(NAND)
    r = run_bench(nand, NAND, None, TT, b, 1e-9, tmp_path)
    assert check_bench(r, expected(CELLS / NAND / "model.v", NAND, b)).ok, r.outs
    assert set(r.e_in) == {"A", "B"} and all(e > 0 for e in r.e_in.values())
    assert r.e_d == pytest.approx(sum(r.e_in.values()))
    assert r.rise and r.fall and all(10e-12 < t < 400e-12 for t in r.rise + r.fall)


def test_two_input_stage_with_an_input_stuck_fails(nand, tmp_path):
    """The sequence sees each input: A held high instead of driven must fail."""
    b = cell_bench(NAND)
    stuck = replace(b, inputs={"B": b.inputs["B"]}, ties={"A": 1})
    r = run_bench(nand, NAND, None, TT, stuck, 1e-9, tmp_path)
    assert not check_bench(r, expected(CELLS / NAND / "model.v", NAND, b)).ok


def test_run_sequence_is_the_default_bench(tmp_path):
    path = tmp_path / f"{FLOP}.spice"
    path.write_text(nl.spice(nl.load(FLOP)))
    a = run_sequence(path, FLOP, None, TT, SEQ10, 1e-9, tmp_path / "a")
    b = run_bench(path, FLOP, None, TT, Bench(), 1e-9, tmp_path / "b")
    assert a.q == b.q == SEQ10 and a.e_total == pytest.approx(b.e_total, rel=1e-6)


def test_stage_delays_count_both_clock_edges(tmp_path):
    """A PC stage (launched on rising edges, sampled at next_rise) rises after
    the falling edge it evaluates on: timed from that edge, not as a flop."""
    cell = "mcs_pc_inv_1"
    path = tmp_path / f"{cell}.spice"
    path.write_text(nl.spice(nl.load(cell)))
    r = run_bench(path, cell, None, TT, cell_bench(cell), 1e-9, tmp_path / "sim")
    assert r.rise and r.fall and max(r.rise + r.fall) < 250e-12, (r.rise, r.fall)


# ---------------------------------------------------------------- data at every phase

def test_a_flops_placements_cover_the_cycle_between_capturing_edges():
    """Five placements from the hold guard after one capturing edge to the
    setup guard before the next (50 % to 50 %), and the divide-by-2 use."""
    T = 1e-9
    v = variants(Bench(), T)
    g_h, g_s = spec.SIGNOFF["hold_guard_ps"] * 1e-12, spec.SIGNOFF["setup_guard_ps"] * 1e-12
    assert [x.label for x in v] == ["after_rise", "mid_high", "at_fall", "mid_low", "before_rise", "divide_by_2"]
    shifts = [x.shift["D"] for x in v[:5]]
    assert shifts == pytest.approx([-T / 2 + g_h, -T / 4, 0, T / 4, T / 2 - g_s])
    assert [x.timed for x in v] == [False, False, True, False, False, False]
    div = v[-1].bench
    assert div.inputs == {} and div.feedback == {"D": "Q"} and div.init == {"D": [0, 1]}
    # at a short period the guards stop at a quarter period
    short = [x.shift["D"] for x in variants(Bench(), 4e-10)[:5]]
    assert short[0] == pytest.approx(-1e-10) and short[-1] == pytest.approx(1e-10)


def _pwl_points(deck, source):
    line = next(l for l in deck.splitlines() if l.startswith(source + " "))
    nums = [float(x) for x in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return list(zip(nums[0::2], nums[1::2]))


@pytest.mark.parametrize("period", [1e-9, 1e-2])
def test_deck_edges_keep_their_place_at_any_period(period, tmp_path):
    """At a 10 ms period the after-rise data edge still starts the hold guard
    after the clock's 50 % point, and every clock edge is the bench's ramp
    (7-digit times put them 1 ns off there, onto the clock edge; a PULSE
    clock's own breakpoints stalled ngspice at its last edge)."""
    insts = variants(Bench(), period)
    edge = 50e-12
    write_deck(tmp_path / "d.cir", tmp_path / "n.spice", FLOP, ["CLK", "D", "Q", "VDD", "VSS"], TT,
               insts, period, 5, edge)
    deck = (tmp_path / "d.cir").read_text()
    assert "PULSE" not in deck
    clk = _pwl_points(deck, "Vclk0")
    rises = [(t0, t1) for (t0, v0), (t1, v1) in zip(clk, clk[1:]) if v0 == 0 and v1 > 0]
    assert len(rises) == Bench().cycles + 1
    for k, (t0, t1) in enumerate(rises):
        assert t0 == pytest.approx(period / 2 + k * period, rel=1e-13)
        assert t1 - t0 == pytest.approx(edge, rel=1e-6)
    d = _pwl_points(deck, "Vin0_d")[1:]
    g_h = spec.SIGNOFF["hold_guard_ps"] * 1e-12
    t_clk50 = rises[0][0] + edge / 2
    t_d50 = d[0][0] + edge / 2
    assert t_d50 - t_clk50 == pytest.approx(g_h, rel=1e-6)


def test_a_stage_is_placed_within_its_launch_half_and_a_buffer_on_its_edges():
    nc = cell_bench("mcs_nc_inv_1")       # launched on the falling edge, input held while CLK is high
    pc = cell_bench("mcs_pc_inv_1")       # launched on the rising edge
    T = 1e-9
    assert [(x.label, x.shift["A"]) for x in variants(nc, T)] == [
        ("after_fall", pytest.approx(1e-10)), ("mid_low", pytest.approx(T / 4)), ("before_rise", pytest.approx(3e-10))]
    assert [x.label for x in variants(pc, T)] == ["after_rise", "mid_high", "before_fall"]
    assert [(x.label, x.shift) for x in variants(cell_bench("mcs_clkbuf_1"), T)] == [("at_launch", {"A": 0.0})]
    assert [x.label for x in variants(cell_bench("mcs_div2tspc_1"), T)] == ["sequence"]


@pytest.mark.parametrize("spec_", [{"window": "sometimes"}, {"divide": {"A": "Q"}}, {"divide": {"D": "QB"}},
                                   {"feedback": {"D": "Q"}}, {"clock": None, "window": "cycle", "divide": {}}])
def test_bad_window_or_divide_named(spec_):
    with pytest.raises(InputError, match="here.py"):
        make_bench(spec_, "here.py")


def test_divide_by_2_golden_alternates_from_either_start():
    gs = signoff_goldens(CELLS / FLOP / "model.v", FLOP, Bench())
    assert gs["divide_by_2"] == [{"Q": [(s + i) % 2 for i in range(len(SEQ10) + 1)]} for s in (0, 1)]
    assert all(gs[k] == [{"Q": SEQ10}] for k in gs if k != "divide_by_2")


def test_each_placement_is_its_own_instance_and_the_worst_decides(tmp_path):
    """One deck, an instance per placement with its own sources: every
    placement of the schematic flop passes at tt; the run's energy is the
    largest placement's, its delays the timed placement's; the clock
    driver's energy exceeds its ramps' charge (the Miller charge after
    them is counted)."""
    path = tmp_path / f"{FLOP}.spice"
    path.write_text(nl.spice(nl.load(FLOP)))
    b = cell_bench(FLOP)
    r = run_signoff(path, FLOP, None, TT, b, 1e-9, tmp_path / "sim")
    deck = r.deck.read_text()
    assert deck.count("\nXdut") == len(r.runs) == 6 and deck.count("\nVclk") == 6
    assert check_signoff(r, signoff_goldens(CELLS / FLOP / "model.v", FLOP, b)).ok
    assert r.e_total == max(x.e_total for k, x in r.runs.items() if k != "divide_by_2")
    assert r.t_rise == r.runs["at_fall"].t_rise and r.t_fall == r.runs["at_fall"].t_fall
    for x in r.runs.values():
        assert x.e_clk > x.c_in["CLK"] * TT.vdd ** 2 > 0


def test_a_failing_placement_fails_the_run(tmp_path):
    """One placement's mismatch fails the whole run and is named by its label."""
    gs = {"a": [{"Q": [0, 1]}], "b": [{"Q": [0, 1]}]}
    ok = SeqResult(TT, 1e-9, None, 0, 0, 0, outs={"Q": [0, 1]})
    bad = SeqResult(TT, 1e-9, None, 0, 0, 0, outs={"Q": [0, 0]})
    from mcs.simulate import Signoff
    assert check_signoff(Signoff(TT, 1e-9, {"a": ok, "b": ok}, "a"), gs).ok
    chk = check_signoff(Signoff(TT, 1e-9, {"a": ok, "b": bad}, "a"), gs)
    assert not chk.ok and chk.mismatches == [("b", 1, 1, 0)]
