"""The committed Liberty timing tables against independent, converged
re-simulations (mcs.crosscheck: a plain deck of its own, ngspice's .meas,
the step halved until converged), and the characterisers' own step shown
converged.  The case c-libstep (tests/fixtures/) lists points the library
once got wrong by 2.5x in delay and 6.7x in transition."""
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mcs import arcs, characterise, crosscheck, liberty, spec
from mcs.characterise import CORNERS
from mcs.simulate import SimulationError

LIB = spec.ROOT / "lib"
LIBS = {k: LIB / f"{liberty.LIBNAME}_{c['liberty']}.lib" for k, c in spec.CORNERS.items()}
CASE = Path(__file__).parent / "fixtures" / "c-libstep" / "points.toml"
POINTS = tomllib.loads(CASE.read_text())["point"]
KINDS = crosscheck.KINDS


def _text(corner, cache={}):
    if corner not in cache:
        cache[corner] = LIBS[corner].read_text()
    return cache[corner]


@pytest.mark.parametrize("p", POINTS, ids=lambda p: f"{p['cell']}-{p['corner']}-{p['slew_ns']}-{p['load_pf']}")
def test_case_libstep_point(p, tmp_path):
    """Each committed entry within 10 % (or 2 ps) of a converged independent
    re-simulation, and of the value the case states."""
    ref, step, moves = crosscheck.converged(p["cell"], p["corner"], p["slew_ns"], p["load_pf"], tmp_path)
    text = _text(p["corner"])
    bad = []
    for k in KINDS:
        lib = crosscheck.liberty_value(text, p["cell"], p["pin"], p["related_pin"], k, p["slew_ns"], p["load_pf"])
        for what, ref_v in (("re-simulated", ref[k]), ("case", p[f"{k}_ns"])):
            if not crosscheck.within(lib, ref_v):
                bad.append(f"{k}: Liberty {lib} ns, {what} {ref_v:.4f} ns")
    assert not bad, f"{p['cell']} {p['corner']} (reference at {step} ps): " + "; ".join(bad)


# ---------------------------------------------------------------- the tolerance and convergence gates
@pytest.mark.parametrize("ref", [0.5, 0.010])   # relative (10 % > 2 ps) and absolute (2 ps > 10 %) regimes
def test_within_gate_at_and_past_its_limit(ref):
    lim = max(0.10 * ref, 0.002)
    for sign in (1, -1):
        assert crosscheck.within(ref + sign * lim * 0.999, ref)
        assert not crosscheck.within(ref + sign * lim * 1.01, ref)


def _fake_measure(moves):
    """A measure() whose value moves by moves[k] between step k and k + 1."""
    def measure(cell, corner, slew, load, work, step_ps, netlist=None):
        k = int(round(np.log2(crosscheck.COARSE_PS / step_ps)))
        v = 1.0 * np.prod([1 + m for m in moves[:k]])
        return {kind: v for kind in KINDS}
    return measure


def test_converged_gate_at_and_past_its_limit(monkeypatch, tmp_path):
    c = crosscheck.CONVERGED
    monkeypatch.setattr(crosscheck, "measure", _fake_measure([c * 2, c * 0.99]))
    _, step, moves = crosscheck.converged("x", "typ", 0.1, 0.001, tmp_path)
    assert step == crosscheck.COARSE_PS / 4 and max(moves.values()) < c
    monkeypatch.setattr(crosscheck, "measure", _fake_measure([c * 1.01] * 10))
    with pytest.raises(SimulationError, match="not converged"):
        crosscheck.converged("x", "typ", 0.1, 0.001, tmp_path)


def test_steady_gate_at_and_past_its_limit(monkeypatch, tmp_path):
    """Two successive output edges must agree within STEADY."""
    cell = "mcs_clkbuf_1"
    for factor, ok in ((0.99, True), (1.01, False)):
        def run(text, work, netlist, f=factor):
            d = 1 + crosscheck.STEADY * f
            rises, falls = (0.1, 0.1 * d), (0.2, 0.2 * d)
            edges = crosscheck.deck(cell, crosscheck.STIMULI[cell][0], characterise.CORNERS["typ"][0],
                                    arcs.Cell(cell).pex, 0.0186, 0.001, 2)[1]
            out = {}
            for tag, key, xs in (("r", "rise", rises), ("f", "fall", falls)):
                for k in (0, 1):
                    t50 = edges[key][k + 2] + xs[k]
                    out.update({f"t{tag}50_{k + 1}": t50, f"t{tag}a_{k + 1}": t50 - xs[k] / 2,
                                f"t{tag}b_{k + 1}": t50 + xs[k] / 2})
            return out
        monkeypatch.setattr(crosscheck, "_run", run)
        if ok:
            crosscheck.measure(cell, "typ", 0.0186, 0.001, tmp_path, 2, netlist=arcs.Cell(cell).pex)
        else:
            with pytest.raises(SimulationError, match="no steady state"):
                crosscheck.measure(cell, "typ", 0.0186, 0.001, tmp_path, 2, netlist=arcs.Cell(cell).pex)


# ---------------------------------------------------------------- the characterisers' own step
def _moves(a, b):
    return {k: abs(np.asarray(a[k]) / np.asarray(b[k]) - 1).max() for k in a}


def test_bench_characteriser_step_is_converged(monkeypatch, tmp_path):
    """mcs.arcs at its step and at half of it, at the fastest edges of the
    tables (1 fF, fastest slew, fast corner): no entry moves by 1 %."""
    cell, cond = arcs.Cell("mcs_clkbuf_1"), CORNERS["fast"][0]
    a = arcs.delay_point(cell, cond, cell.slews("fast")[0], arcs.LOADS_USED[0], tmp_path / "a")
    monkeypatch.setattr(arcs, "TIMING_STEP", arcs.TIMING_STEP / 2)
    b = arcs.delay_point(cell, cond, cell.slews("fast")[0], arcs.LOADS_USED[0], tmp_path / "b")
    moves = _moves({k: v for k, v in a.items() if ":" in k}, {k: v for k, v in b.items() if ":" in k})
    assert max(moves.values()) < 0.01, moves


def test_flop_characteriser_step_is_converged(monkeypatch, tmp_path):
    """mcs.characterise's delay batch (seven loads) likewise."""
    flop, cond = characterise.our_flop("mcs_dfftspc_1"), CORNERS["fast"][0]
    a, _ = characterise.delay_batch(flop, cond, characterise.CLK_SLEWS[0], tmp_path / "a")
    monkeypatch.setattr(characterise, "TIMING_STEP", characterise.TIMING_STEP / 2)
    b, _ = characterise.delay_batch(flop, cond, characterise.CLK_SLEWS[0], tmp_path / "b")
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    moves = _moves({k: a[k] for k in keys}, {k: b[k] for k in keys})
    assert max(moves.values()) < 0.01, moves


# ---------------------------------------------------------------- a cheap sign of a coarse step
def test_no_delay_or_transition_falls_as_the_load_grows():
    """Every delay and transition row of every Liberty table grows with the
    load (a step wider than the edges timed made 44 rows fall)."""
    import re
    bad = []
    for corner in CORNERS:
        text = _text(corner)
        for cell in re.findall(r"^  cell \((\w+)\)", text, re.M):
            for key, rows in liberty.read_tables(LIBS[corner], cell).items():
                if key[3] in KINDS:
                    for i, row in enumerate(np.atleast_2d(rows)):
                        if len(row) > 1 and np.any(np.diff(row) < 0):
                            bad.append(f"{corner} {cell} {key} row {i}: {list(row)}")
    assert not bad, f"{len(bad)} rows fall as the load grows:\n" + "\n".join(bad[:20])
