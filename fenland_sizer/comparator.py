# ----------------------------------------------------------------------------
# comparator.py    sizing equations of the charge-recovery comparator
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from fenland_sizer import kit as kitmod
from fenland_sizer.specification import read_toml

SIZING = Path("sizing/comparator.toml")

STEPS = 360                 # backward-Euler steps in one clock period
BOLTZMANN_Q = 8.617333e-5   # k/q in V/K

# cmim_core of the kit's typical capacitor corner (cap_typ)
CMIM_AREA = 1.5e-15         # F/um2
CMIM_PERIMETER = 40e-18     # F/um

# Devices of the schematic that the equations read, and their roles
ROLES = {
    "N1": "input NMOS, gate inp",
    "N2": "input NMOS, gate vref",
    "P1": "latch PMOS",
    "P2": "latch PMOS",
    "RN": "reset NMOS",
    "RP": "reset NMOS",
    "P3": "output PMOS",
    "P4": "output PMOS",
    "N3": "output hold NMOS",
    "N4": "output hold NMOS",
    "CS": "source capacitor",
}


class EquationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    model: str
    w: float
    l: float
    fingers: int = 1

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Cell:
    parts: dict = field(hash=False)

    def __getitem__(self, name):
        return self.parts[name]

    @property
    def cs(self):
        """C_S in F, from the plate area and perimeter of the cap_cmim."""
        plate = self.parts["CS"]
        return CMIM_AREA * plate.w * plate.l + CMIM_PERIMETER * 2 * (plate.w + plate.l)

    @classmethod
    def from_sizing(cls, sizing=SIZING):
        if isinstance(sizing, dict):
            devices, where = sizing.get("device"), "sizing"
        else:
            where = str(sizing)
            devices = read_toml(sizing, EquationError).get("device")
        if not isinstance(devices, dict):
            raise EquationError(f"{where}: no [device.*] tables")
        parts = {}
        for name in ROLES:
            entry = devices.get(name)
            if not isinstance(entry, dict):
                raise EquationError(f"{where}: no device {name} ({ROLES[name]})")
            parts[name] = part(entry, f"{where}: device {name}", name == "CS")
        return cls(parts)


def part(entry, where, capacitor):
    """A device entry of a sizing, checked against the kit: positive W and L, L at least the minimum."""
    model = entry.get("model")
    values = {}
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EquationError(f"{where}: {key} = {value!r} is not a positive number of um")
        values[key] = float(value)
    if capacitor:
        if model != "cap_cmim":
            raise EquationError(f"{where}: model {model!r} is not cap_cmim")
        return Part(model, values["w"], values["l"])
    try:
        device = kitmod.device(model)
    except (kitmod.KitError, TypeError) as error:
        raise EquationError(f"{where}: model {model!r} is not a MOS device of the kit ({error})") from None
    if values["l"] < device.l_min - 1e-9:
        raise EquationError(f"{where}: l = {values['l']:g} um is below the {device.l_min:g} um minimum of {model}")
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise EquationError(f"{where}: fingers = {fingers!r} is not a whole number of one or more")
    return Part(model, values["w"], values["l"], fingers)


# ----------------------------------------------------------------------------
# Device currents
# ----------------------------------------------------------------------------

def current(tables, part, corner, temp, vgs, vds, vsb):
    """Drain current magnitude of a part, linear in VDS below the table's first VDS point."""
    table = tables[part.model]
    vgs_axis, vds_axis, vsb_axis = table.axes[3], table.axes[2], table.axes[1]
    if vds <= 0:
        return 0.0
    gate = min(max(vgs, vgs_axis[0]), vgs_axis[-1])
    body = min(max(vsb, vsb_axis[0]), vsb_axis[-1])
    drain = min(max(vds, vds_axis[0]), vds_axis[-1])
    value = table.value("id", corner, temp, part.l, gate, drain, body, part.w)
    if vds < vds_axis[0]:
        value *= vds / vds_axis[0]
    return value


def off_current(tables, part, corner, temp, vds):
    """Off-current at VGS = 0 with the body on the source, read at the drain terminal."""
    table = tables[part.model]
    vds_axis = table.axes[2]
    drain = min(max(vds, vds_axis[0]), vds_axis[-1])
    return table.value("ioff", corner, temp, part.l, 0.0, drain, 0.0, part.w)


def small_signal(tables, part, corner, temp, vgs, vds, vsb):
    """gm, gm/ID and VGS minus VTH of a part at a bias, all from the tables."""
    table = tables[part.model]
    gate = min(max(vgs, table.axes[3][0]), table.axes[3][-1])
    drain = min(max(vds, table.axes[2][0]), table.axes[2][-1])
    body = min(max(vsb, table.axes[1][0]), table.axes[1][-1])
    gm_id = table.value("gm_id", corner, temp, part.l, gate, drain, body)
    vth = table.value("vth", corner, temp, part.l, gate, drain, body)
    drain_current = table.value("id", corner, temp, part.l, gate, drain, body, part.w)
    return {"id": drain_current, "gm": gm_id * drain_current, "gm_id": gm_id, "vth": vth, "overdrive": vgs - vth}


# ----------------------------------------------------------------------------
# Charge balance on C_S
# ----------------------------------------------------------------------------

@dataclass
class Cycle:
    """V_S through one clock period from a minimum, with the decision instant."""
    corner: str
    temp: float
    vref: float
    overdrive: float
    time: np.ndarray
    clock: np.ndarray
    source: np.ndarray
    decision: int | None
    cs: float

    @property
    def peak(self):
        return int(np.argmax(self.clock))

    def at_decision(self):
        if self.decision is None:
            raise EquationError(f"{self.corner} {self.temp:g} C, vref {self.vref:g} V: the latch never splits "
                                f"in the rise of the clock")
        return self.source[self.decision]

    def at_peak(self):
        return self.source[self.peak]

    def at_minimum(self):
        return self.source[-1]

    def loss(self):
        """Energy lost on the way into and out of C_S over the period, J."""
        rise = np.diff(self.source)
        drop = 0.5 * (self.clock[1:] + self.clock[:-1]) - 0.5 * (self.source[1:] + self.source[:-1])
        return float(self.cs * np.sum(drop * rise))


def gates(vref, overdrive):
    """Gate levels of N1 (inp) and N2 (vref)."""
    return vref + overdrive, vref


def pair_current(tables, cell, corner, temp, vref, overdrive, source, clock, decided):
    """Current into C_S (negative when it empties) and whether the latch has split.

    The two sides are matched, so RN and P1 stand for RP and P2 as well.
    """
    if clock < source:
        # both sides empty C_S through the reset devices into the clock
        drop = source - clock
        return -2 * current(tables, cell["RN"], corner, temp, vref - clock, drop, clock), decided

    headroom = clock - source
    strong = [current(tables, cell[name], corner, temp, gate - source, headroom, source)
              for name, gate in zip(("N1", "N2"), gates(vref, overdrive))]
    if decided:
        return sum(strong), True

    # Before the split the pair holds both latch nodes near S, so each side
    # carries only what its reset NMOS and its PMOS feed in from the clock.
    supply = (current(tables, cell["RN"], corner, temp, vref - source, headroom, source)
              + current(tables, cell["P1"], corner, temp, headroom, headroom, 0.0))
    return sum(min(side, supply) for side in strong), supply >= min(strong) and headroom > 0


def cycle(tables, cell, spec, corner, temp, vref, overdrive, steps=STEPS, start=0.0):
    """Backward Euler on C_S through one period that starts at a clock minimum."""
    for name, gate in zip(("N1", "N2"), gates(vref, overdrive)):
        if not 0 < gate < spec.vdd:
            raise EquationError(f"the gate of {name} at {gate:g} V is outside the clock's range, 0 V to "
                                f"{spec.vdd:g} V")
    if steps < 8:
        raise EquationError(f"a cycle needs at least 8 steps, not {steps}")
    cs = cell.cs
    period = spec.period
    times = np.linspace(0.0, period, steps + 1)
    clock = np.array([spec.clock(time) for time in times])
    source = np.empty_like(times)
    source[0] = start
    decided, decision = False, None
    step = period / steps
    for index in range(1, steps + 1):
        level, previous = clock[index], source[index - 1]
        rising = times[index] <= period / 2

        def balance(value):
            flow, _ = pair_current(tables, cell, corner, temp, vref, overdrive, value, level, decided)
            return value - previous - step * flow / cs

        if abs(level - previous) < 1e-12:
            value = level
        else:
            low, high = sorted((previous, level))
            value = brentq(balance, low, high, xtol=1e-7)
        _, split = pair_current(tables, cell, corner, temp, vref, overdrive, value, level, decided)
        if rising and not decided and split:
            decided, decision = True, index
        source[index] = value
    return Cycle(corner, temp, vref, overdrive, times, clock, source, decision, cs)


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def pair_bias(tables, cell, cycle, index):
    """gm, gm/ID, VTH and overdrive of N1 and N2 at one step of a cycle."""
    source, clock = cycle.source[index], cycle.clock[index]
    figures = {}
    for name, gate in zip(("N1", "N2"), gates(cycle.vref, cycle.overdrive)):
        figures[name] = small_signal(tables, cell[name], cycle.corner, cycle.temp, gate - source,
                                     clock - source, source)
        figures[name]["vgs"] = gate - source
    return figures


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

PAIRS = {"P1": "P1, P2", "RN": "RN, RP"}


def pelgrom_sigmas(coefficients, part):
    """Pair sigma of VTH (V) and of the current factor (fraction) at a part's gate area."""
    try:
        entry = coefficients["devices"][part.model]
        a_vt, a_beta = float(entry["a_vt_mv_um"]), float(entry["a_beta_pct_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise EquationError(f"no Pelgrom coefficients of {part.model} ({error})") from error
    root = math.sqrt(part.area)
    return a_vt * 1e-3 / root, a_beta * 1e-2 / root


def offset(tables, coefficients, cell, cycle):
    """Input-referred offset sigma at the decision instant, V, with each device's share.

    Until the split each latch node is held at S, so the input NMOS carries
    what its PMOS and reset NMOS feed in. A threshold step in either of those
    moves the trip point by its gm over the gm of the input NMOS.
    """
    source = cycle.at_decision()
    clock = cycle.clock[cycle.decision]
    headroom = clock - source
    corner, temp, vref = cycle.corner, cycle.temp, cycle.vref
    feeders = {
        "P1": small_signal(tables, cell["P1"], corner, temp, headroom, headroom, 0.0),
        "RN": small_signal(tables, cell["RN"], corner, temp, vref - source, headroom, source),
    }
    drain_current = sum(figures["id"] for figures in feeders.values())
    gate = gates(vref, cycle.overdrive)[0]
    pair = small_signal(tables, cell["N1"], corner, temp, gate - source, headroom, source)
    gm_pair = pair["gm_id"] * drain_current

    shares = {}
    sigma_vt, sigma_beta = pelgrom_sigmas(coefficients, cell["N1"])
    shares["N1, N2"] = math.hypot(sigma_vt, sigma_beta / pair["gm_id"])
    for name, figures in feeders.items():
        sigma_vt, sigma_beta = pelgrom_sigmas(coefficients, cell[name])
        ratio = figures["gm"] / gm_pair
        shares[PAIRS[name]] = math.hypot(ratio * sigma_vt, sigma_beta * figures["id"] / gm_pair)
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    return total, shares


# ----------------------------------------------------------------------------
# Hold
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Hold:
    corner: str
    temp: float
    vref: float
    pair: float        # current the low side's input NMOS can sink at the peak, A
    leak: float        # off-current of the low side's PMOS, A

    @property
    def margin(self):
        return self.pair / self.leak


def hold(tables, cell, spec, cycle):
    """The low latch node is held while its input NMOS sinks more than its PMOS leaks."""
    index = cycle.peak
    source, clock = cycle.source[index], cycle.clock[index]
    gate = max(gates(cycle.vref, cycle.overdrive))
    pair = current(tables, cell["N1"], cycle.corner, cycle.temp, gate - source, clock - source, source)
    leak = off_current(tables, cell["P1"], cycle.corner, cycle.temp, spec.vdd - source)
    return Hold(cycle.corner, cycle.temp, cycle.vref, pair, leak)


def largest(figures):
    """The (value, where) of a list with the largest value."""
    if not figures:
        raise EquationError("no figure to pick the largest from")
    for value, where in figures:
        if not math.isfinite(value):
            raise EquationError(f"figure {value!r} at {where} is not a number")
    return max(figures, key=lambda item: item[0])


def worst_hold(holds):
    """The least margin of a list of holds."""
    if not holds:
        raise EquationError("no corner to pick the worst hold from")
    return min(holds, key=lambda item: item.margin)


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def output_levels(tables, cell, spec, cycle):
    """High and low output at the clock peak, each set by the leakage that its on device carries."""
    index = cycle.peak
    source, clock = cycle.source[index], cycle.clock[index]
    corner, temp = cycle.corner, cycle.temp
    floor = tables[cell["P3"].model].axes[2][0]

    # The high output is fed by P3, gated by the low latch node, against
    # the off-current of N3. The low one is held by N4 against P4.
    hold_current = off_current(tables, cell["N3"], corner, temp, clock)
    conductance = current(tables, cell["P3"], corner, temp, clock - source, floor, 0.0) / floor
    high = clock - hold_current / conductance
    leak = off_current(tables, cell["P4"], corner, temp, source)
    conductance = current(tables, cell["N4"], corner, temp, high, floor, 0.0) / floor
    low = leak / conductance
    return high, low


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def output_current(tables, cell, corner, temp, output, clock, node):
    """Current of P3 into the selected output, its gate on the low latch node and its source on the clock."""
    part = cell["P3"]
    if clock >= output:
        return current(tables, part, corner, temp, clock - node, clock - output, 0.0)
    return -current(tables, part, corner, temp, output - node, output - clock, 0.0)


def output_cycle(tables, cell, spec, cycle, start=0.0):
    """The selected output through the cycle, driven by P3 from the clock, and its loss, J.

    The low latch node is taken at S, and the far latch node at the clock
    after the split. Before the split both nodes sit at S and P3 is off.
    """
    corner, temp = cycle.corner, cycle.temp
    steps = len(cycle.time) - 1
    level = np.empty(steps + 1)
    level[0] = start
    for index in range(1, steps + 1):
        step = cycle.time[index] - cycle.time[index - 1]
        clock, node, previous = cycle.clock[index], cycle.source[index], level[index - 1]
        if cycle.decision is None or index < cycle.decision or abs(clock - previous) < 1e-12:
            level[index] = previous
            continue

        def balance(value):
            return value - previous - step * output_current(tables, cell, corner, temp, value, clock, node) / spec.cload

        low, high = sorted((previous, clock))
        level[index] = brentq(balance, low, high, xtol=1e-7)
    rise = np.diff(level)
    drop = 0.5 * (cycle.clock[1:] + cycle.clock[:-1]) - 0.5 * (level[1:] + level[:-1])
    return level, float(spec.cload * np.sum(drop * rise))


def energy(tables, cell, spec, cycle):
    """Energy of one conversion, J, split by where it is lost.

    C_S is charged and emptied through a drop from the clock, and its loss
    is the integral of that drop over its charge. The selected output is
    solved through the cycle in the same way, twice so that its level at
    the minimum settles. The high latch node jumps from S to the clock at
    the split, through the gate capacitance of the far PMOS and of the
    output PMOS.
    """
    corner, temp = cycle.corner, cycle.temp
    source = cycle.at_decision()
    headroom = cycle.clock[cycle.decision] - source

    level, outputs = output_cycle(tables, cell, spec, cycle)
    level, outputs = output_cycle(tables, cell, spec, cycle, level[-1])
    node = (tables[cell["P1"].model].value("cgg", corner, temp, cell["P1"].l, headroom, headroom, 0.0, cell["P1"].w)
            + tables[cell["P3"].model].value("cgg", corner, temp, cell["P3"].l, headroom, headroom, 0.0,
                                             cell["P3"].w))
    leak = (off_current(tables, cell["N3"], corner, temp, spec.vdd) * 0.5 * spec.vdd * spec.period)
    return {
        "C_S": cycle.loss(),
        "latch nodes": 0.5 * node * headroom ** 2,
        "outputs and loads": outputs,
        "leakage": leak,
    }
