===================
Design review table
===================

1. Review table
===============

This is the project's review table. It holds every finding raised against the comparator plan, with the failing case and its figures as the review gives them, the severity, the fix or the reason for none, and the test or run of this project that covers it. The figures of a failing case come from the reviewers' probes on hand sizings and are evidence about the plan, not figures of the design.

A finding is of high severity when a binding row of the specification would be failed or falsely passed. It is of medium severity when only a stretch row, a project row, a fault entry, the tool or the CI budget is affected, and of low severity when the case does not arise under sign-off.

2. Findings of the plan's review
================================

The plan was reviewed before any work started, with eleven findings (R1 to R11) recorded in *Design review of the comparator plan*, section 2. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - Shifters and a PAL gate on one power-clock cannot pass the decision
     - One follower stage, 10 fF loads, vref 0.8 V and +3 mV. The decision circuit resolved (0.795 V and 1.2 V at tt 0 C), but outn read 0.90 V and sense_v read 0.30 V at tt, 0.34 V at ss and 0.23 V at ff. A follower loaded only by a gate sits tens of mV under its gate, and the PMOS pair of the PAL turns on before the pass NMOS conduct.
     - high
     - The PAL buffer was tried behind the decision circuit of the first cut and failed at tt 0 C (*Comparator first cut*, section 4). The output stage takes its supply from the latch nodes instead, and the paper's buffer is left to the output buffer study.
     - The decide bench measures every decision row at all ten corners in the sign-off run. The first-cut attempt is kept as ``benches/probes/pal_buffer.spice``. The study's record and its figures are in *Output buffer study*, section 4.
   * - R2
     - Energy sign is swapped
     - A 0 V to 1.2 V, 1 kHz sine into 1 MOhm and 10 pF gave the integral of ``v(pc)*i(vpc)`` as -708 fJ against 707 fJ by hand, because ``i(vpc)`` is negative while the source delivers. ``net_fj`` would fail every corner as negative, and ``recovered_ratio`` would read above 1 and pass falsely.
     - high
     - Delivered power is taken as ``-v(pc)*i(vpc)``.
     - The energy testbench ``benches/energy.sch`` integrates ``-v(pc)*i(vpc)``. ``tests/test_benches.py`` holds the deck that xschem writes of it against 1 MOhm and 10 pF (707 fJ by hand) and a lone 1 pF capacitor (720 fJ charged, none lost).
   * - R3
     - The .noise bias point is dead, and trnoise does not repeat
     - With pc held at 1.2 V, V_S read 0.99 V, both latch nodes 1.198 V and the gm of N1 3.7e-14 S, so the input noise read 114 mV rms. With a fixed seed, trnoise gave -1.0e-4 V and then 1.2e-3 V.
     - medium
     - S is to be biased by a source at the V_S of the transient at the decision instant, with the latch opened at its common level and the noise referred to the input with the gain at that point. The gating transient is to use trrandom at a fixed seed, and a trnoise run gates nothing.
     - The noise bench holds S by a source at V_S and feeds each latch node its common level through an inductor, at the instant that the decision's weight on the input centres on, and ``make count`` runs its time-domain check with ``trrandom`` at seed 1. A ``trnoise`` run of the same source is printed beside it and gates nothing (*Input-referred noise*, sections 2 and 5).
   * - R4
     - The pmos_table_for_nmos fault is not caught at a factor of 2
     - The current in N1 and N2 is set by charge balance on C_S, so gm, overdrive, offset, energy and levels of the oversized circuit agreed with ngspice within 2x. Only V_S moved, by about 0.1 V of 0.8 V.
     - medium
     - V_S at the clock peak and the VGS of N1 at its predicted current are held within 30 mV of ngspice by ``make predict``, and the fault entry names that command. The tables are stored on the magnitudes of the biases.
     - The device tables are stored on the magnitudes of VGS, VDS and VSB, one file for each device, and ``tests/test_tables.py`` holds a PMOS lookup below half the NMOS current at the same bias. ``make predict`` (inside ``make test``) holds V_S at the split, at the peak and at the minimum, and the VGS of N1 at the peak, within 30 mV of ngspice at tt 0 C and vref 0.80 V (0.6 mV for V_S at the peak and for VGS, *Sizing equations*, section 6). The sign-off fault ``pmos_table_for_nmos`` patches the lookup to read the PMOS table for an NMOS and expects ``make predict`` to fail, which it does in the run of *Sizing equations*, section 9. On the first cut's copy V_S at the peak moved 87 mV and the VGS of N1 87 mV, while the energy and the offset stayed within 25%.
   * - R5
     - The decide bench hides the previous decision
     - At ss 0 C and vref 0.8 V, +3 mV held from t = 0 gave outp 1.20 V and outn 0.86 V. With the two cycles before at -100 mV the reading flipped to outp 1.01 V and outn 1.18 V, because the losing output returns only to about the PMOS threshold.
     - high
     - The cycles before the measured one are driven to the opposite decision, so every reading is a change of decision. The offset search runs a preamble at each step.
     - The decide testbench ``benches/decide.sch`` drives the cycle before the measured one 100 mV to the other side of vref, and the cycle before that to the far end of the input range. The offset bench runs a preamble cycle on the far side at every step. Tests with stand-in cells read the selected output for both signs.
   * - R6
     - An offset window set by the predicted sigma hides a failing sigma
     - A true sigma of 4.46 mV searched in a window of about plus and minus 6 mV clipped seven samples to the edge and read 3.88 mV. A sizing that never decided at ff 85 C still converged to a trip of +0.67 mV.
     - high
     - The window is fixed at plus and minus 30 mV. Every step must give a valid decision, and a trip outside the window gives no figure.
     - The offset testbench ``benches/offset.sch`` searches a fixed window of plus and minus 30 mV in ten steps. A step without a valid decision, or a trip point outside the window, gives no figure. Tests cover trip points at 29.8 mV and 30.2 mV of either sign and an undecided cell.
   * - R7
     - The energy settling rule fails a design within the limit
     - With alternating inputs, consecutive cycles are opposite decisions. At ss 0 C a 0.5 fF load imbalance gave 10.94 fJ and 11.20 fJ (2.3%), and at ff 85 C the two differed by 10%.
     - high
     - Each cycle is compared with the cycle two before it, which has the same input, within 2% or 0.5 fJ, whichever is larger.
     - Each measured cycle is compared after at least three cycles of the same pattern. A test with a load that changes in the last cycles gives no figure.
   * - R8
     - A met row can return through the wildcard pending row
     - The locked row ``comparator:*`` let the project list any item again, so a layout that grew past 250 um2 could be listed pending and CI would stay green.
     - high
     - ``signoff/pending`` lists explicit rows, and ``signoff/met`` holds the rows once met.
     - ``.ci/run`` fails when a met row stands in the pending list (``fenland_sizer/pending.py``, ``tests/test_pending.py``).
   * - R9
     - No area budget, and C_S cannot grow far
     - At ff 85 C and vref 1.0 V with PMOS of 1 um by 3 um, C_S of 183 fF lost the decision and 387 fF was needed. At 1.5 fF/um2 with the Metal5 enclosure that MIM alone is 296 um2, against 250 um2 for the cell. PMOS of 0.3 um by 10 um held with 183 fF.
     - high
     - C_S is one 15 um by 12 um MIM placed over the devices, and the hold condition is met through narrow, long PMOS (P1 and P2 of 0.35 um by 10 um).
     - The area row is measured by sign-off on the layout in CI. ``make predict`` holds the footprint model of the sizing against the layout's bounding box (232.61 um2 both, *Sizing equations*, section 6), and ``tests/test_footprint.py`` holds it against the first cut and five altered sizings. The sizer keeps the least hold margin over every corner and vref at 1.5 or more and the area under 237.5 um2 (*Sizing equations*, section 3), and ``make predict`` holds the margin against ngspice at ff 85 C and vref 0.80 V (1.81 against 2.01, *Sizing equations*, section 6).
   * - R10
     - CI run time is not budgeted
     - 400 offset samples of 10 steps took 2.6 s to 5.7 s a sample at 0.5 us to 1 us steps before extraction, and a 5 us step gave the same trip in 0.82 s. The table build at 60 sets took about 11 CPU-minutes, and float64 tables near 1 GB would be copied into every fault copy.
     - medium
     - Counts are fixed (5 us maximum step, ten bisection steps, 40 samples). The device tables have a fixed float32 grid, and ``make tables`` fails when they pass 50 MB.
     - The time of each stage, the table sweep and the mismatch fit among them, is recorded in *CI run time*, section 2.
   * - R11
     - Length is the wrong lever for lv NMOS leakage
     - At ff 85 C and 1.2 V the lv NMOS off-current per um was 1.7 nA at L 0.13 um, 12.5 nA at 0.5 um, 8.1 nA at 2 um and 4.3 nA at 5 um, against 11 pA for the hv NMOS. One minimum lv NMOS holding pc off vss for half a cycle costs about 157 fJ of the 300 fJ limit.
     - high
     - Every NMOS is an hv device (N1 to N4, RN and RP). The only lv devices are P1 and P2.
     - The hv tables are built with the off-current of every device. ``tests/test_tables.py`` holds the lv NMOS off-current at ff 85 C against the review's probe at four lengths, and the hv NMOS at its minimum length.

3. Cases of the second review
=============================

A second review of the plan raised four cases, found by reading alone. Each was run on the smallest bench that shows it, and the cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - C_S has no working discharge path, so one large input can spoil the decisions after it
     - Without a reset, an input at 1.2 V for one cycle made the next -3 mV decision fail at tt 0 C for every vref (selected output 0.000 V to 0.041 V, ``benches/probes/no_reset.spice``).
     - high
     - RN and RP empty the latch nodes and C_S into the clock at every minimum.
     - The decide bench holds the input at the far end of its range two cycles before each measurement, and the project row cs_reset limits V_S at the clock minimum to 50 mV.
   * - 2
     - The offset search can draw a new mismatch sample at every step
     - Plain ngspice draws the mismatch again at every ``reset``, so each step of the bisection would see another sample. The case does not arise under sign-off.
     - low
     - None is needed. Sign-off gives the seed as ``.option seed``, which repeats the draw at each ``reset``.
     - The offset bench reads a sentinel device of the kit at every step and gives no figure if its current changes.
   * - 3
     - Inputs far from vref are never tested
     - With the input at 0 V and vref 0.85 V to 1.00 V, the first reset scheme (one device from pc to C_S) decided wrongly at tt 0 C, ff 0 C and sf 0 C. With the input at vdd the low level of the latch stayed set by vref, and that end was correct.
     - medium
     - The reset was split into RN and RP on the two latch nodes, so both nodes follow the clock alike.
     - The project rows span_decision, span_high and span_low hold the output limits with the input at 0 V and at vdd, at every vref and corner.
   * - 4
     - The energy row reads one figure, but the bench measures several patterns
     - The row reads one ``net_fj``, while the bench measures an alternating pattern and a held pattern of each sign, so a pattern over the limit could go unread. No figures are given for this case.
     - high
     - ``net_fj`` is the largest settled cycle over the alternating and held patterns and both input signs, and ``recovered_ratio`` is the smallest.
     - Tests with a load that dissipates only above, or only below, vref check both orders.

4. Review of the buffer change
==============================

After the first cut, the plan was changed to put the reference paper's buffer on a second power-clock in antiphase. The review of that change ran short ngspice decks (schematic, typical MIM, 10 fF loads, vref 1.00 V, 15 cycles at plus and minus 3 mV and the range ends) and found four failures, recorded in *Design review of the comparator plan*, section 3. The change was withdrawn, and the cell keeps one clock. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - The buffer draws a static current from a clock to vss at ff 85 C
     - With the pass NMOS gated straight by the latch nodes, both nodes sat near 0.6 V around mid-clock, so both pass NMOS conducted against the holds. The net energy was about 26 pJ per conversion against 300 fJ, with every decision correct. With one hv follower stage, the losing node at 0.81 V turned on its follower, which fed the discharge device of its buffer input (gated by the winning node at 1.2 V). That path carried 2.1 uA at the clock peak and about 650 pJ per conversion.
     - high
     - Any buffer arrangement is judged by the energy bench at ff 85 C and vref 1.00 V as well as by the decide bench. No NMOS of a buffer may be gated by a latch node while its path to vss is open.
     - The energy bench at ff 85 C and vref 1.00 V for every probe cell in ``benches/probes/study.py`` (``make buffer-study``), and the losing-node bound of the stage equation (``fenland_sizer/shifter.py``). The study's record and its figures are in *Output buffer study*, section 4.
   * - B2
     - At ss 0 C the buffer inputs never reach the pass threshold
     - One hv follower from pc, pass NMOS of 1.5 um by 0.45 um. At the peak of pc the buffer input read 0.50 V against a pass threshold of 0.70 V (0.79 V with body effect). As pc fell, the winning latch node followed it, and the buffer input fell to 0.09 V by the peak of the second clock. All 15 reads kept the state of the first cycle, 11 of them wrong.
     - high
     - The case (ss 0 C, vref 1.00 V, -3 mV after +3 mV) is a required case of the study. The stage count cannot repair it.
     - The case of ``benches/probes/flip.sp`` at ss 0 C and vref 1.00 V (-3 mV after +3 mV) for every probe cell, and the headroom bound of the stage equation. The study's record and its figures are in *Output buffer study*, section 4.
   * - B3
     - No stage count gives a working buffer, so the stage equation has no answer
     - Zero stages fail B1 at ff 85 C, and one stage fails B1 and B2. Two stages at ss 0 C leave the second follower about 0.2 V of gate drive against a 0.70 V threshold, by a hand estimate of the review.
     - medium
     - The stage equation computes both bounds of the window from the device tables (headroom at ss 0 C, losing-node level at ff 85 C and vref 1.00 V) and reports an empty window with the bound that closes it.
     - The empty window that ``fenland-sizer stages`` (``make stages``) reports, and its tests in ``tests/test_shifter.py``. The window at each corner is in *Output buffer study*, section 3.3, and the probes of two stages in section 4.2.
   * - B4
     - The change moved the read instant of the output rows to a clock the specification does not have
     - At the peak of pc the buffer outputs read 0 V and 0 V at ff 85 C, so the output and decision rows would fail at every corner. They passed only when read half a period later, on the second clock.
     - high
     - The cell keeps the specification's single clock, and every row is read at its peak.
     - The single clock of the cell. Every bench and probe reads its rows at the peak of pc, and the cell has no second clock. The study's record and its figures are in *Output buffer study*, section 4.

5. Findings of the generated sizing
===================================

Sizing the cell with the tool raised nine cases that the plan had not named, each found by a probe or a sign-off run of this project. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - A step of the offset search can land in the latch's metastable window
     - The first generated sizing, chosen without a regeneration constraint (C_S 234 fF, P1 and P2 0.29/10 um, RN and RP 0.63/4.14 um), failed offset_sigma in a sign-off run by hand: at ss 85 C, sample 17, step 9 stood within about 0.1 uV of the trip point (a bisection of 24 steps on the extracted netlist, run by hand), the latch split at 159 degrees and sense_v read 0.914 V. The 14-step search gave no value in 13 of 400 runs. The first cut had decided all 800.
     - high
     - The sizer keeps a regeneration figure (the latch PMOS's gm less the reset NMOS's conductance, over the latch node's capacitance with its wiring, times the time from the split to 150 degrees) at 43 or more at vref 0.80 V, the first cut's least (*Sizing equations*, section 2.5). The window cannot be closed, only narrowed.
     - The offset rows in sign-off. In the run of *Sizing equations*, section 9, all 400 searches of 10 steps decided, and 398 of 400 of 14 steps, where the stretch row offset_margin is noted as not measured.
   * - S2
     - Narrow devices leak more for each um than the tables' reference width
     - The hold margin of a sizing with P1 of 0.31 um was predicted at 2.49 against 1.94 from ngspice at ff 85 C and vref 0.80 V (+28%), because the off-current was scaled from 1 um. An sg13_lv_pmos of 0.31 um leaks 1.34 times as much for each um, and an sg13_hv_nmos of 0.31 um twice as much.
     - high
     - The tables gain ioff_w, the off-current against width, and the equations read every off-current at the device's own width (*Device tables and mismatch*, section 1).
     - ``make predict`` holds the hold margin within 25% (-10.0%), and ``tests/test_tables.py`` holds the rebuilt test tables.
   * - S3
     - The reset NMOS slows the latch
     - A wider reset NMOS lowers the predicted loss of C_S, and the first search widened RN and RP from 0.3 um to 0.63 um. Its current falls as the latch node rises, so it holds the nodes' difference back, and in the bisection probes of S1 the split near the trip point came a few degrees earlier with RN and RP put back to 0.3/5 um.
     - medium
     - The regeneration figure subtracts the reset NMOS's conductance, so the search weighs the reset against the latch.
     - ``tests/test_comparator.py`` holds the figure falling with a wider output PMOS and with more node capacitance. The sign-off run of S1.
   * - S4
     - A jog of a latch riser shorter than a via pad overlaps two vias
     - The layout of a generated sizing placed the Via2 of the dn and dp risers 15 nm from the Via2 of their jogs, and the kit's deck found V2.a twice.
     - high
     - A riser within a via pad of the latch's side moves along its track to that side instead of jogging. The first cut's layout is unchanged, byte for byte.
     - DRC in sign-off on the committed sizing.
   * - S5
     - Narrow input fingers leave no room for the tracks across the input row
     - N1 and N2 of 3 um in two fingers (1.5 um a finger) failed M1.b and M2.b, and so did 1.75 um a finger. 1.8 um was clean.
     - medium
     - The layout and the footprint model refuse input fingers under 1.8 um, and the sizer's least input width is 3.6 um.
     - ``tests/test_footprint.py`` at 3.6 um and 3.58 um of input width.
   * - S6
     - The search's path follows the OpenBLAS kernel, and where it stalls it is slow to get inside or finds no sizing
     - The same tables and specification, sized by hand runs with ``OPENBLAS_CORETYPE`` forced: the Haswell kernel gave the committed sizing with 2, 4 and 8 workers; the Prescott kernel took 6821 evaluations and ended at another sizing, of 29.67 fJ against 28.72 fJ. A CI run of commit bbe7a1c on a clean clone, without the setting, picked the SkylakeX kernel and failed ``make size`` on the regeneration and the area. Four constraints leave only a few percent between them, and COBYLA stalls where they meet.
     - medium
     - The Makefile sets ``OPENBLAS_CORETYPE=Haswell`` and one OpenBLAS thread, so that ``make size`` repeats the committed file and ``[[rebuilt]]`` holds it. COBYLA has been replaced by the search on the grid of S9, which does not pull the bounds in and holds every constraint at its own bound (*Sizing equations*, section 3.4).
     - ``[[rebuilt]]`` of sign-off on every CI run. The kernel runs are hand runs and gate nothing.
   * - S7
     - Latch and reset devices under 0.29 um fail DRC
     - The search chose RN and RP of 0.17 um, and the layout failed TGO.b and M1.b. The reset pair failed M1.b from 0.17 um to 0.28 um and the latch pair from 0.15 um to 0.28 um; both were clean at 0.29 um and 0.30 um.
     - medium
     - The layout and the footprint model refuse a latch, reset or output device under 0.29 um, and the sizer's least latch and reset widths are 0.29 um.
     - ``tests/test_footprint.py`` at 0.29 um and 0.28 um for P1 and RN.
   * - S8
     - The input pair's dummies are shorter than the pair
     - The first cut drew the input dummies 0.45 um long against the pair's 2.5 um to save area, and the generated cell kept 0.45 um against 2.87 um. The edge fingers then see another gate beside them than the middle ones. ``checks/structure.py`` flags both dummies of the input row of commit 27e9e7a (3.95/0.45 um, not the row's 3.95/2.87 um).
     - medium
     - The dummies take the row's gate length, and the footprint model follows. That sizing would have drawn 294.37 um2, so the sizing was rebuilt, with the area target at 0.98 of the row, since 0.95 left no sizing (*Own layout checks*, section 4).
     - ``make check-structure`` inside ``make test``, and the sign-off fault ``missing_dummy``.
   * - S9
     - The search's path follows numpy's vector code
     - ``.ci/run`` on a clean clone of commit 94d8607, with an empty HOME under ``taskset -c 0,1``, on a host whose numpy dispatched its X86_V4 and AVX512_ICL code, wrote N1 and N2 11.5/1.75 um against the committed 11.34/1.77 um, with P1, P2, RN, RP and the plate changed too, after 5382 evaluations against 5536. Sign-off's ``rebuilt`` check failed on ``sizing/comparator.toml``. COBYLA in the pinned SciPy is written in numpy, and its path followed the last bits of numpy's vector code. On this project's host, which has X86_V4 and lacks AVX512_ICL, the same search without a pin repeated the 5382 evaluations and that sizing.
     - medium
     - The Makefile pins numpy's dispatch to its AVX2 level (``NPY_DISABLE_CPU_FEATURES``). The search works on the grid from its first point and compares every figure in whole steps far above the last bits, and a tie goes to the smaller sizes (*Sizing equations*, section 3.4).
     - ``tests/test_sizer.py`` runs the search on a case of two sizes under numpy's X86_V3 level and its baseline and on tables moved one unit in their last place, and requires the same sizes. ``make size`` was run by hand with and without the pin and on such tables, and gave the same sizing after 3241 evaluations each (*Sizing equations*, section 3.4). ``[[rebuilt]]`` of sign-off on every CI run.

6. Findings of the noise probe
==============================

Before the noise bench was built, a probe tried the plan's method for it (*fenland-sizer architecture*, section 4) on the generated cell. It was run by hand in a scratch folder on the netlist that xschem wrote at commit 07b9f15, at tt 0 C and vref 0.80 V with an overdrive of +3 mV, and its decks are not kept in the repository. It raised the first finding of the following table, and a later run of the bench on the schematic the second.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - N1
     - A static .noise at the split, integrated over the band of the integration time, understates the noise of the decision
     - The transient split (latch nodes 100 mV apart) at 2.2596 ms, with pc at 0.636 V, V_S at 0.331 V and the latch nodes at 0.342 V and 0.442 V. S left the clock by 10 mV 122 us earlier, which gives a band of 4.09 kHz. On that bias (clock at DC, S held by a source, each latch node fed from its common level through 1e15 H) the input-referred density was 1.97 uV per root hertz from 1 kHz to 100 kHz, and the noise over 1 Hz to 4.09 kHz 0.127 mV rms, 96% of it thermal, with N1 and N2 giving 62% of the output noise power and P1 and P2 38%. The latch's sensitivity to a charge of plus and minus 2e-17 C on dn, injected at 40 instants 0.5 us apart before the split, weights only the last 2 us to 5 us before the instant at which the decision is read. Weighted by that sensitivity, the static density of each instant gives 0.86 mV to 1.02 mV input-referred, for the decision read at 100 mV to 10 mV of split. The same sensitivity times the transient gm of N1 gives back the simulated input gain within 7%. At the common level N1 has a VDS of 61 mV against 11 mV in the transient, and a gm of 9.1 nS against 3.7 nS. The source ``trrandom(2 TS SIGMA 0)`` gave no noise, because its third argument is a delay; ``trrandom(2 TS 0 SIGMA 0)`` gives the Gaussian source, and 200 decisions with it took 7 s.
     - medium
     - The noise bench measures the decision's weight on the input with pulses in a transient, takes its noise bandwidth (39.4 kHz at tt 0 C on the schematic, not 4.09 kHz) and runs ``.noise`` on the bias at the weight's centroid, about 10 us before the latch nodes are 30 mV apart, where they are still within a few millivolts of each other (*Input-referred noise*, section 2).
     - ``make predict`` holds the figure at tt 0 C against the channel noise that the equations give at the split, over the same band (0.699 mV against 0.677 mV, +3.2%). ``make count`` holds it against 200 decisions with a ``trrandom`` input of its density at one sigma, and sign-off measures the stretch row input_noise at every corner (*Input-referred noise*, sections 3 to 5).
   * - N2
     - The noise bench refuses its figure on the schematic at sf 85 C
     - On the sizing of the search on the grid (commit f70fe5d) the pulses accounted for 1.154 of the gain at DC on the schematic at sf 85 C, outside the coverage of 0.9 to 1.1, in two runs by hand of ``fenland-sizer noise``, and the weight at the read instant was still 21% of its peak. The extracted netlist read a coverage of 1.023 and 0.670 mV at that corner in the CI run of that commit.
     - medium
     - None yet. The refusal is the bench's own check at work, and sign-off measures the stretch row on the extracted netlist, where every corner passed. The schematic figure at that corner stands refused in *Input-referred noise*, section 3.
     - ``fenland-sizer noise --corner all`` by hand on the tree of commit f70fe5d, and the stretch row input_noise of every sign-off run.

7. Findings of the front end's first cut
========================================

Sizing the front end by hand raised four cases that the plan had not named, each found in the hand runs of the first cut (*Charge-sensitive front end*, sections 3 and 4), and the chain with the comparator on `out` raised a fifth. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 20 23

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - FE1
     - An lv input device's gate current moves the CSA's output out of its range at 85 C
     - An lv PMOS of 40 um by 1 um as the input device, C_F of 26 fF: at ff 85 C the CSA's output rose from 0.93 V to 1.14 V between the end of the reset and the charge, about 23 pA into C_F, and the output left the cascode load's range, so the CSA gave 1.9 mV/fC in the next cycle.
     - high
     - The input device is an hv PMOS, whose thick oxide draws no such current, and the reset ends 160 us before the charge, not 400 us. C_F is 38 fF, so the lower gate level of the hv device leaves room for the swing of 10 fC.
     - The rows charge_gain and chain_decision at every corner in the front end's sign-off.
   * - FE2
     - The hold stops short of the level that the clear left, a dead zone of a few millivolts
     - The hold's OTA has a gain of about 30 where its output must move the charging device from conducting to off, so `out` ends a few millivolts above the level at which the loop starts to charge again. In the hand runs the held peak at 1 fC was 2.5 mV to 4.7 mV under the shaper's peak above its baseline, while 10 fC lost under 1%, and a clear that left `out` above `in` gave no held peak at 1 fC at all.
     - medium
     - The clear ties the hold capacitor to vbl through RK while the loop holds `out` at the shaper's baseline, and the OTA's input on `in` is twice as wide as the one on `out`, so the clear always leaves `out` where the loop holds it. The dead zone itself remains, and a hold of more gain is later work.
     - The stretch row gain_nonlinearity, and the chain bench, which sets its charges from the held peak at its own corner.
   * - FE3
     - The rhigh strips' own capacitance lengthens the shaper's time constants
     - Three time constants of 6.0 us from the drawn R and C gave a peaking time of 19.2 us at tt 27 C, against 12 us for an ideal CR-RC2, since the 6000 um of RP carries 0.57 pF to the substrate against CP's 0.34 pF.
     - low
     - The peaking time lies from 13 us to 26 us over the corners, inside the window of 8 us to 32 us, so the first cut keeps it. The tool's equations must model the strips' capacitance.
     - The row peaking_time at every corner in the front end's sign-off.
   * - FE4
     - A five-transistor OTA loses its gain into the shaper's megaohm loads
     - With the second pole after OTA2, OTA2 (0.28 uA a side) drove 1.7 Mohm and gave 2.0 of its divider's gain of 2.7 at 0 C and 1.77 at 85 C, so the charge gain fell by 12% from 0 C to 85 C.
     - medium
     - The second pole comes before OTA2, whose divider is 5.0 Mohm and 8.8 Mohm and whose tail is 0.56 uA, and CO limits its bandwidth.
     - The row charge_gain at every corner in the front end's sign-off.
   * - FE5
     - Comparator kickback lifts the held level
     - `out` rose by up to 10.8 mV, and 35 of 144 decisions at 3 mV and 5 mV were wrong.
     - high
     - A unity-gain buffer in the hold's loop drives `out`.
     - Rows chain_decision_3mv and hold_droop.
