# fenland-sizer

## 1. Design

The comparator is a charge-recovery discriminator on the IHP SG13G2 process at 1.2 V. It takes no DC supply and is driven instead by a 1 kHz sine power-clock (`pc`), so the charge on its nodes is returned to the clock at the end of each cycle. It is placed behind a charge-sensitive amplifier and decides whether the amplifier's output (`inp`) is above a reference (`vref`). The fenland-sizer tool sizes the comparator, writes its xschem schematic, symbol and testbenches, draws its layout and signs it off.

The front end that feeds it, a charge-sensitive amplifier, a CR-RC2 shaper and a peak-and-hold stage on a DC supply of 1.2 V, is built from a hand sizing as a first cut, with its xschem schematics, symbols and testbenches, and signed off on the netlist that xschem writes until its layout exists.

## 2. Set-up

Two commands are needed on a fresh machine, both run from the root of a clone:

```
make
make test
```

`make` is the main job. It sets up a Python venv in `.venv`, has xschem write the comparator's netlist and the decks of its testbenches, builds its layout, and runs its sign-off. `make test` builds the device tables and mismatch coefficients, sizes the comparator afresh, runs the unit tests, the project's own layout checks (`make check` and `make check-structure`), the sizing equations' predictions against ngspice (`make predict`) and the count of wrong decisions with a random input of the cell's noise (`make count`), then the whole sign-off of the comparator, which holds the committed sizing and views against fresh ones, then the front end's sign-off (`make frontend-signoff`), the behavioural model against the extracted netlist that sign-off wrote (`make model-check`), and last the datasheet's tables against that sign-off run (`make datasheet-check`). CI runs `.ci/run`, which installs the venv from PyPI, calls `make test` and then checks the open items of section 5.

The sizing tool's own steps can be run alone:

| Command | Writes |
| --- | --- |
| `make tables` | gm/ID tables of the four MOS devices at every corner and temperature, `build/tables/*.npz` |
| `make pelgrom` | Pelgrom coefficients from the kit's mismatch models, `build/tables/pelgrom.json` |
| `make plots` | gm/ID curves and Pelgrom fits, `build/plots/*.png` |
| `make size` | the sizing chosen from `specs/comparator.toml` (`fenland-sizer size specs/comparator.toml`), `build/sizing/comparator.toml`, with its progress, chosen point, constraints and predicted figures printed |
| `make sizing` | the same, copied onto the committed `sizing/comparator.toml` |
| `make schematic` | the committed xschem schematic and symbol, `cells/comparator.sch` and `cells/comparator.sym`, from `sizing/comparator.toml` (`fenland-sizer schematic`) |
| `make benches` | the committed xschem testbenches, `benches/*.sch`, from `specs/comparator.toml` (`fenland-sizer benches`) |
| `make views` | the schematic, symbol and testbenches afresh, `build/views/`, which sign-off holds the committed ones against |
| `make netlist` | the cell's netlist written by xschem in batch mode, `build/netlist/comparator.spice`, held against the sizing device by device |
| `make decks` | the decks of the testbenches written by xschem, `build/benches/*.spice`, which sign-off runs |
| `make tradeoff` | least predicted energy and area against the offset target, the hold factor and the regeneration, `build/tradeoff/` |
| `make predict` | every figure that the sizing equations predict for the cell in `sizing/comparator.toml`, at every corner and against ngspice at tt 0 C, printed; fails when a figure misses its tolerance |
| `make check` | LU.b and the wide-metal spacing rules measured on the built layout, each rule's least margin printed with its place; fails on a violation |
| `make check-structure` | the dummies at both ends of the input pair and the latch PMOS and the two guard rings, read from the built layout; fails on a missing part |
| `make lef` | the committed LEF abstract, `lef/comparator.lef`, from the built layout (`fenland-sizer lef`) |
| `make model-source` | the committed behavioural model, `models/comparator.va`, from the values of a sign-off run (`VALUES=...`, default `build/signoff/comparator/spec/values.csv`) |
| `make model` | the model compiled by OpenVAF, `build/models/comparator.osdi` |
| `make model-check` | the model against the extracted netlist on the decide and energy benches at tt 0 C, printed; fails on a decision, a level or an energy that differs |
| `make count` | the noise bench at tt 0 C on the schematic, then 200 decisions with a `trrandom` input of that noise at one sigma and at 3 mV, printed; fails when the count of wrong decisions is outside its band (`make count CORNER=ss TEMP=85` at another corner) |
| `make datasheet` | the generated tables and plots of the datasheet, `doc/comparator.md` and `doc/comparator/`, from a sign-off run (`RUN=...`, default `build/signoff/comparator`, and `RUN_NAME="..."`, the words that name it) |
| `make datasheet-check` | the datasheet's generated tables written afresh from the same run into `build/datasheet/` and held against the committed page; fails on any difference |
| `make window-cases` | the offset searches of `tests/cases/window/listed.toml` and the window bench on each of their samples, run again, and that file written afresh; by hand, not in `make test` |
| `make versions` | the versions of ngspice, xschem, Magic, netgen, KLayout, OpenVAF, `signoff`, the kit and the Python packages, printed |
| `make frontend-views` | the committed xschem schematics and symbols of `csa`, `shaper`, `hold` and `frontend`, `cells/`, from `sizing/frontend.toml` |
| `make frontend-rebuilt` | the same views afresh, `build/views/frontend/`, which sign-off holds the committed ones against |
| `make frontend-netlist` | the front end's netlist written by xschem, `build/netlist/frontend.spice`, held against the sizing device by device, net by net |
| `make frontend-benches` | the committed xschem testbenches of the front end, `benches/frontend/*.sch`, from `specs/frontend.toml` and the front end's symbol |
| `make frontend-decks` | their decks written by xschem, `build/benches/frontend/*.spice`, the chain deck with the comparator's extracted netlist from its last sign-off, which must exist |
| `make frontend-signoff` | the front end's sign-off on that netlist, `signoff run signoff/frontend.toml`, after the comparator's |
| `make stages` | window of the level-shifter stage count at every corner, printed |
| `make buffer-study` | decide, flip and energy benches on every output buffer probe, `build/probes/study.csv` |

`make size` must repeat the committed sizing on any host, and OpenBLAS and numpy each choose their vector code by the processor. The Makefile therefore runs every step with one OpenBLAS kernel (`OPENBLAS_CORETYPE=Haswell`) and one OpenBLAS thread, and with numpy's dispatch held at its AVX2 level (`NPY_DISABLE_CPU_FEATURES="X86_V4 AVX512_ICL AVX512_SPR"`). This serves every x86-64 host with AVX2 and FMA, with or without AVX-512 (Intel from Haswell, AMD from Zen). A host without AVX2 cannot run the pinned kernel. The sizing search also compares every figure in whole steps far above the last bits that the vector code sets (*Sizing equations*, section 3.4).

The comparator's datasheet is *Charge-recovery comparator*, and the front end's first cut and its hand calculation are described in *Charge-sensitive front end*. The schematic, the testbenches and the netlists that xschem writes are described in *Schematic and testbenches*. The tables, the coefficients and their accuracy are described in *Device tables and mismatch*, the comparator's equations, the choice of the sizes and their predictions in *Sizing equations*, the noise bench, its prediction and the count of wrong decisions in *Input-referred noise*, the rule and structure checks in *Own layout checks*, the LEF and the behavioural model in *Views of the comparator*, and the stage equation and the buffer probes in *Output buffer study*.

### 2.1 Pinned packages

Every Python package of the venv is pinned. `pyproject.toml` pins the packages that the project imports, and `constraints.txt` pins every package that `.ci/run` installs, those and the ones they need, to the versions of the release. `.ci/run` and `make` install the venv with `pip install -c constraints.txt -e .`. A pin is moved by changing the version in `constraints.txt`, and in `pyproject.toml` for a package that the project imports, then running `.ci/run` on a clean clone. A new numpy or SciPy can move the sizing's last bits and the table lookup's call into SciPy, so `make sizing` and a sign-off run must follow such a change. To renew every pin at once, make a venv without the constraints, install the project, write `pip freeze --exclude-editable` into `constraints.txt` under its banner, and run CI. `make versions` prints the versions of the tools, the kit and the packages that a run used.

## 3. Tools

The project uses the following tools of the machine, none of which is part of the project:

| Tool | Use |
| --- | --- |
| Python 3.11 or later, GNU make | the tool itself and the build |
| xschem 3.4 | schematic, symbol and testbenches, and the netlists and decks written from them |
| ngspice 45 | simulation of the testbenches |
| Magic | layout extraction for LVS and parasitics |
| OpenVAF | compiles the behavioural model for ngspice |
| netgen | LVS |
| KLayout | layout drawing and DRC |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, rules and layers |
| `signoff` | sign-off of the built comparator |

## 4. Schematic in xschem

The schematic and the testbenches open in xschem from the root of a clone, with the project's `xschemrc`, which loads the kit's set-up and adds `cells/` to the symbol path:

```
xschem --rcfile xschemrc cells/comparator.sch
xschem --rcfile xschemrc benches/decide.sch
```

A testbench can be simulated from xschem at the typical corner. xschem writes its netlist into `simulations/` and runs ngspice there, which needs the kit's `.spiceinit` beside the deck to find the models:

```
mkdir -p simulations
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit simulations/
```

The committed views are generated, so a change is made in the sizing, the design inputs or the templates in `fenland_sizer/xschem/`, followed by `make schematic` or `make benches`. A view edited in xschem differs from a fresh build, and sign-off fails on it.

## 5. Sign-off

Sign-off is run as `signoff run signoff/comparator.toml`, and `make signoff` adds `-v`, which prints every passed item with its worst figure as well. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands on the pending list, `signoff/pending`, with one row for each open item (a key, then the reason).

The file `signoff/met` holds the keys that were once met, each followed by the run that met it. A met key must never stand in `signoff/pending` again, either by name or through a `*` wildcard, and CI fails when one does. The same check can be run by hand:

```
python3 -m fenland_sizer.pending signoff/met signoff/pending
```

## 6. Folder layout

The repository is organised as follows:

| Folder | Contents |
| --- | --- |
| `specs/` | design inputs of the sizing, written by hand and held against the specification's limits |
| `sizing/` | device sizes of the comparator, generated by `make sizing`, and of the front end's first cut, written by hand |
| `cells/` | xschem schematics and symbols of the comparator, generated by `make schematic`, and of the front end's cells, generated by `make frontend-views` |
| `benches/` | xschem testbenches, generated by `make benches`, the benches of the predictions (`benches/predict/`), and the probes of earlier design attempts |
| `layout/` | layout generator, which has Magic draw the device cells and draws their placement |
| `lef/` | LEF abstract of the comparator, generated by `make lef` |
| `models/` | behavioural Verilog-A model of the comparator, generated by `make model-source` |
| `checks/` | the project's own checks of the built layout: LU.b and wide-metal spacing, dummies and guard rings |
| `signoff/` | sign-off configuration, the specification's limits, pending and met lists |
| `doc/` | the comparator's datasheet, first-cut note, device tables, sizing equations, schematic and testbenches, input-referred noise, own layout checks, views, output buffer study, the front end's first cut, release notes, design review table and CI run times |
| `tests/` | unit tests, their input cases and the patches of the sign-off faults (`tests/faults/`) |
| `fenland_sizer/` | Python package: device tables and their lookup, mismatch fit, comparator equations, placement of the layout and its footprint, sizer and trade-off, predictions, noise figures and count check, stage equation, xschem views, plots and the met/pending check |
| `fenland_sizer/decks/` | ngspice deck templates of the table sweep, the mismatch samples and the accuracy points |
| `fenland_sizer/xschem/` | jinja2 templates of the schematic, the symbol, the testbenches and their ngspice code |
| `build/` | build products, never committed |
