# ----------------------------------------------------------------------------
# test_window.py    metastable window bench and the listed offset cases
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from conftest import CASES, run_bench
from fenland_sizer import schematic

# last step of each edge's bisection over plus and minus 3 mV (uV)
LAST_STEP_UV = 6000.0 / 2**schematic.EDGE_STEPS
FIGURES = ("high_edge_uv", "low_edge_uv", "window_uv", "trip_uv")
LISTED = CASES / "window" / "listed.toml"


def load_listed():
    """The generator of the listed cases, which lives beside its file and is no package."""
    spec = importlib.util.spec_from_file_location("listed", LISTED.with_suffix(".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


listed = load_listed()


def edges(low_uv, high_uv):
    return {"standin_low": f"{low_uv}u", "standin_high": f"{high_uv}u"}


def no_figure(figures):
    return not any(name in figures for name in FIGURES)


# ----------------------------------------------------------------------------
# Edges, width and trip point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low_uv, high_uv", [(425.85, 438.35), (-1236.15, -1232.85), (-0.02, 0.07)])
def test_window_recovers_edges_width_and_trip(tmp_path, low_uv, high_uv):
    figures, log = run_bench(tmp_path, "window", "metastable.spice", edges(low_uv, high_uv))
    assert figures["high_edge_uv"] == pytest.approx(high_uv, abs=LAST_STEP_UV), log
    assert figures["low_edge_uv"] == pytest.approx(low_uv, abs=LAST_STEP_UV), log
    assert figures["window_uv"] == pytest.approx(high_uv - low_uv, abs=LAST_STEP_UV), log
    assert figures["trip_uv"] == pytest.approx((high_uv + low_uv) / 2, abs=LAST_STEP_UV), log


def test_window_of_a_sharp_decision_is_under_one_step(tmp_path):
    figures, log = run_bench(tmp_path, "window", "metastable.spice", edges(-1.234, -1.234))
    assert 0 <= figures["window_uv"] <= LAST_STEP_UV, log
    assert figures["trip_uv"] == pytest.approx(-1.234, abs=LAST_STEP_UV), log


# ----------------------------------------------------------------------------
# Ends of the search
# ----------------------------------------------------------------------------

# 0.1 uV inside or outside plus and minus 3 mV
@pytest.mark.parametrize("low_uv, high_uv, refused", [
    (-10.0, 2999.9, None),
    (-10.0, 3000.1, "gave no high decision"),
    (-2999.9, 10.0, None),
    (-3000.1, 10.0, "gave no low decision"),
])
def test_window_edge_at_the_end_of_the_search(tmp_path, low_uv, high_uv, refused):
    figures, log = run_bench(tmp_path, "window", "metastable.spice", edges(low_uv, high_uv))
    if refused:
        assert no_figure(figures), log
        assert refused in log
    else:
        assert figures["window_uv"] == pytest.approx(high_uv - low_uv, abs=LAST_STEP_UV), log


# A trip point near 4.15 mV, as of fs_85c sample 20270123, with the search
# about the default centre and about 4.131 mV, 0.1 uV inside or outside
# plus and minus 3 mV of it
CENTRE_UV = 4131.0


@pytest.mark.parametrize("low_uv, high_uv, centre_uv, refused", [
    (4148.9, 4149.2, 0.0, "gave no high decision"),
    (4148.9, 4149.2, CENTRE_UV, None),
    (4121.0, CENTRE_UV + 2999.9, CENTRE_UV, None),
    (4121.0, CENTRE_UV + 3000.1, CENTRE_UV, "gave no high decision"),
    (CENTRE_UV - 2999.9, 4141.0, CENTRE_UV, None),
    (CENTRE_UV - 3000.1, 4141.0, CENTRE_UV, "gave no low decision"),
])
def test_window_search_about_its_centre(tmp_path, low_uv, high_uv, centre_uv, refused):
    params = edges(low_uv, high_uv) | {"centre_v": f"{centre_uv}u"}
    figures, log = run_bench(tmp_path, "window", "metastable.spice", params)
    if refused:
        assert no_figure(figures), log
        assert refused in log
    else:
        assert figures["high_edge_uv"] == pytest.approx(high_uv, abs=LAST_STEP_UV), log
        assert figures["low_edge_uv"] == pytest.approx(low_uv, abs=LAST_STEP_UV), log


def test_window_undecided_ends_give_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "window", "undecided.spice")
    assert no_figure(figures), log
    assert "gave no low decision" in log and "gave no high decision" in log


def test_window_ends_of_the_wrong_sign_give_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "window", "swapped.spice")
    assert no_figure(figures), log
    assert "gave no low decision" in log and "gave no high decision" in log


@pytest.mark.parametrize("swing, valid", [(0.96 / 1.2, True), (0.94 / 1.2, False)])
def test_window_decision_threshold(tmp_path, swing, valid):
    figures, log = run_bench(tmp_path, "window", "partial.spice", {"standin_swing": swing})
    assert no_figure(figures) != valid, log
    if valid:
        assert figures["trip_uv"] == pytest.approx(1234.0, abs=0.01), log


def test_window_new_draw_between_runs_gives_no_figure(tmp_path):
    # without the seed option, every reset draws the kit's mismatch again
    figures, log = run_bench(tmp_path, "window", "metastable.spice", seed=False, section="mos_tt_mismatch")
    assert no_figure(figures), log
    assert "drew a new mismatch sample" in log


def test_window_kept_draw_gives_figure(tmp_path):
    figures, log = run_bench(tmp_path, "window", "metastable.spice", section="mos_tt_mismatch")
    assert figures["window_uv"] == pytest.approx(10.0, abs=LAST_STEP_UV), log


def test_window_garbled_cell_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "window", "garbled.spice")
    assert no_figure(figures), log


# ----------------------------------------------------------------------------
# Listed cases of the offset search
# ----------------------------------------------------------------------------

# half the last interval of the search of 10 steps (mV)
COARSE_MV = schematic.WINDOW * 1e3 / 2**schematic.STEPS


def listed_cases(with_step):
    """The listed cases with a step without a decision, or the named ones that give a figure."""
    try:
        found = listed.read(LISTED)
    except listed.ListedError as error:
        return [pytest.param(str(error), id="unreadable")]
    params = []
    for case in found:
        if ("step" in case) != with_step:
            continue
        name = f"{case['corner']}-{case['seed']}-{case['sample']}"
        marks = ()
        if with_step and not case["explained"]:
            marks = pytest.mark.xfail(strict=True, reason=(
                f"listed miss: step {case['step']} at {case['step_uv']} uV lies {case['distance_uv']} uV from "
                f"the sample's own trip point, {case['trip_uv']} uV, outside its window of {case['window_uv']} uV"))
        params.append(pytest.param(case, id=name, marks=marks))
    return params


@pytest.mark.parametrize("case", listed_cases(with_step=True))
def test_listed_step_lies_inside_its_own_window(case):
    if isinstance(case, str):
        pytest.fail(case)
    assert listed.explained(case["distance_uv"], case["window_uv"]), case


@pytest.mark.parametrize("case", listed_cases(with_step=False))
def test_listed_named_sample_gives_a_figure(case):
    if isinstance(case, str):
        pytest.fail(case)
    assert case["offset_mv"] == pytest.approx(case["offset_10_mv"], abs=COARSE_MV), case


def test_listed_file_reads():
    assert listed.read(LISTED)


def test_listed_file_holds_every_named_sample_with_a_figure():
    figures = {(case["corner"], case["seed"], case["sample"]) for case in listed.read(LISTED) if "step" not in case}
    assert figures == set(listed.NAMED)


def test_listed_missing_file_is_refused(tmp_path):
    with pytest.raises(listed.ListedError, match="no such file"):
        listed.read(tmp_path / "listed.toml")


CASE = """[[case]]
corner         = "ss_0c"
seed           = 0
sample         = 10
steps          = 14
offset_10_mv   = -0.673828125
step           = 12
step_uv        = -681.152
sense_v        = 0.8750634
high_edge_uv   = -681.123555
low_edge_uv    = -681.418955
window_uv      = 0.295401
trip_uv        = -681.271255
distance_uv    = 0.119255
explained      = true
offset_command = "signoff sim signoff/comparator.toml offset --corner ss_0c"
window_command = "signoff sim signoff/comparator.toml window --at vref=0.8 --corner ss_0c --samples 29"
"""


@pytest.mark.parametrize("old, new, error", [
    ("[[case]]", "[[case]", "Expected"),
    ("[[case]]", "[[other]]", "no \\[\\[case\\]\\]"),
    ('corner         = "ss_0c"\n', "", "lacks corner"),
    ("step           = 12\n", "", "lacks offset_mv"),
    ("window_command", "command", "lacks window_command"),
    ("distance_uv    = 0.119255\n", "", "lacks distance_uv"),
    ("sense_v        = 0.8750634", 'sense_v = "0.875"', "sense_v"),
    ("window_uv      = 0.295401", "window_uv = nan", "window_uv"),
    ("explained      = true", "explained = 1", "explained"),
    ("window_uv      = 0.295401", "window_uv = 0.2953", "window_uv = 0.2953, but"),
    ("trip_uv        = -681.271255", "trip_uv = -681.2712", "trip_uv = -681.2712, but"),
    ("distance_uv    = 0.119255", "distance_uv = 0.1193", "distance_uv = 0.1193, but"),
    ("explained      = true", "explained = false", "does not follow"),
])
def test_listed_garbled_file_is_refused(tmp_path, old, new, error):
    path = tmp_path / "listed.toml"
    path.write_text(CASE)
    assert listed.read(path)
    path.write_text(CASE.replace(old, new, 1))
    with pytest.raises(listed.ListedError, match=error):
        listed.read(path)


# 0.1 uV window: half of it is 50 nV
@pytest.mark.parametrize("distance_uv, inside", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_listed_half_window_limit(distance_uv, inside):
    assert listed.explained(distance_uv, 0.1) == inside


# ----------------------------------------------------------------------------
# Replay of the run logs
# ----------------------------------------------------------------------------

SENTINEL = "-1.6061e-08"


def offset_log(path, senses, said=(), figure=None, steps=None, sentinel=SENTINEL):
    """A run log of the offset bench with these senses, in the lines that the replay reads."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"vsentinel#branch                   {sentinel}"]
    for sense in senses:
        lines += [f"steps {steps or len(senses)}", f"vp = {max(sense, 0.0):e}", f"vn = {max(-sense, 0.0):e}"]
    lines += [f"offset: step {index} at {middle:g} V gave no decision sense {sense:g} V" for index, middle, sense in said]
    if figure is not None:
        lines.append(f"offset_mv = {figure:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def window_log(path, low_uv, high_uv, sentinel=SENTINEL):
    """A run log of the window bench with these edges."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = {"high_edge_uv": high_uv, "low_edge_uv": low_uv, "window_uv": high_uv - low_uv,
               "trip_uv": (high_uv + low_uv) / 2}
    lines = [f"vsentinel#branch                   {sentinel}"] + [f"{name} = {item:.12e}" for name, item in figures.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_listed_replay_finds_the_first_step_without_a_decision(tmp_path):
    said = [(1, -0.015, 0.5), (2, -0.015, 0.5)]
    log = offset_log(tmp_path / "run.log", [1.2, 0.5, 0.5], said)
    search = listed.read_search(log, 0.03, 0.95)
    assert search.offset_mv is None and search.steps == 3
    assert search.undecided == (1, pytest.approx(-0.015), pytest.approx(0.5))
    assert search.applied_v == -0.015


def test_listed_replay_gives_the_figure_of_the_log(tmp_path):
    log = offset_log(tmp_path / "run.log", [1.2, -1.2, 1.2], figure=-11.25)
    search = listed.read_search(log, 0.03, 0.95)
    assert search.offset_mv == -11.25 and search.undecided is None


@pytest.mark.parametrize("senses, said, figure, steps, error", [
    ([1.2, -1.2, 1.2], [], -11.0, None, "the replay -11.25 mV"),
    ([1.2, 0.5, 0.5], [(2, -0.015, 0.5)], None, None, "the replay at step 1"),
    ([1.2, 0.5, 0.5], [], None, None, "differ on a step without a decision"),
    ([1.2, -1.2, 1.2], [], None, None, "every step decided"),
    ([1.2, -1.2, 1.2], [], -11.25, 4, "not one pair for each of 4 steps"),
])
def test_listed_replay_refuses_a_garbled_log(tmp_path, senses, said, figure, steps, error):
    log = offset_log(tmp_path / "run.log", senses, said, figure, steps)
    with pytest.raises(listed.ListedError, match=error):
        listed.read_search(log, 0.03, 0.95)


def test_listed_replay_refuses_a_missing_log(tmp_path):
    with pytest.raises(listed.ListedError, match="no such run log"):
        listed.read_search(tmp_path / "run.log", 0.03, 0.95)


def test_listed_window_run_gives_its_edges(tmp_path):
    figures = listed.read_window(window_log(tmp_path / "run.log", -681.25, -681.125))
    assert figures == {"high_edge_uv": -681.125, "low_edge_uv": -681.25, "window_uv": 0.125, "trip_uv": -681.1875}


@pytest.mark.parametrize("text, error", [
    (None, "no such run log"),
    ("window: the end at 0.003 V gave no high decision sense 0 V\nwindow: no edges 1 faults\n", "gave no high decision"),
    ("high_edge_uv = 1.0\nlow_edge_uv = 0.5\nwindow_uv = 0.5\n", "no edges"),
    ("high_edge_uv = 1.0\nhigh_edge_uv = 1.0\nlow_edge_uv = 0.5\nwindow_uv = 0.5\ntrip_uv = 0.75\n", "printed twice"),
])
def test_listed_window_run_without_edges_is_refused(tmp_path, text, error):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(listed.ListedError, match=error):
        listed.read_window(log)


# ----------------------------------------------------------------------------
# Cases from the runs
# ----------------------------------------------------------------------------

def own_folder(tmp_path):
    return listed.Own(tmp_path / "own", "ss_0c", 0, 10)


def draw(tmp_path, low_uv, high_uv, sentinel=SENTINEL):
    """A draw of one sample whose search of 14 steps has no decision at -15 mV, and its own window run."""
    offset = tmp_path / "offset"
    offset_log(offset / "ss_0c_vref_0.8_sample_10" / "run.log", [1.2, -1.2, 1.2], figure=-11.25)
    offset_log(offset / "ss_0c_steps_14_vref_0.8_sample_10" / "run.log", [1.2, 0.5, 0.5],
               [(1, -0.015, 0.5), (2, -0.015, 0.5)])
    window_log(tmp_path / "own" / "spec" / "window" / "ss_0c_vref_0.8_sample_10" / "run.log", low_uv, high_uv, sentinel)
    return ((offset, 0, listed.OFFSET_SIM + " --corner {corner}"),)


@pytest.mark.parametrize("low_uv, high_uv, distance_uv, inside", [
    (-15000.0625, -14999.9375, 0.0, True),
    (-15000.1875, -15000.0625, 0.125, False),
])
def test_listed_case_against_its_own_window(tmp_path, low_uv, high_uv, distance_uv, inside):
    found = listed.cases(draw(tmp_path, low_uv, high_uv), (), (own_folder(tmp_path),), 0.03, 0.95)
    assert len(found) == 1
    case = found[0]
    assert (case["step"], case["step_uv"], case["offset_10_mv"]) == (1, -15000.0, -11.25)
    assert case["distance_uv"] == pytest.approx(distance_uv) and case["explained"] is inside
    assert case["window_command"] == listed.WINDOW_SIM + " --corner ss_0c --samples 10"


def test_listed_case_with_another_draw_is_refused(tmp_path):
    draws = draw(tmp_path, -15000.0625, -14999.9375, sentinel="-1.7e-08")
    with pytest.raises(listed.ListedError, match="mismatch draws differ"):
        listed.cases(draws, (), (own_folder(tmp_path),), 0.03, 0.95)


def test_listed_case_without_a_window_run_is_refused(tmp_path):
    draws = draw(tmp_path, -15000.0625, -14999.9375)
    with pytest.raises(listed.ListedError, match="no run of the window bench covers ss_0c sample 10"):
        listed.cases(draws, (), (listed.Own(tmp_path / "own", "ss_0c", 0, 9),), 0.03, 0.95)
    shutil.rmtree(tmp_path / "own")
    with pytest.raises(listed.ListedError, match="0 runs of ss_0c sample 10"):
        listed.cases(draws, (), (own_folder(tmp_path),), 0.03, 0.95)


def test_listed_window_run_of_another_draw():
    own = listed.Own(Path("own"), "fs_85c", 2027, 123, 0.004131)
    assert own.covers("fs_85c", 2027, 20270123)
    assert not own.covers("fs_85c", 2027, 20270124) and not own.covers("fs_85c", 0, 123)
    assert own.command() == listed.WINDOW_SIM + " --corner fs_85c --samples 123 --seed 2027 --at centre_v=0.004131"
