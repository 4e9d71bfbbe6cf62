"""mcs.speed: the divide-by-2 criterion on synthetic waveforms, the bisection
on a stub, and one live point of the committed reports/speed.json (two
ngspice runs, ~5 s)."""
import json
import math
import re

import numpy as np
import pytest

from mcs import speed
from mcs.simulate import SimulationError, corner_condition

VDD, T, N = 1.2, 250e-12, 30
START = 6 * T          # the settling edge
RAMP = 40e-12


def output(levels, delay=0.4 * T):
    """(t, v): an output that ramps to levels[k] starting `delay` after
    rising clock edge k (at k * T)."""
    pts = [(0.0, 0.0)]
    for k, level in enumerate(levels):
        pts += [(k * T + delay, pts[-1][1]), (k * T + delay + RAMP, level)]
    t = np.arange(0, N * T, 1e-12)
    return t, np.interp(t, *zip(*pts))


def toggling(skip=()):
    """Levels of a divide-by-2 that misses the edges in `skip`."""
    levels = [0.0]
    for k in range(N):
        levels.append(levels[-1] if k in skip else VDD - levels[-1])
    return levels[1:]


def judge(t, v):
    return speed.divides(t, v, VDD, START, T, count=20)


@pytest.mark.parametrize("delay", [0.1 * T, 0.4 * T, 0.95 * T, 1.3 * T])
def test_dividing_output_passes_whatever_its_delay(delay):
    ok, why = judge(*output(toggling(), delay))
    assert ok, why


def test_missed_toggle_fails():
    ok, why = judge(*output(toggling(skip={15})))
    assert not ok and "0 full transitions" in why


def test_divide_by_four_fails():
    assert not judge(*output([VDD if k // 2 % 2 == 0 else 0.0 for k in range(N)]))[0]


def test_output_stopping_at_mid_rail_fails():
    ok, why = judge(*output(toggling()[:15] + [VDD / 2] * (N - 15)))
    assert not ok and "0 full transitions" in why


def test_extra_full_swing_glitch_fails():
    t, v = output(toggling())
    glitch = (t > 12.6 * T) & (t < 12.75 * T)   # a full-swing pulse between two toggles
    v = np.where(glitch, VDD - v, v)
    ok, why = judge(t, v)
    assert not ok and "3 full transitions" in why   # the toggle, out and back


def test_partial_swing_fails_and_a_runt_does_not_count():
    t, v = output(toggling())
    assert not judge(t, 0.3 * VDD + 0.6 * v)[0]       # swings 0.3 .. 0.9 VDD: never below 20 %
    t, v = output(toggling())
    runt = (t > 12.6 * T) & (t < 12.75 * T) & (v < 0.2 * VDD)
    ok, why = judge(t, np.where(runt, 0.5 * VDD, v))  # a dip to mid-rail, not through 80 %
    assert ok, why


def test_short_waveform_is_an_error_not_a_verdict():
    t, v = output(toggling())
    with pytest.raises(ValueError):
        speed.divides(t, v, VDD, START, T, count=40)


@pytest.mark.parametrize("threshold", [1.3e9, 2.77e9, 4.5e9, 5.99e9])
def test_bisection_brackets_a_known_threshold_in_a_fixed_count(threshold):
    grid = speed.grid()
    last, first, tried = speed.bisect(lambda f: (f < threshold, ""), grid)
    assert last < threshold <= first
    assert grid.index(first) == grid.index(last) + 1
    assert len(tried) == 2 + math.ceil(math.log2(len(grid) - 1))


def test_bisection_open_brackets():
    grid = speed.grid()
    assert speed.bisect(lambda f: (True, ""), grid)[:2] == (grid[-1], None)
    assert speed.bisect(lambda f: (False, ""), grid)[:2] == (None, grid[0])


def test_failed_simulation_is_a_fail(tmp_path, monkeypatch):
    def broken(deck, tstop):
        raise SimulationError(f"{deck}: timestep too small")
    monkeypatch.setattr(speed, "run_ngspice", broken)
    ok, why = speed.toggles("mcs_div2tspc_1", corner_condition("typ"), 2e9, tmp_path)
    assert not ok and "simulation failed" in why


def test_recorded_toggle_limit_repeats(tmp_path):
    """mcs_div2tspc_1 at typ passes at its recorded last passing frequency
    and fails at its first failing one."""
    r = json.loads((speed.ROOT / "reports" / "speed.json").read_text())
    rec = r["toggle_limit"]["mcs_div2tspc_1"]["typ"]
    assert r["command"] == "python -m mcs.speed" and r["conditions"]["typ"]["name"] == "mos_tt_1.2V_25C"
    typ = corner_condition("typ")
    ok, why = speed.toggles("mcs_div2tspc_1", typ, rec["last_pass_hz"], tmp_path / "pass")
    assert ok, why
    if rec["first_fail_hz"] is not None:
        assert not speed.toggles("mcs_div2tspc_1", typ, rec["first_fail_hz"], tmp_path / "fail")[0]


def _liberty_point(path, cell, kind, slew, load):
    """A CLK->Q table of a Liberty file interpolated (bilinearly, on its own
    indices) at a clock slew (ns) and a load (pF)."""
    from mcs import liberty
    text = open(path).read()
    body = text[text.index(f"cell ({cell})"):]
    tmpl = re.search(kind + r" \((\w+)\)", body).group(1)
    idx = re.search(rf"lu_table_template \({tmpl}\) \{{(.*?)\}}", text, re.S).group(1)
    i1, i2 = ([float(x) for x in re.search(rf'index_{k} \("([^"]+)"\)', idx).group(1).split(",")] for k in (1, 2))
    table = liberty.read_tables(path, cell)[("Q", "CLK", "rising_edge", kind)]
    rows = [np.interp(load, i2, row) for row in table.reshape(len(i1), len(i2))]
    return float(np.interp(slew, i1, rows)) * 1e3


@pytest.mark.parametrize("flop", ["mcs_dfftspc_1", "mcs_dfrtspc_1", "sg13g2_dfrbp_1"])
def test_recorded_clk_to_q_agrees_with_the_liberty_tables(flop):
    """An independent path: reports/speed.json's CLK->Q (this bench) against
    the characteriser's Liberty for ours and the kit's own Liberty for its
    flop, at the same clock slew and load, within 10 % each way and edge."""
    from mcs import simulate, spec
    s = json.loads((spec.ROOT / "reports" / "speed.json").read_text())
    got = s["clk_q"][flop]
    suffix = spec.CORNERS["typ"]["liberty"]
    lib = (spec.ROOT / "lib" / f"{spec.LIBRARY['name']}_{suffix}.lib" if flop.startswith(spec.LIBRARY["prefix"])
           else simulate.pdk_paths()["kit"] / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{suffix}.lib")
    slew, load = s["bench"]["clock_edge_20_80_ps"] / 1e3, s["bench"]["load_fF"] / 1e3
    for edge in ("rise", "fall"):
        ref = _liberty_point(lib, flop, f"cell_{edge}", slew, load)
        assert abs(got[f"{edge}_ps"] / ref - 1) < 0.10, (edge, got[f"{edge}_ps"], ref)


def _meas_divides(cell, corner, hz, tmp_path):
    """An independent deck (ngspice's own PULSE clock and .meas, not
    mcs.speed's): does `cell` halve a free-running clock at `hz`?  Q's
    period between its 10th and 14th rising crossings must be two clock
    periods (1 %), and Q must swing past 20 % and 80 % of VDD there."""
    import os
    import subprocess
    from mcs import simulate, spec, views
    cond = simulate.corner_condition(corner)
    v, per, ramp = cond.vdd, 1 / hz, speed.RAMP
    ports = simulate.subckt_ports(views.pex(cell), cell)
    nodes = " ".join({"CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}.get(p, f"nc_{p}") for p in ports)
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "div.cir"
    deck.write_text(f"""* independent divide-by-2 check {cell} {cond.name} {hz:g} Hz
.include {views.pex(cell)}
.lib cornerMOSlv.lib {cond.corner}
.temp {cond.temp}
Vdd vdd 0 {v}
Vclk clk 0 PULSE(0 {v} {per:.6e} {ramp:.6e} {ramp:.6e} {per / 2 - ramp:.6e} {per:.6e})
Cq q 0 {speed.LOAD_F:.6e}
X1 {nodes} {cell}
.tran 1p {40 * per:.6e} 0 1p
.meas tran tq TRIG v(q) VAL={v / 2} RISE=10 TARG v(q) VAL={v / 2} RISE=14
.meas tran qmax MAX v(q) FROM={20 * per:.6e} TO={40 * per:.6e}
.meas tran qmin MIN v(q) FROM={20 * per:.6e} TO={40 * per:.6e}
.end
""")
    simulate.write_spiceinit(tmp_path)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, PDK=simulate.PDK))
    got = {k: float(x) for k, x in re.findall(r"^(tq|qmax|qmin)\s*=\s*([-\d.e+]+)", r.stdout, re.M)}
    # a simulation that did not run is an error, never a verdict
    assert r.returncode == 0 and {"qmax", "qmin"} <= set(got), r.stdout[-1500:] + r.stderr[-1500:]
    if "tq" not in got:     # Q stopped crossing mid-rail: it does not divide
        return False
    return abs(got["tq"] / (8 * per) - 1) < 0.01 and got["qmax"] > speed.HIGH * v and got["qmin"] < speed.LOW * v


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_recorded_toggle_limit_agrees_with_an_independent_deck(corner, tmp_path):
    """The recorded limit of mcs_div2tspc_1 against a plain ngspice deck: it
    divides at the recorded last passing clock and no longer at 1.25 times
    it, so a limit off by 25 % either way (or a factor of 2) is caught."""
    from mcs import spec
    rec = json.loads((spec.ROOT / "reports" / "speed.json").read_text())["toggle_limit"]["mcs_div2tspc_1"][corner]
    assert _meas_divides("mcs_div2tspc_1", corner, rec["last_pass_hz"], tmp_path / "at")
    assert not _meas_divides("mcs_div2tspc_1", corner, 1.25 * rec["last_pass_hz"], tmp_path / "past")
