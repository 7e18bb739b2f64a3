# Charge-recovery comparator

## 1. Design

The comparator is a charge-recovery discriminator on IHP SG13G2. It sits behind a charge-sensitive amplifier and decides in every clock cycle whether the amplifier's output (`inp`) is above a reference (`vref`). It takes no DC supply and is driven instead by a sine power-clock (`pc`), so the charge on its nodes is returned to the clock as the clock falls. The decision circuit is an ECRL-style latch. The latch PMOS P1 and P2 are cross-coupled with their sources on the clock, and the input NMOS N1 (gate `inp`) and N2 (gate `vref`) have their drains on the latch nodes dn and dp and their sources joined on node S, which C_S (a MIM capacitor) holds to `vss`. Two reset NMOS, RN and RP, gated by `vref`, let both latch nodes follow the clock alike early in the rise and empty C_S into the clock near every minimum. The output stage takes its supply from the latch nodes. P3 and P4 are sourced from dp and dn and gated by the other node, and the cross-coupled NMOS N3 and N4 hold each output to `vss` while the other is high. Every device is a device of the kit, and every NMOS that can stand the clock off `vss` is an hv device. The devices and their sizes are given in *Schematic and testbenches*, section 1, and the choice of the sizes in *Sizing equations*.

## 2. Ports

<!-- begin generated: ports, by fenland-sizer datasheet (make datasheet) -->

The cell `comparator` has the following ports, in the order of the sign-off configuration that the sign-off run by hand on the tree of the commit that brings the datasheet checked.

| Port   | Direction | Function                                      |
|--------|-----------|-----------------------------------------------|
| `pc`   | supply    | sine power-clock, 0 V to 1.2 V at 1 kHz       |
| `inp`  | input     | signal from the shaper, 0 V to 1.2 V          |
| `vref` | input     | threshold, 0.65 V to 1.00 V                   |
| `outp` | output    | high at the clock peak when inp is above vref |
| `outn` | output    | complement of outp                            |
| `vss`  | ground    | substrate and C_S return                      |

<!-- end generated: ports -->

The power-clock is the cell's only supply. The specification names one clock, and every row is read at its peak.

As the clock rises, N1 and N2 charge C_S and the latch nodes rise, and the cell kicks charge into `inp` through the gate of N1 and into `vref` through the gates of N2, RN and RP. `inp` and `vref` must therefore be driven from sources that hold their level against this kickback. A hold capacitor of 1.95 pF with nothing else to hold it rose by 1.0 mV to 2.8 mV at vref 0.65 V and by 5.2 mV to 10.8 mV at vref 1.00 V before the decision, 2 fC to 21 fC, over the front end's twelve corners (the front end's sign-off run by hand on the tree of commit f2fa93e, *Charge-sensitive front end*, section 3.5), which is enough to turn a decision at 3 mV of overdrive.

## 3. Operating conditions

<!-- begin generated: conditions, by fenland-sizer datasheet (make datasheet) -->

The corners of the specification, at which the sign-off run by hand on the tree of the commit that brings the datasheet measured every row, are given in the following table. Every binding row must hold at each of them after extraction.

| Corner | Process | Temperature | Clock amplitude (vdd) | Load on each output (cload) |
|--------|---------|------------:|----------------------:|----------------------------:|
| tt_0c  | tt      |         0 C |                 1.2 V |                       10 fF |
| tt_85c | tt      |        85 C |                 1.2 V |                       10 fF |
| ss_0c  | ss      |         0 C |                 1.2 V |                       10 fF |
| ss_85c | ss      |        85 C |                 1.2 V |                       10 fF |
| ff_0c  | ff      |         0 C |                 1.2 V |                       10 fF |
| ff_85c | ff      |        85 C |                 1.2 V |                       10 fF |
| sf_0c  | sf      |         0 C |                 1.2 V |                       10 fF |
| sf_85c | sf      |        85 C |                 1.2 V |                       10 fF |
| fs_0c  | fs      |         0 C |                 1.2 V |                       10 fF |
| fs_85c | fs      |        85 C |                 1.2 V |                       10 fF |

The clock and the input are given by the following conditions of the design inputs.

| Condition                      | Value                                 |
|--------------------------------|---------------------------------------|
| clock                          | sine from 0 V to the amplitude, 1 kHz |
| reference vref                 | 0.65 V to 1.00 V                      |
| overdrive of the decision rows | plus and minus 3 mV                   |

<!-- end generated: conditions -->

## 4. Normal operation

Every cycle of the clock is one conversion. Near the clock minimum the reset devices empty C_S into the clock, so that an input at the far end of its range leaves nothing behind for the next cycle. As the clock rises, both latch nodes follow it through P1 and P2, N1 and N2 charge C_S, and the side whose gate is higher pulls its latch node down harder. V_S settles near vref less the threshold of the input NMOS, which keeps the input pair in weak to moderate inversion over the whole reference range. The latch leaves balance late in the rise, and the input counts only over the few microseconds in which it does (*Input-referred noise*, section 1). The node on the side of the lower input then follows the clock, and the other is held near S.

The output stage moves only after the latch has split. The output that the input selects (`outp` when `inp` is above `vref`, `outn` otherwise) follows the high latch node to the clock's peak, where the decision is read, and the other output is held at `vss`. As the clock falls, the high latch node and the high output return their charge to the clock through P1 or P2 and through P3 or P4. The input must therefore be settled before the latch splits and need not be held after the clock peak.

The following figure shows the three cycles of the decide bench on the extracted netlist. The input is at 0 V in the first cycle and below vref in the second, and it is just above vref in the third, so the decision of the last cycle changes from the one before (*Schematic and testbenches*, section 3).

<!-- begin generated: decision, by fenland-sizer datasheet (make datasheet) -->

![One decision](comparator/decision.png)

Figure 1. The clock, the latch nodes (dn, dp) and the outputs through a decision at tt 0 C, vref 0.80 V, +3 mV, from the decide deck of the sign-off run by hand on the tree of the commit that brings the datasheet, run again on its extracted netlist. `sense_v` read 1.19995 V at the clock peak, in the run and when run again.

<!-- end generated: decision -->

## 5. Characteristics

Every row of the specification is measured by sign-off on the extracted netlist of the layout, with the kit's models at each corner of section 3. The binding rows are those of the specification, the project rows are those that the sign-off configuration adds, and the stretch rows are printed but gate nothing.

<!-- begin generated: characteristics, by fenland-sizer datasheet (make datasheet) -->

The following table gives every row of the specification check of the sign-off run by hand on the tree of the commit that brings the datasheet, which ended with SIGNOFF PASS. The least and the greatest value of a row are taken over every corner and condition at which it was measured, each with the first condition at which it occurs. The typical value is the one at tt 0 C, and where a row has several conditions at tt 0 C (a vref or overdrive sweep), the least and the greatest value there are given. A row with a sigma statistic has one value at each corner, the sigma of its samples. Values are in the unit of their row's Unit column, and the limit is in the unit of the row.

| Row                     | Figure                   | Kind    | Limit              | Unit |    Least | Where least                                    |              Typical | Greatest | Where greatest                         | Verdict      |
|-------------------------|--------------------------|---------|--------------------|------|---------:|------------------------------------------------|---------------------:|---------:|----------------------------------------|--------------|
| `energy_per_conversion` | `energy.net_fj`          | binding | at most 300 fJ     | fJ   |  24.6122 | ff 0 C, vref 0.65 V                            |   25.6115 to 26.6850 |  33.2760 | ff 85 C, vref 0.65 V                   | met          |
| `decision_vref_0p8`     | `decide.sense_v`         | binding | at least 0.95 V    | V    |  1.19988 | ff 85 C, vref 0.80 V, +3 mV                    |   1.19994 to 1.19995 |  1.20000 | ss 0 C, vref 0.80 V, -3 mV, and 1 more | met          |
| `decision_vref_range`   | `decide.sense_v`         | binding | at least 0.95 V    | V    |  1.19984 | ff 85 C, vref 1.00 V, -3 mV                    |   1.19991 to 1.19997 |  1.20000 | ss 0 C, vref 0.80 V, -3 mV, and 1 more | met          |
| `offset_sigma`          | `offset.offset_mv`       | binding | sigma at most 4 mV | mV   |  2.83613 | ff 0 C, vref 0.80 V                            |              2.87503 |  2.93671 | ss 85 C, vref 0.80 V                   | met          |
| `output_high`           | `decide.high_v`          | binding | at least 1.05 V    | V    |  1.19984 | ff 85 C, vref 1.00 V, -3 mV                    |   1.19991 to 1.19997 |  1.19998 | ss 0 C, vref 0.80 V, -3 mV, and 3 more | met          |
| `output_low`            | `decide.low_v`           | binding | at most 0.1 V      | uV   | -20.8320 | ss 0 C, vref 0.80 V, -3 mV                     |  -6.02573 to 9.25825 |  12.6004 | fs 0 C, vref 0.75 V, +3 mV             | met          |
| `area`                  | `comparator.area_um2`    | binding | at most 250 um2    | um2  |  244.802 | the bounding box of comparator                 |              244.802 |  244.802 | the bounding box of comparator         | met          |
| `recovered_energy`      | `energy.recovered_ratio` | stretch | at least 0.5       |      | 0.545471 | ss 0 C, vref 0.65 V                            | 0.571635 to 0.739324 | 0.775526 | tt 85 C, vref 1.00 V                   | met          |
| `input_noise`           | `noise.input_mv_rms`     | stretch | at most 1 mV       | mV   | 0.592517 | ff 0 C, vref 0.80 V                            |             0.610556 | 0.698338 | ss 85 C, vref 0.80 V                   | met          |
| `cs_reset`              | `decide.reset_v`         | project | at most 0.05 V     | mV   |  2.73750 | sf 0 C, vref 0.80 V, +3 mV                     |   2.99523 to 4.63680 |  4.74324 | ff 85 C, vref 0.65 V, +3 mV            | met          |
| `offset_margin`         | `offset.offset_mv`       | stretch | sigma at most 4 mV | mV   |          |                                                |                      |          |                                        | not measured |
| `metastable_window`     | `window.window_uv`       | stretch | at most 1000 uV    | uV   |  0.00000 | ff 0 C, vref 0.80 V, and 1 more                |            0.0271797 | 0.114799 | ss 0 C, vref 0.80 V                    | met          |
| `span_decision`         | `span.sense_v`           | project | at least 0.95 V    | V    |  1.19989 | ff 0 C, vref 0.95 V, input at vdd              |   1.19990 to 1.19998 |  1.20006 | fs 0 C, vref 1.00 V, input at 0 V      | met          |
| `span_high`             | `span.high_v`            | project | at least 1.05 V    | V    |  1.19990 | tt 0 C, vref 0.90 V, input at vdd, and 10 more |   1.19990 to 1.19997 |  1.20006 | ss 0 C, vref 1.00 V, input at vdd      | met          |
| `span_low`              | `span.low_v`             | project | at most 0.1 V      | uV   | -23.8472 | ss 0 C, vref 0.95 V, input at vdd              |  -8.19068 to 7.70249 |  23.3640 | ss 0 C, vref 0.95 V, input at 0 V      | met          |
| `sweep_decision`        | `sweep.sense_v`          | project | at least 0.95 V    | V    |  1.19988 | ff 85 C, vref 0.80 V, +3 mV                    |   1.19994 to 1.19997 |  1.20000 | ss 0 C, vref 0.80 V, -3 mV, and 1 more | met          |
| `sweep_fine`            | `sweep.sense_v`          | stretch | at least 0.95 V    | V    |  1.19987 | ff 85 C, vref 0.80 V, -1 mV, and 1 more        |   1.19994 to 1.19995 |  1.20000 | ss 0 C, vref 0.80 V, +2 mV             | met          |
| `vref_sweep_decision`   | `vref_sweep.sense_v`     | stretch | at least 0.95 V    | V    |  1.19981 | fs 85 C, vref 1.05 V, -3 mV, and 1 more        |   1.19990 to 1.19997 |  1.20000 | ss 0 C, vref 0.80 V, -3 mV, and 1 more | met          |
| `vref_sweep_high`       | `vref_sweep.high_v`      | stretch | at least 1.05 V    | V    |  1.19981 | fs 85 C, vref 1.05 V, -3 mV, and 1 more        |   1.19991 to 1.19998 |  1.19998 | tt 0 C, vref 0.60 V, +3 mV, and 8 more | met          |
| `vref_sweep_low`        | `vref_sweep.low_v`       | stretch | at most 0.1 V      | uV   | -20.8320 | ss 0 C, vref 0.80 V, -3 mV                     |  -8.95450 to 12.2086 |  15.5255 | sf 0 C, vref 1.05 V, +3 mV             | met          |

The following rows have no value in the sign-off run by hand on the tree of the commit that brings the datasheet, each with the reason that sign-off gives:

- `offset_margin`: 5 of 400 runs gave no value: at ss_0c steps=14 vref=0.8 sample 10, no line 'offset_mv = number' was printed (only: vp, vn); see build/signoff/comparator/spec/offset/ss_0c_steps_14_vref_0.8_sample_10/run.log

<!-- end generated: characteristics -->

The decision is read as the selected output minus the other at the clock peak (`sense_v`), so it is positive for a correct decision, and a decision counts when it reaches the limit of the decision rows, the swing between the limits of the output levels. Energy per conversion is the net energy that the clock delivers over one settled cycle, the largest over the input patterns of the energy bench.

### 5.1 Cell

<!-- begin generated: cell, by fenland-sizer datasheet (make datasheet) -->

The cell's own figures in the sign-off run by hand on the tree of the commit that brings the datasheet are given in the following table, with the check of the run that measured each.

| Figure                 | Meaning                             | Check |   Value | Unit |
|------------------------|-------------------------------------|-------|--------:|------|
| `comparator.area_um2`  | bounding box of the layout          | lvs   | 244.802 | um2  |
| `comparator.wiring_fF` | wiring capacitance after extraction | pex   | 46.6343 | fF   |

<!-- end generated: cell -->

### 5.2 Offset

The offset of one mismatch sample is its trip point minus vref, found by a bisection on the input in a fixed window, and the offset row holds the sigma of a fixed set of samples at each corner (*Schematic and testbenches*, section 3).

<!-- begin generated: sigma, by fenland-sizer datasheet (make datasheet) -->

The rows with a statistic of their samples gave the following values at each corner in the sign-off run by hand on the tree of the commit that brings the datasheet.

| Corner  | `offset_sigma` (mV, sigma of 40 samples) |
|---------|-----------------------------------------:|
| tt 0 C  |                                  2.87503 |
| tt 85 C |                                  2.90130 |
| ss 0 C  |                                  2.89886 |
| ss 85 C |                                  2.93671 |
| ff 0 C  |                                  2.83613 |
| ff 85 C |                                  2.85632 |
| sf 0 C  |                                  2.87313 |
| sf 85 C |                                  2.89308 |
| fs 0 C  |                                  2.86219 |
| fs 85 C |                                  2.89631 |

<!-- end generated: sigma -->

<!-- begin generated: offset, by fenland-sizer datasheet (make datasheet) -->

![Offset samples](comparator/offset.png)

Figure 2. The 40 mismatch samples of `offset_sigma` at ss 85 C, its worst corner, each the trip point of its search, from the logs of the sign-off run by hand on the tree of the commit that brings the datasheet. Their sigma is 2.93671 mV.

<!-- end generated: offset -->

## 6. Decision and reference sweeps

The decision sweep holds vref at one value and steps the overdrive down to the finest step of the sweep rows, each step a change of decision as in the decide bench. The reference sweep steps vref past both ends of the specification's range, to show where the cell stops deciding. Both sweep benches run without mismatch.

<!-- begin generated: decision-sweep, by fenland-sizer datasheet (make datasheet) -->

![Decision sweep](comparator/decision_sweep.png)

Figure 3. Selected output minus the other at the clock peak (`sense_v`) against the overdrive at vref 0.80 V at every corner, from the rows `sweep_decision` and `sweep_fine` of the sign-off run by hand on the tree of the commit that brings the datasheet. The dashed line is the limit.

<!-- end generated: decision-sweep -->

<!-- begin generated: reference-sweep, by fenland-sizer datasheet (make datasheet) -->

![Reference sweep](comparator/reference_sweep.png)

Figure 4. `sense_v` against vref at plus and minus 3 mV, at fs 85 C and ss 0 C, where the least and the greatest value of `vref_sweep_decision` fall, from the sign-off run by hand on the tree of the commit that brings the datasheet. The dashed line is the limit.

<!-- end generated: reference-sweep -->

## 7. Energy

Most of the energy that the clock puts into the cell in the rise is returned to it in the fall, and the net energy is lost in the channels of the devices and in the charge of C_S, which is emptied into the clock near every minimum. The recovered share is the stretch row `recovered_energy` of section 5.

<!-- begin generated: energy, by fenland-sizer datasheet (make datasheet) -->

![Energy per conversion](comparator/energy.png)

Figure 5. Net energy delivered by the power-clock over one settled cycle against vref at every corner, from the row `energy_per_conversion` of the sign-off run by hand on the tree of the commit that brings the datasheet.

<!-- end generated: energy -->

## 8. Metastable window

An input very near the trip point leaves the latch almost balanced when it starts to regenerate, and the latch nodes may not have split far enough by the clock peak for the outputs to reach the decision limit (sense_v of 0.95 V either way). The band of input in which that happens is the metastable window. The window bench finds its two edges with no mismatch at vref 0.80 V, each by a bisection of 24 steps over plus and minus 3 mV, every step a change of decision as in the offset search: the least overdrive that decides high and the greatest that decides low (*Schematic and testbenches*, section 3). Their difference is the stretch row `metastable_window`, whose bound of 1000 uV is the span of the decision sweep's finest steps.

<!-- begin generated: window, by fenland-sizer datasheet (make datasheet) -->

The width of the metastable window with no mismatch, the row `metastable_window` of the sign-off run by hand on the tree of the commit that brings the datasheet, is given at each corner in the following table.

| Corner  | Width (uV) |
|---------|-----------:|
| tt 0 C  |  0.0271797 |
| tt 85 C |  0.0128746 |
| ss 0 C  |   0.114799 |
| ss 85 C | 0.00178814 |
| ff 0 C  |    0.00000 |
| ff 85 C |  0.0303984 |
| sf 0 C  |    0.00000 |
| sf 85 C |  0.0286102 |
| fs 0 C  |  0.0765324 |
| fs 85 C |  0.0518560 |

<!-- end generated: window -->

The window is under 0.12 uV wide at every corner, and at ff 0 C and sf 0 C the two searches met no undecided step, so there it is under one step of the bisection (0.36 nV). Near its edges sense_v is not monotonic over tens of nanovolts, so widths of a few nanovolts depend on the simulator's tolerances as much as on the cell. The same bench, run by hand with `signoff sim signoff/comparator.toml window -j 3 --out build/window` on the tree of commit f70fe5d, put the trip point of the extracted cell with no mismatch at -243 uV (ff 0 C) to -325 uV (ss 85 C).

The window explains the offset searches that give no figure. A search steps to within 29 uV of the trip point in 10 steps and within 3.7 uV in 14, and a step that happens to land inside the sample's own window gives no decision, so the search gives no trip point. The binding row `offset_sigma` decided every step of its 400 searches in the CI run of commit f70fe5d, and 5 of the 400 searches of the stretch row `offset_margin` gave no figure. In draws of 200 samples, three more gave none at ff 85 C and one at fs 85 C with seed 2027. For each of these nine samples the window bench was run again on the sample's own mismatch draw, centred on its trip point. The results are given in the following table (trip point of the 10-step search in mV, the rest in uV), and they are listed in `tests/cases/window/listed.toml`, which `make window-cases` writes and a test holds.

| Corner | Seed | Sample | Trip, 10 steps | Failing step | Step input | sense_v (V) | Own window | Step from own trip point | Step |
|---|---|---|---|---|---|---|---|---|---|
| ff_85c | 0 | 4 | 1.3770 | 12 | 1369.63 | +0.474 | 0.069 | +0.052 | outside, listed miss |
| fs_0c | 0 | 28 | 0.3223 | 13 | 311.28 | -0.721 | 0.075 | -0.027 | inside |
| ss_0c | 0 | 10 | -0.6738 | 12 | -681.15 | +0.875 | 0.295 | +0.119 | inside |
| ss_0c | 0 | 18 | 2.8418 | 13 | 2838.13 | -0.169 | 0.243 | -0.037 | inside |
| ss_0c | 0 | 29 | 0.7324 | 11 | 747.07 | +0.848 | 0.161 | +0.090 | outside, listed miss |
| ff_85c | 0 | 47 | 1.0254 | 12 | 1032.71 | -0.646 | 0.024 | +0.000 | inside |
| ff_85c | 0 | 92 | -2.7832 | 13 | -2801.51 | -0.674 | 0.070 | -0.030 | inside |
| ff_85c | 0 | 148 | 0.7324 | 13 | 736.08 | -0.503 | 0.050 | -0.021 | inside |
| fs_85c | 2027 | 20270123 | 4.1309 | 13 | 4149.17 | -0.214 | 0.033 | -0.006 | inside |

Seven of the nine failing steps lie inside their sample's own window. The other two lie 17.7 nV (ff 85 C, sample 4) and 9.5 nV (ss 0 C, sample 29) above the high edge that the window bench found, where sense_v is not monotonic, so they stand as listed misses of the test. The three samples that gave no figure on the sizing before the search on the grid (samples 142 and 198 at ff 85 C, and 20270058 at fs 85 C with seed 2027) now give one: -1.8475 mV, -3.4845 mV and 4.5319 mV at 14 steps, each within 29 uV of its 10-step figure. A search of more steps comes closer to the trip point and so is more likely to meet the window, which is why the stretch row of 14 steps gives no figure where the binding row of 10 does.

## 9. Crossings

The corners of section 3 take each process at 0 C and 85 C, with the clock at 1.2 V and the MIM at its typical set. The decide bench, the shortest of sign-off, was also run by hand at the crossings that those ranges allow beyond them: slow and cold, and fast and hot, each at a clock amplitude 10% under and over 1.2 V, and the MIM at its worst-case and best-case sets against the same two MOS corners. Its rows (decision_vref_0p8, decision_vref_range, output_high, output_low and cs_reset) held at every crossing. The worst figure of each over vref from 0.65 V to 1.00 V in 50 mV steps and plus and minus 3 mV of overdrive is given in the following table, with ss 0 C at 1.2 V for comparison.

| Corner | Process | Temperature | Clock amplitude | MIM | Least sense_v (V) | Least high_v (V) | Greatest low_v (uV) | Greatest reset_v (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_0c | ss | 0 C | 1.20 V | typical | 1.1999 | 1.1999 | 9.5 | 4.70 |
| ss_0c_1v08 | ss | 0 C | 1.08 V | typical | 1.0799 | 1.0799 | 16.5 | 4.23 |
| ss_0c_1v32 | ss | 0 C | 1.32 V | typical | 1.3199 | 1.3199 | 15.3 | 5.17 |
| ff_85c_1v08 | ff | 85 C | 1.08 V | typical | 1.0798 | 1.0798 | 1.7 | 4.27 |
| ff_85c_1v32 | ff | 85 C | 1.32 V | typical | 1.3199 | 1.3199 | 1.8 | 5.23 |
| ss_0c_cap_wcs | ss | 0 C | 1.20 V | worst case (wcs) | 1.1999 | 1.1999 | 20.2 | 4.60 |
| ss_0c_cap_bcs | ss | 0 C | 1.20 V | best case (bcs) | 1.1999 | 1.1999 | 17.8 | 4.66 |
| ff_85c_cap_wcs | ff | 85 C | 1.20 V | worst case (wcs) | 1.1999 | 1.1999 | 1.4 | 4.71 |
| ff_85c_cap_bcs | ff | 85 C | 1.20 V | best case (bcs) | 1.1998 | 1.1998 | 1.5 | 4.75 |

The cell supports a clock amplitude of 1.08 V to 1.32 V. The selected output reaches the clock's peak within 0.2 mV at every crossing, so output_high (at least 1.05 V) sets the least amplitude near 1.05 V, and 1.08 V leaves it 30 mV. The energy, offset, noise and window benches were not run at the crossings, so their rows are known at the corners of section 3 alone.

The crossings are corners of `signoff/crossings.toml`, which includes the sign-off configuration and adds them. Each was run from the root of a clone after `make` had built the layout, by the following command, with NAME the corner of the table:

```
signoff sim signoff/crossings.toml decide --corner NAME -j 1 --out build/crossings/NAME
```

The runs were made by hand on the tree of commit f70fe5d, whose layout and sizing are those of the page, and CI does not run them.

## 10. Generated parts and runs

The tables and figures of sections 2 to 8 that stand between the comment markers `begin generated` and `end generated` are written by `fenland-sizer datasheet` (`make datasheet`), which each marker names. It reads them from the report and the values of the spec check of a sign-off run (`report.json` and `spec/values.csv`), from the logs of its offset runs, and, for the figure of section 4, from one ngspice run of the run's own decide deck and extracted netlist. Every generated table and caption names the run. The rest of the page is written by hand, with the figures of the window bench on each listed sample and of the crossings taken from the runs that sections 8 and 9 name. `make test` runs `make datasheet-check` on its own sign-off run after the sign-off, so CI holds the committed tables against a fresh run of the same tree.

`make datasheet RUN=folder RUN_NAME="words"` writes the generated parts from another run, where the words name the run as the tables and captions will. `make datasheet-check` with the same run and name writes the generated tables afresh into `build/datasheet/` and fails where a generated block of this page differs from them, where a block is missing or garbled, or where a figure is missing or larger than 100 kB.
