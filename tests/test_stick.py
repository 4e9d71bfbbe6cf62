"""Bad input stops with the file and line, before anything is overwritten."""
import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mcs import build, stick
from mcs.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLOP = "mcs_dfftspc_1"


def _digest(d):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(Path(d).iterdir())}


@pytest.fixture
def built(tmp_path):
    out = tmp_path / FLOP
    build.build(FLOP, out=out)
    return out


@pytest.mark.parametrize("case, line, msg", [
    ("malformed.stick", 4, "unknown statement 'wires'"),
    ("bad_column.stick", 4, "gate column must be an integer"),
    ("wrong_device.stick", 15, "MP1: diffusion nets"),
    ("missing_device.stick", 16, "not drawn in the n row: MN6"),
    ("short.stick", 34, "strap of Y at column 8 ends on wire X"),
])
def test_bad_stick_names_file_and_line_and_keeps_build(built, case, line, msg):
    before = _digest(built)
    with pytest.raises(InputError) as e:
        build.build(FLOP, out=built, stick_path=CASES / case)
    assert e.value.line == line and e.value.path.endswith(case)
    assert f"{case}:{line}:" in str(e.value) and msg in str(e.value)
    assert _digest(built) == before


def test_sizes_that_do_not_fit_the_stick(built, tmp_path):
    """The CLK contact of column 7 (track T4, 1.43 um, moved 0.10 um left)
    sits over MN2's diffusion: at wn2 0.73 um its bottom edge is Cnt.e
    0.14 um from the diffusion's top and it builds; 0.005 um wider it is
    refused, naming the gate statement, and nothing built is replaced.  The
    check is against the diffusion drawn around the contact: wider devices
    elsewhere in the row take no track from it."""
    build.build(FLOP, params={"wn2": 0.73}, out=tmp_path)
    before = _digest(built)
    with pytest.raises(InputError, match=r"mcs_dfftspc_1\.stick:\d+: gate contact at track T4 .* closer than Cnt.e"):
        build.build(FLOP, params={"wn2": 0.735}, out=built)
    assert _digest(built) == before


def test_committed_sticks_match_their_netlists():
    from mcs import netlist
    for d in sorted((ROOT / "cells").iterdir()):
        st = stick.parse(d / f"{d.name}.stick")
        stick.check(st, netlist.load(d.name))
        assert st.cell == d.name


def test_missing_pdk_is_a_clear_error(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    r = subprocess.run([sys.executable, "-m", "mcs.build", FLOP, "--out", str(tmp_path / "o")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert f"{tmp_path / 'nokit'}/ihp-sg13g2" in r.stderr and "not found" in r.stderr
    assert not (tmp_path / "o").exists()
    r = subprocess.run(["make", "-s", "kit", f"PDK_ROOT={tmp_path / 'nokit'}"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "IHP kit not found" in r.stderr
