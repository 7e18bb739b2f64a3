# ----------------------------------------------------------------------------
# test_structure.py    dummies and guard rings on small drawn layouts
# ----------------------------------------------------------------------------

import io
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))

import structure  # noqa: E402
from gds import CheckError, Layers  # noqa: E402

from fenland_sizer import kit  # noqa: E402

ROW = structure.Row("input pair (N1, N2)", "NMOS", 1.0, 4.0, 4)
PITCH = 2.5           # um between the left edges of two devices
SD = 0.6              # um of diffusion on each side of a gate


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sketch:
    """A row of NMOS, each on its own diffusion, inside a substrate ring, in um."""

    def __init__(self):
        self.map = kit.layer_map()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sketch")
        self.box("NWell", -40, -40, -35, -35)          # every required layer is drawn

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.map[f"{layer}.drawing"])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def ring(self, left=-3, bottom=-3, right=25, top=8, gap=0.0):
        """A ptap band 0.4 um wide with Metal1 over it; gap cuts the bottom side."""
        sides = [(left, top - 0.4, right, top), (left, bottom, left + 0.4, top), (right - 0.4, bottom, right, top)]
        if gap:
            middle = (left + right) / 2
            sides += [(left, bottom, middle, bottom + 0.4), (middle + gap, bottom, right, bottom + 0.4)]
        else:
            sides.append((left, bottom, right, bottom + 0.4))
        for side in sides:
            self.box("Activ", *side)
            self.box("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
            self.box("Metal1", *side)
        self.contact(left + 0.2, top - 0.2)

    def device(self, left, length, width, dummy):
        """One NMOS; a dummy has its gate, source and drain strapped to the ring's top side."""
        right = left + 2 * SD + length
        gate = left + SD
        self.box("Activ", left, 0, right, width)
        self.box("GatPoly", gate, -0.4, gate + length, width + 0.6)
        points = [(left + SD / 2, width / 2), (right - SD / 2, width / 2), (gate + length / 2, width + 0.4)]
        for x, y in points:
            self.contact(x, y)
            if dummy:
                self.box("Metal1", x - 0.15, y, x + 0.15, 7.8)

    def row(self, left_dummy=True, right_dummy=True, dummy_length=1.0):
        x = 0.0
        if left_dummy:
            self.device(x, dummy_length, 4.0, True)
        x += PITCH
        for _ in range(4):
            self.device(x, 1.0, 4.0, False)
            x += PITCH
        if right_dummy:
            self.device(x, dummy_length, 4.0, True)

    def write(self, path):
        self.layout.write(str(path))
        return path


def failures(path, row=ROW):
    layers = Layers(path, None, structure.REQUIRED)
    return structure.check_row(row, structure.transistors(layers), io.StringIO())


def ring_failures(path):
    return structure.rings(Layers(path, None, structure.REQUIRED), io.StringIO())


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_row_with_both_dummies_passes(tmp_path):
    sketch = Sketch()
    sketch.ring()
    sketch.row()
    assert failures(sketch.write(tmp_path / "row.gds")) == []


@pytest.mark.parametrize("side, left, right", [("first", False, True), ("last", True, False)])
def test_row_without_one_dummy_fails(tmp_path, side, left, right):
    sketch = Sketch()
    sketch.ring()
    sketch.row(left_dummy=left, right_dummy=right)
    found = failures(sketch.write(tmp_path / "row.gds"))
    assert len(found) == 1 and f"no dummy beyond the {side} working gate" in found[0]


def test_dummy_of_another_length_fails(tmp_path):
    sketch = Sketch()
    sketch.ring()
    sketch.row(dummy_length=0.45)
    found = failures(sketch.write(tmp_path / "row.gds"))
    assert len(found) == 2
    assert "is 4/0.45 um, not the row's 4/1 um" in found[0]


def test_untied_gate_at_the_end_is_no_dummy(tmp_path):
    sketch = Sketch()
    sketch.ring()
    sketch.row(right_dummy=False)
    sketch.device(5 * PITCH, 1.0, 4.0, False)
    found = failures(sketch.write(tmp_path / "row.gds"), structure.Row("row", "NMOS", 1.0, 4.0, 4))
    assert found == ["row: 5 working gates of 4/1 um, the sizing has 4"]


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    sketch = Sketch()
    sketch.ring()
    sketch.row()
    found = ring_failures(sketch.write(tmp_path / "ring.gds"))
    assert [text for text in found if text.startswith("substrate")] == []


def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    sketch = Sketch()
    sketch.ring(gap=0.001)
    sketch.row()
    found = ring_failures(sketch.write(tmp_path / "ring.gds"))
    assert any(text.startswith("substrate ring: no closed ring") for text in found)


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    assert structure.main([str(tmp_path / "none.gds")]) == 1


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="is empty"):
        structure.check(tmp_path / "empty.gds", out=io.StringIO())


def test_missing_layer_fails(tmp_path):
    sketch = Sketch()
    sketch.row()
    with pytest.raises(CheckError, match="no shape on pSD"):
        structure.check(sketch.write(tmp_path / "nopsd.gds"), out=io.StringIO())


def test_garbled_sizing_fails(tmp_path):
    sketch = Sketch()
    sketch.ring()
    sketch.row()
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[device.N1]\nmodel = \"sg13_hv_nmos\"\n")
    with pytest.raises(CheckError, match="device N1: w = None"):
        structure.check(sketch.write(tmp_path / "row.gds"), sizing, io.StringIO())
