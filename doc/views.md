# Views of the comparator

## 1. Design

Two views hand the comparator to the chip level. The LEF abstract, `lef/comparator.lef`, places the cell, and the behavioural Verilog-A model, `models/comparator.va`, simulates many comparators fast, as the discriminator array of the later work will. Both are generated and say so in their text. Every figure below comes from the runs of section 6, unless another run is named.

## 2. LEF abstract

`fenland-sizer lef` (`make lef`) writes the LEF from the built layout with klayout.db. The macro is CLASS BLOCK, its SIZE is the bounding box of the cell and its ORIGIN moves the box's lower left corner to the origin, since the cell's metal starts at (-0.03, -0.03) um. Each port is a PIN made of the metal shapes that its label sits on, and every other shape on Metal1 to TopMetal2 is an OBS, cut into rectangles. The pins are given in the following table.

| Pin | Direction | Use | Layer |
|---|---|---|---|
| pc | INOUT | POWER | Metal1 |
| inp | INPUT | SIGNAL | Metal2 |
| vref | INPUT | SIGNAL | Metal2 |
| outp | OUTPUT | SIGNAL | Metal2 |
| outn | OUTPUT | SIGNAL | Metal2 |
| vss | INOUT | GROUND | Metal1 |

The power-clock is the cell's only supply, so it is the POWER pin. The inner nets dn, dp and s carry labels in the layout but are no ports, so their metal is an obstruction. A port whose label lies on no metal, or that has no label, is refused. Sign-off's `lef` check reads the LEF named in the configuration and holds its size, its pins on their nets' metal and its cover of every piece of metal, and `[[rebuilt]]` holds the committed LEF against the one that `make` writes afresh into `build/lef/`. For the committed layout both checks passed in the sign-off run of `.ci/run` on a clean clone of commit f70fe5d, with a size of 16.71 by 14.65 um, the six pins of the table and no metal outside a PIN or OBS.

## 3. Behavioural model

`fenland-sizer model` (`make model-source`) writes the model from the values of a sign-off run (`build/signoff/comparator/spec/values.csv`) and the committed sizing. `make model` compiles it with OpenVAF into `build/models/comparator.osdi`, and fails with a clear message where `openvaf` is missing. ngspice loads it with an `osdi` line in the run folder's `.spiceinit`.

An inner node follows the sign of inp - vref - offset through a conductance that falls as the clock rises past 0.3 V, by a factor of e for every 20 mV, and holds it until the clock falls back, since an analog event cannot hold a value in OpenVAF. The node still follows its input until well after the clock passes 0.3 V, while the cell's own decision instant moves with vref (*fenland-sizer architecture*, section 12.1). The model therefore agrees with the cell only for an input that has settled before the clock passes 0.3 V, as on the decide and energy benches. The selected output follows the clock, scaled to the high level at its peak, and the other sits at the low level. The clock's current has a capacitive part, which returns its charge every cycle, and a conductance sized so that the net energy over one period of the 1 kHz sine equals the characterised figure. The parameters are given in the following table, with the values of the committed model, from the sign-off run of `.ci/run` on a clean clone of commit f70fe5d at tt 0 C.

| Parameter | Value | Meaning | Source |
|---|---|---|---|
| high | 1.19991 V | selected output at the clock peak | least output_high at tt 0 C |
| low | 9.26 uV | other output at the clock peak | largest output_low at tt 0 C |
| offset | 0 V | trip point minus vref | the cell is drawn symmetric, and a mismatch sample is drawn from offset_sigma (2.94 mV at ss 85 C) |
| energy | 26.21 fJ | net energy from the clock a conversion | energy_per_conversion at tt 0 C and vref 0.80 V |
| reactive | 284.6 fF | charge returned to the clock each cycle | C_S of the sizing |
| amplitude | 1.2 V | clock peak | design inputs |
| frequency | 1 kHz | clock | design inputs |
| sample | 0.3 V | clock level at which the inner node's conductance is half its largest | chosen |

The model does not follow the recovered share of the clock's energy, the regeneration time or the noise, and it knows one corner.

## 4. Model against the cell

`fenland-sizer model-check` (`make model-check`, the last step of `make test`) runs the decide and energy benches at tt 0 C on the model and on the extracted netlist that sign-off has just written. At vref 0.65 V, 0.80 V and 1.00 V and at plus and minus 3 mV, each decision must agree, the high and low levels within 10 mV, and the net energy within 10%. The results are given in the following table.

| vref | Decision at -3 mV, cell / model | Decision at +3 mV, cell / model | High level, cell / model | Low level, cell / model | Net energy, cell / model |
|---|---|---|---|---|---|
| 0.65 V | 1.19992 / 1.19984 V | 1.19992 / 1.19984 V | 1.19993 / 1.19985 V | 0.00 / 0.01 mV | 25.61 / 26.21 fJ (+2.3%) |
| 0.80 V | 1.19994 / 1.19984 V | 1.19995 / 1.19984 V | 1.19995 / 1.19985 V | -0.01 / 0.01 mV | 26.21 / 26.21 fJ (0.0%) |
| 1.00 V | 1.19992 / 1.19984 V | 1.19991 / 1.19984 V | 1.19991 / 1.19985 V | -0.01 / 0.01 mV | 26.69 / 26.21 fJ (-1.8%) |

The decisions are read as the selected output minus the other at the clock peak, so both are positive where both decide correctly. The levels are those at +3 mV, and `make model-check` prints them to 0.01 mV. At -3 mV the cell's low level was 0.01 mV at vref 0.65 V and 0.00 mV at the other two, and its high level was within 0.01 mV of that at +3 mV. The model takes the energy at vref 0.80 V for every vref, so its error follows the cell's change with vref, 4% from 0.65 V to 1.00 V, as on the sizing of commit 94d8607.

`tests/test_model.py` plants two faults in a copy of the model, each a patch under `tests/faults/` whose first lines say that it is a deliberate test bug, and runs the same comparison against the schematic netlist. Swapped outputs fail every decision, and a doubled loss fails the energy at each vref, while the unchanged model passes. The generator refuses a missing or garbled value, a value in another unit and a file that is not a sign-off run's values.

## 5. Speed

`benches/probes/model_speed.py` runs the model and the extracted netlist through the same 1000 cycles at vref 0.80 V, with an overdrive drawn evenly from minus 10 mV to plus 10 mV at seed 1, one run of ngspice each, and reads every decision at the clock peak.

The extracted cell took 147.1 s and the model 7.1 s, a ratio of 20.6, on one core each of the same machine. During the last minute of that run other simulations ran on three of the six cores that it could use, so its times are those of a loaded machine. On the sizing of commit 94d8607 the cell took 60.5 s and the model 2.9 s (20.7), and two later runs of the same script, after its deck took the kit's header from `kit.bench_deck`, gave 75.6 s against 4.7 s (15.9) and 62.6 s against 2.6 s (23.7) on an otherwise quiet machine, so one run gives the ratio only to about 20%. Of the 1000 cycles, 703 had an overdrive of 3 mV or more, and in every one of them the model decided as the cell did, and the cell decided correctly. The command and its output are those of the run of section 6.

## 6. Runs

The figures of this page come from the following runs:

- `.ci/run` on a clean clone of commit f70fe5d (*CI run time*, section 2): the LEF of section 2, written by `make lef` and passed by the `lef` and `rebuilt` checks of its sign-off run, the values of that sign-off run for the parameters of section 3, and `make model-check` on its extracted netlist for section 4.
- `fenland-sizer model --values`, on the values of a sign-off run by hand on the tree of commit f70fe5d, as the header of the committed model says: the committed model. Those values are byte for byte the values of the CI run's sign-off run, so the parameters of section 3 are named as the CI run's.
- `python benches/probes/model_speed.py --netlist` on the extracted netlist of the CI run's sign-off run, by hand on the tree of commit f70fe5d under `taskset -c 2-7`, once: section 5.
- `fenland-sizer model-check --netlist` and `python benches/probes/model_speed.py --netlist` by hand on the tree of commit 642e1c2, on the extracted netlist of the sign-off run of `.ci/run` on a clean clone of commit b6b3df8 (*CI run time*, section 3), and two later runs of the speed probe: the figures named as those of the sizing of commit 94d8607, which is the sizing of commit b6b3df8.
- `.ci/run` runs the LEF check and `make model-check` on its own sign-off run of every commit.
