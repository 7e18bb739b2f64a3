# Comparator first cut

## 1. Design

The first cut is a hand-sized charge-recovery comparator on IHP SG13G2, driven by a 0 V to 1.2 V, 1 kHz sine power-clock (`pc`). It has no DC supply. The decision circuit is an ECRL-style latch whose input pair returns its current into a MIM capacitor C_S, and the output stage is powered from the two latch nodes, so it cannot move until the latch has split.

The devices are listed below. Sizes come from `sizing/comparator.toml`, which is written by hand for this cut, and `cells/comparator.spice` was typed from it by `cells/comparator_netlist.py`. Both were retired when xschem came to write the netlist (*Schematic and testbenches*, section 4).

| Device | Type | W / L (um) | Drain, gate, source, body | Function |
|---|---|---|---|---|
| P1, P2 | sg13_lv_pmos | 0.35 / 10 | dn, dp, pc, pc and dp, dn, pc, pc | cross-coupled latch load |
| N1, N2 | sg13_hv_nmos | 9 / 2.5, two fingers | dn, inp, s, vss and dp, vref, s, vss | input pair |
| RN, RP | sg13_hv_nmos | 0.3 / 5 | pc, vref, dn, vss and pc, vref, dp, vss | reset of the latch nodes and C_S |
| CS | cap_cmim | 15 x 12 | s, vss | C_S, about 270 fF |
| P3, P4 | sg13_hv_pmos | 1 / 0.5 | outp, dn, dp, pc and outn, dp, dn, pc | output stage |
| N3, N4 | sg13_hv_nmos | 0.3 / 0.45 | outp, outn, vss, vss and outn, outp, vss, vss | output hold |

The ports are those of the plan: `pc`, `inp`, `vref`, `outp`, `outn`, `vss`. The input range is 0 V to vdd.

## 2. Operation

As `pc` rises from 0 V, RN and RP let both latch nodes follow the clock while it is below vref minus a threshold, and N1 and N2 carry the charge on into C_S. Once the clock passes the PMOS threshold above the nodes, P1 and P2 start to regenerate. The side whose input is higher pulls its node down harder, so the other node follows `pc` to the peak while the losing node is held near V_S.

The output stage sees only the difference of the latch nodes. P3 is sourced from dp and gated by dn, so it conducts only when dp is above dn by a PMOS threshold, and P4 is its mirror. Before the latch splits both are off and the outputs stay at 0 V. After the split the winning output follows its latch node to the clock peak, and N3 or N4 holds the other output at `vss`.

As `pc` falls, the high latch node and its output return their charge to the clock through P1 or P2 and P3 or P4. Near the clock minimum RN and RP conduct from the latch nodes into `pc`, and C_S empties through N1 and N2 into the nodes, so every cycle starts with V_S near 0 V (4.9 mV at most in the runs of section 3).

Every NMOS that can stand `pc` off `vss` is an hv device. The only lv devices are P1 and P2, narrow and long so that their off-current stays well below the current of the input pair at 85 C. The input pair and the latch PMOS are both sized for the offset row. Both pairs are in weak inversion at the decision, so the threshold mismatch of each refers to the input about one to one, and the gate area is shared between them accordingly.

## 3. Schematic results

The buffer was proven in the decide bench before any layout. The figures below were printed by `signoff sim signoff/comparator.toml decide --schematic --corner tt_0c` and `--corner tt_85c` at commit ced6dc2 (the circuit of e6ab990). Each point is a change of decision: the cycle before the measured one drives the input 100 mV to the other side of vref, and the cycle before that holds it at the far end of the input range.

| Corner | vref (V) | Overdrive (mV) | high_v (V) | low_v (uV) | V_S at the clock minimum (mV) |
|---|---|---|---|---|---|
| tt 0 C | 0.65 | +3 | 1.1999 | -3.7 | 3.8 |
| tt 0 C | 0.65 | -3 | 1.1999 | -0.1 | 3.4 |
| tt 0 C | 0.80 | +3 | 1.1999 | -2.5 | 4.7 |
| tt 0 C | 0.80 | -3 | 1.1999 | -2.4 | 3.9 |
| tt 0 C | 1.00 | +3 | 1.1999 | 6.3 | 4.3 |
| tt 0 C | 1.00 | -3 | 1.1999 | 4.9 | 4.3 |
| tt 85 C | 0.65 | +3 | 1.1999 | 0.2 | 3.8 |
| tt 85 C | 0.65 | -3 | 1.1999 | 0.4 | 4.6 |
| tt 85 C | 0.80 | +3 | 1.1999 | 0.0 | 3.7 |
| tt 85 C | 0.80 | -3 | 1.1999 | 0.5 | 3.9 |
| tt 85 C | 1.00 | +3 | 1.1999 | -2.3 | 4.2 |
| tt 85 C | 1.00 | -3 | 1.1999 | -1.8 | 4.1 |

The whole specification was then run on the schematic at all ten corners with `signoff sim signoff/comparator.toml BENCH --schematic` for each bench, at the same commit. The worst value over all corners and conditions is given in the following table.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| decision_vref_0p8 | sense_v at least 0.95 V | 1.19987 V | ff 85 C, -3 mV |
| decision_vref_range | sense_v at least 0.95 V | 1.19985 V | ff 85 C, vref 0.95 V, +3 mV |
| output_high | at least 1.05 V | 1.19985 V | ff 85 C, vref 0.95 V, +3 mV |
| output_low | at most 0.1 V | 7.7 uV | ss 0 C, vref 0.95 V, +3 mV |
| energy_per_conversion | at most 300 fJ | 34.4 fJ | ff 85 C, vref 0.65 V |
| offset_sigma | sigma at most 4 mV | 3.14 mV (3.04 to 3.14 over the corners) | ss 85 C |
| cs_reset (project row) | at most 50 mV | 4.9 mV | ss 85 C, vref 0.65 V |
| span_decision, span_high (project rows) | as the decision rows | 1.19988 V | ff 85 C, vref 1.00 V, input at vdd |
| span_low (project row) | at most 0.1 V | 9.4 uV | sf 0 C, vref 0.90 V |
| offset_margin (project stretch row, 14 steps) | sigma at most 4 mV | 3.14 mV | ss 85 C |
| recovered_energy (stretch) | at least 0.5 | 0.416 | ss 0 C, vref 0.65 V |

Every one of the 400 offset samples gave a valid decision at each step, for both the search of 10 steps and that of 14. The recovered-energy stretch row misses on the schematic at vref 0.65 V in seven of the ten corners and is met after extraction (section 5).

## 4. Attempts that failed

The output buffer of the plan, NMOS followers N3 and N4 from `pc` into a PAL gate, with a discharge device on each buffer input and a hold on each output, was tried first behind the decision circuit, with the earlier sizes given below. It is kept as `benches/probes/pal_buffer.spice` and was run with `benches/probes/run.sh benches/probes/pal_buffer.spice comparator_pal`. At tt 0 C it kept the previous decision at all six points (selected output 0.18 V to 0.22 V, the other 1.2 V), and at tt 85 C it decided correctly at all six. The PAL's cross-coupled PMOS pair starts to conduct as soon as `pc` passes its threshold, while the latch splits only near the clock peak, so the pair latches the old state before the followers can act. This is finding R1 of the design review. The order of the two events is set by the clock and the thresholds, not by the followers, so other follower sizes were not tried. The output stage of section 1 takes its supply from the latch nodes instead, and the plan's level shifters are not used (zero shifter stages).

A first version of the reset was one device from `pc` to C_S. It charged C_S with the clock during the rise, and with the input at 0 V (N1 off) the node dn had no path to follow it, so dp ran ahead and the latch decided for the input at vref 0.85 V to 1.00 V (span rows, tt 0 C, ff 0 C and sf 0 C). Splitting the reset into RN and RP on the two latch nodes made both nodes follow the clock alike, and every span point then passed at all ten corners.

Without any reset (`benches/probes/no_reset.spice`, same script), an input held at 1.2 V for one cycle leaves C_S charged, and the next decision at -3 mV fails at tt 0 C for every vref (selected output 0.000 V to 0.041 V). The two probes keep the sizes of the decision circuit that were current when they were run (N1 and N2 8 / 2.5, P1 and P2 0.4 / 10, C_S 12 x 12).

The sizing before the present one (N1 and N2 8 / 2.5, P1 and P2 0.4 / 10, C_S 12 x 12) met every row on the schematic, with all 400 offset samples valid. After extraction, 6 of the 400 offset samples in the first CI run (commit dfcd9ff) had one bisection step that did not reach 0.95 V by the clock peak (sense_v 0.37 V to 0.95 V, at ss 0 C, ff 85 C, fs 0 C and tt 85 C). Near the trip point the latch splits late, after both nodes have ridden up with the clock, so the losing node stays near 0.8 V and P3 or P4 has too little gate drive to lift its output in time. The wiring of the layout adds about 10 fF to each latch node and 2 fF between them, which slows the split further. Making P3 and P4 three times wider was worse, because it loads the latch nodes. A larger C_S gives the input pair more current late in the rise, and narrower P1 and P2 let the nodes ride up less before the split. These were compared in scratch runs of the offset bench with a search of 14 steps on extracted netlists, which were not kept. With C_S 15 x 12 and P1 and P2 0.35 / 10 no sample failed, against 23 of 400 for C_S 13 x 12 and P1 and P2 0.4 / 10 (with N1 and N2 9 / 2.5), and 16 of 400 for P3 and P4 three times wider at the sizing before. The stretch row offset_margin keeps that search in every sign-off run, so the margin of the present layout is on record there.

## 5. Layout

The layout is built by `make layout` from `layout/devices.tcl` (Magic's sg13g2 generators) and `layout/comparator.py` (placement and wiring with klayout.db), and every size is read from the sizing file. The input pair is one row of four fingers (N1, N2, N2, N1) with a dummy at each end inside a substrate ring on `vss`, and P1 and P2 are stacked with their dummies inside an n-well ring on `pc`. RN, RP, N3 and N4 sit in the row below the input pair, and C_S covers the devices on the top metals. The cell is 17.35 um by 13.39 um (232.3 um2).

The input dummies are drawn with the shortest thick-oxide gate (0.45 um) instead of the pair's 2.5 um. They keep the pair's finger width and the same gate and diffusion spacing to the edge fingers as the fingers have to each other, so the edge fingers see the same neighbourhood. Dummies of the full length would make the input row 20.8 um wide and the cell 275 um2, over the area row. The extracted wiring is 11.05 fF on dn and 10.56 fF on dp, with 1.99 fF between them. dn carries the two outer drains next to the dummies, which gives it about 0.5 fF more to `vss`.

## 6. Sign-off

The sign-off run in CI (`.ci/run` on a clean clone of commit ced6dc2, recorded in *CI run time*, section 10) ended with `SIGNOFF PASS comparator`. DRC, LVS and parasitic extraction passed, and every row was measured on the extracted netlist (48.7 fF of wiring) at all ten corners. The worst values are given in the following table.

| Row | Limit | Worst after extraction | Where |
|---|---|---|---|
| energy_per_conversion | at most 300 fJ | 33.8 fJ | ff 85 C, vref 0.65 V |
| decision_vref_0p8 | at least 0.95 V | 1.19987 V | ff 85 C, -3 mV |
| decision_vref_range | at least 0.95 V | 1.19986 V | ff 85 C, vref 1.00 V, -3 mV |
| offset_sigma | sigma at most 4 mV | 3.26 mV (3.13 to 3.26 over the corners) | ss 85 C |
| output_high | at least 1.05 V | 1.19985 V | fs 85 C, vref 0.95 V, -3 mV |
| output_low | at most 0.1 V | 10.6 uV | sf 0 C, vref 0.65 V, +3 mV |
| area | at most 250 um2 | 232.3 um2 | bounding box |
| cs_reset (project row) | at most 50 mV | 4.8 mV | ss 0 C, vref 0.70 V |
| span_decision, span_high (project rows) | as the decision rows | 1.19987 V | fs 85 C, vref 1.00 V, input at vdd |
| span_low (project row) | at most 0.1 V | 17.7 uV | fs 0 C, vref 0.85 V |
| offset_margin (project stretch row) | sigma at most 4 mV | 3.26 mV | ss 85 C |
| recovered_energy (stretch) | at least 0.5 | 0.518 | ss 0 C, vref 0.65 V |
| input_noise (stretch) | at most 1 mV | not measured | no noise bench yet |

Every one of the 800 offset samples gave a valid decision at each step. Capacitors were typical in every run, because the corners of the specification set no capacitor corner. The items that are still open (the noise bench, the sizing tool, the views and the faults) stand in `signoff/pending` with their reasons.
