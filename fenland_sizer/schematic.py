# ----------------------------------------------------------------------------
# schematic.py    xschem schematic, symbol and testbenches of the comparator
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from fenland_sizer import comparator, kit, noise, specification

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "xschem"),
                               trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                               undefined=jinja2.StrictUndefined)

CELL = "comparator"
SIZING = Path("sizing/comparator.toml")


class SchematicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit symbols
# ----------------------------------------------------------------------------

# Pin places of the kit's symbols, unrotated and unflipped
PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "c": {"plus": (0, -30), "minus": (0, 30)},
}

MIM = "cap_cmim"


def symbol(model):
    """The kit's xschem symbol of a device, and the kind of its pins."""
    if model == MIM:
        return "sg13g2_pr/cap_cmim.sym", "c"
    try:
        part = kit.device(model)
    except kit.KitError as error:
        raise SchematicError(str(error)) from None
    return f"sg13g2_pr/{model}.sym", part.polarity


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Slot:
    name: str
    kind: str          # "n", "p" or "c"
    nets: dict         # terminal to net
    x: int
    y: int
    flip: bool = False

    def pin(self, terminal):
        dx, dy = PINS[self.kind][terminal]
        return (self.x - dx if self.flip else self.x + dx, self.y + dy)


# Placed as the reference paper draws the decision circuit: latch PMOS on
# top, input pair below, C_S under the source node, the reset devices on
# either side and the output stage to the right.
SLOTS = (
    Slot("P1", "p", {"d": "dn",   "g": "dp",   "s": "pc",  "b": "pc"},  0,   -160),
    Slot("P2", "p", {"d": "dp",   "g": "dn",   "s": "pc",  "b": "pc"},  240, -160, True),
    Slot("N1", "n", {"d": "dn",   "g": "inp",  "s": "s",   "b": "vss"}, 0,   0),
    Slot("N2", "n", {"d": "dp",   "g": "vref", "s": "s",   "b": "vss"}, 240, 0,    True),
    Slot("RN", "n", {"d": "pc",   "g": "vref", "s": "dn",  "b": "vss"}, -200, -80),
    Slot("RP", "n", {"d": "pc",   "g": "vref", "s": "dp",  "b": "vss"}, 440, -80,  True),
    Slot("P3", "p", {"d": "outp", "g": "dn",   "s": "dp",  "b": "pc"},  640, -160),
    Slot("P4", "p", {"d": "outn", "g": "dp",   "s": "dn",  "b": "pc"},  880, -160, True),
    Slot("N3", "n", {"d": "outp", "g": "outn", "s": "vss", "b": "vss"}, 640, 0),
    Slot("N4", "n", {"d": "outn", "g": "outp", "s": "vss", "b": "vss"}, 880, 0,    True),
    Slot("CS", "c", {"plus": "s", "minus": "vss"},                         120, 120),
)

SLOT = {slot.name: slot for slot in SLOTS}

# Wires of the latch core and the output stage, each a path of pins and
# corners with its net's label on one corner, reading left or right
WIRES = (
    ("dn",   [("P1", "d"), (20, -80), ("N1", "d")],                              (20, -80),   False),
    ("dp",   [("P2", "d"), (220, -80), ("N2", "d")],                             (220, -80),  True),
    ("pc",   [("P1", "s"), (20, -220), (120, -220), (220, -220), ("P2", "s")],   (120, -220), True),
    ("s",    [("N1", "s"), (20, 60), (120, 60), (220, 60), ("N2", "s")],         (120, 60),   True),
    ("s",    [(120, 60), ("CS", "plus")],                                        None,        True),
    ("outp", [("P3", "d"), (660, -80), ("N3", "d")],                             (660, -80),  True),
    ("outn", [("P4", "d"), (860, -80), ("N4", "d")],                             (860, -80),  True),
)

CAPTIONS = (
    ("decision latch", 40, -290),
    ("input pair", 80, 20),
    ("C_S", 150, 110),
    ("reset", -230, -170),
    ("reset", 410, -170),
    ("output stage", 700, -290),
)

# Port kinds of the cell, which pick the pin symbol
PORT_SYMBOLS = {"pc": "iopin", "inp": "ipin", "vref": "ipin", "outp": "opin", "outn": "opin", "vss": "iopin"}


def read_sizing(path=SIZING):
    """Every device of the cell from the sizing, as the equations read it, each of its slot's kind."""
    path = Path(path)
    try:
        cell = comparator.Cell.from_sizing(path)
    except comparator.EquationError as error:
        raise SchematicError(str(error)) from None
    named = specification.read_toml(path, SchematicError, "the sizing ").get("device", {})
    unknown = sorted(set(named) - set(SLOT))
    if unknown:
        raise SchematicError(f"{path}: device {', '.join(unknown)} has no place in the {CELL} schematic")
    for slot in SLOTS:
        _, kind = symbol(cell[slot.name].model)
        if kind != slot.kind:
            wanted = {"n": "an NMOS", "p": "a PMOS", "c": f"a {MIM}"}[slot.kind]
            raise SchematicError(f"{path}: device {slot.name} is a {cell[slot.name].model}, but its place in the "
                                 f"schematic takes {wanted}")
    return {slot.name: cell[slot.name] for slot in SLOTS}


def um(value):
    return f"{value:g}u"


def stub(point, terminal, kind, flip):
    """Where a short wire from a pin ends, and whether its label reads to the right."""
    x, y = point
    if terminal == "g":
        step = 20 if flip else -20
        return (x + step, y), step > 0
    if terminal == "b":
        step = -20 if flip else 20
        return (x + step, y), step > 0
    upper = {"n": "d", "p": "s", "c": "plus"}[kind]
    return (x, y - 20 if terminal == upper else y + 20), not flip


def cell_drawing(devices):
    """Instances, wires and labels of the cell schematic."""
    joined, wires, labels = set(), [], []
    for net, path, label, right in WIRES:
        points = []
        for step in path:
            if isinstance(step[0], str):
                joined.add(step)
                points.append(SLOT[step[0]].pin(step[1]))
            else:
                points.append(step)
        wires += [(net, start, end) for start, end in zip(points, points[1:])]
        if label:
            labels.append((net, label, right))
    instances = []
    for slot in SLOTS:
        device = devices[slot.name]
        path, _ = symbol(device.model)
        instances.append((slot, path, device))
        for terminal, net in slot.nets.items():
            if (slot.name, terminal) in joined:
                continue
            pin = slot.pin(terminal)
            end, right = stub(pin, terminal, slot.kind, slot.flip)
            wires.append((net, pin, end))
            labels.append((net, end, right))
    return instances, wires, labels


def cell_schematic(devices, ports, command):
    instances, wires, labels = cell_drawing(devices)
    if sorted(ports) != sorted(PORT_SYMBOLS):
        raise SchematicError(f"the {CELL} has the ports {', '.join(PORT_SYMBOLS)}, not {', '.join(ports)}")
    pins = [(number, port, PORT_SYMBOLS[port]) for number, port in enumerate(ports, 1)]
    return TEMPLATES.get_template("comparator.sch").render(
        command=command, instances=instances, wires=wires, labels=labels, pins=pins, captions=CAPTIONS, um=um)


# Pin places on the symbol
SYMBOL_PINS = {
    "pc":   ((0, -100), (0, -60), "top"),
    "inp":  ((-120, -20), (-80, -20), "left"),
    "vref": ((-120, 20), (-80, 20), "left"),
    "outp": ((120, -20), (80, -20), "right"),
    "outn": ((120, 20), (80, 20), "right"),
    "vss":  ((0, 100), (0, 60), "bottom"),
}

PIN_DIRECTIONS = {"iopin": "inout", "ipin": "in", "opin": "out"}


def cell_symbol(ports, command):
    if sorted(ports) != sorted(SYMBOL_PINS):
        raise SchematicError(f"the {CELL} symbol has the pins {', '.join(SYMBOL_PINS)}, not {', '.join(ports)}")
    pins = [(port, *SYMBOL_PINS[port], PIN_DIRECTIONS[PORT_SYMBOLS[port]]) for port in ports]
    return TEMPLATES.get_template("comparator.sym").render(command=command, pins=pins)


def symbol_pins(text):
    """The pin names of an xschem symbol, in the order that it netlists them."""
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=\w+", text, re.MULTILINE)
    if not pins:
        raise SchematicError("the symbol has no pins")
    return tuple(pins)


def xschem_text(value):
    """A value as xschem stores it inside an attribute or a text."""
    if '"' in value or "\\" in value:
        raise SchematicError(f"xschem text with a quote or a backslash is not written: {value!r}")
    return value.replace("{", "\\{").replace("}", "\\}")


def write_cell(sizing_path, signoff_path, folder, command):
    devices = read_sizing(sizing_path)
    ports = specification.cell_ports(signoff_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in ((f"{CELL}.sch", cell_schematic(devices, ports, command)),
                       (f"{CELL}.sym", cell_symbol(ports, command))):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------

# The input of the cycle before the measured one lies this far on the other
# side of vref (V), and the offset search spans plus and minus WINDOW (V).
PREAMBLE = 0.1
WINDOW = 0.03
STEPS = 10

# The window bench bisects each edge over plus and minus the decision rows'
# overdrive. 24 steps end at 0.36 nV, since with no mismatch the window is
# under 0.12 uV at every corner, 1.8 nV at ss 85 C and under one such step
# at ff 0 C and sf 0 C.
EDGE_STEPS = 24

# Pins of the comparator's symbol, with the side that their labels read to
DUT_LABELS = (("pc", 0, -100, True), ("inp", -120, -20, False), ("vref", -120, 20, False),
              ("outp", 120, -20, True), ("outn", 120, 20, True))


@dataclass(frozen=True)
class Bench:
    name: str
    banner: str
    title: str
    prints: tuple


BENCHES = (
    Bench("decide", "decision and output levels at one overdrive",
          "decision and output levels after a change of decision", ("sense_v", "high_v", "low_v", "reset_v")),
    Bench("span", "output levels at the ends of the input range",
          "decision and output levels with the input at an end of its range", ("sense_v", "high_v", "low_v")),
    Bench("sweep", "decision at one step of the overdrive sweep",
          "decision sweep over the overdrive after a change of decision", ("sense_v",)),
    Bench("vref_sweep", "decision and output levels at one step of vref",
          "decision and output levels over vref after a change of decision", ("sense_v", "high_v", "low_v")),
    Bench("energy", "energy per conversion and recovered share",
          "energy per conversion drawn from the power-clock", ("net_fj", "recovered_ratio")),
    Bench("offset", "trip point by bisection in a fixed window",
          "input-referred trip point of one mismatch sample", ("offset_mv",)),
    Bench("window", "edges of the metastable window by bisection",
          "edges of the metastable window with no mismatch", ("high_edge_uv", "low_edge_uv", "window_uv", "trip_uv")),
    Bench("noise", ".noise at the decision instant",
          "input-referred noise on the bias of the decision instant", ("input_mv_rms",)),
    Bench("count", "decisions against a random input",
          "wrong decisions with a random source on the input", ("decisions", "wrong")),
)


def engineering(value):
    """A value with the SPICE prefix that leaves at least 1 before the point."""
    for prefix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * (1 - 1e-12) or prefix == "f":
            return f"{round(value / scale, 9):.9g}{prefix}"


class Timing:
    """Times of a bench in periods of the power-clock."""

    def __init__(self, frequency):
        self.period = 1.0 / frequency

    def at(self, periods):
        return engineering(periods * self.period)

    def edges(self, cycle):
        """The two ends of an input step at the clock minimum that starts a cycle."""
        return self.at(cycle - 0.001), self.at(cycle + 0.001)


def pwl(points):
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def stepped(timing, levels):
    """A piecewise-linear input that holds each level for one clock cycle."""
    points = [("0", levels[0])]
    for cycle, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        early, late = timing.edges(cycle)
        points += [(early, before), (late, after)]
    return pwl(points)


def bench_input(bench, spec, timing):
    """The input source of a bench, and what it does in words."""
    if bench.name in ("decide", "sweep", "vref_sweep"):
        far = "{overdrive > 0 ? 0 : vdd}"
        near = f"{{vref - {PREAMBLE:g}*sgn(overdrive)}}"
        return stepped(timing, [far, near, "{vref + overdrive}"]), (
            "Cycle 0 holds the input at the end of its range opposite to the measured decision, "
            f"cycle 1 at {PREAMBLE * 1e3:g} mV on the opposite side of vref, and cycle 2 is measured. "
            "Every step falls at a clock minimum.")
    if bench.name == "span":
        return stepped(timing, ["{vdd*(1 - end)}", f"{{vref + {PREAMBLE:g}*(1 - 2*end)}}", "{vdd*end}"]), (
            f"Cycle 0 holds the input at the other end of the range, cycle 1 at {PREAMBLE * 1e3:g} mV "
            "on the other side of vref, and cycle 2 is measured. end is 0 for an input at 0 V and 1 for "
            "an input at vdd.")
    if bench.name == "energy":
        plus, minus = f"{{vref+{spec.overdrive:g}}}", f"{{vref-{spec.overdrive:g}}}"
        levels = [plus, minus] * 3 + [plus] * 5 + [minus]
        mv = f"{spec.overdrive * 1e3:g} mV"
        return stepped(timing, levels), (
            f"Cycles 0 to 5 alternate between vref + {mv} and vref - {mv}, cycles 6 to 10 hold "
            f"vref + {mv} and cycles 11 to 16 hold vref - {mv}. Steps fall at clock minima.")
    if bench.name == "offset":
        return stepped(timing, ["{vref+preamble_v}", "{vref+step_v}"]), (
            "Cycle 0 is the preamble on the far side, and cycle 1 is measured.")
    if bench.name == "window":
        return stepped(timing, ["{vref+preamble_v}", "{vref+step_v+trim_v}"]), (
            "Cycle 0 is the preamble on the far side, and cycle 1 is measured. trim_v holds the digits of the "
            "step that step_v cannot take.")
    if bench.name == "noise":
        return "dc {in_dc} ac 1 " + stepped(timing, ["0", f"{{vref - {PREAMBLE:g}}}", "{vref + probe_v}"]), (
            f"Cycle 0 holds the input at 0 V, cycle 1 at {PREAMBLE * 1e3:g} mV below vref, and cycle 2 "
            "is measured at vref + probe_v, a change of decision. For the .noise the input sits at vref.")
    if bench.name == "count":
        period = engineering(timing.period)
        return (f"pulse({{vref + probe_v}} {{vref - probe_v}} {period} 1n 1n {engineering(timing.period - 2e-9)} "
                f"{engineering(2 * timing.period)})"), (
            "The overdrive changes sign at every clock minimum, so every decision is a change of decision. "
            "vrandom and vtrnoise add the random input.")
    raise SchematicError(f"no bench {bench.name}")


def kick(timing):
    """The kick of one run of the noise bench's weight search, from kick_from to kick_to in the measured cycle."""
    start = timing.at(2)
    return pwl([("0", "0"), (f"{{{start}+kick_from}}", "0"), (f"{{{start}+kick_from+1n}}", "{kick_v}"),
                (f"{{{start}+kick_to}}", "{kick_v}"), (f"{{{start}+kick_to+1n}}", "0")])


def comb(timing):
    """Breakpoints over the window of the weight search, which give every run the same time steps."""
    start = timing.at(2)
    before = round((noise.PULSES * noise.WIDTH + noise.LEAD) / noise.COMB)
    after = round(noise.AFTER / noise.COMB)
    points = [("0", "0")]
    points += [(f"{{{start}+read_at-{engineering(step * noise.COMB)}}}", "0") for step in range(before, 0, -1)]
    points += [(f"{{{start}+read_at+{engineering(step * noise.COMB)}}}", "0") for step in range(1, after + 1)]
    return pwl(points)


def bench_parts(bench, timing):
    """Sources in series with the input, the other parts of a bench, and what they do in words."""
    if bench.name == "noise":
        series = [{"name": "vkick", "net": "kick", "x": -180, "value": kick(timing)}]
        parts = [
            {"symbol": "vsource.sym", "name": "vcomb", "net": "comb", "below": "0", "x": -600, "value": comb(timing)},
            {"symbol": "res.sym", "name": "rcomb", "net": "comb", "below": "0", "x": -460, "value": "1k"},
            {"symbol": "vsource.sym", "name": "vhold", "net": "hold", "below": "0", "x": -320, "value": "{s_dc}"},
            {"symbol": "res.sym", "name": "rhold", "net": "hold", "below": "xdut.s", "x": -180,
             "value": "{hold_ohm}"},
            {"symbol": "vsource.sym", "name": "vcommon", "net": "common", "below": "0", "x": -40,
             "value": "{common_dc}"},
            {"symbol": "ind.sym", "name": "ldn", "net": "xdut.dn", "below": "common", "x": 100,
             "value": f"{noise.CHOKE:g}"},
            {"symbol": "ind.sym", "name": "ldp", "net": "xdut.dp", "below": "common", "x": 240,
             "value": f"{noise.CHOKE:g}"},
        ]
        notes = [("vkick adds the step or the pulse of each run of the weight search to the input. vcomb only "
                  "sets breakpoints.", -640, 290),
                 (f"For the .noise, vhold holds S through rhold, which is {noise.OPEN_OHM:.0e} ohm in the transients, and "
                  f"each latch node is fed its common level through {noise.CHOKE:.0e} H.", -640, 320)]
        return series, parts, notes
    if bench.name == "count":
        series = [{"name": "vrandom", "net": "random", "below": "chain", "x": -180,
                   "value": "trrandom(2 {noise_step} 0 {noise_v} 0)"},
                  {"name": "vtrnoise", "net": "chain", "x": -40, "value": "trnoise({trnoise_v} {noise_step} 0 0)"}]
        notes = [("vrandom repeats at a fixed seed and gates the count. vtrnoise does not repeat, and its count "
                  "is only recorded.", -640, 290)]
        return series, [], notes
    return [], [], []


def bench_code(bench, spec, timing):
    common = {"vdd": f"{spec.vdd:g}", "cload": engineering(spec.cload), "vref": f"{vref_default(spec):g}",
              "at": timing.at}
    if bench.name in ("decide", "sweep", "vref_sweep", "span"):
        if bench.name == "span":
            swept, default, sign = "end", "1", "(2*end - 1)"
            selected = ", where outp is selected when end is 1"
        else:
            swept, default, sign, selected = "overdrive", f"{spec.overdrive:g}", "sgn(overdrive)", ""
        return TEMPLATES.get_template("decide.spice").render(
            swept=swept, default=default, sign=sign, selected=selected, prints=bench.prints, **common)
    if bench.name == "energy":
        return TEMPLATES.get_template("energy.spice").render(
            period=f"{timing.period:g}", settle_share=0.02, settle_fj=0.5, **common)
    if bench.name == "offset":
        return TEMPLATES.get_template("offset.spice").render(
            preamble=PREAMBLE, window=WINDOW, window_mv=f"{WINDOW * 1e3:g}", steps=STEPS,
            decision=spec.limits.row('decision_vref_0p8').least, **common)
    if bench.name == "window":
        return TEMPLATES.get_template("window.spice").render(
            preamble=PREAMBLE, span=spec.overdrive, span_mv=f"{spec.overdrive * 1e3:g}", steps=EDGE_STEPS,
            resolution_nv=f"{2 * spec.overdrive / 2**EDGE_STEPS * 1e9:.2f}",
            decision=spec.limits.row('decision_vref_0p8').least, **common)
    if bench.name == "noise":
        return TEMPLATES.get_template("noise.spice").render(
            probe=engineering(noise.PROBE), read_v=f"{noise.READ:g}", read_mv=f"{noise.READ * 1e3:g}",
            start=f"{2 * timing.period:g}", after=f"{noise.AFTER:g}", settle=f"{noise.SETTLE:g}",
            step_v=f"{noise.STEP:g}", step_uv=f"{noise.STEP * 1e6:g}", pulse_v=f"{noise.PULSE:g}",
            pulse_mv=f"{noise.PULSE * 1e3:g}", width=f"{noise.WIDTH:g}", width_us=f"{noise.WIDTH * 1e6:g}",
            pulses=noise.PULSES, window=f"{noise.PULSES * noise.WIDTH:g}",
            window_us=f"{noise.PULSES * noise.WIDTH * 1e6:g}", comb_us=f"{noise.COMB * 1e6:g}",
            lead_us=f"{noise.LEAD * 1e6:g}",
            open_ohm=f"{noise.OPEN_OHM:g}", hold_ohm=f"{noise.HOLD_OHM:g}", choke_h=f"{noise.CHOKE:g}",
            per_decade=noise.PER_DECADE, f_start=f"{noise.F_START:g}", f_stop=f"{noise.F_STOP:g}",
            raw=noise.RAW, **common)
    if bench.name == "count":
        return TEMPLATES.get_template("count.spice").render(
            period=f"{timing.period:g}", warm=noise.WARM_CYCLES, decisions=noise.DECISIONS, seed=noise.SEED,
            decision=spec.limits.row('decision_vref_0p8').least, **common)
    raise SchematicError(f"no bench {bench.name}")


def vref_default(spec):
    """The vref of a hand run: that of the offset row."""
    return spec.limits.condition("offset_sigma", "vref")[0]


def bench_schematic(bench, spec, command):
    timing = Timing(spec.frequency)
    value, note = bench_input(bench, spec, timing)
    series, parts, part_notes = bench_parts(bench, timing)
    clock = f"sin({{vdd/2}} {{vdd/2}} {spec.frequency:g} 0 0 -90)"
    sources = [
        {"name": "vpc", "net": "pc", "x": -600, "value": "dc {pc_dc} " + clock if bench.name == "noise" else clock},
        {"name": "vvref", "net": "vref", "x": -460, "value": "{vref}"},
        {"name": "vin", "net": "inp", "x": -320, "value": value, "below": series[0]["net"] if series else "0"},
    ] + series
    notes = [("Power-clock from 0 V to vdd, zero at t = 0 and peaking in the middle of every cycle.", -640, -300),
             (note, -640, -110)]
    return TEMPLATES.get_template("bench.sch").render(
        name=bench.name, banner=bench.banner, title=bench.title, command=command, sources=sources, notes=notes,
        dut_labels=DUT_LABELS, loads=(("cp", "outp", 260), ("cn", "outn", 380)),
        sentinel=bench.name in ("offset", "window"), parts=parts, part_notes=part_notes,
        code=bench_code(bench, spec, timing).rstrip("\n"), text=xschem_text)


def write_benches(spec, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        path = folder / f"{bench.name}.sch"
        path.write_text(bench_schematic(bench, spec, command))
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Netlists by xschem
# ----------------------------------------------------------------------------

RCFILE = Path("xschemrc")


def run_xschem(schematic_path, netlist_path, subcircuit, rcfile=RCFILE, failure=SchematicError):
    """The text of the netlist that xschem writes of a schematic in batch mode.

    xschem exits 0 with an instance whose symbol it cannot find, so the
    netlist is read for that too.
    """
    schematic_path, netlist_path = Path(schematic_path), Path(netlist_path)
    if shutil.which("xschem") is None:
        raise failure(f"xschem is not on PATH; it writes the netlist of {schematic_path}")
    if not schematic_path.is_file():
        raise failure(f"{schematic_path}: no such schematic")
    home = os.environ.get("HOME", "")
    if not home or not Path(home).is_dir():
        raise failure(f"HOME ({home or 'unset'}) is not a folder, and xschem exits with an error without one")
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(Path(rcfile).resolve()),
               "--tcl", f"set top_is_subckt {1 if subcircuit else 0}; set undo_type memory",
               "-o", str(netlist_path.parent.resolve()), "-N", netlist_path.name, str(schematic_path.resolve())]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    said = [line for line in (result.stdout + result.stderr).splitlines()
            if re.match(r"(Error|Warning):|Tcl_AppInit\(\) error|can't read", line)]
    if result.returncode != 0:
        raise failure(f"xschem exited {result.returncode} on {schematic_path}: "
                      + ("; ".join(said) if said else (result.stderr.strip() or "no message")))
    if not netlist_path.is_file() or not netlist_path.read_text().strip():
        raise failure(f"xschem wrote no netlist of {schematic_path} to {netlist_path}")
    text = netlist_path.read_text()
    missing = re.findall(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.MULTILINE)
    if missing:
        raise failure(f"{netlist_path}: xschem found no symbol for "
                      + ", ".join(f"{name} ({symbol_name})" for name, symbol_name in missing))
    if said:
        raise failure(f"xschem on {schematic_path}: " + "; ".join(said))
    return text


def export(schematic_path, netlist_path, cell=None, rcfile=RCFILE):
    """The SPICE netlist that xschem writes of a schematic, held to what sign-off needs of it.

    A cell is netlisted as a subcircuit with the ports of the sign-off
    configuration; a testbench must instantiate the comparator as xdut.
    """
    netlist_path = Path(netlist_path)
    text = run_xschem(schematic_path, netlist_path, cell is not None, rcfile)
    if cell:
        name, ports = cell
        header = re.search(rf"^\.subckt\s+{name}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not header:
            raise SchematicError(f"{netlist_path}: no .subckt {name}")
        if tuple(header[1].split()) != tuple(ports):
            raise SchematicError(f"{netlist_path}: .subckt {name} has the ports {header[1].strip()}, "
                                 f"not {' '.join(ports)}")
    elif not re.search(rf"^xdut\s.*\s{CELL}\s*$", text, re.MULTILINE):
        raise SchematicError(f"{netlist_path}: the bench has no xdut of the {CELL}")
    return netlist_path


# ----------------------------------------------------------------------------
# Netlist against the sizing
# ----------------------------------------------------------------------------

SIZE = re.compile(r"^([-+0-9.eE]+)(u|n|m|p)?$")
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def micrometres(value, where):
    """A length of a netlist in um, from 7.9u or from 7.9e-6 in metres."""
    match = SIZE.match(value)
    if not match:
        raise SchematicError(f"{where}: '{value}' is not a length")
    number = float(match[1])
    return number * SCALE[match[2]] if match[2] else number * 1e6


def netlist_devices(text, cell=CELL):
    """Every device of a cell's subcircuit as (model, w, l, ng), by instance name without its X."""
    lines = text.replace("\n+", " ").splitlines()
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x"):
            raise SchematicError(f"{cell}: '{line}' is not an instance of a kit device")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next((word for word in reversed(words) if "=" not in word), "")
        name = words[0][1:]
        try:
            found[name] = (model, micrometres(values["w"], name), micrometres(values["l"], name),
                           int(values.get("ng", "1")))
        except (KeyError, ValueError) as error:
            raise SchematicError(f"{cell}: '{line}' lacks a w, l or ng ({error})") from error
    if not found:
        raise SchematicError(f"the netlist has no device in a .subckt {cell}")
    return found


def netlist_against_sizing(devices, text):
    """What the netlist of the cell gives otherwise than the sizing, one line a difference."""
    found = netlist_devices(text)
    differences = [f"{name} is not in the sizing" for name in sorted(set(found) - set(devices))]
    for name, device in devices.items():
        if name not in found:
            differences.append(f"{name} is missing")
            continue
        model, w, l, ng = found[name]
        fingers = device.fingers if model != MIM else 1
        wanted = (device.model, device.w, device.l, fingers)
        if model != device.model or not math.isclose(w, device.w, rel_tol=1e-9) \
                or not math.isclose(l, device.l, rel_tol=1e-9) or ng != fingers:
            differences.append(f"{name} is {model} w={w:g} l={l:g} ng={ng}, the sizing "
                               f"{wanted[0]} w={wanted[1]:g} l={wanted[2]:g} ng={wanted[3]}")
    return differences
