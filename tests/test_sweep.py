"""Sizing loop: conditions, size bounds from the generator, cache, infeasible
points, the loop record and regenerate-and-compare.  Real builds, Magic and
ngspice; the record checks re-run 3 simulations each (~5 s)."""
import shutil
import tomllib
from pathlib import Path

import pytest

from mcs import record, spec, stick, sweep
from mcs.build import build
from mcs.errors import InputError, ToolError
from mcs.netlist import CELLS, load

CELL = "mcs_dfftspc_1"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def _pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "CACHE", tmp_path / "cache")
    return tmp_path / "cache"


@pytest.fixture(scope="module")
def stick_copy(tmp_path_factory):
    """A copy of the committed stick file, loop record included."""
    dst = tmp_path_factory.mktemp("stick") / f"{CELL}.stick"
    shutil.copy(record.stick_path(CELL), dst)
    return dst


def test_margins_are_the_45_worst_case_conditions():
    assert len(set(sweep.MARGINS)) == len(sweep.MARGINS) == 45
    assert {m.corner for m in sweep.MARGINS} == {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}
    assert {m.spread for m in sweep.MARGINS} == {0.9, 1.0, 1.1}
    assert {m.temp for m in sweep.MARGINS} == {-40, 25, 125}
    assert sweep.MARGINS[0] == sweep.Margin("mos_ss", 0.9, 125)
    m = sweep.Margin.parse("mos_ff:1.1:-40")
    assert m.at(0.9).vdd == pytest.approx(0.99) and m.at(0.9).temp == -40


def test_vdd_grid_walks_down_from_1v2_in_25mv():
    g = sweep.vdd_grid()
    assert g[0] == 1.2 and g[1] == 1.175 and g[-1] == 0.5


def test_size_bounds_are_the_generators(cache):
    """Each maximum is drawn; one grid step more is refused by the generator."""
    bounds = sweep.size_bounds(CELL)
    base = load(CELL).params
    for k in ("wn1", "wp2"):
        lo, hi = bounds[k]
        assert lo >= sweep.W_MIN and lo <= base[k] <= hi
        build(CELL, {**base, k: hi}, cache / "ok")
        with pytest.raises(InputError):
            build(CELL, {**base, k: hi + sweep.W_GRID}, cache / "bad")
    # gate lengths: from Gat.a to twice it, the generator holding both
    assert {k: bounds[k] for k in load(CELL).lengths} == {"lp1": (0.13, 0.26), "lp3": (0.13, 0.26)}


def test_gate_lengths_are_drawn_drc_and_lvs_clean(cache):
    """Every width at its minimum, MP1 (on one poly with the short MN1) and
    MP2 at 0.26 um, MP4 at 0.2: the columns widen, the kit's DRC is clean
    (a long gate stopping short of its contact pad once left a Gat.b notch)
    and its LVS matches the netlist's lengths; a length off the 0.01 um grid
    is refused at its gate."""
    net = load(CELL)
    base = {**{k: sweep.W_MIN for k in net.params if k not in net.lengths}, "lp1": 0.26, "lp3": 0.2}
    dut = sweep.layout_dut(CELL, base, signoff=True)
    assert dut.area > sweep.layout_dut(CELL, load(CELL).params).area
    ls = sorted(float(ln.split(" l=")[1].split("u")[0]) for ln in dut.netlist.read_text().splitlines()
                if ln.startswith("X") and "pmos" in ln)
    assert ls.count(0.26) == 2 and ls.count(0.2) == 1
    with pytest.raises(InputError, match=r"mcs_dfftspc_1\.stick:\d+: MP4: L = 0.205 um is not drawn"):
        build(CELL, {**base, "lp3": 0.205}, cache / "bad")


def test_cache_resumes_without_rerunning(cache):
    dut = sweep.layout_dut(CELL, load(CELL).params)
    prog = sweep.Progress(quiet=True)
    ev = sweep.Evaluator(1, prog)
    first, bad = ev.run(dut, 1.2, 1e-9, [sweep.NOMINAL])
    assert bad is None and prog.runs == 1
    again, _ = ev.run(dut, 1.2, 1e-9, [sweep.NOMINAL])
    assert prog.runs == 1 and prog.hits == 1 and again == first
    assert not list((cache / "run").iterdir())     # run folders are removed once cached


def test_infeasible_frequency_names_the_first_failure(cache):
    dut = sweep.layout_dut(CELL, load(CELL).params)
    r = sweep.best_vdd(sweep.Evaluator(2, sweep.Progress(quiet=True)), dut, 1 / 20e9)
    assert not r["ok"] and r["vdd"] == 1.2
    assert r["failed_at"].startswith("mos_") and r["error"]


def test_a_layout_the_kit_drc_rejects_is_not_simulated(cache):
    """A stick the generator draws but the kit's DRC rejects (a poly pad
    closer than Gat.b to its neighbour's) is refused by the sweep's gate."""
    with pytest.raises(ToolError, match="Gat.b"):
        sweep.layout_dut(CELL, load(CELL).params, stick_path=CASES / "pad_gat_b.stick", signoff=True)
    assert sweep.layout_dut(CELL, load(CELL).params, signoff=True).netlist.exists()


def test_a_layout_that_fails_lvs_is_not_simulated(cache):
    """mcs_clkbuf_1 with wide p devices is DRC-clean, but the VDD slot's
    contact column grows with the p width into track T1, where the X wire
    runs: VDD shorts to X, LVS does not match, and the sweep's gate refuses it."""
    cell = "mcs_clkbuf_1"
    with pytest.raises(ToolError, match="LVS"):
        sweep.layout_dut(cell, {"wp1": 1.01, "wn1": 0.89, "wp2": 1.005, "wn2": 0.635}, signoff=True)


def test_generator_refuses_widths_that_break_m1b(cache):
    """mcs_pc_nand2_1 at wp 1.24 um fits its row but brings Metal1 closer than
    M1.b (the kit's DRC found it): the generator refuses it, naming the stick
    line, so the sweep's bounds stop below it and its `max` set is clean."""
    cell = "mcs_pc_nand2_1"
    with pytest.raises(InputError, match=r"mcs_pc_nand2_1\.stick:\d+: Metal1 closer than M1\.b"):
        build(cell, {**load(cell).params, "wp": 1.24}, cache / "bad")
    assert sweep.size_bounds(cell)["wp"][1] < 1.24
    sweep.layout_dut(cell, sweep.candidates(cell)["max"], signoff=True)


def test_contacts_are_square_at_any_width(cache):
    """An off-grid slot centre (odd 5 nm widths) once drew 0.155 um contacts,
    which the deck reads as ContBars (CntB.h1)."""
    import klayout.db as db
    cell = "mcs_nc2_nor2_1"
    build(cell, {"wp": 0.635, "wn": 0.685}, cache / "odd")
    ly = db.Layout()
    ly.read(str(cache / "odd" / f"{cell}.gds"))
    conts = list(db.Region(ly.top_cell().begin_shapes_rec(ly.layer(6, 0))).merged().each())
    assert conts and {(p.bbox().width(), p.bbox().height()) for p in conts} == {(160, 160)}


def test_clock_buffers_are_sized_at_their_design_load():
    assert sweep.settings("mcs_clkbuf_1")["load_ff"] == 20.0
    assert sweep.settings("mcs_clkbuf_2")["load_ff"] == 35.0
    assert sweep.settings(CELL) == sweep.BENCH


def test_record_write_rewrites_only_record_lines(tmp_path):
    path = tmp_path / f"{CELL}.stick"
    shutil.copy(record.stick_path(CELL), path)
    layout = [ln for ln in path.read_text().splitlines() if ln.split()[:1] != ["record"] and ln != record.HEADER]
    record.write(CELL, {"vdd": "0.9", "energy_fj": "12.5"}, path)
    record.write(CELL, {"vdd": "0.875", "energy_fj": "11"}, path)
    st = stick.parse(path)
    assert st.record == {"vdd": "0.875", "energy_fj": "11"}
    text = path.read_text().splitlines()
    assert [ln for ln in text if ln.split()[:1] != ["record"] and ln != record.HEADER] == layout
    assert text.count(record.HEADER) == 1
    assert [p.name for p in tmp_path.iterdir()] == [path.name]   # no temporary left behind


SIZED = sorted(p.parent.name for p in CELLS.glob("*/*.stick") if stick.parse(p).record)


@pytest.mark.parametrize("cell", SIZED)
def test_every_committed_record_reproduces(cell):
    assert record.check(cell, log=lambda s: None) == []


def test_committed_record_reproduces(stick_copy):
    rec = record.read(CELL, stick_copy)
    assert {"target_hz", "vdd", "energy_fj", "delay_ps", "area_um2", "tool.ngspice", "tool.magic"} <= set(rec)
    assert record.check(CELL, stick_copy, log=lambda s: None) == []


@pytest.mark.parametrize("key, edit", [("energy_fj", lambda v: f"{float(v) * 0.9:g}"),
                                       ("vdd", lambda v: f"{float(v) + 0.025:g}")])
def test_hand_edited_record_fails(stick_copy, tmp_path, key, edit):
    path = tmp_path / stick_copy.name
    shutil.copy(stick_copy, path)
    rec = record.read(CELL, path)
    record.write(CELL, {**rec, key: edit(rec[key])}, path)
    bad = record.check(CELL, path, log=lambda s: None)
    assert any(b.startswith(("energy_fj", "delay_ps")) for b in bad), bad


EDITS = tomllib.loads((Path(__file__).parent / "cases" / "record_edits.toml").read_text())["edit"]


@pytest.mark.parametrize("edit", EDITS, ids=lambda e: f"{e['key']}={e['value']}")
def test_a_size_edited_by_hand_fails(stick_copy, tmp_path, edit):
    """Issue 28: sizes edited by hand whose energy and delay stayed within
    1 % once passed; a size the loop never gives fails, each one grid step
    (5 nm, 10 nm for a length) past a loop value too, while every loop value
    is one the check accepts (the committed records: test above)."""
    path = tmp_path / stick_copy.name
    shutil.copy(stick_copy, path)
    rec = record.read(CELL, path)
    record.write(CELL, {**rec, edit["key"]: edit["value"]}, path)
    bad = record.check(CELL, path, log=lambda s: None)
    assert any(b.startswith(edit["key"] + ":") for b in bad), bad


def test_one_grid_step_off_a_loop_value_is_off_the_loop():
    values = sweep.loop_values(CELL)
    net = load(CELL)
    for k, xs in values.items():
        step = sweep.L_GRID if k in net.lengths else sweep.W_GRID
        for x in xs:
            rec = {f"size.{j}": f"{v:g}" for j, v in net.params.items()}
            assert record.off_grid(CELL, {**rec, f"size.{k}": f"{x:g}"}) == []
            for d in (step, -step):
                if not any(abs(x + d - y) < 1e-9 for y in xs):
                    assert record.off_grid(CELL, {**rec, f"size.{k}": f"{x + d:g}"}), (k, x, d)


def test_raised_supply_with_matching_energy_fails(stick_copy, tmp_path, cache):
    """A record moved one step up the supply grid, with the energy and delay
    it really has there, still fails: the step below (the loop's own point)
    passes every condition, so the recorded supply is not the minimum."""
    path = tmp_path / stick_copy.name
    shutil.copy(stick_copy, path)
    rec = record.read(CELL, path)
    up = float(rec["vdd"]) + sweep.VSTEP
    m_e, m_d = sweep.Margin.parse(rec["energy_at"]), sweep.Margin.parse(rec["delay_at"])
    dut = sweep.layout_dut(CELL, record.sizes(rec))
    ev = sweep.Evaluator(2, sweep.Progress(quiet=True))
    res, bad = ev.run(dut, up, 1 / float(rec["target_hz"]), [m_e, m_d], stop_first=False)
    ev.pool.shutdown()
    assert bad is None
    record.write(CELL, {**rec, "vdd": f"{up:g}", "energy_fj": f"{res[m_e]['e_total'] * 1e15:.6g}",
                        "delay_ps": f"{res[m_d]['delay'] * 1e12:.6g}"}, path)
    bad = record.check(CELL, path, log=lambda s: None)
    assert bad and all(b.startswith("vdd:") for b in bad), bad


def test_limit_is_the_last_passing_clock(cache):
    """fmax returns a grid clock that passes all 45 conditions at 1.2 V, and
    the next grid step fails one."""
    dut = sweep.layout_dut(CELL, load(CELL).params)
    ev = sweep.Evaluator(2, sweep.Progress(quiet=True))
    f = sweep.fmax(ev, dut, 1e9, 1e10)
    assert 1e9 < f < 1e10
    _, bad = ev.run(dut, sweep.VTOP, 1 / f, sweep.MARGINS)
    assert bad is None
    _, bad = ev.run(dut, sweep.VTOP, 1 / (f * 10 ** (1 / sweep.FMAX_STEPS)), sweep.MARGINS)
    assert bad is not None
    ev.pool.shutdown()


def test_refine_keeps_only_moves_that_lower_the_worst_energy(monkeypatch):
    """The coordinate search at the target clock: a move is kept only if the
    set is held, signs off and lowers the worst-case energy; it stops after a
    pass that keeps nothing.  Layout and simulation are stood in for by an
    energy that falls with wn1 and rises with wp1, and wp2 at its maximum
    (which would lower it most) failing sign-off."""
    hand = load(CELL).params
    bounds = sweep.size_bounds(CELL)
    energy = lambda p: 1e-14 * (1 + p["wp1"] - p["wn1"] - 10 * p["wp2"])
    def drawn(cell, p, *a, **k):     # the generator refuses wpo at its minimum: no such move is simulated
        if p["wpo"] == bounds["wpo"][0]:
            raise InputError("x.stick", 3, "the widths do not fit this stick")
        return sweep.Dut(cell, None, None, None, None, area=1.0, params=p)
    monkeypatch.setattr(sweep, "layout_dut", drawn)
    monkeypatch.setattr(sweep, "signoff_failure",
                        lambda ev, dut: "mos_ss_0.972V_125C at 1 ns" if dut.params["wp2"] == bounds["wp2"][1] else None)
    monkeypatch.setattr(sweep, "best_vdd", lambda ev, dut, period, log=None, beat=None: {
        "ok": True, "vdd": 1.0, "energy_j": energy(dut.params), "energy_at": "x", "delay_s": 1e-10, "delay_at": "x"})
    start = {"freq": 1e9, "sizes": "hand", "params": dict(hand), "energy_j": energy(hand)}
    best, steps = sweep.refine(None, CELL, start, bounds, sweep.Progress(quiet=True))
    want = {**hand, "wp1": bounds["wp1"][0], "wn1": bounds["wn1"][1]}
    assert best["sizes"] == "refined" and best["params"] == want
    assert [s["move"] for s in steps if s.get("kept")] == [f"wp1 {hand['wp1']:g} -> {bounds['wp1'][0]:g}",
                                                            f"wn1 {hand['wn1']:g} -> {bounds['wn1'][1]:g}"]
    assert any(s["move"].startswith("wp2") and "sign-off" in (s["why"] or "") for s in steps)
    refused = [s for s in steps if s["move"].startswith("wpo") and s["move"].endswith(f"{bounds['wpo'][0]:g}")]
    assert refused and all("x.stick:3" in s["why"] and "energy_j" not in s for s in refused)
    # the second pass kept nothing and was the last
    assert len(steps) == 2 * sum(len({*bounds[k], hand[k]}) - 1 for k in hand)


class _Supply:
    """An Evaluator stood in for: every margin passes from `v_min` up, and
    draws `e(vdd)` (rising with the supply); it counts the margins run."""

    def __init__(self, v_min, e):
        self.v_min, self.e, self.runs = v_min, e, []

    def order(self):
        return list(sweep.MARGINS)

    def run(self, dut, vdd, period, margins, stop_first=True, sets=None):
        self.runs.append((vdd, len(margins)))
        res = {m: {"ok": vdd >= self.v_min - 1e-9, "error": None if vdd >= self.v_min - 1e-9 else "x",
                   "e_total": self.e(vdd), "delay": 1e-10} for m in margins}
        return res, next((m for m in margins if not res[m]["ok"]), None)


E_OF = lambda v: 1e-14 * v * v


@pytest.mark.parametrize("scale, prunes", [(1.0, True), (1.0 + 1e-9, False)])
def test_a_move_that_cannot_beat_the_best_energy_stops_before_the_full_set(scale, prunes):
    """best_vdd with `beat`: at the lowest supply the screen passes, a draw
    already equal to the best's energy ends the search without the 45
    conditions (at the limit: equal cannot be lower); a hair below it, the
    whole set runs and the point is returned."""
    ev = _Supply(0.8, E_OF)
    beat = {"energy_j": E_OF(0.8) * scale, "energy_at": sweep.MARGINS[-1].name}
    r = sweep.best_vdd(ev, None, 1e-9, beat=beat)
    full = [v for v, n in ev.runs if n == len(sweep.MARGINS)]
    if prunes:
        assert not r["ok"] and r["why"].startswith("cannot beat") and "0.8 V" in r["why"] and not full
    else:
        assert r["ok"] and abs(r["vdd"] - 0.8) < 1e-9 and full == [r["vdd"]]
        assert sweep.best_vdd(_Supply(0.8, E_OF), None, 1e-9)["vdd"] == r["vdd"]   # as without the bound


@pytest.mark.parametrize("refine_at, refined", [("none", []), ("target", [1e9]), ("both", [1e9, 1e8])])
def test_sweep_refines_where_it_is_told(monkeypatch, refine_at, refined):
    """The sweep's own control flow, layout and simulation stood in for (every
    set draws, signs off, and passes from 0.8 V): it refines at the clocks
    `--refine` names and nowhere else."""
    ev = _Supply(0.8, E_OF)
    ev.pool = type("Pool", (), {"shutdown": lambda self: None})()
    dut = lambda p: sweep.Dut(CELL, None, None, None, None, area=1.0, params=p)
    monkeypatch.setattr(sweep, "Evaluator", lambda *a: ev)
    monkeypatch.setattr(sweep, "signed_layouts", lambda cell, sets, *a: {k: dut(p) for k, p in sets.items()})
    monkeypatch.setattr(sweep, "_signed", lambda cell, p, *a: dut(p))
    monkeypatch.setattr(sweep, "signoff_failure", lambda ev, d: None)
    monkeypatch.setattr(sweep, "fmax", lambda *a, **k: None)
    monkeypatch.setattr(sweep, "kit_dut", lambda name: None)
    res = sweep.sweep(CELL, freqs=[1e8, 1e9], jobs=1, progress=sweep.Progress(quiet=True), refine_at=refine_at)
    assert [r["freq"] for r in res["refine"]] == refined and res["refine_mode"] == refine_at
    assert all(r["steps"] and all(not s.get("kept") for s in r["steps"]) for r in res["refine"])
