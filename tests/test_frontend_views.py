# ----------------------------------------------------------------------------
# test_frontend_views.py    cells and xschem views of the front end
# ----------------------------------------------------------------------------

import os
import re

import pytest

from conftest import ROOT
from fenland_sizer import frontend_cells, frontend_views
from fenland_sizer.frontend_cells import CellError

SIZING = ROOT / "sizing" / "frontend.toml"


def edited(tmp_path, old, new):
    text = SIZING.read_text()
    assert re.search(old, text, re.MULTILINE), old
    path = tmp_path / "frontend.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.MULTILINE))
    return path


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_every_device_sized():
    cells = frontend_cells.read_sizing(SIZING)
    assert {cell: len(devices) for cell, devices in cells.items()} == {"csa": 19, "shaper": 20, "hold": 20}
    assert cells["csa"]["M1"] == frontend_cells.Device("M1", "sg13_hv_pmos", 80.0, 0.45, 8)


@pytest.mark.parametrize("old, new, message", [
    (r'^\[device\.csa\.M1\]\nmodel   = "sg13_hv_pmos"\nw       = 80\nl       = 0\.45\nfingers = 8\n', "",
     "lacks device M1"),
    (r"^w       = 80$", 'w       = "eighty"', "positive number"),
    (r"^w       = 80$", "w       = -80", "positive number"),
    (r"^fingers = 8$", "fingers = 0", "whole number"),
    (r'^model   = "sg13_hv_pmos"$', 'model   = "nokit_pmos"', "not a device"),
    (r'^ports = \["vdd", "in", "rst", "ibias", "out", "ibs", "ibh", "vss"\]$',
     'ports = ["in", "vdd", "rst", "ibias", "out", "ibs", "ibh", "vss"]', "has the ports"),
    (r"^\[device\.hold\.RK\]\nmodel   = \"rhigh\"\nw       = 0\.5\nl       = 800\n",
     '[device.hold.RK]\nmodel   = "rhigh"\nw       = 0.5\nl       = 800\nfingers = 2\n', "takes no fingers"),
    (r"^\[device\.hold\.RK\]", "[device.hold.RX]\nmodel = \"rhigh\"\nw = 1\nl = 1\n\n[device.hold.RK]",
     "no place in the cell"),
])
def test_refused_sizing(tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        frontend_cells.read_sizing(edited(tmp_path, old, new))


def test_missing_sizing(tmp_path):
    with pytest.raises(CellError, match="cannot be read"):
        frontend_cells.read_sizing(tmp_path / "nothing.toml")


def test_garbled_sizing(tmp_path):
    path = tmp_path / "frontend.toml"
    path.write_text("[device.csa.M1\nw = 1")
    with pytest.raises(CellError, match="not valid TOML"):
        frontend_cells.read_sizing(path)


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def test_committed_views_equal_a_fresh_generation(tmp_path):
    written = frontend_views.write_views(SIZING, tmp_path)
    assert len(written) == 8
    for path in written:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text(), path.name


def test_symbol_pins_in_port_order():
    text = (ROOT / "cells" / "frontend.sym").read_text()
    assert tuple(re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=", text, re.MULTILINE)) == frontend_cells.PORTS


# ----------------------------------------------------------------------------
# Netlist against the sizing
# ----------------------------------------------------------------------------

def reference_netlist():
    """The netlist as xschem writes it, typed from the cells' nets."""
    cells = frontend_cells.read_sizing(SIZING)
    lines = [f".subckt frontend {' '.join(frontend_cells.PORTS)}"]
    for name, cell, connections in frontend_cells.INSTANCES:
        lines.append(f"{name} {' '.join(connections[port] for port in frontend_cells.CELL_PORTS[cell])} {cell}")
    lines.append(".ends")
    for cell in frontend_cells.CELLS:
        lines.append(f".subckt {cell} {' '.join(frontend_cells.CELL_PORTS[cell])}")
        lines += [frontend_cells.spice_line(device, frontend_cells.NETS[cell][name])
                  for name, device in cells[cell].items()]
        lines.append(".ends")
    return cells, "\n".join(lines) + "\n"


def test_reference_netlist_agrees():
    cells, text = reference_netlist()
    assert frontend_views.netlist_against_sizing(cells, text) == []


@pytest.mark.parametrize("old, new, found", [
    ("XCF in out cap_cmim w=5u", "XCF in out cap_cmim w=7.07u", "csa: CF is cap_cmim w=7.07"),
    ("XM1 x in vdd vdd", "XM1 x vdd vdd vdd", "csa: M1 joins x vdd vdd vdd"),
    ("XRS a s1n vss rhigh", "XRS a s1n vss rppd", "shaper: RS is rppd"),
    ("xho vdd sh clr ibh vbl out vss hold", "xho vdd sh clr ibs vbl out vss hold", "frontend: xho"),
    (".subckt hold vdd in clr ibias vbl out vss", ".subckt hold vdd in ibias clr vbl out vss", "hold has the ports"),
    ("XMK h clrb k vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1\n", "", "hold: MK is missing"),
])
def test_netlist_differences_found(old, new, found):
    cells, text = reference_netlist()
    assert old in text
    differences = frontend_views.netlist_against_sizing(cells, text.replace(old, new))
    assert any(line.startswith(found) for line in differences), differences


def test_netlist_without_a_cell():
    cells, text = reference_netlist()
    text = re.sub(r"\.subckt shaper .*?\.ends\n", "", text, flags=re.DOTALL)
    with pytest.raises(frontend_views.ViewError, match="no .subckt shaper"):
        frontend_views.netlist_against_sizing(cells, text)


def test_xschem_netlist_agrees(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    out = tmp_path / "frontend.spice"
    assert frontend_views.main(["netlist", "--sizing", str(SIZING), "--views", "cells", "--out", str(out)]) == 0
    assert os.path.getsize(out) > 0
