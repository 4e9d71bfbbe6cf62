"""Held-state leakage (mcs.characterise.held_leakage) against independent
re-simulations (mcs.crosscheck.leakage: a deck and a measurement of its own
on the same drive-in), the case c-leakage (tests/fixtures/: states that once
read 22 to 42x the current the state draws), and the method's own gates:
the step, an output that does not hold, the tolerance."""
import tomllib
from pathlib import Path

import pytest

from mcs import characterise, crosscheck, liberty, simulate, spec, views
from mcs.characterise import CORNERS
from mcs.simulate import SimulationError

LIB = spec.ROOT / "lib"
LIBS = {k: LIB / f"{liberty.LIBNAME}_{c['liberty']}.lib" for k, c in spec.CORNERS.items()}
CASE = tomllib.loads((Path(__file__).parent / "fixtures" / "c-leakage" / "states.toml").read_text())
CELLS = [c for c, i in views.CELLS.items() if i["kind"] in ("dff", "bench")]


def _outputs(cell):
    return [p for p, d in views.load(cell).port_dirs.items() if d == "O"]


def _split(cell, states):
    """The distinct input states of `states` (Liberty whens naming inputs and outputs)."""
    outs, ins = _outputs(cell), []
    for w in states:
        i = {p: b for p, b in crosscheck.state_of(w).items() if p not in outs}
        if i not in ins:
            ins.append(i)
    return ins


def _ratio_ok(lib, ref, tol=crosscheck.LEAK_TOL):
    return 1 / tol < lib / ref < tol


@pytest.mark.parametrize("st", CASE["state"], ids=lambda s: f"{s['cell']}-{s['when']}")
def test_case_leakage_state(st, tmp_path):
    """The case's state (its inputs held while clocked: a flop's Q is its D,
    or 0 in reset) in the Liberty within the case's factor 2 of the current
    it measured, and within LEAK_TOL of a re-simulation."""
    cell, corner = st["cell"], CASE["corner"]
    inputs = crosscheck.state_of(st["when"])
    q = int(inputs.get("D", 0) and inputs.get("RESET_B", 1))
    key = f"{st['when']}&{'' if q else '!'}Q"
    lib = crosscheck.liberty_leakage(LIBS[corner].read_text(), cell)
    assert key in lib, (key, sorted(lib))
    ref, _ = crosscheck.leakage_converged(cell, corner, [inputs], ["Q"], tmp_path)
    assert 0.5 < lib[key] / st["measured_pw"] < 2.0, (key, lib[key], st["measured_pw"])
    assert _ratio_ok(lib[key], ref[key]), (key, lib[key], ref[key])


@pytest.mark.parametrize("cell", CELLS)
def test_every_leakage_state_agrees_with_a_re_simulation(cell, tmp_path):
    """Every leakage_power state of the cell at one corner (turning from
    cell to cell) within LEAK_TOL of the re-simulation, which reaches the
    same states and no others; a halved or doubled value would fail."""
    corner = list(CORNERS)[CELLS.index(cell) % 3]
    lib = crosscheck.liberty_leakage(LIBS[corner].read_text(), cell)
    ref = crosscheck.leakage(cell, corner, _split(cell, lib), _outputs(cell), tmp_path, 1.0)
    assert set(ref) == set(lib), (sorted(ref), sorted(lib))
    for w, v in lib.items():
        assert _ratio_ok(v, ref[w]), (corner, w, v, ref[w])
        assert not _ratio_ok(v / 2, ref[w]) and not _ratio_ok(v * 2, ref[w]), (w, v, ref[w])


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_leakage_tolerance_at_and_past_its_limit(ratio):
    """LEAK_TOL just inside passes, just outside fails, on both sides."""
    t = crosscheck.LEAK_TOL
    inside, outside = (1 / t * 1.001, 1 / t * 0.999) if ratio < 1 else (t * 0.999, t * 1.001)
    assert _ratio_ok(inside, 1.0) and not _ratio_ok(outside, 1.0)


def test_leakage_step_is_converged(monkeypatch, tmp_path):
    """The characteriser's leakage step halved moves no state by 1 %."""
    flop, cond = characterise.our_flop("mcs_dfftspc_1"), CORNERS["typ"][0]
    a = characterise.leakage_batch(flop, cond, tmp_path / "a")
    monkeypatch.setattr(characterise, "LEAK_STEP", characterise.LEAK_STEP / 2)
    b = characterise.leakage_batch(flop, cond, tmp_path / "b")
    assert set(a) == set(b)
    assert max(abs(a[k] / b[k] - 1) for k in a) < 0.01, (a, b)


def test_a_state_that_does_not_hold_fails(tmp_path):
    """Read at three times half the period of its lowest clock at ss 1.08 V
    125 C, the flop's Q with CLK high has leaked away (the state the
    characterisation read at that half period held): no held state, an
    error, never a leakage."""
    flop, cond = characterise.our_flop("mcs_dfftspc_1"), CORNERS["slow"][0]
    at = characterise.leak_read_ns(flop.cell, cond)
    assert at < characterise.LEAK_READ            # its lowest clock limits the read
    with pytest.MonkeyPatch.context() as m:
        m.setattr(characterise, "leak_read_ns", lambda name, c: 3 * at)
        with pytest.raises(SimulationError, match="does not hold"):
            characterise.leakage_batch(flop, cond, tmp_path)


def test_kit_flop_leakage_is_near_its_liberty(tmp_path):
    """The held-state method on the kit's flop (RESET_B tied high) against
    the kit's own Liberty, state by state: within a factor 2."""
    ours = characterise.leakage_batch(characterise.kit_flop("sg13g2_dfrbpq_1"), CORNERS["typ"][0], tmp_path)
    kit_lib = simulate.pdk_paths()["kit"] / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNERS['typ'][1]}.lib"
    kit = {w.replace("&Q_N", "").replace("&!Q_N", ""): v for w, v in
           crosscheck.liberty_leakage(kit_lib.read_text(), "sg13g2_dfrbpq_1").items()}
    assert ours
    for w, v in ours.items():
        st = crosscheck.state_of(w)
        key = "&".join(f"{'' if b else '!'}{p}" for p, b in
                       [("CLK", st["CLK"]), ("D", st["D"]), ("RESET_B", 1), ("Q", st["Q"])])
        assert key in kit, (key, sorted(kit))
        assert 0.5 < v / kit[key] < 2.0, (w, v, kit[key])
