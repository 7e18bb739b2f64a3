# ----------------------------------------------------------------------------
# test_benches.py    the benches' own measurements on stand-ins
# ----------------------------------------------------------------------------

import pytest

from conftest import run_bench


# ----------------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------------

def test_energy_rc_load_matches_hand_loss(tmp_path):
    # 0.6 V of sine at 1 kHz into 1 MOhm and 10 pF: |I|^2 R / 2 over 1 ms
    figures, log = run_bench(tmp_path, "energy", "rc.spice")
    assert figures["net_fj"] == pytest.approx(707.0, rel=0.02), log


def test_energy_lone_capacitor_is_charged_and_returned(tmp_path):
    figures, log = run_bench(tmp_path, "energy", "cap.spice")
    assert figures["charged_fj"] >= 0.99 * 0.5 * 1e-12 * 1.2**2 * 1e15, log
    assert abs(figures["net_fj"]) < 1.0, log
    assert figures["recovered_ratio"] > 0.99, log


@pytest.mark.parametrize("standin", ["gated_high.spice", "gated_low.spice"])
def test_energy_takes_largest_cycle_of_either_polarity(tmp_path, standin):
    # 1 MOhm across the sine for one cycle: 0.54 V^2 ms / 1 MOhm = 540 pJ
    figures, log = run_bench(tmp_path, "energy", standin)
    assert figures["net_fj"] == pytest.approx(540e3, rel=0.02), log
    assert figures["recovered_ratio"] < 0.01, log


def test_energy_unsettled_cycle_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "energy", "late.spice")
    assert "net_fj" not in figures and "recovered_ratio" not in figures, log
    assert "cycle 15 is not settled" in log


# A resistor r across the sine loses 0.54 V^2 ms / r in a cycle.
@pytest.mark.parametrize("base, extra, settled", [
    (1e15, 0.54e-3 / 0.4e-15, True),     # 0.4 fJ on a lossless load
    (1e15, 0.54e-3 / 0.6e-15, False),    # 0.6 fJ
    (5.4e9, 0.54e-3 / 1.5e-15, True),    # 1.5 fJ on 100 fJ
    (5.4e9, 0.54e-3 / 2.5e-15, False),   # 2.5 fJ on 100 fJ
])
def test_energy_settling_limits(tmp_path, base, extra, settled):
    params = {"standin_base": base, "standin_extra": extra}
    figures, log = run_bench(tmp_path, "energy", "drift.spice", params)
    assert ("net_fj" in figures) == settled, log


def test_energy_garbled_cell_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "energy", "garbled.spice")
    assert "net_fj" not in figures, log


# ----------------------------------------------------------------------------
# decide and span
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overdrive", [0.003, -0.003])
def test_decide_reads_selected_output_for_either_sign(tmp_path, overdrive):
    figures, log = run_bench(tmp_path, "decide", "ideal.spice", {"overdrive": overdrive})
    assert figures["sense_v"] == pytest.approx(1.2, abs=0.01), log
    assert figures["high_v"] == pytest.approx(1.2, abs=0.01), log
    assert figures["low_v"] == pytest.approx(0.0, abs=0.01), log


@pytest.mark.parametrize("overdrive", [0.003, -0.003])
def test_decide_exchanged_outputs_read_negative(tmp_path, overdrive):
    figures, log = run_bench(tmp_path, "decide", "swapped.spice", {"overdrive": overdrive})
    assert figures["sense_v"] == pytest.approx(-1.2, abs=0.01), log
    assert figures["high_v"] == pytest.approx(0.0, abs=0.01), log
    assert figures["low_v"] == pytest.approx(1.2, abs=0.01), log


def test_decide_reads_cs_left_charged(tmp_path):
    figures, log = run_bench(tmp_path, "decide", "stuck.spice")
    assert figures["reset_v"] == pytest.approx(0.3, abs=0.001), log


@pytest.mark.parametrize("end, selected", [(1, "vp"), (0, "vn")])
def test_span_reads_selected_output_at_either_end(tmp_path, end, selected):
    figures, log = run_bench(tmp_path, "span", "ideal.spice", {"end": end})
    assert figures["sense_v"] == pytest.approx(1.2, abs=0.01), log
    assert figures[selected] == pytest.approx(1.2, abs=0.01), log


def test_decide_garbled_cell_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "decide", "garbled.spice")
    assert "sense_v" not in figures, log


# ----------------------------------------------------------------------------
# offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trip_mv", [2.5, -7.3, 29.8, -29.8])
def test_offset_finds_trip_point(tmp_path, trip_mv):
    figures, log = run_bench(tmp_path, "offset", "ideal.spice", {"standin_trip": trip_mv / 1000})
    assert figures["offset_mv"] == pytest.approx(trip_mv, abs=0.06), log


def test_offset_longer_search_resolves_finer(tmp_path):
    figures, log = run_bench(tmp_path, "offset", "ideal.spice", {"standin_trip": 2.5e-3, "steps": 14})
    assert figures["offset_mv"] == pytest.approx(2.5, abs=0.004), log


@pytest.mark.parametrize("trip_mv", [30.2, -30.2])
def test_offset_trip_outside_window_gives_no_figure(tmp_path, trip_mv):
    figures, log = run_bench(tmp_path, "offset", "ideal.spice", {"standin_trip": trip_mv / 1000})
    assert "offset_mv" not in figures, log
    assert "outside the window" in log


@pytest.mark.parametrize("swing, valid", [(0.96 / 1.2, True), (0.94 / 1.2, False)])
def test_offset_decision_threshold(tmp_path, swing, valid):
    figures, log = run_bench(tmp_path, "offset", "partial.spice", {"standin_swing": swing})
    assert ("offset_mv" in figures) == valid, log
    if valid:
        assert figures["offset_mv"] == pytest.approx(1.234, abs=0.06), log


def test_offset_new_draw_between_steps_gives_no_figure(tmp_path):
    # without the seed option, every reset draws the kit's mismatch again
    params = {"standin_trip": 1.234e-3}
    figures, log = run_bench(tmp_path, "offset", "ideal.spice", params, seed=False, section="mos_tt_mismatch")
    assert "offset_mv" not in figures, log
    assert "drew a new mismatch sample" in log


def test_offset_kept_draw_gives_figure(tmp_path):
    params = {"standin_trip": 1.234e-3}
    figures, log = run_bench(tmp_path, "offset", "ideal.spice", params, section="mos_tt_mismatch")
    assert figures["offset_mv"] == pytest.approx(1.234, abs=0.06), log


def test_offset_undecided_step_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "offset", "undecided.spice")
    assert "offset_mv" not in figures, log
    assert "gave no decision" in log


def test_offset_garbled_cell_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "offset", "garbled.spice")
    assert "offset_mv" not in figures, log
