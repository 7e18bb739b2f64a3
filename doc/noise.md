# Input-referred noise

## 1. Design

The comparator decides in the few microseconds in which its latch leaves balance, so the noise that matters is the channel noise of the input pair and of the latch PMOS at that moment, weighted by how far an input at each instant moves the decision. The noise bench measures that weight in a transient of the same cell, takes the noise bandwidth and the decision instant from it, and runs `.noise` on the bias of that instant. The result, `input_mv_rms`, is the input-referred noise of one decision, and sign-off measures it at every corner for the stretch row `input_noise` (at most 1 mV rms at vref 0.80 V). A count of wrong decisions with a random input of the same noise checks it in the time domain, and the sizing equations predict it from the devices at the split.

The bench is `benches/noise.sch`, written by `fenland-sizer benches` like the others, and its ngspice code is the template `fenland_sizer/xschem/noise.spice`. The figures are computed from what the deck writes by `fenland_sizer.noise`, which sign-off runs as the bench's post step. Every figure below comes from the runs of section 7, unless another run is named.

## 2. Method

The deck runs in four steps:

1. A transient of the decision sequence of the decide bench, at vref 0.80 V with the measured cycle 0.5 mV above vref after a cycle 100 mV below it, finds the read instant, where the latch nodes are 30 mV apart.
2. The transient is run 26 more times. The first run is unchanged, the second adds a step of 25 uV from 20 us after the clock minimum, and each of the other 24 adds a pulse of 0.25 mV and 1.5 us, the pulses tiling the 36 us before the read instant. The change of the latch difference at the read instant that each pulse makes, over the change that the step makes, is the weight of the input at that instant, per second.
3. The weight's centroid is the decision instant. The clock, V_S and the mean of the two latch nodes are read at that instant from the unchanged run.
4. `.noise` runs on that bias: the clock at its level, S held by a source through 1 mOhm (1e15 Ohm during the transients), each latch node fed its common level through 1e15 H, and the input at vref. The output is v(dn, dp), the input source is the input, and the sweep runs from 0.1 Hz to 100 MHz at 20 points a decade. ngspice refers the output noise to the input with the gain at each frequency.

The noise bandwidth of the decision is the integral of the squared weight over twice the square of its integral, as for any filter given by its impulse response. The pulses must account for the gain at DC to within 10% (the weight's coverage), or the deck's figure is refused, since the window has then missed part of the weight. The input-referred density is integrated through a one-pole filter with that noise bandwidth, from 1 Hz up, with the density above the sweep taken as flat. The sweep must reach 100 times the pole, or the figure is refused. A drift slower than 1 Hz is left out. The flicker part is the sum of the sources that ngspice names `_flicker` (the MOS models) and `_1overf` (resistors), and the thermal part is the rest.

The transient runs keep a maximum step of 5 us, as every bench does. A source in the bench sets a breakpoint every 0.5 us from 60 us before the read instant to 2 us after it, so that every run takes the same time steps up to its kick. Without those breakpoints the runs differed by more than the pulses' effect, and trial weights at tt 0 C on the sizing of commit 27e9e7a gave a coverage of 4.3 and of -1.4.

The bench's settings are given in the following table.

| Setting | Value | Why |
|---|---|---|
| overdrive of the measured cycle | 0.5 mV, a change of decision | close to the trip point, where the latch balances longest |
| read instant | latch nodes 30 mV apart | the weight has fallen to a few per cent of its peak, and the latch is still near its linear range |
| step of the gain at DC | 25 uV | moves the latch difference at the read instant by about 5% on the schematic at tt 0 C |
| pulses | 24 of 0.25 mV and 1.5 us, 36 us in all | the largest moves it by about 8% on the schematic at tt 0 C |
| coverage | 0.9 to 1.1 | a window that misses part of the weight fails |
| low edge of the band | 1 Hz | drift slower than 1 Hz is left out of one decision |
| sweep | 0.1 Hz to 100 MHz, 20 points a decade | must reach 100 times the pole |

This method follows finding N1 of the design review table. A static `.noise` at the split (latch nodes 100 mV apart), integrated over the band of the integration time (4.09 kHz), read 0.127 mV at tt 0 C. On the cell of that commit the measured weight put the decision about 10 us before the 30 mV read instant, while the latch nodes were still less than 1 mV apart, with a band of 39.4 kHz, about ten times wider.

## 3. Figures at every corner

Sign-off measures the row on the extracted netlist of the layout at every corner. The figures of its run are given in the following table, with the figure of the same bench on the schematic beside them. The band is the noise bandwidth of the measured weight, and the centroid is the decision instant before the read instant.

| Corner | Noise (mV rms) | Thermal (mV) | Flicker (mV) | Band (kHz) | Coverage | Centroid (us) | Schematic (mV) |
|---|---|---|---|---|---|---|---|
| tt 0 C | 0.611 | 0.607 | 0.065 | 27.3 | 1.022 | -14.4 | 0.666 |
| tt 85 C | 0.680 | 0.676 | 0.074 | 24.0 | 1.019 | -16.2 | 0.744 |
| ss 0 C | 0.631 | 0.628 | 0.067 | 25.6 | 1.033 | -15.0 | 0.692 |
| ss 85 C | 0.698 | 0.694 | 0.077 | 22.8 | 1.015 | -17.2 | 0.770 |
| ff 0 C | 0.593 | 0.589 | 0.062 | 29.5 | 1.003 | -14.3 | 0.638 |
| ff 85 C | 0.651 | 0.647 | 0.071 | 24.7 | 1.030 | -15.9 | 0.716 |
| sf 0 C | 0.614 | 0.611 | 0.064 | 28.9 | 0.989 | -14.8 | 0.658 |
| sf 85 C | 0.670 | 0.666 | 0.073 | 24.2 | 1.023 | -16.6 | refused, coverage 1.154 |
| fs 0 C | 0.619 | 0.616 | 0.065 | 26.8 | 1.031 | -13.9 | 0.686 |
| fs 85 C | 0.687 | 0.683 | 0.074 | 23.8 | 0.991 | -16.4 | 0.747 |

The stretch row holds at every corner. The largest figure is 0.698 mV at ss 85 C, 70% of the limit, and the flicker part is 1.2% of the noise power there. Thermal noise sets the figure everywhere. At 85 C the band is 11% to 16% narrower than at 0 C and the noise 9% to 11% higher, so the density rises by more than the band falls. The extracted netlist reads 7% to 10% below the schematic at the nine corners where both give a figure, because the wiring's capacitance slows the regeneration and narrows the band more than it raises the density. On the extracted netlist at ss 85 C the channel noise of the two latch PMOS is 15.3% of the power each, and each of the four fingers of the input pair gives 12.8% to 12.9%, so the input pair gives about half the noise and the latch PMOS most of the rest, as on the schematic (section 4). On the sizing of commit 94d8607 the largest figure was 0.681 mV, and on the sizing of commit 27e9e7a, with dummies of 0.45 um, 0.719 mV, both also at ss 85 C.

On the schematic at sf 85 C the bench refused its figure, since the pulses accounted for 1.154 of the gain at DC, outside 0.9 to 1.1. A second run of that corner alone refused it again with the same coverage. The same corner passed on the extracted netlist with a coverage of 1.023, and the schematic column has no figure there.

## 4. Prediction

The sizing equations predict the channel noise at the split (*Sizing equations*, section 2). Each latch node sits just above S, where its input NMOS sinks what its PMOS and reset NMOS feed in. The equations solve that VDS of the input NMOS from the tables (21 mV at tt 0 C). At a VDS comparable to kT/q the input NMOS carries a forward and a reverse current, and its channel noise is the shot noise of both, 2qI coth(VDS/2U_T). The PMOS and the reset NMOS are saturated and give 2qI each, and their noise current enters the latch node as the input NMOS's own does, so the input NMOS's gm refers all three to the input. Both sides add. Every device is in weak inversion at the split, so the density needs only the current and VDS that the tables already hold, and the tables gained no noise quantity. The flicker part is not predicted, since the tables hold no flicker quantity, and it is about 1% of the noise power at every corner (section 3).

`make predict` holds the prediction against the noise bench on the schematic at tt 0 C and vref 0.80 V, over the bench's own band, within 25%, so that a factor of 2 fails. The figures are given in the following table.

| Figure | Predicted | ngspice | Error |
|---|---|---|---|
| input-referred noise over 35.5 kHz | 0.6339 mV | 0.6663 mV | -4.9% |
| channel noise density at the split | 3.36 uV/rtHz | | |
| VDS of the input NMOS | 21.1 mV | | |
| share of N1 and N2 | 70% | 56.9% | |
| share of P1 and P2 | 29% | 42.5%, of which 12.8% induced gate noise | |
| share of RN and RP | 1% | 0.6% | |

The predicted noise, density and shares are those that `make predict` prints, and the VDS is that of `fenland_sizer.comparator.noise` run by hand on the same tables, since `make predict` does not print it. The ngspice shares are those of every noise source of each device on the schematic at tt 0 C, as shares of the noise power in the band, from the run of `fenland-sizer noise` in section 7. The equations leave out the induced gate noise of the latch PMOS and give the input NMOS a larger share than ngspice does. The two nearly cancelled in the total on the sizing of commit 94d8607 (-0.3%), and on the committed sizing they cancel only in part, so the prediction is 4.9% low. At five more corners (ss 0 C, ss 85 C, tt 85 C, ff 0 C and ff 85 C), `fenland_sizer.comparator.noise` run by hand with the band of the bench at each corner from `fenland-sizer noise --corner all` was within 5% of the bench on the schematic (-5.0% at ss 0 C to +1.8% at ff 85 C). On the sizing of commit 94d8607 the same comparison gave -0.8% to +2.7% at the five corners, and on the sizing of commit 27e9e7a +3.2% at tt 0 C and -1.0% to +4.1% at the five corners.

## 5. Count of wrong decisions

`fenland-sizer count` (`make count`, inside `make test`) runs the noise bench at one corner on the schematic, then the count bench `benches/count.sch` three times. The count bench drives the input at vref plus and minus an overdrive, changing sign at every clock minimum so that every decision is a change of decision, reads each of 200 decisions at the clock peak after two settling cycles, and counts those that are wrong or undecided (selected output minus the other below 0.95 V). A source in series with the input adds a Gaussian random voltage, `trrandom(2 step 0 rms 0)`, at the fixed seed 1 of the bench.

The source carries the input-referred density of the `.noise` figure, its rms squared over its band, but white over four times that band (rms twice the figure, samples held for 1/(8 B)). The cell filters the source with its own weight, so the noise that it sees at the decision equals the figure when the bench's band is the cell's. A source cut at the band itself would pass for any band narrower than the cell's, because the cell would then see all of it. With the overdrive equal to the figure, a right band gives the Gaussian share of 15.9%, 31.7 of 200. The check passes from 17 to 47, three binomial standard deviations either way, and the same source at plus and minus 3 mV must give no wrong or undecided decision. Noise at the decision of half the figure (a band four times too wide) gives an expected 2.3% (4.6 of 200), and of twice the figure (a band four times too narrow) about 30.9% (61.7 of 200), both outside the pass band. A wrong density moves the source with the figure, so the count cannot see it, and the density is held by the prediction (section 4). A run with `trnoise` of the same rms and step in place of `trrandom` is printed beside them and gates nothing, because `trnoise` gives another sequence at every run (finding R3 of the design review table).

The runs of the check are given in the following table. The first is the gate in CI, and the second was run by hand at the corner with the largest sign-off figure (section 3), on the extracted netlist that sign-off wrote for that corner.

| Run | Netlist | Noise | Band | Source | Wrong at one sigma | At 3 mV | trnoise at one sigma |
|---|---|---|---|---|---|---|---|
| `make count`, tt 0 C | schematic | 0.666 mV | 35.5 kHz | 1.333 mV, 3.52 us | 39 of 200 | 0 of 200 | 42 of 200 |
| `fenland-sizer count`, ss 85 C | extracted | 0.698 mV | 22.8 kHz | 1.397 mV, 5.48 us | 33 of 200 | 0 of 200 | 34 of 200 |

No decision was undecided in either run. A hand run of the command of `make count` on the tree of commit f70fe5d gave 39 of 200 with `trrandom` again, but 28 of 200 with `trnoise` against the CI run's 42, which shows why `trnoise` gates nothing. On the sizing of commit 94d8607 the check gave 32 of 200 at tt 0 C on the schematic and 30 of 200 at ss 85 C on the extracted netlist, and on the sizing of commit 27e9e7a 30 and 33 of 200.

How well the count separates a wrong figure was tried on the schematic at tt 0 C (0.666 mV over 35.5 kHz) with `benches/probes/count_study.py`, which runs the count bench at four seeds and at overdrives of half, one and two times the figure. Its results are given in the following table, as wrong or undecided decisions of 200.

| Overdrive | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Share | Gaussian share |
|---|---|---|---|---|---|---|
| 0.5 sigma | 65 | 56 | 59 | 59 | 29.9% | 30.9% |
| 1 sigma | 39 | 35 | 30 | 36 | 17.5% | 15.9% |
| 2 sigma | 7 | 4 | 1 | 3 | 1.9% | 2.3% |

At every seed one sigma passes, and half a sigma and two sigmas fail. Over the 800 decisions at one sigma, 17.5% were wrong, which puts the noise that the cell sees at the decision at 1.07 times the figure, with a standard error of about 0.06, and so the cell's own band at about 1.14 times the bench's. The study was not run on the sizing of commit 94d8607. On the sizing of commit 27e9e7a (0.677 mV over 39.4 kHz) it gave 62, 57, 47 and 68 at half a sigma, 30, 29, 21 and 33 at one sigma and 4, 2, 2 and 4 at two sigmas, at seeds 1 to 4. Half a sigma passed there at seed 3 with 47, the last count that passes, and the 14.1% wrong at one sigma put the noise at the decision at 0.93 times the figure.

## 6. Limits of the method

The following limits are known and are not covered by a gate:

- The count gate separates noise at the decision that differs from the figure by a factor of 2 only in expectation. On the sizing of commit 27e9e7a, at seed 3 and tt 0 C, an overdrive of half the figure gave 47 wrong decisions of 200, the last count that passes, where 61.7 were expected (section 5). The gate's seed 1 gave 62. On the committed sizing half a sigma gave 56 to 65 at the four seeds.
- The count checks the band and not the density, which the prediction holds at tt 0 C alone.
- The band of the flicker part is taken through a one-pole filter of the weight's noise bandwidth, not through the weight's own spectrum, and from a low edge of 1 Hz that the method chooses. The flicker part is about 1% of the noise power, so the choice moves the figure by well under 1%.
- The count check runs on the schematic in CI. It was run on the extracted netlist by hand at the corner with the largest figure only.
- The expected count takes the source as white to the cell. Held samples lose about 5% of their density at the band's edge and less below it, which lowers the expected share slightly.
- The bench refuses its figure on the schematic at sf 85 C (section 3). No gate runs the schematic at that corner, since sign-off measures the extracted netlist, where the figure passed, and CI runs the schematic at tt 0 C alone.

## 7. Runs

The figures of this page come from the following runs:

- `.ci/run` on a clean clone of commit f70fe5d, recorded in *CI run time*, section 2: the sign-off figures of section 3 (`signoff run -v`, the bench's post step at every corner), the prediction of section 4 (`make predict`) and the first run of section 5 (`make count`).
- `fenland-sizer noise --corner all` and `fenland-sizer noise` at tt 0 C, by hand on the tree of commit f70fe5d under `taskset -c 2-7`: the schematic column and the refused figure at sf 85 C of section 3 (the refusal again in `fenland-sizer noise --corner sf --temp 85`), the latch differences of the table of section 2 (from the log at tt 0 C), and the ngspice shares and the bands of the corner comparison of section 4. The shares of section 4 are every noise source of the run at tt 0 C, summed by device with `fenland_sizer.noise.read_run`, which the post step uses.
- `fenland_sizer.comparator.noise`, by hand on the tables of the same tree, which equal those of the CI run: the VDS and the corner comparison of section 4.
- `fenland-sizer count --corner ss --temp 85 --netlist`, by hand on the same tree under `taskset -c 2-7`, where the netlist is the `cells.spice` that the CI run's sign-off wrote into its noise run folder at ss 85 C: the second run of section 5, and the device shares of section 3, which its noise step printed with the same figures as sign-off.
- `fenland-sizer count --corner tt --temp 0`, the command of `make count`, by hand on the same tree under `taskset -c 2-7`: the second `trnoise` count of section 5.
- `benches/probes/count_study.py`, by hand on the same tree under `taskset -c 2-7`: the study of section 5.
- `.ci/run` on a clean clone of commit b6b3df8, recorded in *CI run time*, section 3, and the hand runs of that commit's tree: the figures named as those of the sizing of commit 94d8607, which is the same sizing.
- `.ci/run` on a clean clone of commit 861308d, recorded in *CI run time*, section 4, and the hand runs of that commit's tree: the figures named as those of the sizing of commit 27e9e7a, which is the same sizing.
- `benches/probes/count_study.py`, by hand on the sizing of commit 27e9e7a: the earlier study of section 5.
- The trial weights without breakpoints of section 2, from a probe run by hand in a scratch folder at tt 0 C on the schematic, which is not kept.
