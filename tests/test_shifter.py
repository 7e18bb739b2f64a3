# ----------------------------------------------------------------------------
# test_shifter.py    level-shifter stage window and its inputs
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT, built
from fenland_sizer import kit, lookup, shifter, tables

SMALL = CASES / "tables"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
NMOS = "sg13_lv_nmos"

# The test tables hold only the lv devices at tt and ff, 27 C. The shifter
# load is raised, so that a stage drops a few hundred mV on them.
LOAD = 1e-11
SHARE = 1000


@pytest.fixture(scope="module")
def small():
    return lookup.Tables(SMALL)


@pytest.fixture(scope="module")
def full():
    built("build/tables/sg13_hv_nmos.npz")
    return lookup.Tables(ROOT / "build" / "tables")


def operating(corners=(("tt", 27.0), ("ff", 27.0)), vrefs=(0.5, 0.6)):
    return shifter.Operating(1.2, 1e3, tuple(corners), tuple(vrefs), 300e-15)


LATCH = shifter.Latch(shifter.Part(NMOS, 9.0, 1.0), 270e-15)
SHIFTER = shifter.Part(NMOS, 0.3, 2.0)


def small_window(small, **options):
    options = {"passer": SHIFTER, "load": LOAD, "static_share": SHARE, "margin": 0.1, **options}
    setting = options.pop("operating", operating())
    return shifter.window(small, LATCH, SHIFTER, setting, **options)


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------

def headroom_margin(small, stages):
    """The margin at which the headroom of the tightest corner allows exactly stages."""
    result = small_window(small, margin=0.0)
    return min(row.high_levels[stages] - row.pass_threshold for row in result.corners)


def test_window_just_open_and_just_closed_on_headroom(small):
    least = small_window(small, margin=0.0).low
    edge = headroom_margin(small, least)

    opened = small_window(small, margin=edge - 0.001)
    assert opened.open and opened.stages == least == opened.high

    closed = small_window(small, margin=edge + 0.001)
    assert not closed.open and closed.high == least - 1
    assert "allows at most" in closed.closed_by
    with pytest.raises(shifter.EmptyWindow, match="losing node at ff 27 C"):
        closed.stages


def test_window_just_open_and_just_closed_on_the_losing_node(small):
    reference = small_window(small, margin=0.0)
    count = reference.low
    corner, temp, vref, _, _ = reference.low_set_by
    row = next(item for item in reference.corners if item.corner == corner)
    level = row.losing[vref][count - 2]

    # The static current at which the shifter turns on at the level that
    # one stage fewer would leave, a little either side of it
    current = small.lookup("id", NMOS, corner, temp, SHIFTER.l, level, 1.2, 0.0, SHIFTER.w)
    unit = 300e-15 / (0.6 * 0.5e-3)
    above = small_window(small, margin=0.0, static_share=current * 1.05 / unit)
    below = small_window(small, margin=0.0, static_share=current * 0.95 / unit)
    assert above.low == count - 1
    assert below.low == count


def test_headroom_closed_below_one_stage_names_the_corner(small):
    result = small_window(small, margin=0.9)
    assert result.high == 0 and not result.open
    assert result.closed_by.startswith("headroom at tt 27 C: one stage")
    with pytest.raises(shifter.EmptyWindow, match="headroom at tt 27 C"):
        result.stages


# ----------------------------------------------------------------------------
# Corners that set the bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(("tt", 27.0), ("ff", 27.0)), (("ff", 27.0), ("tt", 27.0))])
def test_bounds_set_by_the_right_corner_in_either_order(small, order):
    result = small_window(small, operating=operating(corners=order))

    # tt has the higher threshold, so the larger drop, and ff leaks more
    highs = {row.corner: row.high_levels[1] - row.pass_threshold for row in result.corners}
    assert highs["tt"] < highs["ff"]
    assert result.high_set_by[0] == "tt"
    assert result.low_set_by[:3] == ("ff", 27.0, 0.6)


@pytest.mark.parametrize("vrefs", [(0.5, 0.6), (0.6, 0.5)])
def test_losing_bound_set_by_the_higher_vref_in_either_order(small, vrefs):
    result = small_window(small, operating=operating(vrefs=vrefs))
    assert result.low_set_by[2] == 0.6


def test_count_limit_is_named_when_no_count_keeps_the_shifter_off(small):
    result = small_window(small, margin=0.0, static_share=1e-3, max_stages=2)
    assert result.low is None and not result.open
    assert "no count up to 2 brings" in result.closed_by


def test_choose_takes_the_open_window_with_fewest_stages(small):
    closed = small_window(small, margin=0.9)
    wide = small_window(small, margin=0.0)
    assert shifter.choose([closed, wide]) is wide
    assert shifter.choose([wide, closed]) is wide
    assert shifter.choose([closed]) is closed
    with pytest.raises(shifter.WindowError):
        shifter.choose([])


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        shifter.window(lookup.Tables(tmp_path), LATCH, SHIFTER, operating())


def test_pmos_shifter_and_short_length_are_refused():
    with pytest.raises(shifter.WindowError, match="must be an NMOS"):
        shifter.Part("sg13_lv_pmos", 0.3, 0.13)
    with pytest.raises(shifter.WindowError, match="at least 0.45"):
        shifter.Part("sg13_hv_nmos", 0.3, 0.44)
    with pytest.raises(kit.KitError):
        shifter.Part("nokit_nmos", 0.3, 1.0)


def test_no_corner_or_vref_is_refused(small):
    with pytest.raises(shifter.WindowError, match="at least one corner"):
        small_window(small, operating=operating(vrefs=()))


def test_limits_are_read_from_the_specification():
    setting = shifter.Operating.from_limits(ROOT / "signoff" / "comparator.limits.toml")
    assert setting.vdd == 1.2 and len(setting.corners) == 10
    assert ("ss", 0.0) in setting.corners and ("ff", 85.0) in setting.corners
    assert setting.vrefs[0] == 0.65 and setting.vrefs[-1] == 1.0
    assert setting.energy_limit == pytest.approx(300e-15)


@pytest.mark.parametrize("text, message", [
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nprocess = 'tt'\nvdd = 1.2\n", "lacks process, temp or vdd"),
    ("[[corner]]\nprocess = 'tt'\ntemp = 0\nvdd = 1.2\n", "decision_vref_range"),
    ("[[corner\n", "not valid TOML"),
])
def test_garbled_limits_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(shifter.WindowError, match=message):
        shifter.Operating.from_limits(path)


def test_missing_limits_and_sizing_are_refused(tmp_path):
    with pytest.raises(shifter.WindowError, match="cannot be read"):
        shifter.Operating.from_limits(tmp_path / "none.toml")
    with pytest.raises(shifter.WindowError, match="cannot be read"):
        shifter.Latch.from_sizing(tmp_path / "none.toml")
    path = tmp_path / "sizing.toml"
    path.write_text("[device.N2]\nmodel = 'sg13_hv_nmos'\nw = 9.0\nl = 2.5\n")
    with pytest.raises(shifter.WindowError, match="N1 and CS"):
        shifter.Latch.from_sizing(path)


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def test_drop_of_one_stage_against_ngspice(full, tmp_path):
    part = shifter.Part("sg13_hv_nmos", 0.3, 0.45)
    current = shifter.Operating.from_limits(ROOT / "signoff" / "comparator.limits.toml").shifter_current()
    assert current == pytest.approx(24e-12)
    predicted = shifter.follower_level(full, part, "ss", 0, 1.2, 1.2, current)
    simulated = shifter.simulated_follower(kit.Kit(), part, "ss", 0, 1.2, 1.2, current, tmp_path)
    assert 0.3 < 1.2 - simulated < 0.9
    assert abs(predicted - simulated) < 0.030


def test_source_level_against_ngspice(full, tmp_path):
    latch = shifter.Latch.from_sizing(ROOT / "sizing" / "comparator.toml")
    setting = shifter.Operating.from_limits(ROOT / "signoff" / "comparator.limits.toml")
    predicted = shifter.source_at_peak(full, latch, setting, "ff", 85, 1.0)
    simulated = shifter.simulated_source(kit.Kit(), "ff", 85, 1.0, tmp_path, NETLIST,
                                         ROOT / "benches" / "probes" / "levels.sp")
    assert 0.5 < simulated < 1.0
    assert abs(predicted - simulated) < 0.030


def test_log_without_the_figure_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run_ngspice", lambda *arguments: "v(d) = 1.2\nv(s) = \n")
    with pytest.raises(kit.SimulationError, match="printed no v\\(s\\)"):
        shifter.simulated_follower(kit.Kit(), SHIFTER, "tt", 27, 1.2, 1.2, 1e-11, tmp_path)
    with pytest.raises(kit.SimulationError, match="printed no s_180"):
        shifter.simulated_source(kit.Kit(), "tt", 27, 0.8, tmp_path, NETLIST,
                                 ROOT / "benches" / "probes" / "levels.sp")


def test_figures_are_read_by_name_and_garbled_values_left_out():
    log = "v(s) = 0.61\nsense_v = 1.2.3\nlow_v = nan\nhigh_v = 1.1\nhigh_v = 1.2e0\nnote: x = y\n"
    assert kit.read_figures(log) == {"v(s)": 0.61, "high_v": 1.2}


def test_missing_levels_bench_is_refused(tmp_path):
    with pytest.raises(kit.SimulationError, match="cannot be read"):
        shifter.simulated_source(kit.Kit(), "tt", 27, 0.8, tmp_path, NETLIST,
                                 tmp_path / "levels.sp")


def test_bench_deck_points_the_bench_at_the_cell():
    deck = kit.bench_deck(kit.Kit(), ROOT / "build" / "benches" / "decide.spice",
                          NETLIST, "comparator_probe", "ss", 0, {"vref": 1.0})
    lines = deck.splitlines()
    assert lines[0] == "* decide (comparator_probe, ss 0 C)"
    assert "xdut pc inp vref outp outn 0 comparator_probe" in lines
    assert lines[-2:] == [".param vref = 1.0", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1


@pytest.mark.parametrize("text, message", [("", "empty bench"),
                                           ("* title\nx1 pc inp vref outp outn 0 comparator\n.end\n", "no xdut line")])
def test_garbled_bench_is_refused(tmp_path, text, message):
    bench = tmp_path / "bench.sp"
    bench.write_text(text)
    with pytest.raises(kit.SimulationError, match=message):
        kit.bench_deck(kit.Kit(), bench, NETLIST, "comparator", "tt", 27, {})


def test_signed_off_cell_has_no_window(full):
    latch = shifter.Latch.from_sizing(ROOT / "sizing" / "comparator.toml")
    setting = shifter.Operating.from_limits(ROOT / "signoff" / "comparator.limits.toml")
    result = shifter.window(full, latch, shifter.Part("sg13_hv_nmos", 0.3, 0.45), setting)
    assert not result.open
    assert result.high == 0 and result.high_set_by[:2] == ("ss", 0.0)
    assert result.low_set_by[:3] == ("ff", 85.0, 1.0)
