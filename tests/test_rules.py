# ----------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal spacing on small drawn layouts
# ----------------------------------------------------------------------------

import io
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))

import rules  # noqa: E402

from fenland_sizer import kit  # noqa: E402


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sketch:
    """A one-cell layout on the kit's layers, in um."""

    def __init__(self, anchors=True):
        self.map = kit.layer_map()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sketch")
        if anchors:
            # every required layer, far from what a test draws: an n-well
            # with its own active, a gate and a contact
            self.box("NWell", -60, -60, -50, -50)
            self.box("Activ", -58, -58, -57, -57)
            self.box("GatPoly", -58.5, -57.8, -56.5, -57.6)
            self.box("Cont", -57.6, -57.6, -57.44, -57.44)
            self.box("Metal1", -57.66, -57.66, -57.38, -57.38)
            self.box("pSD", -80, -80, -79, -79)

    def box(self, layer, left, bottom, right, top, purpose="drawing"):
        index = self.layout.layer(*self.map[f"{layer}.{purpose}"])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


def report(path):
    out = io.StringIO()
    violations = rules.check(path, out)
    return violations, out.getvalue()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance, passes", [(19.99, True), (20.01, False)])
def test_tie_just_inside_and_outside_twenty_micrometres(tmp_path, distance, passes):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 1, 1)                            # N+, no pSD
    sketch.box("Activ", distance, 0, distance + 1, 1)          # tie
    sketch.box("pSD", distance - 0.1, -0.1, distance + 1.1, 1.1)
    violations, printed = report(sketch.write(tmp_path / "lu.gds"))
    assert f"farthest N+ {distance:8.3f} um from a substrate tie" in printed
    assert (violations == []) is passes
    if not passes:
        assert violations[0].startswith("LU.b: N+ at (0.000, ")


def test_farthest_point_inside_a_ring_is_its_middle(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 30, 30)                          # N+ inside the ring
    for left, bottom, right, top in ((-2, -2, 32, -1), (-2, 31, 32, 32), (-2, -1, -1, 31), (31, -1, 32, 31)):
        sketch.box("Activ", left, bottom, right, top)
        sketch.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    farthest = rules.farthest_from_tie(rules.Layers(sketch.write(tmp_path / "ring.gds")))
    assert farthest.value == pytest.approx(16.0, abs=0.01)
    assert farthest.place == pytest.approx((15.0, 15.0), abs=0.1)


def test_no_tie_fails(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 1, 1)
    violations, printed = report(sketch.write(tmp_path / "untied.gds"))
    assert violations and "inf um" in printed


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def pair(tmp_path, layer, width, space, run, length=None):
    """A line of a width and, beside it, a 0.2 um neighbour over a run."""
    sketch = Sketch()
    length = length or max(5.0, run + 2)
    sketch.box(layer, 0, 0, width, length)
    sketch.box(layer, width + space, 1, width + space + 0.2, 1 + run)
    return report(sketch.write(tmp_path / f"{layer}.gds"))


# (layer, width, space, run, rule that fails or None)
WIDE_CASES = [
    ("Metal1", 0.31, 0.219, 1.01, "M1.e"),
    ("Metal1", 0.29, 0.219, 1.01, None),
    ("Metal1", 0.31, 0.221, 1.01, None),
    ("Metal1", 0.31, 0.219, 0.99, None),
    ("Metal3", 0.40, 0.239, 1.01, "M3.e"),
    ("Metal3", 0.38, 0.239, 1.01, None),
    ("Metal3", 0.40, 0.241, 1.01, None),
    ("Metal3", 0.40, 0.239, 0.99, None),
    ("Metal5", 10.01, 0.59, 10.01, "M5.f"),
    ("Metal5", 10.01, 0.61, 10.01, None),
    ("Metal5", 9.99, 0.59, 10.01, None),
    ("Metal5", 10.01, 0.59, 9.99, None),
]


@pytest.mark.parametrize("layer, width, space, run, failing", WIDE_CASES)
def test_wide_metal_just_inside_and_outside(tmp_path, layer, width, space, run, failing):
    violations, printed = pair(tmp_path, layer, width, space, run)
    assert [text.split(":")[0] for text in violations] == ([failing] if failing else [])


@pytest.mark.parametrize("space, run, failing", [(4.99, 50.1, True), (5.01, 50.1, False), (4.99, 49.9, False)])
def test_top_metal_two_just_inside_and_outside(tmp_path, space, run, failing):
    sketch = Sketch()
    sketch.box("TopMetal2", 0, 0, 5.01, 60)
    sketch.box("TopMetal2", 5.01 + space, 2, 5.01 + space + 2, 2 + run)
    violations, printed = report(sketch.write(tmp_path / "tm2.gds"))
    assert [text.split(":")[0] for text in violations] == (["TM2.bR"] if failing else [])
    assert ("TM2.bR   least space" in printed) is (run > 50)


def test_least_margin_is_printed_where_the_rule_holds(tmp_path):
    violations, printed = pair(tmp_path, "Metal2", 0.5, 0.30, 2.0)
    assert violations == []
    line = next(text for text in printed.splitlines() if text.startswith("rules: M2.e"))
    assert "least space   0.300 um over a run of 2.000 um" in line
    assert "margin 0.060 um" in line


@pytest.mark.parametrize("order", [(0.20, 0.21), (0.21, 0.20)])
def test_two_violations_worst_first_in_both_orders(tmp_path, order):
    sketch = Sketch()
    sketch.box("Metal1", 0, 0, 0.5, 10)
    right, left = order
    sketch.box("Metal1", 0.5 + right, 1, 0.7 + right, 3)
    sketch.box("Metal1", -left - 0.2, 5, -left, 7)
    violations, _ = report(sketch.write(tmp_path / "two.gds"))
    assert len(violations) == 2
    assert "space 0.200 um" in violations[0] and "space 0.210 um" in violations[1]


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_empty_top_cell_fails(tmp_path):
    sketch = Sketch(anchors=False)
    path = sketch.write(tmp_path / "empty.gds")
    with pytest.raises(rules.CheckError, match="is empty"):
        rules.check(path, io.StringIO())


@pytest.mark.parametrize("layer", rules.REQUIRED)
def test_missing_layer_fails(tmp_path, layer):
    sketch = Sketch()
    index = sketch.layout.find_layer(*sketch.map[f"{layer}.drawing"])
    sketch.layout.delete_layer(index)
    sketch.box("Metal2", 0, 0, 1, 1)
    with pytest.raises(rules.CheckError, match=f"no shape on {layer}"):
        rules.check(sketch.write(tmp_path / "missing.gds"), io.StringIO())


def test_layer_missing_from_the_kit_map_fails(tmp_path):
    sketch = Sketch()
    path = sketch.write(tmp_path / "map.gds")
    layer_map = dict(sketch.map)
    del layer_map["Metal3.drawing"]
    with pytest.raises(rules.CheckError, match="no Metal3.drawing"):
        rules.check(path, io.StringIO(), layer_map)


def test_narrow_metal_is_named_as_such(tmp_path):
    violations, printed = pair(tmp_path, "Metal1", 0.29, 0.219, 1.01)
    assert violations == []
    assert "rules: M1.e     no Metal1 line wider than 0.3 um\n" in printed
