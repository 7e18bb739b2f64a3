# CI run time

## 1. Budget

CI must end within 60 minutes on a machine with two cores, and the plan keeps `.ci/run` within 50 minutes to leave a margin. Every count that sets the run time is fixed: a maximum transient step of 5 us, ten bisection steps (fourteen for the stretch row offset_margin), 40 mismatch samples at each corner, ten corners, 60 table sweeps on a fixed grid, and 400 mismatch pairs at each of five gate areas of four devices.

## 2. Run of the search on the grid

The whole of `.ci/run` was run on a clean clone of commit f70fe5d in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 3209 s (53.5 minutes). It was the first run of the search on the grid, whose sizing it wrote as committed. Four workers ran simulations on the machine's other six cores through most of the run (the window bench, the datasheet's decide run, two draws of 200 offset samples, the decide bench at the crossings and the noise bench on the schematic), and every stage that they overlapped took longer than in the run of section 3. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 9 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 41 | `.ci/run` stage stamps |
| tables (`make tables`) | 147 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 58 | `.ci/run` stage stamps |
| size (`make size`: 3241 evaluations, on 2 workers) | 404 | `.ci/run` stage stamps; `make size` printed 402.9 s |
| xschem (`make views netlist decks`) | 14 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 2536 | `.ci/run` stage stamps |
| unit tests (570, one listed miss) | 158.2 | pytest |
| predictions (`make predict`) | 62.2 | `make predict` |
| count (`make count`) | 105.5 | `make count` |
| DRC | 22 | sign-off |
| spec, all benches | 2028 | sign-off |
| faults (four) | 148 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

`make size` took 404 s against 824 s in the run of section 3, for 3241 evaluations of the equations against 5536, and each evaluation took less core time as well, since the scalar lookup in the tables no longer goes through SciPy's checks of its arguments (0.25 s against 0.30 s). The search is within the 524 s to 824 s of the COBYLA search on two cores. The same search, run by hand under `taskset -c 0,1` while other runs used the machine's other cores, took 483.2 s (*Sizing equations*, section 3.4).

The spec check took 2028 s against 948 s on the same kind of decks, and the tables, the mismatch fit and the install took about twice their time in section 3, so the load of the other cores doubled the run's time, and the total stands 3.5 minutes over the plan's 50 minutes and inside the 60-minute limit. The time of the whole run on an otherwise quiet machine is measured again in a later run.

## 3. Run of the own layout checks

The whole of `.ci/run` was run on a clean clone of commit b6b3df8 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26, while hand runs of the noise bench and a read-only study of the views ran on the machine's other cores. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 2158 s (36.0 minutes). It was the first run with the input dummies of the row's own length, the rebuilt sizing, the own layout checks in `make test` and four faults. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 4 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 20 | `.ci/run` stage stamps |
| tables (`make tables`) | 77 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 42 | `.ci/run` stage stamps |
| size (`make size`: 5536 evaluations, on 2 workers) | 824 | `.ci/run` stage stamps |
| xschem (`make views netlist decks`) | 9 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 1182 | `.ci/run` stage stamps |
| unit tests (542) | 61.3 | pytest |
| own layout checks (`make check` and `make check-structure`) | 1.3 | run by hand on 8 cores: 0.50 s and 0.84 s |
| count (`make count`) | 62.6 | `make count` |
| DRC | 10 | sign-off |
| spec, all benches | 948 | sign-off |
| faults (four) | 72 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The rebuilt sizing took 5536 evaluations of the equations against 3432 for the sizing before it, and `make size` 824 s against 496 s in the run of section 4. The run stays inside the plan's 50 minutes with 14 minutes to spare.

## 4. Run of the noise study

The whole of `.ci/run` was run on a clean clone of commit 861308d in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26, while the count study of *Input-referred noise* and a read-only study of the layout ran on the machine's other cores. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1817 s (30.3 minutes). It was the first run with the noise bench in sign-off and the count check in `make test`. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 4 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 18 | `.ci/run` stage stamps |
| tables (`make tables`) | 91 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 37 | `.ci/run` stage stamps |
| size (`make size`: 3432 evaluations, on 2 workers) | 496 | `.ci/run` stage stamps |
| xschem (`make views netlist decks`: the schematic, symbol and eight testbenches afresh, and nine netlists by xschem) | 8 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 1163 | `.ci/run` stage stamps |
| unit tests (497) | 61.6 | pytest |
| predictions (`make predict`) | 29.5 | `make predict` |
| count (`make count`) | 59.9 | `make count` |
| DRC | 10 | sign-off |
| spec, all benches | 929 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The noise bench ran 10 times in the spec check, 9.8 s a run and 98 s of core time, 50 s of wall time on the two cores, taken from its run folders as in section 8. The count check's three runs shared two workers and ended 29.4 s, 30.0 s and 55.6 s after it started. The spec check took 228 s less than in the run of section 5, and every bench's runs were 10% (sweep) to 35% (span) faster here, although its decks are the same, so the machine's load rather than the decks set that difference.

## 5. Run of the xschem views

The whole of `.ci/run` was run on a clean clone of commit 07b9f15 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26, while a probe of the noise study ran ngspice on three of the machine's other cores. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 2088 s (34.8 minutes). It was the first run in which xschem writes the netlist and the decks, and the first with the decision and reference sweeps. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 5 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 21 | `.ci/run` stage stamps |
| tables (`make tables`) | 78 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 39 | `.ci/run` stage stamps |
| size (`make size`: 3432 evaluations, on 2 workers) | 595 | `.ci/run` stage stamps; `make size` printed 593.8 s |
| xschem (`make views netlist decks`: the schematic, symbol and six testbenches afresh, and seven netlists by xschem) | 8 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 1342 | `.ci/run` stage stamps |
| unit tests (438) | 65.7 | pytest |
| predictions (`make predict`) | 29.9 | `make predict` |
| DRC | 12 | sign-off |
| LVS | 1 | sign-off |
| extraction (pex) | 2 | sign-off |
| spec, all benches | 1157 | sign-off |
| faults (`n1_width_halved` and `pmos_table_for_nmos`) | 79 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The run stays inside the plan's 50 minutes with 15 minutes to spare. The unit tests grew by 41 s, most of it the comparison of the xschem decks with the hand-written ones (80 offset searches and four more runs). The benches of the spec check are given in the following table, taken from the run folders as in section 8.

| Bench | Runs | Core time (s) | Per run (s) | Wall time (s) |
|---|---|---|---|---|
| decide | 160 | 70 | 0.44 | 38 |
| span | 160 | 83 | 0.52 | 45 |
| sweep | 120 | 47 | 0.40 | 26 |
| vref_sweep | 260 | 108 | 0.42 | 59 |
| energy | 30 | 57 | 1.90 | 29 |
| offset, 10 steps | 400 | 802 | 2.00 | 410 |
| offset, 14 steps (stretch row) | 400 | 1083 | 2.71 | 552 |

The two sweeps add 85 s. Each bench's runs took 13% (decide) to 49% (span) longer than in the run of section 9, whose bench times section 8 gives, on the same decks apart from the sweeps, and `make size` took 112 s more than in the run of section 6 for the same 3432 evaluations. The probe on the other cores is the likely cause, since it is the only difference of machine load between the runs that is known.

## 6. Run of the generated sizing

The whole of `.ci/run` was run on a clean clone of commit 79e4fc0 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-25, while a trade-off study ran by hand on the machine's other six cores. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1601 s (26.7 minutes). It was the first run that sizes the cell afresh, and its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 4 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 19 | `.ci/run` stage stamps |
| tables (`make tables`) | 76 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 37 | `.ci/run` stage stamps |
| size (`make size`: 3432 evaluations of the equations at one case, on 2 workers) | 483 | `.ci/run` stage stamps; `make size` printed 482.0 s |
| test (`make test`, all of the rows below) | 982 | `.ci/run` stage stamps |
| unit tests (387) | 24.4 | pytest |
| predictions (`make predict`) | 26.5 | `make predict` |
| DRC | 12 | sign-off |
| LVS | 1 | sign-off |
| extraction (pex) | 2 | sign-off |
| spec, all benches | 856 | sign-off |
| faults (`n1_width_halved` and `pmos_table_for_nmos`) | 63 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The sizing adds 483 s, so the run stays inside the plan's 50 minutes with 23 minutes to spare. `make size`'s command, run by hand under `taskset -c 0,1` on a copy of the same tree with the same tables and the Makefile's OpenBLAS settings, took 563 s for the same 3432 evaluations and wrote the same sizing, while a sign-off run and the trade-off study ran on the other six cores. Its time follows the number of evaluations, which the search repeats from run to run with the kernel pinned (*Sizing equations*, section 3.4), at about 0.28 s of core time each.

## 7. Run of the sizing equations

The whole of `.ci/run` was run on a clean clone of commit 15f7298 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-25. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1079 s (18.0 minutes). The stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 3 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 21 | `.ci/run` stage stamps |
| tables (`make tables`: 60 sweeps and 800 accuracy points) | 40 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`: 20 mismatch runs) | 36 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 979 | `.ci/run` stage stamps |
| unit tests (316) | 36.2 | pytest |
| predictions (`make predict`: 30 cycles of the equations and 43 ngspice runs) | 38.8 | `make predict` |
| DRC | 9 | sign-off |
| LVS | 0 | sign-off |
| extraction (pex) | 1 | sign-off |
| spec, all benches | 811 | sign-off |
| faults (`pmos_table_for_nmos`: a copy of the project and `make predict` in it) | 85 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The predictions and the fault are new in this run and add about two minutes. The run before, of commit e658f75, ended in 1107 s with 178 unit tests (38.8 s) and a spec check of 950 s on the same benches. Every row was met on the extracted netlist with the same figures as the run of section 9.

## 8. Benches

The benches run one after the other inside the spec check, each spread over the two cores. The times below are those of the run of section 9. The time of each is taken from its run folders under `build/signoff/comparator/spec/` (first deck written to last log written), and the core time is the sum over its runs.

| Bench | Runs | Core time (s) | Per run (s) | Wall time (s) |
|---|---|---|---|---|
| decide | 160 | 62 | 0.39 | 34 |
| energy | 30 | 50 | 1.66 | 26 |
| offset, 10 steps | 400 | 664 | 1.66 | 340 |
| offset, 14 steps (stretch row) | 400 | 879 | 2.20 | 449 |
| span | 160 | 57 | 0.35 | 32 |

The offset searches take 90% of the spec check. The stretch row alone is 449 s, so it is the first to go if a later block needs the time.

## 9. Run of the device tables

The whole of `.ci/run` was run on a clean clone of commit de76480 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-25. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1006 s (16.8 minutes). It was the first run with the device tables and the mismatch fit, and its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 4 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 20 | `.ci/run` stage stamps |
| tables (`make tables`: 60 sweeps and 800 accuracy points) | 44 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`: 20 mismatch runs) | 40 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 898 | `.ci/run` stage stamps |
| unit tests (131) | 9.4 | pytest |
| DRC | 9 | sign-off |
| LVS | 0 | sign-off |
| extraction (pex) | 1 | sign-off |
| spec, all benches | 880 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The sweep alone took 39.0 s of the tables stage, as `make tables` printed it, and the rest is the comparison with fresh operating points and the summary. The layout build and the plots are not stamped separately. Every row was met on the extracted netlist with the same figures as the first-cut run of section 10.

## 10. First-cut run

The first cut was recorded by `.ci/run` on a clean clone of commit ced6dc2 under the same conditions, before the device tables existed. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1021 s, of which `make test` took 993 s (53 unit tests in 9.4 s, DRC 11 s, LVS 1 s, extraction 2 s, spec 978 s). Run alone on that clone under `taskset -c 0,1`, `make layout` took 3.9 s.

## 11. Run of the release candidate

The whole of `.ci/run` was run on a clean clone of commit 7c5a1ef in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26, while hand runs of the front end's first cut (ngspice, one thread each) took the machine's other six cores. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 2823 s (47.1 minutes). It was the first run with the one placement of the layout and the venv installed with `constraints.txt`, and it wrote the committed sizing. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 5 | `.ci/run` stage stamps |
| install (pip, from PyPI, with the constraints) | 34 | `.ci/run` stage stamps |
| tables (`make tables`) | 139 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 64 | `.ci/run` stage stamps |
| size (`make size`: 3241 evaluations, on 2 workers) | 342 | `.ci/run` stage stamps; `make size` printed 340.9 s |
| xschem (`make views netlist decks`) | 21 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 2218 | `.ci/run` stage stamps |
| unit tests (807, three listed misses) | 183.8 | pytest |
| count (`make count`) | 96.4 | `make count` |
| DRC | 16 | sign-off |
| spec, all benches | 1762 | sign-off |
| faults (four) | 102 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The run stands 2.9 minutes inside the plan's 50 minutes. The spec check took 1762 s against 948 s in the run of section 3, which had no window bench and a lighter load on the other cores. The front end's sign-off, which follows the comparator's from the next run on, is not in this run.

## 12. Run of the hold's buffer

This is the newest run. The whole of `.ci/run` was run on a clean clone of commit 16cb7f1 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-27, with nothing else running on the machine. It ended with `SIGNOFF PASS comparator`, `SIGNOFF OPEN frontend` (every open item on the pending list) and `== CI PASS` in 3463 s (57.7 minutes). It was the first run with the chain and hold benches on the comparator's extracted netlist with `out` alone for the calibration, the row chain_decision_3mv and the hold's buffer. Its stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 6 | `.ci/run` stage stamps |
| install (pip, from PyPI, with the constraints) | 30 | `.ci/run` stage stamps |
| tables (`make tables`) | 118 | `.ci/run` stage stamps |
| pelgrom (`make pelgrom`) | 61 | `.ci/run` stage stamps |
| size (`make size`) | 330 | `.ci/run` stage stamps |
| xschem (`make views netlist decks frontend-rebuilt frontend-netlist`) | 24 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 2894 | `.ci/run` stage stamps |
| unit tests (933, three listed misses) | 165.6 | pytest |
| predict (`make predict`) | 38.0 | `make predict` |
| count (`make count`) | 84.2 | `make count` |
| comparator: DRC | 16 | sign-off |
| comparator: spec, all benches | 1341 | sign-off |
| comparator: faults (four) | 114 | sign-off |
| front end: spec, all benches | 1072 | sign-off |
| front end: faults (one) | 29 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The run stands 2.3 minutes inside the limit of 60 minutes and 7.7 minutes past the plan's 50. The front end's spec check is mostly the chain bench: 144 points, each of about three calibration runs and three runs with the comparator on `out`, which took 1598 s of the 2105 s that its ngspice runs spent on the two cores, against 379 s for the 480 runs of the baseline. The row chain_decision_3mv doubled the chain's points, since its points at 5 mV share their runs with chain_decision's. The largest item that no binding row needs is the comparator's stretch row offset_margin, whose 400 searches of 14 steps took 1238 s of ngspice time on the two cores in the run of commit 1686c7c, against 934 s for the binding offset_sigma.
