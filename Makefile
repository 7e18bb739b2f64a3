# ----------------------------------------------------------------------------
# Makefile    builds the comparator and runs its sign-off
# ----------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
SIZER   = $(PYTHON) -m fenland_sizer.cli

SPEC    = specs/comparator.toml
SIZING  = sizing/comparator.toml
SIZED   = build/sizing/comparator.toml
NETLIST = build/netlist/comparator.spice
CELL_VIEWS = cells/comparator.sch cells/comparator.sym
BENCHES = decide span sweep vref_sweep energy offset window noise count
DECKS   = $(BENCHES:%=build/benches/%.spice)
VIEWS   = build/views/comparator.sch build/views/comparator.sym $(BENCHES:%=build/views/benches/%.sch)
GDS     = build/gds/comparator.gds
LEF     = build/lef/comparator.lef
SIGNOFF = signoff/comparator.toml
DEVICES = sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
TABLES  = $(DEVICES:%=build/tables/%.npz)
PELGROM = build/tables/pelgrom.json
SOURCES = fenland_sizer/kit.py fenland_sizer/tables.py $(wildcard fenland_sizer/decks/*.sp)

# make size must give the committed sizing on any host. OpenBLAS and numpy
# each pick their vector code by the processor, and the last bits of the
# tables' splines follow it, so both are held at the AVX2 level, which
# every x86-64 processor with AVX2 and FMA runs: one OpenBLAS kernel and
# thread, and numpy's dispatch without its AVX-512 levels. The grid search
# compares figures in whole steps far above those bits as well.
export OPENBLAS_CORETYPE        = Haswell
export OPENBLAS_NUM_THREADS     = 1
export NPY_DISABLE_CPU_FEATURES = X86_V4 AVX512_ICL AVX512_SPR

# signoff, benches and layout are also folder names, so every target is phony
.PHONY: all versions size sizing tradeoff schematic benches views netlist decks layout lef model model-source model-check check check-structure tables pelgrom plots predict count stages buffer-study signoff unit test venv clean

all: netlist decks layout signoff

# ----------------------------------------------------------------------------
# Device tables and mismatch
# ----------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES) &: $(SOURCES) | .venv/bin/pytest
	$(SIZER) tables

pelgrom: $(PELGROM)

$(PELGROM): $(SOURCES) fenland_sizer/pelgrom.py | .venv/bin/pytest
	$(SIZER) pelgrom

# The two small figures of Device tables and mismatch come from
# make plots DOCS=doc/devices, and are committed.
plots: $(TABLES) $(PELGROM)
	$(SIZER) plots $(if $(DOCS),--docs $(DOCS))

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# make size chooses the sizes afresh into build/, which sign-off holds the
# committed sizing against. make sizing writes the committed file.
size: $(SIZED)

$(SIZED): $(SPEC) signoff/comparator.limits.toml $(SIGNOFF) $(TABLES) $(PELGROM) $(wildcard fenland_sizer/*.py) | .venv/bin/pytest
	$(SIZER) size $(SPEC) --out $@

sizing: $(SIZED)
	cp $(SIZED) $(SIZING)

# Least energy and area against the offset target, the hold factor and the
# regeneration, with the area target lifted. It is a study of about twelve
# sizings, so make test does not run it. The plot of the sizing page comes
# from make tradeoff DOCS=doc/sizing, and is committed.
tradeoff: $(TABLES) $(PELGROM) | .venv/bin/pytest
	$(SIZER) tradeoff $(SPEC) $(if $(DOCS),--docs $(DOCS))

# ----------------------------------------------------------------------------
# Sizing equations
# ----------------------------------------------------------------------------

# Every predicted figure of the sized cell at every corner, and at tt 0 C
# against ngspice on the schematic. It fails when a figure misses its
# tolerance.
predict: $(TABLES) $(PELGROM) $(GDS) $(NETLIST) build/benches/offset.spice build/benches/noise.spice | .venv/bin/pytest
	$(SIZER) predict

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# The noise bench at tt 0 C on the schematic, then 200 decisions with a
# random input of that noise at one sigma and at 3 mV. At another corner:
# make count CORNER=ss TEMP=85
CORNER ?= tt
TEMP   ?= 0

count: $(NETLIST) build/benches/noise.spice build/benches/count.spice | .venv/bin/pytest
	$(SIZER) count --corner $(CORNER) --temp $(TEMP)

# ----------------------------------------------------------------------------
# Output buffer study
# ----------------------------------------------------------------------------

# Window of the level-shifter stage count at every corner of the
# specification, from the tables
stages: $(TABLES) $(NETLIST)
	$(SIZER) stages

# Decide, flip and energy benches on every buffer probe at ss 0 C, ff 85 C
# and tt 27 C. It is a study, so make test does not run it.
buffer-study: $(NETLIST) $(DECKS) | .venv/bin/pytest
	$(PYTHON) benches/probes/study.py

# ----------------------------------------------------------------------------
# Schematic, symbol and testbenches
# ----------------------------------------------------------------------------

# make schematic and make benches write the committed xschem views. make
# views writes them afresh into build/, which sign-off holds the committed
# ones against.
schematic: | .venv/bin/pytest
	$(SIZER) schematic --sizing $(SIZING) --out cells

benches: | .venv/bin/pytest
	$(SIZER) benches $(SPEC) --out benches

views: $(VIEWS)

$(VIEWS) &: $(SIZING) $(SPEC) $(SIGNOFF) signoff/comparator.limits.toml fenland_sizer/schematic.py $(wildcard fenland_sizer/xschem/*) | .venv/bin/pytest
	$(SIZER) schematic --sizing $(SIZING) --out build/views
	$(SIZER) benches $(SPEC) --out build/views/benches

# ----------------------------------------------------------------------------
# Netlists by xschem
# ----------------------------------------------------------------------------

# xschem writes the cell's netlist, which sign-off reads as the schematic,
# and the decks of the benches, in batch mode with the kit's set-up.
netlist: $(NETLIST)

$(NETLIST): $(CELL_VIEWS) $(SIZING) xschemrc | .venv/bin/pytest
	$(SIZER) netlist cells/comparator.sch --cell comparator --sizing $(SIZING) --out $@

decks: $(DECKS)

build/benches/%.spice: benches/%.sch $(CELL_VIEWS) xschemrc | .venv/bin/pytest
	$(SIZER) netlist $< --out $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS): layout/build.py $(wildcard layout/*.py) layout/devices.tcl fenland_sizer/placement.py $(SIZING) | .venv/bin/pytest
	$(PYTHON) layout/build.py

# make lef writes the committed LEF abstract; sign-off holds it against the
# one written afresh into build/.
lef: $(LEF)
	cp $(LEF) lef/comparator.lef

$(LEF): $(GDS) fenland_sizer/lef.py | .venv/bin/pytest
	$(SIZER) lef --gds $(GDS) --out $@

# The behavioural model: make model-source writes it from the values of a
# sign-off run, make model compiles it with OpenVAF, and make model-check
# holds it against the extracted netlist that the last sign-off run wrote.
VALUES ?= build/signoff/comparator/spec/values.csv

model-source: | .venv/bin/pytest
	$(SIZER) model --values $(VALUES) $(if $(SOURCE),--source "$(SOURCE)")

model: build/models/comparator.osdi

build/models/comparator.osdi: models/comparator.va fenland_sizer/model.py | .venv/bin/pytest
	$(SIZER) model-compile --model $< --osdi $@

model-check: model $(DECKS) | .venv/bin/pytest
	$(SIZER) model-check --netlist build/signoff/comparator/netlists/comparator.spice

# Own measurement of LU.b and the wide-metal spacing, and the dummies of the
# matched rows and the guard rings, read from the built layout
check: $(GDS) | .venv/bin/pytest
	$(PYTHON) checks/rules.py $(GDS)

check-structure: $(GDS) | .venv/bin/pytest
	$(PYTHON) checks/structure.py $(GDS) --sizing $(SIZING)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# make datasheet writes the generated tables and plots of doc/comparator.md
# from a sign-off run, and RUN_NAME names that run in every table and
# caption. make datasheet-check holds the committed tables against a fresh
# generation from the same run and name. RUN_NAME names the run of the
# committed page, and changes with it.
RUN      ?= build/signoff/comparator
RUN_NAME ?= the sign-off run by hand on the tree of the commit that brings the datasheet

.PHONY: datasheet datasheet-check

datasheet: | .venv/bin/pytest
	$(SIZER) datasheet --run $(RUN) --run-name "$(RUN_NAME)"

datasheet-check: | .venv/bin/pytest
	$(SIZER) datasheet --run $(RUN) --run-name "$(RUN_NAME)" --check

# ----------------------------------------------------------------------------
# Listed offset cases
# ----------------------------------------------------------------------------

# make window-cases runs the two offset draws of 200 samples and the window
# bench on each listed sample's own draw, then writes
# tests/cases/window/listed.toml from them and from the offset runs of the
# last sign-off run. It takes about 35 minutes on three cores, so make test
# does not run it. listed.py fails on a listed sample whose run gave no
# figure.
.PHONY: window-cases

window-cases: | .venv/bin/pytest
	signoff sim $(SIGNOFF) offset -j 3 --corner ff_85c --samples 200 --out build/window_cases/ff_85c
	signoff sim $(SIGNOFF) offset -j 3 --corner fs_85c --samples 200 --seed 2027 --out build/window_cases/fs_85c_seed_2027
	signoff sim $(SIGNOFF) window -j 3 --at vref=0.8 --corner ff_85c --samples 148 --out build/window_cases/own/ff_85c
	signoff sim $(SIGNOFF) window -j 3 --at vref=0.8 --corner fs_0c --samples 28 --out build/window_cases/own/fs_0c
	signoff sim $(SIGNOFF) window -j 3 --at vref=0.8 --corner ss_0c --samples 29 --out build/window_cases/own/ss_0c
	signoff sim $(SIGNOFF) window -j 3 --at vref=0.8 --corner fs_85c --samples 123 --seed 2027 --at centre_v=0.004131 --out build/window_cases/own/fs_85c_seed_2027
	$(PYTHON) tests/cases/window/listed.py

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

# make frontend-views writes the committed xschem views of the front end's
# cells from its sizing, and the copy that make frontend-rebuilt writes in
# build/, with the testbenches, is held against them by sign-off. xschem writes the netlist that sign-off reads as the
# schematic, held against the sizing.
FRONTEND_SIZING  = sizing/frontend.toml
FRONTEND_CELLS   = csa shaper hold frontend
FRONTEND_BENCHES = linearity step hold power baseline chain
FRONTEND_VIEWS   = $(FRONTEND_CELLS:%=cells/%.sch) $(FRONTEND_CELLS:%=cells/%.sym)
FRONTEND_BUILT   = $(FRONTEND_CELLS:%=build/views/frontend/%.sch) $(FRONTEND_CELLS:%=build/views/frontend/%.sym) \
                   $(FRONTEND_BENCHES:%=build/views/frontend/benches/%.sch)
FRONTEND_NETLIST = build/netlist/frontend.spice

.PHONY: frontend-views frontend-rebuilt frontend-netlist frontend-signoff

frontend-views: | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_views views --sizing $(FRONTEND_SIZING) --out cells

frontend-rebuilt: $(FRONTEND_BUILT)

$(FRONTEND_BUILT) &: $(FRONTEND_SIZING) specs/frontend.toml fenland_sizer/frontend_cells.py fenland_sizer/frontend_views.py fenland_sizer/frontend_benches.py $(wildcard fenland_sizer/xschem/frontend_*) | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_views views --sizing $(FRONTEND_SIZING) --out build/views/frontend
	$(PYTHON) -m fenland_sizer.frontend_benches benches --out build/views/frontend/benches

frontend-netlist: $(FRONTEND_NETLIST)

$(FRONTEND_NETLIST): $(FRONTEND_VIEWS) $(FRONTEND_SIZING) xschemrc | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_views netlist --sizing $(FRONTEND_SIZING) --out $@

# The chain and hold benches read the comparator's extracted netlist, so the
# comparator's sign-off runs first.
frontend-signoff: frontend-rebuilt frontend-netlist frontend-decks
	signoff run -v signoff/frontend.toml

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# -v prints every passed item with its worst figure, the sweeps among them.
signoff: size views netlist decks layout $(LEF)
	signoff run -v $(SIGNOFF)

# pytest exits 5 when it collects no test, and make stops on that as on
# any other non-zero exit. The tests hold the built tables and coefficients
# against fresh simulations, so they come first. The footprint tests read
# the built layout.
unit: tables pelgrom plots $(GDS) $(NETLIST) $(DECKS) | .venv/bin/pytest
	$(PYTHON) -m pytest -q tests

test: unit check check-structure predict count signoff frontend-signoff model-check datasheet-check

# ----------------------------------------------------------------------------
# Versions
# ----------------------------------------------------------------------------

# The tools, the kit and the Python packages that a run used, for the
# release notes
versions: | .venv/bin/pytest
	$(SIZER) versions

# ----------------------------------------------------------------------------
# Python venv
# ----------------------------------------------------------------------------

venv: .venv/bin/pytest

# The pytest script is touched at the end, so the venv is set up again
# only when pyproject.toml is newer.
.venv/bin/pytest: pyproject.toml constraints.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --disable-pip-version-check -c constraints.txt -e .
	touch $@

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Front end benches
# ----------------------------------------------------------------------------

# make frontend-benches writes the committed testbenches of the front end
# from specs/frontend.toml and the pins of cells/frontend.sym, and make
# frontend-decks has xschem write their decks. The chain and hold decks take
# the comparator's extracted netlist in place of its schematic, so the
# comparator's sign-off must have written it, and make stops here
# otherwise. make test runs that sign-off first.
FRONTEND_DECKS       = $(FRONTEND_BENCHES:%=build/benches/frontend/%.spice)
EXTRACTED_COMPARATOR = build/signoff/comparator/netlists/comparator.spice

.PHONY: frontend-benches frontend-decks

frontend-benches: | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_benches benches --out benches/frontend

frontend-decks: $(FRONTEND_DECKS)

build/benches/frontend/%.spice: benches/frontend/%.sch $(wildcard cells/*.sch cells/*.sym) xschemrc | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_benches netlist $< --out $@

# The decks that hold the comparator are written again on every run, so
# that they hold the extracted netlist of the comparator's latest sign-off.
.PHONY: build/benches/frontend/chain.spice build/benches/frontend/hold.spice

build/benches/frontend/chain.spice build/benches/frontend/hold.spice: build/benches/frontend/%.spice: benches/frontend/%.sch | .venv/bin/pytest
	$(PYTHON) -m fenland_sizer.frontend_benches netlist $< --out $@
	$(PYTHON) -m fenland_sizer.frontend_benches extracted $@ --netlist $(EXTRACTED_COMPARATOR)
