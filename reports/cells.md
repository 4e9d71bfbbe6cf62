# Cell report

Made by `python -m mcs.report` (`make report`) from each cell's `python -m mcs.verify CELL`.

- DRC: the kit's `run_drc.py --no_density` (main and maximal decks).
- Array DRC: two abutted rows, the second mirrored, the cell between taps and every fill width
  and directly beside the kit's sg13g2_inv_1 and sg13g2_dfrbpq_1 (tap and fill sit beside mcs_dfftspc_1).
- LVS: the kit's KLayout deck against the Hdl21 netlist; cells without devices by a net comparison
  (the deck extracts nothing from them).
- Post-layout: Magic-extracted netlist, 10-bit D sequence, Q compared each cycle with the cell's
  Verilog model in Icarus, at 1 GHz and 10 MHz, mos_tt 25 C and mos_ss 125 C at VDD and +-10 %.
- The same results, machine-readable: reports/cells.json. Wall times: reports/benchmarks.md.

| cell | area um2 | DRC | array DRC | LVS | post-layout runs passed |
|---|---|---|---|---|---|
| mcs_clkbuf_1 | 10.89 | 0 | 0 | match | 12/12 |
| mcs_clkbuf_2 | 14.52 | 0 | 0 | match | 12/12 |
| mcs_dfftspc_1 | 18.14 | 0 | 0 | match | 12/12 |
| mcs_dfftspc_2 | 19.96 | 0 | 0 | match | 12/12 |
| mcs_dfftspck_1 | 21.77 | 0 | 0 | match | 12/12 |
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

## Post-layout sequence per condition (50 ps clock edges, 5 fF on Q)

| cell | condition | 1 GHz | 10 MHz | CLK->Q rise / fall ps (1 GHz) | energy/cycle fJ, VDD + CLK + D (1 GHz) |
|---|---|---|---|---|---|
| mcs_clkbuf_1 | mos_tt_1.2V_25C | pass | pass | 102.5 / 127.8 | 7.93 |
| mcs_clkbuf_1 | mos_tt_1.32V_25C | pass | pass | 86.9 / 106.4 | 9.62 |
| mcs_clkbuf_1 | mos_tt_1.08V_25C | pass | pass | 126.8 / 161.0 | 6.42 |
| mcs_clkbuf_1 | mos_ss_1.08V_125C | pass | pass | 162.2 / 202.1 | 6.35 |
| mcs_clkbuf_1 | mos_ss_1.188V_125C | pass | pass | 133.8 / 163.8 | 7.69 |
| mcs_clkbuf_1 | mos_ss_0.972V_125C | pass | pass | 208.4 / 263.5 | 5.14 |
| mcs_clkbuf_2 | mos_tt_1.2V_25C | pass | pass | 99.6 / 122.6 | 15.60 |
| mcs_clkbuf_2 | mos_tt_1.32V_25C | pass | pass | 84.7 / 103.0 | 19.17 |
| mcs_clkbuf_2 | mos_tt_1.08V_25C | pass | pass | 123.2 / 152.6 | 12.53 |
| mcs_clkbuf_2 | mos_ss_1.08V_125C | pass | pass | 154.9 / 185.1 | 12.35 |
| mcs_clkbuf_2 | mos_ss_1.188V_125C | pass | pass | 128.5 / 151.9 | 15.08 |
| mcs_clkbuf_2 | mos_ss_0.972V_125C | pass | pass | 197.6 / 237.3 | 9.94 |
| mcs_dfftspc_1 | mos_tt_1.2V_25C | pass | pass | 141.0 / 183.2 | 15.46 |
| mcs_dfftspc_1 | mos_tt_1.32V_25C | pass | pass | 118.5 / 153.6 | 18.83 |
| mcs_dfftspc_1 | mos_tt_1.08V_25C | pass | pass | 176.1 / 229.2 | 12.44 |
| mcs_dfftspc_1 | mos_ss_1.08V_125C | pass | pass | 225.0 / 294.7 | 12.29 |
| mcs_dfftspc_1 | mos_ss_1.188V_125C | pass | pass | 183.7 / 241.2 | 14.96 |
| mcs_dfftspc_1 | mos_ss_0.972V_125C | pass | pass | 291.3 / 380.4 | 9.87 |
| mcs_dfftspc_2 | mos_tt_1.2V_25C | pass | pass | 135.2 / 195.5 | 16.04 |
| mcs_dfftspc_2 | mos_tt_1.32V_25C | pass | pass | 113.2 / 162.9 | 19.51 |
| mcs_dfftspc_2 | mos_tt_1.08V_25C | pass | pass | 169.6 / 246.0 | 12.92 |
| mcs_dfftspc_2 | mos_ss_1.08V_125C | pass | pass | 216.2 / 314.4 | 12.76 |
| mcs_dfftspc_2 | mos_ss_1.188V_125C | pass | pass | 175.9 / 255.7 | 15.51 |
| mcs_dfftspc_2 | mos_ss_0.972V_125C | pass | pass | 281.0 / 408.3 | 10.22 |
| mcs_dfftspck_1 | mos_tt_1.2V_25C | pass | pass | 216.4 / 287.0 | 22.75 |
| mcs_dfftspck_1 | mos_tt_1.32V_25C | pass | pass | 177.9 / 239.8 | 27.67 |
| mcs_dfftspck_1 | mos_tt_1.08V_25C | pass | pass | 280.2 / 361.3 | 18.37 |
| mcs_dfftspck_1 | mos_ss_1.08V_125C | pass | pass | 359.0 / 461.2 | 17.94 |
| mcs_dfftspck_1 | mos_ss_1.188V_125C | pass | pass | 283.9 / 376.3 | 21.96 |
| mcs_dfftspck_1 | mos_ss_0.972V_125C | pass | pass | 487.2 / 594.4 | 14.32 |
| mcs_dfrtspc_1 | mos_tt_1.2V_25C | pass | pass | 178.2 / 205.6 | 15.66 |
| mcs_dfrtspc_1 | mos_tt_1.32V_25C | pass | pass | 147.0 / 171.4 | 19.06 |
| mcs_dfrtspc_1 | mos_tt_1.08V_25C | pass | pass | 227.7 / 258.7 | 12.60 |
| mcs_dfrtspc_1 | mos_ss_1.08V_125C | pass | pass | 292.3 / 333.1 | 12.44 |
| mcs_dfrtspc_1 | mos_ss_1.188V_125C | pass | pass | 233.9 / 271.2 | 15.16 |
| mcs_dfrtspc_1 | mos_ss_0.972V_125C | pass | pass | 387.4 / 432.0 | 9.95 |
| mcs_dfrtspc_2 | mos_tt_1.2V_25C | pass | pass | 181.5 / 215.1 | 16.34 |
| mcs_dfrtspc_2 | mos_tt_1.32V_25C | pass | pass | 148.7 / 178.0 | 19.89 |
| mcs_dfrtspc_2 | mos_tt_1.08V_25C | pass | pass | 234.1 / 273.0 | 13.14 |
| mcs_dfrtspc_2 | mos_ss_1.08V_125C | pass | pass | 299.5 / 348.2 | 12.96 |
| mcs_dfrtspc_2 | mos_ss_1.188V_125C | pass | pass | 237.9 / 281.5 | 15.80 |
| mcs_dfrtspc_2 | mos_ss_0.972V_125C | pass | pass | 398.6 / 453.1 | 10.28 |
| mcs_div23_1 | mos_tt_1.2V_25C | pass | pass | 190.2 / 219.8 | 37.24 |
| mcs_div23_1 | mos_tt_1.32V_25C | pass | pass | 159.0 / 184.0 | 45.31 |
| mcs_div23_1 | mos_tt_1.08V_25C | pass | pass | 239.3 / 275.4 | 29.97 |
| mcs_div23_1 | mos_ss_1.08V_125C | pass | pass | 303.3 / 351.1 | 29.53 |
| mcs_div23_1 | mos_ss_1.188V_125C | pass | pass | 247.3 / 287.8 | 35.96 |
| mcs_div23_1 | mos_ss_0.972V_125C | pass | pass | 387.9 / 451.5 | 23.60 |
| mcs_div2tspc_1 | mos_tt_1.2V_25C | pass | pass | 186.9 / 228.4 | 18.38 |
| mcs_div2tspc_1 | mos_tt_1.32V_25C | pass | pass | 155.8 / 189.8 | 22.31 |
| mcs_div2tspc_1 | mos_tt_1.08V_25C | pass | pass | 236.2 / 288.3 | 14.84 |
| mcs_div2tspc_1 | mos_ss_1.08V_125C | pass | pass | 302.7 / 369.5 | 14.64 |
| mcs_div2tspc_1 | mos_ss_1.188V_125C | pass | pass | 245.3 / 300.3 | 17.81 |
| mcs_div2tspc_1 | mos_ss_0.972V_125C | pass | pass | 387.8 / 479.1 | 11.67 |
| mcs_div45_1 | mos_tt_1.2V_25C | pass | pass | 242.4 / 251.6 | 47.92 |
| mcs_div45_1 | mos_tt_1.32V_25C | pass | pass | 201.8 / 210.2 | 58.69 |
| mcs_div45_1 | mos_tt_1.08V_25C | pass | pass | 306.4 / 315.9 | 38.28 |
| mcs_div45_1 | mos_ss_1.08V_125C | pass | pass | 390.9 / 403.3 | 37.52 |
| mcs_div45_1 | mos_ss_1.188V_125C | pass | pass | 317.4 / 329.9 | 46.11 |
| mcs_div45_1 | mos_ss_0.972V_125C | pass | pass | 541.5 / 496.0 | 29.90 |
| mcs_nc2_inv_1 | mos_tt_1.2V_25C | pass | pass | 86.3 / 79.6 | 5.32 |
| mcs_nc2_inv_1 | mos_tt_1.32V_25C | pass | pass | 73.8 / 67.1 | 6.45 |
| mcs_nc2_inv_1 | mos_tt_1.08V_25C | pass | pass | 105.2 / 99.5 | 4.29 |
| mcs_nc2_inv_1 | mos_ss_1.08V_125C | pass | pass | 131.9 / 128.4 | 4.26 |
| mcs_nc2_inv_1 | mos_ss_1.188V_125C | pass | pass | 109.7 / 104.8 | 5.18 |
| mcs_nc2_inv_1 | mos_ss_0.972V_125C | pass | pass | 166.3 / 167.4 | 3.43 |
| mcs_nc2_nand2_1 | mos_tt_1.2V_25C | pass | pass | 74.1 / 125.0 | 4.10 |
| mcs_nc2_nand2_1 | mos_tt_1.32V_25C | pass | pass | 63.8 / 103.1 | 4.99 |
| mcs_nc2_nand2_1 | mos_tt_1.08V_25C | pass | pass | 89.5 / 160.5 | 3.30 |
| mcs_nc2_nand2_1 | mos_ss_1.08V_125C | pass | pass | 108.0 / 208.9 | 3.25 |
| mcs_nc2_nand2_1 | mos_ss_1.188V_125C | pass | pass | 92.8 / 166.7 | 3.97 |
| mcs_nc2_nand2_1 | mos_ss_0.972V_125C | pass | pass | 120.4 / 279.1 | 2.55 |
| mcs_nc2_nor2_1 | mos_tt_1.2V_25C | pass | pass | 177.4 / 77.8 | 4.42 |
| mcs_nc2_nor2_1 | mos_tt_1.32V_25C | pass | pass | 148.7 / 65.9 | 5.37 |
| mcs_nc2_nor2_1 | mos_tt_1.08V_25C | pass | pass | 221.3 / 96.7 | 3.56 |
| mcs_nc2_nor2_1 | mos_ss_1.08V_125C | pass | pass | 282.3 / 124.5 | 3.51 |
| mcs_nc2_nor2_1 | mos_ss_1.188V_125C | pass | pass | 230.6 / 102.3 | 4.28 |
| mcs_nc2_nor2_1 | mos_ss_0.972V_125C | pass | pass | 364.2 / 160.3 | 2.82 |
| mcs_nc_inv_1 | mos_tt_1.2V_25C | pass | pass | 57.3 / 56.7 | 10.35 |
| mcs_nc_inv_1 | mos_tt_1.32V_25C | pass | pass | 49.9 / 48.1 | 12.61 |
| mcs_nc_inv_1 | mos_tt_1.08V_25C | pass | pass | 68.4 / 69.9 | 8.32 |
| mcs_nc_inv_1 | mos_ss_1.08V_125C | pass | pass | 83.2 / 86.5 | 8.23 |
| mcs_nc_inv_1 | mos_ss_1.188V_125C | pass | pass | 70.6 / 71.8 | 10.04 |
| mcs_nc_inv_1 | mos_ss_0.972V_125C | pass | pass | 102.6 / 109.8 | 6.60 |
| mcs_nc_nand2_1 | mos_tt_1.2V_25C | pass | pass | 91.2 / 124.7 | 6.54 |
| mcs_nc_nand2_1 | mos_tt_1.32V_25C | pass | pass | 78.2 / 103.3 | 7.97 |
| mcs_nc_nand2_1 | mos_tt_1.08V_25C | pass | pass | 110.5 / 158.8 | 5.24 |
| mcs_nc_nand2_1 | mos_ss_1.08V_125C | pass | pass | 133.7 / 204.9 | 5.11 |
| mcs_nc_nand2_1 | mos_ss_1.188V_125C | pass | pass | 115.0 / 165.2 | 6.31 |
| mcs_nc_nand2_1 | mos_ss_0.972V_125C | pass | pass | 144.9 / 269.8 | 3.88 |
| mcs_nc_nor2_1 | mos_tt_1.2V_25C | pass | pass | 95.7 / 70.3 | 11.12 |
| mcs_nc_nor2_1 | mos_tt_1.32V_25C | pass | pass | 81.8 / 59.3 | 13.53 |
| mcs_nc_nor2_1 | mos_tt_1.08V_25C | pass | pass | 116.9 / 87.4 | 8.94 |
| mcs_nc_nor2_1 | mos_ss_1.08V_125C | pass | pass | 147.0 / 111.3 | 8.84 |
| mcs_nc_nor2_1 | mos_ss_1.188V_125C | pass | pass | 122.2 / 91.7 | 10.79 |
| mcs_nc_nor2_1 | mos_ss_0.972V_125C | pass | pass | 184.8 / 142.0 | 7.03 |
| mcs_pc2_inv_1 | mos_tt_1.2V_25C | pass | pass | 70.4 / 48.8 | 5.48 |
| mcs_pc2_inv_1 | mos_tt_1.32V_25C | pass | pass | 60.6 / 42.7 | 6.69 |
| mcs_pc2_inv_1 | mos_tt_1.08V_25C | pass | pass | 85.2 / 58.1 | 4.40 |
| mcs_pc2_inv_1 | mos_ss_1.08V_125C | pass | pass | 104.6 / 73.2 | 4.36 |
| mcs_pc2_inv_1 | mos_ss_1.188V_125C | pass | pass | 87.8 / 62.6 | 5.31 |
| mcs_pc2_inv_1 | mos_ss_0.972V_125C | pass | pass | 130.7 / 90.2 | 3.51 |
| mcs_pc2_nand2_1 | mos_tt_1.2V_25C | pass | pass | 80.8 / 61.8 | 4.50 |
| mcs_pc2_nand2_1 | mos_tt_1.32V_25C | pass | pass | 69.1 / 52.6 | 5.48 |
| mcs_pc2_nand2_1 | mos_tt_1.08V_25C | pass | pass | 98.4 / 76.0 | 3.61 |
| mcs_pc2_nand2_1 | mos_ss_1.08V_125C | pass | pass | 121.5 / 93.8 | 3.56 |
| mcs_pc2_nand2_1 | mos_ss_1.188V_125C | pass | pass | 101.4 / 78.0 | 4.34 |
| mcs_pc2_nand2_1 | mos_ss_0.972V_125C | pass | pass | 152.6 / 119.1 | 2.85 |
| mcs_pc2_nor2_1 | mos_tt_1.2V_25C | pass | pass | 117.8 / 35.5 | 6.15 |
| mcs_pc2_nor2_1 | mos_tt_1.32V_25C | pass | pass | 99.6 / 31.5 | 7.51 |
| mcs_pc2_nor2_1 | mos_tt_1.08V_25C | pass | pass | 145.4 / 41.4 | 4.93 |
| mcs_pc2_nor2_1 | mos_ss_1.08V_125C | pass | pass | 181.3 / 49.8 | 4.83 |
| mcs_pc2_nor2_1 | mos_ss_1.188V_125C | pass | pass | 149.8 / 43.4 | 5.92 |
| mcs_pc2_nor2_1 | mos_ss_0.972V_125C | pass | pass | 230.6 / 59.0 | 3.84 |
| mcs_pc_inv_1 | mos_tt_1.2V_25C | pass | pass | 79.1 / 48.9 | 9.05 |
| mcs_pc_inv_1 | mos_tt_1.32V_25C | pass | pass | 67.5 / 42.8 | 11.08 |
| mcs_pc_inv_1 | mos_tt_1.08V_25C | pass | pass | 96.1 / 58.2 | 7.23 |
| mcs_pc_inv_1 | mos_ss_1.08V_125C | pass | pass | 118.3 / 73.4 | 7.14 |
| mcs_pc_inv_1 | mos_ss_1.188V_125C | pass | pass | 99.1 / 62.8 | 8.74 |
| mcs_pc_inv_1 | mos_ss_0.972V_125C | pass | pass | 147.6 / 90.2 | 5.70 |
| mcs_pc_nand2_1 | mos_tt_1.2V_25C | pass | pass | 66.3 / 55.7 | 14.90 |
| mcs_pc_nand2_1 | mos_tt_1.32V_25C | pass | pass | 56.8 / 48.6 | 18.22 |
| mcs_pc_nand2_1 | mos_tt_1.08V_25C | pass | pass | 80.2 / 66.8 | 11.91 |
| mcs_pc_nand2_1 | mos_ss_1.08V_125C | pass | pass | 97.8 / 85.2 | 11.76 |
| mcs_pc_nand2_1 | mos_ss_1.188V_125C | pass | pass | 82.3 / 72.6 | 14.39 |
| mcs_pc_nand2_1 | mos_ss_0.972V_125C | pass | pass | 121.5 / 105.2 | 9.40 |
| mcs_pc_nor2_1 | mos_tt_1.2V_25C | pass | pass | 119.9 / 53.1 | 9.03 |
| mcs_pc_nor2_1 | mos_tt_1.32V_25C | pass | pass | 101.9 / 46.5 | 11.07 |
| mcs_pc_nor2_1 | mos_tt_1.08V_25C | pass | pass | 146.6 / 63.1 | 7.20 |
| mcs_pc_nor2_1 | mos_ss_1.08V_125C | pass | pass | 181.8 / 78.6 | 7.04 |
| mcs_pc_nor2_1 | mos_ss_1.188V_125C | pass | pass | 151.7 / 68.3 | 8.69 |
| mcs_pc_nor2_1 | mos_ss_0.972V_125C | pass | pass | 228.1 / 91.9 | 5.50 |

## Beside the kit's flops (same bench, 1 GHz; kit flops from the kit's SPICE netlist, RESET_B high)

| cell | area um2 | condition | CLK->Q rise / fall ps | E from VDD fJ | E total fJ |
|---|---|---|---|---|---|
| mcs_clkbuf_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 102.5 / 127.8 | 7.18 | 7.93 |
| mcs_clkbuf_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 162.2 / 202.1 | 5.79 | 6.35 |
| mcs_clkbuf_2 (extracted layout) | 14.52 | mos_tt_1.2V_25C | 99.6 / 122.6 | 14.43 | 15.60 |
| mcs_clkbuf_2 (extracted layout) | 14.52 | mos_ss_1.08V_125C | 154.9 / 185.1 | 11.47 | 12.35 |
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_tt_1.2V_25C | 141.0 / 183.2 | 9.57 | 15.46 |
| mcs_dfftspc_1 (extracted layout) | 18.14 | mos_ss_1.08V_125C | 225.0 / 294.7 | 7.81 | 12.29 |
| mcs_dfftspc_2 (extracted layout) | 19.96 | mos_tt_1.2V_25C | 135.2 / 195.5 | 10.60 | 16.04 |
| mcs_dfftspc_2 (extracted layout) | 19.96 | mos_ss_1.08V_125C | 216.2 / 314.4 | 8.60 | 12.76 |
| mcs_dfftspck_1 (extracted layout) | 21.77 | mos_tt_1.2V_25C | 216.4 / 287.0 | 16.70 | 22.75 |
| mcs_dfftspck_1 (extracted layout) | 21.77 | mos_ss_1.08V_125C | 359.0 / 461.2 | 13.31 | 17.94 |
| mcs_dfrtspc_1 (extracted layout) | 21.77 | mos_tt_1.2V_25C | 178.2 / 205.6 | 9.84 | 15.66 |
| mcs_dfrtspc_1 (extracted layout) | 21.77 | mos_ss_1.08V_125C | 292.3 / 333.1 | 7.95 | 12.44 |
| mcs_dfrtspc_2 (extracted layout) | 23.59 | mos_tt_1.2V_25C | 181.5 / 215.1 | 10.87 | 16.34 |
| mcs_dfrtspc_2 (extracted layout) | 23.59 | mos_ss_1.08V_125C | 299.5 / 348.2 | 8.72 | 12.96 |
| mcs_div23_1 (extracted layout) | 43.55 | mos_tt_1.2V_25C | 190.2 / 219.8 | 23.12 | 37.24 |
| mcs_div23_1 (extracted layout) | 43.55 | mos_ss_1.08V_125C | 303.3 / 351.1 | 18.63 | 29.53 |
| mcs_div2tspc_1 (extracted layout) | 18.14 | mos_tt_1.2V_25C | 186.9 / 228.4 | 13.89 | 18.38 |
| mcs_div2tspc_1 (extracted layout) | 18.14 | mos_ss_1.08V_125C | 302.7 / 369.5 | 11.23 | 14.64 |
| mcs_div45_1 (extracted layout) | 56.25 | mos_tt_1.2V_25C | 242.4 / 251.6 | 28.85 | 47.92 |
| mcs_div45_1 (extracted layout) | 56.25 | mos_ss_1.08V_125C | 390.9 / 403.3 | 23.03 | 37.52 |
| mcs_nc2_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 86.3 / 79.6 | 3.21 | 5.32 |
| mcs_nc2_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 131.9 / 128.4 | 2.61 | 4.26 |
| mcs_nc2_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 74.1 / 125.0 | 2.00 | 4.10 |
| mcs_nc2_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 108.0 / 208.9 | 1.60 | 3.25 |
| mcs_nc2_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 177.4 / 77.8 | 2.11 | 4.42 |
| mcs_nc2_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 282.3 / 124.5 | 1.70 | 3.51 |
| mcs_nc_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 57.3 / 56.7 | 6.34 | 10.35 |
| mcs_nc_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 83.2 / 86.5 | 5.15 | 8.23 |
| mcs_nc_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 91.2 / 124.7 | 3.78 | 6.54 |
| mcs_nc_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 133.7 / 204.9 | 2.96 | 5.11 |
| mcs_nc_nor2_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 95.7 / 70.3 | 6.86 | 11.12 |
| mcs_nc_nor2_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 147.0 / 111.3 | 5.54 | 8.84 |
| mcs_pc2_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 70.4 / 48.8 | 2.72 | 5.48 |
| mcs_pc2_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 104.6 / 73.2 | 2.22 | 4.36 |
| mcs_pc2_nand2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 80.8 / 61.8 | 1.42 | 4.50 |
| mcs_pc2_nand2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 121.5 / 93.8 | 1.16 | 3.56 |
| mcs_pc2_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 117.8 / 35.5 | 2.81 | 6.15 |
| mcs_pc2_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 181.3 / 49.8 | 2.25 | 4.83 |
| mcs_pc_inv_1 (extracted layout) | 7.26 | mos_tt_1.2V_25C | 79.1 / 48.9 | 5.15 | 9.05 |
| mcs_pc_inv_1 (extracted layout) | 7.26 | mos_ss_1.08V_125C | 118.3 / 73.4 | 4.19 | 7.14 |
| mcs_pc_nand2_1 (extracted layout) | 10.89 | mos_tt_1.2V_25C | 66.3 / 55.7 | 8.59 | 14.90 |
| mcs_pc_nand2_1 (extracted layout) | 10.89 | mos_ss_1.08V_125C | 97.8 / 85.2 | 6.96 | 11.76 |
| mcs_pc_nor2_1 (extracted layout) | 9.07 | mos_tt_1.2V_25C | 119.9 / 53.1 | 4.91 | 9.03 |
| mcs_pc_nor2_1 (extracted layout) | 9.07 | mos_ss_1.08V_125C | 181.8 / 78.6 | 3.89 | 7.04 |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_tt_1.2V_25C | 164.7 / 158.3 | 37.99 | 42.85 |
| sg13g2_dfrbpq_1 (kit schematic) | 48.99 | mos_ss_1.08V_125C | 254.3 / 247.1 | 30.37 | 33.88 |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_tt_1.2V_25C | 199.7 / 177.4 | 40.69 | 45.55 |
| sg13g2_dfrbp_1 (kit schematic) | 52.62 | mos_ss_1.08V_125C | 308.2 / 277.9 | 32.46 | 35.97 |

The kit's flops are simulated from their schematic netlist, without layout parasitics, and ours
after extraction, so the comparison leans toward the kit. Energy counts the supply and the charge
the clock and data sources deliver on their rising edges (mcs/simulate.py).
