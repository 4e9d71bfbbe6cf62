"""Block constraints (SDC) from the spec: one writer for every block.

The flow's constraint.sdc holds the clock, the input and output delays, the
output load, the false paths and the derates of spec.toml's [blocks.<name>];
the final STA's adds the generated clocks.  The generated clocks are left out
of the flow's SDC on purpose: ripple8's stages are clocked by ~q of the stage
before, and declaring those as clocks there made CTS put a three-buffer tree
on every stage (2.3x the area).

    python -m mcs.sdc BLOCK [--sta] [--variant div23]
"""
import argparse
import sys

from . import spec

DERATE_FLAGS = {"cell_late": "-cell_delay -late", "cell_early": "-cell_delay -early",
                "net_late": "-net_delay -late", "net_early": "-net_delay -early"}


def values(block, variant=None):
    """The block's SDC values from the spec; a variant (a sub-table of the
    block, e.g. pdiv's div23 chain) overrides what it names."""
    b = spec.block(block)
    if variant:
        b.update(spec.need("blocks", block, variant))
    return b


def _ports(names):
    return "[get_ports {" + " ".join(names) + "}]"


def _pin(gc):
    """The pin a generated clock is defined on: a named instance pin, or the
    output pin on a named net (a flop's Q inside a generate block)."""
    if "pin" in gc:
        return f"[get_pins {gc['pin']}]"
    return f'[get_pins -of_objects [get_nets "{gc["net"]}"] -filter "direction == output"]'


def text(block, sta=False, variant=None, b=None):
    """The SDC of `block`: the flow's, or with `sta` the final STA's (its
    generated clocks added); `b`: these SDC values instead of the spec's."""
    b = b or values(block, variant)
    clk = b["clock_port"]
    out = [f"# {block}: written by mcs.sdc from spec.toml [blocks.{block}]"
           + (f" ({variant})" if variant else "") + (", final STA" if sta else ", flow") + "; do not edit",
           f"create_clock -name {clk} -period {b['period_ns']:g} [get_ports {clk}]"]
    for port, d in b["input_delay_ns"].items():
        out.append(f"set_input_delay {d:g} -clock {clk} [get_ports {port}]")
    for port, d in b["output_delay_ns"].items():
        out.append(f"set_output_delay {d:g} -clock {clk} [get_ports {port}]")
    if b["false_path_from"]:
        out.append(f"set_false_path -from {_ports(b['false_path_from'])}")
    out.append(f"set_load {b['load_pf']:g} [all_outputs]")
    derates = b["derates"]
    if derates != "none":
        unknown = set(derates) - set(DERATE_FLAGS)
        if unknown:
            raise spec.SpecError(f"{spec.PATH}: blocks.{block}.derates: unknown {sorted(unknown)}")
        out += [f"set_timing_derate {DERATE_FLAGS[k]} {v:g}" for k, v in derates.items()]
    if sta:
        pins = {clk: f"[get_ports {clk}]"}
        for gc in b["generated_clocks"]:
            how = (f"-edges {{{' '.join(map(str, gc['edges']))}}}" if "edges" in gc
                   else f"-divide_by {gc['divide_by']}")
            # the source is the master's own pin: the clock port, or the pin of the generated master
            out.append(f"create_generated_clock -name {gc['name']} -master_clock {gc['master']} "
                       f"-source {pins[gc['master']]} {how} {_pin(gc)}")
            pins[gc["name"]] = _pin(gc)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("block", choices=list(spec.BLOCKS))
    ap.add_argument("--sta", action="store_true", help="the final STA's SDC (generated clocks added)")
    ap.add_argument("--variant")
    a = ap.parse_args(argv)
    sys.stdout.write(text(a.block, a.sta, a.variant))
    return 0


if __name__ == "__main__":
    sys.exit(main())
