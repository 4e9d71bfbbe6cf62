# Cell report

Made by `python -m mcs.report` (`make report`) from each cell's `python -m mcs.verify CELL`.

- DRC: the kit's `run_drc.py --no_density` (main and maximal decks).
- Array DRC: two abutted rows, the second mirrored, the cell between taps and every fill width
  and directly beside the kit's sg13g2_inv_1 and sg13g2_dfrbpq_1 (tap and fill sit beside mcs_dfftspc_1).
- LVS: the kit's KLayout deck against the Hdl21 netlist; cells without devices by a net comparison
  (the deck extracts nothing from them).
- Post-layout: Magic-extracted netlist, 10-bit D sequence, Q compared each cycle with the cell's
  Verilog model in Icarus, at 1 GHz and 10 MHz, mos_tt 25 C and mos_ss 125 C at VDD and +-10 %.

| cell | area um2 | DRC | array DRC | LVS | post-layout runs passed | verify wall s |
|---|---|---|---|---|---|---|
| mcs_dfftspc_1 | 18.14 | 0 | 0 | match | 12/12 | 35.8 |
| mcs_fill_1 | 1.81 | 0 | 0 | match | no devices | 40.4 |
| mcs_fill_2 | 3.63 | 0 | 0 | match | no devices | 40.5 |
| mcs_fill_4 | 7.26 | 0 | 0 | match | no devices | 40.5 |
| mcs_tap | 3.63 | 0 | 0 | match | no devices | 40.3 |

## Post-layout sequence per condition (50 ps clock edges, 5 fF on Q)

| cell | condition | 1 GHz | 10 MHz | CLK->Q rise / fall ps (1 GHz) | energy/cycle fJ, VDD + CLK + D (1 GHz) |
|---|---|---|---|---|---|
| mcs_dfftspc_1 | mos_tt_1.2V_25C | pass | pass | 119.5 / 168.8 | 16.53 |
| mcs_dfftspc_1 | mos_tt_1.32V_25C | pass | pass | 100.7 / 142.0 | 20.13 |
| mcs_dfftspc_1 | mos_tt_1.08V_25C | pass | pass | 148.8 / 210.3 | 13.29 |
| mcs_dfftspc_1 | mos_ss_1.08V_125C | pass | pass | 187.6 / 268.3 | 13.13 |
| mcs_dfftspc_1 | mos_ss_1.188V_125C | pass | pass | 153.7 / 220.6 | 15.98 |
| mcs_dfftspc_1 | mos_ss_0.972V_125C | pass | pass | 241.7 / 344.3 | 10.55 |

## Beside the kit's flops (same bench, 1 GHz; kit flops from the kit's SPICE netlist, RESET_B high)

| cell | area um2 | condition | CLK->Q rise / fall ps | E from VDD fJ | E total fJ |
|---|---|---|---|---|---|
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_tt_1.2V_25C | 119.5 / 168.8 | 10.38 | 16.53 |
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_ss_1.08V_125C | 187.6 / 268.3 | 8.45 | 13.13 |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_tt_1.2V_25C | 164.7 / 158.3 | 37.99 | 42.85 |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_ss_1.08V_125C | 254.3 / 247.1 | 30.37 | 33.88 |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_tt_1.2V_25C | 199.7 / 177.4 | 40.69 | 45.55 |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_ss_1.08V_125C | 308.2 / 277.9 | 32.46 | 35.97 |

The kit's flops are simulated from their schematic netlist, without layout parasitics, and ours
after extraction, so the comparison leans toward the kit. Energy counts the supply and the charge
the clock and data sources deliver on their rising edges (mcs/simulate.py).
