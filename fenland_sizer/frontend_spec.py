# ----------------------------------------------------------------------------
# frontend_spec.py    design inputs of the front end
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from fenland_sizer.specification import SpecificationError, agree, number, read_limits, read_toml

SPEC   = Path("specs/frontend.toml")
LIMITS = Path("signoff/frontend.limits.toml")

# row figures are in mV/fC and us
GAIN_UNIT    = 1e12
PEAKING_UNIT = 1e-6


@dataclass(frozen=True)
class FrontEnd:
    charges:   tuple     # least and greatest charge of the linear range (C)
    gain_at:   float     # charge of the gain row (C)
    sign:      int
    cdet:      float     # F
    peaking:   float     # s
    gain:      float     # V/C at out
    vdd:       float     # V
    ibias:     float     # A
    baseline:  float     # V at out after the clear
    vbl:       float     # V
    frequency: float     # Hz of the power-clock
    charge_at: float     # s after the clock minimum
    rst:       tuple     # s from the charge
    clr:       tuple     # s from the charge
    cinj:      float     # F

    @property
    def period(self):
        return 1.0 / self.frequency


def corner_values(path, key):
    """Every corner's value of a field or of one of its params."""
    path = Path(path)
    values = []
    for entry in read_toml(path).get("corner", []):
        value = entry.get(key, entry.get("params", {}).get(key))
        if value is None:
            raise SpecificationError(f"{path}: corner {entry.get('name', '?')} gives no {key}")
        values.append(number(value, f"{path}: corner {key}"))
    if not values:
        raise SpecificationError(f"{path}: no [[corner]] is given")
    return values


def window(values, where):
    values = [number(value, where) for value in values] if isinstance(values, list) else []
    if len(values) != 2 or not values[0] < values[1]:
        raise SpecificationError(f"{where} must be two times, the first before the second")
    return tuple(values)


def load(spec=SPEC, limits=LIMITS):
    """The hand-written design inputs, each held against the front end's limits."""
    spec = Path(spec)
    rows = read_limits(limits)
    inputs = read_toml(spec)
    try:
        charges = tuple(number(value, f"{spec}: charge range") for value in inputs["charge"]["range"])
        gain_at = number(inputs["charge"]["gain"], f"{spec}: charge gain")
        sign = inputs["charge"]["sign"]
        cdet = number(inputs["detector"]["cdet"], f"{spec}: detector cdet")
        peaking = number(inputs["shaping"]["peaking"], f"{spec}: shaping peaking")
        gain = number(inputs["shaping"]["gain"], f"{spec}: shaping gain")
        vdd = number(inputs["supply"]["vdd"], f"{spec}: supply vdd")
        ibias = number(inputs["supply"]["ibias"], f"{spec}: supply ibias")
        baseline = number(inputs["baseline"]["out"], f"{spec}: baseline out")
        vbl = number(inputs["baseline"]["vbl"], f"{spec}: baseline vbl")
        frequency = number(inputs["phases"]["frequency"], f"{spec}: phases frequency")
        charge_at = number(inputs["phases"]["charge"], f"{spec}: phases charge")
        rst = window(inputs["phases"]["rst"], f"{spec}: phases rst")
        clr = window(inputs["phases"]["clr"], f"{spec}: phases clr")
        cinj = number(inputs["bench"]["cinj"], f"{spec}: bench cinj")
    except (KeyError, TypeError) as error:
        raise SpecificationError(f"{spec}: lacks {error}; it needs [charge] range, gain and sign, [detector] cdet, "
                                 f"[shaping] peaking and gain, [supply] vdd and ibias, [baseline] out and vbl, "
                                 f"[phases] frequency, charge, rst and clr, and [bench] cinj") from error
    front = FrontEnd(charges, gain_at, sign, cdet, peaking, gain, vdd, ibias, baseline, vbl, frequency, charge_at,
                     rst, clr, cinj)
    check(front, rows, spec, limits)
    return front


def check(front, rows, spec, limits):
    # charge and detector against the limits
    held = sorted(rows.condition("hold_droop", "charge"))
    if len(front.charges) != 2:
        raise SpecificationError(f"{spec}: charge range must be two charges")
    agree(min(front.charges), held[0], f"{spec}: least charge")
    agree(max(front.charges), held[-1], f"{spec}: greatest charge")
    if not min(front.charges) <= front.gain_at <= max(front.charges):
        raise SpecificationError(f"{spec}: charge gain {front.gain_at:g} C lies outside the range")
    if front.sign not in (1, -1) or isinstance(front.sign, bool):
        raise SpecificationError(f"{spec}: charge sign is +1 or -1, not {front.sign!r}")
    for value in corner_values(limits, "cdet"):
        agree(front.cdet, value, f"{spec}: detector cdet")
    for value in corner_values(limits, "vdd"):
        agree(front.vdd, value, f"{spec}: supply vdd")

    # shaping inside its rows' windows
    for name, value, unit, what in (("peaking_time", front.peaking, PEAKING_UNIT, "peaking"),
                                    ("charge_gain", front.gain, GAIN_UNIT, "gain")):
        row = rows.row(name)
        if (row.least is not None and value < row.least * unit) or (row.most is not None and value > row.most * unit):
            raise SpecificationError(f"{spec}: shaping {what} {value:g} lies outside the {name} row's window")

    # supply and baseline
    if front.ibias <= 0:
        raise SpecificationError(f"{spec}: supply ibias must be a current above 0 A")
    most = rows.row("supply_power").most * 1e-6
    if front.vdd * front.ibias >= most:
        raise SpecificationError(f"{spec}: the bias current alone spends {front.vdd * front.ibias * 1e6:g} uW, "
                                 f"at or over the supply_power row's {most * 1e6:g} uW")
    lowest = min(rows.condition("chain_decision", "vref")) - max(abs(value) for value in
                                                                   rows.condition("chain_decision", "overdrive"))
    if front.baseline >= lowest:
        raise SpecificationError(f"{spec}: baseline out {front.baseline:g} V leaves the chain row's case at "
                                 f"{lowest:g} V without a charge")
    if not 0 < front.vbl < front.baseline:
        raise SpecificationError(f"{spec}: baseline vbl must lie between 0 V and the baseline at out")

    # phases within one period, the reset before the clear before the charge
    if front.frequency <= 0:
        raise SpecificationError(f"{spec}: phases frequency must be above 0 Hz")
    if not 0 <= front.charge_at < front.period:
        raise SpecificationError(f"{spec}: phases charge must lie within one period of the power-clock")
    if not -front.period < front.rst[0] < front.rst[1] < front.clr[0] < front.clr[1] < 0:
        raise SpecificationError(f"{spec}: phases must put the reset's end before the clear's start, and the clear's "
                                 f"end before the charge, within one period")
    if front.cinj <= 0:
        raise SpecificationError(f"{spec}: bench cinj must be a capacitance above 0 F")
