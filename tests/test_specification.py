# ----------------------------------------------------------------------------
# test_specification.py    limits file and design inputs
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT
from fenland_sizer import specification
from fenland_sizer.specification import SpecificationError

LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SPEC = ROOT / "specs" / "comparator.toml"
SIGNOFF = ROOT / "signoff" / "comparator.toml"


def altered(tmp_path, source, old, new, count=-1):
    """A copy of a committed file in tmp_path with one text replaced."""
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def load_altered(tmp_path, old, new):
    return specification.load(altered(tmp_path, SPEC, old, new), LIMITS, SIGNOFF)


# ----------------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------------

def test_committed_files_load():
    spec = specification.load(SPEC, LIMITS, SIGNOFF)
    assert len(spec.corners) == 10
    assert {corner.process for corner in spec.corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temp for corner in spec.corners} == {0.0, 85.0}
    assert spec.vdd == pytest.approx(1.2)
    assert spec.cload == pytest.approx(10e-15)
    assert spec.vref_range == pytest.approx((0.65, 1.00))
    assert spec.overdrive == pytest.approx(0.003)
    assert spec.frequency == pytest.approx(1000.0)
    assert spec.period == pytest.approx(1e-3)
    assert spec.offset_target == pytest.approx(0.70 * 4e-3)
    assert spec.hold_factor == pytest.approx(1.5)
    assert spec.reset_limit == pytest.approx(0.05)
    assert spec.output_stage["P3"] == pytest.approx((1.0, 0.5))
    assert set(spec.output_stage) == {"P3", "P4", "N3", "N4"}
    assert spec.area_target == pytest.approx(0.98 * 250)
    assert spec.case_vrefs == pytest.approx((0.65, 0.80, 1.00))
    assert spec.ports == ("pc", "inp", "vref", "outp", "outn", "vss")


def test_limits_rows_and_conditions():
    limits = specification.read_limits(LIMITS)
    assert limits.common("vdd") == pytest.approx(1.2)
    assert limits.common("cload") == pytest.approx(1e-14)
    assert limits.condition("decision_vref_0p8", "overdrive") == pytest.approx((-0.003, 0.003))
    assert limits.condition("offset_sigma", "vref") == pytest.approx((0.80,))
    assert limits.row("area").limit == 250
    assert limits.row("output_high").limit == 1.05
    assert limits.row("input_noise").stretch


def test_unknown_row_and_condition_refused():
    limits = specification.read_limits(LIMITS)
    with pytest.raises(SpecificationError, match="no row offset_mean"):
        limits.row("offset_mean")
    with pytest.raises(SpecificationError, match="row area gives no vref"):
        limits.condition("area", "vref")


# ----------------------------------------------------------------------------
# Conditions held against the limits
# ----------------------------------------------------------------------------

# Each condition just past its limit: old text, new text, message
PAST = [
    ("overdrive = 0.003", "overdrive = 0.004", r"overdrive 0\.004 V is not one of the decision_vref_0p8 row's"),
    ("overdrive = 0.003", "overdrive = 0.0", r"overdrive 0 V is not one of the decision_vref_0p8 row's"),
    ("vref      = [0.65, 1.00]", "vref      = [0.65, 1.05]", r"highest vref is 1\.05, but the specification's limits give 1"),
    ("vref      = [0.65, 1.00]", "vref      = [0.60, 1.00]", r"lowest vref is 0\.6, but the specification's limits give 0\.65"),
    ("vref      = [0.65, 1.00]", "vref      = [0.65, 0.80, 1.00]", r"input vref must be a range of two values"),
    ("amplitude = 1.2", "amplitude = 1.1", r"clock amplitude is 1\.1, but the specification's limits give 1\.2"),
    ("frequency = 1000.0", "frequency = 0.0", r"clock frequency must be above 0 Hz"),
    ("offset_sigma = 0.70", "offset_sigma = 1.01", r"target offset_sigma is a share of its limit"),
    ("offset_sigma = 0.70", "offset_sigma = 0", r"target offset_sigma is a share of its limit"),
    ("area         = 0.98", "area         = 1.01", r"target area is a share of its limit"),
    ("area         = 0.98", "area         = 0", r"target area is a share of its limit"),
    ("hold         = 1.5", "hold         = 1.0", r"target hold is a factor over the PMOS off-current, above 1"),
    ("N3 = {w = 0.3, l = 0.45}", "N3 = {w = 0.0, l = 0.45}", r"output_stage N3 needs a positive w and l"),
]


@pytest.mark.parametrize("old, new, message", PAST)
def test_condition_just_past_limit_refused(tmp_path, old, new, message):
    with pytest.raises(SpecificationError, match=message):
        load_altered(tmp_path, old, new)


# Each condition at exactly its limit, written another way
EXACT = [
    ("overdrive = 0.003", "overdrive = 3e-3"),
    ("vref      = [0.65, 1.00]", "vref      = [1.0, 0.650]"),
    ("cload = 10e-15", "cload = 1.0e-14"),
    ("amplitude = 1.2", "amplitude = 1.20"),
    ("offset_sigma = 0.70", "offset_sigma = 1"),
    ("area         = 0.98", "area         = 1.0"),
    ("hold         = 1.5", "hold         = 1.001"),
]


@pytest.mark.parametrize("old, new", EXACT)
def test_condition_at_limit_accepted(tmp_path, old, new):
    spec = load_altered(tmp_path, old, new)
    assert spec.vref_range == pytest.approx((0.65, 1.00))
    assert spec.cload == pytest.approx(1e-14)


def test_full_shares_give_limits(tmp_path):
    path = altered(tmp_path, SPEC, "offset_sigma = 0.70", "offset_sigma = 1.0")
    path.write_text(path.read_text().replace("area         = 0.98", "area         = 1.0"))
    spec = specification.load(path, LIMITS, SIGNOFF)
    assert spec.offset_target == pytest.approx(4e-3)
    assert spec.area_target == pytest.approx(250)


def test_cload_just_past_limit_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"cload is 1\.1e-14"):
        load_altered(tmp_path, "cload = 10e-15", "cload = 11e-15")


def test_limits_without_cload_refused(tmp_path):
    limits = altered(tmp_path, LIMITS, "params  = {cload = 1e-14}", "params  = {}")
    with pytest.raises(SpecificationError, match="cload"):
        specification.load(SPEC, limits, SIGNOFF)


def test_corners_differing_in_vdd_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "vdd     = 1.2", "vdd     = 1.1", count=1)
    limits = specification.read_limits(path)
    assert limits.common("cload") == pytest.approx(1e-14)
    with pytest.raises(SpecificationError, match=r"corners differ in vdd \(\[1\.1, 1\.2\]\)"):
        limits.common("vdd")
    with pytest.raises(SpecificationError, match="corners differ in vdd"):
        specification.load(SPEC, path, SIGNOFF)


def test_corners_differing_in_cload_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "params  = {cload = 1e-14}", "params  = {cload = 2e-14}", count=1)
    with pytest.raises(SpecificationError, match="corners differ in cload"):
        specification.load(SPEC, path, SIGNOFF)


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

def test_missing_spec_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"absent\.toml: cannot be read"):
        specification.load(tmp_path / "absent.toml", LIMITS, SIGNOFF)


def test_missing_limits_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"absent\.limits\.toml: cannot be read"):
        specification.read_limits(tmp_path / "absent.limits.toml")
    with pytest.raises(SpecificationError, match=r"absent\.limits\.toml: cannot be read"):
        specification.load(SPEC, tmp_path / "absent.limits.toml", SIGNOFF)


def test_garbled_spec_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"comparator\.toml: is not valid TOML"):
        load_altered(tmp_path, "[load]", "[load")


def test_garbled_limits_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "[[spec]]", "[[spec]", count=1)
    with pytest.raises(SpecificationError, match=r"comparator\.limits\.toml: is not valid TOML"):
        specification.read_limits(path)


def test_spec_without_targets_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"lacks 'targets'; it needs"):
        load_altered(tmp_path, "[targets]", "[aims]")


@pytest.mark.parametrize("old, new, missing", [
    ("hold         = 1.5", "", "'hold'"),
    ("[output_stage]", "[output_stages]", "'output_stage'"),
    ("P4 = {w = 1.0, l = 0.5}", "P4 = {w = 1.0}", "'l'"),
])
def test_spec_without_sizing_inputs_refused(tmp_path, old, new, missing):
    with pytest.raises(SpecificationError, match=f"lacks {missing}"):
        load_altered(tmp_path, old, new)


def test_output_stage_garbled_refused(tmp_path):
    with pytest.raises(SpecificationError, match=r"output_stage P3 w must be a number, not '1'"):
        load_altered(tmp_path, "P3 = {w = 1.0, l = 0.5}", 'P3 = {w = "1", l = 0.5}')


def test_project_row_read_from_the_signoff_configuration(tmp_path):
    assert specification.project_row(SIGNOFF, "cs_reset").most == pytest.approx(0.05)
    with pytest.raises(SpecificationError, match="no row cs_resets"):
        specification.project_row(SIGNOFF, "cs_resets")
    path = altered(tmp_path, SIGNOFF, "max   = 0.05", "min   = 0.05")
    with pytest.raises(SpecificationError, match="row cs_reset has no max"):
        specification.project_row(path, "cs_reset")
    with pytest.raises(SpecificationError, match="cannot be read"):
        specification.load(SPEC, LIMITS, tmp_path / "absent.toml")


def test_cell_ports_read_from_the_signoff_configuration(tmp_path):
    # a reordering is followed, so the order comes from the file
    path = altered(tmp_path, SIGNOFF, 'ports = "pc inp vref outp outn vss"', 'ports = "inp pc vref outp outn vss"')
    assert specification.cell_ports(path)[:2] == ("inp", "pc")
    with pytest.raises(SpecificationError, match="no cell comparators"):
        specification.cell_ports(SIGNOFF, "comparators")
    path = altered(tmp_path, SIGNOFF, 'ports = "pc inp vref outp outn vss"', 'ports = ""')
    with pytest.raises(SpecificationError, match="cell comparator has no ports"):
        specification.cell_ports(path)


def test_row_without_limit_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "max    = 250", "")
    with pytest.raises(SpecificationError, match="row area has no limit"):
        specification.read_limits(path)


def test_corner_without_temp_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "temp    = 0\n", "", count=1)
    with pytest.raises(SpecificationError, match=r"a corner lacks process, temp or vdd \('temp'\)"):
        specification.read_limits(path)


def test_limits_without_corners_refused(tmp_path):
    path = altered(tmp_path, LIMITS, "[[corner]]", "[[site]]")
    with pytest.raises(SpecificationError, match=r"no \[\[corner\]\] is given"):
        specification.read_limits(path)
