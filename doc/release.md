# Release notes

## 1. Release 1.0.0 of the comparator

Release 1.0.0 is the comparator of commit 7c5a1ef, whose `pyproject.toml` carries that version. The release run of section 2 ended with `SIGNOFF PASS comparator`, so the release is cut. Every binding row, project row and fault of the comparator's sign-off configuration passed after extraction at all ten corners, DRC, LVS and the LEF check passed, and the committed sizing, views and LEF equal a fresh build. The rows that `--release` does not judge and that stay open are the project's out-of-reach rows of section 4 and the front end's rows of section 5.

Since release 0.1.0 the layout's placement is computed once, by `fenland_sizer/placement.py`, which the layout script and the footprint model both read. The built layout of the committed sizing and of ten altered sizings was compared shape by shape with the layout of the earlier script (KLayout's XOR on every layer of the flattened cell, the labels and the bounding box), and all eleven were equal, as were the LEF and the area of 244.80 um2. Every Python package of the venv is pinned (`pyproject.toml` and `constraints.txt`, README section 2.1).

## 2. Release run

`signoff run -v --release signoff/comparator.toml` was run on a clean clone of commit 7c5a1ef in a fresh folder, with an empty HOME, under `taskset -c 0,1` on 2026-12-26, right after `.ci/run` on the same clone (*CI run time*, section 11), which built everything that the run judges. It took 2063 s and ended with `SIGNOFF PASS comparator: 7 passed; not applicable: lock, goals`. The lock check was not applicable, since the clean clone has no `../shared/lock` beside it. `signoff lock` passed in the working tree, whose locked files and pending list were those of that commit.

## 3. Figures of the release run

The worst figure of every binding and project row over the ten corners, after extraction, is given in the following table, as the release run printed it.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| energy_per_conversion | at most 300 fJ | 33.276 fJ | ff 85 C, vref 0.65 V |
| decision_vref_0p8 | at least 0.95 V | 1.19988 V | ff 85 C, +3 mV |
| decision_vref_range | at least 0.95 V | 1.19984 V | ff 85 C, vref 1.00 V, -3 mV |
| offset_sigma | at most 4 mV | 2.937 mV | ss 85 C, 40 samples |
| output_high | at least 1.05 V | 1.19984 V | ff 85 C, vref 1.00 V, -3 mV |
| output_low | at most 0.1 V | 12.6 uV | fs 0 C, vref 0.75 V, +3 mV |
| area | at most 250 um2 | 244.80 um2 | bounding box |
| cs_reset | at most 0.05 V | 4.74 mV | ff 85 C, vref 0.65 V, +3 mV |
| span_decision | at least 0.95 V | 1.19989 V | ff 0 C, vref 0.95 V, input at vdd |
| span_high | at least 1.05 V | 1.1999 V | tt 0 C, vref 0.90 V, input at vdd |
| span_low | at most 0.1 V | 23.4 uV | ss 0 C, vref 0.95 V, input at 0 V |
| sweep_decision | at least 0.95 V | 1.19988 V | ff 85 C, vref 0.80 V, +3 mV |

The stretch rows recovered_energy (0.545 at ss 0 C), input_noise (0.698 mV at ss 85 C), metastable_window (0.115 uV at ss 0 C), sweep_fine and the three vref sweep rows were met. The stretch row offset_margin was not measured, since 5 of its 400 runs gave no figure (the 14-step search of samples whose trip point lies inside the metastable window, *Charge-recovery comparator*, section 8). The four faults were caught: n1_width_halved by decision_vref_0p8, cut_poly_spacing by DRC (three Gat.b markers), missing_dummy by `make check-structure` and pmos_table_for_nmos by `make predict`. The run's wiring was 46.63 fF.

## 4. Rows out of reach

Three project rows are open at the release. Each was tried in three or more recorded attempts, and the analysis of *Output buffer study* shows them out of reach on the single power-clock at 1.2 V. They stay printed in `signoff/pending` as unmet, with their best figures, and are given in the following table.

| Row | Best figure | Study |
|---|---|---|
| sizer:shifter_stages | the stage equation finds the window of shifter stages empty for every shifter tried on the committed sizing: one hv stage of 0.3 um by 0.45 um leaves 0.634 V at ss 0 C against the 0.812 V that the pass NMOS needs, and the losing node at ff 85 C and vref 1.00 V (0.740 V) needs at least four such stages | *Output buffer study*, section 3 |
| cell:pal_buffer | three arrangements in seven circuits and the first-cut PAL failed a binding row at the bounding corners: the split output stage's shifters decided wrongly at ss 0 C (sense_v -0.969 V to -0.985 V), two hv stages decided wrongly at ss 0 C and tt 27 C, and one lv stage decided correctly but spent 163 pJ to 724 pJ a conversion | *Output buffer study*, sections 4 and 5 |
| faults:open_shifter_gate | no fault entry, since the signed-off cell has no level shifter and no other gate stands in for one | *Output buffer study*, section 4 |

## 5. Other open rows

The front end's rows are not part of this release. At commit 7c5a1ef the front end was not built and stood in `signoff/pending` as `csa:*`, and its first cut, signed off on the schematic only, comes after the release (*Charge-sensitive front end*). Its rows stand in `signoff/pending` until its layout exists and they are met after extraction.

## 6. Tool versions

`make versions` printed the following versions in the venv of the release run's clone. The kit's folder is no git clone, and its version is read from the first heading of its change log.

| Tool or package | Version |
|---|---|
| ngspice | 45 |
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 (the `klayout` Python module: 0.30.14) |
| OpenVAF | OpenVAF-reloaded, no version printed |
| signoff | 1.6c |
| ihp-sg13g2 | no commit recorded, change log at [Unreleased] - 2024-10-14 |
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| jinja2 | 3.1.6 |
| spicelib | 1.6.4 |
| matplotlib | 3.11.2 |
| pytest | 9.2.0 |

## 7. Reproducing the run

On a clean clone of commit 7c5a1ef, from its root, with `PDK_ROOT` set and HOME an empty folder:

```
.ci/run
signoff run -v --release signoff/comparator.toml
```

`.ci/run` builds the tables, the sizing, the views, the layout and the LEF and runs `make test`, and the second command is the release run itself.
