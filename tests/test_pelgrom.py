# ----------------------------------------------------------------------------
# test_pelgrom.py    mismatch extraction, fit and the kit's own coefficients
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from conftest import built
from fenland_sizer import kit, pelgrom

VGS = np.arange(0, 1.2001, 0.01)


def linear_region(threshold, beta=1e-4, vds=0.05, theta=1.5, slope=0.04):
    """ID and gm of a device in the linear region, with mobility loss and a smooth turn-on."""
    overdrive = slope * np.logaddexp(0, (VGS - threshold) / slope)
    current = beta * vds * overdrive / (1 + theta * overdrive)
    gm = np.gradient(current, VGS)
    return current, gm


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def test_threshold_shift_is_recovered():
    first = pelgrom.threshold_and_beta(VGS, *linear_region(0.40))
    second = pelgrom.threshold_and_beta(VGS, *linear_region(0.405))
    assert second[0] - first[0] == pytest.approx(0.005, abs=2e-4)
    assert second[1] == pytest.approx(first[1], rel=0.002)


def test_beta_ratio_is_recovered():
    first = pelgrom.threshold_and_beta(VGS, *linear_region(0.40, beta=1e-4))
    second = pelgrom.threshold_and_beta(VGS, *linear_region(0.40, beta=1.01e-4))
    assert second[1] / first[1] == pytest.approx(1.01, rel=1e-6)
    assert second[0] == pytest.approx(first[0], abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_extraction_takes_the_larger_peak_in_either_order(order):
    current = np.linspace(0, 1e-5, 7)
    gm = np.array([0.0, 2.0, 1.0, 0.5, 1.0, 3.0, 0.0])[::order] * 1e-5
    threshold, beta = pelgrom.threshold_and_beta(np.linspace(0, 0.6, 7), current, gm)
    assert beta == pytest.approx(3e-5 / pelgrom.VDS)


@pytest.mark.parametrize("peak, taken", [(0, False), (1, True), (5, True), (6, False)])
def test_peak_next_to_either_end_is_taken(peak, taken):
    gm = np.full(7, 1e-5)
    gm[peak] = 2e-5
    sweep = (np.linspace(0, 0.6, 7), np.linspace(1e-7, 1e-5, 7), gm)
    if taken:
        assert pelgrom.threshold_and_beta(*sweep)[1] == pytest.approx(2e-5 / pelgrom.VDS)
    else:
        with pytest.raises(pelgrom.FitError, match="end of the sweep"):
            pelgrom.threshold_and_beta(*sweep)


def test_peak_at_the_end_of_the_sweep_is_refused():
    current = np.linspace(0, 1e-5, VGS.size)
    with pytest.raises(pelgrom.FitError, match="end of the sweep"):
        pelgrom.threshold_and_beta(VGS, current, np.gradient(current, VGS) * np.linspace(1, 2, VGS.size))


@pytest.mark.parametrize("current, gm", [
    (np.ones(5), np.ones(4)),
    (np.array([0, 1, np.nan, 3, 4.0]), np.ones(5)),
])
def test_garbled_sweep_is_refused(current, gm):
    with pytest.raises(pelgrom.FitError):
        pelgrom.threshold_and_beta(np.linspace(0, 1, 5), current, gm)


def test_pair_sigmas():
    thresholds = [0.400, 0.401, 0.400, 0.399, 0.402, 0.402]
    betas = [1.0, 1.01, 1.0, 0.99, 1.0, 1.0]
    sigma_vt, sigma_beta = pelgrom.pair_sigmas(thresholds, betas)
    assert sigma_vt == pytest.approx(np.std([-0.001, 0.001, 0.0], ddof=1))
    assert sigma_beta == pytest.approx(np.std([-0.01 / 1.005, 0.01 / 0.995, 0.0], ddof=1))


@pytest.mark.parametrize("count", [5, 2])
def test_odd_or_short_device_count_is_refused(count):
    with pytest.raises(pelgrom.FitError, match="even count"):
        pelgrom.pair_sigmas([0.4] * count, [1.0] * count)


def test_two_pairs_are_taken():
    sigma_vt, _ = pelgrom.pair_sigmas([0.400, 0.401, 0.400, 0.399], [1.0] * 4)
    assert sigma_vt == pytest.approx(np.std([-0.001, 0.001], ddof=1))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_the_slope():
    areas = [0.25, 0.49, 1.0, 4.0, 16.0]
    slope, residuals = pelgrom.fit(areas, [5.5 / math.sqrt(area) for area in areas])
    assert slope == pytest.approx(5.5)
    assert np.max(np.abs(residuals)) < 1e-12


def test_fit_with_four_areas_is_taken():
    areas = [0.25, 1.0, 4.0, 16.0]
    slope, _ = pelgrom.fit(areas, [3.0 / math.sqrt(area) for area in areas])
    assert slope == pytest.approx(3.0)


def test_fit_with_too_few_areas_is_refused():
    with pytest.raises(pelgrom.FitError, match="at least 4 gate areas"):
        pelgrom.fit([0.25, 1.0, 4.0], [10.0, 5.0, 2.5])
    with pytest.raises(pelgrom.FitError, match="at least 4 gate areas"):
        pelgrom.fit([1.0, 1.0, 4.0, 16.0], [5.0, 5.1, 2.5, 1.2])


@pytest.mark.parametrize("sigmas", [[10.0, 5.0, 0.0, 1.2], [10.0, 5.0, float("nan"), 1.2], [10.0, 5.0, 2.5]])
def test_garbled_fit_input_is_refused(sigmas):
    with pytest.raises(pelgrom.FitError):
        pelgrom.fit([0.25, 1.0, 4.0, 16.0], sigmas)


def test_missing_or_garbled_result_is_refused(tmp_path):
    with pytest.raises(pelgrom.FitError, match="no "):
        pelgrom.load(tmp_path / "pelgrom.json")
    (tmp_path / "pelgrom.json").write_text('{"devices": {"sg13_lv_nmos": {"a_vt_mv_um": -1.0}}}')
    with pytest.raises(pelgrom.FitError):
        pelgrom.load(tmp_path / "pelgrom.json")
    (tmp_path / "pelgrom.json").write_text("{")
    with pytest.raises(pelgrom.FitError, match="cannot be read"):
        pelgrom.load(tmp_path / "pelgrom.json")


# ----------------------------------------------------------------------------
# Second opinion: the built coefficients against the kit's model files
# ----------------------------------------------------------------------------

# Each device of a pair draws delvto with a sigma of delvto_mm / sqrt(WL),
# so the difference of a pair has sqrt(2) times that.
@pytest.mark.parametrize("name", list(kit.DEVICES))
def test_threshold_coefficient_matches_the_model_file(name):
    result = json.loads(built(pelgrom.OUTPUT).read_text())
    hand = math.sqrt(2) * kit.Kit().mismatch_parameter(name, "delvto") * 1e3
    assert result["devices"][name]["a_vt_mv_um"] == pytest.approx(hand, rel=0.2)


# factuo_mm scales with the gate area, while the width and length draws
# (dw_mm, dl_mm) are absolute, so the hand value is fitted over the same areas.
@pytest.mark.parametrize("name", list(kit.DEVICES))
def test_current_factor_coefficient_matches_the_model_file(name):
    result = json.loads(built(pelgrom.OUTPUT).read_text())
    process_kit = kit.Kit()
    factuo, dw, dl = (process_kit.mismatch_parameter(name, key) for key in ("factuo", "dw", "dl"))
    areas, sigmas = [], []
    for w, l in pelgrom.AREAS:
        areas.append(w * l)
        sigmas.append(100 * math.sqrt(2 * (factuo**2 / (w * l) + (dw / (w * 1e-6))**2 + (dl / (l * 1e-6))**2)))
    hand, _ = pelgrom.fit(areas, sigmas)
    assert result["devices"][name]["a_beta_pct_um"] == pytest.approx(hand, rel=0.2)


def test_unknown_mismatch_parameter_is_refused():
    with pytest.raises(kit.KitError, match="no parameter"):
        kit.Kit().mismatch_parameter("sg13_lv_nmos", "nosuch")
