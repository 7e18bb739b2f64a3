# ----------------------------------------------------------------------------
# Makefile    builds the comparator and runs its sign-off
# ----------------------------------------------------------------------------

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)

SIZING  = sizing/comparator.toml
NETLIST = build/netlist/comparator.spice
GDS     = build/gds/comparator.gds
SIGNOFF = signoff/comparator.toml

# signoff, cells and layout are also folder names, so every target is phony
.PHONY: all cells netlist layout signoff unit test venv clean

all: netlist layout signoff

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

netlist: $(NETLIST)

$(NETLIST): $(SIZING) cells/comparator_netlist.py
	mkdir -p build/netlist
	$(PYTHON) cells/comparator_netlist.py $(SIZING) $@

cells:
	$(PYTHON) cells/comparator_netlist.py $(SIZING) cells/comparator.spice

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS): layout/build.py $(wildcard layout/*.py) layout/devices.tcl $(SIZING) | .venv/bin/pytest
	$(PYTHON) layout/build.py

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: netlist layout
	signoff run $(SIGNOFF)

# pytest exits 5 when it collects no test, and make stops on that as on
# any other non-zero exit.
unit: | .venv/bin/pytest
	$(PYTHON) -m pytest -q tests

test: unit signoff

# ----------------------------------------------------------------------------
# Python venv
# ----------------------------------------------------------------------------

venv: .venv/bin/pytest

# The pytest script is touched at the end, so the venv is set up again
# only when pyproject.toml is newer.
.venv/bin/pytest: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --disable-pip-version-check -e .
	touch $@

clean:
	rm -rf build
