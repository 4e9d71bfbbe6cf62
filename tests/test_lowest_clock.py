"""The flow's lowest-clock check (flow/lowest_clock.tcl) in OpenSTA on small
netlists of tests/cases with the committed Liberty files of ours and the
kit's, at every corner, the limits read from our Liberty; mcs.flow's
reading of its output (a violation fails the block) and its command per
corner; and the longest periods of the 2/3 chain's outputs that the spec
states, recomputed in Icarus."""
import re
import subprocess

import pytest

from mcs import flow, liberty, sdc, spec
from mcs.errors import ToolError

CASES = spec.ROOT / "tests" / "cases"
RIPPLE = (CASES / "lowest_clock_ripple3.v", "ripple3")
CHAIN = (CASES / "lowest_clock_div23x2.v", "div23x2")
# ripple3's stages are clocked by clk, then q0 and ~q1: 1, 2 and 4 clk periods
RIPPLE_CLOCKS = ("create_generated_clock -name q0 -master_clock clk -source [get_ports clk] -edges {1 3 5} "
                 "[get_pins s0/Q]\n")
RIPPLE_CLOCKS_ALL = RIPPLE_CLOCKS + ("create_generated_clock -name q1 -master_clock clk -source [get_ports clk] "
                                     "-edges {3 7 11} [get_pins s1/Q]\n")
CHAIN_CLOCKS = ("create_generated_clock -name f0 -master_clock clk -source [get_ports clk] -divide_by 2 "
                "[get_pins d0/FOUT]\n")
CORNERS = list(spec.CORNERS)


def limit(corner, cell):
    """The cell's lowest clock (MHz) in our Liberty of `corner`, at the condition the spec applies there."""
    row = spec.LOW_CLOCK["conditions"][spec.low_clock_condition(corner)]
    attr = "mcs_lowest_clock_mhz_" + "{}_{:g}v_{:g}c".format(*row).replace(".", "p")
    text = flow.our_views()[0][corner].read_text()
    return float(re.search(rf"^\s*{attr} : ([^;]+);", text[text.index(f"cell ({cell})"):], re.M).group(1))


def check(tmp_path, design, corner, period_ns, clocks, longest=""):
    """The check's output in OpenSTA on `design` with clk at `period_ns` and the generated `clocks`."""
    netlist, top = design
    ours = flow.our_views()[0][corner]
    sdc_file = tmp_path / "case.sdc"
    sdc_file.write_text(f"create_clock -name clk -period {period_ns:.9g} [get_ports clk]\n{clocks}")
    script = tmp_path / "check.tcl"
    script.write_text(f"read_liberty {flow.kit_ref() / f'lib/sg13g2_stdcell_{flow.CORNER_SUFFIX[corner]}.lib'}\n"
                      f"read_liberty {ours}\nread_verilog {netlist}\nlink_design {top}\nread_sdc {sdc_file}\n"
                      f"source {flow.LOWEST_CLOCK_TCL}\n"
                      f"puts \"RETURNED [mcs_check_lowest_clock -liberty {ours} "
                      f"-condition {flow.low_clock_condition(corner)[1]}{longest}]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def violations(out):
    """The instances the check names as violating, and its summary (violations, checked, returned)."""
    names = re.findall(r"^MCS_LOWEST_CLOCK VIOLATION (\S+) ", out, re.M)
    (v, c), = re.findall(r"^MCS_LOWEST_CLOCK violations (\d+) checked (\d+)$", out, re.M)
    ret = re.search(r"^RETURNED (\d+)$", out, re.M).group(1)
    return names, (int(v), int(c), int(ret))


@pytest.mark.parametrize("corner", CORNERS)
def test_a_fast_clock_passes(corner, tmp_path):
    out = check(tmp_path, RIPPLE, corner, 2.0, RIPPLE_CLOCKS_ALL)
    assert violations(out) == ([], (0, 3, 0)), out
    assert re.search(r"^MCS_LOWEST_CLOCK s2 mcs_dfrtspc_1 clock q1 longest_ns 8 ", out, re.M), out


@pytest.mark.parametrize("corner", CORNERS)
def test_a_clock_too_slow_fails_every_stage(corner, tmp_path):
    # clk at half the flop's lowest clock: every stage is below it
    out = check(tmp_path, RIPPLE, corner, 1e3 / (limit(corner, "mcs_dfrtspc_1") / 2), RIPPLE_CLOCKS_ALL)
    assert violations(out) == (["s0", "s1", "s2"], (3, 3, 3)), out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side,failing", [(1.001, []), (0.999, ["s2"])])
def test_just_past_the_limit_on_each_side(corner, side, failing, tmp_path):
    """s2, at 4 clk periods, 0.1 % above its cell's lowest clock passes and
    0.1 % below fails (s1, twice as fast, passes both)."""
    out = check(tmp_path, RIPPLE, corner, 1e3 / (4 * limit(corner, "mcs_dfrtspc_1") * side), RIPPLE_CLOCKS_ALL)
    assert violations(out) == (failing, (len(failing), 3, len(failing))), out


@pytest.mark.parametrize("corner", CORNERS)
def test_the_longest_period_of_a_variable_clock_decides(corner, tmp_path):
    """d1 is clocked by d0's FOUT, declared a divide-by-2 and up to the spec's
    longest factor slower: at a clk whose declared f0 passes and whose
    longest f0 is 0.1 % too slow, the check fails with the factor only, and
    passes with it 0.1 % above the limit."""
    factor = next(gc["longest"] for gc in spec.need("blocks", "pdiv", "div23", "generated_clocks")
                  if gc["name"] == "f0")
    lim = limit(corner, "mcs_div23_1")
    longest = f" -longest {{f0 {factor}}}"
    slow = 1e3 / (2 * factor * lim * 0.999)
    assert violations(check(tmp_path, CHAIN, corner, slow, CHAIN_CLOCKS)) == ([], (0, 2, 0))
    out = check(tmp_path, CHAIN, corner, slow, CHAIN_CLOCKS, longest)
    assert violations(out) == (["d1"], (1, 2, 1)), out
    assert re.search(rf"^MCS_LOWEST_CLOCK d1 mcs_div23_1 clock f0 longest_ns {2 * factor * slow:.6g} ", out, re.M), out
    fast = 1e3 / (2 * factor * lim * 1.001)
    assert violations(check(tmp_path, CHAIN, corner, fast, CHAIN_CLOCKS, longest)) == ([], (0, 2, 0))


def test_an_unclocked_dynamic_instance_fails(tmp_path):
    """Without the generated clock on s1's Q no clock reaches s2's CLK: it cannot be checked."""
    out = check(tmp_path, RIPPLE, "typ", 2.0, RIPPLE_CLOCKS)
    assert violations(out) == (["s2"], (1, 3, 1)), out
    assert "s2 mcs_dfrtspc_1: unclocked" in out


@pytest.mark.parametrize("args,message", [
    (" -condition mos_ff_1p32v_12c", "states mcs_lowest_clock_mhz_mos_ff_1p32v_12c"),
    (" -longest {q9 2}", "-longest names clock q9, which is not defined")])
def test_a_misspelt_condition_or_clock_is_an_error(args, message, tmp_path):
    """A condition no cell states, or a factor for a clock the SDC does not
    define, would check nothing: the check stops instead."""
    netlist, top = RIPPLE
    ours = flow.our_views()[0]["typ"]
    script = tmp_path / "check.tcl"
    script.write_text(f"read_liberty {flow.kit_ref() / 'lib/sg13g2_stdcell_typ_1p20V_25C.lib'}\nread_liberty {ours}\n"
                      f"read_verilog {netlist}\nlink_design {top}\ncreate_clock -name clk -period 2 [get_ports clk]\n"
                      f"source {flow.LOWEST_CLOCK_TCL}\nmcs_check_lowest_clock -liberty {ours} "
                      f"-condition {flow.low_clock_condition('typ')[1]}{args}\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert r.returncode != 0 and message in r.stdout + r.stderr, r.stdout + r.stderr


def test_the_flow_fails_a_block_on_a_violation(tmp_path):
    """mcs.flow reads the check's output: a violation at any corner fails the
    run (LowestClockError, which failed.json keeps), naming the instance; a
    pass does not.  The lowest input clock is the cell's lowest clock times
    the slowest stage's 4 input periods."""
    lim = limit("typ", "mcs_dfrtspc_1")
    cond = flow.low_clock_condition("typ")[0]
    period = 1e3 / (4 * lim * 0.999)
    bad = flow.lowest_clock(check(tmp_path, RIPPLE, "typ", period, RIPPLE_CLOCKS_ALL), period, cond)
    good = flow.lowest_clock(check(tmp_path, RIPPLE, "typ", 2.0, RIPPLE_CLOCKS_ALL), 2.0, cond)
    assert bad["set_by"]["instance"] == good["set_by"]["instance"] == "s2"
    assert good["lowest_input_mhz"] == pytest.approx(4 * lim, rel=1e-5)
    assert (bad["checked"], bad["violations"], good["violations"]) == (3, 1, 0)
    flow.lowest_clock_verdict("ripple3", "ours", {"typ": {"lowest_clock": good}}, tmp_path)
    with pytest.raises(flow.LowestClockError, match=r"lowest clock violated at slow .* s2 mcs_dfrtspc_1") as e:
        flow.lowest_clock_verdict("ripple3", "ours", {"typ": {"lowest_clock": good}, "slow": {"lowest_clock": bad}},
                                  tmp_path)
    assert e.value.lowest_clock == {"typ": good, "slow": bad}
    with pytest.raises(ToolError, match="0 summary lines"):
        flow.lowest_clock("RESULT worst_slack 0.1\n", 2.0, cond)


@pytest.mark.parametrize("block,lib", [(b, l) for b in flow.BLOCKS for l in flow.BLOCKS[b]["rtl"]])
def test_each_corner_of_a_block_runs_the_check_as_the_spec_says(block, lib, tmp_path):
    """Each corner's final STA sources the check after the SDC with our
    Liberty of that corner, the attribute of the spec's condition there
    (which that Liberty states) and the spec's longest factors."""
    gcs = sdc.values(block, flow.variant(block, lib).get("sdc_variant"))["generated_clocks"]
    longest = {gc["name"]: gc["longest"] for gc in gcs if "longest" in gc}
    for corner in spec.CORNERS:
        text = flow.sta_script(block, lib, corner, tmp_path, tmp_path / "results", tmp_path / "x.vcd")
        sources = re.findall(r"^source (\S+)$", text, re.M)
        assert sources == [str(tmp_path / "sta.sdc"), str(flow.LOWEST_CLOCK_TCL)]
        (lib_file, cond, rest), = re.findall(
            r"^mcs_check_lowest_clock -liberty (\S+) -condition (\S+)(.*)$", text, re.M)
        assert lib_file == str(flow.our_views()[0][corner])
        process = spec.LOW_CLOCK["corner_process"][corner]
        row, = [r for r in spec.LOW_CLOCK["conditions"] if r[0] == process]
        assert liberty.lowest_clock_attr("{}_{:g}V_{:g}C".format(*row)) == f"mcs_lowest_clock_mhz_{cond}"
        assert re.search(rf"^\s*mcs_lowest_clock_mhz_{cond} : ", flow.our_views()[0][corner].read_text(), re.M)
        pairs = (re.fullmatch(r"(?: -longest \{(.*)\})?", rest).group(1) or "").split()
        assert {k: float(v) for k, v in zip(pairs[::2], pairs[1::2])} == longest


def test_the_2_3_chains_longest_periods_are_the_specs(tmp_path):
    """Icarus on flow/pdiv/pdiv_div23.v with the cell's model over p = 0..63:
    every FOUT that clocks a cell has a generated clock in the spec whose
    declared period is the shortest FOUT period and whose longest factor is
    longest / shortest."""
    rtl = spec.ROOT / "flow/pdiv/pdiv_div23.v"
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(CASES / "lowest_clock_div23_chain_tb.v"), str(rtl),
                    str(spec.ROOT / "cells/mcs_div23_1/model.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    periods = {int(i): (int(a), int(b)) for i, a, b in re.findall(r"^FOUT (\d+) shortest (\d+) longest (\d+)$",
                                                                    out, re.M)}
    assert len(periods) == 6, out
    clocking = {int(i) for i in re.findall(r"\.CLK\(f\[(\d+)\]\)", rtl.read_text())}
    declared = {"clk": 1}
    got = {}
    for gc in spec.need("blocks", "pdiv", "div23", "generated_clocks"):
        declared[gc["name"]] = declared[gc["master"]] * gc["divide_by"]
        i = int(re.fullmatch(r"d(\d+)/FOUT", gc["pin"]).group(1))
        got[i] = (declared[gc["name"]], declared[gc["name"]] * gc.get("longest", 1))
    assert set(got) == clocking == {0, 1, 2, 3, 4}
    assert got == {i: periods[i] for i in clocking}, (got, periods)
