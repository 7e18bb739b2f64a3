# Comparator first cut

## 1. Design

The first cut is a hand-sized charge-recovery comparator on IHP SG13G2, driven by a 0 V to 1.2 V, 1 kHz sine power-clock (`pc`). It has no DC supply. The decision circuit is an ECRL-style latch whose input pair returns its current into a MIM capacitor C_S, and the output stage is powered from the two latch nodes, so it cannot move until the latch has split.

The devices are listed below. Sizes come from `sizing/comparator.toml`, which is written by hand for this cut, and `cells/comparator.spice` is typed from it by `cells/comparator_netlist.py`.

| Device | Type | W / L (um) | Drain, gate, source, body | Function |
|---|---|---|---|---|
| P1, P2 | sg13_lv_pmos | 0.4 / 10 | dn, dp, pc, pc and dp, dn, pc, pc | cross-coupled latch load |
| N1, N2 | sg13_hv_nmos | 8 / 2.5 | dn, inp, s, vss and dp, vref, s, vss | input pair |
| RN, RP | sg13_hv_nmos | 0.3 / 5 | pc, vref, dn, vss and pc, vref, dp, vss | reset of the latch nodes and C_S |
| CS | cap_cmim | 12 x 12 | s, vss | C_S, about 216 fF |
| P3, P4 | sg13_hv_pmos | 1 / 0.5 | outp, dn, dp, pc and outn, dp, dn, pc | output stage |
| N3, N4 | sg13_hv_nmos | 0.3 / 0.45 | outp, outn, vss, vss and outn, outp, vss, vss | output hold |

The ports are those of the plan: `pc`, `inp`, `vref`, `outp`, `outn`, `vss`. The input range is 0 V to vdd.

## 2. Operation

As `pc` rises from 0 V, RN and RP let both latch nodes follow the clock while it is below vref minus a threshold, and N1 and N2 carry the charge on into C_S. Once the clock passes the PMOS threshold above the nodes, P1 and P2 start to regenerate. The side whose input is higher pulls its node down harder, so the other node follows `pc` to the peak while the losing node is held near V_S.

The output stage sees only the difference of the latch nodes. P3 is sourced from dp and gated by dn, so it conducts only when dp is above dn by a PMOS threshold, and P4 is its mirror. Before the latch splits both are off and the outputs stay at 0 V. After the split the winning output follows its latch node to the clock peak, and N3 or N4 holds the other output at `vss`.

As `pc` falls, the high latch node and its output return their charge to the clock through P1 or P2 and P3 or P4. Near the clock minimum RN and RP conduct from the latch nodes into `pc`, and C_S empties through N1 and N2 into the nodes, so every cycle starts with V_S near 0 V (4.8 mV at most in the runs of section 3).

Every NMOS that can stand `pc` off `vss` is an hv device. The only lv devices are P1 and P2, narrow and long so that their off-current stays well below the current of the input pair at 85 C.

## 3. Schematic results

The buffer was proven in the decide bench before any layout. The figures below were printed by `signoff sim signoff/comparator.toml decide --schematic --corner tt_0c` and `--corner tt_85c` at commit 00fa5ee. Each point is a change of decision: the cycle before the measured one drives the input 100 mV to the other side of vref, and the cycle before that holds it at the far end of the input range.

| Corner | vref (V) | Overdrive (mV) | high_v (V) | low_v (V) | V_S at the clock minimum (mV) |
|---|---|---|---|---|---|
| tt 0 C | 0.65 | +3 | 1.1999 | 0.0000 | 4.0 |
| tt 0 C | 0.65 | -3 | 1.1999 | 0.0000 | 4.6 |
| tt 0 C | 0.80 | +3 | 1.1999 | 0.0000 | 4.1 |
| tt 0 C | 0.80 | -3 | 1.1999 | 0.0000 | 4.1 |
| tt 0 C | 1.00 | +3 | 1.2000 | 0.0000 | 3.0 |
| tt 0 C | 1.00 | -3 | 1.2000 | 0.0000 | 4.5 |
| tt 85 C | 0.65 | +3 | 1.1999 | 0.0000 | 4.3 |
| tt 85 C | 0.65 | -3 | 1.1999 | 0.0000 | 4.0 |
| tt 85 C | 0.80 | +3 | 1.1999 | 0.0000 | 4.6 |
| tt 85 C | 0.80 | -3 | 1.1999 | 0.0000 | 4.1 |
| tt 85 C | 1.00 | +3 | 1.1999 | 0.0000 | 4.6 |
| tt 85 C | 1.00 | -3 | 1.1999 | 0.0000 | 4.7 |

The whole specification was then run on the schematic at all ten corners with `signoff sim signoff/comparator.toml BENCH --schematic` for each bench, at commit c2a2478 (the circuit and benches of 00fa5ee). The results are summarised in the following table, with the worst value over all corners and conditions.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| decision_vref_0p8 | sense_v at least 0.95 V | 1.19989 V | ff 85 C, +3 mV |
| decision_vref_range | sense_v at least 0.95 V | 1.19986 V | ff 85 C, vref 1.00 V, -3 mV |
| output_high | at least 1.05 V | 1.19986 V | ff 85 C, vref 1.00 V, -3 mV |
| output_low | at most 0.1 V | 11.8 uV | ss 0 C, vref 0.95 V, +3 mV |
| energy_per_conversion | at most 300 fJ | 28.4 fJ | ff 85 C, vref 0.65 V |
| offset_sigma | sigma at most 4 mV | 3.18 mV (3.12 to 3.18 over the corners) | ss 85 C |
| cs_reset (project row) | at most 50 mV | 4.8 mV | fs 85 C, vref 0.65 V |
| span_decision, span_high (project rows) | as the decision rows | 1.19989 V | fs 0 C, vref 1.00 V, input at vdd |
| span_low (project row) | at most 0.1 V | 9.9 uV | fs 0 C, vref 0.65 V, input at 0 V |
| recovered_energy (stretch) | at least 0.5 | 0.454 | ss 0 C, vref 0.65 V |

Every one of the 400 offset samples gave a valid decision at each of its ten bisection steps. The recovered-energy stretch row misses at vref 0.65 V in four of the ten corners (0.454 to 0.494) and is met at 0.80 V and 1.00 V. The figures after extraction are those of the sign-off run in CI (section 5).

## 4. Attempts that failed

The output buffer of the plan, NMOS followers N3 and N4 from `pc` into a PAL gate, with a discharge device on each buffer input and a hold on each output, was tried first behind the decision circuit of section 1. It is kept as `benches/probes/pal_buffer.spice` and was run with `benches/probes/run.sh benches/probes/pal_buffer.spice comparator_pal`. At tt 0 C it kept the previous decision at all six points (selected output 0.18 V to 0.22 V, the other 1.2 V), and at tt 85 C it decided correctly at all six. The PAL's cross-coupled PMOS pair starts to conduct as soon as `pc` passes its threshold, while the latch splits only near the clock peak, so the pair latches the old state before the followers can act. This is finding R1 of the design review. The order of the two events is set by the clock and the thresholds, not by the followers, so other follower sizes were not tried. The output stage of section 1 takes its supply from the latch nodes instead, and the plan's level shifters are not used (zero shifter stages).

A first version of the reset was one device from `pc` to C_S. It charged C_S with the clock during the rise, and with the input at 0 V (N1 off) the node dn had no path to follow it, so dp ran ahead and the latch decided for the input at vref 0.85 V to 1.00 V (span rows, tt 0 C, ff 0 C and sf 0 C). Splitting the reset into RN and RP on the two latch nodes made both nodes follow the clock alike, and every span point then passed at all ten corners.

Without any reset (`benches/probes/no_reset.spice`, same script), an input held at 1.2 V for one cycle leaves C_S charged, and the next decision at -3 mV fails at tt 0 C for every vref (selected output 0.000 V to 0.041 V).

## 5. Sign-off

The sign-off run in CI, `signoff run signoff/comparator.toml`, measures every row on the extracted netlist at all ten corners. Its figures and verdict are recorded in `docs/ci-time.md` with the run that made them, and the rows that are still open stand in `signoff/pending` with their reasons.
