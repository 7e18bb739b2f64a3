# ----------------------------------------------------------------------------
# test_predict.py    tolerances, listed misses and figure reading
# ----------------------------------------------------------------------------

import io
import math
from types import SimpleNamespace

import pytest

from fenland_sizer import kit, predict

LISTED = "energy of a made-up part"


def report_text(rows, predicted=None):
    predicted = predicted or {"offset_shares": {"N1, N2": 2e-3}, "energy": {"C_S": 50e-15},
                              "noise": SimpleNamespace(density=1e-11, shares={"N1, N2": 0.7, "P1, P2": 0.3})}
    out = io.StringIO()
    passed = predict.report(rows, predicted, out=out)
    return passed, out.getvalue()


# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

# Predicted value against 0.8 V simulated, 30 mV tolerance
@pytest.mark.parametrize("predicted, within", [
    (0.8 + 0.0299, True),
    (0.8 - 0.0299, True),
    (0.8 + 0.0301, False),
    (0.8 - 0.0301, False),
])
def test_voltage_tolerance(predicted, within):
    row = predict.voltage("V_S at the peak", predicted, 0.8, "point.sp")
    assert row.within is within
    assert row.error == pytest.approx(predicted - 0.8)
    assert row.verdict == ("within" if within else "MISS")
    assert row.passed is within


# Predicted value against 100 fJ simulated, 25% tolerance
@pytest.mark.parametrize("predicted, within", [
    (124.9e-15, True),
    (75.1e-15, True),
    (125.1e-15, False),
    (74.9e-15, False),
])
def test_relative_tolerance(predicted, within):
    row = predict.relative("energy, C_S", "fJ", 1e15, predicted, 100e-15, "split.sp")
    assert row.within is within
    assert row.error == pytest.approx(predicted / 100e-15 - 1)
    assert row.passed is within


def test_voltage_unit_follows_size():
    assert predict.voltage("output low at the peak", 0.001, 0.002, "point.sp").unit == "mV"
    assert predict.voltage("output high at the peak", 1.1, 1.15, "point.sp").unit == "V"


def test_zero_simulated_not_within():
    assert not predict.relative("offset sigma", "mV", 1e3, 3e-3, 0.0, "offset.sp").within
    assert not predict.relative("offset sigma", "mV", 1e3, 0.0, 0.0, "offset.sp").within


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 0.8),
    (0.8, math.nan),
    (math.inf, 0.8),
])
def test_nan_not_within(predicted, simulated):
    assert not predict.voltage("V_S at the split", predicted, simulated, "point.sp").within
    assert not predict.relative("gm of N1 at the peak", "nS", 1e9, predicted, simulated, "point.sp").within


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_listed_miss_passes_while_it_misses(monkeypatch):
    monkeypatch.setitem(predict.MISSES, LISTED, "no model of the part")
    row = predict.relative(LISTED, "fJ", 1e15, 200e-15, 100e-15, "split.sp")
    assert not row.within
    assert row.verdict == "listed miss"
    assert row.passed


def test_listed_miss_fails_once_within(monkeypatch):
    monkeypatch.setitem(predict.MISSES, LISTED, "no model of the part")
    row = predict.relative(LISTED, "fJ", 1e15, 101e-15, 100e-15, "split.sp")
    assert row.within
    assert row.verdict == "listed miss, now within"
    assert not row.passed
    passed, text = report_text([row])
    assert not passed
    assert f"FAIL ({LISTED})" in text
    assert f"listed miss '{LISTED}': no model of the part" in text


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_passes_when_every_row_passes():
    rows = [predict.voltage("V_S at the peak", 0.51, 0.50, "point.sp"),
            predict.relative("offset sigma", "mV", 1e3, 3.1e-3, 3.0e-3, "offset.sp")]
    passed, text = report_text(rows)
    assert passed is True
    assert "PASS (2 figures" in text
    assert "FAIL" not in text


def test_report_fails_on_one_row():
    rows = [predict.voltage("V_S at the peak", 0.51, 0.50, "point.sp"),
            predict.relative("offset sigma", "mV", 1e3, 4.0e-3, 3.0e-3, "offset.sp")]
    passed, text = report_text(rows)
    assert passed is False
    assert "FAIL (offset sigma)" in text
    assert "PASS" not in text


def test_report_fails_on_zero_simulated():
    rows = [predict.relative("offset sigma", "mV", 1e3, 3e-3, 0.0, "offset.sp")]
    passed, text = report_text(rows)
    assert passed is False
    assert "FAIL (offset sigma)" in text


# ----------------------------------------------------------------------------
# Figure reading
# ----------------------------------------------------------------------------

def fake_ngspice(monkeypatch, log):
    monkeypatch.setattr(predict.kitmod, "bench_deck", lambda *arguments: "* stand-in deck\n.end\n")
    monkeypatch.setattr(predict.kitmod, "run_ngspice", lambda *arguments, **keywords: log)


def point_figures(tmp_path):
    return predict.bench_figures(None, predict.POINT_BENCH, predict.NETLIST, "tt", 0.0, {"vref": 0.8},
                                 ("n1_vgs", "n1_id"), tmp_path / "point")


def test_bench_figures_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "n1_vgs = 4.000000e-01\nn1_id = 1.500000e-10\n")
    assert point_figures(tmp_path) == {"n1_vgs": pytest.approx(0.4), "n1_id": pytest.approx(1.5e-10)}


def test_bench_figures_missing_refused(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "n1_id = 1.500000e-10\n")
    with pytest.raises(kit.SimulationError, match="ngspice printed no n1_vgs$"):
        point_figures(tmp_path)


@pytest.mark.parametrize("line", ["n1_vgs = abc", "n1_vgs = 1.2.3", "n1_vgs = -", "n1_vgs ="])
def test_bench_figures_garbled_line_refused(monkeypatch, tmp_path, line):
    fake_ngspice(monkeypatch, f"{line}\nn1_id = 1.500000e-10\n")
    with pytest.raises(kit.SimulationError, match="ngspice printed no n1_vgs$"):
        point_figures(tmp_path)


# ----------------------------------------------------------------------------
# Comparison rows
# ----------------------------------------------------------------------------

def predicted_figures():
    return {
        "source_split": 0.40, "source_peak": 0.50, "source_minimum": 0.010,
        "n1": {"vgs": 0.40, "id": 100e-12, "gm": 2e-9, "gm_id": 20.0, "overdrive": -0.05},
        "offset_sigma": 3e-3,
        "energy": {"C_S": 50e-15, "outputs and loads": 100e-15, "latch nodes and leakage": 6e-15},
        "high_v": 1.15, "low_v": 1e-6, "hold": SimpleNamespace(margin=8.0),
        "energy_worst": {"C_S": 60e-15, "outputs and loads": 20e-15, "latch nodes and leakage": 10e-15},
        "noise": SimpleNamespace(density=1e-11, shares={"N1, N2": 0.7, "P1, P2": 0.3}),
    }


def simulated_figures():
    return {
        "source_split": 0.40, "source_peak": 0.50, "source_minimum": 0.010,
        "n1_vgs": 0.40, "n1_id": 100e-12, "n1_gm": 2e-9, "n1_vth": 0.45,
        "offset_sigma": 3e-3, "net_4": 156.0, "source_4": 50.0, "load_4": 100.0,
        "high_v": 1.15, "low_v": 1e-6, "hold_margin": 8.0,
        "worst_net_4": 90.0, "worst_source_4": 60.0, "worst_load_4": 20.0,
        "noise": SimpleNamespace(total=math.sqrt(1e-11 * 40e3), band=40e3),
    }


# Row pushed just past its tolerance: name, figure set, key, value. The energy
# per conversion is left out, because it is within whenever its parts are.
PUSHED = [
    ("V_S at the split", "simulated", "source_split", 0.40 + 0.031),
    ("V_S at the peak", "simulated", "source_peak", 0.50 - 0.031),
    ("V_S at the minimum", "simulated", "source_minimum", 0.010 + 0.031),
    ("VGS of N1 at the peak", "n1", "vgs", 0.40 - 0.031),
    ("ID of N1 at the peak", "n1", "id", 126e-12),
    ("gm of N1 at the peak", "n1", "gm", 1.48e-9),
    ("gm/ID of N1 at the peak", "n1", "gm_id", 25.2),
    ("VGS - VTH of N1 at the peak", "n1", "overdrive", -0.063),
    ("hold margin at ff 85 C", "simulated", "hold_margin", 6.3),
    ("offset sigma", "predicted", "offset_sigma", 3.78e-3),
    ("input-referred noise", "noise", "total", math.sqrt(1e-11 * 40e3) / 1.26),
    ("energy, C_S", "energy", "C_S", 63e-15),
    ("energy, outputs and loads", "energy", "outputs and loads", 74e-15),
    ("energy, latch nodes and leakage", "energy", "latch nodes and leakage", 7.6e-15),
    ("energy, C_S at ff 85 C", "worst", "C_S", 75.6e-15),
    ("energy, outputs and loads at ff 85 C", "worst", "outputs and loads", 14.8e-15),
    ("energy, latch nodes and leakage at ff 85 C", "worst", "latch nodes and leakage", 12.6e-15),
    ("output high at the peak", "predicted", "high_v", 1.15 - 0.031),
    ("output low at the peak", "predicted", "low_v", 1e-6 + 0.031),
]


def test_hand_figures_all_within(monkeypatch):
    monkeypatch.setattr(predict, "MISSES", {})
    rows = predict.compare(predicted_figures(), simulated_figures(), 200.0, 200.0)
    names = [row.name for row in rows]
    assert {name for name, *_ in PUSHED} | {"energy per conversion", "energy per conversion at ff 85 C",
                                             "area"} == set(names)
    assert all(row.within for row in rows), [row.name for row in rows if not row.within]


@pytest.mark.parametrize("name, group, key, value", PUSHED)
def test_one_row_pushed_past(monkeypatch, name, group, key, value):
    monkeypatch.setattr(predict, "MISSES", {})
    predicted, simulated = predicted_figures(), simulated_figures()
    if group == "noise":
        setattr(simulated["noise"], key, value)
    else:
        figures = {"predicted": predicted, "simulated": simulated, "n1": predicted["n1"],
                   "energy": predicted["energy"], "worst": predicted["energy_worst"]}[group]
        figures[key] = value
    rows = predict.compare(predicted, simulated, 200.0, 200.0)
    assert [row.name for row in rows if not row.within] == [name]
    assert [row.name for row in rows if not row.passed] == [name]


def test_area_pushed_past(monkeypatch):
    monkeypatch.setattr(predict, "MISSES", {})
    rows = predict.compare(predicted_figures(), simulated_figures(), 252.0, 200.0)
    assert [row.name for row in rows if not row.passed] == ["area"]
