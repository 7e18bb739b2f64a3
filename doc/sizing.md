# Sizing equations

## 1. Design

The comparator's equations are written on the device tables and the Pelgrom coefficients of *Device tables and mismatch*, in `fenland_sizer.comparator`, one function for each quantity. For the cell in `sizing/comparator.toml` they predict V_S through the clock cycle, the bias of the input pair, the hold condition, the offset sigma, the energy of a conversion with its parts, the output levels and the area. `make predict` prints every prediction at the ten corners of the specification and holds each one against ngspice at one point, tt 0 C and vref 0.80 V with the input 3 mV above vref. It is part of `make test`, and it fails when a figure misses its tolerance.

The design inputs are written by hand in `specs/comparator.toml`: the overdrive, the reference range, the load, the clock's amplitude and frequency, and the offset and area targets. The limits themselves are read from the specification (`signoff/comparator.limits.toml`), and each input that the specification also states is held against it when the file is read, so that a value typed differently is refused. The targets are shares of the limits, 0.75 of the offset row (3.0 mV) and 0.95 of the area row (237.5 um2), because a sigma from 40 samples has a standard error of about 11%.

Every figure below comes from `make predict` in `.ci/run` on a clean clone of commit 15f7298 (the run of section 7), unless another run is named.

## 2. Equations

### 2.1 V_S through the cycle

C_S is charged through N1 and N2 in the rise of the clock and emptied through RN and RP near its minimum. V_S follows from charge balance on C_S, C_S dV_S/dt = I(V_S, t), solved by backward Euler in 360 steps of a period from a clock minimum. Every current is read from the tables at its own VGS, VDS and VSB, so the body effect of the input pair (VSB = V_S) and of the reset devices is included. C_S is taken from the kit's cmim model (1.5 fF/um2 of plate and 40 aF/um of edge), 272.2 fF for 15 um by 12 um.

The current I has three regimes:
- Before the split, each latch node is held at S by its input NMOS, so each side carries the smaller of the input NMOS's current with its drain at the clock and the current that its reset NMOS (VGS = vref - V_S) and its PMOS (VSG = VSD = pc - V_S) feed in from the clock.
- The latch splits when the feed reaches the current of the weaker input NMOS (N2, gate at vref). From then on both input NMOS carry their own current, with drains above S by more than four thermal voltages.
- When the clock falls below V_S, C_S is emptied through both reset NMOS into the clock (VGS = vref - pc, VDS = V_S - pc).

V_S at the split, at the peak and at the following minimum are read from the solution. Nothing is set to vref minus VTN.

### 2.2 Input pair

gm, gm/ID, VTH and VGS - VTH of N1 and N2 are read from the tables at the predicted V_S, with VGS = vin - V_S, VDS = pc - V_S and VSB = V_S. At the peak of the point of section 4 they are deep in weak inversion (VGS - VTH of -0.31 V, gm/ID of 33 /V at 0 C).

### 2.3 Hold condition

The low latch node is held while its input NMOS can sink more than its PMOS leaks. The margin is the current of the input NMOS at the clock peak divided by the off-current of the latch PMOS with vdd - V_S across it (the tables' off-current, read at the drain terminal, so that it holds junction leakage). It is computed at every corner for vref 0.65 V, 0.80 V and 1.00 V, and the least is reported.

### 2.4 Offset

Until the split each latch node is held at S, so its input NMOS carries what its PMOS and its reset NMOS feed in. A threshold step in either of those moves the trip point by its gm over the gm of the input NMOS, all three read at the split. With the pair sigmas A_VT/sqrt(WL) and A_beta/sqrt(WL) of *Device tables and mismatch*, section 6, the input-referred sigma is the root sum of squares of sigma_VT times the gm ratio and sigma_beta times ID over the gm of the input NMOS, over the input pair, the latch PMOS and the reset NMOS.

### 2.5 Energy

The energy of a conversion is split by where it is lost:
- C_S: the integral of the drop from the clock to S over the charge of C_S, through the rise and the emptying.
- Outputs and loads: the selected output is solved through the cycle like V_S, driven by P3 from the clock with its gate on the low latch node (taken at S) and 10 fF of load, and its loss is the integral of the drop from the clock over its charge.
- Latch nodes: the high node jumps from S to the clock at the split through the gate capacitance of the far PMOS and of the output PMOS, and loses half that capacitance times the jump squared.
- Leakage: the off-current of the hold NMOS of the high output with half the clock across it over a period.

### 2.6 Output levels

At the peak the high output is the clock less the drop across P3 (gate on the low latch node) carrying the off-current of N3, and the low output is the off-current of P4 over the conductance of N4 with its gate at the high output. Both differ from the ideal levels by microvolts.

### 2.7 Area

`fenland_sizer.footprint` computes the bounding box of the layout from the sizing alone. It repeats the placement of `layout/comparator.py` in whole nanometres with the kit generator's own device rules: rows of fingers with their dummies (the input pair row and the reset and output-hold row), the latch PMOS stack inside the n-well ring with P3 and P4, the substrate guard ring, and the MIM over the devices with the via island of its top plate on whichever side gives the smaller box. `tests/test_footprint.py` holds it against the drawn area of the signed-off sizing and of six altered sizings (N1 and N2 wider, longer reset and latch devices, a taller plate, a wider plate, a narrower latch and N1 at half the width of N2), which the model gave to within 0.01 um2 in each case. When N1 and N2 differ in width alone, the input row has a single-finger cell for each finger in the same order, centred on one line, and the dummies take the wider finger's width.

## 3. Predictions at every corner

`make predict` prints the following figures for the signed-off cell, with the input 3 mV above vref. V_S is in volts at the split and at the peak. gm/ID and VGS - VTH are those of N1 at the peak, and they and the offset sigma are given at vref 0.80 V. The hold margin is the least of the three vrefs, and the energy is the total of the split of section 2.5.

| Corner | V_S at split, vref 0.65 / 0.80 / 1.00 V | V_S at peak, vref 0.80 V | gm/ID (1/V) | VGS - VTH (V) | Least hold margin | Offset sigma (mV) | Energy, vref 0.65 / 0.80 / 1.00 V (fJ) |
|---|---|---|---|---|---|---|---|
| tt 0 C | 0.215 / 0.329 / 0.490 | 0.408 | 33.0 | -0.314 | 79.5 | 2.69 | 26.3 / 26.6 / 26.5 |
| tt 85 C | 0.332 / 0.446 / 0.600 | 0.539 | 24.9 | -0.417 | 4.7 | 2.69 | 31.9 / 31.6 / 30.6 |
| ss 0 C | 0.185 / 0.299 / 0.453 | 0.373 | 32.7 | -0.317 | 280 | 2.70 | 27.5 / 28.1 / 28.1 |
| ss 85 C | 0.296 / 0.410 / 0.563 | 0.505 | 24.6 | -0.420 | 8.4 | 2.70 | 33.6 / 33.4 / 32.5 |
| ff 0 C | 0.253 / 0.367 / 0.524 | 0.446 | 33.3 | -0.312 | 21.4 | 2.68 | 24.8 / 24.9 / 24.6 |
| ff 85 C | 0.364 / 0.478 / 0.640 | 0.577 | 25.1 | -0.413 | 1.7 | 2.68 | 31.1 / 30.6 / 29.6 |
| sf 0 C | 0.199 / 0.312 / 0.467 | 0.392 | 32.8 | -0.317 | 37.7 | 2.70 | 25.4 / 25.8 / 25.7 |
| sf 85 C | 0.316 / 0.429 / 0.584 | 0.524 | 24.7 | -0.420 | 2.8 | 2.70 | 30.6 / 30.3 / 29.4 |
| fs 0 C | 0.233 / 0.353 / 0.508 | 0.426 | 33.1 | -0.311 | 167 | 2.68 | 27.1 / 27.4 / 27.1 |
| fs 85 C | 0.349 / 0.464 / 0.617 | 0.556 | 25.0 | -0.413 | 7.0 | 2.69 | 33.4 / 33.0 / 31.8 |

The hold margin is least at ff 85 C and vref 0.65 V, where the input NMOS sinks 15.8 pA against 9.3 pA of PMOS off-current, a margin of 1.7. The largest predicted offset sigma is 2.72 mV, under the target of 3.0 mV, and the largest energy 33.6 fJ against the limit of 300 fJ. The output levels are within 1 mV of the ideal at every corner (high 1.2000 V, low at most 0.16 uV).

The sign-off run of the same CI run (after extraction) gave 25.6 fJ to 33.8 fJ of energy and an offset sigma of 3.13 mV to 3.26 mV over the same corners. The predicted energy at vref 0.80 V lies within 9% of it at every corner, and the predicted sigma 14% to 17% under it.

## 4. Predicted against ngspice

`make predict` runs `benches/predict/point.sp` (the input sequence of the decide bench, with the operating point of N1 and P1 saved through the transient), `benches/predict/split.sp` (the input pattern of the energy bench, with the losses of C_S and the loads integrated) and the offset bench at 40 mismatch seeds, on the schematic netlist at tt 0 C and vref 0.80 V, one thread a run. The hold margin is also simulated at ff 85 C, where it is least. Voltages must agree within 30 mV, and every other figure within 25%, which catches a factor of 2 or a swapped sense. The results are given in the following table.

| Figure | Predicted | ngspice | Error | ngspice run |
|---|---|---|---|---|
| V_S at the split | 0.3288 V | 0.3353 V | -6.5 mV | point.sp |
| V_S at the peak | 0.4080 V | 0.4066 V | +1.4 mV | point.sp |
| V_S at the minimum | 3.8 uV | 4.66 mV | -4.7 mV | point.sp |
| VGS of N1 at the peak | 0.3950 V | 0.3964 V | -1.4 mV | point.sp |
| ID of N1 at the peak | 13.53 pA | 14.83 pA | -8.8% | point.sp |
| gm of N1 at the peak | 0.446 nS | 0.487 nS | -8.3% | point.sp |
| gm/ID of N1 at the peak | 32.97 /V | 32.81 /V | +0.5% | point.sp |
| VGS - VTH of N1 at the peak | -0.3141 V | -0.3106 V | +1.1% | point.sp |
| Hold margin at ff 85 C | 2.00 | 2.03 | -1.6% | point.sp at ff 85 C |
| Offset sigma | 2.69 mV | 3.08 mV | -12.6% | offset.sp, seeds 1 to 40 |
| Energy per conversion | 26.59 fJ | 27.27 fJ | -2.5% | split.sp, cycle 4 |
| Energy, C_S | 23.58 fJ | 20.39 fJ | +15.6% | split.sp, cycle 4 |
| Energy, outputs and loads | 2.64 fJ | 2.76 fJ | -4.5% | split.sp, cycle 4 |
| Energy, latch nodes and leakage | 0.37 fJ | 4.11 fJ | -91% (listed miss) | split.sp, cycle 4 |
| Output high at the peak | 1.2000 V | 1.1999 V | +0.1 mV | point.sp |
| Output low at the peak | 0.05 uV | -2.5 uV | below 0.1 mV | point.sp |
| Area | 232.32 um2 | 232.32 um2 | 0.0% | bounding box of `build/gds/comparator.gds` |

The split is defined differently in the two. In ngspice it is where the latch nodes first differ by 100 mV (pc of 0.642 V in point.sp), and in the equations where the feed reaches the current of the weaker input NMOS (pc of 0.610 V, from the equations run by hand at this point). V_S at the two instants agrees within 6.5 mV. The hold margin in ngspice is the drain current of N1 over that of P1 at the peak. At ff 85 C the two agree, while at tt 0 C the channel current of P1 (0.018 pA, point.sp run by hand at tt 0 C) is well under the tables' off-current (0.12 pA), which also holds junction leakage, so the predicted margin is the lower one there. The offset of the schematic Monte Carlo (3.08 mV) lies close to that of the sign-off run after extraction at the same corner (3.17 mV).

The energy part of the latch nodes and leakage misses by a factor of ten, and it stays listed in `signoff/pending` as `sizer:predictions:energy_latch_nodes`. In ngspice (`benches/probes/levels.sp` at the same point) the low latch node rises with the clock after the split, from 0.33 V at the split to 0.52 V at 135 degrees of the clock and 0.63 V at the peak, about 0.5 V to 0.7 V for each volt of clock, and it falls with the clock to 0.37 V at 270 degrees, below S (0.40 V). This is most likely coupling through the gate capacitance of the far PMOS, whose channel is at the clock, and the equations have no model of it. The part of C_S is 16% high, partly because V_S in ngspice already falls by 20 mV between 225 and 270 degrees, while the clock is still above it, into the low latch node, where the equations hold it. The two errors cancel in the total, which is 2.5% low.

## 5. Where the energy goes

At tt 0 C and vref 0.80 V, with the input alternating, 75% of the 27.3 fJ that the clock source loses in a conversion is lost on the way into and out of C_S (20.4 fJ in ngspice, 23.6 fJ predicted). In `benches/probes/levels.sp` at the same point, V_S is 0.317 V at 90 degrees of the clock (pc of 0.6 V), 0.407 V at the peak and 0.397 V at 270 degrees, so C_S charges through the input pair while the clock rises far above it, with the drop from the clock to S across the latch PMOS or the reset NMOS and the input NMOS. It is emptied through the reset NMOS near the minimum, where it follows the clock down (0.122 V at 323 degrees, with the clock at 0.12 V). The outputs and their loads lose 2.8 fJ (10%), since the output that goes high lags the clock until P3 turns on, and again as the clock falls away from it. The rest, 4.1 fJ (15%), is lost in the latch nodes, in the device capacitances and to leakage. The predicted leakage is under 0.01 fJ at tt 0 C and 2.0 fJ at ff 85 C.

The energy varies little across the corners (24.6 fJ to 33.6 fJ predicted), because the loss of C_S follows the clock and V_S, and V_S at the peak moves by only about 0.2 V between them. A smaller C_S is therefore the lever on the energy. It leaves less current in the input pair late in the rise, so the hold margin at ff 85 C (1.7 at vref 0.65 V) is the limit that it must respect.

## 6. Fault

The sign-off configuration plants the fault `pmos_table_for_nmos` (`tests/faults/pmos_table_for_nmos.patch`, whose first lines say that it is a deliberate test bug), which makes the table lookup read the PMOS table whenever an NMOS is asked for, and expects `make predict` to fail. In the sign-off run of section 7 the patched copy printed `predict: FAIL`, which caught the fault. V_S at the peak was predicted 87 mV low and the VGS of N1 87 mV high, V_S at the split 94 mV low, and the gm of N1 and the loss of the outputs 28% and 30% off. The energy, the offset sigma, the hold margin, gm/ID and the overdrive stayed within 25%, so it is the two voltages, V_S and VGS, that catch this fault, at a tolerance that a factor of 2 in current would also pass.

## 7. Runs

The figures of sections 3 to 6 come from `.ci/run` on a clean clone of commit 15f7298 in a fresh folder, with an empty HOME, under `taskset -c 0,1`. `make predict` took 38.8 s of it, and the fault 85 s of the sign-off run, which ended with `SIGNOFF PASS comparator` (*CI run times*, section 2). The prediction figures were the same as those of a run by hand on the working tree before that commit. The levels of sections 4 and 5 come from `benches/probes/levels.sp` at tt 0 C, vref 0.80 V and +3 mV on the schematic netlist of the signed-off cell, run by hand through the tool's bench reader on the tree of commit 9f51177.
