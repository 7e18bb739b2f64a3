# ----------------------------------------------------------------------------
# test_tradeoff.py    sweeps, rows and plot of the trade-off
# ----------------------------------------------------------------------------

import io
import math

import numpy as np
import pytest

from conftest import ROOT
from fenland_sizer import sizer, specification, tradeoff

SPEC = ROOT / "specs" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SIGNOFF = ROOT / "signoff" / "comparator.toml"
NAMES = ("input width", "input length", "latch width", "latch length", "reset width", "reset length", "plate area")


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC, LIMITS, SIGNOFF)


def test_each_sweep_moves_one_margin_and_lifts_the_area(spec):
    found = tradeoff.points(spec)
    assert [sweep for sweep, _ in found] == ["offset"] * 4 + ["hold"] * 4 + ["regen"] * 4
    assert all(math.isinf(changed.area_target) for _, changed in found)
    offsets = [changed.offset_target for sweep, changed in found if sweep == "offset"]
    assert offsets == pytest.approx([2.0e-3, 2.5e-3, 3.0e-3, 3.5e-3])
    held = [changed for sweep, changed in found if sweep == "hold"]
    assert [changed.hold_factor for changed in held] == [1.5, 2.0, 3.0, 4.0]
    assert all(changed.offset_target == spec.offset_target for changed in held)


def rows():
    space = [sizer.Variable(name, (), "w", 0.1, 100.0, 0.01) for name in NAMES]
    table = {"device": {"CS": {"model": "cap_cmim", "w": 10.0, "l": 10.0}}}
    for name in ("N1", "N2", "P1", "P2", "RN", "RP", "P3", "P4", "N3", "N4"):
        table["device"][name] = {"model": "sg13_hv_nmos", "w": 1.0, "l": 1.0}
    found = []
    for energy, hold in ((30e-15, 2.0), (35e-15, 3.0)):
        constraints = [sizer.Constraint("hold", 0.01, ""), sizer.Constraint("area", 0.5, "")]
        result = sizer.Evaluation(np.arange(1.0, 8.0), table, [], 200.0, energy, None, constraints)
        changed = specification.Specification(*([None] * 6), 2.8e-3, math.inf, hold, 0.05, {}, 43.0, 13e-15)
        found.append(tradeoff.row("hold", changed, result, space))
    found.append(tradeoff.row("hold", changed, note="no sizing meets hold (1.9 at ff_85c vref 0.65 V, factor 4)"))
    return found


def test_rows_name_the_active_constraints():
    first, second, failed = rows()
    assert first["energy_fj"] == "30.00" and first["active"] == "hold"
    assert first["cs_ff"] == "151.6" and first["latch_w"] == "3.00"
    assert failed["energy_fj"] == "" and failed["note"].startswith("no sizing meets hold")
    out = io.StringIO()
    tradeoff.table(rows(), out)
    assert "no sizing meets hold" in out.getvalue()


def test_plot_skips_a_sweep_point_without_a_sizing(tmp_path):
    path = tradeoff.plot(rows(), tmp_path / "tradeoff.png")
    assert path.is_file() and path.stat().st_size > 0
