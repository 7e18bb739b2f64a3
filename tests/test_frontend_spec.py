# ----------------------------------------------------------------------------
# test_frontend_spec.py    design inputs of the front end
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from fenland_sizer import frontend_spec
from fenland_sizer.specification import SpecificationError

SPEC   = ROOT / "specs" / "frontend.toml"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"


def edited(tmp_path, old, new, source=SPEC, name="frontend.toml"):
    text = source.read_text()
    assert re.search(old, text, re.MULTILINE), old
    path = tmp_path / name
    path.write_text(re.sub(old, new, text, count=1, flags=re.MULTILINE))
    return path


def test_committed_inputs():
    front = frontend_spec.load(SPEC, LIMITS)
    assert front.charges == (1e-16, 1e-14)
    assert front.period == pytest.approx(1e-3)


# ----------------------------------------------------------------------------
# Each condition just past its limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (r"^range = .*$", "range = [1e-16, 1.1e-14]", "greatest charge"),
    (r"^range = .*$", "range = [2e-16, 1e-14]", "least charge"),
    (r"^gain  = 1e-15$", "gain  = 1.1e-14", "outside the range"),
    (r"^sign  = 1$", "sign  = 2", "sign"),
    (r"^cdet = 1e-12$", "cdet = 1.01e-12", "cdet"),
    (r"^vdd   = 1.2$", "vdd   = 1.1", "vdd"),
    (r"^peaking = 16e-6$", "peaking = 32.1e-6", "peaking_time"),
    (r"^peaking = 16e-6$", "peaking = 7.9e-6", "peaking_time"),
    (r"^gain    = 35e12$", "gain    = 40.1e12", "charge_gain"),
    (r"^gain    = 35e12$", "gain    = 29.9e12", "charge_gain"),
    (r"^ibias = 0.5e-6$", "ibias = 10.01e-6", "supply_power"),
    (r"^ibias = 0.5e-6$", "ibias = 0", "above 0 A"),
    (r"^out = 0.63$", "out = 0.645", "without a charge"),
    (r"^vbl = 0.575$", "vbl = 0.63", "between 0 V"),
    (r"^charge    = 100e-6$", "charge    = 1e-3", "one period"),
    (r"^clr       = .*$", "clr       = [-140e-6, 1e-6]", "before the charge"),
    (r"^rst       = .*$", "rst       = [-300e-6, -40e-6]", "reset's end"),
    (r"^rst       = .*$", "rst       = [-300e-6, -140e-6]", "reset's end before the clear's start"),
    (r"^rst       = .*$", "rst       = [-1.1e-3, -160e-6]", "within one period"),
    (r"^rst       = .*$", "rst       = [-160e-6, -300e-6]", "first before the second"),
    (r"^cinj = 10e-15$", "cinj = 0", "cinj"),
])
def test_refused_past_the_limit(tmp_path, old, new, message):
    with pytest.raises(SpecificationError, match=message):
        frontend_spec.load(edited(tmp_path, old, new), LIMITS)


@pytest.mark.parametrize("old, new", [
    (r"^peaking = 16e-6$", "peaking = 31.9e-6"),
    (r"^gain    = 35e12$", "gain    = 39.9e12"),
    (r"^out = 0.63$", "out = 0.6449"),
])
def test_accepted_just_inside(tmp_path, old, new):
    frontend_spec.load(edited(tmp_path, old, new), LIMITS)


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

def test_missing_inputs(tmp_path):
    with pytest.raises(SpecificationError, match="cannot be read"):
        frontend_spec.load(tmp_path / "nothing.toml", LIMITS)


def test_garbled_inputs(tmp_path):
    path = tmp_path / "frontend.toml"
    path.write_text("[charge\nrange = 1")
    with pytest.raises(SpecificationError, match="not valid TOML"):
        frontend_spec.load(path, LIMITS)


def test_missing_section(tmp_path):
    with pytest.raises(SpecificationError, match="lacks"):
        frontend_spec.load(edited(tmp_path, r"^\[bench\]\ncinj = 10e-15$", ""), LIMITS)


def test_corner_without_cdet(tmp_path):
    limits = edited(tmp_path, r"^params  = \{cdet = 1e-12\}$", "", source=LIMITS, name="limits.toml")
    with pytest.raises(SpecificationError, match="gives no cdet"):
        frontend_spec.load(SPEC, limits)
