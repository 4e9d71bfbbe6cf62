"""The specify blocks of the library's Verilog (lib/<library>.v): each path
delay and timing check of a cell's model.v, whose numbers are placeholders
for the golden runs, written with the value its Liberty entry has at the
spec's point ([views] specify_corner, specify_slew_ns on every input,
specify_load_pf on every output), in whole ps (Yosys reads integer specify
values only):

- (CLK => Q) = (rise, fall): cell_rise, cell_fall of Q related to CLK,
  rounded to the nearest ps; an edge the output never makes (a clear's
  rise) takes the other's value;
- $setup, $hold, $recovery, $removal: the larger of the entry's
  rise_constraint and fall_constraint, rounded up; a negative limit is
  written 0 (Verilog's $setup and $hold take none);
- $width(posedge P) and $width(negedge P): P's min_pulse_width
  rise_constraint (a high pulse) and fall_constraint (a low one), rounded up.

A statement with no Liberty entry is an error naming model.v and its line.
"""
import math
import re

import numpy as np

from . import spec
from .errors import InputError
from .liberty import timing_table

POINT = {k: spec.need("views", f"specify_{k}") for k in ("corner", "slew_ns", "load_pf")}

PATH = re.compile(r"^(\s*)\((?:(?:pos|neg)edge\s+)?(\w+)\s*=>\s*\(?\s*(\w+)[^)]*\)?\)\s*=\s*\(([^)]*)\);")
CHECK = re.compile(r"^(\s*)\$(setup|hold|recovery|removal|width)\((.*)\);")
TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising", "removal": "removal_rising"}


def _at(index, x):
    """Linear interpolation weights of x on an index: [(k, w)]."""
    if index is None:
        return [(0, 1.0)]
    xs = np.asarray(index)
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)) if len(xs) > 1 else 0
    if len(xs) == 1 or abs(xs[k] - x) <= 1e-12:
        return [(k, 1.0)]
    w = (x - xs[k]) / (xs[k + 1] - xs[k])
    return [(k, 1 - w), (k + 1, w)]


def value_ns(text, cell, pin, related, kind, timing_type, second):
    """One table's entry at the point: index_1 at the slew, index_2 at
    `second` (the load, or the slew again for a constraint's clock)."""
    i1, i2, rows = timing_table(text, cell, pin, related, kind, timing_type)
    rows = np.atleast_2d(rows).reshape(len(i1), -1)    # a one-index table: a column
    return sum(a * b * rows[i][j] for i, a in _at(i1, POINT["slew_ns"]) for j, b in _at(i2, second))


def _either(text, cell, pin, related, kinds, timing_type, second):
    got = []
    for k in kinds:
        try:
            got.append(value_ns(text, cell, pin, related, k, timing_type, second))
        except KeyError:
            pass
    if not got:
        raise KeyError(f"{cell}: no {'/'.join(kinds)} of {timing_type} on {pin} related to {related}")
    return got


def statement(text, cell, line):
    """The specify statement `line` with its numbers from the Liberty `text`,
    or None if it is no path or timing check.  KeyError: no entry."""
    m = PATH.match(line)
    if m:
        indent, src, out = m.group(1), m.group(2), m.group(3)
        ps = {}
        for key in ("cell_rise", "cell_fall"):
            try:
                ps[key] = round(value_ns(text, cell, out, src, key, None, POINT["load_pf"]) * 1e3)
            except KeyError:
                pass
        if not ps:
            raise KeyError(f"{cell}: no delay of {out} related to {src}")
        rise, fall = ps.get("cell_rise", ps.get("cell_fall")), ps.get("cell_fall", ps.get("cell_rise"))
        return f"{line[:line.rindex('(')]}({rise}, {fall});"
    m = CHECK.match(line)
    if not m:
        return None
    kind, args = m.group(2), [a.strip() for a in m.group(3).split(",")]
    if kind == "width":
        edge, pin = args[0].split()
        lim = _either(text, cell, pin, pin, ["rise_constraint" if edge == "posedge" else "fall_constraint"],
                      "min_pulse_width", POINT["slew_ns"])
        k = 1
    else:
        data, ref = (args[0], args[1]) if kind == "setup" else (args[1], args[0])
        if kind in ("recovery", "removal"):
            data, ref = args[0], args[1]
        pin = data.split()[-1] if data.split()[0] in ("posedge", "negedge") else data.split()[0]
        clock = ref.split("&&&")[0].split()[-1]
        lim = _either(text, cell, pin, clock, ["rise_constraint", "fall_constraint"], TYPES[kind], POINT["slew_ns"])
        k = 2
    args[k] = str(max(0, math.ceil(max(lim) * 1e3 - 1e-6)))
    return f"{m.group(1)}${kind}({', '.join(args)});"


def fill(model_text, cell, lib_text, where):
    """model.v text with every specify statement's numbers from the Liberty."""
    out, inside = [], False
    for n, line in enumerate(model_text.splitlines(), 1):
        s = line.strip()
        if s == "specify":
            inside = True
        elif s == "endspecify":
            inside = False
        elif inside and not s.startswith(("`", "//")):
            try:
                new = statement(lib_text, cell, line)
            except KeyError as e:
                raise InputError(where, n, f"no Liberty entry for this specify statement ({e})") from None
            if new is None:
                raise InputError(where, n, "a specify statement that is no path delay or timing check")
            line = new
        out.append(line)
    return "\n".join(out) + "\n"
