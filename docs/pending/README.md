# Cells drawn and signed off, not yet in the library

Each folder holds a cell's netlist, stick (with its loop record) and model,
as they passed `mcs.verify` (kit DRC 0, abutment array DRC 0, LVS match,
the phase-covering sign-off at 1 ns and 100 ns in all six conditions) and
`mcs.record check` in a working copy. They enter `cells/` (and spec.toml)
together with their views (characterisation at three corners, datasheet,
lowest clock), which the session that drew them had no time left to run;
until then each is a row of the unmet list.

- `mcs_dfrtspck_1/`: the reset flop with a keeper on every dynamic node,
  19 sites, 34.47 um2; record at 1 GHz: hand sizes, 1.1 V, 36.25 fJ/cycle
  worst, 414 ps worst CLK->Q; characterised, and holds a 10 ms period at
  mos_ff 1.32 V 125 C and mos_ss 1.08 V 125 C; but ORFS finds no access
  point on its D pin (DRT-0073): its stick must give D a reachable Via1
  landing first. Row `brief:holding_reset_dff`.
- `mcs_div2tspck_1/`: the divide-by-2 with the same keepers, 15 sites,
  27.22 um2; record at 1 GHz: the `max` size set, 1.075 V, 42.53 fJ/cycle
  worst, 632 ps worst delay. Row `brief:holding_div2`.
- `mcs_dfftspck_1/`: the D flop without reset with a keeper on every
  dynamic node (docs/holding_cells.md), 19 sites, 34.47 um2; record at
  1 GHz: hand sizes, 1.125 V, 38.37 fJ/cycle worst (mos_ff 1.1 V 125 C),
  357.7 ps worst CLK->Q (mos_ss 0.9 V -40 C). Row `brief:holding_dff`.
