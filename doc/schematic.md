# Schematic and testbenches

## 1. Schematic

The comparator's schematic, `cells/comparator.sch`, is drawn with the kit's xschem symbols and written by `fenland-sizer schematic` (`make schematic`) from `sizing/comparator.toml`, through the jinja2 templates in `fenland_sizer/xschem/`. It is placed as the reference paper draws the decision circuit (*Charge Recovery Implementation of an Analog Comparator*, section III.A): the latch PMOS on top with their sources on `pc`, the input pair below them on the latch nodes, C_S under the source node S, the reset devices on either side and the output stage to the right. The latch core and the output stage are wired, and the cross-coupled gates, bodies and outer terminals carry net labels. The nets have the names of the layout.

Every device and its connections are given in the following table, with the sizes of the committed sizing. W is the total width of a device, drawn in ng fingers.

| Instance | Kit symbol | W (um) | L (um) | ng | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|---|
| P1 | `sg13g2_pr/sg13_lv_pmos.sym` | 0.39 | 9.78 | 1 | dn | dp | pc | pc |
| P2 | `sg13g2_pr/sg13_lv_pmos.sym` | 0.39 | 9.78 | 1 | dp | dn | pc | pc |
| N1 | `sg13g2_pr/sg13_hv_nmos.sym` | 11.02 | 1.81 | 2 | dn | inp | s | vss |
| N2 | `sg13g2_pr/sg13_hv_nmos.sym` | 11.02 | 1.81 | 2 | dp | vref | s | vss |
| RN | `sg13g2_pr/sg13_hv_nmos.sym` | 0.38 | 2.61 | 1 | pc | vref | dn | vss |
| RP | `sg13g2_pr/sg13_hv_nmos.sym` | 0.38 | 2.61 | 1 | pc | vref | dp | vss |
| P3 | `sg13g2_pr/sg13_hv_pmos.sym` | 1.0 | 0.5 | 1 | outp | dn | dp | pc |
| P4 | `sg13g2_pr/sg13_hv_pmos.sym` | 1.0 | 0.5 | 1 | outn | dp | dn | pc |
| N3 | `sg13g2_pr/sg13_hv_nmos.sym` | 0.3 | 0.45 | 1 | outp | outn | vss | vss |
| N4 | `sg13g2_pr/sg13_hv_nmos.sym` | 0.3 | 0.45 | 1 | outn | outp | vss | vss |
| CS | `sg13g2_pr/cap_cmim.sym` | 14.0 | 13.45 | | s (top plate) | | vss | |

The generator refuses a sizing that lacks a device of this table, names a device that has no place in it, gives a model that the kit does not have or one of the other polarity, or holds a size that is not a positive number.

## 2. Symbol

The symbol, `cells/comparator.sym`, is written by the same command. Its pins follow the port order of the sign-off configuration, which is also the order of the schematic's pins (`sim_pinnumber`) and of the `.subckt` line that xschem writes. The pins are given in the following table.

| Order | Pin | Direction | Side |
|---|---|---|---|
| 1 | pc | inout | top |
| 2 | inp | in | left |
| 3 | vref | in | left |
| 4 | outp | out | right |
| 5 | outn | out | right |
| 6 | vss | inout | bottom |

## 3. Testbenches

Every bench of the sign-off is an xschem testbench under `benches/`, written by `fenland-sizer benches specs/comparator.toml` (`make benches`). A testbench holds the comparator's symbol as `xdut`, the sine power-clock `vpc` from 0 V to vdd at the clock frequency of the design inputs, the reference source `vvref`, the input source `vin`, a load of `cload` on each output, and two code elements. The first loads the kit's typical models for a run from xschem, and sign-off drops it in favour of each corner's. The second holds the defaults of a run by hand, the analyses, the measures and the ngspice control block with `set num_threads=1`. The input steps fall 0.1% of a period either side of a clock minimum, and every time of a bench is written in periods of the clock, so a change of the clock frequency moves them all.

The benches are given in the following table.

| Bench | Input of the measured cycle | Prints | Rows |
|---|---|---|---|
| decide | vref plus the overdrive, after a cycle at the far end of the input range and a cycle 100 mV on the other side of vref | sense_v, high_v, low_v, reset_v | decision_vref_0p8, decision_vref_range, output_high, output_low, cs_reset |
| span | 0 V or vdd, after the other end and a cycle 100 mV on the other side of vref | sense_v, high_v, low_v | span_decision, span_high, span_low |
| sweep | as decide, at vref 0.80 V and an overdrive of 0.5, 1, 2, 3, 5 or 10 mV of either sign | sense_v | sweep_decision (3 mV and more), sweep_fine (stretch, under 3 mV) |
| vref_sweep | as decide, at plus and minus 3 mV and vref from 0.50 V to 1.10 V in 50 mV steps | sense_v, high_v, low_v | vref_sweep_decision, vref_sweep_high, vref_sweep_low (stretch) |
| energy | vref plus and minus 3 mV alternating for six cycles, then held at each sign | net_fj, recovered_ratio | energy_per_conversion, recovered_energy (stretch) |
| offset | a bisection of the trip point in a window of plus and minus 30 mV, each step a preamble cycle on the far side and a measured cycle | offset_mv | offset_sigma, offset_margin (stretch, 14 steps) |
| window | with no mismatch, a bisection of the least overdrive that decides high and of the greatest that decides low, each over plus and minus 3 mV in 24 steps of a preamble cycle on the far side and a measured cycle | high_edge_uv, low_edge_uv, window_uv, trip_uv | metastable_window (stretch) |
| noise | vref plus 0.5 mV after a cycle at 0 V and a cycle 100 mV below vref, then 26 more runs with a step or a pulse added, then .noise on the bias of the decision instant | input_mv_rms, thermal_mv_rms, flicker_mv_rms, band_khz | input_noise (stretch) |
| count | plus and minus one overdrive, changing sign at every clock minimum, with a `trrandom` or a `trnoise` source in series, for 200 decisions | decisions, wrong, undecided | none; `make count` judges it |

The noise and count benches are described in *Input-referred noise*. The noise bench adds a source in series with the input, a source that only sets breakpoints, a source that holds S through a resistor and a source of the latch nodes' common level behind an inductor on each node. The count bench adds its two random sources in series with the input and sets its own seed. The offset bench also holds a sentinel, a kit NMOS read at every step of the search, so that a new mismatch draw between steps fails the measure. Its decision limit of 0.95 V is read from the decision row of the specification.

The window bench measures the band of input about the trip point in which the latch has not split far enough by the clock peak for a valid decision (*Charge-recovery comparator*, section 8). It holds the same sentinel as the offset bench, and a parameter carries the digits of each step that `alterparam` cannot take.

The sweep shows the decision near the trip point, where the reference paper reports a discrimination of 1 mV, and the reference sweep shows where the cell stops deciding outside the specification's range of 0.65 V to 1.00 V. Both are printed by every sign-off run for the datasheet.

## 4. Netlists

xschem writes every netlist that sign-off reads, in batch mode with the kit's set-up. The project's `xschemrc` sources the kit's and adds `cells/` to the symbol path, and sets the kit name and the working folder that the kit's file reads. `fenland-sizer netlist` (`make netlist` and `make decks`) runs, with absolute paths,

```
xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o build/netlist -N comparator.spice cells/comparator.sch
```

for the cell, and the same without `top_is_subckt` for each testbench into `build/benches/`. xschem exits 0 when it finds no symbol for an instance and only comments the instance out, so the command also fails on such a comment, on any error or warning that xschem prints, on a netlist not written, on a cell whose `.subckt` line has other ports than the configuration, and on a bench without the comparator as `xdut`. The cell's netlist is then held against the sizing device by device, in model, W, L and ng.

A deck that xschem writes starts with the comment `** sch_path:` as its title line and holds its own copy of the comparator's subcircuit after the bench. Sign-off drops that copy, the model libraries and the title, and simulates its own netlists of the cell. The tool's own runs (`make predict`, the unit tests and the buffer probes) drop the same lines with `kit.deck_body`.

The netlist gives each MOS its number of fingers, which the earlier typed netlist left at 1. The kit's model computes the drain and source junctions of a device from it, and a two-finger input pair shares its source between the fingers, as the layout draws it.

## 5. Same figures as the hand-written decks

The hand-written decks of the first cut are kept as test inputs in `tests/cases/benches/hand/`. `tests/test_schematic.py` runs each of them and the deck that xschem writes on the netlist that xschem exports, at tt 0 C and vref 0.80 V, with the same mismatch seeds. The energy must agree within 0.5%, the decision and levels within 0.1 mV, and the offset of each of the 40 seeds of the offset prediction within the last step of the bisection (58.6 uV). The figures of the comparison are given in the following table. They were printed by `pytest -s tests/test_schematic.py -k xschem_deck`, run by hand in the clean clone of commit 07b9f15 after its `.ci/run`.

| Figure | Hand-written deck | Deck by xschem |
|---|---|---|
| Net energy per conversion | 25.5705 fJ | 25.5705 fJ |
| Recovered share | 0.55687 | 0.55687 |
| Offset sigma of seeds 1 to 40 | 2.9020 mV | 2.9020 mV |
| Largest offset difference of one seed | | 0.00 uV |

The two decks give the same figures to the last printed digit. The xschem deck places its elements in the order of the hand-written one, so the fixed seeds draw each device's mismatch alike.

## 6. Sign-off

The committed schematic, symbol and testbenches are held against a fresh build (`make views`, into `build/views/`) by the sign-off's `rebuilt` check, and LVS compares the layout with the netlist that xschem exports. In `.ci/run` on a clean clone of commit 07b9f15 (*CI run time*, section 5) the `rebuilt` check passed on all nine views, LVS matched 11 devices and 6 ports in the configuration's order, and the run ended with `SIGNOFF PASS comparator`. The sweeps gave the worst figures of the following table over the ten corners, after extraction.

| Row | Kind | Worst figure | Where |
|---|---|---|---|
| sweep_decision | project row, at least 0.95 V | 1.19987 V | ff 85 C, -3 mV |
| sweep_fine | stretch, at least 0.95 V | 1.19987 V | ff 85 C, -2 mV |
| vref_sweep_decision | stretch, at least 0.95 V | 1.19981 V | fs 85 C, vref 1.10 V, -3 mV |
| vref_sweep_high | stretch, at least 1.05 V | 1.19981 V | fs 85 C, vref 1.10 V, -3 mV |
| vref_sweep_low | stretch, at most 0.1 V | 15.6 uV | sf 0 C, vref 0.60 V, -3 mV |

Every step of both sweeps, which run with no mismatch, decided correctly at every corner, down to 0.5 mV of overdrive and from vref 0.50 V to 1.10 V, so the reference sweep does not reach the edge of the cell's working range on either side.
