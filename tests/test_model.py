# ----------------------------------------------------------------------------
# test_model.py    behavioural model: its generator and its comparison
# ----------------------------------------------------------------------------

import io
import shutil
import subprocess

import pytest

from conftest import ROOT, built
from fenland_sizer import comparator, kit, model, specification

VALUES = """row,where,value,unit,netlist
output_high,tt_0c overdrive=-0.003 vref=0.65,1.19993,V,layout
output_high,tt_0c overdrive=0.003 vref=0.8,1.19990,V,layout
output_high,ss_0c overdrive=0.003 vref=0.8,1.19970,V,layout
output_low,tt_0c overdrive=-0.003 vref=0.65,-1.2e-05,V,layout
output_low,tt_0c overdrive=0.003 vref=0.8,1.5e-05,V,layout
energy_per_conversion,tt_0c vref=0.65,28.3,fJ,layout
energy_per_conversion,tt_0c vref=0.8,28.99,fJ,layout
energy_per_conversion,ss_0c vref=0.8,30.1,fJ,layout
"""


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml")


@pytest.fixture(scope="module")
def cell():
    return comparator.Cell.from_sizing(ROOT / "sizing" / "comparator.toml")


def values_file(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_parameters_take_the_worst_levels_and_the_energy_at_vref(tmp_path, spec, cell):
    params = model.parameters(model.read_values(values_file(tmp_path)), spec, cell)
    assert params.high == pytest.approx(1.19990)
    assert params.low == pytest.approx(1.5e-05)
    assert params.energy == pytest.approx(28.99e-15)
    assert params.reactive == pytest.approx(cell.cs)


def test_worst_level_in_both_orders(tmp_path, spec, cell):
    lines = VALUES.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1], lines[5], lines[4]] + lines[6:]) + "\n"
    params = model.parameters(model.read_values(values_file(tmp_path, swapped)), spec, cell)
    assert (params.high, params.low) == (pytest.approx(1.19990), pytest.approx(1.5e-05))


@pytest.mark.parametrize("old, new, message", [
    ("energy_per_conversion,tt_0c vref=0.8,28.99", "energy_per_conversion,tt_0c vref=0.8,abc", "has the value 'abc'"),
    ("energy_per_conversion,tt_0c vref=0.8,28.99", "energy_per_conversion,tt_0c vref=0.8,nan", "is nan"),
    ("energy_per_conversion,tt_0c vref=0.8,28.99,fJ,layout\n", "", "no energy_per_conversion at tt_0c vref=0.8"),
    ("output_low,tt_0c overdrive=-0.003", "output_low,ss_0c overdrive=-0.003", None),
    ("row,where,value,unit,netlist", "name,place,figure", "not the values of a sign-off run"),
    ("28.99,fJ", "28.99,pJ", "energy_per_conversion is in fJ, pJ, not fJ"),
])
def test_missing_or_garbled_value_is_refused(tmp_path, spec, cell, old, new, message):
    text = VALUES.replace(old, new)
    if message is None:
        # one output_low left at tt 0 C still gives a figure
        assert model.parameters(model.read_values(values_file(tmp_path, text)), spec, cell).low == pytest.approx(1.5e-05)
        return
    with pytest.raises(model.ModelError, match=message):
        model.parameters(model.read_values(values_file(tmp_path, text)), spec, cell)


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="no sign-off values"):
        model.read_values(tmp_path / "none.csv")


def test_missing_openvaf_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="openvaf is not on PATH"):
        model.compile_model(ROOT / "models" / "comparator.va", tmp_path / "comparator.osdi")


# ----------------------------------------------------------------------------
# Comparison, on the schematic, with planted faults
# ----------------------------------------------------------------------------

def planted(tmp_path, fault):
    """The committed model with a deliberate test bug from tests/faults, compiled."""
    copy = tmp_path / "copy"
    (copy / "models").mkdir(parents=True)
    shutil.copy(ROOT / "models" / "comparator.va", copy / "models" / "comparator.va")
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return model.compile_model(copy / "models" / "comparator.va", tmp_path / "comparator.osdi")


@pytest.mark.parametrize("fault, expected", [
    (None, []),
    ("model_swapped_outputs", ["decides"]),
    ("model_energy_doubled", ["net energy"]),
])
def test_comparison_catches_each_planted_fault(tmp_path, spec, fault, expected):
    osdi = planted(tmp_path, fault)
    failures = model.compare(kit.Kit(), spec, built("build/netlist/comparator.spice"), osdi, tmp_path / "runs",
                             decide=built("build/benches/decide.spice"), energy=built("build/benches/energy.spice"),
                             out=io.StringIO())
    for word in expected:
        assert any(word in line for line in failures), failures
    if not expected:
        assert failures == []
