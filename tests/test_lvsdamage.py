"""Damages LVS alone must catch (issue 29, case c-lvsdamage in
tests/fixtures/): in a copy of the committed CDL, one device's W one 5 nm
grid step wider or narrower (the kit's deck compares MOS W and L exactly:
no tolerance is set), and two signal ports exchanged in a .SUBCKT line
(caught by mcs.lvs.cell_lvs placing the cell by position in its Verilog
model's port order).  Every logic cell, each way."""
import itertools
import re
import tomllib
from pathlib import Path

import pytest

from mcs import lvs, spec
from mcs.netlist import ROOT

CDL = ROOT / "lib" / f"{spec.LIBRARY['name']}.cdl"
CASE = tomllib.loads((Path(__file__).parent / "fixtures" / "c-lvsdamage" / "damages.toml").read_text())["damage"]
LOGIC = [c for c, i in spec.CELLS.items() if i["kind"] not in ("tap", "fill")]
W_STEP = 0.005   # um, the kit's grid


def gds(cell):
    return ROOT / "build" / cell / f"{cell}.gds"


def damaged(tmp_path, cell, old, new):
    """A copy of the committed CDL with `old` replaced by `new` in `cell`'s
    .SUBCKT block (exactly once)."""
    text = CDL.read_text()
    block = lvs.subckt_text(CDL, cell)
    assert block.count(old) == 1, (cell, old)
    out = tmp_path / CDL.name
    out.write_text(text.replace(block, block.replace(old, new)))
    return out


def first_device(cell):
    """(line, w in um) of the first MOS of the cell's .SUBCKT."""
    line = next(ln for ln in lvs.subckt_text(CDL, cell).splitlines() if ln[:1] in "Mm")
    return line, float(re.search(r"\bw=([\d.]+)u", line).group(1))


@pytest.mark.parametrize("d", CASE, ids=lambda d: f"{d['cell']}-{d['what'][:24]}")
def test_case_lvsdamage_fails_lvs(d, tmp_path):
    dev = re.match(r"device (\w+): (w=[\d.]+u) -> (w=[\d.]+u)", d["what"])
    if dev:
        line = next(ln for ln in lvs.subckt_text(CDL, d["cell"]).splitlines() if ln.split()[0] == dev.group(1))
        bad = damaged(tmp_path, d["cell"], line, line.replace(f" {dev.group(2)} ", f" {dev.group(3)} "))
    else:
        old, new = re.match(r"(\.SUBCKT [\w ]+?) -> (\.SUBCKT [\w ]+?) \(body unchanged\)", d["what"]).groups()
        bad = damaged(tmp_path, d["cell"], old + "\n", new + "\n")
    assert lvs.cell_lvs(gds(d["cell"]), CDL, d["cell"], tmp_path / "good").match
    r = lvs.cell_lvs(gds(d["cell"]), bad, d["cell"], tmp_path / "bad")
    assert not r.match, r.summary


@pytest.mark.parametrize("cell,sign", list(itertools.product(LOGIC, (1, -1))))
def test_a_width_one_grid_step_off_fails_lvs(cell, sign, tmp_path):
    line, w = first_device(cell)
    new = line.replace(f" w={w:g}u ", f" w={w + sign * W_STEP:g}u ")
    assert new != line
    r = lvs.run_lvs(gds(cell), damaged(tmp_path, cell, line, new), cell, tmp_path / "lvs")
    assert not r.match, r.summary


@pytest.mark.parametrize("cell", LOGIC)
def test_two_signal_ports_exchanged_fail_lvs(cell, tmp_path):
    """The first two signal ports of the .SUBCKT line exchanged: the deck on
    the cell alone matches (pins by name: the case's test shows it through
    cell_lvs); placed by position it fails."""
    head = lvs.subckt_text(CDL, cell).splitlines()[0]
    ports = head.split()[2:]
    sig = [p for p in ports if p not in lvs.SUPPLIES]
    swapped = [sig[1] if p == sig[0] else sig[0] if p == sig[1] else p for p in ports]
    bad = damaged(tmp_path, cell, head + "\n", " ".join(head.split()[:2] + swapped) + "\n")
    r = lvs.positional_lvs(gds(cell), bad, cell, lvs.model_ports(cell), tmp_path / "lvs")   # cell_lvs's part that sees it
    assert not r.match, r.summary


def test_supply_ports_exchanged_fail_on_a_tap(tmp_path):
    head = lvs.subckt_text(CDL, "mcs_tap").splitlines()[0]
    bad = damaged(tmp_path, "mcs_tap", head + "\n", head.replace("VDD VSS", "VSS VDD") + "\n")
    assert lvs.cell_lvs(gds("mcs_tap"), CDL, "mcs_tap", tmp_path / "good").match
    assert not lvs.cell_lvs(gds("mcs_tap"), bad, "mcs_tap", tmp_path / "bad").match
