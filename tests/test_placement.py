# ----------------------------------------------------------------------------
# test_placement.py    placement of the layout from the sizing
# ----------------------------------------------------------------------------

import copy
import tomllib

import pytest

from conftest import CASES, FIRST_CUT, ROOT, altered
from fenland_sizer import placement
from fenland_sizer.placement import MX_SPACE, Box, PlacementError, Stack

FOOTPRINT = CASES / "footprint"


# ----------------------------------------------------------------------------
# Refused sizings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["N1", "P2", "RN", "N4", "P3", "CS"])
def test_missing_device(first_cut, name):
    with pytest.raises(PlacementError, match=f"device {name}: missing from the sizing"):
        placement.place(altered(first_cut, {(name, None): None}))


@pytest.mark.parametrize("name, key, value", [
    ("RN", "w", "0.5"), ("RN", "w", 0.0), ("RN", "w", -0.3), ("P1", "l", "ten"), ("N2", "w", True), ("CS", "l", -2.0),
])
def test_garbled_size(first_cut, name, key, value):
    sizing = altered(first_cut, {(name, key): value})
    with pytest.raises(PlacementError, match=rf"device {name}: {key} = .* is not a positive number"):
        placement.place(sizing)


def test_missing_size(first_cut):
    sizing = copy.deepcopy(first_cut)
    del sizing["device"]["P4"]["w"]
    with pytest.raises(PlacementError, match=r"device P4: w = None is not a positive number"):
        placement.place(sizing)


def test_garbled_finger_count(first_cut):
    with pytest.raises(PlacementError, match=r"device N1: fingers = 'two' is not a whole number"):
        placement.place(altered(first_cut, {("N1", "fingers"): "two"}))


# Each width just at and just past a limit of the generators' clean drawing,
# and the device that the refusal names.
WIDTH_LIMITS = {
    "input at 1.8 um a finger":   ({("N1", "w"): 3.6, ("N2", "w"): 3.6}, None),
    "input at 1.79 um a finger":  ({("N1", "w"): 3.58, ("N2", "w"): 3.58},
                                   "device N1: fingers of 1.79 um are narrower than the 1.8 um"),
    "N2 alone at 1.79 um":        ({("N2", "w"): 3.58}, "device N2: fingers of 1.79 um are narrower than the 1.8 um"),
    "latch at 0.29 um":           ({("P1", "w"): 0.29, ("P2", "w"): 0.29}, None),
    "latch at 0.28 um":           ({("P1", "w"): 0.28, ("P2", "w"): 0.28},
                                   "device P1: w = 0.28 um is narrower than the 0.29 um"),
    "reset at 0.29 um":           ({("RN", "w"): 0.29, ("RP", "w"): 0.29}, None),
    "reset at 0.28 um":           ({("RN", "w"): 0.28, ("RP", "w"): 0.28},
                                   "device RN: w = 0.28 um is narrower than the 0.29 um"),
    "N3 at 0.29 um":              ({("N3", "w"): 0.29}, None),
    "N3 at 0.28 um":              ({("N3", "w"): 0.28}, "device N3: w = 0.28 um is narrower than the 0.29 um"),
    "P4 at 0.28 um":              ({("P4", "w"): 0.28}, "device P4: w = 0.28 um is narrower than the 0.29 um"),
}


@pytest.mark.parametrize("case", WIDTH_LIMITS)
def test_width_limit(first_cut, case):
    changes, message = WIDTH_LIMITS[case]
    sizing = altered(first_cut, changes)
    if message is None:
        assert placement.place(sizing).box.area > 0
    else:
        with pytest.raises(PlacementError, match=message):
            placement.place(sizing)


@pytest.mark.parametrize("key, value, refused", [("w", 2.0, False), ("w", 1.95, True), ("l", 30.0, False), ("l", 30.05, True)])
def test_plate_limits(first_cut, key, value, refused):
    sizing = altered(first_cut, {("CS", key): value})
    if refused:
        with pytest.raises(PlacementError, match=f"device CS: {key} = {value:g} um is outside the generator's 2 to 30 um"):
            placement.floor_plans(sizing)
    else:
        assert placement.floor_plans(sizing)


def test_garbled_file():
    with pytest.raises(PlacementError, match="garbled.toml: sizing is not valid TOML"):
        placement.place(FOOTPRINT / "garbled.toml")


def test_missing_file():
    with pytest.raises(PlacementError, match="absent.toml: sizing cannot be read"):
        placement.place(FOOTPRINT / "absent.toml")


# ----------------------------------------------------------------------------
# Device cells, against cells that Magic drew
# ----------------------------------------------------------------------------

# Activ, extent and the first column and strip of cells drawn by the kit's
# generators through layout/devices.tcl, in nm from the Activ's lower left.
DRAWN_CELLS = {
    "reset 0.38/2.61":       (dict(w=380, l=2610, bottom=False),
                              (3290, 380), Box(0, -180, 3290, 750), Box(20, 70, 280, 310), Box(360, 520, 2930, 680)),
    "dogbone latch 0.29/0.13": (dict(w=290, l=130, bottom=False),
                                (870, 300), Box(0, -175, 870, 670), Box(20, 70, 280, 230), Box(305, 440, 565, 600)),
    "dogbone latch 0.29/10":   (dict(w=290, l=10000, bottom=False),
                                (10740, 300), Box(0, -175, 10740, 665), Box(20, 70, 280, 230), Box(390, 435, 10350, 595)),
    "dummy 1.87/0.45 at 20%":  (dict(w=1870, l=450, cover=20),
                                (1130, 1870), Box(0, -370, 1130, 2240), Box(20, 760, 280, 1110), Box(360, -300, 770, -140)),
    "pair 1.81/0.45":          (dict(w=1810, l=450, fingers=2),
                                (1960, 1810), Box(0, -370, 1960, 2180), Box(20, 70, 280, 1740), Box(360, -300, 770, -140)),
}


@pytest.mark.parametrize("case", DRAWN_CELLS)
def test_cell_as_drawn(case):
    options, (width, height), extent, column, strip = DRAWN_CELLS[case]
    cell = placement.device_cell("probe", "model", "probe", **options)
    assert (cell.activ.width, cell.activ.height) == (width, height)
    assert cell.extent == extent
    assert min(cell.columns) == column
    assert min(cell.strips) == strip


# Magic grows a finger by half its width on each side, on its 5 nm grid
# with halves rounded up (N1 at 5.51 um over two fingers drew 2.76 um).
@pytest.mark.parametrize("w, fingers, drawn", [(5.51, 2, 2760), (5.49, 2, 2750), (5.5, 2, 2750),
                                               (11.02, 2, 5510), (0.29, 1, 290), (1.81, 1, 1810)])
def test_finger_width(w, fingers, drawn):
    assert placement.finger_width(w, fingers) == drawn


def test_odd_finger_width_drawn_as_the_generator_draws(first_cut):
    sizing = altered(first_cut, {("N1", "w"): 5.51, ("N1", "fingers"): 2, ("N2", "fingers"): 2})
    cells = placement.cells(placement.sizes(sizing))
    assert cells["input_N1"].activ.height == 2760


def test_narrow_plate_widens_top_plate():
    # cap_cmim drew a 2.00 x 3.05 um plate with a TopMetal1 of 1.64 um across
    cell = placement.plate_cell("CS", "cap_cmim", 2000, 3050)
    assert cell.box == Box(0, 0, 3200, 4250)
    assert cell.top_metal == Box(780, 800, 2420, 3450)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def test_oriented():
    box = Box(10, 20, 30, 50)
    assert box.oriented(0, False) == box
    assert box.oriented(0, True) == Box(10, -50, 30, -20)
    assert box.oriented(2, False) == Box(-30, -50, -10, -20)
    assert box.oriented(1, False) == Box(-50, 10, -20, 30)


@pytest.mark.parametrize("first, second, shared", [
    (Box(0, 0, 10, 10), Box(5, 5, 15, 15), True),
    (Box(0, 0, 10, 10), Box(10, 0, 20, 10), False),
    (Box(0, 0, 10, 10), Box(9, 9, 20, 20), True),
])
def test_overlaps_in_both_orders(first, second, shared):
    assert first.overlaps(second) is shared
    assert second.overlaps(first) is shared


@pytest.mark.parametrize("inner, inside", [
    (Box(0, 0, 10, 10), True), (Box(-1, 0, 10, 10), False), (Box(0, 0, 10, 11), False), (Box(2, 2, 8, 8), True),
])
def test_within(inner, inside):
    assert inner.within(Box(0, 0, 10, 10)) is inside


@pytest.mark.parametrize("gap, clear", [(MX_SPACE, True), (MX_SPACE - 1, False)])
def test_free_just_at_and_past_the_spacing(gap, clear):
    drawn = {3: [Box(0, 0, 100, 100)]}
    assert placement.free(drawn, {3: [Box(100 + gap, 0, 300, 100)]}) is clear
    assert placement.free(drawn, {3: [Box(-200, 0, -gap, 100)]}) is clear
    assert placement.free({3: [], 4: drawn[3]}, {3: [Box(100 + gap - 1, 0, 300, 100)]})


def test_stack_pads():
    stack = Stack(0, 0, 1, 4, below=(430, 210))
    assert [(level, box.width, box.height) for level, box in stack.pads()] == [
        (1, 430, 210), (2, 380, 380), (3, 380, 380), (4, 290, 290)]


# ----------------------------------------------------------------------------
# Island of the top plate's via
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, island", [
    ("first_cut", "right"),         # right island's box is the smaller
    ("wider_plate", "below"),       # below island's box is the smaller
    ("tall_plate", "right"),        # both boxes are equal
])
def test_smaller_island_wins(first_cut, case, island):
    path = FIRST_CUT if case == "first_cut" else FOOTPRINT / f"{case}.toml"
    right, below = placement.floor_plans(path)
    found = placement.place(path)
    assert found.island == island
    assert found.box == min(right, below, key=lambda plan: plan.box.area).box


def blocked(first_cut, island):
    """A floor plan wired up to its plate, with Metal3 to Metal5 laid across the whole cell."""
    plan = next(plan for plan in placement.floor_plans(first_cut) if plan.island == island)
    plan.routes = {net: [] for net in placement.NETS}
    placement.route_row(plan)
    wall = plan.box.enlarged(1000)
    plan.routes["dn"] += [placement.Patch(level, wall) for level in (3, 4, 5)]
    return plan


@pytest.mark.parametrize("island, message", [
    ("right", "clear of the wires across the input row"),
    ("below", "below the plate clear of the wires across the reset row"),
])
def test_no_place_for_the_via(first_cut, island, message):
    with pytest.raises(placement.NoPlace, match=message):
        placement.place_plate(blocked(first_cut, island))


def test_place_refuses_when_neither_island_fits(first_cut, monkeypatch):
    def refuse(plan):
        raise placement.NoPlace(f"no place on the {plan.island}")

    monkeypatch.setattr(placement, "place_plate", refuse)
    with pytest.raises(placement.NoPlace, match="no place on the right"):
        placement.place(first_cut)


def test_other_island_where_one_finds_no_room(first_cut, monkeypatch):
    place_plate = placement.place_plate

    def refuse_right(plan):
        if plan.island == "right":
            raise placement.NoPlace("no place on the right")
        place_plate(plan)

    monkeypatch.setattr(placement, "place_plate", refuse_right)
    assert placement.place(first_cut).island == "below"


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_plate_clear_of_the_climbs(first_cut):
    found = placement.place(first_cut)
    via_x, via_y = found.plate.via
    drawn = placement.metal_boxes((item for net, items in found.routes.items() if net != "s" for item in items), (3, 4))
    pad = placement.centred(via_x, via_y, placement.STACK_PAD, placement.STACK_PAD)
    assert placement.free(drawn, {3: [pad], 4: [pad]})


def test_rows_inside_the_rings(first_cut):
    found = placement.place(first_cut)
    ring = placement.union(found.substrate_ring)
    for device in found.row + [found.singles[name] for name in ("RN", "RP", "N3", "N4")]:
        assert ring.left < device.activ.left and device.activ.right < ring.right
        assert ring.bottom < device.activ.bottom and device.activ.top < found.band_y
    well = placement.union(found.nwell_ring)
    for device in found.latch + [found.singles["P3"], found.singles["P4"]]:
        assert well.left < device.activ.left and device.activ.right < well.right
        assert well.bottom < device.activ.bottom and device.activ.top < well.top


def test_latch_gates_keep_poly_space(first_cut):
    latch = placement.place(first_cut).latch
    for upper, lower in zip(latch, latch[1:]):
        assert upper.extent.bottom - lower.extent.top == placement.POLY_SPACE


@pytest.mark.parametrize("change", [{("N1", "w"): 11.0, ("N2", "w"): 11.0}, {("RN", "l"): 8.0, ("RP", "l"): 8.0}])
def test_one_size_moves_the_box(first_cut, change):
    before, after = placement.place(first_cut).box, placement.place(altered(first_cut, change)).box
    assert before != after


# The dn and dp risers are centred on the input row as far apart as the
# latch's contact columns, so a latch of 10 um gates over a row of short
# ones puts the dn riser's jog near the cell's left edge: 5 nm inside it
# with input gates of 0.82 um, and 25 nm past it with gates of 0.81 um.
@pytest.mark.parametrize("input_l, refused", [(0.82, False), (0.81, True)])
def test_wires_inside_the_box(input_l, refused):
    with open(ROOT / "sizing" / "comparator.toml", "rb") as file:
        sizing = tomllib.load(file)
    sizing = altered(sizing, {("N1", "l"): input_l, ("N2", "l"): input_l, ("P1", "l"): 10.0, ("P2", "l"): 10.0})
    if refused:
        with pytest.raises(PlacementError, match=r"net dn reaches \(-0.055, .* past the cell's box of \(-0.03, -0.03\)"):
            placement.place(sizing)
    else:
        assert placement.place(sizing).box.left == -30
