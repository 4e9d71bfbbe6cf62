"""The project's spec (spec.toml at the repository root), read once.

Every module takes its shared values from here: the library, the corners
and their RC pairing, the sign-off conditions and sequence, the limits, the
cells, the blocks' SDC values, the damage kinds, the brief's later items
and the targets.  This module imports no other module of the package, so
any of them may import it.
"""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = Path(os.environ.get("MCS_SPEC", ROOT / "spec.toml"))


class SpecError(Exception):
    """The spec file is malformed or lacks a value the code needs."""


def read(path=PATH):
    """The spec as a dict; SpecError naming the file (and line) when it is not valid TOML."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None


S = read()


def need(*keys, spec=None):
    """S[k0][k1]...; SpecError naming the missing key path."""
    d = S if spec is None else spec
    for i, k in enumerate(keys):
        if not isinstance(d, dict) or k not in d:
            raise SpecError(f"{PATH}: missing [{'.'.join(map(str, keys[:i + 1]))}]")
        d = d[k]
    return d


LIBRARY = need("library")
CORNERS = need("corners")          # name -> {process, vdd, temp, liberty, rc}
RC = need("rc")
SIGNOFF = need("signoff")
SIZING = need("sizing")
LOW_CLOCK = need("low_clock")
LIMITS = need("limits")
LIBERTY = need("liberty")
# measurement thresholds as fractions of VDD: (slew lower, delay, slew upper)
THRESHOLDS = tuple(LIBERTY[k] / 100 for k in ("slew_lower_pct", "delay_pct", "slew_upper_pct"))
CHARACTERISATION = need("characterisation")   # transient steps, ps
FLOW = need("flow")
BLOCKS = need("blocks")
DAMAGE = need("damage")
BRIEF = need("brief")
TARGETS = need("targets")
SPEED = need("speed")


def cells(spec=None):
    """{cell: info} of every cell the library ships, in the spec's order, the
    TSPC stages (stages.types x stages.gates) last."""
    spec = spec or S
    out = {name: dict(info) for name, info in need("cells", spec=spec).items()}
    st = need("stages", spec=spec)
    for t in st["types"]:
        for g in st["gates"]:
            out[f"mcs_{t}_{g}_1"] = {"kind": "bench", "form": "stage", "footprint": f"{t}_{g}_1",
                                     "dynamic": True, "latch": t in st["latches"],
                                     "function": f"TSPC {t.upper()} stage, {g} (hand-built pipelines only)"}
    return out


CELLS = cells()


def cell(name):
    """A cell's row of the spec; SpecError if the spec does not list it."""
    if name not in CELLS:
        raise SpecError(f"{PATH}: cell {name} is not in [cells] (nor a stage of [stages])")
    return CELLS[name]


def clk_max_slew(cell):
    """{corner: ns}: the slowest CLK ramp a cell is characterised for, where
    it declares one below the library's."""
    return dict(LIMITS.get("clk_max_slew", {}).get(cell, {}))


def low_clock_condition(corner):
    """The index in [low_clock] conditions of the condition whose lowest
    clocks the flow's check applies at Liberty corner `corner` (the row of
    the process low_clock.corner_process names)."""
    process = need("low_clock", "corner_process", corner)
    rows = [i for i, r in enumerate(LOW_CLOCK["conditions"]) if r[0] == process]
    if len(rows) != 1:
        raise SpecError(f"{PATH}: [low_clock] conditions hold {len(rows)} {process} rows, expected one")
    return rows[0]


def block(name):
    """A block's SDC values with the flow's defaults filled in."""
    b = dict(need("blocks", name))
    b.setdefault("corners", FLOW["corners"])
    return b
