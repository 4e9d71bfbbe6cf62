# Cell report

Made by `python -m mcs.report` (`make report`) from each cell's `python -m mcs.verify CELL`.

- DRC: the kit's `run_drc.py --no_density` (main and maximal decks).
- Array DRC: two abutted rows, the second mirrored, the cell between taps and every fill width
  and directly beside the kit's sg13g2_inv_1 and sg13g2_dfrbpq_1 (tap and fill sit beside mcs_dfftspc_1).
- LVS: the kit's KLayout deck against the Hdl21 netlist; cells without devices by a net comparison
  (the deck extracts nothing from them).
- Post-layout: Magic-extracted netlist on the sign-off bench (docs/bench.md): the 10-bit sequence with
  the data edges at every phase of the clock, each placement its own instance, a flop also as a
  divide-by-2 through the kit's sg13g2_inv_1; every output compared each cycle with the cell's Verilog
  model in Icarus, at 1 GHz and 10 MHz, mos_tt 25 C and mos_ss 125 C at VDD and +-10 %. A run passes
  only if every placement passes; delays are read where the data sit farthest from the capturing
  edges, energies are the worst placement's.
- The same results, machine-readable: reports/cells.json. Wall times: reports/benchmarks.md.

| cell | area um2 | DRC | array DRC | LVS | post-layout runs passed |
|---|---|---|---|---|---|
| mcs_clkbuf_1 | 10.89 | 0 | 0 | match | 12/12 |
| mcs_clkbuf_2 | 14.52 | 0 | 0 | match | 12/12 |
| mcs_dfftspc_1 | 18.14 | 0 | 0 | match | 12/12 |
| mcs_dfftspc_2 | 19.96 | 0 | 0 | match | 12/12 |
| mcs_dfrtspc_1 | 21.77 | 0 | 0 | match | 12/12 |
| mcs_dfrtspc_2 | 23.59 | 0 | 0 | match | 12/12 |
| mcs_div23_1 | 43.55 | 0 | 0 | match | 12/12 |
| mcs_div2tspc_1 | 18.14 | 0 | 0 | match | 12/12 |
| mcs_div45_1 | 56.25 | 0 | 0 | match | 12/12 |
| mcs_fill_1 | 1.81 | 0 | 0 | match | no devices |
| mcs_fill_2 | 3.63 | 0 | 0 | match | no devices |
| mcs_fill_4 | 7.26 | 0 | 0 | match | no devices |
| mcs_nc2_inv_1 | 7.26 | 0 | 0 | match | 12/12 |
| mcs_nc2_nand2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_nc2_nor2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_nc_inv_1 | 7.26 | 0 | 0 | match | 12/12 |
| mcs_nc_nand2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_nc_nor2_1 | 10.89 | 0 | 0 | match | 12/12 |
| mcs_pc2_inv_1 | 7.26 | 0 | 0 | match | 12/12 |
| mcs_pc2_nand2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_pc2_nor2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_pc_inv_1 | 7.26 | 0 | 0 | match | 12/12 |
| mcs_pc_nand2_1 | 10.89 | 0 | 0 | match | 12/12 |
| mcs_pc_nor2_1 | 9.07 | 0 | 0 | match | 12/12 |
| mcs_tap | 3.63 | 0 | 0 | match | no devices |

## Post-layout sign-off per condition (30 ps 20-80 % clock and data edges, 5 fF on each output)

| cell | condition | 1 GHz | 10 MHz | CLK->Q rise / fall ps (1 GHz) | energy/cycle fJ, VDD + CLK + D (1 GHz) |
|---|---|---|---|---|---|
| mcs_clkbuf_1 | mos_tt_1.2V_25C | pass | pass | 102.3 / 127.5 | 8.20 |
| mcs_clkbuf_1 | mos_tt_1.32V_25C | pass | pass | 86.9 / 106.2 | 9.92 |
| mcs_clkbuf_1 | mos_tt_1.08V_25C | pass | pass | 126.6 / 160.7 | 6.65 |
| mcs_clkbuf_1 | mos_ss_1.08V_125C | pass | pass | 162.0 / 201.8 | 6.59 |
| mcs_clkbuf_1 | mos_ss_1.188V_125C | pass | pass | 133.6 / 163.5 | 7.96 |
| mcs_clkbuf_1 | mos_ss_0.972V_125C | pass | pass | 208.1 / 263.1 | 5.34 |
| mcs_clkbuf_2 | mos_tt_1.2V_25C | pass | pass | 89.4 / 97.7 | 14.72 |
| mcs_clkbuf_2 | mos_tt_1.32V_25C | pass | pass | 75.9 / 82.9 | 17.86 |
| mcs_clkbuf_2 | mos_tt_1.08V_25C | pass | pass | 110.6 / 120.4 | 11.92 |
| mcs_clkbuf_2 | mos_ss_1.08V_125C | pass | pass | 139.0 / 148.2 | 11.74 |
| mcs_clkbuf_2 | mos_ss_1.188V_125C | pass | pass | 115.2 / 122.8 | 14.23 |
| mcs_clkbuf_2 | mos_ss_0.972V_125C | pass | pass | 177.4 / 188.3 | 9.50 |
| mcs_dfftspc_1 | mos_tt_1.2V_25C | pass | pass | 140.8 / 188.5 | 15.46 |
| mcs_dfftspc_1 | mos_tt_1.32V_25C | pass | pass | 118.3 / 158.0 | 18.74 |
| mcs_dfftspc_1 | mos_tt_1.08V_25C | pass | pass | 175.8 / 235.9 | 12.49 |
| mcs_dfftspc_1 | mos_ss_1.08V_125C | pass | pass | 224.8 / 304.2 | 12.36 |
| mcs_dfftspc_1 | mos_ss_1.188V_125C | pass | pass | 183.5 / 248.8 | 15.01 |
| mcs_dfftspc_1 | mos_ss_0.972V_125C | pass | pass | 291.1 / 393.1 | 9.93 |
| mcs_dfftspc_2 | mos_tt_1.2V_25C | pass | pass | 135.0 / 195.2 | 16.70 |
| mcs_dfftspc_2 | mos_tt_1.32V_25C | pass | pass | 113.1 / 162.7 | 20.25 |
| mcs_dfftspc_2 | mos_tt_1.08V_25C | pass | pass | 169.3 / 245.7 | 13.49 |
| mcs_dfftspc_2 | mos_ss_1.08V_125C | pass | pass | 215.9 / 314.1 | 13.33 |
| mcs_dfftspc_2 | mos_ss_1.188V_125C | pass | pass | 175.7 / 255.5 | 16.20 |
| mcs_dfftspc_2 | mos_ss_0.972V_125C | pass | pass | 280.7 / 408.0 | 10.68 |
| mcs_dfrtspc_1 | mos_tt_1.2V_25C | pass | pass | 178.0 / 205.4 | 16.28 |
| mcs_dfrtspc_1 | mos_tt_1.32V_25C | pass | pass | 146.8 / 171.3 | 19.78 |
| mcs_dfrtspc_1 | mos_tt_1.08V_25C | pass | pass | 227.4 / 258.4 | 13.13 |
| mcs_dfrtspc_1 | mos_ss_1.08V_125C | pass | pass | 292.1 / 332.8 | 12.98 |
| mcs_dfrtspc_1 | mos_ss_1.188V_125C | pass | pass | 233.7 / 270.9 | 15.79 |
| mcs_dfrtspc_1 | mos_ss_0.972V_125C | pass | pass | 387.2 / 431.6 | 10.40 |
| mcs_dfrtspc_2 | mos_tt_1.2V_25C | pass | pass | 168.3 / 187.2 | 19.14 |
| mcs_dfrtspc_2 | mos_tt_1.32V_25C | pass | pass | 137.7 / 156.0 | 23.27 |
| mcs_dfrtspc_2 | mos_tt_1.08V_25C | pass | pass | 217.3 / 235.7 | 15.42 |
| mcs_dfrtspc_2 | mos_ss_1.08V_125C | pass | pass | 274.6 / 297.1 | 15.21 |
| mcs_dfrtspc_2 | mos_ss_1.188V_125C | pass | pass | 218.1 / 242.2 | 18.52 |
| mcs_dfrtspc_2 | mos_ss_0.972V_125C | pass | pass | 367.7 / 383.3 | 12.16 |
| mcs_div23_1 | mos_tt_1.2V_25C | pass | pass | 190.0 / 219.5 | 40.30 |
| mcs_div23_1 | mos_tt_1.32V_25C | pass | pass | 158.8 / 183.8 | 48.84 |
| mcs_div23_1 | mos_tt_1.08V_25C | pass | pass | 239.0 / 275.0 | 32.57 |
| mcs_div23_1 | mos_ss_1.08V_125C | pass | pass | 303.0 / 350.8 | 32.18 |
| mcs_div23_1 | mos_ss_1.188V_125C | pass | pass | 247.0 / 287.5 | 39.08 |
| mcs_div23_1 | mos_ss_0.972V_125C | pass | pass | 387.6 / 451.1 | 25.70 |
| mcs_div2tspc_1 | mos_tt_1.2V_25C | pass | pass | 186.7 / 228.1 | 19.11 |
| mcs_div2tspc_1 | mos_tt_1.32V_25C | pass | pass | 155.6 / 189.6 | 23.09 |
| mcs_div2tspc_1 | mos_tt_1.08V_25C | pass | pass | 235.9 / 287.9 | 15.51 |
| mcs_div2tspc_1 | mos_ss_1.08V_125C | pass | pass | 302.4 / 369.2 | 15.35 |
| mcs_div2tspc_1 | mos_ss_1.188V_125C | pass | pass | 245.1 / 300.0 | 18.59 |
| mcs_div2tspc_1 | mos_ss_0.972V_125C | pass | pass | 387.4 / 478.8 | 12.30 |
| mcs_div45_1 | mos_tt_1.2V_25C | pass | pass | 242.1 / 251.2 | 50.13 |
| mcs_div45_1 | mos_tt_1.32V_25C | pass | pass | 201.6 / 210.0 | 60.99 |
| mcs_div45_1 | mos_tt_1.08V_25C | pass | pass | 306.1 / 315.5 | 40.35 |
| mcs_div45_1 | mos_ss_1.08V_125C | pass | pass | 390.6 / 403.0 | 39.89 |
| mcs_div45_1 | mos_ss_1.188V_125C | pass | pass | 317.1 / 329.6 | 48.59 |
| mcs_div45_1 | mos_ss_0.972V_125C | pass | pass | 541.3 / 495.9 | 32.06 |
| mcs_nc2_inv_1 | mos_tt_1.2V_25C | pass | pass | 339.7 / 51.6 | 6.69 |
| mcs_nc2_inv_1 | mos_tt_1.32V_25C | pass | pass | 326.4 / 44.1 | 8.11 |
| mcs_nc2_inv_1 | mos_tt_1.08V_25C | pass | pass | 360.0 / 63.5 | 5.40 |
| mcs_nc2_inv_1 | mos_ss_1.08V_125C | pass | pass | 388.8 / 78.2 | 5.33 |
| mcs_nc2_inv_1 | mos_ss_1.188V_125C | pass | pass | 364.9 / 64.9 | 6.49 |
| mcs_nc2_inv_1 | mos_ss_0.972V_125C | pass | pass | 426.5 / 99.7 | 4.28 |
| mcs_nc2_nand2_1 | mos_tt_1.2V_25C | pass | pass | 328.6 / 64.1 | 5.85 |
| mcs_nc2_nand2_1 | mos_tt_1.32V_25C | pass | pass | 317.1 / 53.7 | 7.10 |
| mcs_nc2_nand2_1 | mos_tt_1.08V_25C | pass | pass | 345.9 / 80.6 | 4.71 |
| mcs_nc2_nand2_1 | mos_ss_1.08V_125C | pass | pass | 370.5 / 99.5 | 4.65 |
| mcs_nc2_nand2_1 | mos_ss_1.188V_125C | pass | pass | 350.1 / 80.9 | 5.66 |
| mcs_nc2_nand2_1 | mos_ss_0.972V_125C | pass | pass | 402.5 / 129.8 | 3.73 |
| mcs_nc2_nor2_1 | mos_tt_1.2V_25C | pass | pass | 423.9 / 81.4 | 4.53 |
| mcs_nc2_nor2_1 | mos_tt_1.32V_25C | pass | pass | 396.0 / 68.9 | 5.52 |
| mcs_nc2_nor2_1 | mos_tt_1.08V_25C | pass | pass | 467.0 / 101.4 | 3.64 |
| mcs_nc2_nor2_1 | mos_ss_1.08V_125C | pass | pass | 24.9 / 130.6 | 3.60 |
| mcs_nc2_nor2_1 | mos_ss_1.188V_125C | pass | pass | 475.1 / 107.2 | 4.38 |
| mcs_nc2_nor2_1 | mos_ss_0.972V_125C | pass | pass | 119.2 / 168.1 | 2.88 |
| mcs_nc_inv_1 | mos_tt_1.2V_25C | pass | pass | 87.0 / 86.0 | 8.32 |
| mcs_nc_inv_1 | mos_tt_1.32V_25C | pass | pass | 74.5 / 72.3 | 10.10 |
| mcs_nc_inv_1 | mos_tt_1.08V_25C | pass | pass | 105.9 / 107.5 | 6.71 |
| mcs_nc_inv_1 | mos_ss_1.08V_125C | pass | pass | 132.8 / 138.7 | 6.66 |
| mcs_nc_inv_1 | mos_ss_1.188V_125C | pass | pass | 110.7 / 113.5 | 8.10 |
| mcs_nc_inv_1 | mos_ss_0.972V_125C | pass | pass | 165.8 / 179.6 | 5.32 |
| mcs_nc_nand2_1 | mos_tt_1.2V_25C | pass | pass | 110.5 / 76.5 | 8.61 |
| mcs_nc_nand2_1 | mos_tt_1.32V_25C | pass | pass | 94.8 / 64.3 | 10.53 |
| mcs_nc_nand2_1 | mos_tt_1.08V_25C | pass | pass | 134.5 / 95.6 | 6.89 |
| mcs_nc_nand2_1 | mos_ss_1.08V_125C | pass | pass | 170.0 / 118.0 | 6.78 |
| mcs_nc_nand2_1 | mos_ss_1.188V_125C | pass | pass | 141.8 / 97.0 | 8.31 |
| mcs_nc_nand2_1 | mos_ss_0.972V_125C | pass | pass | 213.9 / 150.0 | 5.37 |
| mcs_nc_nor2_1 | mos_tt_1.2V_25C | pass | pass | 96.4 / 70.0 | 11.48 |
| mcs_nc_nor2_1 | mos_tt_1.32V_25C | pass | pass | 82.4 / 59.2 | 13.95 |
| mcs_nc_nor2_1 | mos_tt_1.08V_25C | pass | pass | 117.7 / 86.9 | 9.25 |
| mcs_nc_nor2_1 | mos_ss_1.08V_125C | pass | pass | 147.9 / 110.8 | 9.15 |
| mcs_nc_nor2_1 | mos_ss_1.188V_125C | pass | pass | 123.0 / 91.2 | 11.15 |
| mcs_nc_nor2_1 | mos_ss_0.972V_125C | pass | pass | 185.9 / 141.2 | 7.29 |
| mcs_pc2_inv_1 | mos_tt_1.2V_25C | pass | pass | 70.1 / 308.4 | 6.13 |
| mcs_pc2_inv_1 | mos_tt_1.32V_25C | pass | pass | 60.1 / 300.8 | 7.43 |
| mcs_pc2_inv_1 | mos_tt_1.08V_25C | pass | pass | 85.3 / 320.2 | 4.96 |
| mcs_pc2_inv_1 | mos_ss_1.08V_125C | pass | pass | 104.8 / 341.0 | 4.91 |
| mcs_pc2_inv_1 | mos_ss_1.188V_125C | pass | pass | 87.7 / 327.1 | 5.96 |
| mcs_pc2_inv_1 | mos_ss_0.972V_125C | pass | pass | 131.3 / 363.5 | 3.96 |
| mcs_pc2_nand2_1 | mos_tt_1.2V_25C | pass | pass | 77.6 / 346.9 | 4.50 |
| mcs_pc2_nand2_1 | mos_tt_1.32V_25C | pass | pass | 66.4 / 331.5 | 5.48 |
| mcs_pc2_nand2_1 | mos_tt_1.08V_25C | pass | pass | 94.5 / 371.6 | 3.61 |
| mcs_pc2_nand2_1 | mos_ss_1.08V_125C | pass | pass | 116.3 / 407.2 | 3.56 |
| mcs_pc2_nand2_1 | mos_ss_1.188V_125C | pass | pass | 97.1 / 378.3 | 4.34 |
| mcs_pc2_nand2_1 | mos_ss_0.972V_125C | pass | pass | 146.0 / 454.9 | 2.85 |
| mcs_pc2_nor2_1 | mos_tt_1.2V_25C | pass | pass | 108.8 / 301.3 | 6.28 |
| mcs_pc2_nor2_1 | mos_tt_1.32V_25C | pass | pass | 92.0 / 294.9 | 7.61 |
| mcs_pc2_nor2_1 | mos_tt_1.08V_25C | pass | pass | 134.5 / 311.3 | 5.07 |
| mcs_pc2_nor2_1 | mos_ss_1.08V_125C | pass | pass | 167.5 / 328.3 | 5.00 |
| mcs_pc2_nor2_1 | mos_ss_1.188V_125C | pass | pass | 138.2 / 316.8 | 6.08 |
| mcs_pc2_nor2_1 | mos_ss_0.972V_125C | pass | pass | 213.1 / 345.9 | 4.00 |
| mcs_pc_inv_1 | mos_tt_1.2V_25C | pass | pass | 73.0 / 63.8 | 9.54 |
| mcs_pc_inv_1 | mos_tt_1.32V_25C | pass | pass | 62.6 / 55.6 | 11.59 |
| mcs_pc_inv_1 | mos_tt_1.08V_25C | pass | pass | 88.3 / 76.7 | 7.69 |
| mcs_pc_inv_1 | mos_ss_1.08V_125C | pass | pass | 108.3 / 99.9 | 7.63 |
| mcs_pc_inv_1 | mos_ss_1.188V_125C | pass | pass | 91.0 / 84.7 | 9.29 |
| mcs_pc_inv_1 | mos_ss_0.972V_125C | pass | pass | 134.6 / 124.3 | 6.12 |
| mcs_pc_nand2_1 | mos_tt_1.2V_25C | pass | pass | 59.3 / 60.6 | 17.44 |
| mcs_pc_nand2_1 | mos_tt_1.32V_25C | pass | pass | 51.1 / 52.8 | 21.23 |
| mcs_pc_nand2_1 | mos_tt_1.08V_25C | pass | pass | 71.3 / 72.8 | 14.02 |
| mcs_pc_nand2_1 | mos_ss_1.08V_125C | pass | pass | 86.7 / 93.5 | 13.87 |
| mcs_pc_nand2_1 | mos_ss_1.188V_125C | pass | pass | 73.2 / 79.5 | 16.92 |
| mcs_pc_nand2_1 | mos_ss_0.972V_125C | pass | pass | 107.0 / 116.0 | 11.11 |
| mcs_pc_nor2_1 | mos_tt_1.2V_25C | pass | pass | 116.5 / 67.8 | 9.11 |
| mcs_pc_nor2_1 | mos_tt_1.32V_25C | pass | pass | 99.3 / 59.1 | 11.11 |
| mcs_pc_nor2_1 | mos_tt_1.08V_25C | pass | pass | 142.2 / 81.2 | 7.29 |
| mcs_pc_nor2_1 | mos_ss_1.08V_125C | pass | pass | 175.9 / 104.5 | 7.16 |
| mcs_pc_nor2_1 | mos_ss_1.188V_125C | pass | pass | 147.0 / 90.0 | 8.80 |
| mcs_pc_nor2_1 | mos_ss_0.972V_125C | pass | pass | 220.0 / 123.8 | 5.62 |

## Beside the kit's flops (same bench, 1 GHz; kit flops from the kit's SPICE netlist, RESET_B high)

| cell | area um2 | condition | CLK->Q rise / fall ps | E from VDD fJ | E total fJ | sign-off bench |
|---|---|---|---|---|---|---|
| mcs_clkbuf_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 102.3 / 127.5 | 7.18 | 8.20 | pass |
| mcs_clkbuf_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 162.0 / 201.8 | 5.79 | 6.59 | pass |
| mcs_clkbuf_2 (extracted layout) | 14.52 | mos_tt_1.2V_25C | 89.4 / 97.7 | 12.88 | 14.72 | pass |
| mcs_clkbuf_2 (extracted layout) | 14.52 | mos_ss_1.08V_125C | 139.0 / 148.2 | 10.31 | 11.74 | pass |
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_tt_1.2V_25C | 140.8 / 188.5 | 9.45 | 15.46 | pass |
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_ss_1.08V_125C | 224.8 / 304.2 | 7.65 | 12.36 | pass |
| mcs_dfftspc_2 (extracted layout) | 19.96 | mos_tt_1.2V_25C | 135.0 / 195.2 | 10.69 | 16.70 | pass |
| mcs_dfftspc_2 (extracted layout) | 19.96 | mos_ss_1.08V_125C | 215.9 / 314.1 | 8.63 | 13.33 | pass |
| mcs_dfrtspc_1 (extracted layout) | 21.77 | mos_tt_1.2V_25C | 178.0 / 205.4 | 9.99 | 16.28 | pass |
| mcs_dfrtspc_1 (extracted layout) | 21.77 | mos_ss_1.08V_125C | 292.1 / 332.8 | 8.04 | 12.98 | pass |
| mcs_dfrtspc_2 (extracted layout) | 23.59 | mos_tt_1.2V_25C | 168.3 / 187.2 | 12.40 | 19.14 | pass |
| mcs_dfrtspc_2 (extracted layout) | 23.59 | mos_ss_1.08V_125C | 274.6 / 297.1 | 9.93 | 15.21 | pass |
| mcs_div23_1 (extracted layout) | 43.55 | mos_tt_1.2V_25C | 190.0 / 219.5 | 24.96 | 40.30 | pass |
| mcs_div23_1 (extracted layout) | 43.55 | mos_ss_1.08V_125C | 303.0 / 350.8 | 20.12 | 32.18 | pass |
| mcs_div2tspc_1 (extracted layout) | 18.14 | mos_tt_1.2V_25C | 186.7 / 228.1 | 13.89 | 19.11 | pass |
| mcs_div2tspc_1 (extracted layout) | 18.14 | mos_ss_1.08V_125C | 302.4 / 369.2 | 11.23 | 15.35 | pass |
| mcs_div45_1 (extracted layout) | 56.25 | mos_tt_1.2V_25C | 242.1 / 251.2 | 29.12 | 50.13 | pass |
| mcs_div45_1 (extracted layout) | 56.25 | mos_ss_1.08V_125C | 390.6 / 403.0 | 23.36 | 39.89 | pass |
| mcs_nc2_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 339.7 / 51.6 | 3.59 | 6.69 | pass |
| mcs_nc2_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 388.8 / 78.2 | 2.94 | 5.33 | pass |
| mcs_nc2_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 328.6 / 64.1 | 2.30 | 5.85 | pass |
| mcs_nc2_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 370.5 / 99.5 | 1.89 | 4.65 | pass |
| mcs_nc2_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 423.9 / 81.4 | 2.12 | 4.53 | pass |
| mcs_nc2_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 24.9 / 130.6 | 1.71 | 3.60 | pass |
| mcs_nc_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 87.0 / 86.0 | 5.52 | 8.32 | pass |
| mcs_nc_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 132.8 / 138.7 | 4.44 | 6.66 | pass |
| mcs_nc_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 110.5 / 76.5 | 4.61 | 8.61 | pass |
| mcs_nc_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 170.0 / 118.0 | 3.64 | 6.78 | pass |
| mcs_nc_nor2_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 96.4 / 70.0 | 7.00 | 11.48 | pass |
| mcs_nc_nor2_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 147.9 / 110.8 | 5.61 | 9.15 | pass |
| mcs_pc2_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 70.1 / 308.4 | 2.70 | 6.13 | pass |
| mcs_pc2_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 104.8 / 341.0 | 2.22 | 4.91 | pass |
| mcs_pc2_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 77.6 / 346.9 | 1.27 | 4.50 | pass |
| mcs_pc2_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 116.3 / 407.2 | 1.04 | 3.56 | pass |
| mcs_pc2_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 108.8 / 301.3 | 2.66 | 6.28 | pass |
| mcs_pc2_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 167.5 / 328.3 | 2.15 | 5.00 | pass |
| mcs_pc_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 73.0 / 63.8 | 5.42 | 9.54 | pass |
| mcs_pc_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 108.3 / 99.9 | 4.34 | 7.63 | pass |
| mcs_pc_nand2_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 59.3 / 60.6 | 9.62 | 17.44 | pass |
| mcs_pc_nand2_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 86.7 / 93.5 | 7.71 | 13.87 | pass |
| mcs_pc_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 116.5 / 67.8 | 4.98 | 9.11 | pass |
| mcs_pc_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 175.9 / 104.5 | 3.91 | 7.16 | pass |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_tt_1.2V_25C | 165.0 / 158.6 | 37.99 | 44.21 | pass |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_ss_1.08V_125C | 254.2 / 247.1 | 30.41 | 35.20 | pass |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_tt_1.2V_25C | 199.8 / 177.6 | 40.65 | 46.88 | pass |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_ss_1.08V_125C | 308.0 / 277.9 | 32.50 | 37.29 | pass |

The kit's flops are simulated from their schematic netlist, without layout parasitics, and ours
after extraction, so the comparison leans toward the kit. Energy counts the supply and the charge
each clock and data source delivers while its pull-up would be on, the Miller charge after a ramp
included (mcs/simulate.py).
