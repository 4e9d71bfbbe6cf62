"""The damage kinds of spec.toml's [damage] and the cells each applies to,
against the tests that try them.  COVERED names, per kind and cell, the
test that damages a copy and must see the damage caught; tests/test_unmet.py
proves each named test exists and runs on that cell, and mcs.unmet lists
every (kind, cell) the spec asks for that no test tries."""
from . import spec
from .netlist import load

CELLS = spec.CELLS


def _inputs(cell):
    net = load(cell)
    return [p for p in net.ports if net.port_dirs[p] == "I"]


def applies(kind):
    """The cells damage `kind` applies to, in the spec's order."""
    who = spec.need("damage", kind, "cells")
    logic = [c for c, i in CELLS.items() if i["kind"] not in ("tap", "fill")]
    flops = [c for c in logic if CELLS[c]["kind"] == "dff"]
    dividers = [c for c in logic if CELLS[c].get("form") in ("div2", "prescaler")]
    return {"layout": list(CELLS), "logic": logic, "pins": logic, "liberty": logic,
            "multi_input": [c for c in logic if len(_inputs(c)) >= 2],
            # cells whose Liberty has setup and hold, minimum pulse widths, a reset
            "constrained": flops + [c for c in dividers if len(_inputs(c)) >= 2],
            "pulsed": flops + dividers,
            "reset": [c for c in logic if "RESET_B" in _inputs(c)]}[who]


# the tests below run over every cell of these kinds (tests/test_unmet.py checks it)
FLOPS_DC = [c for c, i in CELLS.items() if i["kind"] == "dff"]
INDEPENDENT_ARCS = [c for c, i in CELLS.items() if i["kind"] in ("dff", "bench")]
LIBCHECK = "tests/test_libcheck.py"

# kind -> {cell: "file::test"}: the test is parametrized over the cell (or names it)
COVERED = {
    "lvs_width_step": {c: "tests/test_lvsdamage.py::test_a_width_one_grid_step_off_fails_lvs"
                       for c in CELLS if CELLS[c]["kind"] not in ("tap", "fill")},
    "lvs_ports_swapped": {c: "tests/test_lvsdamage.py::test_two_signal_ports_exchanged_fail_lvs"
                          for c in CELLS if CELLS[c]["kind"] not in ("tap", "fill")},
    "contact_removed": {"mcs_dfftspc_1": "tests/test_cells.py::test_precharged_node_contact_removed_fails_lvs"},
    "inputs_swapped": {**{c: "tests/test_flops.py::test_d_and_clk_swapped_fails_the_sequence" for c in FLOPS_DC},
                       "mcs_div23_1": "tests/test_prescaler.py::test_swapped_modulus_input_fails",
                       "mcs_div45_1": "tests/test_prescaler.py::test_div45_swapped_modulus_input_fails"},
    "lef_pin_moved": {c: "tests/test_views.py::test_lef_file_with_a_pin_moved_off_its_metal_fails"
                      for c in CELLS if CELLS[c]["kind"] not in ("tap", "fill")},
    "liberty_delay_halved": {c: f"{LIBCHECK}::test_arc_at_the_point_where_rise_and_fall_differ_most"
                             for c in INDEPENDENT_ARCS},
    "liberty_edge_swapped": {c: f"{LIBCHECK}::test_arc_at_the_point_where_rise_and_fall_differ_most"
                             for c in INDEPENDENT_ARCS},
    "liberty_corner_swapped": {c: f"{LIBCHECK}::test_corner_order_and_edge_sense" for c in INDEPENDENT_ARCS},
    "liberty_constraint_halved": {c: f"{LIBCHECK}::test_flop_setup_and_hold_agree_with_a_re_simulation"
                                  for c in FLOPS_DC},
    "liberty_sense_swapped": {c: f"{LIBCHECK}::test_flop_setup_and_hold_agree_with_a_re_simulation"
                              for c in FLOPS_DC},
    "liberty_leakage_halved": {c: "tests/test_leakage.py::test_every_leakage_state_agrees_with_a_re_simulation"
                               for c in INDEPENDENT_ARCS},
}


def missing():
    """[(kind, cell)] the spec asks for and no test tries."""
    return [(k, c) for k in spec.DAMAGE for c in applies(k) if c not in COVERED.get(k, {})]
