"""Bench, golden model and failure detection, on real ngspice runs (~1 s each)."""

import subprocess
from pathlib import Path

import pytest

from mcs import netlist as nl
from mcs.errors import ToolError
from mcs.golden import expected_q
from mcs.simulate import (SEQ10, Condition, SimulationError, check_sequence, measure_kit_flop,
                          pdk_paths, run_sequence, subckt_ports)

CELL = "mcs_dfftspc_1"
MODEL = Path(__file__).resolve().parents[1] / "cells" / CELL / "model.v"
TT = Condition("mos_tt", 1.2, 25)


@pytest.fixture(autouse=True)
def _pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    path = tmp_path_factory.mktemp("net") / f"{CELL}.spice"
    path.write_text(nl.spice(nl.load(CELL)))
    return path


def _wrapper(tmp_path, flop, body):
    """A subckt `dut` with the flop's ports around `body`, to break things on purpose."""
    path = tmp_path / "dut.spice"
    path.write_text(f".include {flop}\n.subckt dut CLK D Q VDD VSS\n{body}\n.ends\n")
    return path


def test_seq10_covers_all_transitions():
    pairs = set(zip(SEQ10, SEQ10[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 1), (1, 0)}


def test_golden_model():
    assert expected_q(MODEL, CELL, SEQ10) == SEQ10
    assert expected_q(MODEL, CELL, [1, 1, 0, 1]) == [1, 1, 0, 1]


def test_golden_compile_error_names_file(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(f"module {CELL}(input CLK; endmodule\n")
    with pytest.raises(ToolError, match="bad.v"):
        expected_q(bad, CELL, SEQ10)


@pytest.mark.parametrize("opts", ["-lib", "-lib -specify", "-specify", "-specify -DUSE_POWER_PINS"])
def test_model_reads_in_yosys(opts):
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {opts} {MODEL}; hierarchy -top {CELL}; proc"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_check_sequence():
    assert check_sequence([1, 0, 1], [None, 0, 1]).ok          # X cycle skipped
    chk = check_sequence([0, 0, 1], [0, 1, 1])
    assert not chk.ok and chk.mismatches == [(1, 1, 0)]
    assert not check_sequence([0, None], [0, 1]).ok             # no logic level is a fail
    assert not check_sequence([0], [None]).ok                   # nothing compared


def test_prelayout_flop_passes_tt(flop, tmp_path):
    r = run_sequence(flop, CELL, None, TT, SEQ10, 1e-9, tmp_path)
    assert check_sequence(r.q, expected_q(MODEL, CELL, SEQ10)).ok, r.q
    assert len(r.rise) == 3 and len(r.fall) == 3          # Q changes six times in SEQ10
    assert 30e-12 < r.t_rise < 300e-12 and 30e-12 < r.t_fall < 300e-12
    assert 2e-15 < r.e_vdd < 50e-15 and 0.5e-15 < r.e_clk < 20e-15 and 0 < r.e_d < r.e_clk


def test_port_order_from_argument(flop, tmp_path):
    """Ports are wired by name: a reordered subckt header gives the same result."""
    path = tmp_path / "reordered.spice"
    path.write_text(f".include {flop}\n.subckt re VSS Q VDD D CLK\nX1 CLK D Q VDD VSS {CELL}\n.ends\n")
    assert subckt_ports(path, "re") == ["VSS", "Q", "VDD", "D", "CLK"]
    r = run_sequence(path, "re", None, TT, SEQ10, 1e-9, tmp_path / "sim")
    assert r.q == SEQ10


def test_swapped_clk_d_fails(flop, tmp_path):
    path = _wrapper(tmp_path, flop, f"X1 D CLK Q VDD VSS {CELL}")
    r = run_sequence(path, "dut", None, TT, SEQ10, 1e-9, tmp_path / "sim")
    assert not check_sequence(r.q, SEQ10).ok


def test_unknown_model_raises(flop, tmp_path):
    path = _wrapper(tmp_path, flop, "X1 Q D VSS VSS no_such_model w=1u l=0.13u")
    with pytest.raises(SimulationError, match="bench.cir"):
        run_sequence(path, "dut", None, TT, SEQ10, 1e-9, tmp_path / "sim")


def test_nonconvergent_raises(flop, tmp_path):
    # two sources forcing Q to different voltages: the operating point cannot be found
    path = _wrapper(tmp_path, flop, f"X1 CLK D Q VDD VSS {CELL}\nVa Q VSS 0.6\nVb Q VSS 0.7")
    with pytest.raises(SimulationError, match="bench.cir"):
        run_sequence(path, "dut", None, TT, SEQ10, 1e-9, tmp_path / "sim")


def test_missing_pdk_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ToolError, match=str(tmp_path / "ihp-sg13g2")):
        pdk_paths()


def test_kit_flop_matches_reference(tmp_path):
    """Bench sanity: kit-notes measured sg13g2_dfrbp_1 at 206/185 ps on a divider bench."""
    r, chk = measure_kit_flop("sg13g2_dfrbp_1", TT, 1e-9, tmp_path)
    assert chk.ok and r.q == SEQ10
    assert r.runs["divide_by_2"].q in ([(s + i) % 2 for i in range(11)] for s in (0, 1))   # toggles through an inverter
    assert r.t_rise == pytest.approx(206e-12, rel=0.1) and r.t_fall == pytest.approx(185e-12, rel=0.1)

