# Charge-sensitive front end

## 1. Design

The front end turns a charge of 0.1 fC to 10 fC on the detector node `in` into a level on `out` that the comparator reads at the next peak of its power-clock. A folded-cascode charge-sensitive amplifier (CSA) integrates the charge on C_F, a CR-RC2 shaper forms a unipolar pulse of about 19 us peaking time, and a peak-and-hold stage keeps the pulse's peak on a hold capacitor and drives it onto `out` through a buffer until the comparator has decided. It runs from a DC supply of 1.2 V and draws its bias from one current into `ibias`.

The cell `frontend` holds one each of the cells `csa`, `shaper` and `hold`, whose schematics and symbols are generated from `sizing/frontend.toml` by `make frontend-views` (`fenland_sizer/frontend_views.py`, with the nets of every device in `fenland_sizer/frontend_cells.py`). The ports of the front end are given in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V DC |
| in | input | detector node, held by the CSA at the input device's gate level during the reset |
| rst | input | CSA reset, high closes the switch across C_F |
| clr | input | hold clear, high returns `out` to the shaper's baseline |
| ibias | input | bias current into the cell, 0.5 uA |
| vbl | input | shaper baseline, 0.575 V |
| out | output | held peak, to the comparator's `inp` |
| vss | ground | substrate and return |

The cells' ports follow the same order, with the nets that join them inside the front end: the CSA's output `csa`, the shaper's output `sh`, and the bias currents `ibs` and `ibh` that the CSA sources into the shaper and the hold.

| Cell | Ports |
|---|---|
| csa | vdd in rst ibias out ibs ibh vss |
| shaper | vdd in ibias vbl out vss |
| hold | vdd in clr ibias vbl out vss |

### 1.1 CSA

The input device M1 is an hv PMOS with its source on vdd, whose drain current folds into the NMOS cascode M4 above the sink M3. The load is the PMOS cascode M6 on M5, so the CSA's output node carries the gain of both cascodes. C_F and the reset switch MR, an lv PMOS driven from `rst` through an inverter, sit between `in` and the output, and CL loads the output for the loop's phase margin. The bias branch turns `ibias` into the gates `vbp`, `vcp` and `vcn`, and the PMOS mirrors MS and MH source the shaper's and the hold's bias currents.

A positive charge into `in` moves the CSA's output down from its reset level, by Q/C_F.

### 1.2 Shaper

The first stage is the CR differentiator and the first pole: C1 in series with RS into the summing node of OTA1, with RF and CF1 around it, so that its response to the CSA's step is a CR-RC pulse of gain RF/RS and of inverted sign. RP and CP form the second pole, and OTA2 with the divider R3 and R4 is a non-inverting stage of gain 1 + R4/R3 whose bandwidth CO limits. The three time constants RS C1, RF CF1 and RP CP are equal, and OTA1's and OTA2's non-inverting inputs and the divider sit on `vbl`, which sets the baseline. A positive charge moves the shaper's output up from the baseline.

The second pole is placed before OTA2, not after it, because the first stage's pulse then reaches OTA2 at 0.74 of its peak and the gain stage's output needs no more swing than `out`. CO limits the noise bandwidth of OTA2 and its divider.

### 1.3 Hold

The hold's OTA compares `in` (the shaper's output) with `out` and drives the gate of the charging device MCH, an hv PMOS that can only raise the hold node `h`. The hold capacitor CH holds `h`, and a unity-gain buffer (MAB and MBB on the tail MTB, with the mirror MCB and MEB) drives `out` from it. CH and the buffer lie inside the loop, so neither MCH's drop nor the buffer's offset is in the output, and RZ with CC to vdd gives the loop a zero. The OTA's input on `in` (MB) is twice as wide as the one on `out` (MA), so the loop holds `out` about 25 mV above `in`, which puts the level at which the clear leaves `out` above vbl at every corner and under mismatch. While `clr` is high, MK connects `h` to `vbl` through RK, and the loop holds `out` at the shaper's baseline against it. Every device on `h` is hv, off with a reverse gate bias, or the buffer's small input MAB, since the droop is set by the leakage at 85 C.

The buffer holds `out` against the comparator, which kicks charge into its input as the power-clock rises. CH alone, which only MCH can raise, would keep that charge until the next clear (section 3.5). CT couples the OTA's tail node `t` onto `h`. As the shaper's output falls from its peak, MB turns off and `t` falls by about n UT ln 2, which takes back the charge that MCH delivers while it turns off after the peak.

### 1.4 Phases

The charge arrives 100 us after the clock minimum. The reset is high from 300 us to 160 us before the charge, and the clear from 140 us to 40 us before it, so the clear ends more than ten of the slowest shaper time constants after the reset, when the shaped pedestal of the reset has died away. The held peak is flat from about 140 us after the clock minimum to the next clear, over the comparator's decision instant (230 us to 300 us after the clock minimum), with the comparator on `out` as with nothing on it (section 5).

## 2. Design inputs

The design inputs are written by hand in `specs/frontend.toml` and held against the specification's limits when read (`fenland_sizer/frontend_spec.py`). They are given in the following table.

| Input | Value | Held against |
|---|---|---|
| charge range | 0.1 fC to 10 fC | the charges of the hold_droop row |
| charge of the gain row | 1 fC | inside the range |
| charge sign | positive into `in` | |
| detector capacitance | 1 pF | every corner's `cdet` |
| peaking time | 16 us, typical passives and 27 C | the peaking_time window, 8 us to 32 us |
| charge gain | 35 mV/fC at `out` | the charge_gain window, 30 mV/fC to 40 mV/fC |
| supply | 1.2 V DC, bias 0.5 uA | every corner's vdd, the supply_power row |
| baseline | 0.63 V at `out`, vbl 0.575 V | below 0.645 V, the chain row's lowest case |
| phases | charge at 100 us, rst and clr as in section 1.4 | within one period of 1 ms |
| charge injection | 10 fF | |

The baseline sits below the plan's 0.64 V. Finding F3 of the design review shows that a baseline above 0.645 V leaves the chain row's case at vref 0.65 V less 5 mV without a charge, and the baseline of the hand runs spread over 26 mV across the corners (section 4).

## 3. Hand calculation

### 3.1 Input device and current

At a peaking time of 16 us the CR-RC2 weighting puts the ENC's white series part well under the flicker part (Architecture, section 12.6), so the input device is chosen for its flicker noise at C_D of 1 pF and its gate's level. An lv PMOS of 40 um by 1 um held the CSA's output within its range at tt 27 C, but at ff 85 C its gate current moved the output up by 0.36 V in the 390 us between the reset and the charge, about 23 pA on C_F, and the output left the cascode load's range. The hv PMOS has no such gate current. It sits at a gate level of 0.55 V to 0.78 V over the corners, low for the output's swing, which C_F is sized for (section 3.2).

M1 is 80 um by 0.45 um in 8 fingers. At tt 27 C it carries 3.72 uA, the 4.27 uA of the sink M3 less the 0.55 uA of the load, with gm 83.4 uS (gm/ID 22.4 /V) and a gate capacitance of 62 fF, against 1 pF on `in`. A `.noise` by hand at the shaper's output, with `in` held through 1 Gohm (noiseless) across C_F, chose the size on earlier cuts of the shaper. With an lv input device, 40 um to 80 um by 0.5 um gave the least noise of the sizes tried (up to 160 um and from 0.3 um to 1 um), and raising the current by 44% or lowering it by a third changed the noise by under 1%, so the flicker part sets it, as expected. The hv device of 80 um by 0.45 um gave 0.56 mV rms with C_F of 4 um square and 0.41 mV rms with C_F of 5 um square, about 90 and 100 electrons at those cuts' gains. The noise bench and its electrons at every corner come with the next issue.

### 3.2 C_F

C_F sets the CSA's gain and its swing. Its output resets to the level of `in`, 0.54 V to 0.78 V over the corners, and must stay above about 0.25 V, where the cascode M4 and the sink M3 leave saturation. A cap_cmim of 5 um by 5 um is 38 fF (1.5 fF/um2 and 40 aF/um of edge), so 10 fC moves the output by 0.26 V, to 0.29 V at ss 0 C. The CSA's gain is 26 mV/fC, and the shaper makes up the rest of the 35 mV/fC.

### 3.3 Shaper

Each time constant is about 6.0 us from the drawn values, in rhigh of 0.5 um width (1360 ohm per square, 0.46 um effective width) and cap_cmim:

| Pole | R | C | R C |
|---|---|---|---|
| first stage, in | RS, 1000 um, 2.96 Mohm | C1, 36.8 um square, 2.03 pF | 6.0 us |
| first stage, feedback | RF, 3400 um, 10.1 Mohm | CF1, 19.9 um square, 0.59 pF | 6.0 us |
| second pole | RP, 6000 um, 17.7 Mohm | CP, 15 um square, 0.34 pF | 6.0 us |

An ideal CR-RC2 of 6 us peaks at 12 us. The rhigh strips carry their own capacitance to the substrate, about 95 fF for each 1000 um (90 aF/um2 and 25 aF/um of edge in the kit's model), which is 0.57 pF along RP against CP's 0.34 pF, so the pulse of the first cut peaks at 19.2 us at tt 27 C. That lies in the peaking_time window at every corner, so the first cut keeps it, and the tool sizes the poles with the strips' capacitance in issue 28's equations.

The gains are RF/RS = 3.4 for the first stage and 1 + R4/R3 = 2.94 for the second (2.75 in the hand runs of section 4). The CR-RC first stage peaks at 1/e of its step gain, and the hold adds nothing, so the ideal gain at `out` of the hand runs' divider would be 26 mV/fC times 3.4 times 0.736 times 2.75 over e, 66 mV/fC. The hand runs at tt 27 C gave 25.2 mV/fC at the CSA, 25.4 mV/fC at the first stage's peak, 15.3 mV/fC at the second pole and 38.4 mV/fC at the shaper's output. The first stage loses a third of its ideal peak to the strips' capacitance, which spreads its poles, so the gain stage's ratio was set from the hand runs. An earlier order with the second pole after OTA2 loaded it with 1.7 Mohm, and it gave 2.0 of its divider's 2.7 at 0 C and 1.77 at 85 C, so the second pole now comes before it and the divider is 1700 um and 3300 um (5.0 Mohm and 9.8 Mohm).

### 3.4 OTAs

Every OTA is a five-transistor stage with an NMOS input pair, since the inputs sit from 0.58 V to 1.0 V. OTA1 has a tail of 0.28 uA, OTA2, the hold's OTA and the hold's buffer of 0.56 uA, each a mirror of the bias current that the CSA sources into its cell. OTA1 and OTA2 have inputs of 8 um by 8 um and mirrors of 2 um by 16 um, long for their gain into the megaohm feedback. The hold's OTA has hv inputs of 12 um and 24 um by 3 um, which drop the tail node far enough below `out` at 1 V to let the charging device's gate fall low at ss 0 C, and a wide lv mirror of 4 um by 2 um. The hold's buffer has lv inputs of 2 um by 1 um and the same mirror (section 3.5). The input pairs' areas are set by the baseline's spread under mismatch: with the hold's inputs at 4 um and 8 um by 1 um and the shaper's at 4 um by 8 um, 40 samples at tt 0 C gave a sigma of 7.1 mV, against 3.9 mV with the sizes of the first cut.

### 3.5 Hold capacitor, buffer and CT

The hold capacitor is 36 um square, 1.95 pF. Its droop from the shaper's peak to the clock peak, about 380 us, must be under 1 mV, so the net leakage on `h` at 85 C must stay under 5.1 pA. The charging device sets it, and MCH is 1 um by 4 um of hv PMOS: with its gate at vdd, 2 um by 2 um raised `out` by 1.6 mV at ff 85 C after 0.1 fC in the hold bench by hand, and 1 um by 4 um by 0.76 mV.

The comparator's kickback must not reach the held level. On CH alone it lifted `out` by 5.2 mV to 10.8 mV at vref 1.00 V before the decision, 10 fC to 21 fC, in the front end's sign-off on the tree of commit f2fa93e. The buffer's tail of 0.56 uA gives each input a gm of about 8 uS, so the closed buffer's output resistance is about 1/gm, 120 kohm, and a kick current of 0.1 nA moves `out` by 12 uV. Its inputs are lv NMOS, because an hv NMOS of 12 um by 3 um needs 0.71 V from gate to source at 0.28 uA at ss 0 C, which leaves the tail no room under a baseline of 0.62 V. The input on `h` is 2 um by 1 um, since its gate draws 0.72 pA at ff 85 C with `h` at 1.0 V, 0.14 mV over the hold, against 3.6 pA for 8 um by 2 um. Its offset does not matter, because the loop takes it out.

The row also counts the loop's lag at the shaper's peak. MCH still carries a few nanoamps at the peak, while the OTA's output rises to turn it off. With the buffer in the loop and no CT, the lag was 0.46 mV to 0.57 mV after 10 fC at 0 C and 0.88 mV to 1.07 mV at 85 C in the hold bench by hand. When MB turns off after the peak, the tail node `t` falls by n UT ln 2, about 21 mV at 0 C and 28 mV at 85 C, and CT of 6 um square (55 fF) couples 0.58 mV to 0.76 mV of that fall onto `h`, which leaves 0.39 mV at worst (section 5).

### 3.6 Supply

The supply current is the folded cascode's 4.3 uA, the bias branches' 1.9 uA, the three OTAs' 1.4 uA, the hold's buffer's 0.56 uA and the bias current of 0.5 uA. The power bench gave 9.56 uW to 10.62 uW over the corners (section 5), against the supply_power row's 12 uW.

## 4. Hand runs of the first cut

Before its benches existed, the first cut was simulated by hand with a transient deck of the charge cycle (charges of 10 fC and then 1 fC in two cycles with the phases of section 1.4) at the thirteen corners of the exploration, on the netlist that the cells give. The results are given in the following table. Gain is the held peak above the baseline over the charge, peaking the shaper's peak time after the 10 fC charge, and droop the change of `out` from 30 us after the charge to the clock peak.

| Corner | Gain at 1 fC (mV/fC) | Gain at 10 fC (mV/fC) | Peaking (us) | Baseline (V) | Supply (uW) | Droop (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 35.1 | 38.0 | 19.2 | 0.627 | 9.9 | 0.00 |
| tt 0 C | 36.4 | 39.0 | 19.7 | 0.623 | 9.8 | -0.01 |
| tt 85 C | 31.9 | 35.4 | 17.8 | 0.640 | 10.1 | 0.26 |
| ss 0 C | 33.9 | 38.6 | 20.1 | 0.620 | 9.6 | -0.01 |
| ss 85 C | 31.4 | 34.8 | 17.7 | 0.634 | 9.9 | 0.17 |
| ff 0 C | 37.1 | 39.3 | 19.7 | 0.628 | 10.1 | 0.01 |
| ff 85 C | 32.8 | 35.8 | 17.3 | 0.646 | 10.3 | 0.45 |
| sf 0 C | 35.6 | 39.0 | 19.6 | 0.627 | 9.9 | 0.00 |
| sf 85 C | 31.7 | 35.5 | 17.7 | 0.643 | 10.1 | 0.33 |
| fs 0 C | 36.8 | 39.0 | 19.7 | 0.620 | 9.8 | -0.01 |
| fs 85 C | 32.1 | 34.8 | 17.8 | 0.636 | 10.1 | 0.21 |
| tt 0 C, passives wcs | 34.8 | 37.3 | 26.2 | 0.623 | 9.8 | 0.00 |
| tt 85 C, passives bcs | 32.1 | 36.0 | 13.3 | 0.641 | 10.1 | 0.29 |

The hand runs were made on the cut before the sign-off's benches, with vbl at 0.59 V, the hold's inputs at 4 um and 8 um by 1 um with a tail of 0.28 uA, MCH at 2 um by 2 um, the shaper's inputs at 4 um by 8 um and R4 at 2975 um. Section 5 gives the figures of the committed sizing. The gain at 1 fC is lower than at 10 fC by 2.5 mV to 4.7 mV of held peak: the hold's loop stops charging a few millivolts before `out` reaches the level that the clear left (a dead zone), since its OTA's gain is only about 30 where MCH must go from conducting to off. The shaper's own gain at 10 fC was within 1% of its gain at 1 fC at eleven corners, and 1.6% and 2.6% under it at tt 85 C with bcs passives and at fs 85 C (38.2 mV/fC against 38.4 mV/fC at tt 27 C). The dead zone is recorded as the first cut's weakness of the hold, and the stretch row gain_nonlinearity shows its size.

## 5. Sign-off on the schematic

`signoff run -v signoff/frontend.toml` judges every row on the netlist that xschem writes of `cells/frontend.sch` (`make frontend-netlist`), since the front end has no layout yet, so DRC, LVS, extraction and the LEF check do not apply. Every binding row's schematic item was met at all twelve corners, and every extracted item fails as not measured and stands in `signoff/pending` as `frontend:spec:ROW`. The row enc has no bench yet and stands there too. The benches are generated by `make frontend-benches` (`fenland_sizer/frontend_benches.py`) and follow the methods of *fenland-sizer architecture*, section 12.4.

The chain and hold benches drive the comparator's extracted netlist from its own sign-off, whose input is joined to `out` or put on ground, so that `out` is the front end's alone. The chain bench sets the measured charge so that `out` alone lies within 0.05 mV of vref plus overdrive at the clock peak, and takes the least sense_v of that charge at its phase and 20 us either side with the comparator on `out`. The row chain_decision_3mv of the sign-off configuration asks the same at 3 mV as well as 5 mV. The hold bench reads the droop of `out` alone and with the comparator on `out` at vref 0.80 V. With the charge at its phase, `out` with the comparator lay within 0.05 mV of its level alone at the clock peak in every chain run, and the calibration took 1 to 4 runs. The benches step at most 2 us over the first 50 us of every clear, where the hold's loop takes `out` back up, since a step of 5 us across that swing once left ngspice on a point from which no step converged.

The worst figure of each row at each corner is given in the following table, in the rows' units: the charge gain in mV/fC at 1 fC, the peaking time in us at 1 fC, the nonlinearity in % over 0.1 fC to 10 fC (a stretch row), the overshoot in %, the residue in mV, the droop in mV (the greatest of 0.1 fC and 10 fC, alone and with the comparator), the supply in uW, the baseline's sigma over 40 mismatch samples in mV, and sense_v in V (the least of vref 0.65 V, 0.80 V and 1.00 V and of plus and minus 5 mV, and for chain_decision_3mv of plus and minus 3 mV too).

| Corner | charge_gain | peaking_time | gain_nonlinearity | overshoot | reset_residue | hold_droop | supply_power | baseline_sigma | chain_decision | chain_decision_3mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 0 C | 39.12 | 19.9 | 0.30 | 0 | 0.0087 | 0.043 | 9.92 | 4.02 | 1.1999 | 1.1999 |
| tt 85 C | 34.32 | 17.7 | 0.87 | 0 | 0.0023 | 0.445 | 10.35 | 4.07 | 1.1999 | 1.1999 |
| ss 0 C | 38.41 | 20.0 | 0.97 | 0 | 0.0047 | 0.054 | 9.56 | 4.16 | 1.1999 | 1.1999 |
| ss 85 C | 34.53 | 17.8 | 1.34 | 0 | 0.0005 | 0.321 | 10.08 | 4.14 | 1.1999 | 1.1999 |
| ff 0 C | 39.21 | 19.8 | 0.33 | 0 | 0.0116 | 0.137 | 10.30 | 3.93 | 1.1999 | 1.1999 |
| ff 85 C | 33.91 | 17.6 | 0.55 | 0 | 0.0015 | 0.764 | 10.62 | 4.02 | 1.1998 | 1.1998 |
| sf 0 C | 38.79 | 19.8 | 0.45 | 0 | 0.0115 | 0.063 | 9.94 | 4.04 | 1.1999 | 1.1999 |
| sf 85 C | 34.32 | 17.6 | 0.69 | 0 | 0.0027 | 0.566 | 10.40 | 4.06 | 1.1999 | 1.1999 |
| fs 0 C | 39.11 | 20.0 | 0.34 | 0 | 0.0091 | 0.024 | 9.91 | 4.02 | 1.1999 | 1.1999 |
| fs 85 C | 34.20 | 17.7 | 1.88 | 0 | 0.0073 | 0.359 | 10.31 | 4.08 | 1.1999 | 1.1998 |
| tt 0 C, passives wcs | 37.21 | 26.2 | 0.30 | 0 | 0.0556 | 0.146 | 9.92 | 3.99 | 1.1999 | 1.1999 |
| tt 85 C, passives bcs | 34.00 | 13.0 | 1.18 | 0 | 0.0001 | 0.474 | 10.35 | 4.13 | 1.1999 | 1.1999 |

The limits are 30 mV/fC to 40 mV/fC, 8 us to 32 us, at most 1%, 5%, 1 mV, 1 mV, 12 uW and 5 mV, and at least 0.95 V. The charge gain comes within 0.79 mV/fC of its upper limit at ff 0 C. The droop is greatest at ff 85 C after 0.1 fC, where MCH's leakage raises `h`. After 10 fC it is at most 0.39 mV (tt 85 C with bcs passives), the lag that CT leaves. The stretch row gain_nonlinearity missed at ss 85 C, fs 85 C and tt 85 C with bcs passives (1.34%, 1.88% and 1.18%), where the hold's dead zone (design review, FE2) takes most of the 0.1 fC and 0.2 fC points. The CSA's output settles without overshoot at every corner. The fault `cf_doubled` (C_F at 7.07 um square, twice its area) was caught by charge_gain on the schematic, 15.7 mV/fC to 18.9 mV/fC at the twelve corners.

The whole sign-off of the front end took 5 minutes 5 seconds on eight cores in the run by hand. Its time in CI is given in *CI run time*.

## 6. Runs

The figures of this page come from the following runs:

- Sections 3 and 4: hand runs of a transient deck of the charge cycle and of `.noise` in ngspice, in a scratch folder on the netlist typed from the cells' nets, which equals the netlist that xschem writes of the committed cells in every device and net (`tests/test_frontend_views.py`). The decks are not kept. The sizes of the cut before the last changes are named where they are used.
- Section 3, the hold and the baseline: `signoff sim signoff/frontend.toml hold` and `baseline --samples 40`, with `--schematic`, by hand on the tree of the commit that brings this page and on copies of it with the sizes named, at the corners named.
- Section 3.5, the kickback on CH alone: `signoff run -v signoff/frontend.toml -j 7` by hand on the tree of commit f2fa93e, with the same extracted netlist.
- Section 5: `signoff run -v signoff/frontend.toml -j 8` by hand on the tree of the commit that brings this page, with the comparator's extracted netlist of `signoff run signoff/comparator.toml --only lvs,pex` on the same tree.
