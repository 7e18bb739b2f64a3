# ----------------------------------------------------------------------------
# test_tables.py    device table sweep, lookup and grid limits
# ----------------------------------------------------------------------------

import shutil
import zipfile

import numpy as np
import pytest

from conftest import CASES, built
from fenland_sizer import cli, kit, lookup, tables

SMALL = CASES / "tables"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@pytest.fixture(scope="module")
def small():
    return lookup.Tables(SMALL)


def query(small, quantity="id", device=NMOS, corner="tt", temp=27, l=1.0, vgs=0.6, vds=0.6, vsb=0.0):
    return small.lookup(quantity, device, corner, temp, l, vgs, vds, vsb)


# ----------------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------------

# Each axis of the test grid: name, first and last point
EDGES = [("l", 0.13, 2.0), ("vgs", 0.0, 1.2), ("vds", 0.05, 1.2), ("vsb", 0.0, 1.2)]


@pytest.mark.parametrize("axis, low, high", EDGES)
def test_query_just_inside_each_end(small, axis, low, high):
    for value in (low, high):
        result = query(small, **{axis: value})
        assert np.isfinite(result) and result > 0


@pytest.mark.parametrize("axis, low, high", EDGES)
def test_query_just_past_each_end_is_refused(small, axis, low, high):
    for value in (low * 0.999 - 1e-4, high + 1e-3):
        with pytest.raises(tables.TableError, match="outside the grid"):
            query(small, **{axis: value})


def test_signed_bias_is_refused(small):
    with pytest.raises(tables.TableError, match="pass magnitudes"):
        query(small, device=PMOS, vgs=-0.6)


@pytest.mark.parametrize("change, message", [
    ({"corner": "xx"}, "no corner 'xx'"),
    ({"temp": 85}, "no temperature 85"),
    ({"quantity": "gmx"}, "unknown quantity"),
])
def test_unknown_condition_is_refused(small, change, message):
    with pytest.raises(tables.TableError, match=message):
        query(small, **change)


def test_unknown_device_is_refused(small):
    with pytest.raises(kit.KitError, match="unknown device"):
        query(small, device="sg13_lv_nmosx")


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        lookup.Tables(tmp_path).lookup("id", NMOS, "tt", 27, 1.0, 0.6, 0.6)


def test_truncated_table_is_refused(tmp_path):
    data = (SMALL / f"{NMOS}.npz").read_bytes()
    (tmp_path / f"{NMOS}.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="cannot be read"):
        lookup.DeviceTable(tmp_path / f"{NMOS}.npz")


def without_gmb(contents):
    del contents["gmb"]


def short_gm(contents):
    contents["gm"] = contents["gm"][..., :-1]


def unknown_kit(contents):
    contents["kit"] = np.array("nokit")


def infinite_id(contents):
    contents["id"][0, 0, 0, 0, 0, 3] = np.inf


@pytest.mark.parametrize("change, message", [
    (without_gmb, "lacks gmb"),
    (short_gm, "gm has shape"),
    (unknown_kit, "kit 'nokit'"),
    (infinite_id, "id holds values that are not finite"),
])
def test_garbled_table_is_refused(tmp_path, change, message):
    with np.load(SMALL / f"{NMOS}.npz") as data:
        contents = {key: data[key] for key in data.files}
    change(contents)
    np.savez(tmp_path / f"{NMOS}.npz", **contents)
    with pytest.raises(tables.TableError, match=message):
        lookup.DeviceTable(tmp_path / f"{NMOS}.npz")


def test_garbled_bytes_are_refused(tmp_path):
    (tmp_path / f"{NMOS}.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TableError, match="cannot be read"):
        lookup.DeviceTable(tmp_path / f"{NMOS}.npz")
    assert not zipfile.is_zipfile(tmp_path / f"{NMOS}.npz")


# ----------------------------------------------------------------------------
# Kit and grid
# ----------------------------------------------------------------------------

def test_made_up_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Kit("nokit")


def test_command_refuses_made_up_kit(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("change, message", [
    ({"corners": ["tt", "xx"]}, "corner 'xx'"),
    ({"lengths": {NMOS: [0.12, 1.0], PMOS: [0.13, 1.0]}}, "below the minimum"),
    ({"vds": [0.6, 0.3]}, "rise strictly"),
    ({"vds": [0.0, 0.3, 0.6, 1.2]}, "start above 0 V"),
])
def test_grid_check_refuses(change, message):
    grid = tables.Grid.from_toml(SMALL / "grid.toml")
    for key, value in change.items():
        setattr(grid, key, value)
    with pytest.raises(tables.TableError, match=message):
        grid.check(kit.Kit())


def test_grid_file_with_unknown_key_is_refused(tmp_path):
    (tmp_path / "grid.toml").write_text((SMALL / "grid.toml").read_text().replace("vgs_max", "vgs_top"))
    with pytest.raises(tables.TableError, match="unknown grid keys"):
        tables.Grid.from_toml(tmp_path / "grid.toml")


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def test_lookup_returns_grid_values_exactly(small):
    table = small[NMOS]
    stored = table.data["gm"][0, 0, 2, 1, 2, 6]
    assert query(small, "gm", l=1.0, vsb=0.3, vds=0.6, vgs=0.6) == pytest.approx(stored, rel=1e-5)


def test_scalar_call_gives_the_bits_of_the_public_call(small):
    table = small[NMOS]
    random = np.random.default_rng(5)
    for quantity in ("id", "gm", "vth", "ioff", "ioff_w"):
        spline = table._interpolator(quantity, "tt", 27.0)
        dimensions = len(spline.spline.t)
        for _ in range(20):
            point = [float(random.uniform(knots[3], knots[-4])) for knots in spline.spline.t][:dimensions]
            assert spline.scalar(point) == float(spline(np.array([point]))[0])


def test_scalar_and_array_lookups_agree(small):
    vgs = np.array([0.3, 0.6, 0.9])
    found = small.lookup("id", NMOS, "tt", 27, 1.0, vgs, 0.6)
    assert [query(small, "id", vgs=float(value)) for value in vgs] == list(found)


def test_derived_quantities(small):
    gm, current = query(small, "gm"), query(small, "id")
    assert query(small, "gm_id") == pytest.approx(gm / current, rel=1e-9)
    assert query(small, "id_w") == pytest.approx(current / 1.0, rel=1e-9)
    assert small.lookup("id", NMOS, "tt", 27, 1.0, 0.6, 0.6, 0.0, w=4.0) == pytest.approx(4 * current)
    assert small.lookup("vth", NMOS, "tt", 27, 1.0, 0.6, 0.6, 0.0, w=4.0) == pytest.approx(query(small, "vth"))


def test_polarity_is_from_the_device(small):
    # The PMOS carries less current at the same magnitudes, and both read positive.
    nmos, pmos = query(small, device=NMOS), query(small, device=PMOS)
    assert 0 < pmos < 0.5 * nmos
    assert query(small, "vth", device=PMOS) > query(small, "vth", device=NMOS)


def test_vgs_at_current_density_inverts_lookup(small):
    table = small[NMOS]
    density = query(small, "id_w", vgs=0.45)
    assert table.vgs_at(density, "tt", 27, 1.0, 0.6) == pytest.approx(0.45, abs=1e-5)


def test_vgs_at_density_past_the_sweep_is_refused(small):
    table = small[NMOS]
    top = query(small, "id_w", vgs=1.2)
    with pytest.raises(tables.TableError, match="outside the swept range"):
        table.vgs_at(top * 1.01, "tt", 27, 1.0, 0.6)
    with pytest.raises(tables.TableError, match="outside the swept range"):
        table.vgs_at(0.0, "tt", 27, 1.0, 0.6)


@pytest.mark.parametrize("conditions", [[("tt", 27), ("ff", 27)], [("ff", 27), ("tt", 27)]])
def test_extreme_picks_the_corner_in_either_order(small, conditions):
    bias = dict(l=1.0, vgs=0.4, vds=0.6)
    fast = small.lookup("id", NMOS, "ff", 27, **bias)
    typical = small.lookup("id", NMOS, "tt", 27, **bias)
    assert fast > typical
    assert small.extreme("id", NMOS, conditions, **bias) == ("ff", 27, pytest.approx(fast))
    assert small.extreme("id", NMOS, conditions, largest=False, **bias) == ("tt", 27, pytest.approx(typical))


def test_extreme_of_nothing_is_refused(small):
    with pytest.raises(tables.TableError, match="no corners"):
        small.extreme("id", NMOS, [], l=1.0, vgs=0.4, vds=0.6)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def test_sweep_rebuilds_the_test_tables(tmp_path):
    grid = tables.Grid.from_toml(SMALL / "grid.toml")
    tables.build(kit.Kit(), grid, tmp_path, jobs=2, work=tmp_path / "runs")
    for name in grid.devices:
        with np.load(SMALL / f"{name}.npz") as committed, np.load(tmp_path / f"{name}.npz") as fresh:
            assert sorted(committed.files) == sorted(fresh.files)
            for key in tables.STORED + tables.EDGE:
                np.testing.assert_allclose(fresh[key], committed[key], rtol=1e-5, err_msg=f"{name} {key}")


def test_sweep_at_and_just_over_budget(tmp_path, monkeypatch):
    grid = tables.Grid.from_toml(SMALL / "grid.toml")
    grid.devices = [NMOS]
    grid.corners = ["tt"]
    size = tables.build(kit.Kit(), grid, tmp_path / "first", jobs=1, work=tmp_path / "runs")
    monkeypatch.setattr(tables, "SIZE_LIMIT", size)
    assert tables.build(kit.Kit(), grid, tmp_path / "at", jobs=1, work=tmp_path / "runs") == size
    monkeypatch.setattr(tables, "SIZE_LIMIT", size - 1)
    with pytest.raises(tables.TableError, match="over the"):
        tables.build(kit.Kit(), grid, tmp_path / "over", jobs=1, work=tmp_path / "runs")


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(kit.SimulationError, match="ngspice failed"):
        kit.run_ngspice(kit.Kit(), tmp_path, "* broken\nx1 a b nosuchcell\n.op\n.end\n")


# ----------------------------------------------------------------------------
# Second opinion: the built tables against a fresh operating point
# ----------------------------------------------------------------------------

# A point off the grid on every axis, in moderate inversion
FRESH_POINT = dict(l=1.2, vgs=0.5125, vds=0.5, vsb=0.3)
FRESH_HV_POINT = dict(l=1.2, vgs=0.8125, vds=0.5, vsb=0.3)


def fresh_operating_point(tmp_path, name, corner, temp, l, vgs, vds, vsb):
    process_kit = kit.Kit()
    part = kit.device(name)
    sign = part.sign
    quantities = " ".join(f"@n.x1.{part.instance}[{quantity}]" for quantity in tables.OPERATING)
    deck = "\n".join([
        f"* fresh operating point of {name}",
        f".lib {process_kit.library(part.flavour)} mos_{corner}",
        f".temp {temp}",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b {name} w=1u l={l}u",
        "vg0 g0 0 0",
        f"vd0 d0 0 {sign * vds}",
        "vm0 d0 dm 0",
        f"x0 dm g0 0 b {name} w=1u l={l}u",
        ".control",
        "set num_threads=1",
        "op",
        f"print {quantities}",
        "print i(vm0)",
        ".endc",
        ".end",
    ]) + "\n"
    log = kit.run_ngspice(process_kit, tmp_path / name, deck)
    values = {}
    for line in log.splitlines():
        if " = " in line and (line.startswith("@n.x1") or line.startswith("i(vm0)")):
            key, number = line.split(" = ")
            name_part = key.split("[")[-1].rstrip("]") if "[" in key else "ioff"
            values[name_part] = abs(float(number))
    assert len(values) == len(tables.OPERATING) + 1, log
    return values


@pytest.mark.parametrize("name", list(kit.DEVICES))
def test_built_table_matches_fresh_operating_point(tmp_path, name):
    device_tables = lookup.Tables(built(tables.FOLDER))
    point = FRESH_HV_POINT if kit.device(name).flavour == "hv" else FRESH_POINT
    fresh = fresh_operating_point(tmp_path, name, "tt", 27, **point)
    for stored, operating in zip(tables.STORED, tables.OPERATING):
        value = device_tables.lookup(stored, name, "tt", 27, **point)
        assert value == pytest.approx(fresh[operating], rel=0.01), stored
    ioff = device_tables.lookup("ioff", name, "tt", 27, point["l"], 0.0, point["vds"], point["vsb"])
    assert ioff == pytest.approx(fresh["ioff"], rel=0.01)


# ----------------------------------------------------------------------------
# Accuracy report
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [([-0.05, 0.01, 0.02], 0), ([0.01, -0.05, 0.02], 1),
                                           ([0.02, 0.01, -0.05], 2)])
def test_error_summary_takes_the_largest_magnitude(errors, worst):
    median, p95, largest, where = tables.error_summary(errors)
    assert largest == pytest.approx(0.05) and where == worst
    assert median == pytest.approx(0.02)


@pytest.mark.parametrize("errors", [[], [0.01, float("nan")]])
def test_error_summary_of_garbled_errors_is_refused(errors):
    with pytest.raises(tables.TableError):
        tables.error_summary(errors)


def test_accuracy_of_the_test_tables(small, tmp_path):
    points, errors = tables.accuracy(kit.Kit(), small[NMOS], "tt", 27, tmp_path, count=20)
    assert len(points) == 20
    assert all(0.1 <= point["vgs"] <= 1.2 and 0.13 <= point["l"] <= 2.0 for point in points)
    # The coarse test grid is far from exact, but a factor of 2 would show.
    assert np.median(np.abs(errors["id"])) < 0.5
    assert np.median(np.abs(errors["vth"])) < 0.05


# The design review of the plan (finding R11) probed the lv NMOS off-current
# per um at ff 85 C and 1.2 V: it rises with length to 0.5 um and then falls.
# The hv NMOS of minimum length leaked 11 pA per um in the same probe.
@pytest.mark.parametrize("name, length, review", [
    ("sg13_lv_nmos", 0.13, 1.7e-9),
    ("sg13_lv_nmos", 0.5, 12.5e-9),
    ("sg13_lv_nmos", 2.0, 8.1e-9),
    ("sg13_lv_nmos", 5.0, 4.3e-9),
    ("sg13_hv_nmos", 0.45, 11e-12),
])
def test_built_off_current_matches_the_review_probe(name, length, review):
    device_tables = lookup.Tables(built(tables.FOLDER))
    assert device_tables.lookup("ioff", name, "ff", 85, length, 0.0, 1.2) == pytest.approx(review, rel=0.1)
