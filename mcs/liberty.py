"""Liberty text from characterisation data (mcs.characterise's dicts), with
the kit's units, thresholds and table templates.  Pure formatting: the same
data always gives the same bytes."""
import re
from pathlib import Path

from .arcs import CLK_GRID, CSLEWS_USED, GRID, LOADS_USED
from . import spec
from .characterise import CLK_CSLEWS, CLK_SLEWS, CORNERS, CSLEWS, LOADS, SLEWS, table

LIBNAME = spec.LIBRARY["name"]
FOOTPRINT_PREFIX = spec.LIBRARY["footprint_prefix"]   # never a kit footprint: MATCH_CELL_FOOTPRINT must not swap kit cells in
_L, _T = spec.LIMITS, spec.LIBERTY
MAX_TRAN, MAX_CAP, MIN_CAP = _L["max_transition_ns"], _L["max_capacitance_pf"], _L["min_capacitance_pf"]
# an output pin's load limits
OUT_CAPS = f"      min_capacitance : {MIN_CAP:g};\n      max_capacitance : {MAX_CAP:g};\n"
# templates of the cells measured on their own benches (mcs.arcs)
CLK_DELAY = f"clk_DELAY_{len(CLK_GRID)}x{len(GRID)}"
DELAY = f"bench_DELAY_{len(GRID)}x{len(GRID)}"
POWER = f"bench_POWER_{len(GRID)}x{len(GRID)}"
PASSIVE = f"clk_passive_POWER_{len(CLK_GRID)}"


def _idx(xs):
    return ", ".join(f"{x:g}" for x in xs)


def _num(x):
    """5 significant digits; below 1e-6 (a fs, an aJ) is numerical noise: 0."""
    return f"{round(x, 6) + 0.0:.5g}"


def _vals(rows):
    return ", \\\n".join('"' + ", ".join(_num(x) for x in r) + '"' for r in rows)


def _table(kind, template, data, key, indent, transpose=False):
    a = table(data, key)
    rows = a.reshape(1, -1) if a.ndim == 1 else (a.T if transpose else a)
    pad = " " * indent
    return f"{pad}{kind} ({template}) {{\n{pad}  values ( \\\n{_vals(rows)} \\\n{pad}  );\n{pad}}}\n"


def header(corner):
    cond, suffix = CORNERS[corner]
    name = f"{LIBNAME}_{suffix}"
    return name, f"""library ({name}) {{
  comment : "mcs TSPC cells for IHP SG13G2, characterised with ngspice ({cond.corner}) on Magic-extracted netlists by mcs.characterise";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {MAX_CAP:g};
  default_max_fanout : {_L["max_fanout"]:g};
  default_max_transition : {MAX_TRAN:g};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : {_T['delay_pct']:g};
  input_threshold_pct_rise : {_T['delay_pct']:g};
  nom_process : 1;
  nom_temperature : {cond.temp:g};
  nom_voltage : {cond.vdd:g};
  output_threshold_pct_fall : {_T['delay_pct']:g};
  output_threshold_pct_rise : {_T['delay_pct']:g};
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {_T['slew_lower_pct']:g};
  slew_lower_threshold_pct_rise : {_T['slew_lower_pct']:g};
  slew_upper_threshold_pct_fall : {_T['slew_upper_pct']:g};
  slew_upper_threshold_pct_rise : {_T['slew_upper_pct']:g};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {cond.temp:g};
    voltage : {cond.vdd:g};
  }}
  default_operating_conditions : {name};
  /* a dynamic cell's lowest working clock (MHz) at 125 C (mcs.holdtime; STA does not check it) */
{"".join(f"  define ({lowest_clock_attr(c)}, cell, float);{chr(10)}" for c in LOW_CLOCK_CONDITIONS)}  /* CLK tables stop at a {CLK_SLEWS[-1]:g} ns CLK slew (max_transition of every CLK pin): with a slower
     clock ramp both TSPC stages conduct at once and, at mos_ff 1.32 V -40 C, CLK->Q turns negative
     (Q moves before CLK reaches 50 %) */
  lu_table_template (CONSTRAINT_4x4) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{_idx(CSLEWS)}");
    index_2 ("{_idx(CLK_CSLEWS)}");
  }}
  lu_table_template (mpw_CONSTRAINT_4) {{
    variable_1 : related_pin_transition;
    index_1 ("{_idx(CLK_CSLEWS)}");
  }}
  lu_table_template (CONSTRAINT_2) {{
    variable_1 : related_pin_transition;
    index_1 ("{_idx(CSLEWS_USED)}");
  }}
  lu_table_template (mpw_reset_CONSTRAINT_4) {{
    variable_1 : related_pin_transition;
    index_1 ("{_idx(CSLEWS)}");
  }}
  lu_table_template (TIMING_DELAY_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx(CLK_SLEWS)}");
    index_2 ("{_idx(LOADS)}");
  }}
  lu_table_template (reset_DELAY_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx(SLEWS)}");
    index_2 ("{_idx(LOADS)}");
  }}
  lu_table_template ({CLK_DELAY}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx([CLK_SLEWS[i] for i in CLK_GRID])}");
    index_2 ("{_idx(LOADS_USED)}");
  }}
  lu_table_template ({DELAY}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx([SLEWS[i] for i in GRID])}");
    index_2 ("{_idx(LOADS_USED)}");
  }}
  power_lut_template ({POWER}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx([SLEWS[i] for i in GRID])}");
    index_2 ("{_idx(LOADS_USED)}");
  }}
  power_lut_template ({PASSIVE}) {{
    variable_1 : input_transition_time;
    index_1 ("{_idx([CLK_SLEWS[i] for i in CLK_GRID])}");
  }}
  power_lut_template (POWER_7x7) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_idx(CLK_SLEWS)}");
    index_2 ("{_idx(LOADS)}");
  }}
  power_lut_template (passive_POWER_7) {{
    variable_1 : input_transition_time;
    index_1 ("{_idx(CLK_SLEWS)}");
  }}
"""


def physical_cell(cell, area, footprint, comment):
    """Tap and fill: area only, never picked by synthesis."""
    return f"""  cell ({cell}) {{
    /* {comment} */
    area : {area:.4f};
    cell_footprint : "{FOOTPRINT_PREFIX}{footprint}";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
{"    is_filler_cell : true;" if footprint == "fill" else "    is_tap_cell : true;"}
  }}
"""


NAME = re.compile(r"[A-Za-z_]\w*")    # a pin or state variable in a Liberty expression
# what a cell's spec row may give per register (spec.toml: [cells.<cell>] ff); clocked_on is its clock
FF_ATTRS = ("next_state", "clear", "preset")


def ff_group(q, qn, attrs):
    """One ff group: state variable q, its complement qn, attributes in name order."""
    return f"    ff ({q},{qn}) {{\n" + "".join(f'      {k} : "{v}";\n' for k, v in sorted(attrs.items())) + "    }\n"


def ff_groups(cell, clock, regs, outputs, pins):
    """The ff groups of a cell's registers, `regs` {state variable (a reg of
    model.v): {next_state, clear, preset}}, clocked on `clock`; `outputs`
    {pin: function} shows them on the cell's pins.  OpenSTA resolves a name
    in an ff group only against the pins and the groups up to it (a later
    group's variable is an unknown port: its next_state is dropped and
    report_power crashes), so a register read by a group before its own is
    named by the output equal to it, and a register no output shows comes
    before the groups that read it."""
    for r, attrs in regs.items():
        if set(attrs) - set(FF_ATTRS) or "next_state" not in attrs:
            raise spec.SpecError(f"{spec.PATH}: {cell}: ff.{r} has {sorted(attrs)}: next_state and "
                                 "optionally clear, preset (Liberty expressions)")
    for what, expr in [(f"ff.{r}.{k}", v) for r, a in regs.items() for k, v in a.items()] + list(outputs.items()):
        unknown = set(NAME.findall(expr)) - set(pins) - set(regs)
        if unknown:
            raise spec.SpecError(f"{spec.PATH}: {cell}: {what} reads {sorted(unknown)}: neither a pin nor a register")
    shown = {f: p for p, f in outputs.items() if f in regs}
    reads = {r: {n for v in a.values() for n in NAME.findall(v)} & set(regs) for r, a in regs.items()}
    order, left = [], list(regs)
    while left:
        ready = [r for r in left if all(n in order or n == r or n in shown for n in reads[r])]
        if not ready:
            raise spec.SpecError(f"{spec.PATH}: {cell}: registers {left} read each other and no output shows "
                                 "them: no order of ff groups that OpenSTA reads")
        order.append(ready[0])
        left.remove(ready[0])
    s = ""
    for i, r in enumerate(order):
        later = {n: shown[n] for n in order[i + 1:] if n in shown}
        attrs = {k: NAME.sub(lambda m: later.get(m.group(), m.group()), v) for k, v in regs[r].items()}
        s += ff_group(r, f"{r}_n", {**attrs, "clocked_on": clock})
    return s


def flop_cell(cell, area, data, footprint, fmin=None):
    """A positive-edge D flop without reset: ff group, CLK->Q tables, setup,
    hold and pulse-width constraints, pin caps, internal power, leakage."""
    leak = data["leakage"]
    s = f"  cell ({cell}) {{\n{_fmin_comment(fmin)}    area : {area:.4f};\n    cell_footprint : \"{FOOTPRINT_PREFIX}{footprint}\";\n"
    s += f"    cell_leakage_power : {sum(leak.values()) / len(leak):.5g};\n"
    for when, v in leak.items():
        s += f"    leakage_power () {{\n      value : {v:.5g};\n      when : \"{when}\";\n    }}\n"
    rst = data.get("reset")
    s += ff_group("IQ", "IQN", {"clocked_on": "CLK", "next_state": "D", **({"clear": f"!{rst}"} if rst else {})})
    # output pin
    s += ("    pin (Q) {\n      direction : \"output\";\n      function : \"IQ\";\n"
          + OUT_CAPS +
          "      timing () {\n        related_pin : \"CLK\";\n        timing_sense : non_unate;\n"
          "        timing_type : rising_edge;\n")
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        s += _table(key, "TIMING_DELAY_7x7", data, key, 8)
    s += "      }\n      internal_power () {\n        related_pin : \"CLK\";\n"
    s += _table("rise_power", "POWER_7x7", data, "rise_power", 8)
    s += _table("fall_power", "POWER_7x7", data, "fall_power", 8)
    s += "      }\n"
    if rst:
        s += (f"      timing () {{\n        related_pin : \"{rst}\";\n        timing_sense : positive_unate;\n"
              "        timing_type : clear;\n")
        s += _table("cell_fall", "reset_DELAY_7x7", data, "clear_fall", 8)
        s += _table("fall_transition", "reset_DELAY_7x7", data, "clear_fall_transition", 8)
        s += "      }\n"
    s += "    }\n"
    # clock pin
    cap = data["cap"]
    s += (f"    pin (CLK) {{\n      clock : true;\n      direction : \"input\";\n      max_transition : {CLK_SLEWS[-1]:g};\n"
          f"      capacitance : {cap['CLK']:.5g};\n"
          "      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n")
    s += _table("rise_constraint", "mpw_CONSTRAINT_4", data, "mpw_high", 8)
    s += _table("fall_constraint", "mpw_CONSTRAINT_4", data, "mpw_low", 8)
    s += "      }\n      internal_power () {\n"   # clock edges that leave Q unchanged
    s += _table("rise_power", "passive_POWER_7", data, "clk_rise_power", 8)
    s += _table("fall_power", "passive_POWER_7", data, "clk_fall_power", 8)
    s += "      }\n    }\n"
    # data pin
    s += (f"    pin (D) {{\n      direction : \"input\";\n      nextstate_type : \"data\";\n      max_transition : {MAX_TRAN:g};\n"
          f"      capacitance : {cap['D']:.5g};\n")
    for kind in ("hold", "setup"):
        s += (f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {kind}_rising;\n")
        s += _table("rise_constraint", "CONSTRAINT_4x4", data, f"{kind}_rise", 8)
        s += _table("fall_constraint", "CONSTRAINT_4x4", data, f"{kind}_fall", 8)
        s += "      }\n"
    s += "    }\n"
    if rst:
        s += (f"    pin ({rst}) {{\n      direction : \"input\";\n      max_transition : {MAX_TRAN:g};\n"
              f"      capacitance : {cap[rst]:.5g};\n")
        for kind in ("recovery", "removal"):
            s += (f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {kind}_rising;\n")
            s += _table("rise_constraint", "CONSTRAINT_4x4", data, f"{kind}_rise", 8)
            s += "      }\n"
        s += (f"      timing () {{\n        related_pin : \"{rst}\";\n        timing_type : min_pulse_width;\n")
        s += _table("fall_constraint", "mpw_reset_CONSTRAINT_4", data, "mpw_reset_low", 8)
        s += "      }\n    }\n"
    s += "  }\n"
    return s


def lowest_clock_attr(cond_name):
    """The user-defined cell attribute holding the lowest clock (MHz) at a
    low-clock condition: mcs_lowest_clock_mhz_mos_ff_1p32v_125c."""
    return "mcs_lowest_clock_mhz_" + cond_name.lower().replace(".", "p")


LOW_CLOCK_CONDITIONS = ["{}_{:g}V_{:g}C".format(*r) for r in spec.LOW_CLOCK["conditions"]]
HOLD_MHZ = 1e-6 / spec.LOW_CLOCK["hold_period_s"]   # the longest period tried, as a clock


def _fmin_comment(fmin):
    """The lowest working clock at each low-clock condition (mcs.holdtime):
    a comment, and an attribute a script can read (declared in the header);
    a cell that holds at the longest period tried states that period's clock."""
    if not fmin:
        return ""
    s = ""
    for c in LOW_CLOCK_CONDITIONS:
        mhz = fmin["mhz"][c]
        s += (f"    /* dynamic cell: clock at least {mhz:.4g} MHz at {c} (dynamic nodes hold; sign-off bench, "
              f"data at every phase) */\n" if mhz is not None else
              f"    /* holds its state at a {1 / HOLD_MHZ:g} us clock period at {c} (the longest tried) */\n")
    s += "".join(f"    {lowest_clock_attr(c)} : {fmin['mhz'][c] if fmin['mhz'][c] is not None else HOLD_MHZ:.4g};\n"
                 for c in LOW_CLOCK_CONDITIONS)
    return s


def _block(kind, template, rows, indent, index_1=None):
    """A table group; `index_1` overrides the template's first index (a cell
    characterised on fewer CLK slews than the template holds)."""
    pad = " " * indent
    idx = f"{pad}  index_1 (\"{_idx(index_1)}\");\n" if index_1 is not None else ""
    return f"{pad}{kind} ({template}) {{\n{idx}{pad}  values ( \\\n{_vals(rows)} \\\n{pad}  );\n{pad}}}\n"


# what Liberty says of each form of cell measured by mcs.arcs: registers (its
# cells state their registers and outputs in spec.toml, ff and outputs: ff
# groups, each output a function of them), an output's function the form
# fixes, the clock arcs' timing_type.  A TSPC stage's output moves on both
# clock edges (precharge and evaluate): its CLK arcs are combinational, its
# data inputs are not timed, and synthesis must not use it.
BENCH_CELLS = {
    "div2": {"registers": True, "clock_arc": "rising_edge"},
    "buffer": {"functions": {"X": "A"}},
    "prescaler": {"registers": True, "clock_arc": "rising_edge"},
    "stage": {"clock_arc": "combinational", "dont_use": True},
}


def bench_cell(cell, area, data, footprint, form, fmin=None):
    """A cell characterised on its sequence bench (mcs.arcs): delay and
    transition tables per output, setup/hold per data input, caps, energy."""
    form_spec, row, clk = BENCH_CELLS[form], spec.cell(cell), data["clock"]
    if form_spec.get("registers") and not row.get("ff"):
        raise spec.SpecError(f"{spec.PATH}: {cell}: a {form} cell states its registers (ff, outputs)")
    functions = {**form_spec.get("functions", {}), **row.get("outputs", {})}
    leak = data["leakage"]
    s = f"  cell ({cell}) {{\n{_fmin_comment(fmin)}    area : {area:.4f};\n"
    s += f"    cell_footprint : \"{FOOTPRINT_PREFIX}{footprint}\";\n"
    s += f"    cell_leakage_power : {sum(leak.values()) / len(leak):.5g};\n"
    if form_spec.get("dont_use"):
        s += "    dont_touch : true;\n    dont_use : true;\n"
    ins = ([clk] if clk else []) + data["inputs"]
    for when, v in leak.items():
        s += f"    leakage_power () {{\n      value : {v:.5g};\n      when : \"{when}\";\n    }}\n"
    if row.get("ff"):
        s += ff_groups(cell, clk, row["ff"], row.get("outputs", {}), ins + data["outputs"])
    delay_t = CLK_DELAY if clk else DELAY
    # a cell with a CLK slew limit at this corner: its own (shorter) clock indices
    short = clk and len(data["slews"]) < len(CLK_GRID)
    idx = data["slews"] if short else None
    cidx = data["clk_cslews"] if clk and len(data["clk_cslews"]) < len(CSLEWS_USED) else None
    events = data["events_per_cycle"]
    for out in sorted(data["outputs"]):
        s += "    pin (" + out + ") {\n      direction : \"output\";\n"
        if out in functions:
            s += f"      function : \"{functions[out]}\";\n"
        s += OUT_CAPS
        rel = [clk] if clk else data["inputs"]
        for r in rel:
            sense = "non_unate" if clk else "positive_unate"
            s += f"      timing () {{\n        related_pin : \"{r}\";\n        timing_sense : {sense};\n"
            s += f"        timing_type : {form_spec['clock_arc'] if clk else 'combinational'};\n"
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                s += _block(key, delay_t, data["tables"][f"{out}:{key}"], 8, idx)
            s += "      }\n"
        if not clk:   # the buffer: energy per output transition
            e = [[x / events for x in row] for row in data["internal_energy"]]
            s += f"      internal_power () {{\n        related_pin : \"{rel[0]}\";\n"
            s += _block("rise_power", POWER, e, 8) + _block("fall_power", POWER, e, 8) + "      }\n"
        s += "    }\n"
    cap = data["cap"]
    if clk:   # energy per clock cycle (load column 0: the loads' C V^2 is left out), on the rising edge
        s += (f"    pin ({clk}) {{\n      clock : true;\n      direction : \"input\";\n"
              f"      max_transition : {data['slews'][-1]:g};\n      capacitance : {cap[clk]:.5g};\n")
        if "mpw:high" in data["constraints"]:
            s += "      timing () {\n        related_pin : \"" + clk + "\";\n        timing_type : min_pulse_width;\n"
            s += _block("rise_constraint", "CONSTRAINT_2", [data["constraints"]["mpw:high"]], 8, cidx)
            s += _block("fall_constraint", "CONSTRAINT_2", [data["constraints"]["mpw:low"]], 8, cidx)
            s += "      }\n"
        s += "      internal_power () {\n"
        s += _block("rise_power", PASSIVE, [[row[0] for row in data["internal_energy"]]], 8, idx)
        s += _block("fall_power", PASSIVE, [[0.0] * len(data["internal_energy"])], 8, idx)
        s += "      }\n    }\n"
    for p in sorted(data["inputs"]):
        s += (f"    pin ({p}) {{\n      direction : \"input\";\n      max_transition : {MAX_TRAN:g};\n"
              f"      capacitance : {cap.get(p, 0.0):.5g};\n")
        for kind in ("hold", "setup"):
            key = f"{kind}:{p}"
            if key in data["constraints"]:
                row = [data["constraints"][key]]
                s += (f"      timing () {{\n        related_pin : \"{clk}\";\n        timing_type : {kind}_rising;\n")
                s += (_block("rise_constraint", "CONSTRAINT_2", row, 8, cidx)
                      + _block("fall_constraint", "CONSTRAINT_2", row, 8, cidx))
                s += "      }\n"
        s += "    }\n"
    s += "  }\n"
    return s


def library(corner, cells):
    """cells: list of cell texts (flop_cell / physical_cell), in name order."""
    name, head = header(corner)
    return name, head + "".join(cells) + "}\n"


def cell_leakage(path, cell):
    """cell_leakage_power (pW, the kit's unit) of one cell of a Liberty file."""
    text = Path(path).read_text()
    return float(re.search(r"cell_leakage_power : ([\d.eE+-]+);", text[text.index(f"cell ({cell})"):]).group(1))


def template_indices(text):
    """{template: (index_1, index_2 or None)} of a Liberty text."""
    out = {}
    for m in re.finditer(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.S):
        idx = [[float(x) for x in i.split(",")] for i in re.findall(r'index_\d \("([^"]*)"\)', m.group(2))]
        out[m.group(1)] = (idx[0], idx[1] if len(idx) > 1 else None)
    return out


def cell_body(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else None]


def timing_table(text, cell, pin, related, kind, timing_type=None):
    """(index_1, index_2, values) of table `kind` in the timing group of
    `pin` related to `related` (and of `timing_type`, if given; the group's
    own index_1/2 if it gives them)."""
    import numpy as np
    templates = template_indices(text)
    body = cell_body(text, cell)
    pm = re.search(rf"\n    pin \({pin}\) \{{", body)
    if not pm:
        raise KeyError(f"{cell}: no pin {pin}")
    pin_body = body[pm.end():]
    nxt = re.search(r"\n    pin \(", pin_body)
    pin_body = pin_body[:nxt.start()] if nxt else pin_body
    for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin_body, re.S):
        g = tm.group(1)
        if re.search(rf'related_pin : "{related}"', g) and (
                timing_type is None or re.search(rf"timing_type : {timing_type};", g)):
            km = re.search(rf"{kind} \((\w+)\) \{{\s*((?:index_\d[^;]*;\s*)*)values \(([^;]*)\);", g)
            if km:
                i1, i2 = templates[km.group(1)]
                own = dict(re.findall(r'(index_\d) \("([^"]*)"\)', km.group(2)))
                i1 = [float(x) for x in own["index_1"].split(",")] if "index_1" in own else i1
                i2 = [float(x) for x in own["index_2"].split(",")] if "index_2" in own else i2
                rows = np.array([[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', km.group(3))])
                return i1, i2, rows
    raise KeyError(f"{cell}: no {kind} on {pin} related to {related}")


def read_tables(path, cell):
    """{(pin, related_pin, timing_type, table): array} of one cell of a Liberty
    file (the subset this library writes: timing groups with values)."""
    import numpy as np
    text = Path(path).read_text()
    start = text.index(f"cell ({cell})")
    body = text[start:text.find("\n  cell (", start + 1)]
    out = {}
    for pm in re.finditer(r"pin \((\w+)\) \{", body):
        pin_body = body[pm.end():]
        nxt = re.search(r"\n    pin \(", pin_body)
        pin_body = pin_body[:nxt.start()] if nxt else pin_body
        for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin_body, re.S):
            g = tm.group(1)
            rel = re.search(r'related_pin : "(\w+)"', g).group(1)
            typ = re.search(r"timing_type : (\w+)", g).group(1)
            for km in re.finditer(r"(\w+) \(\w+\) \{\s*(?:index_1[^;]*;\s*)?(?:index_2[^;]*;\s*)?values \(([^;]*)\);", g):
                rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', km.group(2))]
                out[(pm.group(1), rel, typ, km.group(1))] = np.array(rows)
    return out


def read_states(text, cell):
    """One cell of Liberty text as its registers: ({state variable: {ff
    attribute: value}} in file order, {complement variable: state variable},
    {output pin: function, "" if none}, [input pins])."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else None]
    groups = re.findall(r"\bff \((\w+),\s*(\w+)\) \{(.*?)\}", body, re.S)
    pins = re.findall(r'\bpin \((\w+)\) \{(?:\s*clock : true;)?\s*direction : "(\w+)";(?:\s*function : "([^"]*)";)?',
                      body)
    return ({q: dict(re.findall(r'(\w+) : "([^"]*)";', a)) for q, _, a in groups}, {qn: q for q, qn, _ in groups},
            {p: f for p, d, f in pins if d == "output"}, [p for p, d, _ in pins if d == "input"])


def evaluate(expr, values):
    """0 or 1: a Liberty Boolean expression with `values` {name: 0/1}.  As
    Liberty binds them: ! and ' (invert) first, then ^, then & and *, then |
    and +; ValueError for anything else."""
    toks = re.findall(r"\w+|\S", expr)
    pos = 0

    def take():
        nonlocal pos
        if pos == len(toks):
            raise ValueError(f"{expr!r}: ends early")
        pos += 1
        return toks[pos - 1]

    def binary(ops, operand, op):
        v = operand()
        while pos < len(toks) and toks[pos] in ops:
            take()
            v = op(v, operand())
        return v

    def unary():
        t = take()
        if t == "!":
            v = 1 - unary()
        elif t == "(":
            v = either()
            if take() != ")":
                raise ValueError(f"{expr!r}: unbalanced (")
        elif t in ("0", "1"):
            v = int(t)
        elif NAME.fullmatch(t) and t in values:
            v = values[t]
        else:
            raise ValueError(f"{expr!r}: unexpected {t!r}")
        while pos < len(toks) and toks[pos] == "'":
            take()
            v = 1 - v
        return v

    def either():
        return binary(("|", "+"), lambda: binary(("&", "*"), lambda: binary(("^",), unary, int.__xor__),
                                                 int.__and__), int.__or__)
    v = either()
    if pos != len(toks):
        raise ValueError(f"{expr!r}: unexpected {toks[pos]!r}")
    return v
