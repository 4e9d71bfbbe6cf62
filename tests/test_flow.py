"""The every-cell block (issue 6): each cell of our library placed and routed
by OpenROAD-flow-scripts, then the kit's DRC and LVS on the merged GDS and a
gate-level simulation of the routed netlist.  mcs.flow.run raises on any
flow, DRC, LVS or simulation failure."""
from mcs import flow, views


def test_everycell_block_is_routed_drc_and_lvs_clean():
    r = flow.run("everycell", "ours", ["typ"])
    assert r["drc_errors"] == 0 and r["lvs_match"], r
    assert r["sim"].startswith("PASS"), r["sim"]
    ours = {m for m in r["masters"] if m.startswith("mcs_")}
    logic = {c for c, i in views.CELLS.items() if i["kind"] not in ("tap", "fill")}
    assert logic <= ours, sorted(logic - ours)
    assert {"mcs_tap"} <= ours and any(m.startswith("mcs_fill") for m in ours), sorted(ours)
