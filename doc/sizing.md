# Sizing equations

## 1. Design

The comparator's sizes are chosen by the tool. `fenland-sizer size specs/comparator.toml` minimises the worst predicted energy of a conversion over the ten corners of the specification and three reference voltages, under constraints that each name a row of the specification or a rule of the design, and writes `sizing/comparator.toml`. Every prediction comes from the equations of section 2, written on the device tables and the Pelgrom coefficients of *Device tables and mismatch*, in `fenland_sizer.comparator`, one function for each quantity. `make size` writes the sizing afresh into `build/sizing/`, and sign-off holds the committed file against it, so the committed sizing is always the one the tool chooses. `make sizing` writes the committed file.

`make predict` prints every prediction for the committed sizing at every corner and holds each one against ngspice, at tt 0 C and vref 0.80 V with the input 3 mV above vref, and for the hold and the worst energy at ff 85 C. It is part of `make test`, and it fails when a figure misses its tolerance.

Every figure below comes from the runs of section 9, unless another run is named.

## 2. Equations

### 2.1 V_S and the latch nodes through the cycle

C_S is charged through N1 and N2 in the rise of the clock and emptied through RN and RP near its minimum. Its voltage V_S, and the voltage of the latch node that the winning input NMOS holds (the low node), are solved by backward Euler in 360 steps of a period from a clock minimum. Every current is read from the tables at its own VGS, VDS and VSB, so the body effect of the input pair (VSB = V_S) and of the reset devices is included. C_S is taken from the kit's cmim model (1.5 fF/um2 of plate and 40 aF/um of edge).

The cycle has four regimes:
- Before the split, each latch node is held at S by its input NMOS, so each side carries the smaller of the input NMOS's current with its drain at the clock and the current that its reset NMOS (VGS = vref - V_S) and its PMOS (VSG = VSD = pc - V_S) feed in from the clock.
- The latch splits when the feed reaches the current of the weaker input NMOS (N2, gate at vref).
- After the split the high node follows the clock, and the low node keeps its own charge. It is the gate of the far latch PMOS and of the output PMOS, whose channels and wells sit at the clock, so it rises with the clock through their gate charge, which grows about fourfold from weak to strong inversion. It loses charge to S through its input NMOS and gains it through its reset NMOS and the off-current of its own PMOS. In the fall it comes down with the clock and, once below S, takes charge back from C_S.
- Once the clock is below S and the low node, both are joined through N1 and emptied through both reset NMOS into the clock.

The coupling charge is tabulated from the tables' gate capacitance at 25 drives from 0 V to 1.2 V. The low node's capacitance to vss, inp and vref (drain junction and gate overlap of N1 and of RN) and that of S (the sources of the pair) come from the tables' `cj` and `cov`. At tt 0 C and vref 0.80 V the low node of the committed cell rises from 0.34 V at the split to 0.55 V at the peak, where `point.sp` reads 0.60 V in the run of `make predict`.

### 2.2 Input pair

gm, gm/ID, VTH and VGS - VTH of N1 and N2 are read from the tables at the predicted V_S, with VGS = vin - V_S, VDS = pc - V_S and VSB = V_S. At the peak they are deep in weak inversion (VGS - VTH of -0.32 V, gm/ID of 33 /V at 0 C).

### 2.3 Hold condition

The low latch node is held while its input NMOS can sink more than its PMOS leaks. The margin is the current of the input NMOS at the clock peak divided by the off-current of the latch PMOS with vdd - V_S across it. The off-current is read at the drain terminal, so that it holds junction leakage, and at the device's own width from the tables' width axis, because a PMOS of 0.31 um leaks 1.34 times as much for each um as one of 1 um. Read at 1 um, the margin of the first generated sizing at ff 85 C came out 28% above ngspice. The margin is computed at every corner for vref 0.65 V, 0.80 V and 1.00 V, and the least is reported.

### 2.4 Offset

Until the split each latch node is held at S, so its input NMOS carries what its PMOS and its reset NMOS feed in. A threshold step in either of those moves the trip point by its gm over the gm of the input NMOS, all three read at the split. With the pair sigmas A_VT/sqrt(WL) and A_beta/sqrt(WL) of *Device tables and mismatch*, section 6, the input-referred sigma is the root sum of squares of sigma_VT times the gm ratio and sigma_beta times ID over the gm of the input NMOS, over the input pair, the latch PMOS and the reset NMOS. The latch PMOS carries nearly all the feed at the split, so its share is close to its own sigma_VT, and it is as large as the input pair's.

### 2.5 Regeneration

The offset search steps its input to within microvolts of the trip point, and every step must decide. There the latch starts from an almost balanced state and must grow apart before the output stage can reach the clock by its peak, which it does when the latch has split by 150 degrees of the clock. The regeneration figure is the number of e-folds by which a difference between the latch nodes can grow from the split to 150 degrees: the gm of the latch PMOS less the conductance of the reset NMOS, whose current falls as its source rises, over the capacitance of a latch node, times the time. The node's capacitance is the slope of its coupling charge at the split, its devices to vss, and a wiring allowance of 13 fF, from the extraction of the first cut (11.1 fF of wiring on each latch node, 2.0 fF of it to the other node, which counts twice for their difference).

The figure is a rank, not a time constant. Its scale was set by the extracted netlists of four sizings, the first cut and three changes of the first generated sizing, in a bisection of 24 steps at ss 85 C with the split angle of each step printed (run by hand through ngspice). Near the trip point the split came later in the same order as the figure fell, by about one degree for each unit, and a step failed to decide once its split came after about 150 degrees. A wider output PMOS adds gate capacitance to the latch nodes, and one of 4 um or 8 um instead of 1 um lowered the figure from 38 to 33 and 28 and moved the split later by 10 to 20 degrees.

### 2.6 Energy

The energy of a conversion is split as `benches/predict/split.sp` measures it, with the input alternating:
- C_S: the integral of the drop from the clock to S over the charge of C_S, through the rise and the emptying.
- Outputs and loads: the same integral over the charge of the two 10 fF loads. The selected output starts from 0 V, where its hold NMOS left it, is driven by P3 from the clock with its gate on the low latch node, and ends the cycle at the level that P3 lets it fall to. The other output starts at that level and is emptied into vss as soon as the selected one turns its hold NMOS on, which the bench counts as a credit of the drop over that charge.
- Latch nodes and leakage: everything else that the clock loses. Over a period, the clock's loss into a node with capacitance to vss (or to inp or vref, which are held) is that capacitance times the integral of the clock over the node's rise, so a node that rises and falls with the clock costs nothing, and the loss comes from the jump of the high node at the split, the rise of the low node and the emptying of S. The same integral is taken for the outputs' own devices. The output that is emptied costs the clock at that instant times its charge, and the hold NMOS of the high output leaks for the rest of the cycle, read at its own width.

At tt 0 C and vref 0.80 V the committed cell loses 16.3 fJ in C_S, 2.3 fJ in the outputs and loads, and 3.7 fJ in the latch nodes and to leakage, 22.3 fJ in all. The first cut's latch-node part was predicted at 0.37 fJ against 4.11 fJ from ngspice before the low node and the emptied output were modelled.

### 2.7 Output levels

At the peak the high output is the clock less the drop across P3 (gate on the low latch node) carrying the off-current of N3, and the low output is the off-current of P4's drain over the conductance of N4 with its gate at the high output. Both differ from the ideal levels by microvolts.

### 2.8 Area

`fenland_sizer.footprint` computes the bounding box of the layout from the sizing alone. It reads the one placement of the layout, `fenland_sizer.placement`, which `layout/comparator.py` draws: every device cell, dummy, ring, wire track and the MIM, in whole nanometres, from the sizing and the kit generator's own device rules, with the rows of fingers and their dummies (the input pair row and the reset and output-hold row), the latch PMOS stack inside the n-well ring with P3 and P4, the substrate guard ring, and the MIM over the devices with the via island of its top plate on whichever side gives the smaller box. `tests/test_footprint.py` holds it against the drawn area of the first cut and of five altered sizings, and refuses a sixth, whose latch of 0.25 um is narrower than the layout draws clean (section 3.2), and `make predict` against the committed sizing's layout.

### 2.9 Noise

At the split each latch node sits just above S, at the VDS of the input NMOS that sinks what the node's PMOS and reset NMOS feed in, which is solved from the tables (20 mV at tt 0 C and vref 0.80 V). The channel noise of each device is the shot noise of its forward and reverse currents, 2qI coth(VDS/2U_T), which is 2qI for the saturated PMOS and reset NMOS and about three times that for the input NMOS. All three noise currents enter the latch node, and the gm of the input NMOS at that bias refers them to the input, both sides adding. At tt 0 C the density is 3.52 uV per root hertz, 71% of it from N1 and N2, 28% from P1 and P2 and 1% from RN and RP. Over the band that the noise bench measures it is held against the bench by `make predict` (section 6). The equations give no flicker noise and no band of their own (*Input-referred noise*, section 4).

## 3. Choice of the sizes

### 3.1 Design inputs

The design inputs are written by hand in `specs/comparator.toml`, and each one that the specification also states is held against it when the file is read, so that a value typed differently is refused. The targets are given in the following table.

| Target | Value | Reason |
|---|---|---|
| offset sigma | 0.70 of the offset row, 2.8 mV | the row is judged on 40 samples, whose sigma has a standard error of about 11%, and the equations read 12% under the Monte Carlo of the schematic |
| area | 0.98 of the area row, 245 um2 | the footprint model gives the drawn box to the nanometre, and 5 um2 is kept for a change of the layout that the model does not follow yet; 0.95 left no sizing once the input dummies took the row's gate length (*Own layout checks*, section 4) |
| hold | factor 1.5 | the first cut signed off with a least predicted margin of 1.56 |
| regeneration | 43 e-folds | the first cut decided every step of 800 offset searches after extraction with a least figure of 43.1 |
| output stage | P3 and P4 1/0.5 um, N3 and N4 0.3/0.45 um | not searched, since its loss is set by the loads and a wider P3 slows the latch |

### 3.2 Searched sizes

Seven sizes are searched, each on its grid, within the bounds given in the following table. The lower bounds are the narrowest latch and reset devices that the layout draws clean (0.29 um), the narrowest input finger that the tracks across the input row allow (1.8 um), the shortest lengths of the kit, and the plate limits of the cmim generator. The latch units and the single devices take a via strip on their narrow diffusion contacts: drawn by hand runs of `layout/build.py` and sign-off's DRC with the reset pair at 0.17 um to 0.30 um and, apart, the latch pair at 0.15 um to 0.30 um, each was clean at 0.29 um and failed M1.b at 0.28 um and below, so the layout and the footprint model refuse narrower ones. The upper lengths are those of the device tables. The plate is searched as an area, and its sides are chosen for each area as the pair, on a 50 nm grid, that gives the cell the least box, since the plate lies over the devices. The flavours are those of the first cut.

| Size | Devices | Least | Most | Grid |
|---|---|---|---|---|
| input width | N1, N2 (two fingers) | 3.6 um | 40 um | 20 nm |
| input length | N1, N2 | 0.45 um | 10 um | 10 nm |
| latch width | P1, P2 | 0.29 um | 4 um | 10 nm |
| latch length | P1, P2 | 0.13 um | 10 um | 10 nm |
| reset width | RN, RP | 0.29 um | 4 um | 10 nm |
| reset length | RN, RP | 0.45 um | 10 um | 10 nm |
| plate area | CS | 4 um2 | 900 um2 | 50 nm a side |

### 3.3 Constraints and objective

Each constraint is taken at its worst over the cases, each corner at vref 0.65 V, 0.80 V and 1.00 V with the input 3 mV above vref, except the regeneration, which is taken at the offset row's vref alone. The constraints are given in the following table.

| Constraint | Names | Bound |
|---|---|---|
| offset_sigma | row offset_sigma | predicted sigma at most the target |
| hold | the hold condition (plan, section 9) | least margin at least the factor |
| regeneration | every step of the offset search decides (plan, section 4) | least figure at least the target |
| output_high | row output_high | at least 1.05 V |
| output_low | row output_low | at most 0.1 V |
| cs_reset | project row cs_reset | V_S at the clock minimum at most 50 mV |
| area | row area | footprint at most the target |

The generators' limits bound the search itself, and a point whose equations fail (no split, a bias off the tables) counts as outside every bound. The objective is the worst predicted energy in fJ plus 0.001 fJ for each um2 of area, which only breaks ties between sizings of the same energy.

### 3.4 Search

The search works on the grid of section 3.2 from its first point, so every point that it evaluates is a sizing that the layout can draw and no rounding follows it. It starts at the middle of every range on a log scale, evaluates all 30 cases there, and then works in rounds on the cases that set a worst value.

A round is a pattern search in levels. At each level every size moves in steps of a share of its own value (32%, 16%, 8%, 4%, 2% and 1%), rounded to whole grid steps and never less than one, and the last level moves one grid step. The plate's grid step is one 50 nm step of its length at its width. Each step of the search is made as follows:

1. The point one step away along each size is evaluated, upward, or downward where the size stands on its upper bound.
2. These seven points give the slope of every case's shares and energy and of the area along each size. A linear model built on them ranks every move of up to two steps along all seven sizes at once, 78,124 moves.
3. The six moves of least modelled merit are evaluated as well.
4. The search moves to the best of these 13 points if its merit is less than the current point's. A level ends where none is, and the next, finer level goes on from there.

The merit orders the points. A point inside every bound comes first and is ranked by its objective, and a point outside is ranked by the sum of the shares by which it lies outside. Both are counted in whole steps, 0.001 fJ of the objective and 1e-4 of a share, and a share just under its bound counts as a whole step outside. Of two points of equal merit the one with the smaller sizes, in the order of the table of section 3.2, comes first, so a tie does not turn on the path either. The last bits of the equations move with the host's vector code and with the rounding of the tables, by about 1e-7 of a figure, which is 3e-6 fJ of the worst energy. A comparison can therefore turn on them only where a figure lies that close to the edge of a step.

After each round the point is evaluated at all 30 cases. Each case that now sets a worst value is added, and the next round starts at the level of 2%, up to four rounds. The sizing is checked once more at every case, and one that breaks a constraint is refused with an error that names each constraint and its figure. The cases of the points of a step are shared among worker processes, one for each core.

Every constraint is held at its own bound, since each target already carries its margin (section 3.1). The COBYLA search that came before pulled every bound in by 2% to leave room for rounding to the grid. That search found no point inside the pulled-in bounds, so it returned the point of least violation, whose area, offset and hold shares were 1.4%, 0.3% and 0.1% short of them, and not the point of least energy (finding S6 of the design review).

The Makefile pins numpy's dispatch to its AVX2 level beside the OpenBLAS kernel, as the README describes. The runs given in the following table were made by hand on the tables of one `make tables`, on a host whose numpy reports the X86_V3 and X86_V4 levels and not AVX512_ICL. The COBYLA search is that of commit 94d8607, run with 4 workers, and the grid search is that of the commit that brings it, run under `taskset -c 0,1` with 2 workers while the others ran on other cores.

| Search | numpy dispatch | Tables | Evaluations | Time (s) | Sizing |
|---|---|---|---|---|---|
| COBYLA | as found (X86_V4) | as built | 5382 | 1398 | N1 and N2 11.5/1.75, P1 and P2 0.4/9.92, RN and RP 0.31/4.47, plate 14.0 by 13.6 um |
| COBYLA | pinned (X86_V3) | as built | 5536 | 1347 | the committed sizing of commit 94d8607 exactly |
| grid | pinned (X86_V3), `make size` | as built | 3241 | 483.2 | section 3.5 |
| grid | as found (X86_V4) | as built | 3241 | 547.9 | the same, byte for byte |
| grid | pinned (X86_V3) | every stored value one unit in its last place up or down, seed 7 | 3241 | 482.6 | the same, byte for byte |

The COBYLA search without the pin repeated the sizing and the 5382 evaluations that the AVX-512 host of the CI failure reported, so numpy's X86_V4 code set its path there, and AVX512_ICL, which this host lacks, played no part. The grid search followed the same path in all three runs, step for step. `tests/test_sizer.py` repeats the check in every CI run on a case of two sizes (the plate and the latch width at ff 85 C and vref 0.65 V, with the hold binding), run by `tests/small_search.py` under numpy's X86_V3 level, under its baseline, and on a copy of the tables with every stored value moved one unit in its last place, and requires the same sizes from all three and a different energy from the perturbed tables.

The search reaches a point from which no step of the last level is better, which is not always the least energy on the grid. On a case of two sizes whose offset holds w*l at 20 um2 or more and whose energy is w + 4 l (in fJ), the search from 4.0/9.0 um finds the least on the grid, 8.66/2.31 um and 17.90 fJ, while from 20.0/0.8 um it stops at 8.44/2.37 um and 17.92 fJ, on a step of the grid's staircase along the hyperbola from which no move of up to two grid steps is inside and lower. That case stands in `tests/test_sizer.py` as a listed miss, and a second test holds both starts within 0.2% of the least energy. The sizing is therefore repeatable because the search takes the same path from the same start, not because every start ends at one point.

The stage equation of *Output buffer study* is then run on the chosen input pair and C_S, and its result is written into the sizing, a count or none with the bound and the corner that close the window. For the committed sizing there is none, closed by the headroom at ss 0 C and by the losing node at ff 85 C and vref 1.00 V (0.740 V), which needs at least three stages. The time of `make size` in CI is given in *CI run time*, section 2.

### 3.5 The generated sizing

The committed sizing is given in the following table, beside the sizing of commit 94d8607, which the COBYLA search chose, and the first cut.

| Device | Generated W / L (um) | Commit 94d8607 W / L (um) | First cut W / L (um) |
|---|---|---|---|
| N1, N2 | 11.02 / 1.81, two fingers | 11.34 / 1.77, two fingers | 9 / 2.5, two fingers |
| P1, P2 | 0.39 / 9.78 | 0.40 / 9.97 | 0.35 / 10 |
| RN, RP | 0.38 / 2.61 | 0.32 / 4.50 | 0.3 / 5 |
| CS | 14.0 / 13.45 um plate, 284.6 fF | 14.0 / 13.55 um plate, 286.8 fF | 15 / 12 um plate, 272.2 fF |
| P3, P4, N3, N4 | as the first cut | as the first cut | 1 / 0.5 and 0.3 / 0.45 |

`make size` prints each constraint as the share by which the sizing lies inside its bound. Four are active: the regeneration +0.001 (43.03 at fs 85 C), the area +0.001 (244.80 um2 against 245 um2), the hold +0.004 (1.506 at ff 85 C and vref 0.65 V) and the offset sigma +0.006 (2.782 mV at ss 0 C and vref 0.65 V). The output levels and the reset of C_S are far inside. The reset pair is shorter and wider than before (W/L of 0.146 against 0.071), which spends the regeneration's margin and empties C_S faster, and the latch PMOS is a little narrower and shorter. The worst predicted energy fell from 32.79 fJ to 30.43 fJ, since every constraint now stands at its bound and not 2% inside.

## 4. Predictions at every corner

`make size` prints the following figures for the committed sizing, with the input 3 mV above vref. The energy is the total of the split of section 2.6 and the hold margin is the least of the three vrefs. The offset sigma and the regeneration are given at vref 0.80 V.

| Corner | Energy, vref 0.65 / 0.80 / 1.00 V (fJ) | Least hold margin | Offset sigma (mV) | Regeneration |
|---|---|---|---|---|
| tt 0 C | 23.0 / 23.7 / 24.6 | 90.1 | 2.76 | 58.2 |
| tt 85 C | 27.3 / 27.1 / 26.9 | 5.18 | 2.76 | 45.0 |
| ss 0 C | 24.4 / 25.4 / 26.5 | 323 | 2.77 | 51.5 |
| ss 85 C | 28.4 / 28.5 / 28.7 | 9.99 | 2.77 | 43.8 |
| ff 0 C | 21.5 / 22.0 / 22.6 | 22.5 | 2.75 | 65.9 |
| ff 85 C | 30.4 / 29.6 / 28.4 | 1.51 | 2.75 | 47.6 |
| sf 0 C | 22.0 / 22.7 / 23.4 | 41.5 | 2.76 | 59.2 |
| sf 85 C | 26.7 / 26.4 / 25.8 | 2.81 | 2.76 | 48.3 |
| fs 0 C | 24.0 / 24.8 / 25.8 | 191 | 2.75 | 48.1 |
| fs 85 C | 28.8 / 28.8 / 28.7 | 8.16 | 2.75 | 43.0 |

The worst energy is 30.43 fJ at ff 85 C and vref 0.65 V, where the leakage of the hold NMOS adds to the loss of C_S. The output levels are within 0.2 uV of the ideal at every corner, and V_S at the clock minimum is at most 15 uV.

## 5. Trade-off

The trade-off was run on the footprint model of commit 27e9e7a, with the input dummies 0.45 um long, and was not run again on the dummies of the row's own length, which make every point larger. `make tradeoff` sizes the cell again with one margin moved at a time and the area target lifted, so that the area holds no margin back, each point started from the committed sizing. The results are given in the following table and plot, from the run by hand of section 9. A point where the search found no sizing names the constraint it could not meet.

| Margin moved | Offset target (mV) | Hold factor | Regeneration (e-folds) | Least worst energy (fJ) | Area (um2) | C_S (fF) | Within 5% of their bounds |
|---|---|---|---|---|---|---|---|
| offset | 2.0 | 1.5 | 43 | no sizing: regeneration 39.34 at fs 85 C | - | - | - |
| offset | 2.5 | 1.5 | 43 | 31.29 | 388.18 | 275.2 | hold, regeneration |
| offset | 3.0 | 1.5 | 43 | 27.24 | 287.15 | 241.7 | hold, regeneration |
| offset | 3.5 | 1.5 | 43 | 26.26 | 251.13 | 248.2 | hold, regeneration |
| hold | 2.8 | 1.5 | 43 | 27.85 | 273.05 | 266.1 | offset sigma, hold, regeneration |
| hold | 2.8 | 2 | 43 | 31.38 | 305.12 | 313.4 | hold, regeneration |
| hold | 2.8 | 3 | 43 | 39.13 | 376.81 | 474.6 | offset sigma, hold, regeneration |
| hold | 2.8 | 4 | 43 | 49.27 | 703.72 | 687.6 | hold, regeneration |
| regeneration | 2.8 | 1.5 | 35 | 24.59 | 490.99 | 257.7 | hold, regeneration |
| regeneration | 2.8 | 1.5 | 40 | 25.11 | 358.42 | 264.5 | offset sigma, hold, regeneration |
| regeneration | 2.8 | 1.5 | 43 | 27.85 | 273.05 | 266.1 | offset sigma, hold, regeneration |
| regeneration | 2.8 | 1.5 | 50 | no sizing: regeneration 45.08 at fs 85 C | - | - | - |

![Least energy and area against each margin](sizing/tradeoff.png)

The hold factor costs the most. Each step of it needs a larger C_S to hold the low latch node against the latch PMOS's off-current at ff 85 C, and the energy rises from 27.85 fJ at a factor of 1.5 to 49.27 fJ at 4, with C_S from 266 fF to 688 fF. A looser offset target saves energy at a falling rate, 4.0 fJ from 2.5 mV to 3.0 mV and 1.0 fJ from 3.0 mV to 3.5 mV, with a smaller input pair at each step (11.82 um, 6.80 um and 4.64 um wide). At the specification's own margins the lifted area target saved 0.87 fJ (27.85 fJ against 28.72 fJ for the sizing of that commit), the price of its area target of 0.95.

The search found no sizing for an offset target of 2.0 mV or a regeneration of 50, each ending short of the regeneration at fs 85 C and vref 0.80 V. A larger input pair and a larger latch PMOS load the latch nodes, so the two targets pull against each other, but the run does not show whether a sizing exists there, since the search can stall on this boundary (finding S6 of the design review). The area is not minimised once its target is lifted, beyond the 0.001 fJ for each um2 that breaks ties, so the area column gives where each search ended and not the least area for that energy: at a regeneration of 35 the search ended at 491 um2.

## 6. Predicted against ngspice

`make predict` runs `benches/predict/point.sp` (the input sequence of the decide bench, with the operating point of N1 and P1 saved through the transient), `benches/predict/split.sp` (the input pattern of the energy bench, with the losses of C_S and the loads integrated) and the offset bench at 40 mismatch seeds, on the schematic netlist at tt 0 C and vref 0.80 V, one thread a run. The hold margin is also simulated at ff 85 C and vref 0.80 V, and the energy split at ff 85 C and vref 0.65 V, where the energy is largest. Voltages must agree within 30 mV, and every other figure within 25%, which catches a factor of 2 or a swapped sense. The results are given in the following table.

| Figure | Predicted | ngspice | Error | ngspice run |
|---|---|---|---|---|
| V_S at the split | 0.3412 V | 0.3445 V | -3.3 mV | point.sp |
| V_S at the peak | 0.4125 V | 0.4113 V | +1.2 mV | point.sp |
| V_S at the minimum | 1.6 uV | 3.6 mV | -3.6 mV | point.sp |
| VGS of N1 at the peak | 0.3905 V | 0.3917 V | -1.2 mV | point.sp |
| ID of N1 at the peak | 16.66 pA | 15.27 pA | +9.1% | point.sp |
| gm of N1 at the peak | 0.551 nS | 0.503 nS | +9.5% | point.sp |
| gm/ID of N1 at the peak | 33.06 /V | 32.93 /V | +0.4% | point.sp |
| VGS - VTH of N1 at the peak | -0.3272 V | -0.3246 V | +0.8% | point.sp |
| Hold margin at ff 85 C | 1.779 | 1.929 | -7.8% | point.sp at ff 85 C |
| Offset sigma | 2.756 mV | 2.906 mV | -5.2% | offset deck written by xschem, seeds 1 to 40 |
| Input-referred noise | 0.6339 mV | 0.6663 mV | -4.9% | noise deck written by xschem, over its band of 35.5 kHz |
| Energy per conversion | 23.74 fJ | 25.18 fJ | -5.7% | split.sp, cycle 4 |
| Energy, C_S | 17.18 fJ | 18.59 fJ | -7.6% | split.sp, cycle 4 |
| Energy, outputs and loads | 2.468 fJ | 2.799 fJ | -11.8% | split.sp, cycle 4 |
| Energy, latch nodes and leakage | 4.097 fJ | 3.790 fJ | +8.1% | split.sp, cycle 4 |
| Energy per conversion at ff 85 C | 30.43 fJ | 33.26 fJ | -8.5% | split.sp at ff 85 C |
| Energy, C_S at ff 85 C | 22.89 fJ | 24.49 fJ | -6.5% | split.sp at ff 85 C |
| Energy, outputs and loads at ff 85 C | 1.941 fJ | 1.691 fJ | +14.8% | split.sp at ff 85 C |
| Energy, latch nodes and leakage at ff 85 C | 5.594 fJ | 7.076 fJ | -20.9% | split.sp at ff 85 C |
| Output high at the peak | 1.2000 V | 1.2000 V | +0.0 mV | point.sp |
| Output low at the peak | 0.07 nV | -6.4 uV | below 0.1 mV | point.sp |
| Area | 244.80 um2 | 244.80 um2 | 0.0% | bounding box of `build/gds/comparator.gds` |

The figures are those of `make predict` run by hand on the tree of the commit that brings the search on the grid, on the netlist that xschem writes (*Schematic and testbenches*, section 4). That netlist gives N1 and N2 their two fingers, so the kit's model shares their source junction between the fingers, as the layout does. The latch-node and leakage part at ff 85 C reads -20.9%, against -21.2% on the sizing of commit 94d8607 and -24.3% on that of commit 27e9e7a.

The split is defined differently in the two. In ngspice it is where the latch nodes first differ by 100 mV, and in the equations where the feed reaches the current of the weaker input NMOS. The hold margin in ngspice is the drain current of N1 over the channel current of P1 at the peak, while the equations take P1's terminal current, which holds its junction leakage, so the predicted margin is the lower one.

The latch-node and leakage part at ff 85 C missed by 27% on the typed netlist and stood in `predict.MISSES` as a listed miss, which fails the run once it comes within its tolerance. On the netlist with two fingers it read -24.3% on the sizing of commit 27e9e7a, within the 25% by 0.7 points, so `make predict` failed on the listed miss until it was taken off the list. The equations still leave out charge there. A branch probe of the first cut at that point, run by hand with a zero-volt source in each device's path to vss, found 3.8 fJ in the hold NMOS of the high output, which the equations give as 3.6 fJ, and 1.25 fJ in the other hold NMOS, which carries the coupled current of the selected output and empties the other output before it is held, of which the equations follow little. The same split at five more points, run by hand through `split.sp` on the schematic netlist of the sizing of commit bbe7a1c (N1 and N2 11.7/2.14 um, C_S 277.1 fF), is given in the following table, as predicted against ngspice (fJ). It was not run again on the committed sizing.

| Point | Energy per conversion | C_S | Outputs and loads | Latch nodes and leakage |
|---|---|---|---|---|
| ff 85 C, vref 1.00 V | 28.0 / 31.7 | 18.4 / 19.2 | 4.06 / 3.53 | 5.56 / 8.93 |
| ss 0 C, vref 0.65 V | 23.7 / 26.8 | 17.8 / 20.2 | 1.35 / 1.89 | 4.60 / 4.74 |
| ss 85 C, vref 0.80 V | 28.0 / 30.3 | 21.7 / 23.2 | 2.83 / 2.94 | 3.49 / 4.19 |
| fs 0 C, vref 1.00 V | 25.4 / 26.8 | 15.7 / 16.8 | 4.34 / 4.54 | 5.36 / 5.44 |
| sf 85 C, vref 0.80 V | 25.8 / 29.3 | 20.7 / 23.1 | 2.52 / 1.99 | 2.56 / 4.20 |

The total lies 5% to 12% under ngspice at every point, so the worst predicted energy, which the search minimises, is low by about the same share everywhere. Beyond the point that `make predict` holds, the latch-node part misses by more than 25% at ff 85 C and vref 1.00 V (-38%) and sf 85 C (-39%), and the outputs at ss 0 C and vref 0.65 V (-29%) and sf 85 C (+27%). These points are not held by `make predict`, and each miss is at 85 C or in the output that is emptied, where the same probe found the charge that the equations do not follow.

## 7. Generated cell against the first cut

The generated cell, the cell of commit 94d8607 (the last that the COBYLA search chose) and the hand-sized first cut are compared figure by figure in the following table. The predictions are those of the same equations (`make size`'s evaluation of each sizing), and the figures after extraction come from sign-off: the first cut's from the CI run of commit 3361a52 (area from that of ced6dc2), the cell of commit 94d8607's from the CI run of commit b6b3df8, which drew the same sizing, and the generated cell's from the run of section 9.

| Figure | First cut, predicted | 94d8607, predicted | Generated, predicted | First cut, extracted | 94d8607, extracted | Generated, extracted |
|---|---|---|---|---|---|---|
| Worst energy per conversion (ff 85 C, 0.65 V) | 30.27 fJ | 32.79 fJ | 30.43 fJ | 33.8 fJ | 35.98 fJ | 33.28 fJ |
| Offset sigma | 2.72 mV (ss 85 C, 0.65 V) | 2.75 mV (ss 85 C, 0.65 V) | 2.78 mV (ss 0 C, 0.65 V) | 3.26 mV (ss 85 C) | 2.53 mV (ss 85 C) | 2.94 mV (ss 85 C) |
| Least hold margin (ff 85 C, 0.65 V) | 1.557 | 1.528 | 1.506 | not measured | not measured | not measured |
| Least regeneration at vref 0.80 V | 43.1 (ss 85 C) | 44.02 (ss 85 C) | 43.03 (fs 85 C) | 800 of 800 offset searches decided | 400 of 400 (10 steps), 399 of 400 (14 steps) | 400 of 400 (10 steps), 395 of 400 (14 steps) |
| Area | 232.32 um2 | 243.43 um2 | 244.80 um2 | 232.3 um2 | 243.43 um2 | 244.80 um2 |

The generated cell spends 7.5% less energy after extraction than the cell of commit 94d8607 (33.28 fJ against 35.98 fJ), from a reset pair of twice the W/L, which empties C_S sooner, and a C_S 0.8% smaller. Its offset sigma after extraction, 2.84 mV to 2.94 mV over the ten corners, is 4% to 6% over the prediction at vref 0.80 V, within the standard error of about 11% of a sigma from 40 samples. Each layout numbers its devices afresh, so the fixed seeds draw each device's mismatch in another order, and the cell of commit 94d8607 read 8% under its prediction. The regeneration stands 0.1% over its target at fs 85 C, against 2.4% before, since the constraints are no longer pulled in. Five of the 400 searches of the stretch row offset_margin (14 steps) gave no value, at ff 85 C sample 4, fs 0 C sample 28 and ss 0 C samples 10, 18 and 29, against one before, so that row is not measured in this run, as in the runs before (finding S1 of the design review). Every search of the binding row offset_sigma (10 steps) decided.

## 8. Faults

The sign-off configuration plants two faults of the sizing. Each patch's first lines say that it is a deliberate test bug.

| Fault | Patch | Build | Caught by | Result in the sign-off run of section 9 |
|---|---|---|---|---|
| n1_width_halved | W of N1 in `sizing/comparator.toml` halved, to 5.51 um | `make schematic netlist layout` | spec row decision_vref_0p8 | caught: sense_v -1.19994 V at tt 0 C, +3 mV, 10 of 20 values outside the limit |
| pmos_table_for_nmos | the table lookup reads the PMOS table for an NMOS | none | `make predict` | caught: `predict: FAIL` |

The faults of the layout, cut_poly_spacing and missing_dummy, are given in *Own layout checks*, section 7.

The layout draws an input pair of two widths with a single-finger cell for each finger, in the same order as the pair cells, so the halved N1 is drawn as the sizing says and the spec row sees it after extraction. A pair of one width is drawn as before.

## 9. Runs

The figures of sections 3.5, 4, 7 and 8 come from `.ci/run` on a clean clone of commit f70fe5d, under `taskset -c 0,1` with an empty HOME, whose times are given in *CI run time*, section 2. The figures of section 6 come from `make predict` run by hand on the tree of that commit on eight cores, which printed the same figures as the CI run. The runs of the search of section 3.4 are named in its table. The trade-off of section 5 was run by hand as `fenland-sizer tradeoff specs/comparator.toml --jobs 4` with the Makefile's OpenBLAS settings on the tree of commit 79e4fc0, with the COBYLA search of that commit, and was not run again with the search on the grid. Its plot was copied here, and `make tradeoff DOCS=doc/sizing` writes it here itself. The figures of the sizing of commit 94d8607 come from `.ci/run` on a clean clone of commit b6b3df8, which wrote that sizing (*CI run time*, section 3), and those of commit 27e9e7a from the CI runs of commits 07b9f15 and 861308d (*CI run time*, sections 4 and 5).
