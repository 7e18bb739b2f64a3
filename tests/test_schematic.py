# ----------------------------------------------------------------------------
# test_schematic.py    xschem views, netlists and decks of the comparator
# ----------------------------------------------------------------------------

import os
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, CASES, built
from fenland_sizer import kit, predict, schematic, sizer, specification

SIZING = ROOT / "sizing" / "comparator.toml"
SIGNOFF = ROOT / "signoff" / "comparator.toml"
HAND = CASES / "benches" / "hand"

# N1 of the committed sizing, as the sizing file writes its numbers
N1 = tomllib.loads(SIZING.read_text())["device"]["N1"]
W, L = sizer.number(N1["w"]), sizer.number(N1["l"])

# last step of the offset bisection: a window of 60 mV halved ten times (mV)
LAST_STEP_MV = 60.0 / 2**10


def sizing_with(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "comparator.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Sizing read by the generator
# ----------------------------------------------------------------------------

def test_committed_sizing_gives_every_device():
    devices = schematic.read_sizing(SIZING)
    assert sorted(devices) == sorted(slot.name for slot in schematic.SLOTS)
    assert devices["N1"].fingers == 2 and devices["CS"].model == "cap_cmim"


def test_missing_device_is_refused(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.N3]")
    end = text.index("[device.N4]")
    path = tmp_path / "comparator.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(schematic.SchematicError, match="no device N3"):
        schematic.read_sizing(path)


def test_unknown_device_is_refused(tmp_path):
    path = sizing_with(tmp_path, '[device.N3]\nmodel   = "sg13_hv_nmos"', '[device.N3]\nmodel   = "nokit_nmos"')
    with pytest.raises(schematic.SchematicError, match="unknown device 'nokit_nmos'"):
        schematic.read_sizing(path)


def test_device_of_the_other_kind_is_refused(tmp_path):
    path = sizing_with(tmp_path, '[device.N1]\nmodel   = "sg13_hv_nmos"', '[device.N1]\nmodel   = "sg13_hv_pmos"')
    with pytest.raises(schematic.SchematicError, match="N1 is a sg13_hv_pmos.*takes an NMOS"):
        schematic.read_sizing(path)


def test_device_with_no_place_is_refused(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text(SIZING.read_text() + '\n[device.N5]\nmodel = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\n')
    with pytest.raises(schematic.SchematicError, match="device N5 has no place"):
        schematic.read_sizing(path)


@pytest.mark.parametrize("old, new, message", [
    (f"w       = {W}", 'w       = "wide"', "N1: w = 'wide' is not a positive number"),
    (f"w       = {W}", f"w       = -{W}", f"N1: w = -{W} is not a positive number"),
    (f"l       = {L}", "l       = 0", "N1: l = 0 is not a positive number"),
    ("fingers = 2", "fingers = 1.5", "N1: fingers = 1.5 is not a whole number"),
    ("fingers = 2", "fingers = 0", "N1: fingers = 0 is not a whole number"),
])
def test_garbled_value_is_refused(tmp_path, old, new, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.read_sizing(sizing_with(tmp_path, old, new))


def test_garbled_sizing_file_is_refused(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text("[device.N1\nmodel = ")
    with pytest.raises(schematic.SchematicError, match="not valid TOML"):
        schematic.read_sizing(path)
    with pytest.raises(schematic.SchematicError, match="cannot be read"):
        schematic.read_sizing(tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Schematic and symbol
# ----------------------------------------------------------------------------

def test_committed_symbol_pins_follow_the_configuration():
    ports = specification.cell_ports(SIGNOFF)
    assert schematic.symbol_pins((ROOT / "cells" / "comparator.sym").read_text()) == ports


@pytest.mark.parametrize("ports", [("pc", "inp", "vref", "outp", "outn", "vss"),
                                   ("vss", "outn", "outp", "vref", "inp", "pc")])
def test_symbol_pins_follow_the_given_order(ports):
    assert schematic.symbol_pins(schematic.cell_symbol(ports, "test")) == ports


def test_symbol_with_a_port_unknown_is_refused():
    with pytest.raises(schematic.SchematicError, match="symbol has the pins"):
        schematic.cell_symbol(("pc", "inp", "vref", "outp", "outn", "gnd"), "test")


def test_symbol_without_pins_is_refused():
    with pytest.raises(schematic.SchematicError, match="no pins"):
        schematic.symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")


def test_schematic_pins_are_numbered_in_port_order():
    text = schematic.cell_schematic(schematic.read_sizing(SIZING), specification.cell_ports(SIGNOFF), "test")
    pins = re.findall(r"\{name=p\d+ lab=(\w+) sim_pinnumber=(\d+)\}", text)
    assert [name for name, _ in pins] == list(specification.cell_ports(SIGNOFF))
    assert [int(number) for _, number in pins] == list(range(1, 7))


def test_every_wire_ends_on_a_pin_or_another_wire():
    # a wire end that touches nothing would leave a net open in the schematic
    instances, wires, labels = schematic.cell_drawing(schematic.read_sizing(SIZING))
    pins = {slot.pin(terminal) for slot, _, _ in instances for terminal in slot.nets}
    ends = [point for _, start, end in wires for point in (start, end)]
    touched = pins | {point for _, point, _ in labels}
    for point in ends:
        assert point in touched or ends.count(point) > 1, point


def test_text_with_a_quote_is_refused():
    with pytest.raises(schematic.SchematicError, match="quote"):
        schematic.xschem_text('echo "x"')
    assert schematic.xschem_text("{vref}") == "\\{vref\\}"


@pytest.mark.parametrize("value, text", [(0.999e-3, "999u"), (2.6e-3, "2.6m"), (17e-3, "17m"), (1e-14, "10f"),
                                         (1e-6, "1u"), (1.0, "1")])
def test_engineering_prefix(value, text):
    assert schematic.engineering(value) == text


# ----------------------------------------------------------------------------
# Netlist held against the sizing
# ----------------------------------------------------------------------------

def test_exported_netlist_holds_every_device_of_the_sizing():
    text = built("build/netlist/comparator.spice").read_text()
    assert schematic.netlist_against_sizing(schematic.read_sizing(SIZING), text) == []
    found = schematic.netlist_devices(text)
    assert found["N1"] == ("sg13_hv_nmos", pytest.approx(N1["w"]), pytest.approx(N1["l"]), 2)


def test_swapped_width_and_length_fail():
    text = built("build/netlist/comparator.spice").read_text()
    swapped = re.sub(rf"^(XN2 .* )w={re.escape(W)}u l={re.escape(L)}u", rf"\1w={L}u l={W}u", text, flags=re.MULTILINE)
    assert swapped != text
    differences = schematic.netlist_against_sizing(schematic.read_sizing(SIZING), swapped)
    assert len(differences) == 1 and differences[0].startswith(f"N2 is sg13_hv_nmos w={L} l={W}")


def test_fingers_missing_and_extra_devices_fail():
    text = built("build/netlist/comparator.spice").read_text()
    changed = re.sub(r"^(XN1 .*) ng=2", r"\1 ng=1", text, flags=re.MULTILINE)
    changed = re.sub(r"^XRP .*\n", "", changed, flags=re.MULTILINE)
    changed = changed.replace(".ends", "XN5 a b c d sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends")
    differences = schematic.netlist_against_sizing(schematic.read_sizing(SIZING), changed)
    assert differences == ["N5 is not in the sizing",
                           f"N1 is sg13_hv_nmos w={W} l={L} ng=1, the sizing sg13_hv_nmos w={W} l={L} ng=2",
                           "RP is missing"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no device"),
    (".subckt comparator pc\nR1 a b 1k\n.ends\n", "not an instance"),
    (".subckt comparator pc\nXN1 a b c d sg13_hv_nmos l=1u\n.ends\n", "lacks a w"),
    (".subckt comparator pc\nXN1 a b c d sg13_hv_nmos w=wide l=1u\n.ends\n", "not a length"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.netlist_devices(text)


# ----------------------------------------------------------------------------
# Export by xschem
# ----------------------------------------------------------------------------

def test_export_without_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.export(ROOT / "cells" / "comparator.sch", tmp_path / "out.spice", rcfile=ROOT / "xschemrc")


def test_export_without_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "absent"))
    with pytest.raises(schematic.SchematicError, match="HOME"):
        schematic.export(ROOT / "cells" / "comparator.sch", tmp_path / "out.spice", rcfile=ROOT / "xschemrc")


def test_export_with_a_broken_set_up_fails(tmp_path):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text("source $::env(PDK_ROOT)/nokit/libs.tech/xschem/xschemrc\n")
    with pytest.raises(schematic.SchematicError, match="Tcl_AppInit|no symbol"):
        schematic.export(ROOT / "benches" / "decide.sch", tmp_path / "out.spice", rcfile=rcfile)


def test_export_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such schematic"):
        schematic.export(tmp_path / "absent.sch", tmp_path / "out.spice", rcfile=ROOT / "xschemrc")


def test_bench_with_a_missing_symbol_fails(tmp_path):
    text = (ROOT / "benches" / "decide.sch").read_text().replace("C {comparator.sym}", "C {nokit_comparator.sym}")
    bench = tmp_path / "decide.sch"
    bench.write_text(text)
    with pytest.raises(schematic.SchematicError, match="no symbol for xdut"):
        schematic.export(bench, tmp_path / "decide.spice", rcfile=ROOT / "xschemrc")


def test_cell_with_other_ports_fails(tmp_path):
    ports = ("pc", "inp", "vref", "outn", "outp", "vss")
    with pytest.raises(schematic.SchematicError, match="has the ports pc inp vref outp outn vss"):
        schematic.export(ROOT / "cells" / "comparator.sch", tmp_path / "out.spice", ("comparator", ports),
                         rcfile=ROOT / "xschemrc")


@pytest.mark.parametrize("bench", [bench.name for bench in schematic.BENCHES])
def test_deck_starts_with_a_title_and_runs_one_thread(bench):
    lines = built(f"build/benches/{bench}.spice").read_text().splitlines()
    assert lines[0].startswith("*")
    assert "set num_threads=1" in lines
    assert any(line.startswith("xdut pc inp vref outp outn 0 comparator") for line in lines)


def test_deck_body_drops_the_models_and_the_copy_of_the_cell():
    body = kit.deck_body(built("build/benches/decide.spice").read_text())
    assert not any(".lib" in line or line.startswith(".subckt comparator") or line == ".end" for line in body)
    assert "xdut pc inp vref outp outn 0 comparator" in body


def test_deck_body_refuses_an_open_copy_of_the_cell():
    with pytest.raises(kit.SimulationError, match="no .ends"):
        kit.deck_body("* title\n.subckt comparator pc\nXN1 a b c d sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(kit.SimulationError, match="empty bench"):
        kit.deck_body("")


# ----------------------------------------------------------------------------
# Same figures as the hand-written decks
# ----------------------------------------------------------------------------

# Both decks run on the netlist that xschem exported, at tt 0 C and vref
# 0.80 V, with the 40 mismatch seeds of the offset prediction.
SEEDS = range(1, 41)


def figures(bench, names, folder, params, seed=None):
    spec = specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml", SIGNOFF)
    bias = {"vdd": spec.vdd, "cload": spec.cload, "vref": schematic.vref_default(spec)}
    return predict.bench_figures(kit.Kit(), bench, built("build/netlist/comparator.spice"), "tt", 0,
                                 dict(bias, **params), names, folder, seed)


def hand_and_xschem(tmp_path, name, names, params, seeds=(None,)):
    """The figures of the hand-written and the xschem deck of a bench, seed by seed."""
    decks = {"hand": HAND / f"{name}.sp", "xschem": built(f"build/benches/{name}.spice")}
    tasks = [(which, seed) for seed in seeds for which in decks]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = pool.map(lambda task: figures(decks[task[0]], names, tmp_path / f"{task[0]}_{task[1]}", params,
                                                task[1]), tasks)
        return {task: result for task, result in zip(tasks, results)}


def test_energy_of_the_xschem_deck_equals_the_hand_deck(tmp_path):
    result = hand_and_xschem(tmp_path, "energy", ("net_fj", "recovered_ratio"), {})
    hand, xschem = result[("hand", None)], result[("xschem", None)]
    print(f"energy: hand deck {hand['net_fj']:.4f} fJ, xschem deck {xschem['net_fj']:.4f} fJ; recovered "
          f"{hand['recovered_ratio']:.5f} and {xschem['recovered_ratio']:.5f}")
    assert xschem["net_fj"] == pytest.approx(hand["net_fj"], rel=0.005)
    assert xschem["recovered_ratio"] == pytest.approx(hand["recovered_ratio"], rel=0.005)


@pytest.mark.parametrize("overdrive", [-0.003, 0.003])
def test_decision_of_the_xschem_deck_equals_the_hand_deck(tmp_path, overdrive):
    names = ("sense_v", "high_v", "low_v")
    result = hand_and_xschem(tmp_path, "decide", names, {"overdrive": overdrive})
    for name in names:
        assert result[("xschem", None)][name] == pytest.approx(result[("hand", None)][name], abs=1e-4)


def test_offset_of_the_xschem_deck_equals_the_hand_deck_sample_by_sample(tmp_path):
    result = hand_and_xschem(tmp_path, "offset", ("offset_mv",), {}, SEEDS)
    offsets = [(result[("hand", seed)]["offset_mv"], result[("xschem", seed)]["offset_mv"]) for seed in SEEDS]
    largest = max(abs(xschem - hand) for hand, xschem in offsets)
    print(f"offset: {len(offsets)} seeds, hand deck sigma {statistics.stdev(hand for hand, _ in offsets):.4f} mV, "
          f"xschem deck {statistics.stdev(xschem for _, xschem in offsets):.4f} mV, largest difference "
          f"{largest * 1e3:.2f} uV against a last step of {LAST_STEP_MV * 1e3:.1f} uV")
    assert len({round(hand, 4) for hand, _ in offsets}) > 1, offsets
    for hand, xschem in offsets:
        assert abs(xschem - hand) <= LAST_STEP_MV, offsets
