# Lowest working clock at 125 C

Made by `python -m mcs.holdtime` (`make low-clock`), kept in lib/char/<cell>_fmin.json, which the
Liberty files and datasheets read. Every dynamic cell's extracted netlist (Magic, with coupling
capacitance) on the sign-off bench (docs/bench.md): the 10-bit sequence with the data edges at
every phase of the clock (a flop also as a divide-by-2 through the kit's sg13g2_inv_1), each
placement its own instance and the worst deciding; 5 fF on each output; clock and data edges
30 ps 20-80 % at every period (see mcs/holdtime.py). The period is bisected on a grid of 20 points a decade from 1e-08 s to
0.01 s (12 % steps); the lowest clock is 1 / the longest period that passed, and the
variants failing at the next grid point are named.

| cell | condition | lowest clock | passes at | fails at | failing there |
|---|---|---|---|---|---|
| mcs_dfftspc_1 | mos_ss_1.08V_125C | 79.4 kHz | 1.26e-05 s | 1.41e-05 s | after_rise, divide_by_2 |
| mcs_dfftspc_1 | mos_ff_1.32V_125C | 3.98 MHz | 2.51e-07 s | 2.82e-07 s | after_rise, divide_by_2 |
| mcs_dfrtspc_1 | mos_ss_1.08V_125C | 178 kHz | 5.62e-06 s | 6.31e-06 s | simulation failed: bench.cir: ngspice rc=1: doAnalyses: TRAN:  Timestep too small; time = 6.22903e-06, timestep = 7.8875e-20: trouble with node "out5_q"; Error: incomplete or empty netlist |
| mcs_dfrtspc_1 | mos_ff_1.32V_125C | 7.94 MHz | 1.26e-07 s | 1.41e-07 s | after_rise, divide_by_2 |
| mcs_dfftspc_2 | mos_ss_1.08V_125C | 79.4 kHz | 1.26e-05 s | 1.41e-05 s | after_rise, divide_by_2 |
| mcs_dfftspc_2 | mos_ff_1.32V_125C | 3.98 MHz | 2.51e-07 s | 2.82e-07 s | after_rise, divide_by_2 |
| mcs_dfrtspc_2 | mos_ss_1.08V_125C | 178 kHz | 5.62e-06 s | 6.31e-06 s | divide_by_2 |
| mcs_dfrtspc_2 | mos_ff_1.32V_125C | 7.94 MHz | 1.26e-07 s | 1.41e-07 s | divide_by_2 |
| mcs_div2tspc_1 | mos_ss_1.08V_125C | 15.8 kHz | 6.31e-05 s | 7.08e-05 s | sequence |
| mcs_div2tspc_1 | mos_ff_1.32V_125C | 794 kHz | 1.26e-06 s | 1.41e-06 s | sequence |
| mcs_div23_1 | mos_ss_1.08V_125C | 126 kHz | 7.94e-06 s | 8.91e-06 s | at_fall, before_rise, mid_low |
| mcs_div23_1 | mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, at_fall, before_rise, mid_high, mid_low |
| mcs_div45_1 | mos_ss_1.08V_125C | 126 kHz | 7.94e-06 s | 8.91e-06 s | after_rise, at_fall, before_rise, mid_high, mid_low |
| mcs_div45_1 | mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, at_fall, before_rise, mid_high, mid_low |
| mcs_nc_inv_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc_inv_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc_nand2_1 | mos_ss_1.08V_125C | 12.6 kHz | 7.94e-05 s | 8.91e-05 s | after_fall, before_rise, mid_low |
| mcs_nc_nand2_1 | mos_ff_1.32V_125C | 251 kHz | 3.98e-06 s | 4.47e-06 s | after_fall, before_rise, mid_low |
| mcs_nc_nor2_1 | mos_ss_1.08V_125C | 7.09 kHz | 0.000141 s | 0.000158 s | after_fall, before_rise, mid_low |
| mcs_nc_nor2_1 | mos_ff_1.32V_125C | 316 kHz | 3.16e-06 s | 3.55e-06 s | after_fall, before_rise, mid_low |
| mcs_nc2_inv_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc2_inv_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc2_nand2_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc2_nand2_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc2_nor2_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_nc2_nor2_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc_inv_1 | mos_ss_1.08V_125C | 79.4 kHz | 1.26e-05 s | 1.41e-05 s | after_rise, before_fall, mid_high |
| mcs_pc_inv_1 | mos_ff_1.32V_125C | 2.51 MHz | 3.98e-07 s | 4.47e-07 s | after_rise, before_fall, mid_high |
| mcs_pc_nand2_1 | mos_ss_1.08V_125C | 158 kHz | 6.31e-06 s | 7.08e-06 s | after_rise, before_fall, mid_high |
| mcs_pc_nand2_1 | mos_ff_1.32V_125C | 5 MHz | 2e-07 s | 2.24e-07 s | after_rise, before_fall, mid_high |
| mcs_pc_nor2_1 | mos_ss_1.08V_125C | 112 kHz | 8.91e-06 s | 1e-05 s | before_fall |
| mcs_pc_nor2_1 | mos_ff_1.32V_125C | 2.24 MHz | 4.47e-07 s | 5.01e-07 s | after_rise, before_fall, mid_high |
| mcs_pc2_inv_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc2_inv_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc2_nand2_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc2_nand2_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc2_nor2_1 | mos_ss_1.08V_125C | 100 Hz or lower | 0.01 s | - | - |
| mcs_pc2_nor2_1 | mos_ff_1.32V_125C | 100 Hz or lower | 0.01 s | - | - |

## mcs_dfftspc_1 with longer p gates (not the record)

The cell redrawn with every gate length its netlist names at the sizing loop's longest,
0.26 um (the other sizes as recorded), extracted, on the same bench: what a length buys
a dynamic node; the loop keeps a length only where it lowers the worst-case energy
(reports/sizing_mcs_dfftspc_1.md).

| condition | lowest clock | passes at | fails at | failing there |
|---|---|---|---|---|
| mos_ss_1.08V_125C | 70.9 kHz | 1.41e-05 s | 1.58e-05 s | simulation failed: bench.cir: ngspice rc=1: doAnalyses: TRAN:  Timestep too small; time = 1.56296e-05, timestep = 1.975e-19: trouble with node "out5_q"; Error: incomplete or empty netlist |
| mos_ff_1.32V_125C | 794 kHz | 1.26e-06 s | 1.41e-06 s | after_rise, divide_by_2 |

## Off current against gate length, mos_ff_1.32V_125C

One device 0.3 um wide, gate and source at its off rail, drain at the other (same
command). The pmos leaks less with a longer gate; the nmos leaks more (a reverse
short-channel effect in the kit's model), so gate lengths are sizing variables
only on p devices whose off current discharges a dynamic node (mcs.sweep, L_MAX).

| L (um) | 0.13 | 0.16 | 0.2 | 0.26 | 0.4 |
|---|---|---|---|---|---|
| sg13_lv_nmos off current (nA) | 2.06 | 3.83 | 6.97 | 11.5 | 17.8 |
| sg13_lv_pmos off current (nA) | 5.39 | 2.85 | 1.83 | 1.26 | 0.806 |
