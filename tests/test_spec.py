"""The written artefacts against spec.toml, read as their tools read them:
each block's SDC evaluated by a Tcl interpreter (tests/sdc_record.tcl: the
SDC commands recorded, not the writer's variables), its ORFS config.mk as
make expands it, each corner's final-STA script (its Liberty files and the
SPEF of the paired RC corner), and the committed Liberty files' operating
conditions, thresholds and limits.  Damaged copies must fail: a changed
period, a removed derate line, a swapped corner-to-RC pair, a changed
Liberty limit."""
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from mcs import flow, sdc, spec

HERE = Path(__file__).parent
RECORDER = HERE / "sdc_record.tcl"
CASES = HERE / "cases"
LIB = spec.ROOT / "lib"
NAME = spec.LIBRARY["name"]
# (block, lib): every run mcs.flow makes
RUNS = [(b, l) for b in flow.BLOCKS for l in flow.BLOCKS[b]["rtl"]]


def record(path):
    """The constraints of an SDC file, as tclsh evaluates it."""
    r = subprocess.run(["tclsh", str(RECORDER), str(path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return [json.loads(ln) for ln in r.stdout.splitlines()]


def record_text(text, tmp_path):
    f = tmp_path / "x.sdc"
    f.write_text(text)
    return record(f)


def _pin(gc):
    return (f"pin:{gc['pin']}" if "pin" in gc
            else f"pin:-of_objects net:{gc['net']} -filter direction == output")


def problems(recs, b, sta):
    """What the recorded constraints get wrong against the block's spec values `b`."""
    bad = []
    by = lambda cmd: [r for r in recs if r["cmd"] == cmd]
    clk = b["clock_port"]
    clocks = by("create_clock")
    if [(c["name"], float(c["period"]), c["args"]) for c in clocks] != [(clk, float(b["period_ns"]), [f"port:{clk}"])]:
        bad.append(f"clocks {clocks}")
    for cmd, key in (("set_input_delay", "input_delay_ns"), ("set_output_delay", "output_delay_ns")):
        got = {r["args"][1].removeprefix("port:"): (float(r["args"][0]), r.get("clock")) for r in by(cmd)}
        want = {p: (float(v), clk) for p, v in b[key].items()}
        if got != want:
            bad.append(f"{cmd}: {got} != {want}")
    loads = [(float(r["args"][0]), r["args"][1]) for r in by("set_load")]
    if loads != [(float(b["load_pf"]), "all_outputs")]:
        bad.append(f"set_load {loads}")
    fp = [r["from"] for r in by("set_false_path")]
    if fp != ([f"port:{' '.join(b['false_path_from'])}"] if b["false_path_from"] else []):
        bad.append(f"false paths {fp}")
    got = sorted((tuple(sorted(k for k in r if k not in ("cmd", "args"))), float(r["args"][0]))
                 for r in by("set_timing_derate"))
    want = [] if b["derates"] == "none" else sorted(
        (tuple(sorted(sdc.DERATE_FLAGS[k].replace("-", "").split())), float(v)) for k, v in b["derates"].items())
    if got != want:
        bad.append(f"derates {got} != {want}")
    gen = [(r["name"], r["master_clock"], r["source"], r.get("edges"), r.get("divide_by"), r["args"])
           for r in by("create_generated_clock")]
    pins = {clk: f"port:{clk}"}
    want = []
    for gc in (b["generated_clocks"] if sta else []):
        want.append((gc["name"], gc["master"], pins[gc["master"]],
                     " ".join(map(str, gc["edges"])) if "edges" in gc else None,
                     str(gc["divide_by"]) if "divide_by" in gc else None, [_pin(gc)]))
        pins[gc["name"]] = _pin(gc)
    if gen != want:
        bad.append(f"generated clocks {gen} != {want}")
    return bad


def make_vars(config, names):
    """Variables of an ORFS config.mk as make expands them."""
    mk = Path(config).parent / "print.mk"
    mk.write_text(f"include {config}\n$(foreach v,{' '.join(names)},$(info $(v)=$($(v))))\nall: ;@:\n")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-s", "-f", str(mk)], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    return dict(ln.split("=", 1) for ln in r.stdout.splitlines())


@pytest.mark.parametrize("block,lib", RUNS)
def test_block_sdc_and_config_as_orfs_reads_them(block, lib, tmp_path):
    flow.write_config(block, lib, tmp_path)
    v = flow.variant(block, lib).get("sdc_variant")
    b = sdc.values(block, v)
    assert problems(record(tmp_path / "constraint.sdc"), b, sta=False) == []
    names = ["PLATFORM", "SDC_FILE", "OR_SEED", "RCX_RULES"] + \
        ([f"ADDITIONAL_{k.upper()}_LIBS" for k in spec.CORNERS] if lib == "ours" else [])
    got = make_vars(tmp_path / "config.mk", names)
    assert got["PLATFORM"] == spec.LIBRARY["kit"]
    assert Path(got["SDC_FILE"]) == tmp_path / "constraint.sdc"
    assert got["OR_SEED"] == str(spec.FLOW["or_seed"])
    rc = {spec.CORNERS[c]["rc"] for c in spec.CORNERS}
    assert Path(got["RCX_RULES"]) == flow.flow_home() / spec.RC[rc.pop()]["rules"]
    assert Path(got["RCX_RULES"]).exists()
    if lib == "ours":    # each corner's Liberty of ours goes to that corner's slot of the flow
        for k, c in spec.CORNERS.items():
            assert Path(got[f"ADDITIONAL_{k.upper()}_LIBS"]).name == f"{NAME}_{c['liberty']}.lib"


def _sta_scripts(block, lib, work, corners=None, rc=None):
    res = work / "results"
    return {c: flow.sta_script(block, lib, c, work, res, work / "x.vcd", corners, rc)
            for c in (corners or spec.CORNERS)}


def sta_problems(scripts, corners, rc, block, lib):
    """What each corner's STA script gets wrong: its Liberty files must be
    that corner's, its SPEF the paired RC corner's, its SDC the spec's."""
    bad = []
    for corner, text in scripts.items():
        libs = [Path(p).name for p in re.findall(r"^read_liberty (\S+)$", text, re.M)]
        suffix = corners[corner]["liberty"]
        want = [f"sg13g2_stdcell_{suffix}.lib"] + ([f"{NAME}_{suffix}.lib"] if lib == "ours" else [])
        if libs != want:
            bad.append(f"{corner}: Liberty {libs} != {want}")
        spefs = [Path(p).name for p in re.findall(r"^read_spef (\S+)$", text, re.M)]
        if spefs != [rc[corners[corner]["rc"]]["spef"]]:
            bad.append(f"{corner}: SPEF {spefs}, paired RC corner {corners[corner]['rc']}")
        src = re.findall(r"^source (\S+)$", text, re.M)
        v = flow.variant(block, lib).get("sdc_variant")
        bad += [f"{corner}: {p}" for p in problems(record(src[0]), sdc.values(block, v), sta=True)]
    return bad


@pytest.mark.parametrize("block,lib", RUNS)
def test_final_sta_pairs_each_corner_with_its_liberty_rc_and_sdc(block, lib, tmp_path):
    assert sta_problems(_sta_scripts(block, lib, tmp_path), spec.CORNERS, spec.RC, block, lib) == []


def test_a_changed_period_fails(tmp_path):
    text = sdc.text("ripple8")
    assert problems(record_text(text, tmp_path), sdc.values("ripple8"), False) == []
    bad = text.replace("-period 2 ", "-period 2.5 ")
    assert bad != text and any("clocks" in p for p in problems(record_text(bad, tmp_path), sdc.values("ripple8"), False))


def test_an_added_derate_fails_where_the_spec_says_none(tmp_path):
    text = sdc.text("pdiv") + "set_timing_derate -cell_delay -late 1.05\n"
    assert spec.block("pdiv")["derates"] == "none"
    assert any("derates" in p for p in problems(record_text(text, tmp_path), sdc.values("pdiv"), False))


def test_a_removed_derate_line_fails(tmp_path):
    """A block whose spec states derates (tests/cases/derated_block.toml): its
    SDC carries them, and the SDC with one derate line removed fails."""
    b = tomllib.loads((CASES / "derated_block.toml").read_text())["blocks"]["derated"]
    text = sdc.text("derated", b=b)
    assert problems(record_text(text, tmp_path), b, False) == []
    lines = text.splitlines(keepends=True)
    cut = next(i for i, ln in enumerate(lines) if ln.startswith("set_timing_derate"))
    bad = "".join(lines[:cut] + lines[cut + 1:])
    assert any("derates" in p for p in problems(record_text(bad, tmp_path), b, False))


def test_a_swapped_corner_to_rc_pair_fails(tmp_path):
    """A spec with an RC corner per PVT corner (tests/cases/two_rc.toml): the
    STA scripts made from it pass; made with typ and slow's RC corners
    swapped, they fail."""
    case = tomllib.loads((CASES / "two_rc.toml").read_text())
    corners, rc = case["corners"], case["rc"]
    good = _sta_scripts("ripple8", "kit", tmp_path, corners, rc)
    assert sta_problems(good, corners, rc, "ripple8", "kit") == []
    swapped = {k: dict(v) for k, v in corners.items()}
    swapped["typ"]["rc"], swapped["slow"]["rc"] = corners["slow"]["rc"], corners["typ"]["rc"]
    bad = _sta_scripts("ripple8", "kit", tmp_path, swapped, rc)
    assert any("SPEF" in p for p in sta_problems(bad, corners, rc, "ripple8", "kit"))


# ---------------------------------------------------------------- Liberty

def _attr(text, name):
    return re.search(rf"^\s*{name} : ([^;]+);", text, re.M).group(1).strip('"')


def liberty_problems(text, corner):
    """The Liberty header and every pin's limits against the spec."""
    c, L, T = spec.CORNERS[corner], spec.LIMITS, spec.LIBERTY
    head = text[:text.index("  cell (")]
    want = {"nom_voltage": c["vdd"], "nom_temperature": c["temp"], "default_max_transition": L["max_transition_ns"],
            "default_max_capacitance": L["max_capacitance_pf"], "default_max_fanout": L["max_fanout"],
            "input_threshold_pct_rise": T["delay_pct"], "input_threshold_pct_fall": T["delay_pct"],
            "output_threshold_pct_rise": T["delay_pct"], "output_threshold_pct_fall": T["delay_pct"],
            "slew_lower_threshold_pct_rise": T["slew_lower_pct"], "slew_lower_threshold_pct_fall": T["slew_lower_pct"],
            "slew_upper_threshold_pct_rise": T["slew_upper_pct"], "slew_upper_threshold_pct_fall": T["slew_upper_pct"]}
    bad = [f"{k} {_attr(head, k)} != {v}" for k, v in want.items() if float(_attr(head, k)) != float(v)]
    oc = re.search(r"operating_conditions \((\S+)\) \{(.*?)\}", head, re.S)
    if oc.group(1) != f"{NAME}_{c['liberty']}" or float(_attr(oc.group(2), "voltage")) != c["vdd"] \
            or float(_attr(oc.group(2), "temperature")) != c["temp"]:
        bad.append(f"operating_conditions {oc.group(0)}")
    for cell, body in re.findall(r"^  cell \((\S+)\) \{\n(.*?)^  \}$", text, re.M | re.S):
        info = spec.CELLS[cell]
        for pin, pbody in re.findall(r"^    pin \((\S+)\) \{\n(.*?)^    \}$", body, re.M | re.S):
            d = _attr(pbody, "direction")
            if d == "output":
                got = (float(_attr(pbody, "max_capacitance")), float(_attr(pbody, "min_capacitance")))
                if got != (L["max_capacitance_pf"], L["min_capacitance_pf"]):
                    bad.append(f"{cell}/{pin} capacitance limits {got}")
                continue
            if "clock : true" in pbody:
                lim = L["flop_clk_max_transition_ns"] if info["kind"] == "dff" else L["bench_clk_max_transition_ns"]
                lim = min([lim] + [v for k, v in spec.clk_max_slew(cell).items() if k == corner])
            else:
                lim = L["max_transition_ns"]
            if float(_attr(pbody, "max_transition")) != lim:
                bad.append(f"{cell}/{pin} max_transition {_attr(pbody, 'max_transition')} != {lim}")
    return bad


@pytest.mark.parametrize("corner", list(spec.CORNERS))
def test_liberty_conditions_thresholds_and_limits(corner):
    text = (LIB / f"{NAME}_{spec.CORNERS[corner]['liberty']}.lib").read_text()
    assert liberty_problems(text, corner) == []


@pytest.mark.parametrize("edit", [("nom_voltage : ", "nom_voltage : 9"), ("default_max_fanout : ", "default_max_fanout : 9"),
                                  ("max_capacitance : 0.3;", "max_capacitance : 0.4;"),
                                  ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 70")])
def test_a_changed_liberty_value_fails(edit):
    text = (LIB / f"{NAME}_{spec.CORNERS['typ']['liberty']}.lib").read_text()
    bad = text.replace(edit[0], edit[1], 1)
    assert bad != text and liberty_problems(bad, "typ")


def test_malformed_spec_names_the_file_and_line(tmp_path):
    f = tmp_path / "spec.toml"
    f.write_text("[library]\nname = \n")
    with pytest.raises(spec.SpecError, match=rf"{re.escape(str(f))}: .*line 2"):
        spec.read(f)


def test_every_cell_folder_is_in_the_spec_and_back():
    folders = {p.name for p in (spec.ROOT / "cells").iterdir() if p.is_dir()}
    assert folders == set(spec.CELLS)
