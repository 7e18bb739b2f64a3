# Output buffer study

## 1. Design

The reference paper's comparator drives a PAL gate (pass-transistor adiabatic logic) through NMOS level shifters N3 and N4, which may be stacked, because the low level of its decision circuit follows the reference (reference paper, section III.B). The specification asks for that buffer and for the number of shifter stages. The signed-off cell has an output stage powered from the latch nodes instead (*Comparator first cut*, section 1), which needs no level shift and met every row after extraction.

This study settles the paper's buffer on the single 1 kHz power-clock of the specification at 1.2 V, and it is out of reach on this kit. The stage equation finds no stage count for any of the seven shifters tried, and three arrangements of the buffer, in seven circuits, each failed a binding row by a wide margin at one or more of the bounding corners, as did the first cut's PAL buffer. The signed-off output stage therefore stays. `cell:pal_buffer`, `sizer:shifter_stages` and `faults:open_shifter_gate` stay in `signoff/pending` with this record.

## 2. Levels of the decision circuit

The shifters are driven by the two latch nodes. Their levels through a measured cycle of the signed-off cell are given in the following table, with the input 3 mV above vref after a cycle 100 mV below it, so that dp is the winning node. Each entry is dn / dp / V_S in volts at the phase of the clock named in the column (pc of 0.6 V rising at 90 degrees, the peak at 180, 0.6 V falling at 270 and 0.12 V falling at 323). The split is where the two nodes first differ by 100 mV.

| Corner | vref (V) | pc at split (V) | 90 | 135 | 180 | 225 | 270 | 323 |
|---|---|---|---|---|---|---|---|---|
| ss 0 C | 0.65 | 0.549 | 0.211/0.600/0.201 | 0.431/1.024/0.245 | 0.548/1.200/0.260 | 0.385/1.024/0.269 | 0.211/0.601/0.250 | 0.214/0.222/0.241 |
| ss 0 C | 1.00 | 0.818 | 0.402/0.403/0.402 | 0.536/1.023/0.495 | 0.610/1.200/0.520 | 0.483/1.024/0.525 | 0.492/0.637/0.509 | 0.121/0.121/0.121 |
| ff 85 C | 0.65 | 0.553 | 0.399/0.586/0.387 | 0.626/1.024/0.441 | 0.780/1.200/0.462 | 0.652/1.024/0.474 | 0.417/0.602/0.472 | 0.123/0.123/0.123 |
| ff 85 C | 1.00 | 0.823 | 0.540/0.540/0.539 | 0.728/1.024/0.688 | 0.819/1.200/0.721 | 0.699/1.024/0.733 | 0.676/0.684/0.716 | 0.121/0.121/0.121 |
| tt 27 C | 0.65 | 0.543 | 0.280/0.595/0.271 | 0.501/1.024/0.318 | 0.628/1.200/0.335 | 0.475/1.024/0.345 | 0.284/0.601/0.330 | 0.225/0.224/0.264 |
| tt 27 C | 1.00 | 0.812 | 0.460/0.460/0.460 | 0.608/1.024/0.568 | 0.682/1.200/0.596 | 0.558/1.024/0.602 | 0.567/0.640/0.586 | 0.121/0.121/0.121 |

The latch splits at pc of 0.54 V to 0.55 V at vref 0.65 V and of 0.81 V to 0.82 V at vref 1.00 V, alike in the three corners. The winning node follows the clock to its peak. The losing node keeps rising after the split and reaches 0.55 V (ss 0 C, vref 0.65 V) to 0.82 V (ff 85 C, vref 1.00 V) at the peak, 0.09 V to 0.32 V above V_S. At ff 85 C it is above the threshold of the hv NMOS (0.53 V at L = 1 um, *Device tables and mismatch*, section 5) at both vrefs, so any hv device gated by it conducts. As the clock falls, the winning node returns with it, and at pc of 0.6 V falling both nodes lie between 0.21 V and 0.68 V. RN and RP empty them near the clock minimum.

## 3. Stage equation

### 3.1 Model

The function `window` of `fenland_sizer.shifter` computes the window of the stage count from the device tables, and `make stages` prints it for seven shifters. A stage is an NMOS follower with its drain on `pc` and its body on `vss`. At the clock peak its source level V_k solves V_k = V_k-1 - VGS(I, VSB = V_k, VDS = vdd - V_k), with VGS read from the tables at the body bias of that stage. The last node of the chain is discharged to `vss` between decisions, and the pass NMOS of the PAL gate (`sg13_hv_nmos` 0.3/0.45) charges an output that is held at `vss`.

The values of the model are given in the following table.

| Quantity | Value | Source |
|---|---|---|
| vdd, corners, vref range | 1.2 V, ten corners, 0.65 V to 1.00 V | the specification's limits file |
| Stage current I | 24 pA | 10 fF slewed at the mean rate of the clock's rise (2 vdd f) |
| Headroom margin | 100 mV | over the pass NMOS threshold |
| Static limit | 100 pA | a tenth of the energy row, spent at vdd/2 over half a period |
| Most stages | 6 | |

The window is closed from two sides.

- Headroom, the upper bound. The winning node is at vdd at the peak, and n stages are allowed while H_n is at least the threshold of the pass NMOS (at \|VGS\| = \|VDS\| = 0.6 V and VSB = 0) plus the margin.
- Losing node, the lower bound. The losing node is taken at V_S of the clock peak, from charge balance on C_S with both drains on the clock (backward Euler in 500 steps over the rise, with the table current of N1 and N2 at the body bias V_S). The losing node cannot fall below S, so this is a lower bound of its level. n stages are allowed when the last shifter, gated by the losing level after n - 1 stages, and the pass NMOS, gated by the level after n stages, both stay below the gate level at which they carry the static limit with the source on `vss` and the drain at vdd.

The window runs from the largest lower bound over the corners and vrefs to the least upper bound over the corners. A tie in the count is broken by the least headroom or the highest losing level, so the corner that sets a bound does not depend on the order of the list. An empty window is returned as such with the bound that closes it, and asking it for a stage count raises an error that names that bound.

### 3.2 Against ngspice

`make stages` also runs ngspice at seven points and prints the drop of one stage and V_S at the peak beside the tables. The follower is a fresh operating point with its gate and drain at 1.2 V and a current sink on its source, and V_S is read from the levels bench of section 2 on the signed-off cell. The results are given in the following table.

| Point | Tables (V) | ngspice (V) | Error (mV) |
|---|---|---|---|
| drop of one stage, sg13_hv_nmos 0.3/0.45, ss 0 C, 24 pA | 0.5662 | 0.5912 | -25.0 |
| drop of one stage, sg13_hv_nmos 1/0.45, ss 0 C, 80 pA | 0.5662 | 0.5662 | +0.0 |
| drop of one stage, sg13_hv_nmos 0.3/0.45, ff 85 C, 24 pA | 0.3437 | 0.3427 | +1.0 |
| V_S at the peak, ss 0 C, vref 0.65 V | 0.2663 | 0.2602 | +6.1 |
| V_S at the peak, ss 0 C, vref 1.00 V | 0.5299 | 0.5202 | +9.7 |
| V_S at the peak, ff 85 C, vref 0.65 V | 0.4672 | 0.4616 | +5.6 |
| V_S at the peak, ff 85 C, vref 1.00 V | 0.7304 | 0.7209 | +9.6 |

The tables hold every device at a width of 1 um, and at that width the drop agrees within 0.1 mV. At 0.3 um the model's threshold is higher than at the reference width (narrow-width effect), and the drop is 25 mV larger at ss 0 C, which makes the headroom bound 25 mV less strict than the circuit. V_S is predicted 6 mV to 10 mV high, because the drains of N1 and N2 are taken on the clock through the whole rise. Tests hold the drop at ss 0 C (0.3 um) and V_S at ff 85 C and vref 1.00 V each within 30 mV, together with the window just open and just closed on each bound, the setting corner in both orders, and missing or garbled inputs.

### 3.3 Window

The window for shifters of `sg13_hv_nmos` 0.3/0.45 at each corner is given in the following table. H1 and H2 are the shifted high levels after one and two stages, the losing levels are the least and greatest over the vrefs, and the on level is the gate level at which the shifter carries the static limit.

| Corner | H1 (V) | H2 (V) | Pass threshold + margin (V) | Most stages | Losing level (V) | On level (V) | Least stages |
|---|---|---|---|---|---|---|---|
| tt 0 C | 0.694 | 0.282 | 0.741 | 0 | 0.299 to 0.566 | 0.381 | 2 |
| tt 85 C | 0.796 | 0.470 | 0.695 | 1 | 0.433 to 0.693 | 0.240 | 3 |
| ss 0 C | 0.634 | 0.176 | 0.812 | 0 | 0.266 to 0.530 | 0.454 | 2 |
| ss 85 C | 0.736 | 0.366 | 0.765 | 0 | 0.400 to 0.659 | 0.316 | 2 |
| ff 0 C | 0.755 | 0.390 | 0.670 | 1 | 0.335 to 0.604 | 0.307 | 2 |
| ff 85 C | 0.856 | 0.577 | 0.623 | 1 | 0.467 to 0.730 | 0.164 | 4 |
| sf 0 C | 0.664 | 0.229 | 0.777 | 0 | 0.283 to 0.548 | 0.417 | 2 |
| sf 85 C | 0.766 | 0.418 | 0.730 | 1 | 0.416 to 0.676 | 0.278 | 3 |
| fs 0 C | 0.725 | 0.336 | 0.705 | 1 | 0.317 to 0.585 | 0.344 | 2 |
| fs 85 C | 0.826 | 0.523 | 0.659 | 1 | 0.450 to 0.712 | 0.202 | 4 |

At ss 0 C one stage leaves 0.634 V against 0.812 V, so no stage count passes the headroom bound, and the losing node at ff 85 C and vref 1.00 V needs at least four stages. The window of every shifter tried is given in the following table.

| Shifter | Most stages (corner) | Least stages (corner, vref) | Window |
|---|---|---|---|
| sg13_hv_nmos 0.3/0.45 | 0 (ss 0 C, H1 0.634 V) | 4 (ff 85 C, 1.00 V) | empty |
| sg13_hv_nmos 1/0.45 | 0 (ss 0 C, H1 0.664 V) | 6 (ff 85 C, 1.00 V) | empty |
| sg13_hv_nmos 3/0.45 | 0 (ss 0 C, H1 0.691 V) | none up to 6 (ff 85 C, 1.00 V) | empty |
| sg13_hv_nmos 0.3/2 | 0 (ss 0 C, H1 0.592 V) | 3 (ff 85 C, 1.00 V) | empty |
| sg13_lv_nmos 0.3/0.13 | 1 (ss 0 C, sf 0 C) | none up to 6 (ff 85 C, 1.00 V) | empty |
| sg13_lv_nmos 1/0.13 | 1 (ss 0 C, sf 0 C) | none up to 6 (ff 85 C, 1.00 V) | empty |
| sg13_lv_nmos 0.3/1 | 2 (ss 0 C, sf 0 C) | none up to 6 (ff 85 C, 1.00 V) | empty |

Every hv shifter fails the headroom bound at ss 0 C with a single stage, and the losing node at ff 85 C asks for three or more, so the window is closed from both sides, as the buffer review estimated (B3). A wider shifter drops less, which helps the headroom and hurts the losing side by the same mechanism. Every lv shifter has headroom for one or two stages, but at ff 85 C it carries more than the static limit with its gate at 0 V (an on level of 0 V), so no stage count keeps it off.

The headroom bound takes the static level of a follower. A buffer input that floats can be lifted above it through the gate capacitance of its pass NMOS as the output rises, and the third attempt of section 4 read 0.923 V at ff 85 C on an input that one stage drives to 0.856 V by the tables, and 1.002 V at tt 27 C. At ss 0 C the same input read 0.676 V at the peak, under the 0.812 V of the bound, and the buffer failed there as the bound predicts.

## 4. Attempts

Every arrangement was run by `make buffer-study`, which calls `benches/probes/study.py`. It runs the decide bench at plus and minus 3 mV at vref 0.65 V, 0.80 V and 1.00 V, the probe bench `flip.sp` at vref 1.00 V, and the energy bench at the three vrefs, at ss 0 C, ff 85 C and tt 27 C, one thread a run. `flip.sp` alternates the input between vref + 3 mV and vref - 3 mV for six cycles and reads each of the last five peaks, so it holds the cases of B1 and B2 (ff 85 C and ss 0 C at vref 1.00 V, -3 mV after +3 mV). It also runs `levels.sp` (section 2) on the signed-off cell and `buffer_levels.sp`, which reads the two buffer inputs at the peak of the measured cycle and of the cycle before it.

Every probe keeps the decision circuit of the signed-off cell and ends in the same PAL gate: pass NMOS `sg13_hv_nmos` 0.3/0.45 from `pc`, cross-coupled `sg13_hv_pmos` 0.3/0.5 on `pc`, and a hold of `sg13_hv_nmos` 0.3/0.45 on each output gated by the other buffer input. The buffer inputs are emptied between decisions in one of two ways. A reset into `pc` through an `sg13_hv_nmos` 0.3/5 gated by vref copies RN and RP and is marked reset. A discharge to `vss` through an `sg13_hv_nmos` 0.3/2 gated by the other buffer input is marked crossed.

In the tables of this section, sense_v is given for each sign of the overdrive, high_v and low_v are the worst of the decide and flip readings, and the flip columns give the least sense_v and the count of the five reads that were wrong. The energy is the bench's net_fj. Where a measured cycle did not settle, the bench gives no figure, and the largest measured cycle is given in parentheses. The signed-off cell read every point correctly under the same benches, at 27.3 fJ to 34.4 fJ.

### 4.1 First cut

The buffer of the first cut (`benches/probes/pal_buffer.spice`, `comparator_pal`) has one hv follower stage from `pc`, with the discharge of each buffer input gated by a latch node, and keeps the earlier decision circuit (N1 and N2 8/2.5, P1 and P2 0.4/10, C_S 12 x 12). Its figures are given in the following table.

| Corner | vref (V) | sense_v +3 mV (V) | sense_v -3 mV (V) | high_v (V) | low_v (V) | flip sense_v (V) | flip wrong | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| ss 0 C | 0.65 | -1.050 | -1.055 | 0.145 | 1.200 | | | 697.6 |
| ss 0 C | 0.80 | -1.056 | -1.085 | 0.115 | 1.200 | | | 1234.6 |
| ss 0 C | 1.00 | -1.107 | -1.109 | 0.091 | 1.200 | -1.073 | 4 | 3825.9 |
| ff 85 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | 571793.0 |
| ff 85 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | 618611.0 |
| ff 85 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 | 0 | 753445.0 |
| tt 27 C | 0.65 | -0.929 | -0.936 | 0.264 | 1.200 | | | 55728.3 |
| tt 27 C | 0.80 | -0.945 | -0.947 | 0.253 | 1.200 | | | 72688.7 |
| tt 27 C | 1.00 | -0.957 | -0.957 | 0.243 | 1.200 | -0.957 | 2 | 120563.9 |

It kept the previous decision at ss 0 C and tt 27 C, the failure of finding R1, and decided correctly at ff 85 C at 572 pJ to 753 pJ a conversion, through the discharge devices gated by the latch nodes (B1).

### 4.2 Attempt 1, two hv stages

The equation's losing bound asks for more than one stage, so that the shifter with a path to `vss` is not gated by the losing latch node. `benches/probes/buffer_two_stages.spice` stacks two `sg13_hv_nmos` 0.3/0.45 followers a side (`comparator_two_stages_reset` and `comparator_two_stages_crossed`). Its figures are given in the following table.

| Variant | Corner | vref (V) | sense_v +3 mV (V) | sense_v -3 mV (V) | high_v (V) | low_v (V) | flip sense_v (V) | flip wrong | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| reset | ss 0 C | 0.65 | -1.153 | -1.153 | 0.047 | 1.200 | | | 29.3 |
| reset | ss 0 C | 0.80 | -1.153 | -1.153 | 0.047 | 1.200 | | | 118.8 |
| reset | ss 0 C | 1.00 | -1.152 | -1.152 | 0.035 | 1.199 | -1.164 | 3 | 4948.6 |
| reset | ff 85 C | 0.65 | 1.142 | 1.141 | 1.162 | 0.022 | | | 562252.0 |
| reset | ff 85 C | 0.80 | 1.026 | 1.033 | 1.076 | 0.050 | | | 1115830.0 |
| reset | ff 85 C | 1.00 | 0.516 | 0.516 | 0.613 | 0.097 | 0.516 | 5 | 2216600.0 |
| reset | tt 27 C | 0.65 | -1.149 | -1.149 | 0.050 | 1.199 | | | (8715.8) |
| reset | tt 27 C | 0.80 | -1.143 | -1.144 | 0.050 | 1.194 | | | (26652.4) |
| reset | tt 27 C | 1.00 | -1.091 | 1.130 | 0.048 | 1.162 | -1.114 | 3 | 267021.0 |
| crossed | ss 0 C | 0.65 | -0.552 | -0.538 | 0.648 | 1.200 | | | 30.0 |
| crossed | ss 0 C | 0.80 | -0.544 | -0.540 | 0.656 | 1.200 | | | 29.3 |
| crossed | ss 0 C | 1.00 | -0.541 | -0.541 | 0.659 | 1.200 | -0.525 | 5 | 27.5 |
| crossed | ff 85 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | 98875.8 |
| crossed | ff 85 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | 104927.0 |
| crossed | ff 85 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.199 | 0 | 112565.8 |
| crossed | tt 27 C | 0.65 | -1.044 | -1.043 | 0.156 | 1.200 | | | (4946.0) |
| crossed | tt 27 C | 0.80 | -1.045 | -1.045 | 0.155 | 1.200 | | | (5111.2) |
| crossed | tt 27 C | 1.00 | -1.047 | -1.047 | 0.152 | 1.200 | -1.043 | 5 | (4989.9) |

The reset device is itself a follower of vref, so it lifts both buffer inputs to 0.64 V to 0.84 V at the peak (section 4.5). Both pass NMOS and both holds then conduct, which cost 0.56 nJ to 2.2 nJ at ff 85 C, and at ss 0 C the winning input at 0.66 V stayed under the threshold of its pass NMOS (0.712 V). With the crossed discharge, the winning input read 0.282 V at the peak at ss 0 C, under the pass threshold as the headroom bound predicts (0.176 V from the tables at 24 pA), and every decision there and at tt 27 C kept the previous state. At ff 85 C every decision was correct, but a conversion cost 99 pJ to 113 pJ. The current path was not traced in the run. By the equation's losing bound it is the second stage of the losing side, gated by the losing level after one stage, which the equation puts above that stage's on level at ff 85 C (it asks for four stages there), feeding the discharge device of its input.

### 4.3 Attempt 2, one lv stage

The lv NMOS has room for one stage at ss 0 C (H1 of 1.00 V with `sg13_lv_nmos` 0.3/1). `benches/probes/buffer_lv_shifter.spice` has one such follower a side (`comparator_lv_shifter_reset` and `comparator_lv_shifter_crossed`). Its figures are given in the following table.

| Variant | Corner | vref (V) | sense_v +3 mV (V) | sense_v -3 mV (V) | high_v (V) | low_v (V) | flip sense_v (V) | flip wrong | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| reset | ss 0 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | 184.0 |
| reset | ss 0 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | (361.8) |
| reset | ss 0 C | 1.00 | 1.199 | 1.199 | 1.199 | 0.000 | 1.199 | 0 | (6562.7) |
| reset | ff 85 C | 0.65 | 0.265 | 0.264 | 0.373 | 0.109 | | | 4079450.0 |
| reset | ff 85 C | 0.80 | 0.248 | 0.248 | 0.362 | 0.114 | | | 4327810.0 |
| reset | ff 85 C | 1.00 | 0.204 | 0.205 | 0.333 | 0.128 | 0.204 | 5 | 4838900.0 |
| reset | tt 27 C | 0.65 | 1.170 | 1.170 | 1.177 | 0.006 | | | 191063.3 |
| reset | tt 27 C | 0.80 | 1.159 | 1.159 | 1.168 | 0.009 | | | 273228.0 |
| reset | tt 27 C | 1.00 | 1.122 | 1.122 | 1.137 | 0.015 | 1.121 | 0 | 589046.0 |
| crossed | ss 0 C | 0.65 | 1.200 | 1.199 | 1.199 | 0.000 | | | 162997.0 |
| crossed | ss 0 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | 203461.1 |
| crossed | ss 0 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 | 0 | 323201.0 |
| crossed | ff 85 C | 0.65 | 1.199 | 1.199 | 1.199 | 0.000 | | | 723812.0 |
| crossed | ff 85 C | 0.80 | 1.199 | 1.199 | 1.199 | 0.000 | | | 717190.0 |
| crossed | ff 85 C | 1.00 | 1.198 | 1.198 | 1.199 | 0.000 | 1.198 | 0 | 673798.0 |
| crossed | tt 27 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | 462801.0 |
| crossed | tt 27 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 | 0 | 629705.0 |
| crossed | tt 27 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | 520857.0 |

With the crossed discharge every decision was correct at all three corners, the only circuit of the study to do so, but each conversion cost 163 pJ to 724 pJ. The losing input stood at 0.14 V to 0.39 V at the peak, so the lv follower of the losing node conducts into the discharge device of its input, which is the path of B1 (the current was not traced in the run). With the reset the lv followers lifted both inputs to 0.64 V to 1.2 V, and at ff 85 C both pass NMOS conducted against the holds (sense_v 0.20 V to 0.27 V, 4.1 nJ to 4.8 nJ).

### 4.4 Attempt 3, shifters fed from the split output stage

A buffer input taken from a node that has already split avoids the losing latch node altogether. `benches/probes/buffer_from_outputs.spice` keeps the signed-off output stage as an inner stage (sp, sn), whose losing side sits at `vss`, and puts one `sg13_hv_nmos` 0.3/0.45 follower a side behind it. Three variants were run: reset, crossed, and loaded, which is crossed with about 10 fF of MIM on sp and sn, the load that the signed-off stage drives. Without it, the clock couples into the lightly loaded inner nodes through the shifter gates and lifts the previous winner. Its figures are given in the following table.

| Variant | Corner | vref (V) | sense_v +3 mV (V) | sense_v -3 mV (V) | high_v (V) | low_v (V) | flip sense_v (V) | flip wrong | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| reset | ss 0 C | 0.65 | -0.961 | -0.961 | 0.229 | 1.190 | | | 17371.5 |
| reset | ss 0 C | 0.80 | -1.183 | -1.183 | 0.017 | 1.200 | | | 3553.1 |
| reset | ss 0 C | 1.00 | -1.182 | -1.182 | 0.018 | 1.200 | -1.182 | 3 | (4537.9) |
| reset | ff 85 C | 0.65 | 1.165 | 1.165 | 1.175 | 0.010 | | | 323560.0 |
| reset | ff 85 C | 0.80 | 1.078 | 1.078 | 1.108 | 0.030 | | | 1050760.0 |
| reset | ff 85 C | 1.00 | 0.702 | 0.702 | 0.770 | 0.069 | 0.702 | 5 | 2362040.0 |
| reset | tt 27 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | (50924.3) |
| reset | tt 27 C | 0.80 | 1.183 | 1.198 | 1.190 | 0.007 | | | (119912.6) |
| reset | tt 27 C | 1.00 | -1.133 | -1.133 | 0.038 | 1.171 | -1.133 | 3 | (269816.5) |
| crossed | ss 0 C | 0.65 | -0.978 | -0.974 | 0.217 | 1.194 | | | 12389.7 |
| crossed | ss 0 C | 0.80 | -0.989 | -0.971 | 0.206 | 1.196 | | | 12080.2 |
| crossed | ss 0 C | 1.00 | -1.200 | -1.200 | 0.000 | 1.200 | -1.200 | 3 | (14222.7) |
| crossed | ff 85 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | (4631.1) |
| crossed | ff 85 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | (3667.1) |
| crossed | ff 85 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.199 | 0 | (832.1) |
| crossed | tt 27 C | 0.65 | 1.198 | 1.200 | 1.199 | 0.001 | | | (42796.0) |
| crossed | tt 27 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | (41183.3) |
| crossed | tt 27 C | 1.00 | 1.200 | 1.200 | 1.199 | 0.000 | 1.199 | 0 | (11215.8) |
| loaded | ss 0 C | 0.65 | -0.969 | -0.973 | 0.221 | 1.194 | | | 12180.4 |
| loaded | ss 0 C | 0.80 | -0.976 | -0.978 | 0.216 | 1.195 | | | 12041.6 |
| loaded | ss 0 C | 1.00 | -0.985 | -0.984 | 0.210 | 1.195 | -0.983 | 5 | 11525.5 |
| loaded | ff 85 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | (888.8) |
| loaded | ff 85 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | (880.3) |
| loaded | ff 85 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 | 0 | (1249.8) |
| loaded | tt 27 C | 0.65 | 1.200 | 1.200 | 1.200 | 0.000 | | | 36770.9 |
| loaded | tt 27 C | 0.80 | 1.200 | 1.200 | 1.200 | 0.000 | | | (34540.1) |
| loaded | tt 27 C | 1.00 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 | 0 | (23850.1) |

The reset variant fails as in attempt 1, because the vref-gated reset lifts both inputs. The crossed and loaded variants decided correctly at ff 85 C and tt 27 C, where the winning input was lifted to 0.92 V and 1.00 V at the peak through the pass NMOS gate. At ss 0 C the crossed variant kept the previous state, whose input stayed at 0.69 V and held the new winner's input at `vss` through the crossed discharge. The loaded variant swapped its inputs at ss 0 C, but the winner read 0.676 V against 0.812 V for the pass NMOS with margin, as the headroom bound of section 3 predicts, and every output kept the previous state. In both, every change of decision cost far more than the energy row, while a held decision was cheap. In the logs of the same run, the loaded variant spent 26 fJ to 53 fJ on each held cycle at every corner and vref, and 0.50 pJ to 1.25 pJ (ff 85 C), 11.5 pJ to 12.2 pJ (ss 0 C) and 23.1 pJ to 36.9 pJ (tt 27 C) on each alternating cycle. On a change of decision the previous winner's input and output are emptied only by the holds of the new winner, so, by this reading, both sides conduct from `pc` to `vss` until the old state has gone. The current was not traced.

### 4.5 Buffer inputs

The two buffer inputs of every probe at vref 1.00 V, read at the peak of the measured cycle (+3 mV, bp wins) and of the cycle before it (-100 mV, bn wins), are given in the following table.

| Probe | Corner | bp before (V) | bn before (V) | bp at the peak (V) | bn at the peak (V) |
|---|---|---|---|---|---|
| first cut | ss 0 C | 0.000 | 0.561 | 0.456 | 0.001 |
| first cut | ff 85 C | 0.087 | 0.525 | 0.476 | 0.153 |
| first cut | tt 27 C | 0.004 | 0.534 | 0.465 | 0.035 |
| two stages, reset | ss 0 C | 0.632 | 0.646 | 0.663 | 0.638 |
| two stages, reset | ff 85 C | 0.801 | 0.838 | 0.838 | 0.803 |
| two stages, reset | tt 27 C | 0.687 | 0.699 | 0.713 | 0.693 |
| two stages, crossed | ss 0 C | 0.102 | 0.342 | 0.282 | 0.342 |
| two stages, crossed | ff 85 C | 0.080 | 0.748 | 0.728 | 0.133 |
| two stages, crossed | tt 27 C | 0.003 | 0.522 | 0.478 | 0.228 |
| lv stage, reset | ss 0 C | 0.623 | 1.073 | 1.073 | 0.637 |
| lv stage, reset | ff 85 C | 0.899 | 1.200 | 1.200 | 0.992 |
| lv stage, reset | tt 27 C | 0.685 | 1.168 | 1.168 | 0.736 |
| lv stage, crossed | ss 0 C | 0.068 | 1.047 | 1.047 | 0.137 |
| lv stage, crossed | ff 85 C | 0.278 | 1.147 | 1.071 | 0.387 |
| lv stage, crossed | tt 27 C | 0.140 | 1.143 | 1.140 | 0.214 |
| from outputs, reset | ss 0 C | 0.614 | 0.709 | 0.616 | 0.644 |
| from outputs, reset | ff 85 C | 0.798 | 0.964 | 0.965 | 0.797 |
| from outputs, reset | tt 27 C | 0.675 | 0.804 | 0.680 | 0.698 |
| from outputs, crossed | ss 0 C | 0.000 | 0.699 | 0.000 | 0.688 |
| from outputs, crossed | ff 85 C | 0.000 | 0.923 | 0.923 | 0.000 |
| from outputs, crossed | tt 27 C | 0.000 | 0.800 | 1.002 | 0.000 |
| from outputs, loaded | ss 0 C | 0.000 | 0.699 | 0.676 | 0.000 |
| from outputs, loaded | ff 85 C | 0.000 | 0.923 | 0.923 | 0.000 |
| from outputs, loaded | tt 27 C | 0.000 | 0.795 | 0.776 | 0.000 |

## 5. Outcome

No arrangement met the decision, output and energy rows at the three bounding corners, so none was carried on to the other corners, a layout or sign-off. The reasons are the same in every circuit and do not yield to sizing.

- On the one clock, the latch splits only at pc of 0.54 V to 0.82 V, while the PAL gate's PMOS pair conducts as soon as the clock passes its threshold. The buffer inputs must therefore be valid, and the previous state gone, early in the rise.
- One hv follower leaves 0.59 V to 0.69 V at ss 0 C, under the hv pass threshold with margin (0.812 V), and two leave 0.12 V to 0.28 V.
- The losing latch node reaches 0.82 V at ff 85 C and vref 1.00 V, above the threshold of every hv NMOS, so a shifter gated by it, or by one stage below it, conducts into any discharge path. An lv shifter leaks more than the static limit at 85 C with its gate at 0 V.
- A reset that is not gated by a latch node either follows vref and lifts both inputs (reset), or holds the previous state until the new winner overcomes it, and conducts while it does (crossed).

The best figure of each arrangement is given in the following table.

| Arrangement | Best circuit | Worst decision | Energy a conversion |
|---|---|---|---|
| First cut, one hv stage | `comparator_pal` | previous state kept at ss 0 C and tt 27 C (sense_v -1.109 V to -0.929 V) | 572 pJ to 753 pJ at ff 85 C |
| 1, two hv stages | crossed | previous state kept at ss 0 C and tt 27 C (sense_v -0.525 V to -1.047 V) | 99 pJ to 113 pJ at ff 85 C |
| 2, one lv stage | crossed | every decision correct at the three corners | 163 pJ to 724 pJ |
| 3, fed from the split output stage | loaded | previous state kept at ss 0 C (sense_v -0.969 V to -0.985 V) | up to 1.25 pJ at ff 85 C, 12.2 pJ at ss 0 C and 36.8 pJ at tt 27 C |

The outcome keeps three rows in `signoff/pending`, with the reasons that name this record and the best figures above: `cell:pal_buffer`, `sizer:shifter_stages` (the equation is built and reports an empty window) and `faults:open_shifter_gate` (the signed-off cell has no level shifter whose gate a fault could open). A second clock phase or a DC supply would change the specification, so neither was tried. No probe was laid out. The signed-off cell is 232.3 um2, so a buffer would have had 17.7 um2 under the area row.

## 6. Runs

Every figure of sections 2 to 4 was printed by `make stages` and `make buffer-study` on a clean clone of commit 0363fe9, run with an empty HOME on eight cores. The energy per cycle quoted in section 4.4 was read from the logs of the same run, under `build/runs/probes/`. The decision circuit, benches and corner libraries are those of the signed-off cell, with typical capacitors.
