# ----------------------------------------------------------------------------
# specification.py    limits and design inputs of the comparator
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/comparator.limits.toml")
SPEC = Path("specs/comparator.toml")
SIGNOFF = Path("signoff/comparator.toml")
OUTPUT_STAGE = ("P3", "P4", "N3", "N4")


class SpecificationError(Exception):
    pass


def read_toml(path, failure=SpecificationError, what=""):
    """A TOML file, or failure raised with what the file is."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise failure(f"{path}: {what}cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise failure(f"{path}: {what}is not valid TOML ({error})") from error


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where} must be a number, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cload: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    stretch: bool
    at: dict

    @property
    def limit(self):
        return self.most if self.most is not None else self.least


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: tuple
    rows: dict

    def row(self, name):
        if name not in self.rows:
            raise SpecificationError(f"{self.path}: no row {name}")
        return self.rows[name]

    def condition(self, name, key):
        """The list of values of one condition of a row, as floats."""
        values = self.row(name).at.get(key)
        if values is None:
            raise SpecificationError(f"{self.path}: row {name} gives no {key}")
        values = values if isinstance(values, list) else [values]
        return tuple(number(value, f"{self.path}: {name} {key}") for value in values)

    def common(self, field):
        """A corner field that every corner shares, such as vdd or cload."""
        values = {getattr(corner, field) for corner in self.corners}
        if any(math.isnan(value) for value in values):
            raise SpecificationError(f"{self.path}: a corner gives no {field}")
        if len(values) != 1:
            raise SpecificationError(f"{self.path}: corners differ in {field} ({sorted(values)})")
        return values.pop()


def read_limits(path=LIMITS):
    path = Path(path)
    limits = read_toml(path)
    entries = limits.get("corner") or []
    if not entries:
        raise SpecificationError(f"{path}: no [[corner]] is given")
    corners = []
    for entry in entries:
        try:
            params = entry.get("params", {})
            cload = number(params["cload"], f"{path}: corner cload") if "cload" in params else math.nan
            corners.append(Corner(str(entry.get("name", f"{entry['process']}_{entry['temp']}c")),
                                  str(entry["process"]), number(entry["temp"], f"{path}: corner temp"),
                                  number(entry["vdd"], f"{path}: corner vdd"), cload))
        except (KeyError, TypeError, AttributeError) as error:
            raise SpecificationError(f"{path}: a corner lacks process, temp or vdd ({error})") from error
    rows = {}
    for entry in limits.get("spec", []):
        try:
            name = str(entry["name"])
            least = number(entry["min"], f"{path}: {name} min") if "min" in entry else None
            most = number(entry["max"], f"{path}: {name} max") if "max" in entry else None
            rows[name] = Row(name, str(entry["figure"]), least, most, str(entry.get("unit", "")),
                             bool(entry.get("stretch", False)), dict(entry.get("at", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecificationError(f"{path}: a row lacks its name or figure, or its conditions are not a "
                                     f"table ({error})") from error
        if least is None and most is None:
            raise SpecificationError(f"{path}: row {name} has no limit")
    return Limits(path, tuple(corners), rows)


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Specification:
    limits: Limits
    overdrive: float
    vrefs: tuple
    cload: float
    vdd: float
    frequency: float
    offset_target: float
    area_target: float
    hold_factor: float
    reset_limit: float
    output_stage: dict
    regeneration: float
    latch_wiring: float
    ports: tuple = ()    # of the cell, in the order of the sign-off configuration

    @property
    def vref_range(self):
        return self.vrefs[0], self.vrefs[-1]

    @property
    def case_vrefs(self):
        """The vrefs at which the sizing is judged: both ends of the range and the offset row's."""
        return tuple(sorted(set(self.vref_range) | set(self.limits.condition("offset_sigma", "vref"))))

    @property
    def period(self):
        return 1.0 / self.frequency

    def clock(self, time):
        return 0.5 * self.vdd * (1 - math.cos(2 * math.pi * self.frequency * time))

    @property
    def corners(self):
        return self.limits.corners

    def corner(self, process, temp):
        for corner in self.corners:
            if corner.process == process and abs(corner.temp - temp) < 1e-9:
                return corner
        raise SpecificationError(f"no corner {process} {temp:g} C in {self.limits.path}")


def agree(value, expected, where):
    if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=0.0):
        raise SpecificationError(f"{where} is {value:g}, but the specification's limits give {expected:g}")


def load(spec=SPEC, limits=LIMITS, signoff=SIGNOFF):
    """The hand-written design inputs, each condition held against the limits file."""
    spec = Path(spec)
    limits = read_limits(limits)
    inputs = read_toml(spec)
    try:
        overdrive = number(inputs["input"]["overdrive"], f"{spec}: input overdrive")
        span = [number(value, f"{spec}: input vref") for value in inputs["input"]["vref"]]
        cload = number(inputs["load"]["cload"], f"{spec}: load cload")
        amplitude = number(inputs["clock"]["amplitude"], f"{spec}: clock amplitude")
        frequency = number(inputs["clock"]["frequency"], f"{spec}: clock frequency")
        offset_share = number(inputs["targets"]["offset_sigma"], f"{spec}: targets offset_sigma")
        area_share = number(inputs["targets"]["area"], f"{spec}: targets area")
        hold_factor = number(inputs["targets"]["hold"], f"{spec}: targets hold")
        regeneration = number(inputs["targets"]["regeneration"], f"{spec}: targets regeneration")
        latch_wiring = number(inputs["layout"]["latch_wiring"], f"{spec}: layout latch_wiring")
        stage = inputs["output_stage"]
        output_stage = {name: (number(stage[name]["w"], f"{spec}: output_stage {name} w"),
                               number(stage[name]["l"], f"{spec}: output_stage {name} l")) for name in OUTPUT_STAGE}
    except (KeyError, TypeError) as error:
        raise SpecificationError(f"{spec}: lacks {error}; it needs [input] overdrive and vref, [load] cload, "
                                 f"[clock] amplitude and frequency, [targets] offset_sigma, area, hold and regeneration, "
                                 f"[layout] latch_wiring and [output_stage] w and l of {', '.join(OUTPUT_STAGE)}") from error

    for row in ("decision_vref_0p8", "decision_vref_range"):
        overdrives = limits.condition(row, "overdrive")
        if overdrive <= 0 or not any(abs(abs(value) - overdrive) < 1e-12 for value in overdrives):
            raise SpecificationError(f"{spec}: overdrive {overdrive:g} V is not one of the {row} row's "
                                     f"{sorted(overdrives)}")
    vrefs = tuple(sorted(limits.condition("decision_vref_range", "vref")))
    if len(span) != 2:
        raise SpecificationError(f"{spec}: input vref must be a range of two values")
    agree(min(span), vrefs[0], f"{spec}: lowest vref")
    agree(max(span), vrefs[-1], f"{spec}: highest vref")
    agree(cload, limits.common("cload"), f"{spec}: cload")
    agree(amplitude, limits.common("vdd"), f"{spec}: clock amplitude")
    if frequency <= 0:
        raise SpecificationError(f"{spec}: clock frequency must be above 0 Hz")
    for name, share in (("offset_sigma", offset_share), ("area", area_share)):
        if not 0 < share <= 1:
            raise SpecificationError(f"{spec}: target {name} is a share of its limit, above 0 and at most 1")
    if hold_factor <= 1:
        raise SpecificationError(f"{spec}: target hold is a factor over the PMOS off-current, above 1")
    if regeneration <= 0:
        raise SpecificationError(f"{spec}: target regeneration is a count of e-folds, above 0")
    if latch_wiring < 0:
        raise SpecificationError(f"{spec}: layout latch_wiring is a capacitance, 0 F or more")
    for name, (w, l) in output_stage.items():
        if w <= 0 or l <= 0:
            raise SpecificationError(f"{spec}: output_stage {name} needs a positive w and l")

    offset_row, area_row = limits.row("offset_sigma"), limits.row("area")
    return Specification(limits, overdrive, vrefs, cload, amplitude, frequency,
                         offset_share * offset_row.most * 1e-3, area_share * area_row.most,
                         hold_factor, project_row(signoff, "cs_reset").most, output_stage, regeneration,
                         latch_wiring, cell_ports(signoff))


def cell_ports(path, name="comparator"):
    """The ports of a cell, in the order that the sign-off configuration gives them."""
    path = Path(path)
    for entry in read_toml(path).get("cell", []):
        if entry.get("name") == name:
            ports = str(entry.get("ports", "")).split()
            if not ports:
                raise SpecificationError(f"{path}: cell {name} has no ports")
            return tuple(ports)
    raise SpecificationError(f"{path}: no cell {name}")


def project_row(path, name):
    """A row that the sign-off configuration adds to the specification's."""
    path = Path(path)
    configuration = read_toml(path)
    for entry in configuration.get("spec", []):
        if entry.get("name") == name:
            if "max" not in entry:
                raise SpecificationError(f"{path}: row {name} has no max")
            return Row(name, str(entry.get("figure", "")), None, number(entry["max"], f"{path}: {name} max"),
                       str(entry.get("unit", "")), bool(entry.get("stretch", False)), dict(entry.get("at", {})))
    raise SpecificationError(f"{path}: no row {name}")
