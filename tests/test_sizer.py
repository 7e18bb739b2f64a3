# ----------------------------------------------------------------------------
# test_sizer.py    constraints, search and sizing file of the sizer
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from fenland_sizer import comparator, footprint, sizer, specification

SPEC = ROOT / "specs" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SIGNOFF = ROOT / "signoff" / "comparator.toml"


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC, LIMITS, SIGNOFF)


CASE = sizer.Case("tt_0c", "tt", 0.0, 0.80)
OTHER = sizer.Case("ff_85c", "ff", 85.0, 0.65)


def figures(case=CASE, **values):
    """Figures of one case, each inside every bound unless given."""
    base = dict(energy=20e-15, hold=10.0, sigma=2.0e-3, high=1.2, low=1e-6, reset=1e-3, regeneration=50.0)
    return sizer.Figures(case, **(base | values))


def named(found, name):
    return next(item for item in found if item.name == name)


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# Each constraint just inside and just outside its bound: figure, inside, outside
EDGES = [
    ("offset_sigma", {"sigma": 2.8e-3 * 0.999}, {"sigma": 2.8e-3 * 1.001}),
    ("hold", {"hold": 1.5 * 1.001}, {"hold": 1.5 * 0.999}),
    ("regeneration", {"regeneration": 43.0 * 1.001}, {"regeneration": 43.0 * 0.999}),
    ("output_high", {"high": 1.05 * 1.001}, {"high": 1.05 * 0.999}),
    ("output_low", {"low": 0.1 * 0.999}, {"low": 0.1 * 1.001}),
    ("cs_reset", {"reset": 0.05 * 0.999}, {"reset": 0.05 * 1.001}),
]


@pytest.mark.parametrize("name, inside, outside", EDGES)
def test_constraint_just_inside_and_outside(spec, name, inside, outside):
    assert named(sizer.constraints(spec, [figures(**inside)], 100.0), name).value > 0
    beyond = named(sizer.constraints(spec, [figures(**outside)], 100.0), name)
    assert beyond.value < 0
    others = [item for item in sizer.constraints(spec, [figures(**outside)], 100.0) if item.name != name]
    assert all(item.value > 0 for item in others)


def test_area_just_inside_and_outside(spec):
    target = 0.98 * 250
    assert named(sizer.constraints(spec, [figures()], target * 0.999), "area").value > 0
    assert named(sizer.constraints(spec, [figures()], target * 1.001), "area").value < 0


def test_aim_pulls_every_bound_in(spec):
    relaxed = sizer.constraints(spec, [figures(sigma=2.8e-3 * 0.99)], 100.0)
    aimed = sizer.constraints(spec, [figures(sigma=2.8e-3 * 0.99)], 100.0, aim=sizer.AIM)
    assert named(relaxed, "offset_sigma").value > 0 > named(aimed, "offset_sigma").value


def test_constraint_names_the_case(spec):
    found = sizer.constraints(spec, [figures(), figures(OTHER, hold=1.4)], 100.0)
    assert "1.400 at ff_85c vref 0.65 V, factor 1.5" in named(found, "hold").shown


def test_failed_case_gives_one_failed_constraint(spec):
    broken = sizer.Figures(OTHER, *([math.nan] * 7), failure="the latch never splits")
    found = sizer.constraints(spec, [figures(), broken], 100.0)
    assert [item.name for item in found] == ["decision"]
    assert found[0].value < 0 and "ff_85c" in found[0].shown


def test_broken_constraint_is_named(spec):
    found = sizer.constraints(spec, [figures(sigma=3.5e-3), figures(OTHER, hold=1.2)], 100.0)
    result = sizer.Evaluation(POINT, {}, [], 100.0, 20e-15, None, found)
    with pytest.raises(sizer.SizingError, match=r"no sizing meets offset_sigma \(3\.500 mV at tt_0c vref 0\.80 V, "
                                                 r"target 2\.800 mV\); hold \(1\.200 at ff_85c"):
        sizer.verified(result)
    held = sizer.Evaluation(POINT, {}, [], 100.0, 20e-15, None, sizer.constraints(spec, [figures()], 100.0))
    assert sizer.verified(held) is held


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, largest, low, high", [
    ("energy", True, 20e-15, 30e-15),
    ("sigma", True, 2.0e-3, 2.5e-3),
    ("hold", False, 3.0, 2.0),
    ("regeneration", False, 50.0, 44.0),
    ("high", False, 1.2, 1.1),
])
def test_worst_is_picked_in_either_order(key, largest, low, high):
    first, second = figures(CASE, **{key: low}), figures(OTHER, **{key: high})
    assert sizer.worst([first, second], key, largest).case == OTHER
    assert sizer.worst([second, first], key, largest).case == OTHER


def test_regeneration_off_the_offset_vref_never_binds(spec):
    found = sizer.constraints(spec, [figures(), figures(OTHER, regeneration=math.inf)], 100.0)
    assert "50.00 at tt_0c vref 0.80 V" in named(found, "regeneration").shown


def test_worst_of_nothing_or_garbled_is_refused():
    with pytest.raises(sizer.SizingError, match="no case"):
        sizer.worst([], "energy")
    with pytest.raises(sizer.SizingError, match="energy at tt_0c vref 0.80 V is not a number"):
        sizer.worst([figures(energy=math.nan), figures(OTHER)], "energy")


def test_binding_cases_in_either_order():
    first, second = figures(CASE, energy=30e-15), figures(OTHER, hold=1.5)
    assert sizer.binding([first, second]) == [CASE, OTHER]
    assert sizer.binding([second, first]) == [CASE, OTHER]


# ----------------------------------------------------------------------------
# Sizing table and plate
# ----------------------------------------------------------------------------

POINT = np.array([9.86, 2.49, 0.29, 10.0, 0.63, 4.14, 154.46])


def test_sizing_table_of_a_point(tables, spec):
    table = sizer.sizing(sizer.variables(tables), POINT, spec)
    devices = table["device"]
    assert devices["N1"] == devices["N2"] and devices["N1"]["fingers"] == 2
    assert devices["P1"] == {"model": "sg13_lv_pmos", "w": 0.29, "l": 10.0, "fingers": 1}
    assert devices["N3"] == {"model": "sg13_hv_nmos", "w": 0.3, "l": 0.45, "fingers": 1}
    assert devices["CS"]["w"] * devices["CS"]["l"] == pytest.approx(154.46, rel=0.01)
    assert table["match"]["latch"] == {"devices": ["P1", "P2"], "dummies": 1}


def test_plate_fits_the_least_box(tables, spec):
    table = sizer.sizing(sizer.variables(tables), POINT, spec)
    chosen = footprint.footprint(table).area
    for width in (6.0, 25.0):
        table["device"]["CS"].update(w=width, l=round(154.46 / width / 0.05) * 0.05)
        assert footprint.footprint(table).area >= chosen


def test_plate_past_the_generator_is_refused(tables, spec):
    table = sizer.sizing(sizer.variables(tables), POINT, spec)
    with pytest.raises(footprint.FootprintError, match="no plate"):
        sizer.fit(table, 31.0 * 31.0)


def test_bounds_follow_the_generators_and_tables(tables):
    space = {variable.name: variable for variable in sizer.variables(tables)}
    assert space["latch width"].low == pytest.approx(0.29)
    assert space["reset width"].low == pytest.approx(0.29)
    assert space["input width"].low == pytest.approx(3.6)
    assert space["latch length"].high == pytest.approx(10.0)
    assert space["reset length"].low == pytest.approx(0.45)
    assert space["plate area"].high == pytest.approx(900.0)


@pytest.mark.parametrize("value, expected", [(0.294, 0.29), (0.296, 0.3), (0.1, 0.15), (12.0, 4.0)])
def test_snap_to_grid_within_bounds(value, expected):
    variable = sizer.Variable("latch width", ("P1", "P2"), "w", 0.15, 4.0, 0.01)
    assert variable.snap(value) == pytest.approx(expected)


def test_sizing_file_reads_back(tmp_path, tables, spec):
    table = sizer.sizing(sizer.variables(tables), POINT, spec)
    staged = {"count": "none", "nearest": "sg13_hv_nmos 0.3/2", "closed_by": 'headroom "at" ss 0 C'}
    path = tmp_path / "comparator.toml"
    sizer.write(table, staged, path, "specs/comparator.toml")
    text = path.read_text()
    assert "Generated by 'fenland-sizer size specs/comparator.toml' (make sizing)." in text
    with open(path, "rb") as handle:
        read = tomllib.load(handle)
    assert read["device"] == table["device"]
    assert read["stages"]["count"] == "none"
    assert comparator.Cell.from_sizing(path)["P1"].w == pytest.approx(0.29)
    assert footprint.footprint(path).area == pytest.approx(footprint.footprint(table).area)


# ----------------------------------------------------------------------------
# Search against a brute-force grid
# ----------------------------------------------------------------------------

class Small:
    """The sizer's problem with two free sizes, the plate and the latch width, at one case.

    The rest is held at POINT, and every constraint but the hold is lifted,
    so the least energy is set by the hold alone.
    """

    FREE = (6, 2)

    def __init__(self, tables, coefficients, spec):
        lifted = dataclasses.replace(spec, offset_target=1.0, area_target=math.inf)
        self.problem = sizer.Problem(tables, coefficients, lifted, ROOT / "build" / "tables", steps=90)
        full = self.problem.space
        self.space = tuple(dataclasses.replace(full[index], low=low, high=high)
                           for index, (low, high) in zip(self.FREE, ((40.0, 300.0), (0.29, 0.6))))
        self.evaluations = 0

    def evaluate(self, values, chosen, aim=0.0):
        self.evaluations += 1
        point = POINT.copy()
        for index, value in zip(self.FREE, values):
            point[index] = value
        return self.problem.evaluate(point, chosen, aim)


def test_search_against_a_brute_force_grid(tables, coefficients, spec):
    small = Small(tables, coefficients, spec)
    chosen = [OTHER]
    grid = []
    for plate in np.geomspace(40.0, 300.0, 8):
        for width in np.geomspace(0.29, 0.6, 6):
            found = small.evaluate(np.array([plate, width]), chosen, sizer.AIM)
            if found.feasible:
                grid.append(sizer.objective(found))
    assert grid, "the grid holds no feasible point"
    start = np.log([300.0, 0.29])
    point = sizer.Search(small, chosen, None).least_energy(start)
    found = small.evaluate(np.exp(point), chosen, sizer.AIM)
    assert found.feasible
    assert len(grid) < 48, "every grid point is feasible, so the hold does not bind"
    # the grid is coarse, so the search must do at least as well
    assert sizer.objective(found) <= min(grid) + 0.05


def test_values_read_back_from_a_sizing_table(tables, spec):
    space = sizer.variables(tables)
    found = sizer.values(space, sizer.sizing(space, POINT, spec))
    assert found[:-1] == pytest.approx(POINT[:-1])
    # the plate is fitted on the grid, within a grid step of each side
    assert found[-1] == pytest.approx(POINT[-1], rel=0.01)


# ----------------------------------------------------------------------------
# Best kept point
# ----------------------------------------------------------------------------

class Kept:
    """A problem whose evaluations are given in advance, point by point."""

    def __init__(self, space, given):
        self.space = space
        self.given = given

    def evaluate(self, values, chosen, aim=0.0):
        return self.given[round(float(values[0]), 6)]


def kept(energy, share):
    """An evaluation of a given worst energy in fJ and least share inside a bound."""
    return sizer.Evaluation(np.zeros(1), {}, [], 200.0, energy * 1e-15, None,
                            [sizer.Constraint("hold", share, "")])


SPACE = (sizer.Variable("input width", ("N1", "N2"), "w", 1.0, 10.0, 0.01),)


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_best_is_the_least_energy_inside(order):
    given = {2.0: kept(20.0, +0.01), 3.0: kept(18.0, +0.02), 4.0: kept(10.0, -0.01)}
    search = sizer.Search(Kept(SPACE, given), [CASE], None)
    for value in order + (4.0,):
        search.evaluate(np.log([value]))
    # the point of 10 fJ is outside, so it is not taken however low its energy
    assert math.exp(search.best()[0]) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_best_outside_is_the_least_violation(order):
    given = {2.0: kept(20.0, -0.05), 3.0: kept(25.0, -0.01)}
    search = sizer.Search(Kept(SPACE, given), [CASE], None)
    for value in order:
        search.evaluate(np.log([value]))
    assert math.exp(search.best()[0]) == pytest.approx(3.0)


def test_best_of_a_tie_is_the_first_evaluated():
    given = {2.0: kept(20.0, +0.01), 3.0: kept(20.0, +0.01)}
    search = sizer.Search(Kept(SPACE, given), [CASE], None)
    for value in (3.0, 2.0):
        search.evaluate(np.log([value]))
    assert math.exp(search.best()[0]) == pytest.approx(3.0)


def test_violation_is_the_sum_of_the_shares_outside():
    found = sizer.Evaluation(np.zeros(1), {}, [], 200.0, 20e-15, None,
                             [sizer.Constraint("hold", -0.02, ""), sizer.Constraint("area", -0.01, ""),
                              sizer.Constraint("offset_sigma", +0.5, "")])
    assert sizer.violation(found) == pytest.approx(0.03)


def test_feasibility_search_reaches_inside_from_outside(tables, coefficients, spec):
    small = Small(tables, coefficients, spec)
    # the widest latch PMOS and the least plate: the hold factor is not met
    start = np.log([40.0, 0.6])
    assert not small.evaluate(np.exp(start), [OTHER], sizer.AIM).feasible
    point = sizer.Search(small, [OTHER], None).feasible(start)
    assert small.evaluate(np.exp(point), [OTHER], sizer.AIM).feasible
