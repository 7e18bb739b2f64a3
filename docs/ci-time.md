# CI run time

## 1. Budget

CI must end within 60 minutes on a machine with two cores, and the plan keeps `.ci/run` within 50 minutes to leave a margin. Every count that sets the run time is fixed: a maximum transient step of 5 us, ten bisection steps (fourteen for the stretch row offset_margin), 40 mismatch samples at each corner, and ten corners.

## 2. Measured run

The whole of `.ci/run` was run on a clean clone of commit ced6dc2 in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-25. It ended with `SIGNOFF PASS comparator` and `== CI PASS` in 1021 s (17.0 minutes). The stages are listed in the following table.

| Stage | Time (s) | Source |
|---|---|---|
| venv | 4 | `.ci/run` stage stamps |
| install (pip, from PyPI) | 24 | `.ci/run` stage stamps |
| test (`make test`, all of the rows below) | 993 | `.ci/run` stage stamps |
| unit tests (53) | 9.4 | pytest |
| DRC | 11 | sign-off |
| LVS | 1 | sign-off |
| extraction (pex) | 2 | sign-off |
| spec, all benches | 978 | sign-off |
| met and pending check | 0 | `.ci/run` stage stamps |

The layout build is not printed separately by `.ci/run`. Run alone on the same clone under `taskset -c 0,1`, `make layout` took 3.9 s and the unit tests 9.1 s.

## 3. Benches

The benches run one after the other inside the spec check, each spread over the two cores. The time of each is taken from its run folders under `build/signoff/comparator/spec/` (first deck written to last log written), and the core time is the sum over its runs.

| Bench | Runs | Core time (s) | Per run (s) | Wall time (s) |
|---|---|---|---|---|
| decide | 160 | 79 | 0.49 | 42 |
| energy | 30 | 59 | 1.95 | 30 |
| offset, 10 steps | 400 | 667 | 1.67 | 342 |
| offset, 14 steps (stretch row) | 400 | 1026 | 2.56 | 523 |
| span | 160 | 77 | 0.48 | 42 |

The offset searches take 88% of the spec check. The stretch row alone is 523 s, so it is the first to go if a later block needs the time.
