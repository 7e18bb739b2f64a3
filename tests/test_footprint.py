# ----------------------------------------------------------------------------
# test_footprint.py    area model against the drawn layout
# ----------------------------------------------------------------------------

import importlib.util
import sys

import klayout.db as db
import pytest

from conftest import CASES, FIRST_CUT, ROOT, altered
from fenland_sizer import placement
from fenland_sizer.footprint import FootprintError, footprint, largest, layout_area

FOOTPRINT = CASES / "footprint"
SIZING = ROOT / "sizing" / "comparator.toml"
GDS = "build/gds/comparator.gds"
TOLERANCE = 0.005    # um2, the figures below are given to the hundredth

# Bounding-box areas in um2, measured with layout_area on the GDS that
# layout/build.py wrote for the first cut and for each case file, which
# alters the first cut, with dummies of the input row's own gate length.
FIRST_CUT_AREA = 279.18
DRAWN = {
    "wide_input":   357.98,    # input row sets the width
    "long_reset":   347.85,    # reset row sets the width
    "tall_plate":   400.32,    # plate sets the height
    "wide_plate":   279.18,    # input row still sets the width
    "wider_plate":  350.82,    # plate sets the width, its island below wins
    "skewed_pair":  292.84,    # N1 at half the width of N2
}


@pytest.fixture
def built_gds():
    """The committed sizing's layout, a product of make layout that the tests do not build."""
    path = ROOT / GDS
    if not path.is_file():
        pytest.fail(f"{GDS} is not built; run 'make layout' first")
    return path


# ----------------------------------------------------------------------------
# Drawn areas
# ----------------------------------------------------------------------------

def test_first_cut():
    assert footprint(FIRST_CUT).area == pytest.approx(FIRST_CUT_AREA, abs=TOLERANCE)


def test_built_layout(built_gds):
    assert footprint(SIZING).area == pytest.approx(layout_area(built_gds), abs=1e-6)


@pytest.mark.parametrize("case", DRAWN)
def test_altered_sizing(case):
    assert footprint(FOOTPRINT / f"{case}.toml").area == pytest.approx(DRAWN[case], abs=TOLERANCE)


@pytest.mark.parametrize("case", DRAWN)
def test_area_is_the_placement_box(case):
    path = FOOTPRINT / f"{case}.toml"
    box = placement.place(path).box
    result = footprint(path)
    assert (result.width, result.height) == (box.width / 1000, box.height / 1000)


def test_narrow_latch_is_refused():
    # Drawn at 219.26 um2 before the strip limit was measured; its latch of
    # 0.25 um fails M1.b, so the model now refuses it.
    with pytest.raises(FootprintError, match="device P1: w = 0.25 um is narrower than the 0.29 um"):
        footprint(FOOTPRINT / "narrow_latch.toml")


def layout_script(name, monkeypatch):
    """A module of the layout folder, loaded for one test only."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    return module


# Each width just at and just past a limit of the layout, and the refusal,
# which the footprint and the layout's device cells both take from the
# placement, or None if drawn.
WIDTH_LIMITS = {
    "input at 1.8 um a finger":   ({("N1", "w"): 3.6, ("N2", "w"): 3.6}, None),
    "input at 1.79 um a finger":  ({("N1", "w"): 3.58, ("N2", "w"): 3.58},
                                   "device N1: fingers of 1.79 um are narrower than the 1.8 um"),
    "latch at 0.29 um":           ({("P1", "w"): 0.29, ("P2", "w"): 0.29}, None),
    "latch at 0.28 um":           ({("P1", "w"): 0.28, ("P2", "w"): 0.28},
                                   "device P1: w = 0.28 um is narrower than the 0.29 um"),
    "reset at 0.29 um":           ({("RN", "w"): 0.29, ("RP", "w"): 0.29}, None),
    "reset at 0.28 um":           ({("RN", "w"): 0.28, ("RP", "w"): 0.28},
                                   "device RN: w = 0.28 um is narrower than the 0.29 um"),
}


@pytest.mark.parametrize("case", WIDTH_LIMITS)
def test_width_just_at_and_past_a_layout_limit(first_cut, monkeypatch, case):
    changes, message = WIDTH_LIMITS[case]
    sizing = altered(first_cut, changes)
    monkeypatch.setattr(sys, "path", list(sys.path))
    devices = layout_script("devices", monkeypatch)
    if message is None:
        assert footprint(sizing).area > 0
        assert {"latch_unit", "RN"} <= set(devices.cells(sizing))
    else:
        with pytest.raises(FootprintError, match=message):
            footprint(sizing)
        with pytest.raises(placement.PlacementError, match=message):
            devices.cells(sizing)


# ----------------------------------------------------------------------------
# Larger of two parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("candidates", [{"input row": 2.0, "reset row": 1.0}, {"reset row": 1.0, "input row": 2.0}])
def test_largest_in_either_order(candidates):
    assert largest(candidates) == ("input row", 2.0)


# The input row is 15.01 um and the reset row 14.63 um on the first cut;
# longer reset gates turn the order round.
@pytest.mark.parametrize("changes, wider, narrower", [
    ({("N1", "fingers"): 3, ("N2", "fingers"): 3}, "input row", "reset row"),
    ({("RN", "l"): 8.0, ("RP", "l"): 8.0}, "reset row", "input row"),
])
def test_wider_row_sets_width(first_cut, changes, wider, narrower):
    sizing = altered(first_cut, changes)
    found = placement.place(sizing)
    result = footprint(sizing)
    assert found.widths[wider] > found.widths[narrower]
    assert result.width_from == wider
    assert result.width == pytest.approx((found.widths[wider] + 2 * placement.PSD_TAP) / 1000)


# The n-well's top stands 13.39 um above the ring's pSD on the first cut,
# and the plate 13.2 um.
@pytest.mark.parametrize("plate_l, taller", [(12.0, "n-well"), (18.0, "MIM")])
def test_taller_block_sets_height(first_cut, plate_l, taller):
    sizing = altered(first_cut, {("CS", "l"): plate_l})
    found = placement.place(sizing)
    result = footprint(sizing)
    assert result.height_from == taller
    assert found.heights["n-well"] == 13390
    assert result.height == pytest.approx(max(found.heights["MIM"], 13390) / 1000)


# ----------------------------------------------------------------------------
# Input pair of two widths
# ----------------------------------------------------------------------------

def test_pair_cell_for_one_width(first_cut, monkeypatch):
    cells = layout_script("devices", monkeypatch).cells(first_cut)
    assert cells["input_pair"].parameters["nf"] == 2
    assert "input_N1" not in cells


def test_finger_cells_for_two_widths(first_cut, monkeypatch):
    cells = layout_script("devices", monkeypatch).cells(altered(first_cut, {("N1", "w"): 4.5}))
    assert "input_pair" not in cells
    assert [cells[name].parameters["nf"] for name in ("input_N1", "input_N2")] == [1, 1]
    assert [cells[name].parameters["w"] for name in ("input_N1", "input_N2", "input_dummy")] == [2.25, 4.5, 4.5]


def row_box(sizing):
    return placement.union(device.extent for device in placement.place(sizing).row)


# Two cells and a space take the place of each pair cell.
def test_two_widths_widen_row(first_cut):
    equal = row_box(first_cut)
    skewed = row_box(altered(first_cut, {("N1", "w"): 4.5}))
    assert skewed.width > equal.width
    assert skewed.height == equal.height


@pytest.mark.parametrize("key, value", [("model", "sg13_lv_nmos"), ("l", 2.0), ("fingers", 3)])
def test_input_pair_differs_past_width(first_cut, monkeypatch, key, value):
    sizing = altered(first_cut, {("N1", "w"): 4.5, ("N1", key): value})
    with pytest.raises(FootprintError, match=f"match.input: N1 and N2 differ in {key}, but"):
        footprint(sizing)
    with pytest.raises(placement.PlacementError, match=f"match.input: N1 and N2 differ in {key}, but"):
        layout_script("devices", monkeypatch).cells(sizing)


def test_latch_refuses_two_widths(first_cut, monkeypatch):
    sizing = altered(first_cut, {("P1", "w"): 0.7})
    with pytest.raises(FootprintError, match="match.latch: P1 and P2 must have one size"):
        footprint(sizing)
    with pytest.raises(placement.PlacementError, match="match.latch: P1 and P2 must have one size"):
        layout_script("devices", monkeypatch).cells(sizing)


# ----------------------------------------------------------------------------
# Refused sizings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("names, l_min", [(("P3",), 0.40), (("N4",), 0.45), (("P1", "P2"), 0.13)])
def test_length_minimum(first_cut, names, l_min):
    below = altered(first_cut, {(name, "l"): round(l_min - 0.005, 3) for name in names})
    with pytest.raises(FootprintError, match=rf"device {names[0]}: l = {l_min - 0.005:g} um is below"):
        footprint(below)
    assert footprint(altered(first_cut, {(name, "l"): l_min for name in names})).area > 0


@pytest.mark.parametrize("key, value", [("w", 0.0), ("w", -1.0), ("l", "5.0"), ("w", True)])
def test_size_not_positive(first_cut, key, value):
    with pytest.raises(FootprintError, match=rf"device RN: {key} = .* is not a positive number"):
        footprint(altered(first_cut, {("RN", key): value}))


def test_missing_file():
    assert not (FOOTPRINT / "absent.toml").exists()
    with pytest.raises(FootprintError, match="absent.toml: sizing cannot be read"):
        footprint(FOOTPRINT / "absent.toml")


def test_garbled_file():
    with pytest.raises(FootprintError, match="garbled.toml: sizing is not valid TOML"):
        footprint(FOOTPRINT / "garbled.toml")


@pytest.mark.parametrize("name", ["N4", "CS", "P1"])
def test_missing_device(first_cut, name):
    with pytest.raises(FootprintError, match=f"device {name}: missing from the sizing"):
        footprint(altered(first_cut, {(name, None): None}))


# ----------------------------------------------------------------------------
# Drawn area errors
# ----------------------------------------------------------------------------

def test_layout_area_missing_gds(tmp_path):
    with pytest.raises(FootprintError, match="no GDS to measure"):
        layout_area(tmp_path / "comparator.gds")


def test_layout_area_garbled_gds(tmp_path):
    path = tmp_path / "comparator.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(FootprintError, match="GDS cannot be read"):
        layout_area(path)


def test_layout_area_missing_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    assert layout_area(path, cell="other") == pytest.approx(1.0)
    with pytest.raises(FootprintError, match="no cell comparator"):
        layout_area(path)
