# ----------------------------------------------------------------------------
# test_comparator.py    sizing equations of the comparator
# ----------------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from fenland_sizer import comparator, lookup, specification

SIZING = CASES / "sizing" / "first_cut.toml"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml")


@pytest.fixture(scope="module")
def cell():
    return comparator.Cell.from_sizing(SIZING)


@pytest.fixture(scope="module")
def cycle(tables, cell, spec):
    return comparator.cycle(tables, cell, spec, "tt", 0, 0.80, 0.003)


def sizing():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def test_cell_reads_the_sizing(cell):
    assert cell["N1"].model == "sg13_hv_nmos" and cell["N1"].w == 9.0 and cell["N1"].fingers == 2
    # 15 um by 12 um of cmim: plate and perimeter
    assert cell.cs == pytest.approx(1.5e-15 * 180 + 40e-18 * 54, rel=1e-12)


@pytest.mark.parametrize("length, accepted", [(0.45, True), (0.449, False)])
def test_length_at_and_just_below_the_minimum(length, accepted):
    values = sizing()
    values["device"]["N3"]["l"] = length
    if accepted:
        assert comparator.Cell.from_sizing(values)["N3"].l == length
    else:
        with pytest.raises(comparator.EquationError, match="device N3: l = 0.449 um is below"):
            comparator.Cell.from_sizing(values)


@pytest.mark.parametrize("device, key, value, message", [
    ("N1", "w", 0.0, "device N1: w = 0.0 is not a positive number"),
    ("N1", "w", "9", "device N1: w = '9' is not a positive number"),
    ("P1", "fingers", 0, "device P1: fingers = 0 is not a whole number"),
    ("P1", "model", "nokit_pmos", "device P1: model 'nokit_pmos' is not a MOS device"),
    ("CS", "model", "sg13_hv_nmos", "device CS: model 'sg13_hv_nmos' is not cap_cmim"),
])
def test_bad_device_entries_are_refused(device, key, value, message):
    values = sizing()
    values["device"][device][key] = value
    with pytest.raises(comparator.EquationError, match=message):
        comparator.Cell.from_sizing(values)


def test_missing_device_is_refused():
    values = sizing()
    del values["device"]["RN"]
    with pytest.raises(comparator.EquationError, match="no device RN"):
        comparator.Cell.from_sizing(values)


def test_missing_and_garbled_sizing_are_refused(tmp_path):
    with pytest.raises(comparator.EquationError, match="cannot be read"):
        comparator.Cell.from_sizing(tmp_path / "none.toml")
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("[device.N1\nw = 9\n")
    with pytest.raises(comparator.EquationError, match="not valid TOML"):
        comparator.Cell.from_sizing(garbled)


# ----------------------------------------------------------------------------
# Device currents
# ----------------------------------------------------------------------------

def test_current_is_linear_below_the_first_vds_point(tables, cell):
    floor = tables["sg13_hv_nmos"].axes[2][0]
    at_floor = comparator.current(tables, cell["N1"], "tt", 27, 0.6, floor, 0.2)
    assert comparator.current(tables, cell["N1"], "tt", 27, 0.6, floor / 2, 0.2) == pytest.approx(at_floor / 2)
    assert comparator.current(tables, cell["N1"], "tt", 27, 0.6, 0.0, 0.2) == 0.0
    assert comparator.current(tables, cell["N1"], "tt", 27, 0.6, -0.1, 0.2) == 0.0


def test_current_scales_with_width(tables, cell):
    wide = comparator.Part("sg13_hv_nmos", 18.0, 2.5)
    assert (comparator.current(tables, wide, "tt", 27, 0.5, 0.5, 0.2)
            == pytest.approx(2 * comparator.current(tables, cell["N1"], "tt", 27, 0.5, 0.5, 0.2)))


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------

def test_source_follows_the_reference(tables, cell, spec):
    peaks = [comparator.cycle(tables, cell, spec, "tt", 0, vref, 0.003).at_peak() for vref in (0.65, 0.80, 1.00)]
    assert peaks[0] < peaks[1] < peaks[2]
    # V_S stays near vref minus a threshold, below vref
    assert all(0.1 < vref - peak < 0.6 for peak, vref in zip(peaks, (0.65, 0.80, 1.00)))


def test_cycle_splits_before_the_peak_and_empties_c_s(cycle):
    assert cycle.decision is not None and cycle.decision < cycle.peak
    assert cycle.at_decision() < cycle.at_peak()
    assert 0 <= cycle.at_minimum() < 0.02


def test_larger_c_s_charges_less(tables, cell, spec, cycle):
    parts = dict(cell.parts)
    parts["CS"] = comparator.Part("cap_cmim", 30.0, 12.0)
    larger = comparator.cycle(tables, comparator.Cell(parts), spec, "tt", 0, 0.80, 0.003)
    assert larger.at_peak() < cycle.at_peak()


@pytest.mark.parametrize("vref, accepted", [(1.19, True), (1.2, False), (0.0, False)])
def test_gate_just_inside_and_past_the_clock_range(tables, cell, spec, vref, accepted):
    overdrive = 0.003 if vref < 0.5 else -0.003
    if accepted:
        comparator.cycle(tables, cell, spec, "tt", 0, vref, overdrive, steps=8)
    else:
        with pytest.raises(comparator.EquationError, match="outside the clock's range"):
            comparator.cycle(tables, cell, spec, "tt", 0, vref, overdrive, steps=8)


def test_too_few_steps_are_refused(tables, cell, spec):
    with pytest.raises(comparator.EquationError, match="at least 8 steps"):
        comparator.cycle(tables, cell, spec, "tt", 0, 0.8, 0.003, steps=7)


def test_unknown_corner_is_refused(tables, cell, spec):
    with pytest.raises(lookup.TableError, match="no corner 'nokit'"):
        comparator.cycle(tables, cell, spec, "nokit", 0, 0.8, 0.003, steps=8)


def synthetic(source, clock, decision=None, cs=100e-15):
    time = np.linspace(0.0, 1e-3, len(source))
    return comparator.Cycle("tt", 27, 0.8, 0.003, time, np.asarray(clock, float), np.asarray(source, float),
                            decision, cs)


def test_loss_of_c_s_against_a_hand_calculation():
    # C_S charged by a linear ramp from 0 to 0.4 V under a clock held at
    # 1 V loses C_S * 0.4 * (1 - 0.2)
    ramp = np.linspace(0.0, 0.4, 101)
    assert synthetic(ramp, np.full(101, 1.0)).loss() == pytest.approx(100e-15 * 0.4 * 0.8)
    # emptied into a clock at 0 V it loses its stored energy
    assert synthetic(ramp[::-1], np.zeros(101)).loss() == pytest.approx(0.5 * 100e-15 * 0.4 ** 2)


def test_no_split_is_reported():
    flat = synthetic(np.zeros(9), np.linspace(0, 1.2, 9))
    with pytest.raises(comparator.EquationError, match="never splits"):
        flat.at_decision()


# ----------------------------------------------------------------------------
# Input pair and offset
# ----------------------------------------------------------------------------

def test_pair_bias_at_the_peak(tables, cell, cycle):
    figures = comparator.pair_bias(tables, cell, cycle, cycle.peak)
    assert figures["N1"]["vgs"] == pytest.approx(0.803 - cycle.at_peak())
    assert figures["N1"]["vgs"] - figures["N2"]["vgs"] == pytest.approx(0.003)
    # weak inversion: gm/ID near 1/(n UT), below the 1/UT bound
    assert 20 < figures["N1"]["gm_id"] < 1 / (comparator.BOLTZMANN_Q * 273.15)
    assert figures["N1"]["overdrive"] < 0


COEFFICIENTS = {"devices": {"sg13_hv_nmos": {"a_vt_mv_um": 9.98, "a_beta_pct_um": 0.908},
                            "sg13_lv_pmos": {"a_vt_mv_um": 3.06, "a_beta_pct_um": 0.721}}}


def test_pelgrom_sigma_against_a_hand_calculation(cell):
    sigma_vt, sigma_beta = comparator.pelgrom_sigmas(COEFFICIENTS, cell["N1"])
    assert sigma_vt == pytest.approx(9.98e-3 / math.sqrt(22.5))
    assert sigma_beta == pytest.approx(0.908e-2 / math.sqrt(22.5))


def test_offset_shares_and_area(tables, cell, cycle):
    total, shares = comparator.offset(tables, COEFFICIENTS, cell, cycle)
    assert set(shares) == {"N1, N2", "P1, P2", "RN, RP"}
    assert total == pytest.approx(math.sqrt(sum(share ** 2 for share in shares.values())))
    # the input pair's own share is its threshold and current factor
    assert 2.0e-3 < shares["N1, N2"] < 2.2e-3
    parts = dict(cell.parts)
    parts["N1"] = comparator.Part("sg13_hv_nmos", 18.0, 2.5, 2)
    wider, _ = comparator.offset(tables, COEFFICIENTS, comparator.Cell(parts), cycle)
    assert _["N1, N2"] == pytest.approx(shares["N1, N2"] / math.sqrt(2), rel=1e-3)


def test_offset_without_coefficients_is_refused(tables, cell, cycle):
    with pytest.raises(comparator.EquationError, match="no Pelgrom coefficients of sg13_lv_pmos"):
        comparator.offset(tables, {"devices": {"sg13_hv_nmos": COEFFICIENTS["devices"]["sg13_hv_nmos"]}},
                          cell, cycle)


# ----------------------------------------------------------------------------
# Hold, outputs and energy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair, held", [(1.01e-12, True), (0.99e-12, False)])
def test_hold_margin_just_either_side_of_one(pair, held):
    assert (comparator.Hold("tt", 0, 0.8, pair, 1e-12).margin > 1) == held


def test_least_hold_is_picked_in_either_order():
    first, second = comparator.Hold("ff", 85, 1.0, 2e-12, 1e-12), comparator.Hold("tt", 0, 0.8, 5e-12, 1e-12)
    assert comparator.worst_hold([first, second]) is first
    assert comparator.worst_hold([second, first]) is first
    with pytest.raises(comparator.EquationError, match="no corner"):
        comparator.worst_hold([])


def test_largest_is_picked_in_either_order():
    assert comparator.largest([(2.0, "a"), (3.0, "b")]) == (3.0, "b")
    assert comparator.largest([(3.0, "b"), (2.0, "a")]) == (3.0, "b")
    with pytest.raises(comparator.EquationError, match="no figure"):
        comparator.largest([])
    with pytest.raises(comparator.EquationError, match="not a number"):
        comparator.largest([(float("nan"), "a"), (1.0, "b")])


def test_hold_is_least_at_ff_85c(tables, cell, spec):
    holds = [comparator.hold(tables, cell, spec, comparator.cycle(tables, cell, spec, process, temp, 0.8, 0.003))
             for process, temp in (("ss", 0), ("ff", 85))]
    assert comparator.worst_hold(holds).corner == "ff"
    assert holds[0].margin > 10 * holds[1].margin


def test_output_levels(tables, cell, spec, cycle):
    high, low = comparator.output_levels(tables, cell, spec, cycle)
    assert spec.vdd - 1e-3 < high <= spec.vdd
    assert 0 <= low < 1e-3


def test_energy_parts(tables, cell, spec, cycle):
    parts = comparator.energy(tables, cell, spec, cycle)
    assert set(parts) == {"C_S", "outputs and loads", "latch nodes and leakage"}
    assert all(value >= 0 for value in parts.values())
    assert parts["C_S"] == pytest.approx(cycle.loss())
    # C_S can lose no more than the clock's full swing over its charge
    assert parts["C_S"] < cell.cs * spec.vdd * cycle.at_peak()


def test_loop_against_a_hand_calculation():
    # a node that rises 0.2 V while the clock sits at 1 V and falls back at
    # 0.5 V takes 0.2 * (1 - 0.5) V2 of the clock's work
    clock = np.array([1.0, 1.0, 0.5, 0.5])
    node = np.array([0.0, 0.2, 0.2, 0.0])
    assert comparator.loop(clock, node) == pytest.approx(0.2 * 1.0 - 0.2 * 0.5)
    # a node that follows the clock takes none over a period
    wave = 0.6 * (1 - np.cos(np.linspace(0, 2 * np.pi, 361)))
    assert comparator.loop(wave, wave) == pytest.approx(0.0, abs=1e-12)


def test_channel_current_changes_sign_with_the_terminals(tables, cell):
    forward = comparator.channel(tables, cell["N1"], "tt", 27, 0.8, 0.5, 0.3)
    backward = comparator.channel(tables, cell["N1"], "tt", 27, 0.8, 0.3, 0.5)
    assert forward > 0 > backward
    assert comparator.channel(tables, cell["N1"], "tt", 27, 0.8, 0.4, 0.4) == 0.0


def test_low_node_rises_with_the_clock_and_falls_back(cycle):
    split, peak = cycle.decision, cycle.peak
    # coupled through the far PMOS's gate, the low node rises after the split
    assert cycle.low[peak] - cycle.low[split] > 0.1
    # while the high node follows the clock
    assert cycle.high[peak] == pytest.approx(cycle.clock[peak])
    # and every node is back near the clock's minimum at the end
    assert max(cycle.low[-1], cycle.high[-1], cycle.source[-1]) < 0.02


def test_coupling_charge_grows_with_the_drive(cycle):
    nodes = cycle.nodes
    charges = [nodes.coupling(drive) for drive in (0.0, 0.3, 0.6, 0.9)]
    assert charges[0] == pytest.approx(0.0)
    assert all(low < high for low, high in zip(charges, charges[1:]))
    # the far PMOS is in strong inversion past 0.5 V, so the slope grows
    assert charges[3] - charges[2] > charges[1] - charges[0]


def test_regeneration_falls_with_node_capacitance(tables, cell, spec, cycle):
    bare = comparator.regeneration(tables, cell, spec, cycle, 0.0)
    wired = comparator.regeneration(tables, cell, spec, cycle, 10e-15)
    assert wired.gain < bare.gain
    assert wired.capacitance == pytest.approx(bare.capacitance + 10e-15)
    assert wired.gain == pytest.approx(wired.transconductance / wired.capacitance * wired.time)
    assert 0 < wired.time < comparator.DEADLINE / 360 * spec.period


def test_regeneration_falls_with_a_wider_output_pmos(tables, cell, spec):
    parts = dict(cell.parts)
    parts["P3"] = comparator.Part("sg13_hv_pmos", 8.0, 0.5)
    wide = comparator.Cell(parts)
    gains = [comparator.regeneration(tables, chosen, spec,
                                     comparator.cycle(tables, chosen, spec, "ss", 85, 0.80, 0.003), 13e-15).gain
             for chosen in (cell, wide)]
    assert gains[1] < gains[0]
