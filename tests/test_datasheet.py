# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet tables against the run they come from
# ----------------------------------------------------------------------------

import csv
import json
import shutil
import statistics
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from fenland_sizer import cli, datasheet, specification

CASE = CASES / "datasheet"
SIGNOFF = ROOT / "signoff" / "comparator.toml"
NAME = "the trimmed test run"
COMMAND = datasheet.COMMAND
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml", SIGNOFF)


def read(folder, spec):
    return datasheet.read(folder, spec, SIGNOFF, ROOT)


def copied(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder, ignore=shutil.ignore_patterns("*.py"))
    return folder


def source_values(folder=CASE):
    """{row: [(where, value, unit)]} of a values.csv, read apart from the generator."""
    found = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            found.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    return found


def table_rows(text):
    """{first cell: [cells]} of the markdown tables of a block."""
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not set(line) <= set("|-: "):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            found[cells[0].strip("`")] = cells
    return found


def in_unit(text, shown, unit):
    """A table's number in the unit of its row."""
    factor = 1.0
    if shown != unit:
        factor = PREFIX.get(shown[:1], 1.0) / (PREFIX[unit[:1]] if len(unit) > 1 and unit[:1] in PREFIX else 1.0)
    return float(text) * factor


def corner_of(where):
    return where.split(",")[0].split()[0]


def limits_of_configuration():
    rows = {}
    configuration = tomllib.loads(SIGNOFF.read_text())
    limits = tomllib.loads((ROOT / configuration["include"]).read_text())
    for entry in limits["spec"] + configuration["spec"]:
        rows[entry["name"]] = entry
    return rows


# ----------------------------------------------------------------------------
# Tables against the run
# ----------------------------------------------------------------------------

def test_every_figure_of_the_table_comes_from_the_run(spec):
    run = read(CASE, spec)
    table = table_rows(datasheet.blocks(run, spec, NAME)["characteristics"])
    report = json.loads((CASE / "report.json").read_text())
    values = source_values()
    configuration = limits_of_configuration()
    binding = [row["name"] for row in tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())["spec"]]
    assert set(values) <= set(table)
    assert set(table) - {"Row"} == set(configuration)

    said = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"]["notes"]:
        name, _, rest = note.removeprefix("stretch row ").partition(", ")
        said[name] = rest.partition(":")[0]

    for name, found in values.items():
        cells = table[name]
        _, figure, kind, limit, shown, least, where_least, middle, greatest, where_greatest, verdict = cells
        entry = configuration[name]
        unit = found[0][2]
        assert figure == f"`{entry['figure']}`"
        assert kind == ("stretch" if entry.get("stretch") else "binding" if name in binding else "project")
        for word, key in (("least", "min"), ("most", "max")):
            if key in entry:
                assert f"at {word} {entry[key]:g}" in limit

        numbers = [value for _, value, _ in found]
        low = min(numbers)
        high = max(numbers)
        assert in_unit(least, shown, unit) == pytest.approx(low, rel=6e-6, abs=1e-12)
        assert in_unit(greatest, shown, unit) == pytest.approx(high, rel=6e-6, abs=1e-12)
        for cell, value in ((where_least, low), (where_greatest, high)):
            wheres = [where for where, number, _ in found if number == value]
            words = datasheet.condition_text(datasheet.place(wheres[0], run.corners), run.corners)
            assert cell == words + (f", and {len(wheres) - 1} more" if len(wheres) > 1 else "")

        typical = [value for where, value, _ in found if corner_of(where) == "tt_0c"] or numbers
        if len(typical) == 1:
            assert in_unit(middle, shown, unit) == pytest.approx(typical[0], rel=6e-6, abs=1e-12)
        else:
            bottom, top = middle.split(" to ")
            assert in_unit(bottom, shown, unit) == pytest.approx(min(typical), rel=6e-6, abs=1e-12)
            assert in_unit(top, shown, unit) == pytest.approx(max(typical), rel=6e-6, abs=1e-12)
        assert verdict == {"pass": "met"}.get(said[name], said[name])

    # measured no value, and absent from the run
    assert table["offset_margin"][-1] == "not measured"
    assert table["offset_margin"][5:10] == ["", "", "", "", ""]
    assert table["input_noise"][-1] == "not in the run"


def test_cell_and_sigma_tables_come_from_the_run(spec):
    run = read(CASE, spec)
    fresh = datasheet.blocks(run, spec, NAME)
    report = json.loads((CASE / "report.json").read_text())

    cell = table_rows(fresh["cell"])
    for check in ("lvs", "pex"):
        for name, entry in report["checks"][check]["figures"].items():
            assert cell[name][2] == check
            assert float(cell[name][3]) == pytest.approx(entry["value"], rel=6e-6)

    sigma = table_rows(fresh["sigma"])
    for where, value, _ in source_values()["offset_sigma"]:
        corner = run.corners[corner_of(where)]
        assert float(sigma[f"{corner.process} {corner.temp:g} C"][1]) == pytest.approx(value, rel=6e-6)
    assert "sigma of 40 samples" in fresh["sigma"]


def test_window_table_comes_from_the_run(spec):
    run = read(CASE, spec)
    rows = table_rows(datasheet.window_block(run, NAME) and "\n".join(datasheet.window_block(run, NAME)))
    values = source_values()["metastable_window"]
    assert len(values) >= 3
    for where, value, unit in values:
        corner = run.corners[where.split()[0]]
        shown = rows[f"{corner.process} {corner.temp:g} C"][1]
        assert float(shown) == pytest.approx(value, rel=1e-5)


def test_window_with_two_values_at_a_corner_is_refused(tmp_path, spec):
    folder = copied(tmp_path)
    path = folder / "spec" / "values.csv"
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    lines.append(next(line for line in lines if line["row"] == "metastable_window"))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(lines)
    with pytest.raises(datasheet.DatasheetError, match="metastable_window.* 2 values at"):
        datasheet.window_block(read(folder, spec), NAME)


def test_ports_and_conditions_come_from_the_configuration(spec):
    fresh = datasheet.blocks(read(CASE, spec), spec, NAME)
    ports = table_rows(fresh["ports"])
    assert tuple(name for name in ports if name != "Port") == specification.cell_ports(SIGNOFF)
    conditions = table_rows(fresh["conditions"])
    for corner in tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())["corner"]:
        cells = conditions[corner["name"]]
        assert cells[1:4] == [corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V"]
        assert float(cells[4].split()[0]) * 1e-15 == pytest.approx(corner["params"]["cload"])


def test_every_block_names_the_run(spec):
    fresh = datasheet.blocks(read(CASE, spec), spec, NAME)
    for name, text in fresh.items():
        assert NAME in text, name


def test_run_needs_a_name(spec):
    with pytest.raises(datasheet.DatasheetError, match="needs a name"):
        datasheet.blocks(read(CASE, spec), spec, " ")


# ----------------------------------------------------------------------------
# Least, typical and greatest
# ----------------------------------------------------------------------------

def places(pairs):
    return [(datasheet.place(where, {"tt_0c": None, "ss_85c": None}), value) for where, value in pairs]


@pytest.mark.parametrize("pairs", [
    [("tt_0c vref=0.8", 1.0), ("ss_85c vref=0.8", 2.0)],
    [("ss_85c vref=0.8", 2.0), ("tt_0c vref=0.8", 1.0)],
])
def test_least_and_greatest_in_both_orders(pairs):
    least, greatest = datasheet.extremes(places(pairs))
    assert (least.value, least.spot.corner, least.others) == (1.0, "tt_0c", 0)
    assert (greatest.value, greatest.spot.corner, greatest.others) == (2.0, "ss_85c", 0)


def test_equal_values_give_the_first_place_and_the_count():
    least, greatest = datasheet.extremes(places([("ss_85c vref=0.8", 1.0), ("tt_0c vref=0.8", 1.0)]))
    assert (least.spot.corner, least.others) == ("ss_85c", 1)
    assert (greatest.spot.corner, greatest.others) == ("ss_85c", 1)


def test_file_order_does_not_move_the_table(tmp_path, spec):
    folder = copied(tmp_path)
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    (folder / "spec" / "values.csv").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    forward = table_rows(datasheet.blocks(read(CASE, spec), spec, NAME)["characteristics"])
    backward = table_rows(datasheet.blocks(read(folder, spec), spec, NAME)["characteristics"])
    for name in ("energy_per_conversion", "offset_sigma", "recovered_energy"):
        assert backward[name] == forward[name]


def test_typical_is_the_range_at_the_typical_corner():
    values = places([("tt_0c vref=0.65", 3.0), ("ss_85c vref=0.65", 9.0), ("tt_0c vref=1.0", 2.0)])
    assert datasheet.typical(values, "tt_0c") == [3.0, 2.0]
    assert datasheet.typical(values, "ff_0c") == []


@pytest.mark.parametrize("unit, numbers, shown", [
    ("V", [0.0099], "mV"),
    ("V", [0.01], "V"),
    ("V", [-2.08e-5, 1.26e-5], "uV"),
    ("fJ", [9999.0], "fJ"),
    ("fJ", [10000.0], "pJ"),
    ("um2", [0.001], "um2"),
    ("", [0.5], ""),
])
def test_display_unit_just_either_side_of_its_bounds(unit, numbers, shown):
    assert datasheet.display_unit(unit, numbers)[0] == shown


def test_worst_corner_follows_the_limit():
    row = datasheet.Row("offset_sigma", "offset.offset_mv", "binding", None, 4.0, "mV", "sigma")
    pairs = [("tt_0c vref=0.8", 2.9), ("ss_85c vref=0.8", 3.1)]
    for pairs in (pairs, pairs[::-1]):
        assert datasheet.worst_corner(datasheet.Outcome(row, "met", "", places(pairs))) == "ss_85c"
    row = datasheet.Row("output_high", "decide.high_v", "binding", 1.05, None, "V", "worst")
    assert datasheet.worst_corner(datasheet.Outcome(row, "met", "", places(
        [("tt_0c vref=0.8", 1.1998), ("ss_85c vref=0.8", 1.1999)]))) == "tt_0c"


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------

def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def items(report):
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def test_missing_report_is_refused(tmp_path, spec):
    folder = copied(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no sign-off report"):
        read(folder, spec)


def test_bad_json_is_refused(tmp_path, spec):
    folder = copied(tmp_path)
    (folder / "report.json").write_text((CASE / "report.json").read_text()[:-40])
    with pytest.raises(datasheet.DatasheetError, match="not a sign-off report"):
        read(folder, spec)


@pytest.mark.parametrize("change, message", [
    (lambda report: report["figures"].pop("spec.energy_per_conversion"), "gives no value of energy_per_conversion"),
    (lambda report: report["checks"]["lvs"]["figures"]["comparator.area_um2"].pop("value"), "has no value"),
    (lambda report: report["figures"].update({"spec.offset_sigma": "abc"}), "is 'abc', not a number"),
    (lambda report: report["checks"]["pex"]["figures"]["comparator.wiring_fF"].update({"value": None}), "not a number"),
    (lambda report: items(report)["area"].pop("status"), "lacks its name, status or text"),
    (lambda report: report["checks"].pop("spec"), "has no spec check"),
    (lambda report: items(report)["area"].update({"name": "made_up"}), "which the configuration does not give"),
    (lambda report: report["figures"].update({"spec.energy_per_conversion": 33.0}), "none of its values"),
    (lambda report: items(report)["area"].update({"text": "244.8015 um2 (at most 240) at the bounding box"}),
     "judged area at most 240"),
])
def test_garbled_report_is_refused(tmp_path, spec, change, message):
    folder = copied(tmp_path)
    edit_report(folder, change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        read(folder, spec)


def test_row_without_values_is_refused(tmp_path, spec):
    folder = copied(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("energy_per_conversion,")))
    with pytest.raises(datasheet.DatasheetError, match="holds no value of"):
        read(folder, spec)


@pytest.mark.parametrize("old, new, message", [
    (",33.276,fJ", ",abc,fJ", "has the value 'abc'"),
    (",33.276,fJ", ",inf,fJ", "is inf"),
    (",33.276,fJ", ",33.276,pJ", "in fJ, pJ"),
    ("row,where,value", "name,place,figure", "not the values of a sign-off run"),
    ("energy_per_conversion,tt_0c vref=0.65", "energy_per_conversion,xx_0c vref=0.65", "names no corner"),
    ("energy_per_conversion,tt_0c vref=0.65", "energy_per_conversion,tt_0c vref0.65", "is not NAME=VALUE"),
    (",\"tt_0c vref=0.8, sigma of 40 samples\"", ",\"tt_0c vref=0.8, sigma of forty\"", "no statistic of samples"),
])
def test_garbled_values_are_refused(tmp_path, spec, old, new, message):
    folder = copied(tmp_path)
    path = folder / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        read(folder, spec)


def test_missing_values_are_refused(tmp_path, spec):
    folder = copied(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no sign-off values"):
        read(folder, spec)


# ----------------------------------------------------------------------------
# Offset samples from the logs
# ----------------------------------------------------------------------------

def write_samples(folder, spec, change=None):
    """Logs of the offset samples at the worst corner whose sigma is the run's."""
    run = read(folder, spec)
    outcome = run.outcome("offset_sigma")
    corner = datasheet.worst_corner(outcome)
    spot, sigma = next((spot, value) for spot, value in outcome.values if spot.corner == corner)
    pattern = np.array([-1.0, 1.0] * (spot.samples // 2))
    samples = -0.5 + pattern * sigma / statistics.stdev(pattern)
    stem = spot.text.partition(", ")[0].replace(" ", "_").replace("=", "_")
    for number, value in enumerate(samples, start=1):
        log = folder / "spec" / "offset" / f"{stem}_sample_{number}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"vp = 1.2\nvn = 0\noffset_mv = {float(value)!r}\n")
    if change:
        change(folder / "spec" / "offset" / f"{stem}_sample_7" / "run.log")
    return run, samples


def test_offset_samples_are_read_from_every_log(tmp_path, spec):
    run, samples = write_samples(copied(tmp_path), spec)
    corner, found = datasheet.offset_samples(run)
    assert corner == "ss_85c"
    assert found == pytest.approx(list(samples))


@pytest.mark.parametrize("change, message", [
    (lambda log: log.unlink(), "no log"),
    (lambda log: log.write_text("vp = 1.2\nvn = 0\noffset: no trip point, 1 faults\n"), "prints offset_mv 0 times"),
    (lambda log: log.write_text("offset_mv = 0.1\noffset_mv = 0.2\n"), "prints offset_mv 2 times"),
    (lambda log: log.write_text("offset_mv = abc\n"), "not a number"),
    (lambda log: log.write_text("offset_mv = 5.0\n"), "give a sigma of"),
])
def test_missing_or_garbled_log_is_refused(tmp_path, spec, change, message):
    run, _ = write_samples(copied(tmp_path), spec, change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.offset_samples(run)


# ----------------------------------------------------------------------------
# Decide deck
# ----------------------------------------------------------------------------

DECK = """* run at tt, 1.2 V, 0 C
.include cells.spice
xdut pc inp vref outp outn 0 comparator
.tran 1u 2.6m 0 5u
.meas tran vp find v(outp) at=2.5m
.control
set num_threads=1
.endc
.end
"""
CELLS = """.subckt comparator pc inp vref outp outn vss
Rw15 dn dn__label4xt3 12.351
Rw30 dp dp__label5xt3 12.351
.ends
"""


def decide_folder(tmp_path, spec, deck=DECK, cells=CELLS):
    folder = copied(tmp_path)
    run = read(folder, spec)
    spot, _ = datasheet.decision_point(run)
    source = folder / "spec" / "decide" / spot.text.replace(" ", "_").replace("=", "_")
    source.mkdir(parents=True)
    (source / "run.sp").write_text(deck)
    (source / "cells.spice").write_text(cells)
    return run


def test_decide_deck_gains_the_traces_in_its_control_block(tmp_path, spec):
    run = decide_folder(tmp_path, spec)
    folder, text, traces = datasheet.decision_deck(run, tmp_path / "work")
    assert traces == ["v(pc)", "v(xdut.dn)", "v(xdut.dp)", "v(outp)", "v(outn)"]
    control = text.split(".control\n")[1].split(".endc")[0].splitlines()
    assert control == ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                       f"wrdata decision.txt {' '.join(traces)}", "quit"]
    assert (folder / "cells.spice").read_text() == CELLS
    assert folder == tmp_path / "work" / "decide"


@pytest.mark.parametrize("deck, cells, message", [
    (DECK.replace(".control\n", ""), CELLS, "no single control block"),
    (DECK, CELLS.replace("Rw30 dp ", "Rw30 dq "), "has no node dp"),
])
def test_decide_deck_that_cannot_be_traced_is_refused(tmp_path, spec, deck, cells, message):
    run = decide_folder(tmp_path, spec, deck, cells)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.decision_deck(run, tmp_path / "work")


def test_missing_decide_run_is_refused(tmp_path, spec):
    with pytest.raises(datasheet.DatasheetError, match="the run has no"):
        datasheet.decision_deck(read(copied(tmp_path), spec), tmp_path / "work")


# ----------------------------------------------------------------------------
# Plot size
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size, refused", [(datasheet.PLOT_BYTES, False), (datasheet.PLOT_BYTES + 1, True)])
def test_plot_size_just_either_side_of_the_limit(tmp_path, size, refused):
    path = tmp_path / "plot.png"
    path.write_bytes(b"\0" * size)
    if refused:
        with pytest.raises(datasheet.DatasheetError, match="more than the 100000"):
            datasheet.check_size(path)
        assert not path.exists()
    else:
        assert datasheet.check_size(path) == path


def test_plot_over_the_limit_is_refused(tmp_path):
    figure, axes = datasheet.pyplot().subplots(figsize=(8, 8))
    axes.imshow(np.random.default_rng(1).random((800, 800)))
    with pytest.raises(datasheet.DatasheetError, match="more than the"):
        datasheet.save(figure, tmp_path / "noise.png")


# ----------------------------------------------------------------------------
# Generated blocks of the document
# ----------------------------------------------------------------------------

def skeleton(names, extra=""):
    parts = ["# Comparator", "", "Written by hand.", ""]
    for name in names:
        parts += [f"<!-- begin generated: {name}, by {datasheet.COMMAND} -->",
                  f"<!-- end generated: {name} -->", "", "More text.", ""]
    return "\n".join(parts) + extra


def filled(tmp_path, spec):
    fresh = datasheet.blocks(read(CASE, spec), spec, NAME)
    doc = tmp_path / "comparator.md"
    doc.write_text(skeleton(fresh))
    datasheet.fill(doc, fresh)
    plots = tmp_path / "plots"
    plots.mkdir()
    for name in ("decision_sweep", "reference_sweep", "energy", "offset", "decision"):
        (plots / f"{name}.png").write_bytes(b"\0" * 100)
    return doc, plots, fresh


def test_filled_document_keeps_its_own_text_and_passes_the_check(tmp_path, spec):
    doc, plots, fresh = filled(tmp_path, spec)
    text = doc.read_text()
    assert text.count("More text.") == len(fresh) and "Written by hand." in text
    assert datasheet.parse(text) == fresh
    assert datasheet.differences(doc, fresh, plots) == []


def test_changed_figure_fails_the_check(tmp_path, spec):
    doc, plots, fresh = filled(tmp_path, spec)
    doc.write_text(doc.read_text().replace("| ss 85 C ", "| ss 86 C "))
    found = datasheet.differences(doc, fresh, plots)
    changed = sorted(name for name, body in fresh.items() if "| ss 85 C " in body)
    assert "sigma" in changed
    assert any(line.startswith("-| ss 86 C ") for line in found)
    assert any(line.startswith("+| ss 85 C ") for line in found)
    assert sorted(line.split()[1] for line in found if line.endswith("differs:")) == changed


def test_missing_block_and_missing_or_large_plot_fail_the_check(tmp_path, spec):
    doc, plots, fresh = filled(tmp_path, spec)
    (plots / "energy.png").unlink()
    (plots / "offset.png").write_bytes(b"\0" * (datasheet.PLOT_BYTES + 1))
    text = doc.read_text()
    start = text.index("<!-- begin generated: cell,")
    end = text.index("<!-- end generated: cell -->") + len("<!-- end generated: cell -->")
    doc.write_text(text[:start] + text[end:])
    found = datasheet.differences(doc, fresh, plots)
    assert f"{doc} has no block cell" in found
    assert any("energy.png, which does not exist" in line for line in found)
    assert any("offset.png, which has 100001 bytes" in line for line in found)


@pytest.mark.parametrize("text, message", [
    ("# Comparator\n\nNo block at all.\n", "no generated block"),
    (skeleton(["ports"]).replace("<!-- end generated: ports -->", ""), "block ports has no end"),
    ("<!-- end generated: ports -->\n", "has no beginning"),
    (skeleton(["ports"]).replace("<!-- end generated: ports -->", f"<!-- begin generated: cell, by {COMMAND} -->"),
     "begins inside block ports"),
    (skeleton(["ports", "ports"]), "given twice"),
    (skeleton(["ports"]).replace("(make datasheet)", "(by hand)"), "not 'fenland-sizer datasheet"),
    (skeleton(["ports"]) + "<!-- begin generated ports -->\n", "garbled marker"),
])
def test_garbled_document_is_refused(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.parse(text)


def test_fill_refuses_a_document_without_every_block(tmp_path, spec):
    fresh = datasheet.blocks(read(CASE, spec), spec, NAME)
    doc = tmp_path / "comparator.md"
    doc.write_text(skeleton([name for name in fresh if name != "energy"] + ["extra"]))
    with pytest.raises(datasheet.DatasheetError, match="has no block energy; has blocks extra that are not generated"):
        datasheet.fill(doc, fresh)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def check_command(doc, plots, work):
    return cli.main(["datasheet", "--check", "--run", str(CASE), "--run-name", NAME, "--doc", str(doc),
                     "--plots", str(plots), "--work", str(work), "--spec", str(ROOT / "specs" / "comparator.toml"),
                     "--limits", str(ROOT / "signoff" / "comparator.limits.toml"), "--signoff", str(SIGNOFF)])


def test_check_command_passes_an_equal_document_and_fails_another(tmp_path, spec, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    doc, plots, _ = filled(tmp_path, spec)
    assert check_command(doc, plots, tmp_path / "work") == 0
    assert (tmp_path / "work" / "blocks.md").is_file()
    assert "datasheet: PASS" in capsys.readouterr().out

    doc.write_text(doc.read_text().replace("| `vss`", "| `gnd`"))
    assert check_command(doc, plots, tmp_path / "work") == 1
    assert "datasheet: block ports differs:" in capsys.readouterr().out

    doc.write_text("# Comparator\n")
    assert check_command(doc, plots, tmp_path / "work") == 1
    assert "no generated block" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ('[[spec]]\nname = "cs_reset"\nmax = 0.05\n', "lacks its name or figure"),
    ('[[spec]]\nname = "area"\nfigure = "comparator.area_um2"\nmax = 250\n', "area is given twice"),
    ('[[spec]]\nname = "cs_reset"\nfigure = "decide.reset_v"\nmax = "low"\n', "must be a number"),
    ("[[spec]\n", "is not valid TOML"),
])
def test_missing_or_garbled_configuration_is_refused(tmp_path, text, message):
    path = tmp_path / "comparator.toml"
    if text is not None:
        path.write_text(f'include = "{ROOT / "signoff" / "comparator.limits.toml"}"\n' + text)
    with pytest.raises((datasheet.DatasheetError, specification.SpecificationError), match=message):
        datasheet.read_rows(path, ROOT)
