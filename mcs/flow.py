"""A block from RTL to signed-off layout with OpenROAD-flow-scripts on
ihp-sg13g2, with the kit's library alone (--lib kit) or with ours added
(--lib ours), then checked and measured on the final result:

    python -m mcs.flow BLOCK --lib kit|ours [--corner typ|slow ...]   (default: both corners)
    python -m mcs.flow report          # reports/blocks.md from the runs' results

Steps, each failing the command on failure: ORFS (`make -f $FLOW_HOME/Makefile`)
in build/flow/<block>_<lib>/; the kit's run_drc.py --no_density on the merged
GDS (zero errors); the kit's KLayout LVS against `write_cdl -include_fillers`
with the kit's and our CDL as masters; Icarus on the routed netlist with the
kit's and our Verilog models (the block must count/divide correctly; its VCD
gives the activity); OpenROAD's STA on the routed database with the flow's
extracted parasitics (SPEF) per corner: cell area, worst slack -> fmax,
power at the stated clock with the VCD's activity, and the lowest-clock
check of dynamic instances (flow/lowest_clock.tcl), which fails the run on
any violation.  Results in result.json (failed.json on a failure).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path


from . import drc, liberty, lvs, sdc, spec
from .errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIB = ROOT / "lib"
LIBNAME = spec.LIBRARY["name"]
CORNER_SUFFIX = {k: c["liberty"] for k, c in spec.CORNERS.items()}
LOWEST_CLOCK_TCL = FLOW / "lowest_clock.tcl"

# Per block: RTL per library, whether flops are mapped onto ours (DFF_LIB_FILE),
# flow settings beyond the common ones.  Same die and settings for kit and ours.
# The constraints are the spec's (mcs.sdc); `sdc_variant` picks a sub-table.
BLOCKS = {
    # ours: our fast flop in the first stages, static flops in the slow ones
    # (flow/ripple8/ripple8_hold.v), so the block works at every corner
    "ripple8": {"rtl": {"kit": "ripple8/ripple8.v", "ours": "ripple8/ripple8_hold.v"}, "map_flops": False},
    # with our 2/3 cell in lib/, ours is the classic chain of it instead
    "pdiv": {"rtl": {"kit": "pdiv/pdiv.v", "ours": "pdiv/pdiv.v"}, "map_flops": True,
             "if_cell": {"mcs_div23_1": {"rtl": "pdiv/pdiv_div23.v", "define": "DIV23",
                                         "sdc_variant": "div23", "map_flops": False}}},
    # Our cells only, RTL generated from our LEF (everycell_rtl); taps and
    # fillers are placed by the flow.  Short settings
    # keep it inside CI's budget; it is still placed, routed and signed off.
    "everycell": {"rtl": {"ours": None}, "map_flops": False, "ours_physical": True,
                  "extra": {"SKIP_CTS_REPAIR_TIMING": 1, "SKIP_LAST_GASP": 1}},
}
# The platform's power ring needs a core of about 100 um.  The blocks are a few
# dozen cells: timing- and routability-driven global placement only add a
# minute of Nesterov iterations to such a sparse core.
COMMON = {"DIE_AREA": "0 0 140 140", "CORE_AREA": "20 20 120 120", "PLACE_DENSITY": 0.65,
          "GPL_TIMING_DRIVEN": 0, "GPL_ROUTABILITY_DRIVEN": 0}


def kit_ref():
    return drc.kit_root() / "libs.ref/sg13g2_stdcell"


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").exists():
        raise ToolError(f"OpenROAD-flow-scripts not found at FLOW_HOME={home}")
    return home


def our_views():
    """Our library's views in lib/ (written by mcs.views) and the cells' GDS."""
    views = {"lef": LIB / f"{LIBNAME}.lef", "cdl": LIB / f"{LIBNAME}.cdl", "v": LIB / f"{LIBNAME}.v"}
    views.update({c: LIB / f"{LIBNAME}_{s}.lib" for c, s in CORNER_SUFFIX.items()})
    # typ is needed by every run; slow and fast only where a corner asks for them
    missing = [str(p.relative_to(ROOT)) for k, p in views.items() if k not in ("slow", "fast") and not p.exists()]
    views["gds"] = sorted(ROOT.glob("build/mcs_*/mcs_*.gds"))
    views["gds"] = [p for p in views["gds"] if p.stem == p.parent.name]
    if not views["gds"]:
        missing.append("build/mcs_*/mcs_*.gds (make cells)")
    return views, missing


def lef_macros(lef):
    return re.findall(r"^MACRO (\S+)", Path(lef).read_text(), re.M)


def lef_logic_pins(lef):
    """{macro: [(pin, direction)]} of the macros with signal pins (not tap/fill)."""
    out = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", Path(lef).read_text(), re.M | re.S):
        pins = re.findall(r"^  PIN (\S+)\n\s+DIRECTION (\S+) ;\n\s+USE SIGNAL", body, re.M)
        if pins:
            out[name] = pins
    return out


def everycell_rtl(lef, module):
    """One instance of every logic cell of our library, so that the block keeps
    up with the library without hand edits: a chain in LEF order, CLK pins on
    clk, each cell's first input from the previous cell's first output, other
    inputs from d; extra outputs go to port x (XOR) so none is left floating.
    Returns (the start values tb.v includes, the RTL)."""
    lines, prev, extra, n = [], "d", [], 0
    for cell, pins in lef_logic_pins(lef).items():
        conns, first_out = [], None
        first_in = True
        for pin, direction in pins:
            if direction == "INPUT":
                net = "clk" if pin == "CLK" else (prev if first_in else "d")
                first_in = first_in and pin == "CLK"
            else:
                n += 1
                net = f"n{n}"
                if first_out is None:
                    first_out = net
                else:
                    extra.append(net)
            conns.append(f".{pin}({net})")
        lines.append(f"    {cell} u{len(lines)} ({', '.join(conns)});")
        if first_in and prev != "d":   # a cell with no data input (divide-by-2): prev goes to x,
            extra.append(prev)         # else synthesis removes the cells before it as unloaded
        prev = first_out
    wires = ", ".join(f"n{i}" for i in range(1, n + 1))
    # The dividers have no reset and their models start unknown: tb.v gives
    # every state register of every instance (the routed netlist keeps the
    # instance names) a start value, the same in the block and its RTL.
    regs = []
    for k, line in enumerate(lines):
        cell = line.split()[0]
        model = ROOT / "cells" / cell / "model.v"
        if model.exists():
            for decl in re.findall(r"^\s*reg ([^;]+);", model.read_text(), re.M):
                regs += [(f"u{k}", r.strip()) for r in decl.split(",") if r.strip() != "notifier"]
    init = "".join(f"        {top}.{inst}.{r} = 1'b0;\n" for inst, r in regs for top in ("dut", "golden"))
    x = " ^ ".join(extra) or "1'b0"
    return init, (f"// Generated by mcs.flow from {Path(lef).name}: every logic cell of our library once.\n"
            f"module {module} (input clk, input d, output q, output x);\n    wire {wires};\n"
            + "\n".join(lines) + f"\n    assign q = {prev};\n    assign x = {x};\nendmodule\n")


def variant(block, lib):
    """The block's settings for this library: with --lib ours, a cell of ours
    named in if_cell that is in our LEF switches to its own RTL."""
    var = {**BLOCKS[block], "rtl": BLOCKS[block]["rtl"][lib]}
    lef = our_views()[0]["lef"]
    if lib == "ours" and lef.exists():
        cells = set(lef_macros(lef))
        for cell, alt in var.get("if_cell", {}).items():
            if cell in cells:
                var.update(alt)
    return var


def run_dir(block, lib):
    return ROOT / "build" / "flow" / f"{block}_{lib}"


def config_text(block, lib, work):
    var = variant(block, lib)
    fh = flow_home()
    vars_ = {"DESIGN_NAME": block, "DESIGN_NICKNAME": block, "PLATFORM": spec.LIBRARY["kit"], "FLOW_VARIANT": lib,
             "VERILOG_FILES": FLOW / var["rtl"] if var["rtl"] else work / f"{block}.v",
             "SDC_FILE": work / "constraint.sdc",
             # the only seed of the flow: placement and routing repeat run for run
             "OR_SEED": spec.FLOW["or_seed"],
             # every corner's parasitics come from these rules (spec: corners.*.rc)
             "RCX_RULES": rcx_rules(),
             # a few dozen cells gain nothing from threads, and OpenMP threads
             # spinning on a busy machine made global placement 40x slower
             "NUM_CORES": 2,
             # fillers only: the kit's decaps break M1.b in its own DRC deck
             "FILL_CELLS": "sg13g2_fill_1 sg13g2_fill_2", **COMMON, **var.get("extra", {})}
    if lib == "ours":
        v, missing = our_views()
        if missing:
            raise ToolError(f"our library views are missing: {', '.join(missing)} (python -m mcs.views)")
        vars_.update({"ADDITIONAL_LEFS": v["lef"], "ADDITIONAL_TYP_LIBS": v["typ"],
                      "ADDITIONAL_GDS": " ".join(map(str, v["gds"]))})
        vars_.update({f"ADDITIONAL_{c.upper()}_LIBS": v[c] for c in ("slow", "fast") if v[c].exists()})
        if var["map_flops"]:
            vars_["DFF_LIB_FILE"] = v["typ"]
        if var["rtl"] is None:
            for module in (block, f"{block}_ref"):
                init, rtl = everycell_rtl(v["lef"], module)
                (work / f"{module}.v").write_text(rtl)
            (work / f"{block}_init.vh").write_text(init)
        if var.get("ours_physical"):
            macros = lef_macros(v["lef"])
            vars_["FILL_CELLS"] = " ".join(m for m in macros if m.startswith("mcs_fill"))
            vars_["TAPCELL_TCL"] = FLOW / "tapcell.tcl"
    elif lib != "kit":
        raise ToolError(f"--lib must be kit or ours, not {lib}")
    return "".join(f"export {k} = {v}\n" for k, v in vars_.items())


def rcx_rules():
    """The one OpenRCX rules file every corner of the spec pairs with (the
    platform ships one RC corner); SpecError if the spec pairs corners with
    several, which this flow cannot extract."""
    rcs = {c["rc"] for c in spec.CORNERS.values()}
    if len(rcs) != 1:
        raise spec.SpecError(f"{spec.PATH}: corners pair with RC corners {sorted(rcs)}; ORFS extracts one SPEF")
    return flow_home() / spec.RC[rcs.pop()]["rules"]


def sh(cmd, log, cwd=None, env=None):
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    return rc


def write_config(block, lib, work):
    """The run's constraint.sdc (the spec's, mcs.sdc) and config.mk in `work`."""
    (work / "constraint.sdc").write_text(sdc.text(block, variant=variant(block, lib).get("sdc_variant")))
    (work / "config.mk").write_text(config_text(block, lib, work))


def orfs(block, lib, work):
    # ORFS runs its steps one after another: a `make -j` above us (the README's
    # commands) must not pass its job server down (seen: "No rule to make
    # target 2_1_floorplan.sdc" under `make test`)
    env = {k: v for k, v in drc.kit_env().items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update({"TMPDIR": "/tmp", "FLOW_HOME": str(flow_home()), "OMP_WAIT_POLICY": "passive"})
    write_config(block, lib, work)
    rc = sh(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={work / 'config.mk'}"],
            work / "make.log", cwd=work, env=env)
    res = work / "results/ihp-sg13g2" / block / lib
    if rc != 0 or not (res / "6_final.gds").exists():
        first = re.search(r"^.*ERROR.*$", (work / "make.log").read_text()
                          + "".join(p.read_text() for p in sorted(work.glob("logs/**/*.log"))), re.M)
        raise ToolError(f"ORFS failed for {block} --lib {lib} (exit {rc}): {first[0].strip() if first else '?'}; "
                        f"see {work / 'make.log'}")
    return res


def openroad(script, log, cwd):
    rc = sh(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, cwd=cwd,
            env={**drc.kit_env(), "TMPDIR": "/tmp"})
    if rc != 0:
        raise ToolError(f"openroad {script} failed (exit {rc}); see {log}")
    return Path(log).read_text()


def signoff(block, lib, work, res):
    gds = res / "6_final.gds"
    t0 = time.time()
    d = drc.run_drc(gds, block, work / "drc")
    out = {"drc_errors": d.count, "drc_by_rule": d.by_rule, "drc_s": round(time.time() - t0)}
    cdl_masters = [kit_ref() / "cdl/sg13g2_stdcell.cdl"] + ([our_views()[0]["cdl"]] if lib == "ours" else [])
    cdl = work / f"{block}.cdl"
    tcl = work / "write_cdl.tcl"
    tcl.write_text(f"read_db {res / '6_final.odb'}\n"
                   f"write_cdl -include_fillers -masters {{{' '.join(map(str, cdl_masters))}}} {cdl}\n")
    openroad(tcl, work / "write_cdl.log", work)
    # write_cdl only names the masters; the deck wants one netlist holding them
    full = work / f"{block}_lvs.cdl"
    full.write_text("".join(p.read_text() + "\n" for p in [*cdl_masters, cdl]))
    t0 = time.time()
    v = lvs.run_lvs(gds, full, block, work / "lvs", run_mode="deep")
    out.update({"lvs_match": v.match, "lvs_summary": v.summary, "lvs_s": round(time.time() - t0)})
    if not d.clean or not v.match:
        raise ToolError(f"{block} --lib {lib}: DRC {d.count} errors ({d.by_rule}), LVS "
                        f"{'match' if v.match else 'MISMATCH'}; see {work / 'drc'} and {work / 'lvs'}")
    return out


def simulate(block, lib, work, res):
    """Icarus on the routed netlist (zero delay: functional check and activity)."""
    models = [kit_ref() / "verilog/sg13g2_udp.v", kit_ref() / "verilog/sg13g2_stdcell.v"]
    if lib == "ours":
        models.append(our_views()[0]["v"])
    var = variant(block, lib)
    models += [work / f"{block}_ref.v"] if var["rtl"] is None else []
    vcd = work / f"{block}.vcd"
    exe = work / "sim.vvp"
    defines = [f"-D{var['define']}"] if "define" in var else []
    period_ps = round(spec.block(block)["period_ns"] * 1000)
    cmd = ["iverilog", "-g2012", "-I", str(work), *defines, f"-DPERIOD_PS={period_ps}", f'-DVCD="{vcd}"', "-o", str(exe),
           str(FLOW / block / "tb.v"), str(res / "6_final.v"), *map(str, models)]
    if sh(cmd, work / "iverilog.log") != 0:
        raise ToolError(f"iverilog failed; see {work / 'iverilog.log'}")
    sh(["vvp", "-n", str(exe)], work / "sim.log", cwd=work)
    log = (work / "sim.log").read_text()
    verdict = [l for l in log.splitlines() if l.startswith(("PASS", "FAIL"))]
    if not verdict or not verdict[-1].startswith("PASS"):
        raise ToolError(f"{block} --lib {lib}: gate-level simulation failed; see {work / 'sim.log'}")
    return {"sim": verdict[-1], "vcd": vcd}


def sta_libs(lib, corner):
    """The Liberty files of `corner`: the kit's, and ours with --lib ours."""
    libs = [kit_ref() / f"lib/sg13g2_stdcell_{CORNER_SUFFIX[corner]}.lib"]
    if lib == "ours":
        libs.append(our_views()[0][corner])
    return libs


def sta_script(block, lib, corner, work, res, vcd, corners=None, rc=None):
    """The final STA of one corner: that corner's Liberty files, the SPEF of
    the RC corner the spec pairs with it (`corners`, `rc`: the spec's
    unless given), the spec's SDC with its generated clocks (written beside
    it as sta.sdc) and the lowest-clock check of dynamic instances."""
    corners, rc = corners or spec.CORNERS, rc or spec.RC
    sdc_file = work / "sta.sdc"
    sdc_file.write_text(sdc.text(block, sta=True, variant=variant(block, lib).get("sdc_variant")))
    spef = res / rc[corners[corner]["rc"]]["spef"]
    return "".join(f"read_liberty {l}\n" for l in sta_libs(lib, corner)) + f"""read_db {res / '6_final.odb'}
read_spef {spef}
source {sdc_file}
set_propagated_clock [all_clocks]
source {LOWEST_CLOCK_TCL}
{lowest_clock_cmd(block, lib, corner)}
# cell area without physical-only cells (fill, tap), which only fill the rows
set logic 0.0
set phys 0.0
foreach inst [[ord::get_db_block] getInsts] {{
    set m [$inst getMaster]
    set a [expr {{[$m getWidth] * [$m getHeight] / 1e6}}]
    if {{[$m isFiller] || [$m getType] == "CORE_WELLTAP" || [$m getType] == "CORE_SPACER"}} {{
        set phys [expr {{$phys + $a}}]
    }} else {{ set logic [expr {{$logic + $a}}] }}
}}
puts "RESULT cell_area $logic"
puts "RESULT physical_area $phys"
puts "RESULT worst_slack [sta::worst_slack_cmd max]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_check_types -min_pulse_width -digits 4
read_vcd -scope tb/dut {vcd}
report_power -digits 6
puts "RESULT total_power [lindex [sta::design_power [sta::cmd_scene]] 3]"
"""


def low_clock_condition(corner):
    """The low-clock condition whose lowest clocks the check applies at
    `corner` (spec: low_clock.corner_process): its name and the suffix of
    its Liberty attribute, as mcs.liberty names them."""
    name = liberty.LOW_CLOCK_CONDITIONS[spec.low_clock_condition(corner)]
    return name, liberty.lowest_clock_attr(name).removeprefix(liberty.lowest_clock_attr(""))


def lowest_clock_cmd(block, lib, corner):
    """The check of one corner: the limits from our Liberty of that corner (a
    kit run has no instance of our cells and checks none), the corner's
    condition, the longest factors of the block's variable-period clocks."""
    b = sdc.values(block, variant(block, lib).get("sdc_variant"))
    longest = " ".join(f"{gc['name']} {gc['longest']:g}" for gc in b["generated_clocks"] if "longest" in gc)
    return (f"mcs_check_lowest_clock -liberty {our_views()[0][corner]} -condition {low_clock_condition(corner)[1]}"
            + (f" -longest {{{longest}}}" if longest else ""))


CHECKED = re.compile(r"^MCS_LOWEST_CLOCK (\S+) (\S+) clock (\S+) longest_ns (\S+) mhz \S+ limit_mhz (\S+)$", re.M)


def lowest_clock(log, period_ns, condition):
    """The lowest-clock check's result from its output in `log`: instances
    checked, its violation lines, and the lowest input clock (MHz) at which
    every checked instance still works: the highest over them of the cell's
    lowest clock times the instance's longest clock period in input periods
    (`period_ns`; the blocks' clocks all derive from their input clock)."""
    summary = re.findall(r"^MCS_LOWEST_CLOCK violations (\d+) checked (\d+)$", log, re.M)
    if len(summary) != 1:
        raise ToolError(f"the lowest-clock check printed {len(summary)} summary lines, expected one")
    violations, checked = map(int, summary[0])
    out = {"condition": condition, "checked": checked, "violations": violations,
           "violation_lines": re.findall(r"^MCS_LOWEST_CLOCK VIOLATION (.*)$", log, re.M)}
    need = [(float(limit) * float(ns) / period_ns, inst, cell, clock, float(ns) / period_ns, float(limit))
            for inst, cell, clock, ns, limit in CHECKED.findall(log)]
    if need:
        mhz, inst, cell, clock, n, limit = max(need)
        out["lowest_input_mhz"] = float(f"{mhz:.6g}")
        out["set_by"] = {"instance": inst, "cell": cell, "clock": clock, "input_periods": float(f"{n:.6g}"),
                         "limit_mhz": limit}
    return out


class LowestClockError(ToolError):
    """A dynamic instance clocked slower than its cell's lowest clock, or by
    no clock; carries every corner's check for failed.json."""

    def __init__(self, msg, lowest_clock):
        super().__init__(msg)
        self.lowest_clock = lowest_clock


def lowest_clock_verdict(block, lib, corners, work):
    """LowestClockError naming every violation at every corner (`corners`:
    sta()'s results per corner)."""
    bad = {c: m["lowest_clock"] for c, m in corners.items() if m["lowest_clock"]["violations"]}
    if bad:
        raise LowestClockError(
            f"{block} --lib {lib}: lowest clock violated at "
            + "; ".join(f"{c} ({r['condition']}): " + "; ".join(r["violation_lines"]) for c, r in bad.items())
            + f"; see {work}/sta_<corner>.log", {c: m["lowest_clock"] for c, m in corners.items()})


def sta(block, lib, work, res, corner, vcd):
    missing = [l for l in dict.fromkeys([*sta_libs(lib, corner), our_views()[0][corner]]) if not l.exists()]
    if missing:
        raise ToolError(f"{corner} Liberty missing: {', '.join(map(str, missing))} (python -m mcs.views)")
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(sta_script(block, lib, corner, work, res, vcd))
    period = spec.block(block)["period_ns"]
    log = openroad(tcl, work / f"sta_{corner}.log", work)
    r = {k: float(v) for k, v in re.findall(r"^RESULT (\S+) (\S+)$", log, re.M)}
    slack_ns = r["worst_slack"] * 1e9
    # the clock may also be limited by a pulse-width check: at 50 % duty a
    # slack s on a half period allows a period 2 s shorter
    mpw = [float(x) for x in re.findall(r"\((?:low|high)\)\s+\S+\s+\S+\s+(\S+) \((?:MET|VIOLATED)\)", log)]
    min_period = max([period - slack_ns] + [period - 2 * w for w in mpw])
    return {"cell_area_um2": round(r["cell_area"], 2), "physical_area_um2": round(r["physical_area"], 2),
            "worst_slack_ns": round(slack_ns, 4), "worst_pulse_width_slack_ns": min(mpw, default=None),
            "fmax_mhz": round(1e3 / min_period, 1),
            "power_uw": round(r["total_power"] * 1e6, 3),
            "lowest_clock": lowest_clock(log, period, low_clock_condition(corner)[0])}


def run(block, lib, corners):
    if lib not in BLOCKS[block]["rtl"]:
        raise ToolError(f"{block} has no --lib {lib} version (it is {'/'.join(BLOCKS[block]['rtl'])} only)")
    work = run_dir(block, lib)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    t0 = time.time()
    res = orfs(block, lib, work)
    result = {"block": block, "lib": lib, "command": f"python -m mcs.flow {block} --lib {lib} "
              + " ".join(f"--corner {c}" for c in corners), "flow_s": round(time.time() - t0),
              "period_ns": spec.block(block)["period_ns"], "masters": sorted(masters(res / "6_final.def"))}
    result.update(signoff(block, lib, work, res))
    sim = simulate(block, lib, work, res)
    result["sim"] = sim["sim"]
    result["corners"] = {c: sta(block, lib, work, res, c, sim["vcd"]) for c in corners}
    lowest_clock_verdict(block, lib, result["corners"], work)
    result["total_s"] = round(time.time() - t0)
    (work / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def masters(def_file):
    """Masters of the components in the final DEF."""
    text = Path(def_file).read_text()
    comps = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    return set(re.findall(r"^\s*- \S+ (\S+)", comps, re.M))


def lowest_clock_lines(block, checks):
    """The lowest-clock check of a block's runs (`checks`: {lib: {corner:
    lowest_clock()}}): per corner the instances checked, the violations and
    the lowest input clock, against the block's stated clock."""
    f_in = 1e3 / spec.block(block)["period_ns"]
    out = []
    for lib, corners in checks.items():
        out.append(f"Lowest-clock check (`flow/lowest_clock.tcl`), --lib {lib}:")
        for c, r in corners.items():
            s = f"- {c} ({r['condition']}): {r['checked']} dynamic instances checked, {r['violations']} violations"
            if "lowest_input_mhz" in r:
                by = r["set_by"]
                s += (f"; lowest input clock {r['lowest_input_mhz']:.4g} MHz = {by['limit_mhz']:g} MHz x "
                      f"{by['input_periods']:g}, the lowest clock of `{by['cell']}` times the longest period of "
                      f"clock {by['clock']} at `{by['instance']}` in input periods; the stated {f_in:g} MHz clock "
                      + ("meets it" if f_in >= r["lowest_input_mhz"] else "does NOT meet it"))
            out.append(s + ".")
        out.append("")
    return out


def slow_stage_lines(block):
    """The transistor-level confirmation of the block's lowest input clock
    (reports/slow_stages.json, written by mcs.slowstage), if it was run."""
    path = ROOT / "reports" / "slow_stages.json"
    r = json.loads(path.read_text()).get(block) if path.exists() else None
    if not r:
        return []
    at, below = r["runs"]["at"], r["runs"]["below"]
    what = (f"the stages {', '.join(r['stages'])}" if "stages" in r else
            f"the chain of {r['cells']} `{r['cell']}` at word {r['word']}")
    return [f"Transistor-level confirmation (`python -m mcs.slowstage`, the {r['corner']} figure): {what}, "
            f"extracted, at {r['condition']}: at the lowest input clock, {at['input_mhz']:g} MHz, it "
            + ("works" if at["pass"] else "FAILS")
            + f"; one grid step below, {below['input_mhz']:g} MHz, it "
            + ("still works (the check is conservative by up to that step)." if below["pass"] else "fails."), ""]


def write_report():
    """reports/blocks.md: every finished run side by side, kit against ours,
    with the commands; each block's flow/<block>/notes.md says why we win or lose."""
    results, failed = {}, {}
    for f in sorted((ROOT / "build/flow").glob("*/result.json")):
        r = json.loads(f.read_text())
        results[(r["block"], r["lib"])] = r
    for f in sorted((ROOT / "build/flow").glob("*/failed.json")):
        r = json.loads(f.read_text())
        failed[(r["block"], r["lib"])] = r
    lines = ["# Blocks: the kit's library alone against the kit's plus ours", "",
             "Written by `python -m mcs.flow report` from build/flow/*/result.json; each run was made by the",
             "command in its row (ORFS on ihp-sg13g2, then the kit's DRC and LVS, Icarus on the routed",
             "netlist, OpenROAD's STA with the flow's extracted SPEF). Cell area excludes fill and tap cells.",
             "fmax = 1/(period - worst setup slack) at the block's clock (spec.toml), or the pulse-width limit if",
             "lower (ripple8: one generated clock per stage); power at that clock with the activity of the",
             "gate-level simulation's VCD (zero-delay, so no glitch power). Wall times are one run's each, on an",
             "8-core machine often shared with other jobs; flows ran with NUM_CORES=2.", ""]
    for block in BLOCKS:
        runs = [results[(block, l)] for l in BLOCKS[block]["rtl"] if (block, l) in results]
        missing = [l for l in BLOCKS[block]["rtl"] if (block, l) not in results]
        lines += [f"## {block}", ""]
        for l in missing:
            if (block, l) in failed:
                f = failed[(block, l)]
                lines += [f"--lib {l} FAILED: `{f['command']}`: {f['error'].replace(str(ROOT) + '/', '')}", ""]
            elif l == "ours" and our_views()[1]:
                lines += [f"Not run with --lib ours: our library views are missing ({', '.join(our_views()[1])}).", ""]
            else:
                lines += [f"Not run with --lib {l} yet.", ""]
        if runs:
            lines += ["| lib | corner | cell area um2 | worst slack ns | fmax MHz | power uW | "
                      "DRC | LVS | gate-level sim | flow / total s |", "|---|---|---|---|---|---|---|---|---|---|"]
            for r in runs:
                for c, m in r["corners"].items():
                    lines.append(
                        f"| {r['lib']} | {c} | {m['cell_area_um2']} | {m['worst_slack_ns']} | {m['fmax_mhz']} | "
                        f"{m['power_uw']} | {r['drc_errors']} errors | {'match' if r['lvs_match'] else 'MISMATCH'} | "
                        f"{r['sim']} | {r['flow_s']} / {r['total_s']} |")
            lines += [""] + [f"- {r['lib']}: `{r['command']}`; masters: {', '.join(r['masters'])}" for r in runs]
            notes = FLOW / block / "notes.md"
            lines += ([""] + notes.read_text().splitlines() if notes.exists() else []) + [""]
        # a run the check failed keeps the check's results in failed.json
        checks = {l: ({c: m["lowest_clock"] for c, m in results[(block, l)]["corners"].items() if "lowest_clock" in m}
                      if (block, l) in results else failed.get((block, l), {}).get("lowest_clock"))
                  for l in BLOCKS[block]["rtl"]}
        lines += lowest_clock_lines(block, {l: c for l, c in checks.items() if c})
        lines += slow_stage_lines(block)
    out = ROOT / "reports/blocks.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))
    # the same numbers, machine-readable (mcs.unmet judges the block targets from it)
    keep = ("command", "period_ns", "drc_errors", "lvs_match", "sim", "masters", "corners")
    data = {"command": "python -m mcs.flow report",
            "runs": {f"{b}_{l}": {k: r[k] for k in keep} for (b, l), r in sorted(results.items())},
            "failed": {f"{b}_{l}": {**{k: v for k, v in r.items() if k in ("command", "lowest_clock")},
                                    "error": r["error"].replace(str(ROOT) + "/", "")}
                       for (b, l), r in sorted(failed.items()) if (b, l) not in results},
            # every run of every block passed at each of its corners with the lowest-clock check
            "every_block_every_corner_lowest_clock": all(
                (b, l) in results and all(results[(b, l)]["corners"].get(c, {}).get("lowest_clock", {})
                                          .get("violations") == 0 for c in spec.block(b)["corners"])
                for b in BLOCKS for l in BLOCKS[b]["rtl"])}
    (ROOT / "reports/blocks.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("block", choices=[*BLOCKS, "report"])
    ap.add_argument("--lib", choices=["kit", "ours"])
    ap.add_argument("--corner", action="append", choices=list(spec.CORNERS))
    a = ap.parse_args(argv)
    if a.block == "report":
        print(write_report())
        return 0
    if not a.lib:
        ap.error("--lib is required")
    corners = a.corner or spec.block(a.block)["corners"]
    try:
        r = run(a.block, a.lib, corners)
    except ToolError as e:
        # kept for the report: a run we lose by failing is still a result
        fail = {"block": a.block, "lib": a.lib, "error": str(e),
                "command": f"python -m mcs.flow {a.block} --lib {a.lib} " + " ".join(f"--corner {c}" for c in corners)}
        if isinstance(e, LowestClockError):
            fail["lowest_clock"] = e.lowest_clock
        run_dir(a.block, a.lib).mkdir(parents=True, exist_ok=True)
        (run_dir(a.block, a.lib) / "failed.json").write_text(json.dumps(fail, indent=1) + "\n")
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(json.dumps(r, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
