# ----------------------------------------------------------------------------
# test_study.py    buffer study benches and table
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT, run_bench
from fenland_sizer import kit

sys.path.insert(0, str(ROOT / "benches" / "probes"))
import study  # noqa: E402

LIMIT = {"sense_v": 0.95, "high_v": 1.05, "low_v": 0.1, "net_fj": 300}


# ----------------------------------------------------------------------------
# flip.sp on stand-in cells
# ----------------------------------------------------------------------------

def test_flip_reads_every_decision_of_an_ideal_cell(tmp_path):
    figures, log = run_bench(tmp_path, "probes/flip.sp", "ideal.spice")
    assert figures["sense_v"] > 1.19 and figures["high_v"] > 1.19 and abs(figures["low_v"]) < 0.01, log
    assert figures["wrong"] == 0


def test_flip_counts_exchanged_outputs_as_wrong(tmp_path):
    figures, log = run_bench(tmp_path, "probes/flip.sp", "swapped.spice")
    assert figures["sense_v"] < -1.19, log
    assert figures["wrong"] == 5


def test_flip_counts_the_cycles_of_one_sign(tmp_path):
    # A trip point 5 mV above vref loses the two reads at +3 mV (cycles 2
    # and 4) and keeps the three at -3 mV.
    figures, log = run_bench(tmp_path, "probes/flip.sp", "ideal.spice", {"standin_trip": 0.005})
    assert figures["wrong"] == 2, log
    assert figures["sense_v"] < -1.19


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def fake_log(monkeypatch, text):
    monkeypatch.setattr(kit, "run_ngspice", lambda *arguments: text)


def test_missing_figure_is_refused(monkeypatch, tmp_path):
    fake_log(monkeypatch, "sense_v = 1.2\nhigh_v = 1.2\n")
    with pytest.raises(study.StudyError, match="no low_v"):
        study.run(kit.Kit(), "decide", "", tmp_path)


def test_garbled_figure_is_refused(monkeypatch, tmp_path):
    fake_log(monkeypatch, "sense_v = 1.2\nhigh_v = 1.2\nlow_v = nan\n")
    with pytest.raises(study.StudyError, match="no low_v"):
        study.run(kit.Kit(), "decide", "", tmp_path)


def test_unsettled_energy_keeps_its_cycles(monkeypatch, tmp_path):
    cycles = "".join(f"cycle_{k} = {10.0 * k}\n" for k in study.CYCLES)
    fake_log(monkeypatch, cycles + "energy: a measured cycle is not settled, so no figure is given\n")
    figures = study.run(kit.Kit(), "energy", "", tmp_path)
    assert figures["net_fj"] is None and figures["cycle_15"] == 150.0
    assert study.net(figures) == "(150.0)"


def test_unsettled_energy_without_cycles_is_refused(monkeypatch, tmp_path):
    fake_log(monkeypatch, "energy: a measured cycle is not settled, so no figure is given\n")
    with pytest.raises(study.StudyError, match="cycle_2"):
        study.run(kit.Kit(), "energy", "", tmp_path)


def test_energy_bench_without_its_anchor_is_refused(monkeypatch, tmp_path):
    (tmp_path / "build" / "benches").mkdir(parents=True)
    (tmp_path / "build" / "benches" / "energy.spice").write_text("* energy\nxdut pc inp vref outp outn 0 comparator\n.end\n")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="let unsettled = 0"):
        study.deck(kit.Kit(), "energy", ROOT / "build" / "netlist" / "comparator.spice", "comparator", "tt", 27, {})


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def results(change=None):
    """Figures of one cell that meet every limit, with one entry changed."""
    good = {"decide": {"sense_v": 1.2, "high_v": 1.2, "low_v": 0.0},
            "flip": {"sense_v": 1.2, "high_v": 1.2, "low_v": 0.0, "wrong": 0},
            "energy": {"net_fj": 30.0, "recovered_ratio": 0.5, **{f"cycle_{k}": 30.0 for k in study.CYCLES}}}
    table = {}
    for process, temp in study.CORNERS:
        for vref in study.VREFS:
            for overdrive in (study.OVERDRIVE, -study.OVERDRIVE):
                table[("probe", process, temp, "decide", vref, overdrive)] = dict(good["decide"])
            table[("probe", process, temp, "energy", vref, 0.0)] = dict(good["energy"])
        table[("probe", process, temp, "flip", study.FLIP_VREF, study.OVERDRIVE)] = dict(good["flip"])
    if change:
        key, name, value = change
        table[key][name] = value
    return table


def met(change=None):
    _, rows = study.table(results(change), [("probe", None, None)], LIMIT)
    return [row[-1] for row in rows]


DECIDE = ("probe", "ss", 0, "decide", 0.80, -0.003)
FLIP = ("probe", "ff", 85, "flip", 1.00, 0.003)
ENERGY = ("probe", "tt", 27, "energy", 0.65, 0.0)


@pytest.mark.parametrize("key, name, inside, outside", [
    (DECIDE, "sense_v", 0.9501, 0.9499),
    (DECIDE, "high_v", 1.0501, 1.0499),
    (DECIDE, "low_v", 0.0999, 0.1001),
    (FLIP, "sense_v", 0.9501, 0.9499),
    (FLIP, "low_v", 0.0999, 0.1001),
    (ENERGY, "net_fj", 299.9, 300.1),
])
def test_met_just_inside_and_just_past_each_limit(key, name, inside, outside):
    assert met((key, name, inside)).count("no") == 0
    assert met((key, name, outside)).count("no") == 1


def test_unsettled_energy_is_not_met():
    assert met((ENERGY, "net_fj", None)).count("no") == 1


def test_worst_of_the_two_signs_is_shown():
    plus = ("probe", "ss", 0, "decide", 0.80, 0.003)
    for first, second in ((0.2, 0.3), (0.3, 0.2)):
        table = results((plus, "low_v", first))
        table[DECIDE]["low_v"] = second
        _, rows = study.table(table, [("probe", None, None)], LIMIT)
        row = next(item for item in rows if item[1] == "ss 0 C" and item[2] == "0.80")
        assert row[6] == "0.300"
