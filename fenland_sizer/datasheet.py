# ----------------------------------------------------------------------------
# datasheet.py    generated tables and plots of the comparator's datasheet
# ----------------------------------------------------------------------------

import difflib
import json
import math
import re
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenland_sizer import kit as kitmod
from fenland_sizer import model, specification

DOC = Path("doc/comparator.md")
PLOTS = Path("doc/comparator")
WORK = Path("build/datasheet")
COMMAND = "fenland-sizer datasheet (make datasheet)"
CELL = "comparator"
PLOT_BYTES = 100_000

SWEEP = "sweep.sense_v"
REFERENCE = "vref_sweep.sense_v"
ENERGY = "energy.net_fj"
DECISION = "decide.sense_v"
OFFSET_ROW = "offset_sigma"
WINDOW_ROW = "metastable_window"
VREF = 0.80
OVERDRIVE = 0.003
LATCH = ("dn", "dp")

PORTS = {
    "pc": ("supply", "sine power-clock, 0 V to {vdd:g} V at {frequency}"),
    "inp": ("input", "signal from the shaper, 0 V to {vdd:g} V"),
    "vref": ("input", "threshold, {low:.2f} V to {high:.2f} V"),
    "outp": ("output", "high at the clock peak when inp is above vref"),
    "outn": ("output", "complement of outp"),
    "vss": ("ground", "substrate and C_S return"),
}
CELL_FIGURES = {"area": "bounding box of the layout", "wiring": "wiring capacitance after extraction"}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
BASES = ("V", "J", "F", "s", "A", "W", "Hz")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$", re.DOTALL)
LIMIT_TEXT = re.compile(r"\((at (?:least|most) [^)]*|no limit)\)")
SAMPLES = re.compile(r"^(\S+) of (\d+) samples$")
BEGIN = re.compile(r"^<!-- begin generated: ([a-z][a-z0-9-]*), by (.+) -->$")
END = re.compile(r"^<!-- end generated: ([a-z][a-z0-9-]*) -->$")
MARKER = re.compile(r"^\s*<!--\s*(begin|end)\b.*generated", re.IGNORECASE)


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows of the sign-off configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    kind: str            # binding, project or stretch
    least: float | None
    most: float | None
    unit: str
    statistic: str       # worst, or the statistic of a sampled row

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limits(self):
        """The limits as sign-off words them in report.json."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.least), ("most", self.most))
                         if bar is not None) or "no limit"

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        words = " and ".join(f"at {word} {bar:g}{unit}" for word, bar in (("least", self.least), ("most", self.most))
                             if bar is not None) or "no limit"
        return f"{self.statistic} {words}" if self.statistic != "worst" else words

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most)) if bar is not None],
                   default=0.0)


def read_rows(signoff, root=Path(".")):
    """Every [[spec]] row of the sign-off configuration and of the files it includes, in sign-off's order."""
    signoff, root = Path(signoff), Path(root)
    configuration = specification.read_toml(signoff, DatasheetError, "the sign-off configuration ")
    included = configuration.get("include", [])
    included = [included] if isinstance(included, str) else list(included)
    entries = []
    for path in included:
        found = specification.read_toml(root / path, DatasheetError, "an included file ")
        entries += [(entry, "binding", root / path) for entry in found.get("spec", [])]
    entries += [(entry, "project", signoff) for entry in configuration.get("spec", [])]
    rows = {}
    for entry, kind, path in entries:
        try:
            name, figure = str(entry["name"]), str(entry["figure"])
            least = _bar(entry.get("min"), f"{path}: {name} min")
            most = _bar(entry.get("max"), f"{path}: {name} max")
            row = Row(name, figure, "stretch" if entry.get("stretch", False) else kind, least, most,
                      str(entry.get("unit", "")), str(entry.get("statistic", "worst")))
        except (KeyError, TypeError, AttributeError) as error:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure ({error})") from None
        if name in rows:
            raise DatasheetError(f"{path}: row {name} is given twice")
        rows[name] = row
    if not rows:
        raise DatasheetError(f"{signoff}: no [[spec]] row")
    return rows


def _bar(value, where):
    return None if value is None else specification.number(value, where)


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Place:
    corner: str | None           # None for a figure of the cell, such as its area
    conditions: dict
    statistic: str
    samples: int
    text: str


def place(where, corners):
    """A value's where in values.csv, such as 'tt_0c overdrive=-0.003 vref=0.8' or 'ss_85c vref=0.8, sigma of 40
    samples'."""
    head, _, tail = where.partition(", ")
    words = head.split()
    if not words or words[0] not in corners:
        return Place(None, {}, "", 0, where)
    conditions = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise DatasheetError(f"the condition {word!r} of {where!r} is not NAME=VALUE")
        try:
            conditions[key] = float(value)
        except ValueError:
            conditions[key] = value
    statistic, samples = "", 0
    if tail:
        match = SAMPLES.match(tail)
        if not match:
            raise DatasheetError(f"{where!r} ends in {tail!r}, which is no statistic of samples")
        statistic, samples = match[1], int(match[2])
    return Place(words[0], conditions, statistic, samples, where)


@dataclass
class Outcome:
    row: Row
    verdict: str
    reason: str          # the report's text where the row has no value
    values: list         # [(Place, value)] in the order of values.csv


@dataclass
class Run:
    folder: Path
    verdict: str
    outcomes: list
    cell_figures: list   # [(name, check, value)]
    corners: dict        # name: specification.Corner, in the specification's order

    @property
    def typical(self):
        return next(iter(self.corners))

    def outcome(self, name):
        for outcome in self.outcomes:
            if outcome.row.name == name:
                return outcome
        raise DatasheetError(f"the run has no row {name}")

    def by_figure(self, figure):
        found = [outcome for outcome in self.outcomes if outcome.row.figure == figure and outcome.values]
        if not found:
            raise DatasheetError(f"no row of the run has values of {figure}")
        return found


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {path}")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: not a sign-off report (no checks)")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path}: the run has no spec check")
    if not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes", []), list):
        raise DatasheetError(f"{path}: the spec check has no list of items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise DatasheetError(f"{path}: an item of the spec check lacks its name, status or text ({item!r})")
    if not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: the report gives no verdict")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the report gives no figures")
    for name, value in figures.items():
        if not _is_number(value):
            raise DatasheetError(f"{path}: the figure {name} is {value!r}, not a number")
    for name, check in report["checks"].items():
        for figure, entry in (check.get("figures") or {}).items() if isinstance(check, dict) else ():
            if not isinstance(entry, dict) or "value" not in entry:
                raise DatasheetError(f"{path}: the figure {figure} of check {name} has no value")
            if not _is_number(entry["value"]):
                raise DatasheetError(f"{path}: the figure {figure} of check {name} is {entry['value']!r}, not a number")
    return report


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_values(path):
    try:
        return model.read_values(path)
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None


def read_run(folder, rows, corners):
    """The spec check of a sign-off run, one outcome for each row of the configuration."""
    folder = Path(folder)
    path, table = folder / "report.json", folder / "spec" / "values.csv"
    report = read_report(path)
    values = read_values(table)
    spec = report["checks"]["spec"]

    # verdict of every row
    said = {}
    for item in spec["items"]:
        name = item["name"]
        if name == "corners" or "/" in name:
            continue
        if name not in rows:
            raise DatasheetError(f"{path}: the spec check has a row {name}, which the configuration does not give")
        verdict = "met" if item["status"] == "pass" else "missed" if values.get(name) else "not measured"
        said[name] = (verdict + ", pending" * ("pending" in item) + ", out of reach" * bool(item.get("may_stand")),
                      item["text"])
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(str(note))
        if match:
            if match[1] not in rows:
                raise DatasheetError(f"{path}: the spec check has a stretch row {match[1]}, "
                                     f"which the configuration does not give")
            said[match[1]] = (match[2], match[3])
    for name in values:
        if name not in rows:
            raise DatasheetError(f"{table}: holds a row {name}, which the configuration does not give")
        if name not in said:
            raise DatasheetError(f"{path}: gives no verdict of {name}, which values.csv holds")

    # values of every row, held against the report
    outcomes = []
    for name, row in rows.items():
        if name not in said:
            reason = "the configuration gives the row, and the run did not hold it"
            outcomes.append(Outcome(row, "not in the run", reason, []))
            continue
        verdict, text = said[name]
        found = values.get(name, [])
        figure = report["figures"].get(f"spec.{name}")
        if verdict.startswith(("met", "missed", "measured")) and not found:
            raise DatasheetError(f"{path}: gives {name} as {verdict}, but values.csv holds no value of it")
        if found and figure is None:
            raise DatasheetError(f"{path}: gives no value of {name}, while values.csv holds {len(found)}")
        if figure is not None and not found:
            raise DatasheetError(f"{path}: gives {name} as {figure:g}, while values.csv holds no value of it")
        if found and not any(math.isclose(value, figure, rel_tol=1e-12, abs_tol=0.0) for _, value, _ in found):
            raise DatasheetError(f"{path}: the worst {name} is {figure:g}, which is none of its values in values.csv; "
                                 f"the two files are of different runs")
        units = {unit for _, _, unit in found}
        if found and units != {row.unit}:
            raise DatasheetError(f"{table}: gives {name} in {', '.join(sorted(units)) or 'no unit'}, "
                                 f"the configuration in {row.unit or 'no unit'}")
        limit = LIMIT_TEXT.search(text)
        if found and limit and limit[1] != row.limits:
            raise DatasheetError(f"{path}: judged {name} {limit[1]}, while the configuration says {row.limits}")
        placed = [(place(where, corners), value) for where, value, _ in found]
        for spot, _ in placed:
            if spot.corner is None and (row.bench != CELL or len(placed) > 1):
                raise DatasheetError(f"{table}: {name} has a value at {spot.text!r}, which names no corner "
                                     f"of the specification")
        outcomes.append(Outcome(row, verdict, "" if found else text, placed))

    # figures of the cell
    cell_figures = []
    for check_name, check in report["checks"].items():
        for figure, entry in (check.get("figures") or {}).items() if isinstance(check, dict) else ():
            if not figure.startswith("spec.") and figure not in [name for name, _, _ in cell_figures]:
                cell_figures.append((figure, check_name, float(entry["value"])))
    return Run(folder, report["verdict"], outcomes, cell_figures, corners)


# ----------------------------------------------------------------------------
# Least, typical and greatest
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Extreme:
    value: float
    spot: Place
    others: int          # further places with the same value


def extremes(values):
    """The least and the greatest of [(Place, value)], each at the first place where it occurs."""
    if not values:
        raise DatasheetError("no value to take the least and greatest of")
    found = []
    for pick in (min, max):
        value = pick(number for _, number in values)
        spots = [spot for spot, number in values if number == value]
        found.append(Extreme(value, spots[0], len(spots) - 1))
    return tuple(found)


def typical(values, corner):
    """The values at the typical corner, or those of a figure of the cell, which has no corner."""
    found = [number for spot, number in values if spot.corner == corner]
    return found or [number for spot, number in values if spot.corner is None]


def worst_corner(outcome):
    _, spot = min(((number, spot) for spot, number in outcome.values), key=lambda pair: outcome.row.margin(pair[0]))
    return spot.corner


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def split_unit(unit):
    """(prefix, base) of a unit that takes an SI prefix, or None."""
    if unit in BASES:
        return "", unit
    if unit[:1] in PREFIXES and unit[1:] in BASES:
        return unit[:1], unit[1:]
    return None


def display_unit(unit, numbers):
    """The unit in which a row's values read best, and the factor from the row's unit to it."""
    parts = split_unit(unit)
    largest = max((abs(number) for number in numbers), default=0.0)
    if parts is None or largest == 0 or 0.01 <= largest < 10000:
        return unit, 1.0
    prefix, base = parts
    scaled = largest * PREFIXES[prefix]
    choice = min(PREFIXES, key=lambda name: abs(math.floor(math.log10(scaled) / 3) * 3 - math.log10(PREFIXES[name])))
    return choice + base, PREFIXES[prefix] / PREFIXES[choice]


def number_text(value):
    return f"{value:#.6g}"


def corner_text(name, corners):
    corner = corners.get(name)
    return f"{corner.process} {corner.temp:g} C" if corner else name


def condition_text(spot, corners):
    """A place in words, such as 'ff 85 C, vref 0.65 V, -3 mV'."""
    if spot.corner is None:
        return spot.text
    words = [corner_text(spot.corner, corners)]
    order = ["vref", "overdrive", "end", "steps"]
    for key in sorted(spot.conditions, key=lambda name: (order.index(name) if name in order else len(order), name)):
        value = spot.conditions[key]
        if isinstance(value, str):
            words.append(f"{key} {value}")
        elif key == "vref":
            words.append(f"vref {value:.2f} V")
        elif key == "overdrive":
            words.append(f"{value * 1e3:+g} mV")
        elif key == "end":
            words.append("input at vdd" if value else "input at 0 V")
        elif key == "steps":
            words.append(f"{value:g} steps")
        else:
            words.append(f"{key} {value:g}")
    return ", ".join(words)


def extreme_text(extreme, corners):
    more = f", and {extreme.others} more" if extreme.others else ""
    return condition_text(extreme.spot, corners) + more


def table(header, lines, numeric=()):
    """A markdown table with its columns aligned, numeric columns to the right."""
    cells = [header] + lines
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = "|" + "|".join("-" * (width + 1) + ":" if column in numeric else "-" * (width + 2)
                          for column, width in enumerate(widths)) + "|"

    def row(line):
        return "| " + " | ".join(cell.rjust(width) if column in numeric else cell.ljust(width)
                                 for column, (cell, width) in enumerate(zip(line, widths))) + " |"

    return [row(header), rule] + [row(line) for line in lines]


# ----------------------------------------------------------------------------
# Generated blocks
# ----------------------------------------------------------------------------

def ports_block(spec, run_name):
    lines = []
    for port in spec.ports:
        if port not in PORTS:
            raise DatasheetError(f"the configuration's port {port} has no direction or function in the datasheet")
        direction, words = PORTS[port]
        text = words.format(vdd=spec.vdd, frequency=frequency_text(spec.frequency), low=spec.vrefs[0],
                            high=spec.vrefs[-1])
        lines.append([f"`{port}`", direction, text])
    return [f"The cell `comparator` has the following ports, in the order of the sign-off configuration "
            f"that {run_name} checked.", ""] + table(["Port", "Direction", "Function"], lines)


def frequency_text(frequency):
    return f"{frequency / 1e3:g} kHz" if frequency >= 1e3 else f"{frequency:g} Hz"


def conditions_block(spec, run_name):
    corners = [[corner.name, corner.process, f"{corner.temp:g} C", f"{corner.vdd:g} V", f"{corner.cload * 1e15:g} fF"]
               for corner in spec.corners]
    inputs = [["clock", f"sine from 0 V to the amplitude, {frequency_text(spec.frequency)}"],
              ["reference vref", f"{spec.vrefs[0]:.2f} V to {spec.vrefs[-1]:.2f} V"],
              ["overdrive of the decision rows", f"plus and minus {spec.overdrive * 1e3:g} mV"]]
    return ([f"The corners of the specification, at which {run_name} measured every row, are given in the following "
             "table. Every binding row must hold at each of them after extraction.", ""]
            + table(["Corner", "Process", "Temperature", "Clock amplitude (vdd)", "Load on each output (cload)"],
                    corners, numeric=(2, 3, 4))
            + ["", "The clock and the input are given by the following conditions of the design inputs.", ""]
            + table(["Condition", "Value"], inputs))


def characteristics_block(run, run_name):
    typical_words = corner_text(run.typical, run.corners)
    lines = []
    for outcome in run.outcomes:
        row = outcome.row
        cells = [f"`{row.name}`", f"`{row.figure}`", row.kind, row.limit_text()]
        if outcome.values:
            least, greatest = extremes(outcome.values)
            there = typical(outcome.values, run.typical)
            unit, factor = display_unit(row.unit, [least.value, greatest.value])
            if not there:
                middle = ""
            elif len(there) == 1:
                middle = number_text(there[0] * factor)
            else:
                middle = f"{number_text(min(there) * factor)} to {number_text(max(there) * factor)}"
            cells += [unit, number_text(least.value * factor), extreme_text(least, run.corners), middle,
                      number_text(greatest.value * factor), extreme_text(greatest, run.corners)]
        else:
            cells += [row.unit, "", "", "", "", ""]
        lines.append(cells + [outcome.verdict])
    text = [f"The following table gives every row of the specification check of {run_name}, which ended with "
            f"SIGNOFF {run.verdict}. The least and the greatest value of a row are taken over every corner and "
            f"condition at which it was measured, each with the first condition at which it occurs. The typical "
            f"value is the one at {typical_words}, and where a row has several conditions at {typical_words} (a vref "
            f"or overdrive sweep), the least and the greatest value there are given. A row with a sigma statistic "
            f"has one value at each corner, the sigma of its samples. Values are in the unit of their row's Unit "
            f"column, and the limit is in the unit of the row.", ""]
    text += table(["Row", "Figure", "Kind", "Limit", "Unit", "Least", "Where least", "Typical", "Greatest",
                   "Where greatest", "Verdict"],
                  lines, numeric=(5, 7, 8))
    empty = [outcome for outcome in run.outcomes if not outcome.values]
    if empty:
        text += ["", f"The following rows have no value in {run_name}, each with the reason that sign-off gives:", ""]
        text += [f"- `{outcome.row.name}`: {outcome.reason.strip()}" for outcome in empty]
    return text


def cell_block(run, run_name):
    lines = []
    for name, check, value in run.cell_figures:
        quantity = name.rpartition(".")[2]
        words, _, unit = quantity.rpartition("_")
        if not words:
            words, unit = quantity, ""
        lines.append([f"`{name}`", CELL_FIGURES.get(words, words), check, number_text(value), unit])
    if not lines:
        raise DatasheetError(f"the report of {run.folder} gives no figure of the cell")
    return ([f"The cell's own figures in {run_name} are given in the following table, with the check of the run "
             "that measured each.", ""]
            + table(["Figure", "Meaning", "Check", "Value", "Unit"], lines, numeric=(3,)))


def sigma_block(run, run_name):
    sampled = [outcome for outcome in run.outcomes if outcome.values and outcome.values[0][0].statistic]
    if not sampled:
        return [f"No row with a statistic of its samples has a value in {run_name}."]
    header, lines = ["Corner"], []
    for outcome in sampled:
        spot = outcome.values[0][0]
        header.append(f"`{outcome.row.name}` ({outcome.row.unit}, {spot.statistic} of {spot.samples} samples)")
    for name in run.corners:
        cells = [corner_text(name, run.corners)]
        for outcome in sampled:
            found = [number for spot, number in outcome.values if spot.corner == name]
            cells.append(number_text(found[0]) if len(found) == 1 else ", ".join(map(number_text, found)))
        lines.append(cells)
    return ([f"The rows with a statistic of their samples gave the following values at each corner in {run_name}.", ""]
            + table(header, lines, numeric=tuple(range(1, len(header)))))


def window_block(run, run_name):
    """The width of the metastable window at each corner, one value a corner."""
    outcome = run.outcome(WINDOW_ROW)
    if not outcome.values:
        return [f"The row `{WINDOW_ROW}` has no value in {run_name}."]
    lines = []
    for name in run.corners:
        found = [number for spot, number in outcome.values if spot.corner == name]
        if len(found) > 1:
            raise DatasheetError(f"`{WINDOW_ROW}` has {len(found)} values at {name} in {run.folder}, not one")
        if found:
            lines.append([corner_text(name, run.corners), number_text(found[0])])
    return ([f"The width of the metastable window with no mismatch, the row `{WINDOW_ROW}` of {run_name}, is given "
             "at each corner in the following table.", ""]
            + table(["Corner", f"Width ({outcome.row.unit})"], lines, numeric=(1,)))


def figure_block(number, file, alt, caption):
    return [f"![{alt}](comparator/{file})", "", f"Figure {number}. {caption}"]


def plot_blocks(run, run_name):
    """The figures in the order of the datasheet, each with its caption."""
    blocks = {}

    # one decision
    decision, sense = decision_point(run)
    blocks["decision"] = figure_block(
        1, "decision.png", "One decision",
        f"The clock, the latch nodes ({', '.join(LATCH)}) and the outputs through a decision at "
        f"{condition_text(decision, run.corners)}, from the decide deck of {run_name}, run again on its extracted "
        f"netlist. `sense_v` read {number_text(sense)} V at the clock peak, in the run and when run again.")

    # offset samples
    offset = run.outcome(OFFSET_ROW)
    if not offset.values:
        raise DatasheetError(f"the run has no value of {OFFSET_ROW}")
    corner = worst_corner(offset)
    spot, sigma = next((spot, number) for spot, number in offset.values if spot.corner == corner)
    blocks["offset"] = figure_block(
        2, "offset.png", "Offset samples",
        f"The {spot.samples} mismatch samples of `{OFFSET_ROW}` at {corner_text(corner, run.corners)}, its worst "
        f"corner, each the trip point of its search, from the logs of {run_name}. Their sigma is "
        f"{number_text(sigma)} {offset.row.unit}.")

    # sweeps
    sweep = run.by_figure(SWEEP)
    names = " and ".join(f"`{outcome.row.name}`" for outcome in sweep)
    vrefs = sorted({spot.conditions.get("vref") for outcome in sweep for spot, _ in outcome.values}, key=str)
    if len(vrefs) != 1 or not isinstance(vrefs[0], float):
        raise DatasheetError(f"the rows {names} are not at one vref ({vrefs})")
    blocks["decision-sweep"] = figure_block(
        3, "decision_sweep.png", "Decision sweep",
        f"Selected output minus the other at the clock peak (`sense_v`) against the overdrive at vref {vrefs[0]:.2f} V "
        f"at every corner, from the rows {names} of {run_name}. The dashed line is the limit.")
    reference = run.by_figure(REFERENCE)
    blocks["reference-sweep"] = figure_block(
        4, "reference_sweep.png", "Reference sweep",
        f"`sense_v` against vref at plus and minus {OVERDRIVE * 1e3:g} mV, at "
        f"{' and '.join(corner_text(name, run.corners) for name in bounding_corners(reference))}, where the least and "
        f"the greatest value of `{reference[0].row.name}` fall, from {run_name}. The dashed line is the limit.")

    # energy
    energy = run.by_figure(ENERGY)
    blocks["energy"] = figure_block(
        5, "energy.png", "Energy per conversion",
        f"Net energy delivered by the power-clock over one settled cycle against vref at every corner, from the row "
        f"`{energy[0].row.name}` of {run_name}.")
    return blocks


def bounding_corners(outcomes):
    values = [pair for outcome in outcomes for pair in outcome.values]
    least, greatest = extremes(values)
    return list(dict.fromkeys([least.spot.corner, greatest.spot.corner]))


def decision_point(run):
    """(Place, sense_v) of the decide run at the typical corner, vref 0.80 V and the positive overdrive."""
    for outcome in run.by_figure(DECISION):
        for spot, number in outcome.values:
            if (spot.corner == run.typical and spot.conditions.get("vref") == VREF
                    and spot.conditions.get("overdrive") == OVERDRIVE and len(spot.conditions) == 2):
                return spot, number
    raise DatasheetError(f"the run has no {DECISION} at {run.typical}, vref {VREF:g} V and {OVERDRIVE * 1e3:+g} mV")


def blocks(run, spec, run_name):
    """Every generated block of the datasheet by name, as text."""
    if not run_name.strip() or "\n" in run_name:
        raise DatasheetError("the run needs a name of one line, such as 'the sign-off run of .ci/run on a clean "
                             "clone of commit abc1234'")
    found = {"ports": ports_block(spec, run_name), "conditions": conditions_block(spec, run_name),
             "characteristics": characteristics_block(run, run_name), "cell": cell_block(run, run_name),
             "sigma": sigma_block(run, run_name), "window": window_block(run, run_name)}
    found |= plot_blocks(run, run_name)
    return {name: "\n".join(lines) for name, lines in found.items()}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def parse(text, where="the datasheet"):
    """{name: text} of every generated block of a document; a garbled marker is refused."""
    found, name, body = {}, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        begin, end = BEGIN.match(line), END.match(line)
        if begin:
            if name is not None:
                raise DatasheetError(f"{where}, line {number}: block {begin[1]} begins inside block {name}")
            if begin[2] != COMMAND:
                raise DatasheetError(f"{where}, line {number}: block {begin[1]} names {begin[2]!r}, not {COMMAND!r}")
            if begin[1] in found:
                raise DatasheetError(f"{where}, line {number}: block {begin[1]} is given twice")
            name, body = begin[1], []
        elif end:
            if end[1] != name:
                raise DatasheetError(f"{where}, line {number}: the end of block {end[1]} "
                                     + (f"inside block {name}" if name else "has no beginning"))
            found[name], name = "\n".join(body).strip("\n"), None
        elif MARKER.match(line):
            raise DatasheetError(f"{where}, line {number}: a garbled marker ({line.strip()})")
        elif name is not None:
            body.append(line)
    if name is not None:
        raise DatasheetError(f"{where}: block {name} has no end")
    if not found:
        raise DatasheetError(f"{where}: no generated block")
    return found


def framed(name, text):
    return f"<!-- begin generated: {name}, by {COMMAND} -->\n\n{text}\n\n<!-- end generated: {name} -->"


def fill(doc, fresh):
    """The document with every generated block replaced; it must hold exactly the blocks that are generated."""
    doc = Path(doc)
    if not doc.is_file():
        raise DatasheetError(f"no datasheet {doc}")
    text = doc.read_text()
    present = parse(text, str(doc))
    if set(present) != set(fresh):
        lacking, unknown = sorted(set(fresh) - set(present)), sorted(set(present) - set(fresh))
        words = [f"has no block {', '.join(lacking)}"] * bool(lacking)
        words += [f"has blocks {', '.join(unknown)} that are not generated"] * bool(unknown)
        raise DatasheetError(f"{doc}: " + "; ".join(words))
    for name, body in fresh.items():
        pattern = re.compile(rf"^<!-- begin generated: {re.escape(name)}, by .*?"
                             rf"^<!-- end generated: {re.escape(name)} -->$", re.MULTILINE | re.DOTALL)
        text = pattern.sub(lambda _: framed(name, body), text, count=1)
    doc.write_text(text)
    return doc


def differences(doc, fresh, plots=PLOTS):
    """Each difference between the document's generated blocks and fresh ones, as lines."""
    doc = Path(doc)
    if not doc.is_file():
        raise DatasheetError(f"no datasheet {doc}")
    present = parse(doc.read_text(), str(doc))
    found = []
    for name in fresh:
        if name not in present:
            found.append(f"{doc} has no block {name}")
        elif present[name] != fresh[name]:
            found.append(f"block {name} differs:")
            found += [line.rstrip("\n") for line in difflib.unified_diff(
                present[name].splitlines(), fresh[name].splitlines(), f"{doc}: {name}", f"fresh: {name}", lineterm="")]
    found += [f"{doc} has a block {name} that is not generated" for name in present if name not in fresh]
    for name in present:
        for file in re.findall(r"\]\(comparator/([^)]+)\)", present[name]):
            path = Path(plots) / file
            if not path.is_file():
                found.append(f"block {name} shows {path}, which does not exist")
            elif path.stat().st_size > PLOT_BYTES:
                found.append(f"block {name} shows {path}, which has {path.stat().st_size} bytes, "
                             f"more than {PLOT_BYTES}")
    return found


def write_fresh(fresh, work=WORK):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "blocks.md"
    path.write_text("\n\n".join(framed(name, text) for name, text in fresh.items()) + "\n")
    return path


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    """pyplot on the Agg backend, which the plots module sets."""
    # Loaded here and not at the top, since every command of the CLI imports this module.
    from fenland_sizer import plots  # noqa: F401
    import matplotlib.pyplot

    return matplotlib.pyplot


def save(figure, path):
    """A plot as PNG, refused when it is larger than a committed plot may be."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
    return check_size(path)


def check_size(path):
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        Path(path).unlink()
        raise DatasheetError(f"{path} has {size} bytes, more than the {PLOT_BYTES} of a committed plot")
    return path


def corner_style(name, corners):
    from fenland_sizer.plots import CORNER_COLOURS, TEMP_STYLES

    corner = corners[name]
    return {"color": CORNER_COLOURS.get(corner.process, "grey"), "linestyle": TEMP_STYLES.get(int(corner.temp), "-")}


def axes_style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)


def limit_line(axes, row):
    for bar in (row.least, row.most):
        if bar is not None:
            axes.axhline(bar, color="grey", linestyle="--", linewidth=0.8)


def series(values, key, corner, **fixed):
    points = sorted((spot.conditions[key], number) for spot, number in values if spot.corner == corner
                    and all(spot.conditions.get(name) == value for name, value in fixed.items()))
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def sweep_plot(run, path):
    outcomes = run.by_figure(SWEEP)
    values = [pair for outcome in outcomes for pair in outcome.values]
    figure, axes = pyplot().subplots(figsize=(7, 3.6))
    for name in run.corners:
        x, y = series(values, "overdrive", name)
        if len(x):
            axes.plot(x * 1e3, y, marker="o", markersize=3, linewidth=1, label=corner_text(name, run.corners),
                      **corner_style(name, run.corners))
    limit_line(axes, outcomes[0].row)
    axes_style(axes, "overdrive (mV)", f"sense_v ({outcomes[0].row.unit})")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    return save(figure, path)


def reference_plot(run, path):
    outcomes = run.by_figure(REFERENCE)
    values = [pair for outcome in outcomes for pair in outcome.values]
    figure, axes = pyplot().subplots(figsize=(7, 3.6))
    for name in bounding_corners(outcomes):
        for overdrive, marker in ((-OVERDRIVE, "v"), (OVERDRIVE, "^")):
            x, y = series(values, "vref", name, overdrive=overdrive)
            if not len(x):
                raise DatasheetError(f"{outcomes[0].row.name} has no value at {name} and {overdrive * 1e3:+g} mV")
            axes.plot(x, y, marker=marker, markersize=3, linewidth=1,
                      label=f"{corner_text(name, run.corners)}, {overdrive * 1e3:+g} mV",
                      **corner_style(name, run.corners))
    limit_line(axes, outcomes[0].row)
    axes_style(axes, "vref (V)", f"sense_v ({outcomes[0].row.unit})")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    return save(figure, path)


def energy_plot(run, path):
    outcome = run.by_figure(ENERGY)[0]
    figure, axes = pyplot().subplots(figsize=(7, 3.6))
    for name in run.corners:
        x, y = series(outcome.values, "vref", name)
        if len(x):
            axes.plot(x, y, marker="o", markersize=3, linewidth=1, label=corner_text(name, run.corners),
                      **corner_style(name, run.corners))
    axes_style(axes, "vref (V)", f"energy per conversion ({outcome.row.unit})")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    return save(figure, path)


def offset_samples(run):
    """The offset of every sample of the worst corner of the offset row, from each run's log."""
    outcome = run.outcome(OFFSET_ROW)
    if not outcome.values:
        raise DatasheetError(f"the run has no value of {OFFSET_ROW}")
    corner = worst_corner(outcome)
    spot, sigma = next((spot, number) for spot, number in outcome.values if spot.corner == corner)
    if spot.statistic != "sigma" or spot.samples < 2:
        raise DatasheetError(f"{OFFSET_ROW} at {corner} is no sigma of samples ({spot.text})")
    stem = spot.text.partition(", ")[0].replace(" ", "_").replace("=", "_")
    pattern = re.compile(rf"^\s*{re.escape(outcome.row.quantity)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    samples = []
    for sample in range(1, spot.samples + 1):
        log = run.folder / "spec" / outcome.row.bench / f"{stem}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise DatasheetError(f"no log {log} of sample {sample} of {OFFSET_ROW}")
        found = pattern.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise DatasheetError(f"{log}: prints {outcome.row.quantity} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise DatasheetError(f"{log}: {outcome.row.quantity} is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{log}: {outcome.row.quantity} is {found[0]}")
        samples.append(value)
    if not math.isclose(statistics.stdev(samples), sigma, rel_tol=1e-9):
        raise DatasheetError(f"the logs of {OFFSET_ROW} at {corner} give a sigma of {statistics.stdev(samples):.6g} "
                             f"{outcome.row.unit}, the run {sigma:.6g} {outcome.row.unit}")
    return corner, samples


def offset_plot(run, path):
    corner, samples = offset_samples(run)
    unit = run.outcome(OFFSET_ROW).row.unit
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    figure, axes = pyplot().subplots(figsize=(6, 3.6))
    axes.hist(samples, bins=12, color="tab:blue", edgecolor="black", linewidth=0.5)
    for value, style in ((mean, "-"), (mean - sigma, "--"), (mean + sigma, "--")):
        axes.axvline(value, color="black", linestyle=style, linewidth=0.8)
    axes.set_title(f"{len(samples)} samples at {corner_text(corner, run.corners)}, mean {mean:.3f} {unit}, "
                   f"sigma {sigma:.3f} {unit}", fontsize=9)
    axes_style(axes, f"offset ({unit})", "samples")
    return save(figure, path)


def decision_deck(run, work):
    """The run's decide deck at the decision point, copied into work with a wrdata of the clock, latch and outputs."""
    spot, _ = decision_point(run)
    source = run.folder / "spec" / DECISION.partition(".")[0] / spot.text.replace(" ", "_").replace("=", "_")
    deck, cells = source / "run.sp", source / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise DatasheetError(f"the run has no {path}")
    netlist = cells.read_text()
    for node in LATCH:
        if not re.search(rf"\s{node}(\s|$)", netlist):
            raise DatasheetError(f"{cells}: the extracted netlist has no node {node}")
    text = deck.read_text()
    if any(len(re.findall(rf"^\.{word}\s*$", text, re.MULTILINE)) != 1 for word in ("control", "endc")):
        raise DatasheetError(f"{deck}: the deck has no single control block")
    traces = ["v(pc)"] + [f"v(xdut.{node})" for node in LATCH] + ["v(outp)", "v(outn)"]
    # In batch mode ngspice runs the deck's analysis again after a control block that holds a run, and the
    # measures of that second run fail, so the block ends in quit.
    added = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata decision.txt {' '.join(traces)}", "quit"]
    text = re.sub(r"^\.endc\s*$", lambda _: "\n".join(added + [".endc"]), text, flags=re.MULTILINE)
    folder = Path(work) / "decide"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(cells, folder / "cells.spice")
    return folder, text, traces


def decision_run(run, process_kit, work):
    """One ngspice run of the decide deck; its sense_v must be the run's."""
    folder, text, traces = decision_deck(run, work)
    log = kitmod.run_ngspice(process_kit, folder, text)
    _, expected = decision_point(run)
    sense = kitmod.read_figures(log).get("sense_v")
    if sense is None or not math.isclose(sense, expected, rel_tol=1e-6):
        raise DatasheetError(f"the decide deck run again in {folder} reads sense_v {sense}, the run {expected:g} V")
    path = folder / "decision.txt"
    if not path.is_file():
        raise DatasheetError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names != ["time"] + traces:
        raise DatasheetError(f"{path}: has the columns {names}, not time and {', '.join(traces)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        raise DatasheetError(f"{path}: no waveform")
    return dict(zip(names, data.T))


def decision_plot(waves, path):
    figure, (top, bottom) = pyplot().subplots(2, 1, figsize=(6, 4.2), sharex=True)
    time = waves["time"] * 1e3
    top.plot(time, waves["v(pc)"], color="grey", linewidth=1, label="pc")
    for node, colour in zip(LATCH, ("tab:blue", "tab:red")):
        top.plot(time, waves[f"v(xdut.{node})"], color=colour, linewidth=1, label=node)
    bottom.plot(time, waves["v(outp)"], color="tab:blue", linewidth=1, label="outp")
    bottom.plot(time, waves["v(outn)"], color="tab:red", linewidth=1, label="outn")
    axes_style(top, "", "clock and latch (V)")
    axes_style(bottom, "time (ms)", "outputs (V)")
    for axes in (top, bottom):
        axes.legend(fontsize=7, loc="upper left")
    return save(figure, path)


def plots(run, process_kit, folder=PLOTS, work=WORK):
    """Every plot of the datasheet, from the run and one ngspice run of its decide deck."""
    folder = Path(folder)
    written = [sweep_plot(run, folder / "decision_sweep.png"), reference_plot(run, folder / "reference_sweep.png"),
               energy_plot(run, folder / "energy.png"), offset_plot(run, folder / "offset.png")]
    written.append(decision_plot(decision_run(run, process_kit, work), folder / "decision.png"))
    return written


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------

def read(folder, spec, signoff, root=Path(".")):
    """The run with the rows of the configuration and the corners of the specification."""
    corners = {corner.name: corner for corner in spec.corners}
    return read_run(folder, read_rows(signoff, root), corners)
