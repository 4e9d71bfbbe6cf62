"""The library's Liberty entries against independent re-simulations and
physical order (mcs.crosscheck's checks of a library), and damaged copies
of the library, made as a characteriser bug would commit them (the damaged
lib/char data written out by the project's own Liberty writer), that those
checks must reject: case c-libdamage (tests/fixtures/) and the brief's
kinds, a factor of 2, a swapped edge, a swapped sense, min for max."""
import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mcs import crosscheck, holdtime, spec, views
from mcs.characterise import CORNERS

LIB = spec.ROOT / "lib"
CASE = tomllib.loads((Path(__file__).parent / "fixtures" / "c-libdamage" / "damages.toml").read_text())
TIMED = sorted(crosscheck.STIMULI)
FLOPS = [c for c, i in views.CELLS.items() if i["kind"] == "dff"]


def _chars():
    return {c: {k: json.loads((LIB / "char" / f"{c}_{k}.json").read_text()) for k in CORNERS}
            for c, i in views.CELLS.items() if i["kind"] in ("dff", "bench")}


def _texts(chars):
    """{corner: Liberty text} written from `chars` by the project's writer."""
    fmins = {c: holdtime.data(c) for c, i in views.CELLS.items() if i.get("dynamic")}
    return {k: views.liberty_text(k, chars, fmins)[1] for k in CORNERS}


def _listed():
    """{cell: findings} of reports/libcheck.json (rows of the unmet list)."""
    return json.loads(crosscheck.RESULT.read_text())["cells"]


# ---------------------------------------------------------------- damages
def _pair_keys(data, rise="cell_rise", fall="cell_fall"):
    """(rise, fall) table keys of every output in a cell's data."""
    return [(k, k.replace(rise, fall)) for k in data["tables"] if k.endswith(rise)]


def _strongly_asymmetric(texts, cell, margin=0.15):
    """{rise kind: whether some point's rise and fall differ past `margin`
    (log ratio) at every corner} for delays and transitions."""
    out = {}
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra, _ = crosscheck._common(texts, cell, a)
        rb, _ = crosscheck._common(texts, cell, b)
        out[a] = bool(np.all([np.abs(np.log(ra[c] / rb[c])) > margin for c in texts], axis=0).any())
    return out


def damage(chars, cell, kind, corners=tuple(CORNERS), entry="delay"):
    """A copy of `chars` with `cell` damaged at `corners`: "swapped edge"
    (rise and fall tables exchanged), "factor of 2" (halved), "swapped
    sense" (setup and hold tables exchanged), "min for max" (the slow
    corner's tables in the fast one's place), of its delay, transition or
    constraint ("setup") tables."""
    out = copy.deepcopy(chars)
    for corner in corners:
        t = out[cell][corner]["tables"]
        if entry == "delay":
            pairs = _pair_keys(out[cell][corner])
        elif entry == "transition":
            pairs = _pair_keys(out[cell][corner], "rise_transition", "fall_transition")
        else:
            pairs = [("setup_rise", "hold_rise"), ("setup_fall", "hold_fall")]
        for a, b in pairs:
            if kind == "swapped edge" and entry in ("delay", "transition"):
                t[a], t[b] = t[b], t[a]
            elif kind == "swapped sense":
                t[a], t[b] = t[b], t[a]
            elif kind.startswith("factor of 2"):
                for key in ((a,) if entry == "setup" else (a, b)):
                    t[key] = _scaled(t[key], 0.5)
            elif kind == "min for max":     # the slow rows at the slews the fast table has
                slow = chars[cell]["slow"]["tables"]
                for key in (a, b):
                    t[key] = (copy.deepcopy({i: slow[key][i] for i in t[key]}) if isinstance(t[key], dict)
                              else copy.deepcopy(slow[key][:len(t[key])]))
    return out


def _scaled(table, f):
    """A table (a number, a row, rows, or a dict of them) times f."""
    if isinstance(table, dict):
        return {i: _scaled(x, f) for i, x in table.items()}
    if isinstance(table, list):
        return [_scaled(x, f) for x in table]
    return table * f


@pytest.mark.parametrize("d", CASE["damage"], ids=lambda d: f"{d['cell']}-{d['kind']}")
def test_case_libdamage_is_caught(d, tmp_path):
    chars = _chars()
    kind = d["kind"]
    entry = "setup" if "constraint" in kind else "delay"
    bad = damage(chars, d["cell"], "factor of 2" if kind.startswith("factor") else kind, tuple(d["corners"]), entry)
    assert _texts(bad) != crosscheck.committed_texts()
    new = set(crosscheck.cell_findings(_texts(bad), d["cell"], tmp_path)) - set(_listed()[d["cell"]])
    assert new, f"{d['what']} of {d['cell']} passes every check"


# the brief's kinds on one corner each, for a bench cell and a flop
KINDS = [("mcs_div2tspc_1", "swapped edge", "delay"), ("mcs_div2tspc_1", "factor of 2", "delay"),
         ("mcs_div2tspc_1", "min for max", "delay"), ("mcs_dfrtspc_1", "swapped edge", "delay"),
         ("mcs_dfrtspc_1", "swapped sense", "setup"), ("mcs_dfrtspc_1", "factor of 2", "setup"),
         ("mcs_dfrtspc_1", "min for max", "delay")]


@pytest.mark.parametrize("cell,kind,entry", KINDS)
def test_each_kind_of_damage_at_one_corner_is_caught(cell, kind, entry, tmp_path):
    """A damage at one corner alone (the fast one for min for max, else the
    cell's checked corner or the other two) is caught."""
    corner = crosscheck.corner_of(cell)
    at = ("fast",) if kind == "min for max" else (corner,)
    bad = damage(_chars(), cell, kind, at, entry)
    assert set(crosscheck.cell_findings(_texts(bad), cell, tmp_path)) - set(_listed()[cell]), (cell, kind, entry, at)
    if kind == "swapped edge":    # and where the simulated check does not look, edge_sense does
        others = tuple(c for c in CORNERS if c != corner)[:1]
        assert crosscheck.edge_sense(_texts(damage(_chars(), cell, kind, others, entry)), [cell]), others


# ---------------------------------------------------------------- the library
@pytest.mark.parametrize("cell", TIMED)
def test_the_library_finds_what_reports_libcheck_lists(cell, tmp_path):
    """Every check of the committed library finds, for each timed cell,
    exactly what reports/libcheck.json lists (unmet rows libcheck:<cell>):
    a listed miss is still there, an unlisted one fails."""
    assert crosscheck.cell_findings(crosscheck.committed_texts(), cell, tmp_path) == _listed()[cell]


@pytest.mark.parametrize("cell", TIMED)
def test_arc_at_the_point_where_rise_and_fall_differ_most(cell, tmp_path):
    """At every timed cell's most asymmetric point its rise and fall
    differ by more than the tolerance: an exchange of them shows (the
    entries' own agreement is the test above)."""
    corner = crosscheck.corner_of(cell)
    text = crosscheck.committed_texts()[corner]
    related, out = crosscheck.pins(cell)
    slew, load = crosscheck.arc_point(text, cell)
    ref, _, _ = crosscheck.converged(cell, corner, slew, load, tmp_path)    # cached: the check's own runs
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra, rb = (crosscheck.liberty_value(text, cell, out, related, k, slew, load) for k in (a, b))
        assert not crosscheck.within(rb, ref[a]) and not crosscheck.within(ra, ref[b]), (a, ra, b, rb, ref)
        for k, x in ((a, ra), (b, rb)):     # halved or doubled, each would be seen
            assert not crosscheck.within(x / 2, ref[k]) and not crosscheck.within(x * 2, ref[k]), (k, x)


@pytest.mark.parametrize("cell", TIMED)
def test_corner_order_and_edge_sense(cell):
    """The library keeps both, and the cell's delays with the slow corner's
    in the fast one's place, or halved at one corner, break the order; its
    rise and fall exchanged at one corner break the sense where they differ
    at every corner."""
    texts = crosscheck.committed_texts()
    assert not crosscheck.corner_order(texts, [cell])
    assert not crosscheck.edge_sense(texts, [cell])
    chars = _chars()
    assert crosscheck.corner_order(_texts(damage(chars, cell, "min for max", ("fast",))), [cell])
    assert crosscheck.corner_order(_texts(damage(chars, cell, "factor of 2", ("typ",))), [cell])
    strong = _strongly_asymmetric(texts, cell)
    for kind in ("cell_rise", "rise_transition"):
        if strong[kind]:
            assert crosscheck.edge_sense(_texts(damage(chars, cell, "swapped edge", ("typ",),
                                                       "delay" if kind == "cell_rise" else "transition")), [cell])


@pytest.mark.parametrize("flop", FLOPS)
def test_flop_setup_and_hold_agree_with_a_re_simulation(flop, tmp_path):
    """Every setup and hold family at the first table point against a
    re-simulation; the setup tables halved or exchanged with the hold ones
    at that corner are caught (the re-simulations are the check's own,
    cached)."""
    corner = crosscheck.corner_of(flop)
    good = crosscheck.check_constraints(crosscheck.committed_texts()[corner], flop, corner, tmp_path)
    assert set(good) <= set(_listed()[flop])
    for kind in ("factor of 2", "swapped sense"):
        bad = _texts(damage(_chars(), flop, kind, (corner,), "setup"))[corner]
        assert set(crosscheck.check_constraints(bad, flop, corner, tmp_path)) - set(good), kind


# ---------------------------------------------------------------- the gates
def test_constraint_tolerance_at_and_past_its_limit():
    for ref in (0.0, 0.09, -0.2):
        lim = crosscheck.CON_TOL_NS + 0.10 * abs(ref)
        for sign in (1, -1):
            assert crosscheck.constraint_within(ref + sign * lim * 0.999, ref)
            assert not crosscheck.constraint_within(ref + sign * lim * 1.01, ref)


def test_edge_sense_margin_at_and_past_its_limit():
    """A rise/fall pair whose slower edge differs between corners counts
    only where every corner's log ratio is past the margin."""
    m = 0.15
    for past, n in ((1.01, 1), (0.99, 0)):
        r = {"typ": np.array([[m * past]]), "slow": np.array([[m * 2]]), "fast": np.array([[-m * 2]])}
        assert len(crosscheck.sense_flips(r, m)) == n


def test_corner_order_at_and_past_its_limit():
    """Equal corners are out of order, the smallest step in order is not; a
    transition's first load column is not judged."""
    row = lambda s, t, f: {"slow": np.array([[s, s]]), "typ": np.array([[t, t]]), "fast": np.array([[f, f]])}
    assert len(crosscheck.out_of_order(row(1.0 + 1e-9, 1.0, 1.0 - 1e-9), False)) == 0
    assert len(crosscheck.out_of_order(row(1.0, 1.0, 0.5), False)) == 2
    assert len(crosscheck.out_of_order(row(1.0, 1.0, 0.5), True)) == 1
