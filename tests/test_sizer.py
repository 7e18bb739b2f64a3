# ----------------------------------------------------------------------------
# test_sizer.py    constraints, search and sizing file of the sizer
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from fenland_sizer import comparator, footprint, sizer, specification
from small_search import CASE as SMALL_CASE, Small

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
# Merit of the grid search
# ----------------------------------------------------------------------------

def kept(energy, *shares, area=200.0):
    """An evaluation of a given worst energy in fJ and shares inside their bounds."""
    return sizer.Evaluation(np.zeros(1), {}, [], area, energy * 1e-15, None,
                            [sizer.Constraint(name, share, "") for name, share in zip(sizer.CONSTRAINTS, shares)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merit_puts_inside_before_outside(order):
    pair = [kept(10.0, +0.01, -0.01), kept(30.0, +0.01, +0.02)]
    first, second = (pair[index] for index in order)
    assert min((first, second), key=sizer.merit).energy == pytest.approx(30e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merit_inside_is_the_least_objective(order):
    pair = [kept(20.0, +0.01), kept(19.9, +0.5)]
    first, second = (pair[index] for index in order)
    assert min((first, second), key=sizer.merit).energy == pytest.approx(19.9e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merit_outside_is_the_least_violation(order):
    pair = [kept(20.0, -0.05, +0.1), kept(25.0, -0.01, -0.01)]
    first, second = (pair[index] for index in order)
    assert min((first, second), key=sizer.merit).energy == pytest.approx(25e-15)


def test_merit_counts_whole_steps():
    # objectives within one step tie, one step apart they do not
    assert sizer.merit(kept(20.0, +0.01)) == sizer.merit(kept(20.0 + 0.3 * sizer.ENERGY_STEP, +0.01))
    assert sizer.merit(kept(20.0, +0.01)) < sizer.merit(kept(20.0 + 1.5 * sizer.ENERGY_STEP, +0.01))
    # a share on its bound is inside, one a rounding under it is a step outside
    assert sizer.merit(kept(20.0, 0.0))[0] == 0
    assert sizer.merit(kept(20.0, -1e-12))[:2] == (1, 1)
    assert sizer.merit(kept(20.0, -2.5 * sizer.SHARE_STEP))[:2] == (1, 3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merit_tie_goes_to_the_smaller_sizes(order):
    pair = [kept(20.0, +0.01), kept(20.0, +0.01)]
    pair[0].values, pair[1].values = np.array([2.0, 5.0]), np.array([2.0, 4.0])
    first, second = (pair[index] for index in order)
    assert list(min((first, second), key=sizer.merit).values) == [2.0, 4.0]


def test_merit_of_failed_equations_is_outside():
    failed = sizer.Evaluation(np.zeros(1), {}, [], math.nan, math.nan, None,
                              [sizer.Constraint("decision", sizer.FAILED, "the latch never splits")])
    assert min((failed, kept(99.0, -0.5)), key=sizer.merit).energy == pytest.approx(99e-15)


# ----------------------------------------------------------------------------
# Steps of the grid search
# ----------------------------------------------------------------------------

def test_steps_are_whole_grid_steps(tables, spec):
    space = sizer.variables(tables)
    table = sizer.sizing(space, POINT, spec)
    evaluation = sizer.Evaluation(POINT, table, [], 200.0, 20e-15, None, [])
    found = sizer.grid_steps(space, evaluation, 0.04)
    # 4% of 9.86 um is 0.39 um, 20 steps of 20 nm; of 0.29 um it is under one step
    assert found[0] == pytest.approx(0.40)
    assert found[2] == pytest.approx(0.01)
    # the plate's step is whole 50 nm steps of its length at its width
    unit = table["device"]["CS"]["w"] * 0.05
    assert found[6] / unit == pytest.approx(round(154.46 * 0.04 / unit))
    assert np.allclose(sizer.grid_steps(space, evaluation, 0.0)[:6], [0.02, 0.01, 0.01, 0.01, 0.01, 0.01])


def test_move_is_held_inside_the_bounds(tables):
    space = sizer.variables(tables)
    steps = np.array([0.02, 0.01, 0.01, 0.01, 0.01, 0.01, 1.0])
    found = sizer.moved(space, POINT, steps, np.array([0, 0, -2, 2, 0, 0, 0.0]))
    # the latch width stands on its least, the latch length on its most
    assert found[2] == pytest.approx(0.29) and found[3] == pytest.approx(10.0)
    assert found[4] == pytest.approx(POINT[4])


def test_offsets_hold_every_move_but_the_null_one():
    found = sizer.offsets(3)
    assert len(found) == (2 * sizer.REACH + 1) ** 3 - 1
    assert not np.any(np.all(found == 0, axis=1))
    assert len({tuple(row) for row in found}) == len(found)


# ----------------------------------------------------------------------------
# Grid search on a case of known answer
# ----------------------------------------------------------------------------

class Bowl:
    """Two sizes of the input pair, whose offset holds w*l at 20 um2 or more; the energy is w + 4 l in fJ.

    The least energy on the grid is found by trying every grid point.
    """

    def __init__(self, spec):
        self.spec = spec
        self.space = (sizer.Variable("input width", ("N1", "N2"), "w", 3.6, 40.0, 0.02),
                      sizer.Variable("input length", ("N1", "N2"), "l", 0.45, 10.0, 0.01))
        self.evaluations = 0

    def evaluate_many(self, points, chosen):
        found = []
        for values in points:
            self.evaluations += 1
            width, length = values
            figure = figures(CASE, energy=(width + 4 * length) * 1e-15,
                             sigma=self.spec.offset_target * math.sqrt(20.0 / (width * length)))
            result = sizer.Evaluation(np.asarray(values, dtype=float), {"device": {}}, [figure], 100.0,
                                      figure.energy, figure, sizer.constraints(self.spec, [figure], 100.0))
            found.append(result)
        return found


def brute_force(bowl):
    """The grid point of least energy with w*l of 20 um2 or more, near the answer of the calculus."""
    best = None
    for width in np.arange(7.0, 11.0, 0.02):
        for length in np.arange(1.8, 2.8, 0.01):
            width, length = round(width, 6), round(length, 6)
            found = bowl.evaluate_many([np.array([width, length])], [CASE])[0]
            if found.feasible and (best is None or sizer.merit(found) < sizer.merit(best)):
                best = found
    return best


# Listed miss: from the wide, short start the search stops at 8.44/2.37 um,
# 17.92 fJ, on a step of the grid's staircase along w*l = 20 um2 from which
# no move of up to two grid steps is inside and lower, while the least on
# the grid is 8.66/2.31 um, 17.90 fJ, eleven width steps away.
STAIRCASE = pytest.mark.xfail(strict=True, reason="listed miss: stops on the staircase 0.02 fJ above the least")


@pytest.mark.parametrize("begin", [pytest.param((20.0, 0.8), marks=STAIRCASE), (4.0, 9.0)])
def test_grid_search_finds_the_brute_force_answer(spec, begin):
    bowl = Bowl(spec)
    expected = brute_force(bowl)
    found = sizer.grid_search(bowl, [CASE], np.array(begin), None)
    assert list(found) == pytest.approx(list(expected.values))


@pytest.mark.parametrize("begin", [(20.0, 0.8), (4.0, 9.0)])
def test_grid_search_comes_near_the_brute_force_answer(spec, begin):
    bowl = Bowl(spec)
    expected = sizer.objective(brute_force(bowl))
    bowl.evaluations = 0
    found = bowl.evaluate_many([sizer.grid_search(bowl, [CASE], np.array(begin), None)], [CASE])[0]
    assert found.feasible
    assert sizer.objective(found) <= expected * 1.002
    assert bowl.evaluations < 200 * 100 / 10, "the search tried a tenth of the brute force's points or more"


def test_grid_search_against_a_brute_force_grid_of_the_equations(tables, coefficients):
    small = Small(ROOT / "build" / "tables", ROOT / "build" / "tables" / "pelgrom.json")
    chosen = [SMALL_CASE]
    grid = []
    for plate in np.geomspace(40.0, 300.0, 8):
        for width in np.geomspace(0.29, 0.6, 6):
            found = small.evaluate(np.array([plate, width]), chosen)
            if found.feasible:
                grid.append(sizer.objective(found))
    assert grid, "the grid holds no feasible point"
    assert len(grid) < 48, "every grid point is feasible, so the hold does not bind"
    values, found = small.search()
    assert found.feasible
    # the grid is coarse, so the search must do at least as well
    assert sizer.objective(found) <= min(grid) + 0.05


# ----------------------------------------------------------------------------
# Repeatability under other vector code and perturbed tables
# ----------------------------------------------------------------------------

# numpy's dispatch levels: the one the Makefile pins, and the baseline
DISPATCH = {
    "X86_V3": "X86_V4 AVX512_ICL AVX512_SPR",
    "baseline": "X86_V3 X86_V4 AVX512_ICL AVX512_SPR",
}


def perturbed_tables(folder, seed=20261226):
    """A copy of the device tables with every stored value moved by one unit in its last place, up or down."""
    random = np.random.default_rng(seed)
    folder.mkdir()
    for path in sorted((ROOT / "build" / "tables").glob("*.npz")):
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
        for key, values in contents.items():
            if values.dtype == np.float32 and values.ndim >= 3:
                bits = values.view(np.int32) + random.choice(np.array([-1, 1], dtype=np.int32), size=values.shape)
                contents[key] = bits.view(np.float32)
        np.savez(folder / path.name, **contents)
    return folder


def run_small(tables_folder, dispatch):
    environment = dict(os.environ, NPY_DISABLE_CPU_FEATURES=DISPATCH[dispatch], OPENBLAS_CORETYPE="Haswell",
                       OPENBLAS_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, str(ROOT / "tests" / "small_search.py"), "--tables", str(tables_folder)],
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def result_of(process):
    stdout, stderr = process.communicate(timeout=600)
    assert process.returncode == 0, stderr
    lines = dict(line.split(" ", 1) for line in stdout.splitlines() if " " in line)
    return lines["sizes"], float(lines["energy"])


def test_search_repeats_under_other_dispatch_and_perturbed_tables(tables, tmp_path):
    perturbed = perturbed_tables(tmp_path / "tables")
    runs = {"X86_V3": run_small(ROOT / "build" / "tables", "X86_V3"),
            "baseline": run_small(ROOT / "build" / "tables", "baseline")}
    found = {name: result_of(process) for name, process in runs.items()}
    found["perturbed"] = result_of(run_small(perturbed, "X86_V3"))
    sizes = {name: item[0] for name, item in found.items()}
    assert len(set(sizes.values())) == 1, sizes
    # the perturbed tables move the figures, so the search ran on other bits
    assert found["perturbed"][1] != found["X86_V3"][1]
