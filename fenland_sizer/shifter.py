# ----------------------------------------------------------------------------
# shifter.py    level-shifter stage window from the device tables
# ----------------------------------------------------------------------------

import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from fenland_sizer import kit as kitmod
from fenland_sizer import specification
from fenland_sizer.kit import DECKS

LIMITS = Path("signoff/comparator.limits.toml")
SIZING = Path("sizing/comparator.toml")
NETLIST = Path("build/netlist/comparator.spice")
LEVELS = Path("benches/probes/levels.sp")
WORK = Path("build/runs/stages")

MAX_STAGES = 6
MARGIN = 0.1
STATIC_SHARE = 0.1
SHIFTER_LOAD = 10e-15
THRESHOLD_BIAS = 0.6
SOURCE_STEPS = 500

# Shifters tried by choose(), as (device, W, L) in um
CANDIDATES = [
    ("sg13_hv_nmos", 0.3, 0.45),
    ("sg13_hv_nmos", 1.0, 0.45),
    ("sg13_hv_nmos", 3.0, 0.45),
    ("sg13_hv_nmos", 0.3, 2.0),
    ("sg13_lv_nmos", 0.3, 0.13),
    ("sg13_lv_nmos", 1.0, 0.13),
    ("sg13_lv_nmos", 0.3, 1.0),
]
PASS = ("sg13_hv_nmos", 0.3, 0.45)


class WindowError(Exception):
    pass


class EmptyWindow(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    device: str
    w: float
    l: float

    def __post_init__(self):
        part = kitmod.device(self.device)
        if part.polarity != "n":
            raise WindowError(f"{self.device}: a level shifter or pass device must be an NMOS")
        if not (self.w > 0 and self.l >= part.l_min - 1e-9):
            raise WindowError(f"{self.device}: W {self.w:g} um and L {self.l:g} um are not a valid size "
                              f"(L at least {part.l_min:g} um)")

    def __str__(self):
        return f"{self.device} {self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class Operating:
    """Clock, corners, reference range and energy limit of the specification."""
    vdd: float
    frequency: float
    corners: tuple
    vrefs: tuple
    energy_limit: float

    @classmethod
    def from_limits(cls, path=LIMITS, frequency=1e3):
        try:
            limits = specification.read_limits(path)
            points = tuple((corner.process, corner.temp) for corner in limits.corners)
            vrefs = limits.condition("decision_vref_range", "vref")
            energy = limits.row("energy_per_conversion").most * 1e-15
            return cls(limits.common("vdd"), frequency, points, vrefs, energy)
        except specification.SpecificationError as error:
            raise WindowError(str(error)) from error

    @property
    def half_period(self):
        return 0.5 / self.frequency

    def shifter_current(self, load=SHIFTER_LOAD):
        """Current of a shifter stage that slews load at the mean rate of the clock's rise."""
        return load * 2 * self.vdd * self.frequency

    def clock(self, time):
        return 0.5 * self.vdd * (1 - math.cos(2 * math.pi * self.frequency * time))


@dataclass(frozen=True)
class Latch:
    """The input pair and C_S of the decision circuit."""
    pair: Part
    cs: float

    @classmethod
    def from_sizing(cls, path=SIZING):
        path = Path(path)
        try:
            with open(path, "rb") as handle:
                devices = tomllib.load(handle)["device"]
            pair = devices["N1"]
            capacitor = devices["CS"]
            part = Part(pair["model"], float(pair["w"]), float(pair["l"]))
            # cap_cmim is 1.5 fF/um2 in the kit's typical corner
            cs = 1.5e-15 * float(capacitor["w"]) * float(capacitor["l"])
        except OSError as error:
            raise WindowError(f"{path}: cannot be read ({error.strerror})") from error
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise WindowError(f"{path}: N1 and CS with model, w and l are needed ({error})") from error
        return cls(part, cs)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def clip(tables, device, axis, value):
    index = {"vsb": 1, "vds": 2, "vgs": 3}[axis]
    grid = tables[device].axes[index]
    return min(max(value, grid[0]), grid[-1])


_SOURCES = {}


def source_at_peak(tables, latch, operating, corner, temp, vref, steps=SOURCE_STEPS):
    """V_S at the clock peak, from charge balance on C_S with both drains on the clock.

    The losing latch node cannot fall below S, so this is a lower bound of
    its level at the peak.
    """
    key = (id(tables), latch, operating, corner, temp, vref, steps)
    if key not in _SOURCES:
        _SOURCES[key] = charge_balance(tables, latch, operating, corner, temp, vref, steps)
    return _SOURCES[key]


def charge_balance(tables, latch, operating, corner, temp, vref, steps):
    device, w, l = latch.pair.device, latch.pair.w, latch.pair.l
    vds_floor = tables[device].axes[2][0]

    def current(source, time):
        vgs = clip(tables, device, "vgs", vref - source)
        vds = clip(tables, device, "vds", operating.clock(time) - source)
        vsb = clip(tables, device, "vsb", source)
        return 2 * tables.lookup("id", device, corner, temp, l, vgs, vds, vsb, w)

    # Backward Euler, since the pair charges C_S in nanoseconds at the start
    # of the rise and over hundreds of microseconds near its end
    step = operating.half_period / steps
    source = 0.0
    for index in range(1, steps + 1):
        time = index * step
        ceiling = min(vref, operating.clock(time) - vds_floor)
        if ceiling <= source:
            continue

        def balance(level):
            return level - source - step * current(level, time) / latch.cs

        if balance(ceiling) <= 0:
            source = ceiling
        else:
            source = brentq(balance, source, ceiling, xtol=1e-7)
    return source


def gate_drive(tables, part, corner, temp, current, vds, vsb):
    """VGS at which the part carries current, 0 where its leakage alone exceeds it."""
    table = tables[part.device]
    density = current / part.w
    vds = clip(tables, part.device, "vds", vds)
    vsb = clip(tables, part.device, "vsb", vsb)
    floor = table.value("id", corner, temp, part.l, 0.0, vds, vsb) / table.w_ref
    if density <= floor:
        return 0.0
    return table.vgs_at(density, corner, temp, part.l, vds, vsb)


def follower_level(tables, part, corner, temp, gate, drain, current):
    """Source of an NMOS follower with its drain on drain and body on vss, at a current."""
    def balance(source):
        return gate - source - gate_drive(tables, part, corner, temp, current, drain - source, source)

    if gate <= 0 or balance(0.0) <= 0:
        return 0.0
    if balance(gate) >= 0:
        return gate
    return brentq(balance, 0.0, gate, xtol=1e-6)


def threshold(tables, part, corner, temp):
    return tables.lookup("vth", part.device, corner, temp, part.l, THRESHOLD_BIAS, THRESHOLD_BIAS, 0.0)


def on_level(tables, part, corner, temp, vdd, current):
    """Gate level at which the part, source on vss and drain at vdd, carries current."""
    return gate_drive(tables, part, corner, temp, current, vdd, 0.0)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

@dataclass
class CornerWindow:
    corner: str
    temp: float
    high_levels: list
    pass_threshold: float
    most: int
    least: dict = field(default_factory=dict)
    losing: dict = field(default_factory=dict)
    shifter_on: float = 0.0
    pass_on: float = 0.0

    @property
    def headroom(self):
        return self.high_levels[1] - self.pass_threshold


@dataclass
class Window:
    shifter: Part
    passer: Part
    current: float
    static: float
    margin: float
    low: object
    high: int
    low_set_by: tuple
    high_set_by: tuple
    corners: list
    max_stages: int = MAX_STAGES

    @property
    def open(self):
        return self.low is not None and self.high >= 1 and self.low <= self.high

    @property
    def closed_by(self):
        if self.open:
            return ""
        causes = []
        corner, temp, value, limit = self.high_set_by
        if self.high < 1:
            causes.append(f"headroom at {corner} {temp:g} C: one stage of {self.shifter} leaves "
                          f"{value:.3f} V at the clock peak against {limit:.3f} V "
                          f"(pass threshold plus {self.margin * 1e3:.0f} mV)")
        corner, temp, vref, level, limit = self.low_set_by
        if self.low is None:
            causes.append(f"losing node at {corner} {temp:g} C, vref {vref:.2f} V: no count up to "
                          f"{self.max_stages} brings the level under {limit:.3f} V, where {self.shifter} "
                          f"conducts {self.static * 1e12:.0f} pA to vss")
        elif self.low > max(self.high, 0) and self.high >= 1:
            causes.append(f"losing node at {corner} {temp:g} C, vref {vref:.2f} V ({level:.3f} V) "
                          f"needs at least {self.low} stages, and the headroom at "
                          f"{self.high_set_by[0]} {self.high_set_by[1]:g} C allows at most {self.high}")
        elif self.low > 1:
            causes.append(f"losing node at {corner} {temp:g} C, vref {vref:.2f} V ({level:.3f} V) "
                          f"needs at least {self.low} stages")
        return "; ".join(causes)

    @property
    def stages(self):
        """The least stage count in the window; an empty window raises EmptyWindow."""
        if not self.open:
            raise EmptyWindow(f"no stage count of {self.shifter} works: {self.closed_by}")
        return self.low


def corner_window(tables, latch, shifter, passer, operating, corner, temp, current, static, margin,
                  max_stages=MAX_STAGES):
    vdd = operating.vdd
    highs = [vdd]
    for _ in range(max_stages):
        highs.append(follower_level(tables, shifter, corner, temp, highs[-1], vdd, current))
    pass_threshold = threshold(tables, passer, corner, temp) + margin
    most = 0
    while most < max_stages and highs[most + 1] >= pass_threshold:
        most += 1
    result = CornerWindow(corner, temp, highs, pass_threshold, most)

    # The last shifter's source is discharged to vss and the pass device's
    # output is held there, so those two must stay off on the losing side.
    result.shifter_on = on_level(tables, shifter, corner, temp, vdd, static)
    result.pass_on = on_level(tables, passer, corner, temp, vdd, static)
    for vref in operating.vrefs:
        lows = [source_at_peak(tables, latch, operating, corner, temp, vref)]
        for _ in range(max_stages):
            lows.append(follower_level(tables, shifter, corner, temp, lows[-1], vdd, current))
        least = None
        for count in range(1, max_stages + 1):
            if lows[count - 1] <= result.shifter_on and lows[count] <= result.pass_on:
                least = count
                break
        result.least[vref] = least
        result.losing[vref] = lows
    return result


def window(tables, latch, shifter, operating, passer=None, margin=MARGIN, static_share=STATIC_SHARE,
           load=SHIFTER_LOAD, max_stages=MAX_STAGES):
    """Window of the shifter stage count over every corner and vref of operating."""
    passer = passer or Part(*PASS)
    if not operating.corners or not operating.vrefs:
        raise WindowError("at least one corner and one vref are needed")
    current = operating.shifter_current(load)
    static = static_share * operating.energy_limit / (0.5 * operating.vdd * operating.half_period)
    rows = [corner_window(tables, latch, shifter, passer, operating, corner, temp, current, static,
                          margin, max_stages)
            for corner, temp in operating.corners]

    # Ties in the count go to the corner with the least headroom, and to the
    # highest losing level, so the setter does not hang on the listed order.
    tight = min(rows, key=lambda row: (row.most, row.headroom))
    high_set_by = (tight.corner, tight.temp, tight.high_levels[1], tight.pass_threshold)

    def severity(item):
        row, vref = item
        least = row.least[vref]
        return (math.inf if least is None else least, row.losing[vref][0] - row.shifter_on)

    worst_row, worst_vref = max(((row, vref) for row in rows for vref in operating.vrefs), key=severity)
    low = worst_row.least[worst_vref]
    low_set_by = (worst_row.corner, worst_row.temp, worst_vref, worst_row.losing[worst_vref][0],
                  worst_row.shifter_on)
    return Window(shifter, passer, current, static, margin, low, tight.most, low_set_by, high_set_by, rows,
                  max_stages)


def windows(tables, latch, operating, candidates=CANDIDATES, **options):
    return [window(tables, latch, Part(*candidate), operating, **options) for candidate in candidates]


def choose(results):
    """The open window with the fewest stages and least gate area, else the least closed one."""
    if not results:
        raise WindowError("no shifter to choose from")
    opened = [result for result in results if result.open]
    if opened:
        return min(opened, key=lambda result: (result.low, result.shifter.w * result.shifter.l))

    def gap(result):
        needed = result.max_stages + 1 if result.low is None else result.low
        return (needed - result.high, result.shifter.w * result.shifter.l)

    return min(results, key=gap)


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def figure(log, name, where):
    figures = kitmod.read_figures(log)
    if name not in figures:
        raise kitmod.SimulationError(f"{where}: ngspice printed no {name}")
    return figures[name]


def simulated_follower(kit, part, corner, temp, gate, drain, current, folder):
    """Source level of one follower stage from a fresh ngspice operating point."""
    deck = DECKS.get_template("follower.sp").render(
        part=part, corner=corner, temp=temp, gate=gate, drain=drain, current=current,
        library=kit.library(kitmod.device(part.device).flavour))
    return figure(kitmod.run_ngspice(kit, folder, deck), "v(s)", folder)


def simulated_source(kit, corner, temp, vref, folder, netlist=NETLIST, levels=LEVELS):
    """V_S at the clock peak of the cell's measured cycle, +3 mV after -100 mV."""
    deck = kitmod.bench_deck(kit, levels, netlist, "comparator", corner, temp, {"vref": vref, "overdrive": 0.003})
    return figure(kitmod.run_ngspice(kit, folder, deck), "s_180", folder)


# Points of the comparison printed by make stages
FOLLOWER_POINTS = [(Part("sg13_hv_nmos", 0.3, 0.45), "ss", 0), (Part("sg13_hv_nmos", 1.0, 0.45), "ss", 0),
                   (Part("sg13_hv_nmos", 0.3, 0.45), "ff", 85)]
SOURCE_POINTS = [("ss", 0, 0.65), ("ss", 0, 1.0), ("ff", 85, 0.65), ("ff", 85, 1.0)]


def check(tables, latch, operating, kit, work=WORK, out=sys.stdout):
    """The drop of one stage and V_S at the peak, from the tables and from ngspice."""
    vdd = operating.vdd
    current = operating.shifter_current()
    rows = []
    for index, (part, corner, temp) in enumerate(FOLLOWER_POINTS):
        # The current scales with the width, so the density is that of the study's shifter.
        load = current * part.w / FOLLOWER_POINTS[0][0].w
        predicted = follower_level(tables, part, corner, temp, vdd, vdd, load)
        simulated = simulated_follower(kit, part, corner, temp, vdd, vdd, load, Path(work) / f"follower_{index}")
        rows.append((f"one stage of {part}, {corner} {temp:g} C, {load * 1e12:.0f} pA", vdd - predicted,
                     vdd - simulated))
    for index, (corner, temp, vref) in enumerate(SOURCE_POINTS):
        predicted = source_at_peak(tables, latch, operating, corner, temp, vref)
        simulated = simulated_source(kit, corner, temp, vref, Path(work) / f"source_{index}")
        rows.append((f"V_S at the peak, {corner} {temp:g} C, vref {vref:.2f} V", predicted, simulated))
    print(f"stages: {'check':50s} {'tables':>8s} {'ngspice':>8s} {'error':>8s}", file=out)
    for name, predicted, simulated in rows:
        print(f"stages: {name:50s} {predicted:8.4f} {simulated:8.4f} {(predicted - simulated) * 1e3:+6.1f} mV",
              file=out)
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(results, out=sys.stdout):
    for result in results:
        print(f"stages: shifter {result.shifter}, pass {result.passer}, shifter current "
              f"{result.current * 1e12:.1f} pA, static limit {result.static * 1e12:.0f} pA", file=out)
        print(f"  {'corner':10s} {'H1 (V)':>7s} {'H2 (V)':>7s} {'pass+m':>7s} {'most':>5s}   "
              f"{'VL lo':>6s} {'VL hi':>6s} {'on':>6s} {'least':>6s}", file=out)
        for row in result.corners:
            lows = [row.losing[vref][0] for vref in row.losing]
            counts = [row.least[vref] for vref in row.least]
            least = "none" if None in counts else str(max(counts))
            print(f"  {row.corner + ' ' + format(row.temp, 'g'):10s} {row.high_levels[1]:7.3f} "
                  f"{row.high_levels[2]:7.3f} {row.pass_threshold:7.3f} {row.most:5d}   "
                  f"{min(lows):6.3f} {max(lows):6.3f} {row.shifter_on:6.3f} {least:>6s}", file=out)
        if result.open:
            print(f"  window {result.low} to {result.high} stages: {result.stages} "
                  f"stage{'s' if result.stages > 1 else ''} of {result.shifter}", file=out)
        else:
            print(f"  window empty: {result.closed_by}", file=out)
        print(file=out)
