# Benchmarks

Wall times measured on this session's machine (8 cores, shared with other
jobs: load average from 1 to 60 during the session). Each row names the run
that produced it. `make bench` (python -m mcs.bench) measures one cell's
sign-off and the test suite again and adds two rows to the table.

| what | command | wall | when / load |
|---|---|---|---|
| sign-off of one cell (build, DRC alone + array, LVS, extraction, 12 post-layout runs) | `python -m mcs.verify mcs_dfftspc_1` | 36 s | 01:47, machine nearly idle |
| the same, under load | `make verify CELL=mcs_dfftspc_1` | 147 s | 03:50, load about 30 |
| test suite with 5 cells, clean clone | `.ci/run` (pytest -n 8) | 203 s | 01:53 |
| test suite with 26 cells (177 tests), clean clone of main | `.ci/run` (pytest -n 8) | 657 s wall, 55 min user CPU | 03:59-04:11, load about 20 from other jobs |
| full sizing sweep of the flop: 6 frequencies x 3 size sets, 45 conditions, plus the kit reference | `python -m mcs.sweep mcs_dfftspc_1 --jobs 2 --report` | 725 s (1635 simulations, 211 cached) | 02:10, loaded |
| simulations per second, 1 job | `python -m mcs.sweep mcs_dfftspc_1 --bench --jobs 8` | 1.96 /s | 02:25, load 24: the 8-job figure of that run (0.47 /s) is contention, not a measurement |
| one sizing sweep, stage cell (6 frequencies x 3 size sets, 45 conditions, plus the kit reference), before `set num_threads=1` | `python -m mcs.sweep mcs_pc_inv_1 --freqs 1e9 --jobs 8 --no-record` | 582 s (309 simulations, 4601 s of simulation time: 15 s each) | 2026-12-16 08:10, only this job |
| the same, ngspice held to one thread | same command | 21 s (309 simulations, 143 s of simulation time: 0.46 s each) | 08:24, only this job |
| 8 copies of one deck at once (kit flop bench) | `ngspice -b bench.cir` x 8 in parallel | 8-11 s with the default threads, 1.5 s with `set num_threads=1` (one alone: 0.8-1.2 s) | 08:22 |
| sizing sweeps of the 12 stages, 2 clock buffers, div23, div45 (default 6 frequencies) | `python -m mcs.sweep CELL --target 1e9 --jobs 8 --report` | 1-2 min each, 6.4 min for div45 | 08:25-09:20 |
| characterisation of the 17 bench-measured cells, 7x7 (CLK 5x7) at three corners, setup/hold, pulse widths | `python -m mcs.views --jobs 8` | 248 s (281 s with the views) | 09:39, only this job |
| full recharacterisation of the library (new leakage method, every cache stale): 5 flops x 3 corners, then the 17 bench cells | `python -m mcs.views --jobs 8` | 2074 s flops + 333 s bench cells (40 min 17 s with the views) | 2026-12-16 11:18-11:58, only this job |
| the kit flop at typ (the characteriser check) | `python -m mcs.views --kit-report --jobs 8` | 358 s | 12:01, only this job |
| the 5 flops x 3 corners again, constraint brackets refined to 10 ps (up to 3 more passes per search) | `python -m mcs.views --jobs 8` | 3606 s | 12:30-13:30, only this job |
| the kit flop at typ, same | `python -m mcs.views --kit-report --jobs 8 --recharacterise` | 579 s | 13:32, only this job |
| sign-off of all 26 cells | `make -j4 verify-all JOBS=2` | 259 s | 09:46 |
| test suite, 238 tests, 6 workers | `pytest -q -n 6 tests` | 401 s wall, 28 min user CPU | 09:52, with one ORFS run beside it |
| simulations per second, 1 job and 6 jobs | `taskset -c 2-7 python -m mcs.sweep mcs_dfftspc_1 --bench --jobs 6` | 2.21 /s and 11.1 /s: parallel efficiency 84 % | 10:05, CI's clean-clone run on the other 2 cores |
| full sizing sweep of the flop (6 frequencies x 3 size sets, 45 conditions, sign-off of each candidate, the kit reference) | `taskset -c 2-7 python -m mcs.sweep mcs_dfftspc_1 --jobs 6 --no-record` | 179 s (1583 simulations, 451 cached) | 10:06, same |
| the same, nothing cached | `taskset -c 2-7 python -m mcs.sweep mcs_dfftspc_1 --jobs 6 --no-cache --report` | 264 s (2034 simulations) | 10:10, same |
| test suite on 2 cores, clean clone of main (d95518b), venv, cell builds and 238 tests | `taskset -c 0,1 .ci/run` (pytest -n 2) | 16 min 52 s (tests 15 min 48 s), 0.6 GB peak | 09:57-10:14, other jobs on the other 6 cores |
| test suite on 4 cores, clean clone of main (7ca30ae, 240 tests), venv, cell builds | `taskset -c 0-3 .ci/run` (pytest -n 4) | 10 min 1 s (tests 8 min 45 s) | 2026-12-16 13:45-13:55, only this job |
| test suite on 2 cores, clean clone of main (5d79577, 240 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 17 min 12 s (tests 16 min 22 s) | 2026-12-16 14:12-14:29, only this job |
| test suite on 2 cores, clean clone of main (ed934bb, 241 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 26 min 44 s (tests 24 min 59 s) | 2026-12-16 14:26-14:53, `make -j6` and sizing sweeps on the other 6 cores |
| sizing sweep of a flop to its limit, LVS-gated candidates, simulations cached from earlier sweeps | `python -m mcs.sweep mcs_dfftspc_1 --target 1e9 --jobs 7 --report` | 89 s (78-91 s for the other four flops) | 2026-12-16 15:58, CI's clean-clone run on 2 cores beside |
| the same for a stage, nothing cached for its new max set | `python -m mcs.sweep mcs_nc_nand2_1 --target 1e9 --jobs 7 --report` | 211 s (206-263 s for the others) | 16:10-16:30, same |
| test suite on 2 cores, clean clone of main (551f042, 247 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 18 min 22 s (tests 17 min 5 s) | 2026-12-16 16:47-17:05, sweeps and flows on the other 6 cores |
| sizing sweeps of the three dividers with the pre-roll bench, nothing cached but the sign-off runs | `taskset -c 2-7 python -m mcs.sweep CELL --target 1e9 --jobs 6 --report` | div23 520 s (1855 simulations), div45 580 s (1756), div2 263 s (1922) | 16:53-17:16, CI's clean-clone run on 2 cores and ORFS runs beside |
| sign-off of all 26 cells after a bench change | `make -j4 JOBS=2 report` | 4 min 35 s | 17:17, only this job |
| views: the three dividers recharacterised at three corners, lowest clock of all 22 dynamic cells | `python -m mcs.views --jobs 8` | 230 s | 17:22, only this job |
| test suite, 247 tests, 8 workers | `pytest -q -n 8 tests` | 305 s | 17:31, only this job |
| full sizing sweep of the flop with the width refinement at 1 GHz (18 moves, each drawn, DRC- and LVS-checked, signed off and supply-bisected) | `python -m mcs.sweep mcs_dfftspc_1 --target 1e9 --jobs 8 --report` | 622 s (3114 simulations) | 2026-12-16 17:58-18:08, only this job |
| views: the flop recharacterised at three corners | `python -m mcs.views --jobs 8` | 361 s | 18:18, `mcs.holdtime` on 2 of the cores |
| test suite, 249 tests, 8 workers | `pytest -q -n 8 tests` | 219 s | 18:26, only this job |
| test suite on 2 cores, clean clone of main (0d51f37, 249 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 14 min 34 s (tests 13 min 50 s) | 2026-12-16 18:30-18:44, only this job |
| the README's first command after it, same clone | `make -j4 JOBS=2` | 10 s (lib/ byte-identical: characterisation fingerprints match) | 18:45 |
| test suite on 2 cores, clean clone of main (c1511bc, 249 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 19 min 0 s (tests 17 min 54 s) | 2026-12-16 18:48-19:07, only this job |
| test suite on 2 cores, clean clone of main at /check/work/main (346feff, 251 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 25 min 40 s (tests 24 min 14 s) | 2026-12-16 19:34-20:00, the flop's sizing sweep on 8 jobs beside |
| full sizing sweep of the flop with gate lengths, refinement at 1 GHz and 10 MHz, each move's layout signed off one after another, fresh cache | `python -m mcs.sweep mcs_dfftspc_1 --target 1e9 --jobs 8 --report` | 921 s (4478 simulations, 1124 repeats from the cache) | 2026-12-16 20:03-20:18, only this job |
| the same with candidates and each refine pass drawn and signed off in parallel, fresh cache | the same | 583 s (4474 simulations, 1124 repeats from the cache; layouts 444 s summed over jobs) | 20:24-20:34, only this job |
| lowest clock at 125 C: two flops and the long-gate flop at two conditions, off current against L | `python -m mcs.holdtime` | 7 s | 20:35, only this job |
| test suite, 254 tests, 8 workers | `make test` | 194 s (3 min 35 s with the make steps) | 20:35, only this job |
| test suite on 2 cores, clean clone of main (2f4d318, 254 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 14 min 38 s (tests 13 min 55 s) | 2026-12-16 20:38-20:52, `make -j6` then the reset flop's sweep on cores 2-7 |
| sizing sweep of the reset flop with three gate lengths, refinement at 1 GHz and 10 MHz | `taskset -c 2-7 python -m mcs.sweep mcs_dfrtspc_1 --target 1e9 --jobs 6 --report` | 913 s (5236 simulations) | 20:42-20:57, CI's clean-clone run on cores 0-1 |
| the same for the drive-2 flops and the keeper flop, one after another | `python -m mcs.sweep CELL --target 1e9 --jobs 8 --report` | dfftspc_2 681 s, dfrtspc_2 504 s, dfftspck_1 958 s | 21:17-21:59, only these jobs |
| the keeper flop again with its 10 ms hold in the sign-off | `python -m mcs.sweep mcs_dfftspck_1 --target 1e9 --jobs 8 --report` | 820 s (1742 simulations, 2493 from the cache) | 22:11-22:25, only this job |
| views after a flop's new record (its three corners recharacterised, every datasheet) | `make -j8` | 9 min 9 s to 10 min 53 s | 21:00, 22:00, 22:29, only this job |
| ORFS flow, gate-level simulation, DRC, LVS and STA of a block | `python -m mcs.flow ripple8 --lib ours --corner typ --corner slow`, `... everycell --lib ours --corner typ` | 86 s each (run side by side) | 21:09, 22:37 |
| test suite, 256 tests, 8 workers | `make test` | 218 s | 22:39, only this job |
| test suite on 2 cores, clean clone of main (efbb142, 256 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 13 min 7 s (tests 12 min 21 s) | 2026-12-16 22:43-22:56, nothing else after the first minutes |
| test suite on 2 cores, clean clone of main (9557587, 256 tests), venv, cell builds | `taskset -c 0,1 .ci/run` (pytest -n 2) | 14 min 46 s (tests 13 min 54 s) | 23:01-23:16, only this job |
| the README's first command after it, same clone | `make -j8` | 8.5 s (lib/ as committed but one datasheet's low-clock rows, stale in the commit: regenerated) | 23:19 |
| one Magic extraction | `mcs.extract.extract` | 0.4 s | helper run, 02:05 |
| one kit DRC run, one cell | `mcs.drc.run_drc` | 13-14 s | 01:45 |
| one kit LVS run, one cell | `mcs.lvs.run_lvs` | 4-5 s | 01:45 |
| the README's first command on a clean clone of main (26fb742), empty HOME: venv, 26 cells built and signed off, report, views | `taskset -c 2,3 make` (2 cores, all used by default) | 9 min 5 s (was 31 min 44 s one job at a time); `git status` clean after it: no committed file rewritten | 2026-12-17 02:04-02:13, a clean-clone `.ci/run` on cores 0-1 beside |
| test suite on 2 cores, clean clone of main (4c36efa, 411 tests), empty HOME, venv, cell builds, unmet list printed | `taskset -c 0,1 .ci/run` (pytest -n 2) | 14 min 1 s (tests 13 min 16 s) | 2026-12-17 02:28-02:42, only this job |
| test suite, 411 tests, 4 workers | `taskset -c 4-7 pytest -q -n 4 tests` | 9 min 13 s | 02:13, clean-clone runs on the other cores |
| toggle limits (6 dividers x 2 corners, 9-run bisections) and CLK->Q (7 flops), 115 ngspice runs | `taskset -c 2,3 python -m mcs.speed --jobs 2` | 3 min 47 s | 01:51, other jobs beside |
| blocks with the spec's SDC and OR_SEED: ripple8 kit, ripple8 ours, pdiv kit, pdiv ours, everycell ours | `python -m mcs.flow BLOCK --lib LIB` | 142, 114, 138, 110, 111 s | 01:50-02:00, sign-offs and sims beside |
| sign-off of all 26 cells after the spec change | `make -j6 JOBS=8 verify-all` | 4 min 7 s | 01:44, helpers' runs beside |
| test suite on 2 cores, clean clone of main (2571520, 411 tests), empty HOME, venv, cell builds, unmet list printed | `taskset -c 0,1 .ci/run` (pytest -n 2) | 13 min 21 s (tests 12 min 42 s) | 2026-12-17 02:44-02:57, only this job |
| the README's first command on a clean clone of main (570dbf5), empty HOME | `taskset -c 2,3 make` | 7 min 48 s; `git status` clean after it | 2026-12-17 03:00-03:08, a clean-clone `.ci/run` on cores 0-1 beside |
| test suite on 2 cores, clean clone of main (570dbf5, 414 tests), empty HOME, venv, cell builds, unmet list printed; then `make` in the same clone | `taskset -c 0,1 .ci/run; taskset -c 0,1 make` | 13 min 15 s (tests 12 min 32 s); `make` after it 8.7 s, `git status` clean | 02:59-03:13, the clone above beside |
| sizing sweeps on the phase-covering bench, 17 cells (a sim is 5-7x the old bench's: an instance per data placement) | `python -m mcs.sweep CELL --freqs ... --refine ... --jobs 2 --report` (the command in each sizing report) | flops and dividers at 1 GHz + limit, not refined: 864-3215 s wall, 167-547 sims; stages at 1 GHz + limit, refined: 157-560 s; stages and buffers at 10/100/1000 MHz + limit, refined: 1701-2159 s, 1160-1322 sims | 2026-12-17 04:36-06:31, four or five sweeps beside each other on 8 cores |
| characterisation of a reset flop at three corners after its new record, and its lowest clock | `views.char_all([cell], jobs=2)`, `holdtime.data(cell)` (what `make views` runs) | 80-89 min (mcs_dfrtspc_1, mcs_dfrtspc_2) | 05:43-07:17, three other characterisations and two sweeps beside |
| test suite, 465 tests, 8 workers, after the records | `pytest -q -n 8 tests` | 14 min 4 s (69 min CPU) | 07:49-08:03, only this job |
| the README's first command on a clean clone of main, empty HOME | `taskset -c 2,3 make` | 21 min 13 s; `git status` then showed reports/low_clock.md rewritten (a failed run's temporary folder in its text): fixed, rerun below | 08:03-08:24, a clean-clone `.ci/run` on cores 0-1 beside |
| test suite on 2 cores, clean clone of main (the records on the phase-covering bench, 465 tests), empty HOME, venv, cell builds, unmet list printed | `taskset -c 0,1 .ci/run` (pytest -n 2) | 36 min 52 s (tests 35 min 40 s), all passed | 2026-12-17 08:03-08:40, a clean-clone `make` on cores 2-3 beside |
| the README's first command on a clean clone of main (after the low_clock.md fix), empty HOME | `taskset -c 2,3 make` | 21 min 36 s; `git status` clean after it: no committed file rewritten | 2026-12-17 08:35-08:57, only this job after 08:40 |
| characterisation of a holding reset flop (mcs_dfrtspck_1, 27 devices) at three corners, beside two sweeps and a flow | `make -j8` (mcs.views --jobs 8) | views written in 2185 s | 2026-12-17 12:36-13:12 |
| every cell re-verified after a spec change (25 cells) | `make -j8` | about 6 min | 2026-12-17 13:30-13:36, beside a flow and mcs.speed |
| ripple8 --lib ours (fast and static stages) and everycell, ORFS, DRC, LVS, gate-level sim, STA and the lowest-clock check at three corners | `python -m mcs.flow ripple8 --lib ours`, `python -m mcs.flow everycell --lib ours` | 203 s and 138 s | 2026-12-17 13:30-13:40 |
| the test suite, 508 tests, on this checkout | `taskset -c 2-7 pytest -q -n 6 tests` | 14 min 38 s, all passed | 2026-12-17 13:40-13:55, beside the clean-clone .ci/run on cores 0-1 |
| full recharacterisation at the 2.5 ps timing step (every cache empty): 5 flops x 3 corners, then 17 bench cells x 3 corners, views | `python -m mcs.views --jobs 8` | 3026 s flops + about 2970 s bench cells (100 min in all; 761 min CPU) | 2026-12-17 16:11-17:51, crosscheck runs beside for 7 min |
| the 4/5 and 2/3 cells again after their slew limits went (their cache keys changed), six stages re-assembled from cached points | `python -m mcs.views --jobs 8` | 1304 s | 17:58-18:20, only this job |
| one converged independent reference point (step halved from 4 ps until halving moves no value by 0.5 %) | `python -m mcs.crosscheck point CELL CORNER SLEW LOAD` | 15-50 s; the 4/5 cell (its /4 and /5 stimuli) up to 2 min | 17:00-18:20 |
| test suite, 523 tests, 8 workers | `pytest -q -n 8 tests` | 563 s | 18:25, only this job |
| leakage of every cell and corner recharacterised (transient to 10 us, four histories per input state; every other batch cached) | `python -m mcs.views --jobs 6` | 4 min 5 s (flops 138 s, bench cells 106 s) | 2026-12-17 19:45, cores 2-7 |
| leakage tests: the case, every cell's states against a re-simulation, the gates | `pytest -q tests/test_leakage.py -n 6` | 4 min 46 s (12 min CPU) | 19:55, cores 2-7 |
| flop delay batches recharacterised with D moved in both clock phases (84 batches, 20 half periods each, every other batch cached) | `python -m mcs.views --jobs 4` beside a second process walking the batches from the other end on 3 cores | 2045 s | 2026-12-17 21:58-22:34, cores 1-7 |
| the kit's sg13g2_dfrbpq_1 characterised anew (characteriser version 4, typ, all 28 batches) | `python -m mcs.views --kit-report --jobs 3` | 617 s | 2026-12-17 23:03-23:13, cores 5-7 |
| the four two-input C2MOS latch stages recharacterised on their own sequence plus every change of f (19 cycles per point, 3 corners) | `python -m mcs.views --jobs 4` with two of the cells on 3 more cores | 957 s | 2026-12-17 23:14-23:30, cores 1-7 |
| LVS damages (every logic cell's W one grid step either way, two ports exchanged, the case) and the unmet-list tests | `pytest -q tests/test_lvsdamage.py tests/test_unmet.py` | 1319 s on one core beside 7 ngspice runs (about 90 KLayout LVS runs of 5-7 s) | 2026-12-17 22:22-22:44, core 0 |
| every check of the library (arc at each timed cell's most asymmetric point, flop setup and hold, corner order, edge sense) from the crosscheck cache | `python -m mcs.crosscheck library --write` | 0.5 s cached; a flop's references alone 2-4 min | 2026-12-17 23:30 |

The rows before 2026-12-16 08:10 were measured with ngspice's default
OpenMP threads: with one ngspice per core, each run then took 5 to 27 times
longer than alone, so those sweep and suite times (and the 1.96 vs 0.47
simulations/s) measured that contention more than the work. The suite's cost
is dominated by one sign-off per cell (two kit DRC runs of 13-19 s, LVS, 12
transients of about 0.5 s each), run in parallel by pytest-xdist, one worker
per core.
