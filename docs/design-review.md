# Design review table

## 1. Findings of the plan's review

The plan of the comparator was reviewed before any work started, with eleven findings (R1 to R11). The table below names each finding and the test, bench or run of this project that covers it, or the step of the work that will.

| Key | Finding | Covered by |
|---|---|---|
| R1 | Shifters and a PAL gate on one power-clock cannot pass the decision | The PAL buffer was tried and failed at tt 0 C (`benches/probes/pal_buffer.spice`, first-cut note section 4). The output stage takes its supply from the latch nodes instead. The decide bench measures every decision row at all ten corners in the sign-off run. |
| R2 | Energy sign is swapped | `benches/energy.sp` integrates -v(pc)*i(vpc). `tests/test_benches.py` holds it against 1 MOhm and 10 pF (707 fJ by hand) and a lone 1 pF capacitor (720 fJ charged, none lost). |
| R3 | The .noise bias point is dead, and trnoise does not repeat | Not built. The noise bench is a later step of the work, and its row stands in `signoff/pending`. |
| R4 | The pmos_table_for_nmos fault is not caught at a factor of 2 | In part. The device tables are stored on the magnitudes of VGS, VDS and VSB, one file for each device, and `tests/test_tables.py` holds a PMOS lookup below half the NMOS current at the same bias. The tight V_S and VGS comparison and the fault come with the sizing equations, and the fault row stands in `signoff/pending`. |
| R5 | The decide bench hides the previous decision | `benches/decide.sp` drives the cycle before the measured one 100 mV to the other side of vref, and the cycle before that to the far end of the input range. The offset bench runs a preamble cycle on the far side at every step. Tests with stand-in cells read the selected output for both signs. |
| R6 | An offset window set by the predicted sigma hides a failing sigma | `benches/offset.sp` searches a fixed window of plus and minus 30 mV in ten steps. A step without a valid decision, or a trip point outside the window, gives no figure. Tests cover trip points at 29.8 mV and 30.2 mV of either sign and an undecided cell. |
| R7 | The energy settling rule fails a design within the limit | Each measured cycle is compared with the cycle two before it, within 2% or 0.5 fJ, after at least three cycles of the same pattern. A test with a load that changes in the last cycles gives no figure. |
| R8 | A met row can return through the wildcard pending row | `signoff/pending` lists explicit rows, `signoff/met` holds the rows once met, and `.ci/run` fails when a met row stands in the pending list (`fenland_sizer/pending.py`, `tests/test_pending.py`). |
| R9 | No area budget, and C_S cannot grow far | C_S is one 15 um by 12 um MIM placed over the devices. The area row is measured by sign-off on the layout in CI. The footprint model of the sizing is a later step. |
| R10 | CI run time is not budgeted | Counts are fixed (5 us maximum step, ten bisection steps, 40 samples). The device tables have a fixed float32 grid, and `make tables` fails when they pass 50 MB. The time of each stage, the table sweep and the mismatch fit among them, is recorded in `docs/ci-time.md`. |
| R11 | Length is the wrong lever for lv NMOS leakage | Every NMOS is an hv device (N1 to N4, RN, RP). The only lv devices are P1 and P2. The hv tables are built with the off-current of every device, and `tests/test_tables.py` holds the lv NMOS off-current at ff 85 C against the review's probe at four lengths, and the hv NMOS at its minimum length. |

## 2. Cases of the second review

A second review of the plan raised four cases, found by reading alone. Each was run on the smallest bench that shows it.

| Case | Finding | Result |
|---|---|---|
| 1 | C_S has no working discharge path, so one large input can spoil the decisions after it | Held for the plan. Without a reset, an input at 1.2 V for one cycle made the next -3 mV decision fail at tt 0 C for every vref (`benches/probes/no_reset.spice`). Fixed by RN and RP, which empty the latch nodes and C_S into the clock at every minimum. The decide bench holds the input at the far end of its range two cycles before each measurement, and the project row `cs_reset` limits V_S at the clock minimum to 50 mV. |
| 2 | The offset search can draw a new mismatch sample at every step | Held for plain ngspice, where `reset` draws again. Under sign-off the seed is given as `.option seed`, which repeats the draw at each `reset`. The offset bench also reads a sentinel device of the kit at every step and gives no figure if its current changes. |
| 3 | Inputs far from vref are never tested | Partly held. With the input at vdd the latch's low level stayed set by vref, so that end was correct. With the input at 0 V and vref 0.85 V to 1.00 V the first reset scheme decided wrongly at 0 C. Fixed by splitting the reset. The project rows `span_decision`, `span_high` and `span_low` hold the output limits with the input at 0 V and at vdd, at every vref and corner. |
| 4 | The energy row reads one figure, but the bench measures several patterns | Held for the plan. `net_fj` is the largest settled cycle over the alternating and held patterns and both input signs, and `recovered_ratio` is the smallest. Tests with a load that dissipates only above, or only below, vref check both orders. |
