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

The transient runs keep a maximum step of 5 us, as every bench does. A source in the bench sets a breakpoint every 0.5 us from 60 us before the read instant to 2 us after it, so that every run takes the same time steps up to its kick. Without those breakpoints the runs differed by more than the pulses' effect, and trial weights at tt 0 C gave a coverage of 4.3 and of -1.4.

The bench's settings are given in the following table.

| Setting | Value | Why |
|---|---|---|
| overdrive of the measured cycle | 0.5 mV, a change of decision | close to the trip point, where the latch balances longest |
| read instant | latch nodes 30 mV apart | the weight has fallen to a few per cent of its peak, and the latch is still near its linear range |
| step of the gain at DC | 25 uV | moves the latch difference at the read instant by about 5% |
| pulses | 24 of 0.25 mV and 1.5 us, 36 us in all | the largest moves it by about 9% |
| coverage | 0.9 to 1.1 | a window that misses part of the weight fails |
| low edge of the band | 1 Hz | drift slower than 1 Hz is left out of one decision |
| sweep | 0.1 Hz to 100 MHz, 20 points a decade | must reach 100 times the pole |

This method follows finding N1 of the design review table. A static `.noise` at the split (latch nodes 100 mV apart), integrated over the band of the integration time (4.09 kHz), read 0.127 mV at tt 0 C. On the cell of that commit the measured weight put the decision about 10 us before the 30 mV read instant, while the latch nodes were still less than 1 mV apart, with a band of 39.4 kHz, about ten times wider.

## 3. Figures at every corner

Sign-off measures the row on the extracted netlist of the layout at every corner. The figures of its run are given in the following table, with the figure of the same bench on the schematic beside them. The band is the noise bandwidth of the measured weight, and the centroid is the decision instant before the read instant.

| Corner | Noise (mV rms) | Thermal (mV) | Flicker (mV) | Band (kHz) | Coverage | Centroid (us) | Schematic (mV) |
|---|---|---|---|---|---|---|---|
| tt 0 C | 0.584 | 0.580 | 0.064 | 30.8 | 1.034 | -13.1 | 0.628 |
| tt 85 C | 0.667 | 0.663 | 0.073 | 25.9 | 1.021 | -14.8 | 0.727 |
| ss 0 C | 0.601 | 0.597 | 0.067 | 29.7 | 1.028 | -13.1 | 0.652 |
| ss 85 C | 0.681 | 0.676 | 0.077 | 24.8 | 1.019 | -15.2 | 0.754 |
| ff 0 C | 0.569 | 0.566 | 0.061 | 32.6 | 1.024 | -12.9 | 0.612 |
| ff 85 C | 0.645 | 0.641 | 0.070 | 26.5 | 1.025 | -14.9 | 0.697 |
| sf 0 C | 0.582 | 0.578 | 0.064 | 31.4 | 1.025 | -13.3 | 0.631 |
| sf 85 C | 0.659 | 0.655 | 0.073 | 25.9 | 1.017 | -15.6 | 0.707 |
| fs 0 C | 0.591 | 0.588 | 0.065 | 30.8 | 1.035 | -11.8 | 0.661 |
| fs 85 C | 0.669 | 0.665 | 0.074 | 25.5 | 1.009 | -15.4 | 0.723 |

The stretch row holds at every corner. The largest figure is 0.681 mV at ss 85 C, 68% of the limit, and the flicker part is 1.3% of the noise power there. Thermal noise sets the figure everywhere. At 85 C the band is 16% to 19% narrower than at 0 C and the noise 13% to 14% higher, so the density rises by more than the band falls. The extracted netlist reads 7% to 11% below the schematic, because the wiring's capacitance slows the regeneration and narrows the band more than it raises the density. On the extracted netlist at ss 85 C the channel noise of the two latch PMOS is 15.2% of the power each, and each of the four fingers of the input pair gives 13.0%, so the input pair gives about half the noise and the latch PMOS most of the rest, as on the schematic (section 4). On the sizing of commit 27e9e7a, with dummies of 0.45 um, the largest figure was 0.719 mV, also at ss 85 C.

## 4. Prediction

The sizing equations predict the channel noise at the split (*Sizing equations*, section 2). Each latch node sits just above S, where its input NMOS sinks what its PMOS and reset NMOS feed in. The equations solve that VDS of the input NMOS from the tables (20 mV at tt 0 C). At a VDS comparable to kT/q the input NMOS carries a forward and a reverse current, and its channel noise is the shot noise of both, 2qI coth(VDS/2U_T). The PMOS and the reset NMOS are saturated and give 2qI each, and their noise current enters the latch node as the input NMOS's own does, so the input NMOS's gm refers all three to the input. Both sides add. Every device is in weak inversion at the split, so the density needs only the current and VDS that the tables already hold, and the tables gained no noise quantity. The flicker part is not predicted, since the tables hold no flicker quantity, and it is about 1% of the noise power at every corner (section 3).

`make predict` holds the prediction against the noise bench on the schematic at tt 0 C and vref 0.80 V, over the bench's own band, within 25%, so that a factor of 2 fails. The figures are given in the following table.

| Figure | Predicted | ngspice | Error |
|---|---|---|---|
| input-referred noise over 38.7 kHz | 0.6265 mV | 0.6281 mV | -0.3% |
| channel noise density at the split | 3.18 uV/rtHz | | |
| VDS of the input NMOS | 20.1 mV | | |
| share of N1 and N2 | 71% | 57.6% | |
| share of P1 and P2 | 28% | 42.2%, of which 12.7% induced gate noise | |
| share of RN and RP | under 0.5% | 0.2% | |

The ngspice shares are those of every noise source of each device on the schematic at tt 0 C, as shares of the noise power in the band, from the run of `fenland-sizer noise` in section 7. The equations leave out the induced gate noise of the latch PMOS and give the input NMOS a larger share than ngspice does, and the two nearly cancel in the total. At five more corners (ss 0 C, ss 85 C, tt 85 C, ff 0 C and ff 85 C), `fenland_sizer.comparator.noise` run by hand with the band of the bench at each corner from `fenland-sizer noise --corner all` was within 3% of the bench on the schematic (-0.8% at ss 85 C and tt 85 C to +2.7% at ff 85 C). On the sizing of commit 27e9e7a the same comparison gave +3.2% at tt 0 C and -1.0% to +4.1% at the five corners.

## 5. Count of wrong decisions

`fenland-sizer count` (`make count`, inside `make test`) runs the noise bench at one corner on the schematic, then the count bench `benches/count.sch` three times. The count bench drives the input at vref plus and minus an overdrive, changing sign at every clock minimum so that every decision is a change of decision, reads each of 200 decisions at the clock peak after two settling cycles, and counts those that are wrong or undecided (selected output minus the other below 0.95 V). A source in series with the input adds a Gaussian random voltage, `trrandom(2 step 0 rms 0)`, at the fixed seed 1 of the bench.

The source carries the input-referred density of the `.noise` figure, its rms squared over its band, but white over four times that band (rms twice the figure, samples held for 1/(8 B)). The cell filters the source with its own weight, so the noise that it sees at the decision equals the figure when the bench's band is the cell's. A source cut at the band itself would pass for any band narrower than the cell's, because the cell would then see all of it. With the overdrive equal to the figure, a right band gives the Gaussian share of 15.9%, 31.7 of 200. The check passes from 17 to 47, three binomial standard deviations either way, and the same source at plus and minus 3 mV must give no wrong or undecided decision. Noise at the decision of half the figure (a band four times too wide) gives an expected 2.3% (4.6 of 200), and of twice the figure (a band four times too narrow) about 30.9% (61.7 of 200), both outside the pass band. A wrong density moves the source with the figure, so the count cannot see it, and the density is held by the prediction (section 4). A run with `trnoise` of the same rms and step in place of `trrandom` is printed beside them and gates nothing, because `trnoise` gives another sequence at every run (finding R3 of the design review table).

The runs of the check are given in the following table. The first is the gate in CI, and the second was run by hand at the corner with the largest sign-off figure (section 3), on the extracted netlist that sign-off wrote for that corner.

| Run | Netlist | Noise | Band | Source | Wrong at one sigma | At 3 mV | trnoise at one sigma |
|---|---|---|---|---|---|---|---|
| `make count`, tt 0 C | schematic | 0.628 mV | 38.7 kHz | 1.256 mV, 3.23 us | 32 of 200 | 0 of 200 | 29 of 200 |
| `fenland-sizer count`, ss 85 C | extracted | 0.681 mV | 24.8 kHz | 1.361 mV, 5.04 us | 30 of 200 | 0 of 200 | 40 of 200 |

No decision was undecided in either run. The `trnoise` run of the same source at tt 0 C gave 22 of 200 in a hand run of `make count` on the same tree before the CI run's 29, which shows why it gates nothing. On the sizing of commit 27e9e7a the check gave 30 of 200 at tt 0 C on the schematic and 33 of 200 at ss 85 C on the extracted netlist.

How well the count separates a wrong figure was tried on the schematic of the sizing of commit 27e9e7a at tt 0 C (0.677 mV over 39.4 kHz) with `benches/probes/count_study.py`, which runs the count bench at four seeds and at overdrives of half, one and two times the figure. Its results are given in the following table, as wrong or undecided decisions of 200.

| Overdrive | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Share | Gaussian share |
|---|---|---|---|---|---|---|
| 0.5 sigma | 62 | 57 | 47 | 68 | 29.2% | 30.9% |
| 1 sigma | 30 | 29 | 21 | 33 | 14.1% | 15.9% |
| 2 sigma | 4 | 2 | 2 | 4 | 1.5% | 2.3% |

At every seed one sigma passes and two sigmas fail. Half a sigma fails at seeds 1, 2 and 4, and passes at seed 3 with 47, the last count that passes. Over the 800 decisions at one sigma, 14.1% were wrong, which puts the noise that the cell sees at the decision at 0.93 times the figure, with a standard error of about 0.05, and so the cell's own band at about 0.86 times the bench's.

## 6. Limits of the method

The following limits are known and are not covered by a gate:

- The count gate separates noise at the decision that differs from the figure by a factor of 2 only in expectation. On the sizing of commit 27e9e7a, at seed 3 and tt 0 C, an overdrive of half the figure gave 47 wrong decisions of 200, the last count that passes, where 61.7 were expected (section 5). The gate's seed 1 gave 62.
- The count checks the band and not the density, which the prediction holds at tt 0 C alone.
- The band of the flicker part is taken through a one-pole filter of the weight's noise bandwidth, not through the weight's own spectrum, and from a low edge of 1 Hz that the method chooses. The flicker part is about 1% of the noise power, so the choice moves the figure by well under 1%.
- The count check runs on the schematic in CI. It was run on the extracted netlist by hand at the corner with the largest figure only.
- The expected count takes the source as white to the cell. Held samples lose about 5% of their density at the band's edge and less below it, which lowers the expected share slightly.

## 7. Runs

The figures of this page come from the following runs:

- `.ci/run` on a clean clone of commit b6b3df8, recorded in *CI run time*, section 2: the sign-off figures of section 3 (`signoff run -v`, the bench's post step at every corner), the prediction of section 4 (`make predict`) and the first run of section 5 (`make count`).
- `fenland-sizer noise` at tt 0 C and `fenland-sizer noise --corner all`, by hand on the tree of commit b6b3df8: the schematic column of section 3 and the ngspice shares of section 4.
- `fenland-sizer count --corner ss --temp 85 --netlist build/extracted/comparator_ss_85c.spice`, by hand on the same tree, where the netlist is the `cells.spice` that `signoff sim signoff/comparator.toml noise --corner ss_85c` wrote into its run folder: the second run of section 5.
- `.ci/run` on a clean clone of commit 861308d, recorded in *CI run time*, section 3, and the hand runs of that commit's tree: the figures named as those of the sizing of commit 27e9e7a, which is the same sizing.
- `benches/probes/count_study.py`, by hand on the sizing of commit 27e9e7a: the study of section 5.
- The trial weights without breakpoints of section 2, from a probe run by hand in a scratch folder at tt 0 C on the schematic, which is not kept.
