# Benchmarks

Wall times measured on this session's machine (8 cores, shared with other
jobs: load average from 1 to 60 during the session). Each row names the run
that produced it. `make bench` (python -m mcs.bench) measures the first two
rows again and overwrites this file.

| what | command | wall | when / load |
|---|---|---|---|
| sign-off of one cell (build, DRC alone + array, LVS, extraction, 12 post-layout runs) | `python -m mcs.verify mcs_dfftspc_1` | 36 s | 01:47, machine nearly idle |
| the same, under load | `make verify CELL=mcs_dfftspc_1` | 147 s | 03:50, load about 30 |
| test suite with 5 cells, clean clone | `.ci/run` (pytest -n 8) | 203 s | 01:53 |
| test suite with 26 cells (177 tests), clean clone of main | `.ci/run` (pytest -n 8) | 657 s wall, 55 min user CPU | 03:59-04:11, load about 20 from other jobs |
| full sizing sweep of the flop: 6 frequencies x 3 size sets, 45 conditions, plus the kit reference | `python -m mcs.sweep mcs_dfftspc_1 --jobs 2 --report` | 725 s (1635 simulations, 211 cached) | 02:10, loaded |
| simulations per second, 1 job | `python -m mcs.sweep mcs_dfftspc_1 --bench --jobs 8` | 1.96 /s | 02:25, load 24: the 8-job figure of that run (0.47 /s) is contention, not a measurement |
| one Magic extraction | `mcs.extract.extract` | 0.4 s | helper run, 02:05 |
| one kit DRC run, one cell | `mcs.drc.run_drc` | 13-14 s | 01:45 |
| one kit LVS run, one cell | `mcs.lvs.run_lvs` | 4-5 s | 01:45 |

Not measured this session: the suite on 2 cores alone. The clean-clone run
above used 55 min of CPU (inflated by the other jobs sharing the cores), so
2 cores need about 28 min of wall time for it. Its cost is dominated by one
sign-off per cell (two kit DRC runs of 13-19 s, LVS, 12 transients of about
1 s each), run in parallel by pytest-xdist, one worker per core.
