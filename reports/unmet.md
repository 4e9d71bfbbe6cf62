# What is not yet met

Written by `python -m mcs.unmet --write` from spec.toml and the committed results; `.ci/run` prints it at the end of every run. No release is tagged while it holds a row.

177 of 601 rows not yet met.

| row | what | now | command |
|---|---|---|---|
| sizing:mcs_dfftspc_1 | mcs_dfftspc_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_dfftspc_1.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_dfftspc_1 --refine target --report` |
| sizing:mcs_dfrtspc_1 | mcs_dfrtspc_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_dfrtspc_1.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_dfrtspc_1 --refine target --report` |
| sizing:mcs_dfftspc_2 | mcs_dfftspc_2 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_dfftspc_2.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_dfftspc_2 --refine target --report` |
| sizing:mcs_dfrtspc_2 | mcs_dfrtspc_2 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_dfrtspc_2.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_dfrtspc_2 --refine target --report` |
| sizing:mcs_div2tspc_1 | mcs_div2tspc_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_div2tspc_1.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_div2tspc_1 --refine target --report` |
| sizing:mcs_div23_1 | mcs_div23_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_div23_1.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_div23_1 --refine target --report` |
| sizing:mcs_div45_1 | mcs_div45_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_div45_1.md: swept at 1000 MHz, refine none; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_div45_1 --refine target --report` |
| sizing:mcs_clkbuf_1 | mcs_clkbuf_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_clkbuf_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz | `python -m mcs.sweep mcs_clkbuf_1 --refine target --report` |
| sizing:mcs_clkbuf_2 | mcs_clkbuf_2 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_clkbuf_2.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz | `python -m mcs.sweep mcs_clkbuf_2 --refine target --report` |
| sizing:mcs_nc_inv_1 | mcs_nc_inv_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc_inv_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz; not on `bench seq10-phases load=5fF slew2080=30ps` | `python -m mcs.sweep mcs_nc_inv_1 --refine target --report` |
| sizing:mcs_nc_nand2_1 | mcs_nc_nand2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc_nand2_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz | `python -m mcs.sweep mcs_nc_nand2_1 --refine target --report` |
| sizing:mcs_nc_nor2_1 | mcs_nc_nor2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc_nor2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_nc_nor2_1 --refine target --report` |
| sizing:mcs_nc2_inv_1 | mcs_nc2_inv_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc2_inv_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz; not on `bench seq10-phases load=5fF slew2080=30ps` | `python -m mcs.sweep mcs_nc2_inv_1 --refine target --report` |
| sizing:mcs_nc2_nand2_1 | mcs_nc2_nand2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc2_nand2_1.md: swept at 10 100 1000 MHz, refine both; not at 31.6 316 2000 MHz; not on `bench seq10-phases load=5fF slew2080=30ps` | `python -m mcs.sweep mcs_nc2_nand2_1 --refine target --report` |
| sizing:mcs_nc2_nor2_1 | mcs_nc2_nor2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_nc2_nor2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_nc2_nor2_1 --refine target --report` |
| sizing:mcs_pc_inv_1 | mcs_pc_inv_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc_inv_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz; not on `bench seq10-phases load=5fF slew2080=30ps` | `python -m mcs.sweep mcs_pc_inv_1 --refine target --report` |
| sizing:mcs_pc_nand2_1 | mcs_pc_nand2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc_nand2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_pc_nand2_1 --refine target --report` |
| sizing:mcs_pc_nor2_1 | mcs_pc_nor2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc_nor2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_pc_nor2_1 --refine target --report` |
| sizing:mcs_pc2_inv_1 | mcs_pc2_inv_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc2_inv_1.md: swept at 10 100 1000 MHz, refine target; not at 31.6 316 2000 MHz; not on `bench seq10-phases load=5fF slew2080=30ps` | `python -m mcs.sweep mcs_pc2_inv_1 --refine target --report` |
| sizing:mcs_pc2_nand2_1 | mcs_pc2_nand2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc2_nand2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_pc2_nand2_1 --refine target --report` |
| sizing:mcs_pc2_nor2_1 | mcs_pc2_nor2_1 swept on the sign-off bench at every clock of spec.toml sizing.freqs_hz, sizes refined at the target | reports/sizing_mcs_pc2_nor2_1.md: swept at 1000 MHz, refine target; not at 10 31.6 100 316 2000 MHz | `python -m mcs.sweep mcs_pc2_nor2_1 --refine target --report` |
| datasheet:mcs_div2tspc_1:comparison | mcs_div2tspc_1's datasheet compares it with the nearest shipped cell (area, CLK->Q, setup/hold, energy per cycle; a divider's toggle limit) | no comparison section | `python -m mcs.views --kit-report; python -m mcs.views` |
| datasheet:mcs_div23_1:comparison | mcs_div23_1's datasheet compares it with the nearest shipped cell (area, CLK->Q, setup/hold, energy per cycle; a divider's toggle limit) | no comparison section | `python -m mcs.views --kit-report; python -m mcs.views` |
| datasheet:mcs_div45_1:comparison | mcs_div45_1's datasheet compares it with the nearest shipped cell (area, CLK->Q, setup/hold, energy per cycle; a divider's toggle limit) | no comparison section | `python -m mcs.views --kit-report; python -m mcs.views` |
| damage:spacing_cut:mcs_dfftspc_1 | a spacing cut below the rule (kit DRC) on mcs_dfftspc_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_dfftspc_1` |
| damage:spacing_cut:mcs_dfrtspc_1 | a spacing cut below the rule (kit DRC) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_dfrtspc_1` |
| damage:spacing_cut:mcs_dfftspc_2 | a spacing cut below the rule (kit DRC) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_dfftspc_2` |
| damage:spacing_cut:mcs_dfrtspc_2 | a spacing cut below the rule (kit DRC) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_dfrtspc_2` |
| damage:spacing_cut:mcs_tap | a spacing cut below the rule (kit DRC) on mcs_tap | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_tap` |
| damage:spacing_cut:mcs_fill_1 | a spacing cut below the rule (kit DRC) on mcs_fill_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_fill_1` |
| damage:spacing_cut:mcs_fill_2 | a spacing cut below the rule (kit DRC) on mcs_fill_2 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_fill_2` |
| damage:spacing_cut:mcs_fill_4 | a spacing cut below the rule (kit DRC) on mcs_fill_4 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_fill_4` |
| damage:spacing_cut:mcs_div2tspc_1 | a spacing cut below the rule (kit DRC) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_div2tspc_1` |
| damage:spacing_cut:mcs_div23_1 | a spacing cut below the rule (kit DRC) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_div23_1` |
| damage:spacing_cut:mcs_div45_1 | a spacing cut below the rule (kit DRC) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_div45_1` |
| damage:spacing_cut:mcs_clkbuf_1 | a spacing cut below the rule (kit DRC) on mcs_clkbuf_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_clkbuf_1` |
| damage:spacing_cut:mcs_clkbuf_2 | a spacing cut below the rule (kit DRC) on mcs_clkbuf_2 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_clkbuf_2` |
| damage:spacing_cut:mcs_nc_inv_1 | a spacing cut below the rule (kit DRC) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc_inv_1` |
| damage:spacing_cut:mcs_nc_nand2_1 | a spacing cut below the rule (kit DRC) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc_nand2_1` |
| damage:spacing_cut:mcs_nc_nor2_1 | a spacing cut below the rule (kit DRC) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc_nor2_1` |
| damage:spacing_cut:mcs_nc2_inv_1 | a spacing cut below the rule (kit DRC) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc2_inv_1` |
| damage:spacing_cut:mcs_nc2_nand2_1 | a spacing cut below the rule (kit DRC) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc2_nand2_1` |
| damage:spacing_cut:mcs_nc2_nor2_1 | a spacing cut below the rule (kit DRC) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_nc2_nor2_1` |
| damage:spacing_cut:mcs_pc_inv_1 | a spacing cut below the rule (kit DRC) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc_inv_1` |
| damage:spacing_cut:mcs_pc_nand2_1 | a spacing cut below the rule (kit DRC) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc_nand2_1` |
| damage:spacing_cut:mcs_pc_nor2_1 | a spacing cut below the rule (kit DRC) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc_nor2_1` |
| damage:spacing_cut:mcs_pc2_inv_1 | a spacing cut below the rule (kit DRC) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc2_inv_1` |
| damage:spacing_cut:mcs_pc2_nand2_1 | a spacing cut below the rule (kit DRC) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc2_nand2_1` |
| damage:spacing_cut:mcs_pc2_nor2_1 | a spacing cut below the rule (kit DRC) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:spacing_cut:mcs_pc2_nor2_1` |
| damage:contact_removed:mcs_dfrtspc_1 | the only contact of a node removed (LVS) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_dfrtspc_1` |
| damage:contact_removed:mcs_dfftspc_2 | the only contact of a node removed (LVS) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_dfftspc_2` |
| damage:contact_removed:mcs_dfrtspc_2 | the only contact of a node removed (LVS) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_dfrtspc_2` |
| damage:contact_removed:mcs_div2tspc_1 | the only contact of a node removed (LVS) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_div2tspc_1` |
| damage:contact_removed:mcs_div23_1 | the only contact of a node removed (LVS) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_div23_1` |
| damage:contact_removed:mcs_div45_1 | the only contact of a node removed (LVS) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_div45_1` |
| damage:contact_removed:mcs_clkbuf_1 | the only contact of a node removed (LVS) on mcs_clkbuf_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_clkbuf_1` |
| damage:contact_removed:mcs_clkbuf_2 | the only contact of a node removed (LVS) on mcs_clkbuf_2 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_clkbuf_2` |
| damage:contact_removed:mcs_nc_inv_1 | the only contact of a node removed (LVS) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc_inv_1` |
| damage:contact_removed:mcs_nc_nand2_1 | the only contact of a node removed (LVS) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc_nand2_1` |
| damage:contact_removed:mcs_nc_nor2_1 | the only contact of a node removed (LVS) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc_nor2_1` |
| damage:contact_removed:mcs_nc2_inv_1 | the only contact of a node removed (LVS) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc2_inv_1` |
| damage:contact_removed:mcs_nc2_nand2_1 | the only contact of a node removed (LVS) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc2_nand2_1` |
| damage:contact_removed:mcs_nc2_nor2_1 | the only contact of a node removed (LVS) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_nc2_nor2_1` |
| damage:contact_removed:mcs_pc_inv_1 | the only contact of a node removed (LVS) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc_inv_1` |
| damage:contact_removed:mcs_pc_nand2_1 | the only contact of a node removed (LVS) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc_nand2_1` |
| damage:contact_removed:mcs_pc_nor2_1 | the only contact of a node removed (LVS) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc_nor2_1` |
| damage:contact_removed:mcs_pc2_inv_1 | the only contact of a node removed (LVS) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc2_inv_1` |
| damage:contact_removed:mcs_pc2_nand2_1 | the only contact of a node removed (LVS) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc2_nand2_1` |
| damage:contact_removed:mcs_pc2_nor2_1 | the only contact of a node removed (LVS) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:contact_removed:mcs_pc2_nor2_1` |
| damage:inputs_swapped:mcs_nc_inv_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc_inv_1` |
| damage:inputs_swapped:mcs_nc_nand2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc_nand2_1` |
| damage:inputs_swapped:mcs_nc_nor2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc_nor2_1` |
| damage:inputs_swapped:mcs_nc2_inv_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc2_inv_1` |
| damage:inputs_swapped:mcs_nc2_nand2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc2_nand2_1` |
| damage:inputs_swapped:mcs_nc2_nor2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_nc2_nor2_1` |
| damage:inputs_swapped:mcs_pc_inv_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc_inv_1` |
| damage:inputs_swapped:mcs_pc_nand2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc_nand2_1` |
| damage:inputs_swapped:mcs_pc_nor2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc_nor2_1` |
| damage:inputs_swapped:mcs_pc2_inv_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc2_inv_1` |
| damage:inputs_swapped:mcs_pc2_nand2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc2_nand2_1` |
| damage:inputs_swapped:mcs_pc2_nor2_1 | two inputs of an asymmetric cell swapped (sequence against the model) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inputs_swapped:mcs_pc2_nor2_1` |
| damage:inner_node_cut:mcs_dfftspc_1 | an inner node cut (LVS and sequence) on mcs_dfftspc_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_dfftspc_1` |
| damage:inner_node_cut:mcs_dfrtspc_1 | an inner node cut (LVS and sequence) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_dfrtspc_1` |
| damage:inner_node_cut:mcs_dfftspc_2 | an inner node cut (LVS and sequence) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_dfftspc_2` |
| damage:inner_node_cut:mcs_dfrtspc_2 | an inner node cut (LVS and sequence) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_dfrtspc_2` |
| damage:inner_node_cut:mcs_div2tspc_1 | an inner node cut (LVS and sequence) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_div2tspc_1` |
| damage:inner_node_cut:mcs_div23_1 | an inner node cut (LVS and sequence) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_div23_1` |
| damage:inner_node_cut:mcs_div45_1 | an inner node cut (LVS and sequence) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_div45_1` |
| damage:inner_node_cut:mcs_clkbuf_1 | an inner node cut (LVS and sequence) on mcs_clkbuf_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_clkbuf_1` |
| damage:inner_node_cut:mcs_clkbuf_2 | an inner node cut (LVS and sequence) on mcs_clkbuf_2 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_clkbuf_2` |
| damage:inner_node_cut:mcs_nc_inv_1 | an inner node cut (LVS and sequence) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc_inv_1` |
| damage:inner_node_cut:mcs_nc_nand2_1 | an inner node cut (LVS and sequence) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc_nand2_1` |
| damage:inner_node_cut:mcs_nc_nor2_1 | an inner node cut (LVS and sequence) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc_nor2_1` |
| damage:inner_node_cut:mcs_nc2_inv_1 | an inner node cut (LVS and sequence) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc2_inv_1` |
| damage:inner_node_cut:mcs_nc2_nand2_1 | an inner node cut (LVS and sequence) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc2_nand2_1` |
| damage:inner_node_cut:mcs_nc2_nor2_1 | an inner node cut (LVS and sequence) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_nc2_nor2_1` |
| damage:inner_node_cut:mcs_pc_inv_1 | an inner node cut (LVS and sequence) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc_inv_1` |
| damage:inner_node_cut:mcs_pc_nand2_1 | an inner node cut (LVS and sequence) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc_nand2_1` |
| damage:inner_node_cut:mcs_pc_nor2_1 | an inner node cut (LVS and sequence) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc_nor2_1` |
| damage:inner_node_cut:mcs_pc2_inv_1 | an inner node cut (LVS and sequence) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc2_inv_1` |
| damage:inner_node_cut:mcs_pc2_nand2_1 | an inner node cut (LVS and sequence) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc2_nand2_1` |
| damage:inner_node_cut:mcs_pc2_nor2_1 | an inner node cut (LVS and sequence) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:inner_node_cut:mcs_pc2_nor2_1` |
| damage:liberty_constraint_halved:mcs_div23_1 | a setup or hold table halved (independent re-measurement) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_constraint_halved:mcs_div23_1` |
| damage:liberty_constraint_halved:mcs_div45_1 | a setup or hold table halved (independent re-measurement) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_constraint_halved:mcs_div45_1` |
| damage:liberty_sense_swapped:mcs_div23_1 | setup and hold tables exchanged (independent re-measurement) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_sense_swapped:mcs_div23_1` |
| damage:liberty_sense_swapped:mcs_div45_1 | setup and hold tables exchanged (independent re-measurement) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_sense_swapped:mcs_div45_1` |
| damage:liberty_pulse_width_halved:mcs_dfftspc_1 | a minimum pulse width halved (independent re-measurement) on mcs_dfftspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_dfftspc_1` |
| damage:liberty_pulse_width_halved:mcs_dfrtspc_1 | a minimum pulse width halved (independent re-measurement) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_dfrtspc_1` |
| damage:liberty_pulse_width_halved:mcs_dfftspc_2 | a minimum pulse width halved (independent re-measurement) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_dfftspc_2` |
| damage:liberty_pulse_width_halved:mcs_dfrtspc_2 | a minimum pulse width halved (independent re-measurement) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_dfrtspc_2` |
| damage:liberty_pulse_width_halved:mcs_div2tspc_1 | a minimum pulse width halved (independent re-measurement) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_div2tspc_1` |
| damage:liberty_pulse_width_halved:mcs_div23_1 | a minimum pulse width halved (independent re-measurement) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_div23_1` |
| damage:liberty_pulse_width_halved:mcs_div45_1 | a minimum pulse width halved (independent re-measurement) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_pulse_width_halved:mcs_div45_1` |
| damage:liberty_reset_halved:mcs_dfrtspc_1 | a recovery, removal or clear table halved (independent re-measurement) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_reset_halved:mcs_dfrtspc_1` |
| damage:liberty_reset_halved:mcs_dfrtspc_2 | a recovery, removal or clear table halved (independent re-measurement) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_reset_halved:mcs_dfrtspc_2` |
| damage:liberty_power_halved:mcs_dfftspc_1 | an internal power table halved (independent re-measurement) on mcs_dfftspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_dfftspc_1` |
| damage:liberty_power_halved:mcs_dfrtspc_1 | an internal power table halved (independent re-measurement) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_dfrtspc_1` |
| damage:liberty_power_halved:mcs_dfftspc_2 | an internal power table halved (independent re-measurement) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_dfftspc_2` |
| damage:liberty_power_halved:mcs_dfrtspc_2 | an internal power table halved (independent re-measurement) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_dfrtspc_2` |
| damage:liberty_power_halved:mcs_div2tspc_1 | an internal power table halved (independent re-measurement) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_div2tspc_1` |
| damage:liberty_power_halved:mcs_div23_1 | an internal power table halved (independent re-measurement) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_div23_1` |
| damage:liberty_power_halved:mcs_div45_1 | an internal power table halved (independent re-measurement) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_div45_1` |
| damage:liberty_power_halved:mcs_clkbuf_1 | an internal power table halved (independent re-measurement) on mcs_clkbuf_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_clkbuf_1` |
| damage:liberty_power_halved:mcs_clkbuf_2 | an internal power table halved (independent re-measurement) on mcs_clkbuf_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_clkbuf_2` |
| damage:liberty_power_halved:mcs_nc_inv_1 | an internal power table halved (independent re-measurement) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc_inv_1` |
| damage:liberty_power_halved:mcs_nc_nand2_1 | an internal power table halved (independent re-measurement) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc_nand2_1` |
| damage:liberty_power_halved:mcs_nc_nor2_1 | an internal power table halved (independent re-measurement) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc_nor2_1` |
| damage:liberty_power_halved:mcs_nc2_inv_1 | an internal power table halved (independent re-measurement) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc2_inv_1` |
| damage:liberty_power_halved:mcs_nc2_nand2_1 | an internal power table halved (independent re-measurement) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc2_nand2_1` |
| damage:liberty_power_halved:mcs_nc2_nor2_1 | an internal power table halved (independent re-measurement) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_nc2_nor2_1` |
| damage:liberty_power_halved:mcs_pc_inv_1 | an internal power table halved (independent re-measurement) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc_inv_1` |
| damage:liberty_power_halved:mcs_pc_nand2_1 | an internal power table halved (independent re-measurement) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc_nand2_1` |
| damage:liberty_power_halved:mcs_pc_nor2_1 | an internal power table halved (independent re-measurement) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc_nor2_1` |
| damage:liberty_power_halved:mcs_pc2_inv_1 | an internal power table halved (independent re-measurement) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc2_inv_1` |
| damage:liberty_power_halved:mcs_pc2_nand2_1 | an internal power table halved (independent re-measurement) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc2_nand2_1` |
| damage:liberty_power_halved:mcs_pc2_nor2_1 | an internal power table halved (independent re-measurement) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_power_halved:mcs_pc2_nor2_1` |
| damage:liberty_cap_halved:mcs_dfftspc_1 | a pin capacitance halved (independent re-measurement) on mcs_dfftspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_dfftspc_1` |
| damage:liberty_cap_halved:mcs_dfrtspc_1 | a pin capacitance halved (independent re-measurement) on mcs_dfrtspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_dfrtspc_1` |
| damage:liberty_cap_halved:mcs_dfftspc_2 | a pin capacitance halved (independent re-measurement) on mcs_dfftspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_dfftspc_2` |
| damage:liberty_cap_halved:mcs_dfrtspc_2 | a pin capacitance halved (independent re-measurement) on mcs_dfrtspc_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_dfrtspc_2` |
| damage:liberty_cap_halved:mcs_div2tspc_1 | a pin capacitance halved (independent re-measurement) on mcs_div2tspc_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_div2tspc_1` |
| damage:liberty_cap_halved:mcs_div23_1 | a pin capacitance halved (independent re-measurement) on mcs_div23_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_div23_1` |
| damage:liberty_cap_halved:mcs_div45_1 | a pin capacitance halved (independent re-measurement) on mcs_div45_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_div45_1` |
| damage:liberty_cap_halved:mcs_clkbuf_1 | a pin capacitance halved (independent re-measurement) on mcs_clkbuf_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_clkbuf_1` |
| damage:liberty_cap_halved:mcs_clkbuf_2 | a pin capacitance halved (independent re-measurement) on mcs_clkbuf_2 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_clkbuf_2` |
| damage:liberty_cap_halved:mcs_nc_inv_1 | a pin capacitance halved (independent re-measurement) on mcs_nc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc_inv_1` |
| damage:liberty_cap_halved:mcs_nc_nand2_1 | a pin capacitance halved (independent re-measurement) on mcs_nc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc_nand2_1` |
| damage:liberty_cap_halved:mcs_nc_nor2_1 | a pin capacitance halved (independent re-measurement) on mcs_nc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc_nor2_1` |
| damage:liberty_cap_halved:mcs_nc2_inv_1 | a pin capacitance halved (independent re-measurement) on mcs_nc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc2_inv_1` |
| damage:liberty_cap_halved:mcs_nc2_nand2_1 | a pin capacitance halved (independent re-measurement) on mcs_nc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc2_nand2_1` |
| damage:liberty_cap_halved:mcs_nc2_nor2_1 | a pin capacitance halved (independent re-measurement) on mcs_nc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_nc2_nor2_1` |
| damage:liberty_cap_halved:mcs_pc_inv_1 | a pin capacitance halved (independent re-measurement) on mcs_pc_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc_inv_1` |
| damage:liberty_cap_halved:mcs_pc_nand2_1 | a pin capacitance halved (independent re-measurement) on mcs_pc_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc_nand2_1` |
| damage:liberty_cap_halved:mcs_pc_nor2_1 | a pin capacitance halved (independent re-measurement) on mcs_pc_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc_nor2_1` |
| damage:liberty_cap_halved:mcs_pc2_inv_1 | a pin capacitance halved (independent re-measurement) on mcs_pc2_inv_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc2_inv_1` |
| damage:liberty_cap_halved:mcs_pc2_nand2_1 | a pin capacitance halved (independent re-measurement) on mcs_pc2_nand2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc2_nand2_1` |
| damage:liberty_cap_halved:mcs_pc2_nor2_1 | a pin capacitance halved (independent re-measurement) on mcs_pc2_nor2_1 | no test tries it | `python -m mcs.unmet --show damage:liberty_cap_halved:mcs_pc2_nor2_1` |
| brief:cla_stage_cells | the carry-lookahead bit slice's own stage cells (the gates of the reference's Fig. 4 in PC2, PC, NC2 and NC form) | not built | `python -m mcs.unmet --show brief:cla_stage_cells` |
| brief:cla_slice | the reference's carry-lookahead bit slice in a PC2-PC-NC2-NC pipeline, built and signed off post-layout | not built | `python -m mcs.unmet --show brief:cla_slice` |
| brief:cla_sweep | the bit slice swept as the cells are (smallest worst-case energy per clock, 45 conditions) | not built | `python -m mcs.unmet --show brief:cla_sweep` |
| brief:cla_table1 | the bit slice compared with the reference's Table 1 (TSPC: VDD, power, area at 500 MHz) | not built | `python -m mcs.unmet --show brief:cla_table1` |
| brief:adiabatic_gates | the 2N-2N2P release: its gates, built and signed off | not built | `python -m mcs.unmet --show brief:adiabatic_gates` |
| brief:adiabatic_clocks | the four sine power clocks of 2N-2N2P | not built | `python -m mcs.unmet --show brief:adiabatic_clocks` |
| brief:adiabatic_vs_tspc | 2N-2N2P compared with TSPC at matched frequency | not built | `python -m mcs.unmet --show brief:adiabatic_vs_tspc` |
| brief:record_neighbours | mcs.record check shows each record's sizes beat every single move the loop makes from them (a size moved to another of the loop's own values is caught today only through the energy, delay, area or lowest supply it changes) | not built | `python -m mcs.unmet --show brief:record_neighbours` |
| brief:holding_dff | a holding D flop without reset (keepers on every dynamic node, docs/holding_cells.md) in the library with every view, routed in a block: drawn, signed off and sized in docs/pending/mcs_dfftspck_1, not yet characterised; the previous keeper flop did not hold with D at every phase and failed the phase-covering sign-off at mos_ss 0.972 V 125 C, and left the library | not built | `python -m mcs.unmet --show brief:holding_dff` |
| brief:holding_reset_dff | a holding reset flop in the library, routed in a block (ripple8's slow stages): mcs_dfrtspck_1 is drawn, signed off, sized and characterised (docs/pending/mcs_dfrtspck_1) but the router finds no access point on its D pin (DRT-0073 in ripple8 and everycell), so ripple8's slow stages are the kit's static flop | not built | `python -m mcs.unmet --show brief:holding_reset_dff` |
| brief:holding_div2 | a holding divide-by-2 in the library with every view, routed in a block: mcs_div2tspck_1 is drawn, signed off and sized (docs/pending/mcs_div2tspck_1), not yet characterised nor routed | not built | `python -m mcs.unmet --show brief:holding_div2` |
| brief:div23_reset | a 2/3 cell with reset (RESET_B: FOUT = 0, MODOUT_B = 1) whose chain divides right from its first output period after release, over its whole ratio range, post-layout at typ and slow | from_reset_pass = False | `python -m mcs.unmet --show brief:div23_reset` |
| brief:holding_div23 | a holding 2/3 cell with reset (keepers on every dynamic node) for a divider chain's last cells, through the full path | not built | `python -m mcs.unmet --show brief:holding_div23` |
| target:div2_toggle_vs_kit | fastest divide-by-2 toggle limit / the kit's sg13g2_dfrbp_1 (QN to D), same bench (50 ps 20-80 % clock, 5 fF), tt 1.2 V 25 C and ss 1.08 V 125 C, each: >= 1.5 | 0.986 (typ: mcs_dfftspc_2+inv 3.57 GHz / sg13g2_dfrbp_1+qn 3.62 GHz = 0.99; slow: mcs_dfftspc_2+inv 2.25 GHz / sg13g2_dfrbp_1+qn 2.25 GHz = 1.00) | `python -m mcs.unmet --show target:div2_toggle_vs_kit` |
| target:ripple8_fmax_vs_kit | ripple8 block fmax ours / kit, typ and slow, each: >= 1.5 | 0.928 (typ: ours 2875.4 / kit 3038.8 = 0.95; slow: ours 1777.0 / kit 1915.4 = 0.93) | `python -m mcs.unmet --show target:ripple8_fmax_vs_kit` |
| target:ripple8_area_vs_kit | ripple8 block cell area ours / kit: <= 0.5 | 0.905 (typ: ours 518.92 / kit 573.35 = 0.91) | `python -m mcs.unmet --show target:ripple8_area_vs_kit` |
| target:dff1_area | drive-1 D flop area, um2 (smallest drive-1 D flop of ours): <= 14.7 | 18.1 (mcs_dfftspc_1 18.14 um2 (lib/mcs_sg13g2_stdcell.lef)) | `python -m mcs.unmet --show target:dff1_area` |
| target:dff_clkq_vs_kit | a D flop's CLK->Q / sg13g2_dfrbp_1 at tt 1.2 V 25 C, 50 ps 20-80 % clock, 5 fF (the better of our D flops, the worse of rise and fall): <= 0.6 | 1.06 (mcs_dfrtspc_2: rise 176.3 / 208.4 ps, fall 197.4 / 186.1 ps (sg13g2_dfrbp_1): the worse 1.06) | `python -m mcs.unmet --show target:dff_clkq_vs_kit` |
| target:holding_cells_10ms | holding cells hold a stopped clock for low_clock.hold_period_s at both low_clock conditions, D changing at every phase: == 1 | 0 (reports/low_clock.json: holding_cells_hold_all_phases = False) | `python -m mcs.unmet --show target:holding_cells_10ms` |
| target:kit_flop_hold | the characteriser on sg13g2_dfrbpq_1: hold points within 10 % (or 10 ps) of the kit's Liberty, fraction: >= 1 | 0.75 (24/32 hold points within 10 % or 10 ps (lib/char/sg13g2_dfrbpq_1_typ.json against the kit's Liberty)) | `python -m mcs.unmet --show target:kit_flop_hold` |
