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

def clamped(table, value, axis):
    """A bias held to one axis of a table: 1 VSB, 2 VDS, 3 VGS."""
    return min(max(value, table.axes[axis][0]), table.axes[axis][-1])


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
    """Off-current at VGS = 0 with the body on the source, read at the drain terminal at the part's width.

    Wider than the tables' widest, it scales with width from there.
    """
    table = tables[part.model]
    width = min(part.w, table.widths[-1])
    return table.off(corner, temp, part.l, clamped(table, vds, 2), width) * part.w / width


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
    """V_S and the latch nodes through one clock period from a minimum, with the decision instant."""
    corner: str
    temp: float
    vref: float
    overdrive: float
    time: np.ndarray
    clock: np.ndarray
    source: np.ndarray
    decision: int | None
    cs: float
    low: np.ndarray | None = None     # latch node that the winning input NMOS holds
    high: np.ndarray | None = None    # latch node that follows the clock
    nodes: "Nodes | None" = None      # coupling and device capacitances of the latch nodes and S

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


def loop(clock, node):
    """The integral of the clock over a node's rise, V2; times a capacitance to ground it is the clock's work."""
    return float(np.sum(0.5 * (clock[1:] + clock[:-1]) * np.diff(node)))


def gates(vref, overdrive):
    """Gate levels of N1 (inp) and N2 (vref)."""
    return vref + overdrive, vref


def channel(tables, part, corner, temp, gate, drain, source):
    """Current of a part from its drain terminal to its source terminal, of either sign.

    Terminals are given as node voltages of an NMOS, whose body is on vss,
    so the source is whichever terminal is lower.
    """
    if drain >= source:
        return current(tables, part, corner, temp, gate - source, drain - source, max(source, 0.0))
    return -current(tables, part, corner, temp, gate - drain, source - drain, max(drain, 0.0))


def pair_current(tables, cell, corner, temp, vref, overdrive, source, clock, decided):
    """Current into C_S (negative when it empties) before the split, and whether the latch has split.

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


COUPLING_POINTS = 25    # gate drives at which the coupling charge of the low node is tabulated
LEAK_STRIDE     = 10    # steps between leakage samples


@dataclass(frozen=True)
class Nodes:
    """Charge of the low latch node's coupling to the clock, and capacitances to vss, inp and vref."""
    drive: np.ndarray      # clock minus low node, V
    charge: np.ndarray     # coupling charge at each drive, C
    grounded: float        # low node to vss, inp and vref, F
    source: float          # S to vss, inp and vref, besides C_S, F

    def coupling(self, drive):
        """Charge held between the clock and the low node at a drive, C."""
        return float(np.interp(drive, self.drive, self.charge))


def node_capacitances(tables, cell, spec, corner, temp, source):
    """Coupling of the low latch node to the clock, and the device capacitances of it and of S.

    The low node is the gate of the far latch PMOS and of the output PMOS,
    whose channels and wells sit at the clock, so it is coupled to the clock
    through their gate capacitance, which grows tenfold from weak to strong
    inversion. It is the drain of its own PMOS and the source of the other
    output PMOS, both in the clock's well. It sees vss, inp and vref through
    the drains of its input and reset NMOS, and S through the sources of the
    pair.
    """
    def cap(name, quantity, bias, drive=0.0):
        part = cell[name]
        table = tables[part.model]
        if quantity == "cgg":
            return table.value("cgg", corner, temp, part.l, clamped(table, drive, 3), table.axes[2][0], 0.0, part.w)
        return table.value(quantity, corner, temp, part.l, 0.0, clamped(table, bias, 2), 0.0, part.w)

    drives = np.linspace(0.0, spec.vdd, COUPLING_POINTS)
    gate = np.array([cap("P2", "cgg", 0.0, drive) + cap("P3", "cgg", 0.0, drive) for drive in drives])
    level = spec.vdd / 2
    fixed = sum(cap(name, quantity, level) for name in ("P1", "P4") for quantity in ("cj", "cov"))
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (gate[1:] + gate[:-1]) * np.diff(drives)))) + fixed * drives
    # past the ends the coupling is taken as linear
    slope_low, slope_high = gate[0] + fixed, gate[-1] + fixed
    drives = np.concatenate(([-spec.vdd], drives, [2 * spec.vdd]))
    charge = np.concatenate(([-spec.vdd * slope_low], charge, [charge[-1] + spec.vdd * slope_high]))
    grounded = sum(cap(name, quantity, source) for name in ("N1", "RN") for quantity in ("cj", "cov"))
    pair = 2 * (cap("N1", "cj", source) + cap("N1", "cov", source))
    return Nodes(drives, charge, grounded, pair)


def low_balance(tables, cell, corner, temp, vref, overdrive, nodes, step, clock, last_clock, low, previous, source):
    """Charge balance on the low latch node over one step: coupling, feed from the clock and the input NMOS."""
    winner = gates(vref, overdrive)[0 if overdrive >= 0 else 1]
    reset = channel(tables, cell["RN"], corner, temp, vref, clock, low)
    leak = off_current(tables, cell["P1"], corner, temp, clock - low) if clock > low else 0.0
    sink = channel(tables, cell["N1"], corner, temp, winner, low, source)
    coupled = nodes.coupling(clock - low) - nodes.coupling(last_clock - previous)
    return nodes.grounded * (low - previous) - coupled - step * (reset + leak - sink)


def source_flow(tables, cell, corner, temp, vref, overdrive, clock, source, low):
    """Current into C_S after the split, from the low node and from the high node at the clock."""
    winner, loser = (gates(vref, overdrive) if overdrive >= 0 else gates(vref, overdrive)[::-1])
    flow = channel(tables, cell["N1"], corner, temp, winner, low, source)
    if clock >= source:
        return flow + current(tables, cell["N2"], corner, temp, loser - source, clock - source, source)
    # The high node has come down to S, and the reset NMOS empties it into the clock.
    return flow - current(tables, cell["RP"], corner, temp, vref - clock, source - clock, clock)


def cycle(tables, cell, spec, corner, temp, vref, overdrive, steps=STEPS, start=0.0):
    """Backward Euler on C_S and the low latch node through one period that starts at a clock minimum.

    Until the split both latch nodes sit at S. After it the high node
    follows the clock, down to S in the fall, and the low node is solved
    for its own charge, so it rises with the clock through its coupling
    and takes charge back from C_S once it falls below S.
    """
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
    low = np.empty_like(times)
    source[0] = low[0] = start
    decided, decision, nodes, merged = False, None, None, False
    step = period / steps
    span = (-0.1, spec.vdd + 0.1)
    for index in range(1, steps + 1):
        level, previous = clock[index], source[index - 1]
        rising = times[index] <= period / 2

        if decided and (merged or level < min(previous, low[index - 1])):
            # Once the clock is below S and the low node, N1 joins them,
            # and both reset NMOS empty them into the clock.
            merged, held = True, low[index - 1]
            total = cs + nodes.source + nodes.grounded

            def reset(value):
                coupled = nodes.coupling(level - value) - nodes.coupling(clock[index - 1] - held)
                drain = 2 * current(tables, cell["RN"], corner, temp, vref - level, value - level, level)
                return total * value - cs * previous - (nodes.source + nodes.grounded) * held - coupled + step * drain

            source[index] = low[index] = brentq(reset, *span, xtol=1e-7)
            continue

        if decided:
            held = low[index - 1]

            def charge(value):
                return low_balance(tables, cell, corner, temp, vref, overdrive, nodes, step, level,
                                   clock[index - 1], value, held, previous)

            low[index] = brentq(charge, *span, xtol=1e-7)

            def balance(value):
                flow = source_flow(tables, cell, corner, temp, vref, overdrive, level, value, low[index])
                return (cs + nodes.source) * (value - previous) - step * flow

            source[index] = brentq(balance, *span, xtol=1e-7)
            continue

        def balance(value):
            flow, _ = pair_current(tables, cell, corner, temp, vref, overdrive, value, level, decided)
            return value - previous - step * flow / cs

        if abs(level - previous) < 1e-12:
            value = level
        else:
            value = brentq(balance, *sorted((previous, level)), xtol=1e-7)
        _, split = pair_current(tables, cell, corner, temp, vref, overdrive, value, level, decided)
        source[index] = low[index] = value
        if rising and split:
            decided, decision = True, index
            nodes = node_capacitances(tables, cell, spec, corner, temp, value)
    high = np.where(np.arange(steps + 1) >= (decision if decision is not None else steps + 1),
                    np.maximum(clock, source), source)
    return Cycle(corner, temp, vref, overdrive, times, clock, source, decision, cs, low, high, nodes)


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
# Noise
# ----------------------------------------------------------------------------

ELECTRON = 1.602177e-19     # C


def shot(drain_current, vds, temp):
    """Channel noise of a device in weak inversion, A2/Hz: the shot noise of its forward and reverse currents."""
    thermal = BOLTZMANN_Q * (temp + 273.15)
    return 2 * ELECTRON * drain_current / math.tanh(max(vds, 1e-6) / (2 * thermal))


@dataclass(frozen=True)
class Noise:
    density: float        # input-referred, V2/Hz
    shares: dict          # share of the density of each pair
    gm: float             # of N1, S
    vds: float            # of N1, V


def noise(tables, cell, cycle):
    """Input-referred channel noise at the split, V2/Hz, with each pair's share.

    Each latch node sits just above S, where its input NMOS sinks what its
    PMOS and reset NMOS feed in. The input NMOS has only that small VDS, so
    its reverse current adds to its noise. The PMOS and reset NMOS inject
    their own noise current into the node, which the input NMOS's gm refers
    to the input. Both sides add.
    """
    source = cycle.at_decision()    # refuses a cycle without a split
    clock = cycle.clock[cycle.decision]
    headroom = clock - source
    corner, temp, vref = cycle.corner, cycle.temp, cycle.vref
    gate = vref - source

    def feed(vds):
        node = source + vds
        return {"P1": current(tables, cell["P1"], corner, temp, clock - node, clock - node, 0.0),
                "RN": current(tables, cell["RN"], corner, temp, vref - node, clock - node, node)}

    def balance(vds):
        return current(tables, cell["N1"], corner, temp, gate, vds, source) - sum(feed(vds).values())

    vds = brentq(balance, 1e-6, headroom - 1e-6, xtol=1e-8)
    fed = feed(vds)
    supply = sum(fed.values())
    gm = small_signal(tables, cell["N1"], corner, temp, gate, vds, source)["gm_id"] * supply
    parts = {"N1, N2": shot(supply, vds, temp), "P1, P2": shot(fed["P1"], headroom - vds, temp),
             "RN, RP": shot(fed["RN"], headroom - vds, temp)}
    total = sum(parts.values())
    return Noise(2 * total / gm ** 2, {name: value / total for name, value in parts.items()}, gm, vds)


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
# Regeneration
# ----------------------------------------------------------------------------

# An output must reach the clock by its peak, which it does when the latch
# has split by 150 degrees, in the offset search after extraction.
DEADLINE = 150.0    # degrees of the clock


@dataclass(frozen=True)
class Regeneration:
    corner: str
    temp: float
    vref: float
    gain: float           # e-folds of the latch's growth from the split to the deadline
    transconductance: float    # gm of the latch PMOS less the conductance of the reset NMOS, S
    capacitance: float    # of a latch node with its wiring, F
    time: float           # from the split to the deadline, s


def regeneration(tables, cell, spec, cycle, wiring):
    """How far a latch that is just balanced at the split can grow apart before the deadline.

    At the split both latch nodes sit at S. The far PMOS drives the
    difference up with its gm, and the reset NMOS, whose current falls as its
    source rises, holds it back. The node carries the coupling to the clock,
    its devices to vss and its wiring.
    """
    source = cycle.at_decision()    # refuses a cycle without a split
    clock = cycle.clock[cycle.decision]
    corner, temp, vref = cycle.corner, cycle.temp, cycle.vref
    drive = clock - source
    latch = small_signal(tables, cell["P1"], corner, temp, drive, drive, 0.0)["gm"]
    step = 1e-3
    reset = (current(tables, cell["RN"], corner, temp, vref - source + step, drive - step, source - step)
             - current(tables, cell["RN"], corner, temp, vref - source - step, drive + step, source + step)) / (2 * step)
    coupled = (cycle.nodes.coupling(drive + step) - cycle.nodes.coupling(drive - step)) / (2 * step)
    capacitance = coupled + cycle.nodes.grounded + wiring
    time = DEADLINE / 360 * spec.period - cycle.time[cycle.decision]
    transconductance = latch - reset
    return Regeneration(corner, temp, vref, transconductance / capacitance * time, transconductance, capacitance, time)


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def output_levels(tables, cell, spec, cycle):
    """High and low output at the clock peak, each set by the leakage that its on device carries."""
    index = cycle.peak
    clock = cycle.clock[index]
    node = (cycle.low if cycle.low is not None else cycle.source)[index]
    corner, temp = cycle.corner, cycle.temp
    floor = tables[cell["P3"].model].axes[2][0]

    # The high output is fed by P3, gated by the low latch node, against
    # the off-current of N3. The low one is held by N4 against the drain of
    # P4, which leaks from the clock's well.
    hold_current = off_current(tables, cell["N3"], corner, temp, clock)
    conductance = current(tables, cell["P3"], corner, temp, clock - node, floor, 0.0) / floor
    high = clock - hold_current / conductance
    leak = off_current(tables, cell["P4"], corner, temp, clock)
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


def output_capacitance(tables, cell, corner, temp, level):
    """Device capacitance of an output to vss and the other output: drain of its hold NMOS and gate of the other's."""
    hold, gate = cell["N3"], cell["N4"]
    table = tables[hold.model]
    drain = (table.value("cj", corner, temp, hold.l, 0.0, clamped(table, level, 2), 0.0, hold.w)
             + table.value("cov", corner, temp, hold.l, 0.0, clamped(table, level, 2), 0.0, hold.w))
    table = tables[gate.model]
    return drain + table.value("cgg", corner, temp, gate.l, clamped(table, level, 3), table.axes[2][0], 0.0, gate.w)


def output_cycle(tables, cell, spec, cycle, start=0.0):
    """The selected output through the cycle, driven by P3 from the clock with its gate on the low latch node.

    Before the split both latch nodes sit at S and P3 is off.
    """
    corner, temp = cycle.corner, cycle.temp
    steps = len(cycle.time) - 1
    load = spec.cload + output_capacitance(tables, cell, corner, temp, spec.vdd / 2)
    gate = cycle.low if cycle.low is not None else cycle.source
    level = np.empty(steps + 1)
    level[0] = start
    for index in range(1, steps + 1):
        step = cycle.time[index] - cycle.time[index - 1]
        clock, node, previous = cycle.clock[index], gate[index], level[index - 1]
        if cycle.decision is None or index < cycle.decision or abs(clock - previous) < 1e-12:
            level[index] = previous
            continue

        def balance(value):
            return value - previous - step * output_current(tables, cell, corner, temp, value, clock, node) / load

        low, high = sorted((previous, clock))
        level[index] = brentq(balance, low, high, xtol=1e-7)
    return level


def energy(tables, cell, spec, cycle):
    """Energy of one conversion with the input alternating, J, split as the split bench measures it.

    C_S and the loads are charged and emptied through a drop from the clock,
    and each loses the integral of that drop over its charge. The selected
    output starts from 0 V, where the hold NMOS left it one cycle before, and
    ends the cycle at the level that P3 lets it fall to. The other output
    starts at that level and is emptied into vss as soon as the selected one
    turns its hold NMOS on. The rest of the clock's energy goes into the
    device capacitances from the latch nodes, S and the outputs to vss, each
    loses the clock's work over its charge, and into the leakage of the hold
    NMOS of the high output.
    """
    corner, temp = cycle.corner, cycle.temp
    clock = cycle.clock
    level = output_cycle(tables, cell, spec, cycle)
    left = level[-1]

    # the hold NMOS of the other output turns on at its threshold
    hold = cell["N4"]
    table = tables[hold.model]
    threshold = table.value("vth", corner, temp, hold.l, min(max(left, 0.0), table.axes[3][-1]),
                            clamped(table, left, 2), 0.0)
    over = np.nonzero(level >= threshold)[0]
    dump = clock[over[0]] if len(over) else 0.0

    load = spec.cload * (loop(clock, level) - 0.5 * left ** 2) - spec.cload * (dump * left - 0.5 * left ** 2)
    devices = output_capacitance(tables, cell, corner, temp, spec.vdd / 2)
    latch = source = 0.0
    if cycle.nodes is not None:
        latch = cycle.nodes.grounded * (loop(clock, cycle.low) + loop(clock, cycle.high))
        source = cycle.nodes.source * loop(clock, cycle.source)
    outputs = devices * loop(clock, level) + dump * spec.cload * left

    # leakage of the high output's hold NMOS; the other output PMOS is held
    # off past VGS = 0 by the clock on its gate, and leaks far less
    middle = 0.5 * (clock[1:] + clock[:-1])
    step = np.diff(cycle.time)
    held = 0.5 * (level[1:] + level[:-1])
    leak = 0.0
    for index in range(0, len(step), LEAK_STRIDE):
        leak += middle[index] * off_current(tables, cell["N3"], corner, temp, held[index]) * step[index] * LEAK_STRIDE
    return {
        "C_S": cycle.loss(),
        "outputs and loads": load,
        "latch nodes and leakage": latch + source + outputs + leak,
    }
