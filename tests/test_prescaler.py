"""A 3-cell programmable divider of extracted mcs_div23_1 cells divides by
every ratio 8..15 at typ and slow; the same chain with the modulus-control
input swapped for the program input does not.  The settling the report
states for the chain without reset is its model's.  The extracted mcs_div45_1
divides by 4 with MC = 0 and by 5 with MC = 1 at typ and slow; wired with MC
and CLK swapped it does not."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mcs import build, chain, extract, simulate

ROOT = Path(__file__).resolve().parents[1]
N = 3
DIV45 = "mcs_div45_1"
MODULI = {0: 4, 1: 5}   # MC -> ratio
TT, SS = simulate.SIX_CONDITIONS[0], simulate.SIX_CONDITIONS[3]   # mos_tt 1.2 V 25 C, mos_ss 1.08 V 125 C


@pytest.fixture(scope="module")
def pex(tmp_path_factory):
    """The cell built and extracted afresh (Magic, with coupling capacitance)."""
    return _extracted(chain.CELL, tmp_path_factory)


@pytest.fixture(scope="module")
def pex45(tmp_path_factory):
    return _extracted(DIV45, tmp_path_factory)


def _extracted(cell, tmp_path_factory):
    out = tmp_path_factory.mktemp(cell)
    build.build(cell, out=out)
    return extract.extract(out / f"{cell}.gds", cell, out / "pex")


def test_chain_divides_over_whole_range(pex, tmp_path):
    words = range(2 ** N)
    with ThreadPoolExecutor(2) as pool:
        runs = {c.name: pool.submit(chain.run_chain, pex, c, words, N, 1e-9, tmp_path / c.name)
                for c in (TT, SS)}
        got = {name: f.result() for name, f in runs.items()}
    for name, ratios in got.items():
        for w in words:
            assert len(ratios[w]) >= 2 and set(ratios[w]) == {chain.expected_ratio(w, N)}, (name, w, ratios[w])


def test_swapped_modulus_input_fails(pex, tmp_path):
    words = [0b001, 0b110]
    got = chain.run_chain(pex, TT, words, N, 1e-9, tmp_path, swap=("MODIN_B", "P"))
    assert any(set(got[w]) != {chain.expected_ratio(w, N)} for w in words), got


def _div45(pex45, cond, workdir, swap=None):
    return chain.run_divider(pex45, DIV45, cond, [{"MC": mc} for mc in MODULI], 1e-9, workdir,
                             ratio_max=max(MODULI.values()), swap=swap)


def test_div45_divides_by_4_and_5(pex45, tmp_path):
    with ThreadPoolExecutor(2) as pool:
        runs = {c.name: pool.submit(_div45, pex45, c, tmp_path / c.name) for c in (TT, SS)}
        got = {name: f.result() for name, f in runs.items()}
    for name, ratios in got.items():
        for mc, r in zip(MODULI, ratios):
            assert len(r) >= 2 and set(r) == {MODULI[mc]}, (name, mc, r)


def test_div45_swapped_modulus_input_fails(pex45, tmp_path):
    ratios = _div45(pex45, TT, tmp_path, swap=("MC", "CLK"))
    assert any(len(r) < 2 or set(r) != {MODULI[mc]} for mc, r in zip(MODULI, ratios)), ratios


def test_div23_starts_from_any_state_at_mos_fs(pex, tmp_path):
    """At mos_fs 1.08 V -40 C the cell's DC point is no state of its model
    (its first edge leaves FOUT = MODOUT_B = 1, which the old bench, forcing
    start states before that edge, failed here and at every faster clock);
    with the pre-roll cycle of a bench without reset it passes."""
    cell = chain.CELL
    bench = simulate.cell_bench(cell)
    goldens = simulate.signoff_goldens(ROOT / "cells" / cell / "model.v", cell, bench)
    r = simulate.run_signoff(pex, cell, None, simulate.Condition("mos_fs", 1.08, -40), bench, 1e-8, tmp_path)
    assert simulate.check_signoff(r, goldens).ok, ({k: v.outs for k, v in r.runs.items()}, goldens)


def test_settled_after_counts_the_wrong_periods():
    assert chain.settled_after([0, 4, 8, 18, 28, 38], 10) == 2     # two short periods, then right
    assert chain.settled_after([0, 10, 20, 30], 10) == 0
    assert chain.settled_after([0, 10, 20, 24], 10) is None        # still wrong at the end


def test_the_reports_settling_is_the_models():
    """reports/div23_chain.json's worst settling of the chain without reset,
    recomputed from the model for the short chains (the long ones take minutes)."""
    import json
    stated = json.loads((ROOT / "reports" / "div23_chain.json").read_text())["settling"]
    for n in (2, 3, 4):
        res = chain.settling(n)
        assert stated[str(n)]["worst_wrong_periods"] == max(r[0] for r in res.values())
