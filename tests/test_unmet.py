"""The list of what is not yet met (reports/unmet.md) is true both ways,
its rows come from the spec, and the damage coverage it relies on names
tests that exist and run on the cells they claim."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mcs import damage, spec, unmet

ROOT = spec.ROOT


@pytest.fixture(scope="module")
def rows():
    return unmet.rows()


def test_listed_rows_are_exactly_the_unmet_ones(rows):
    extra, missing = unmet.disagreements(rows)
    assert not extra, f"listed but met (or no longer in the spec): {extra}"
    assert not missing, f"not met but not listed: {missing} (python -m mcs.unmet --write)"


def test_a_met_row_listed_fails_and_an_unmet_row_missing_fails(rows, tmp_path):
    """The same comparison on doctored copies of the list, each way."""
    met = next(r for r in rows if r.met)
    miss = next(r for r in rows if not r.met)
    text = unmet.UNMET.read_text()
    extra = tmp_path / "extra.md"
    extra.write_text(text + f"| {met.id} | x | x | `x` |\n")
    assert unmet.disagreements(rows, extra) == ([met.id], [])
    short = tmp_path / "short.md"
    short.write_text("".join(ln for ln in text.splitlines(keepends=True) if not ln.startswith(f"| {miss.id} |")))
    assert unmet.disagreements(rows, short) == ([], [miss.id])


def test_every_spec_row_is_judged(rows):
    ids = {r.id for r in rows}
    assert {f"cell:{c}" for c in spec.CELLS} <= ids
    assert {f"target:{t['id']}" for t in spec.TARGETS} <= ids
    assert {f"brief:{b['id']}" for b in spec.BRIEF} <= ids
    assert {f"damage:{k}:{c}" for k in spec.DAMAGE for c in damage.applies(k)} <= ids
    assert all(f"view:{c}:liberty_{k}" in ids for c in spec.CELLS for k in spec.CORNERS)
    assert {f"record:{c}" for c, i in spec.CELLS.items() if i["kind"] not in ("tap", "fill")} <= ids
    assert {f"sizing:{c}" for c, i in spec.CELLS.items() if i["kind"] not in ("tap", "fill")} <= ids
    assert all(r.command for r in rows)


def test_a_record_made_on_another_bench_is_unmet(tmp_path, monkeypatch):
    """A record is met only while it names the current sign-off bench: the
    committed stick file with its bench line edited turns its row unmet."""
    import shutil
    from mcs import stick
    cell = "mcs_dfftspc_1"
    copy = tmp_path / "cells" / cell
    shutil.copytree(ROOT / "cells" / cell, copy)
    path = copy / f"{cell}.stick"
    rec = stick.parse(path).record
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    from mcs import simulate
    now = simulate.bench_line(spec.SIGNOFF["load_ff"])
    path.write_text(path.read_text().replace(f"record bench {rec['bench']}", f"record bench {now}"))
    assert [(r.id, r.met) for r in unmet.record_rows()] == [(f"record:{cell}", True)]
    path.write_text(path.read_text().replace(f"record bench {now}", "record bench seq10 load=5fF edge=50ps"))
    assert [(r.id, r.met) for r in unmet.record_rows()] == [(f"record:{cell}", False)]


NOW = "seq10-phases load=5fF slew2080=30ps"


@pytest.mark.parametrize("args, bench, met", [("--target 1e9 --jobs 2", NOW, True),
                                              ("--freqs 1e7 3.16e7 1e8 3.16e8 1e9 2e9 --refine target", NOW, True),
                                              ("--freqs 1e7 3.16e7 1e8 1e9 2e9 --refine target", NOW, False),
                                              ("--target 1e9 --refine none", NOW, False),
                                              ("--target 1e9", "seq10 load=5fF edge=50ps", False)])
def test_a_sweep_short_of_the_clock_list_unrefined_or_on_another_bench_is_unmet(tmp_path, monkeypatch, args,
                                                                                  bench, met):
    """A sizing row is met only while the cell's sizing report names a sweep
    at every clock of spec.toml's list (the default) that refined the sizes,
    on the current bench: one clock short, `--refine none`, or another
    bench line is unmet."""
    from mcs import simulate
    assert simulate.bench_line(spec.SIGNOFF["load_ff"]) == NOW
    cell = "mcs_dfftspc_1"
    (tmp_path / "cells" / cell).mkdir(parents=True)
    (tmp_path / "reports").mkdir()
    made = f"Made by `python -m mcs.sweep {cell} {args} --report` ... Bench: 5 fF (the record's `bench {bench}`)."
    (tmp_path / "reports" / f"sizing_{cell}.md").write_text(f"# Sizing report: {cell}\n\n{made}\n")
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    assert [(r.id, r.met) for r in unmet.sizing_rows()] == [(f"sizing:{cell}", met)]


def test_each_row_kind_turns_unmet_when_its_evidence_goes(monkeypatch, tmp_path):
    """A view missing from the Liberty, a target without a result and a
    brief item's result that says fail each show as unmet."""
    libfile = f"lib/{spec.LIBRARY['name']}_{spec.CORNERS['typ']['liberty']}.lib"
    real = unmet._text
    cut = re.sub(r"^  cell \(mcs_dfftspc_1\) \{.*?^  \}\n", "", (ROOT / libfile).read_text(), flags=re.M | re.S)
    monkeypatch.setattr(unmet, "_text", lambda p: cut if p == libfile else real(p))
    view = {r.id: r for r in unmet.view_rows()}
    assert not view["view:mcs_dfftspc_1:liberty_typ"].met and view["view:mcs_dfftspc_1:liberty_fast"].met
    monkeypatch.setattr(unmet, "_text", real)
    monkeypatch.setattr(unmet, "JUDGES", {**unmet.JUDGES, "dff1_area": lambda: (None, "no result")})
    assert not next(r for r in unmet.target_rows() if r.id == "target:dff1_area").met
    real_json = unmet._json
    item = spec.BRIEF[0]
    monkeypatch.setattr(unmet, "_json", lambda p: {item["key"]: True} if p == item["result"] else real_json(p))
    assert next(r for r in unmet.brief_rows() if r.id == f"brief:{item['id']}").met
    monkeypatch.setattr(unmet, "_json", lambda p: {item["key"]: False} if p == item["result"] else real_json(p))
    assert not next(r for r in unmet.brief_rows() if r.id == f"brief:{item['id']}").met


def _collected():
    """Test node ids the suite collects (parametrized ids included)."""
    files = sorted({t.split("::")[0] for k in damage.COVERED.values() for t in k.values()})
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:xdist", *files],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return [ln.strip() for ln in r.stdout.splitlines() if "::" in ln]


def test_damage_coverage_names_tests_that_run_on_those_cells():
    ids = _collected()
    for kind, cells in damage.COVERED.items():
        assert kind in spec.DAMAGE, kind
        for cell, test in cells.items():
            runs = [i for i in ids if i == test or i.startswith(test + "[")]
            assert runs, f"{kind} {cell}: no test {test}"
            params = [i[len(test):] for i in runs if i != test]
            if params:   # parametrized: one of its ids names the cell
                assert any(cell in p for p in params), f"{kind}: {test} does not run on {cell}"
            else:        # a single test: it names the cell
                src = Path(ROOT / test.split("::")[0]).read_text()
                assert cell in src, f"{kind}: {test} does not name {cell}"


def test_cli_prints_the_list_and_shows_a_row():
    r = subprocess.run([sys.executable, "-m", "mcs.unmet"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.startswith("Not yet met:"), r.stderr
    assert "| row | what | now | command |" in r.stdout
    r = subprocess.run([sys.executable, "-m", "mcs.unmet", "--show", "target:dff1_area"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "target:dff1_area:" in r.stdout


@pytest.mark.parametrize("target_id,at,past", [("dff1_area", 14.7, 14.71), ("div2_toggle_vs_kit", 1.5, 1.49),
                                               ("low_clock_all_phases", 1.0, 0.0)])
def test_a_target_is_met_at_its_bound_and_not_just_past_it(monkeypatch, target_id, at, past):
    """Each comparison (<=, >=, ==) at its bound passes and just past it fails."""
    t = next(t for t in spec.TARGETS if t["id"] == target_id)
    assert t["value"] == at
    for value, met in ((at, True), (past, False)):
        monkeypatch.setattr(unmet, "JUDGES", {**unmet.JUDGES, t["judge"]: lambda v=value: (v, "stub")})
        assert next(r for r in unmet.target_rows() if r.id == f"target:{target_id}").met is met, value


def test_kit_table_agreement_at_its_bounds_and_just_past_them():
    """10 % (and, for hold, 10 ps) passes on either side; just past fails."""
    import numpy as np
    b = np.array([0.2, -0.2, 0.05])     # ns: 10 % of the last is 5 ps, so 10 ps rules there
    assert unmet.transition_within(np.array([0.22, 0.18]), np.array([0.2, 0.2])).all()
    assert not unmet.transition_within(np.array([0.2202, 0.1798]), np.array([0.2, 0.2])).any()
    assert unmet.hold_within(np.array([0.22, -0.18, 0.06]), b).all()
    assert unmet.hold_within(np.array([0.18, -0.22, 0.04]), b).all()
    assert not unmet.hold_within(np.array([0.2202, -0.2202, 0.0602]), b).any()
    assert not unmet.hold_within(np.array([0.1798, -0.1798, 0.0398]), b).any()
