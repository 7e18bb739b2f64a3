# ----------------------------------------------------------------------------
# test_noise.py    band integration, weight, spectra and the count gate
# ----------------------------------------------------------------------------

import io
import math
import shutil
import subprocess

import numpy as np
import pytest

from fenland_sizer import comparator, kit, noise, specification

from conftest import ROOT, built

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Synthetic noise output
# ----------------------------------------------------------------------------

def raw_text(frequency, columns, plot="Noise Spectral Density Curves"):
    """An ASCII raw file as ngspice writes it, from named columns of densities."""
    names = ["frequency"] + [name for name, _ in columns]
    lines = ["Title: * test", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.12e}")
        lines += [f"\t{values[point]:.12e}" for _, values in columns]
    return "\n".join(lines) + "\n"


def sweep(start=noise.F_START, stop=noise.F_STOP, per_decade=noise.PER_DECADE):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def spectra_columns(frequency, white=3e-6, corner=100.0, gain=2.0):
    """Input density of white noise with a flicker part that equals it at corner, through a flat gain."""
    thermal = np.full_like(frequency, white * gain)
    flicker = white * gain * np.sqrt(corner / frequency)
    output = np.sqrt(thermal ** 2 + flicker ** 2)
    return [("inoise_spectrum", output / gain),
            ("onoise_n.x1.m1", output),
            ("onoise_n.x1.m1_flicker", flicker),
            ("onoise_n.x1.m1_idid", thermal),
            ("onoise_spectrum", output)]


def weight_log(place, value):
    return "\n".join(f"weight {index} {p:.9e} {v:.9e}" for index, (p, v) in enumerate(zip(place, value))) + "\n"


def flat_weight(window=36e-6, pulses=noise.PULSES, coverage=1.0):
    width = window / pulses
    place = -window + (np.arange(pulses) + 0.5) * width
    return place, np.full(pulses, coverage / window)


# ----------------------------------------------------------------------------
# Band integration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [400.0, 39e3, 1e5])
def test_white_noise_through_one_pole_matches_closed_form(band):
    frequency = sweep()
    density2 = np.full_like(frequency, 1e-11)
    pole = 2 * band / math.pi
    closed = 1e-11 * pole * (math.pi / 2 - math.atan(noise.F_LOW / pole))
    assert noise.one_pole(frequency, density2, band) == pytest.approx(closed, rel=2e-3)


def test_flicker_through_one_pole_matches_closed_form():
    frequency = sweep()
    band, level = 39e3, 1e-11
    pole = 2 * band / math.pi
    # K/f through the pole from the low edge: K/2 ln(1 + (pole/low)^2)
    closed = level * 0.5 * math.log(1 + (pole / noise.F_LOW) ** 2)
    assert noise.one_pole(frequency, level / frequency, band) == pytest.approx(closed, rel=5e-3)


def test_low_edge_just_inside_and_just_outside_the_sweep():
    band = 39e3
    inside = sweep(start=noise.F_LOW * 0.999)
    outside = sweep(start=noise.F_LOW * 1.001)
    assert noise.one_pole(inside, np.full_like(inside, 1e-12), band) > 0
    with pytest.raises(noise.NoiseError, match="above the band's low edge"):
        noise.one_pole(outside, np.full_like(outside, 1e-12), band)


def test_high_edge_just_inside_and_just_outside_the_sweep():
    band = 39e3
    pole = 2 * band / math.pi
    inside = sweep(stop=noise.TAIL * pole * 1.001)
    outside = sweep(stop=noise.TAIL * pole * 0.999)
    assert noise.one_pole(inside, np.full_like(inside, 1e-12), band) > 0
    with pytest.raises(noise.NoiseError, match="below 100 times the pole"):
        noise.one_pole(outside, np.full_like(outside, 1e-12), band)


@pytest.mark.parametrize("band", [0.0, -1.0, math.nan, math.inf])
def test_band_that_is_not_a_positive_number_refused(band):
    frequency = sweep()
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.one_pole(frequency, np.full_like(frequency, 1e-12), band)


# ----------------------------------------------------------------------------
# Weight and its band
# ----------------------------------------------------------------------------

def test_rectangular_weight_has_the_band_of_its_length():
    place, value = flat_weight(window=36e-6)
    weight = noise.read_weight(weight_log(place, value))
    assert weight.coverage == pytest.approx(1.0)
    assert weight.band == pytest.approx(1 / (2 * 36e-6))
    assert weight.centroid == pytest.approx(-18e-6)


def test_exponential_weight_has_the_band_of_a_one_pole_filter():
    tau, pulses = 2e-6, 400
    width = 20 * tau / pulses
    place = -20 * tau + (np.arange(pulses) + 0.5) * width
    value = np.exp(place / tau) / tau
    weight = noise.read_weight(weight_log(place, value), pulses=pulses)
    assert weight.band == pytest.approx(1 / (4 * tau), rel=1e-3)


@pytest.mark.parametrize("coverage, passes", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_coverage_just_inside_and_outside_its_limits(coverage, passes):
    weight = noise.read_weight(weight_log(*flat_weight(coverage=coverage)))
    if passes:
        assert noise.check_coverage(weight) is weight
    else:
        with pytest.raises(noise.NoiseError, match="misses part of the weight"):
            noise.check_coverage(weight)


def test_missing_weight_refused():
    place, value = flat_weight()
    text = weight_log(place, value).splitlines()
    with pytest.raises(noise.NoiseError, match="weight of 23 pulses, not of 24"):
        noise.read_weight("\n".join(text[:-1]))
    with pytest.raises(noise.NoiseError, match="weight of 0 pulses"):
        noise.read_weight("coverage 1.0 centroid -1e-05\n")


@pytest.mark.parametrize("line", ["weight 3 -3.0e-05 abc", "weight 3 -3.0e-05", "weight 3 -3.0e-05 nan",
                                  "weight 3 -3.0e-05 1.0 2.0"])
def test_garbled_weight_line_refused(line):
    place, value = flat_weight()
    text = weight_log(place, value).splitlines()
    text[3] = line
    with pytest.raises(noise.NoiseError, match="weight"):
        noise.read_weight("\n".join(text))


def test_uneven_pulses_refused():
    place, value = flat_weight()
    place[5] += 1e-7
    with pytest.raises(noise.NoiseError, match="not evenly spaced"):
        noise.read_weight(weight_log(place, value))


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def test_parts_of_a_synthetic_spectrum(tmp_path):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(frequency, spectra_columns(frequency)))
    spectra = noise.read_spectra(path)
    assert [name for name, _ in spectra.sources] == ["n.x1.m1_flicker", "n.x1.m1_idid"]
    assert spectra.gain == pytest.approx(np.full_like(frequency, 2.0))
    weight = noise.Weight(*flat_weight())
    result = noise.figures(spectra, weight)
    band = weight.band
    pole = 2 * band / math.pi
    thermal = math.sqrt(9e-12 * pole * (math.pi / 2 - math.atan(1 / pole)))
    flicker = math.sqrt(9e-12 * 100 * 0.5 * math.log(1 + pole ** 2))
    assert result.thermal == pytest.approx(thermal, rel=5e-3)
    assert result.flicker == pytest.approx(flicker, rel=5e-3)
    assert result.total == pytest.approx(math.hypot(thermal, flicker), rel=5e-3)
    assert [name for name, _ in result.shares] == ["n.x1.m1_idid", "n.x1.m1_flicker"]


def test_report_prints_the_figure_in_millivolts():
    result = noise.Figures(0.677e-3, 0.673e-3, 0.067e-3, 39.4e3, 1.06, -10e-6, (("n.x1.m1_idid", 0.5),))
    out = io.StringIO()
    noise.report(result, out)
    lines = out.getvalue().splitlines()
    assert lines[0] == "input_mv_rms = 0.677"
    assert "band_khz = 39.4" in lines


def test_resistor_through_ngspice_gives_its_thermal_noise(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "\n".join([
        "* resistor and capacitor", "vin in 0 dc 0 ac 1", "r1 in out 1meg", "c1 out 0 1p",
        ".control", "noise v(out) vin dec 20 0.1 100meg 1", "setplot previous", "set filetype=ascii",
        "write noise.raw", ".endc", ".end"])
    (tmp_path / "rc.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    spectra = noise.read_spectra(tmp_path / "noise.raw")
    assert [name for name, _ in spectra.sources] == ["r1_1overf", "r1_thermal"]
    assert not np.any(spectra.flicker())
    density2 = 4 * BOLTZMANN * 300.15 * 1e6
    assert spectra.input ** 2 == pytest.approx(np.full_like(spectra.frequency, density2), rel=1e-3)
    band = 1e3
    pole = 2 * band / math.pi
    closed = density2 * pole * (math.pi / 2 - math.atan(1 / pole))
    assert noise.one_pole(spectra.frequency, spectra.input ** 2, band) == pytest.approx(closed, rel=2e-3)


def test_missing_noise_output_refused(tmp_path):
    with pytest.raises(noise.NoiseError, match="no .noise output"):
        noise.read_spectra(tmp_path / "noise.raw")


def garble(text, how):
    if how == "no values":
        return text.replace("Values:\n", "")
    if how == "cut short":
        return "\n".join(text.splitlines()[:-3]) + "\n"
    if how == "not a number":
        return text[:text.rindex("\t") + 1] + "abc\n"
    if how == "other plot":
        return text.replace("Noise Spectral Density Curves", "Integrated Noise")
    if how == "no input density":
        return text.replace("inoise_spectrum", "inoise_other")
    if how == "count":
        return text.replace("No. Variables: 6", "No. Variables: 7")
    raise ValueError(how)


@pytest.mark.parametrize("how, message", [
    ("no values", "no Values section"),
    ("cut short", "values where"),
    ("not a number", "not a number"),
    ("other plot", "not the raw file of a noise spectrum"),
    ("no input density", "no inoise_spectrum"),
    ("count", "6 variables listed, 7 declared"),
])
def test_garbled_noise_output_refused(tmp_path, how, message):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    path.write_text(garble(raw_text(frequency, spectra_columns(frequency)), how))
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectra(path)


def test_zero_input_density_refused(tmp_path):
    frequency = sweep()
    columns = spectra_columns(frequency)
    columns[0] = ("inoise_spectrum", np.zeros_like(frequency))
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(frequency, columns))
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.read_spectra(path)


def test_post_fails_on_a_folder_without_output(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err


def test_post_prints_the_figures_of_a_run_folder(tmp_path, capsys):
    frequency = sweep()
    (tmp_path / noise.RAW).write_text(raw_text(frequency, spectra_columns(frequency)))
    (tmp_path / noise.LOG).write_text("read_t = 2.26e-03\n" + weight_log(*flat_weight()))
    assert noise.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("input_mv_rms = ")


# ----------------------------------------------------------------------------
# Largest corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"tt_0c": 0.68, "ss_85c": 0.82}, {"ss_85c": 0.82, "tt_0c": 0.68}])
def test_largest_corner_in_both_orders(values):
    assert noise.largest_corner(values) == ("ss_85c", 0.82)


@pytest.mark.parametrize("values", [{}, {"tt_0c": 0.68, "ss_85c": math.nan}, {"tt_0c": "0.68"}])
def test_largest_corner_refuses_what_is_not_a_figure(values):
    with pytest.raises(noise.NoiseError):
        noise.largest_corner(values)


# ----------------------------------------------------------------------------
# Count of wrong decisions
# ----------------------------------------------------------------------------

def count(missed, overdrive, undecided=0):
    return noise.Count("run", overdrive, {"decisions": 200, "wrong": missed - undecided, "undecided": undecided},
                       True)


def test_expected_count_at_one_sigma():
    mean, least, most = noise.expected()
    assert mean == pytest.approx(31.73, abs=0.01)
    assert (least, most) == (17, 47)


@pytest.mark.parametrize("missed, passes", [(16, False), (17, True), (47, True), (48, False)])
def test_count_just_inside_and_outside_its_band(missed, passes):
    assert (noise.judge(count(missed, 0.7e-3), count(0, 3e-3)) == []) is passes


@pytest.mark.parametrize("scale, missed", [(0.5, 62), (2.0, 5)])
def test_sigma_off_by_two_fails(scale, missed):
    # Gaussian shares at an overdrive of half and twice the true sigma: 30.9% and 2.3%
    assert noise.judge(count(missed, scale * 0.7e-3), count(0, 3e-3))


def test_undecided_counts_as_wrong():
    assert noise.judge(count(48, 0.7e-3, undecided=20), count(0, 3e-3))
    assert noise.judge(count(30, 0.7e-3), count(1, 3e-3, undecided=1))


def test_source_carries_the_density_of_the_figure():
    source = noise.Source.from_figure(0.677e-3, 39.4e3)
    assert source.rms == pytest.approx(2 * 0.677e-3)
    assert source.step == pytest.approx(1 / (8 * 39.4e3))
    # held samples: rms squared over the Nyquist band of the steps
    assert source.rms ** 2 * 2 * source.step == pytest.approx(0.677e-3 ** 2 / 39.4e3)
    with pytest.raises(noise.NoiseError):
        noise.Source.from_figure(0.0, 39.4e3)


@pytest.mark.parametrize("log, message", [
    ("decisions = 2.000000e+02\nwrong = 3.000000e+01\n", "no undecided"),
    ("decisions = 2.000000e+02\nwrong = 3.050000e+01\nundecided = 0\n", "is not a count"),
    ("decisions = 1.990000e+02\nwrong = 3.000000e+01\nundecided = 0\n", "not 200"),
    ("decisions = 2.000000e+02\nwrong = -1\nundecided = 0\n", "is not a count"),
    ("", "no decisions, wrong, undecided"),
])
def test_garbled_count_refused(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_count(log)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_shot_noise_is_twice_q_i_in_saturation():
    assert comparator.shot(100e-12, 0.3, 0.0) == pytest.approx(2 * comparator.ELECTRON * 100e-12, rel=1e-5)


def test_shot_noise_near_zero_vds_is_the_thermal_noise_of_the_channel():
    # forward and reverse currents at VDS << UT: 4kT times the conductance I/VDS
    temp, current, vds = 0.0, 1e-12, 1e-4
    conductance = current / vds
    thermal = 4 * BOLTZMANN * 273.15 * conductance
    assert comparator.shot(current, vds, temp) == pytest.approx(thermal, rel=1e-3)


# ----------------------------------------------------------------------------
# The bench at tt 0 C against a hand calculation
# ----------------------------------------------------------------------------

def test_parts_of_the_bench_match_a_hand_calculation_from_its_spectrum(tmp_path):
    """White density at 10 kHz and flicker at 1 Hz, each through the pole in closed form."""
    spec = specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml")
    result = noise.simulate(kit.Kit(), spec, "tt", 0.0, tmp_path, built("build/netlist/comparator.spice"),
                            built("build/benches/noise.spice"))
    spectra = noise.read_spectra(tmp_path / noise.RAW)

    def at(values, frequency):
        return float(values[np.argmin(abs(spectra.frequency - frequency))])

    flicker2 = spectra.flicker() / spectra.gain ** 2
    white2 = at(spectra.input ** 2, 1e4) - at(flicker2, 1e4)
    level = at(flicker2, 1.0)
    pole = 2 * result.band / math.pi
    thermal = math.sqrt(white2 * pole * (math.pi / 2 - math.atan(noise.F_LOW / pole)))
    flicker = math.sqrt(level * 0.5 * math.log(1 + (pole / noise.F_LOW) ** 2))
    print(f"noise: tt 0 C, band {result.band * 1e-3:.2f} kHz, thermal {result.thermal * 1e3:.4f} mV against "
          f"{thermal * 1e3:.4f} mV by hand, flicker {result.flicker * 1e3:.4f} mV against {flicker * 1e3:.4f} mV")
    assert 0.9 <= result.coverage <= 1.1
    assert result.thermal == pytest.approx(thermal, rel=0.05)
    assert result.flicker == pytest.approx(flicker, rel=0.02)


def test_count_at_every_corner_is_refused(capsys):
    from fenland_sizer import cli

    assert cli.main(["count", "--corner", "all"]) == 1
    assert "give one corner" in capsys.readouterr().err
