# ----------------------------------------------------------------------------
# frontend_benches.py    xschem testbenches of the charge-sensitive front end
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fenland_sizer import frontend_spec, schematic
from fenland_sizer.frontend_cells import PORTS, TOP
from fenland_sizer.schematic import RCFILE, TEMPLATES, Bench, engineering, pwl, xschem_text
from fenland_sizer.specification import SpecificationError

SPEC       = Path("specs/frontend.toml")
SYMBOL     = Path("cells/frontend.sym")
COMPARATOR = Path("cells/comparator.sym")
EXTRACTED  = Path("build/signoff/comparator/netlists/comparator.spice")
FOLDER     = Path("benches/frontend")
COMMAND    = "python -m fenland_sizer.frontend_benches benches (make frontend-benches)"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------

# Times that the specification leaves to the benches (s). rst and clr are
# both high over the set-up from t = 0: without the clear, out has no DC
# path, and ngspice finds more than one operating point.
SETUP       = 100e-6    # set-up of the CSA and the hold
START_GRID  = 100e-6    # the first clock minimum lies on this grid, the earliest after the set-up allows
EDGE        = 1e-6      # rise and fall of rst and clr
STEP_EDGE   = 10e-9     # rise of the injection step
RAMP_MARGIN = 20e-6     # injection ramps back to 0 this far inside a reset
FINE        = 0.5e-6    # largest step from each charge
FINE_SPAN   = 40e-6     # of FINE steps, about twice the shaper's peaking
COARSE      = 5e-6      # largest step elsewhere
CLEAR_STEP  = 2e-6      # largest step from the start of each clear
CLEAR_SPAN  = 50e-6     # of CLEAR_STEP steps, past the hold's loop taking out back up
PRINT_STEP  = 1e-6
BEFORE      = 1e-6      # baseline read this long before the charge
AVERAGE     = 20e-6     # supply current averaged this long before the charge
SETTLED     = 60e-6     # CSA step read this long after the charge
DECISION    = 200e-6    # fine steps of a moved charge end before this, after the clock minimum

# Chain: the held peak of the cycle before the measured one lies about
# PREAMBLE (V) on the other side of vref, from a charge under CEILING (C).
# The calibration takes up to RUNS runs, until out alone lies within CLOSE
# (V) of vref + overdrive at the clock peak. The charge phase moves by SHIFT
# (s), and each output of the comparator takes CLOAD (F), as in its own
# benches.
PREAMBLE = 0.1
CEILING  = 11e-15
RUNS     = 6
CLOSE    = 0.05e-3
SHIFT    = 20e-6
CLOAD    = 10e-15

# The comparator's input is joined to out through rlink, of JOINED ohm,
# while the parameter joined is 1. While it is 0, rlink is OPEN ohm and
# rfree ties the input to ground through JOINED ohm, so that out is the
# front end's alone and the input does not float. The hold bench's
# comparator decides at HOLD_VREF (V).
JOINED    = 1
OPEN      = 1e15
HOLD_VREF = 0.8

# Benches whose deck holds the comparator
WITH_COMPARATOR = ("hold", "chain")


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    frequency: float    # Hz, of the power-clock
    charge:    float    # s, after the clock minimum
    reset:     tuple    # s, rst high, from the charge
    clear:     tuple    # s, clr high, from the charge
    vdd:       float    # V
    ibias:     float    # A
    vbl:       float    # V
    baseline:  float    # V at out after the clear
    gain:      float    # V/C, held peak over the charge
    cinj:      float    # F
    cdet:      float    # F
    range:     tuple    # C, least and greatest charge
    gain_at:   float    # C, charge of the gain row


def read_design(path=SPEC):
    """What the benches take from the front end's design inputs."""
    path = Path(path)
    try:
        front = frontend_spec.load(path)
    except SpecificationError as error:
        raise BenchError(str(error)) from error
    design = Design(
        frequency=front.frequency, charge=front.charge_at, reset=front.rst, clear=front.clr,
        vdd=front.vdd, ibias=front.ibias, vbl=front.vbl, baseline=front.baseline, gain=front.gain, cinj=front.cinj,
        cdet=front.cdet, range=front.charges, gain_at=front.gain_at)
    if not design.clear[1] + EDGE < -max(AVERAGE, SHIFT) or not 0 < design.charge + SHIFT + FINE_SPAN < DECISION:
        raise BenchError(f"{path}: [phases] the clear ends {-design.clear[1]:g} s before the charge, which comes "
                         f"{design.charge:g} s after the clock minimum; that leaves no room for the power's average, "
                         "the moved charge or the shaper's peak before the comparator decides")
    if not 0 < design.range[0] < design.range[1] or design.gain_at not in charge_series(design.range):
        raise BenchError(f"{path}: [charge] gain {design.gain_at:g} is not in the 1-2-5 series over the range "
                         f"{list(design.range)}")
    return design


def charge_series(span):
    """Charges in steps of 1, 2 and 5 from the least to the greatest of a range."""
    low, high = span
    charges = []
    decade = 10 ** math.floor(math.log10(low) + 1e-9)
    while decade <= high * (1 + 1e-9):
        charges += [float(f"{step * decade:.6g}") for step in (1, 2, 5)
                    if low * (1 - 1e-9) <= step * decade <= high * (1 + 1e-9)]
        decade *= 10
    return charges


# ----------------------------------------------------------------------------
# Timeline and sources
# ----------------------------------------------------------------------------

class Timeline:
    """Times of a bench, from the clock minimum that starts each cycle.

    The clock stands at 0 V until the minimum that starts cycle 1, which
    comes as early as the reset of cycle 1 allows, after the set-up.
    """

    def __init__(self, design):
        self.design = design
        self.period = 1 / design.frequency
        earliest = SETUP + EDGE - design.charge - design.reset[0]
        self.start = max(1, math.ceil(earliest / START_GRID - 1e-9)) * START_GRID

    def minimum(self, cycle):
        return self.start + (cycle - 1) * self.period

    def charge(self, cycle):
        return self.minimum(cycle) + self.design.charge

    def reset(self, cycle):
        return tuple(self.charge(cycle) + edge for edge in self.design.reset)

    def clear(self, cycle):
        return tuple(self.charge(cycle) + edge for edge in self.design.clear)

    def peak(self, cycle):
        return self.minimum(cycle) + self.period / 2


def moved(seconds, shifted):
    """A time as a pwl takes it, moved with the charge phase by the parameter shift if asked."""
    if not shifted:
        return engineering(seconds)
    return f"{{{engineering(seconds)}+shift}}"


def gate(window, cycles):
    """rst or clr: high over the set-up from t = 0 and over its window in each cycle."""
    points = [("0", "{vdd}"), (engineering(SETUP), "{vdd}"), (engineering(SETUP + EDGE), "0")]
    for cycle in cycles:
        start, end = window(cycle)
        points += [(engineering(start), "0"), (engineering(start + EDGE), "{vdd}"),
                   (engineering(end), "{vdd}"), (engineering(end + EDGE), "0")]
    return pwl(points)


def injection(timeline, cycles, levels, shifted=False):
    """The step through cinj: the level of each charged cycle, back to 0 inside the next reset."""
    points, level = [("0", "0")], None
    for cycle in cycles:
        if level:
            start, end = timeline.reset(cycle)
            points += [(engineering(start + RAMP_MARGIN), level), (engineering(end - RAMP_MARGIN), "0")]
        level = levels.get(cycle)
        if level:
            charge = timeline.charge(cycle)
            points += [(moved(charge, shifted), "0"), (moved(charge + STEP_EDGE, shifted), level)]
    return pwl(points)


def breakpoints(starts, step, span, shifted=False):
    """A pwl of 0 V with a point every step over span from each start."""
    points = [("0", "0")]
    for start in starts:
        points += [(moved(start + index * step, shifted), "0") for index in range(round(span / step) + 1)]
    return pwl(points)


def comb(timeline, cycles, shifted=False):
    """Breakpoints every FINE over FINE_SPAN from each charge."""
    return breakpoints([timeline.charge(cycle) for cycle in cycles], FINE, FINE_SPAN, shifted)


def clear_comb(timeline, cycles):
    """Breakpoints every CLEAR_STEP over CLEAR_SPAN from the start of each clear.

    The hold's loop takes out back up with a fast swing of MCH's gate some
    microseconds into the clear, and a step of COARSE across it left ngspice
    on a point from which no step converged.
    """
    return breakpoints([timeline.clear(cycle)[0] for cycle in cycles], CLEAR_STEP, CLEAR_SPAN)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

BENCHES = (
    Bench("linearity", "held peak over charges of 0.1 fC to 10 fC",
          "gain, peaking time and nonlinearity, one charge a cycle", ("gain_mv_fc", "peaking_us", "nonlinearity_pct")),
    Bench("step", "CSA overshoot and the residue after a clear",
          "CSA step after the greatest charge, and out cleared in the next cycle", ("overshoot_pct", "residue_mv")),
    Bench("hold", "droop of the held peak",
          "held peak from the shaper's peak to the clock peak", ("droop_mv",)),
    Bench("power", "DC power with the reset open",
          "DC power from vdd and the bias current", ("uw",)),
    Bench("baseline", "out after the clear, one mismatch sample",
          "baseline of out after the clear, with no charge", ("baseline_mv",)),
    Bench("chain", "comparator deciding on the held peak",
          "comparator on out, held peak at vref plus overdrive", ("sense_v",)),
)

BENCH = {bench.name: bench for bench in BENCHES}

# Cycles 1 to N of each bench, whose resets fall in its run
CYCLES = {"linearity": 7, "step": 2, "hold": 1, "power": 1, "baseline": 1, "chain": 2}


def number(value):
    return f"{value:.9g}"


def microseconds(seconds):
    return f"{seconds * 1e6:g} us"


def bench_code(bench, design):
    timeline = Timeline(design)
    common = {"vdd": number(design.vdd), "cdet": engineering(design.cdet), "tstep": engineering(PRINT_STEP),
              "coarse": engineering(COARSE)}
    if bench.name == "linearity":
        charges = charge_series(design.range)
        cycles = [{"base": engineering(timeline.charge(cycle) - BEFORE), "held": engineering(timeline.peak(cycle))}
                  for cycle in range(1, len(charges) + 1)]
        gain_cycle = charges.index(design.gain_at) + 1
        return TEMPLATES.get_template("frontend_linearity.spice").render(
            stop=engineering(timeline.peak(len(charges)) + COARSE), cycles=cycles,
            charges_fc=[number(charge * 1e15) for charge in charges], gain_index=gain_cycle - 1,
            gain_fc=number(design.gain_at * 1e15), gain_charge=engineering(timeline.charge(gain_cycle)),
            gain_base=engineering(timeline.charge(gain_cycle) - BEFORE),
            fine_end=engineering(timeline.charge(gain_cycle) + FINE_SPAN), **common)
    if bench.name == "step":
        return TEMPLATES.get_template("frontend_step.spice").render(
            stop=engineering(timeline.charge(2)), base=engineering(timeline.charge(1) - BEFORE),
            charge=engineering(timeline.charge(1)), settled=engineering(timeline.charge(1) + SETTLED),
            settled_us=number(SETTLED * 1e6), base_next=engineering(timeline.charge(2) - BEFORE),
            charge_fc=number(design.range[1] * 1e15), **common)
    if bench.name == "hold":
        return TEMPLATES.get_template("frontend_hold.spice").render(
            stop=engineering(timeline.peak(1) + COARSE), held=engineering(timeline.peak(1)),
            charge=engineering(timeline.charge(1)), base=engineering(timeline.charge(1) - BEFORE),
            default=engineering(design.range[1]), fine_end=engineering(timeline.charge(1) + FINE_SPAN),
            vref=number(HOLD_VREF), **common)
    if bench.name in ("power", "baseline"):
        charge = timeline.charge(1)
        return TEMPLATES.get_template(f"frontend_{bench.name}.spice").render(
            stop=engineering(charge), read=engineering(charge - BEFORE), window=engineering(charge - AVERAGE),
            **common)
    if bench.name == "chain":
        return TEMPLATES.get_template("frontend_chain.spice").render(
            peak=engineering(timeline.peak(2)), base=engineering(timeline.charge(2) - BEFORE),
            pre_peak=engineering(timeline.peak(1)),
            stop=engineering(timeline.peak(2) + COARSE), baseline=number(design.baseline),
            gain=number(design.gain), steps=RUNS, close=number(CLOSE), close_mv=number(CLOSE * 1e3),
            high=number(2 * CEILING), ceiling=number(CEILING), ceiling_fc=number(CEILING * 1e15),
            preamble=number(PREAMBLE), shift=number(SHIFT), shift_us=number(SHIFT * 1e6), **common)
    raise BenchError(f"no bench {bench.name}")


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\w+", re.MULTILINE)


def pin_places(path, ports):
    """Each pin of a symbol with the centre of its box, in the symbol's order, held against the ports."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: the symbol cannot be read ({error.strerror})") from error
    pins = [(name, round((float(x1) + float(x2)) / 2), round((float(y1) + float(y2)) / 2))
            for x1, y1, x2, y2, name in PIN.findall(text)]
    if tuple(name for name, _, _ in pins) != tuple(ports):
        raise BenchError(f"{path}: the symbol has the pins {' '.join(name for name, _, _ in pins) or 'none'}, "
                         f"not {' '.join(ports)}")
    return pins


def labels(places, nets, x):
    """A label at each pin, reading away from the symbol; a pin on ground takes the ground symbol."""
    return [(nets[name], x + px, py, px >= 0) for name, px, py in places]


def source(symbol, name, top, value, bottom="0"):
    return {"symbol": symbol, "name": name, "top": top, "bottom": bottom, "value": value}


def bench_parts(bench, design):
    """Sources on the top row, passive parts on the bottom row, and what the bench does in words."""
    timeline = Timeline(design)
    cycles = range(1, CYCLES[bench.name] + 1)
    shifted = bench.name == "chain"
    if bench.name == "linearity":
        charges = charge_series(design.range)
        levels = {cycle: engineering(charge / design.cinj) for cycle, charge in enumerate(charges, 1)}
        note = (f"Cycles 1 to {len(charges)} take {', '.join(f'{charge * 1e15:g}' for charge in charges[:-1])} and "
                f"{charges[-1] * 1e15:g} fC, and each held peak is read at the clock peak of its cycle.")
    elif bench.name == "step":
        levels = {1: engineering(design.range[1] / design.cinj)}
        note = f"Cycle 1 takes {design.range[1] * 1e15:g} fC, and cycle 2 is read after its clear."
    elif bench.name == "hold":
        levels = {1: f"{{charge/{engineering(design.cinj)}}}"}
        note = ("Cycle 1 takes the charge of the parameter charge. With joined at 1 the comparator's input is on "
                "out, and at 0 it is on ground, so that out is the front end's alone.")
    elif bench.name == "chain":
        levels = {1: f"{{preamble/{engineering(design.cinj)}}}", 2: f"{{measured/{engineering(design.cinj)}}}"}
        note = ("Cycle 1 takes the preamble on the other side of vref, and cycle 2 the measured charge; shift moves "
                "the charge phase. The calibration runs put the comparator's input on ground (joined at 0), so "
                "that out is the front end's alone.")
    else:
        levels = {}
        note = "No charge; the run ends at the charge phase of cycle 1."
    sources = [source("vsource.sym", "vvdd", "vdd", "{vdd}"),
               source("vsource.sym", "vvbl", "vbl", number(design.vbl)),
               source("isource.sym", "ib", "vdd", engineering(design.ibias), "ibias"),
               source("vsource.sym", "vrst", "rst", gate(timeline.reset, cycles)),
               source("vsource.sym", "vclr", "clr", gate(timeline.clear, cycles)),
               source("vsource.sym", "vinj", "inj", injection(timeline, cycles, levels, shifted) if levels else "0")]
    if bench.name in WITH_COMPARATOR:
        sources += [source("vsource.sym", "vpc", "pc",
                           f"sin({{vdd/2}} {{vdd/2}} {design.frequency:g} {engineering(timeline.start)} 0 -90)"),
                    source("vsource.sym", "vvref", "vref", "{vref}")]
    if bench.name == "chain":
        sources.append(source("vsource.sym", "vtarget", "target", "{vref + overdrive}"))
    parts = [source("capa.sym", "cinj", "inj", engineering(design.cinj), "in"),
             source("capa.sym", "cdet", "in", "{cdet}")]
    if bench.name in WITH_COMPARATOR:
        parts += [source("res.sym", "rlink", "out", f"{{joined ? {number(JOINED)} : {number(OPEN)}}}", "inp"),
                  source("res.sym", "rfree", "inp", f"{{joined ? {number(OPEN)} : {number(JOINED)}}}")]
    notes = [(f"Cycle 1 starts at the first clock minimum, {microseconds(timeline.start)} after t = 0. "
              f"Charge {microseconds(design.charge)} after each clock minimum, rst high from "
              f"{microseconds(-design.reset[0])} to {microseconds(-design.reset[1])} and clr from "
              f"{microseconds(-design.clear[0])} to {microseconds(-design.clear[1])} before it; both are also "
              f"high from t = 0 to {microseconds(SETUP)}. The injection returns to 0 inside a reset.", -640, -520),
             (note, -640, -320)]
    charged = [2] if bench.name == "chain" else sorted(levels)
    if charged:
        parts += [source("vsource.sym", "vcomb", "comb", comb(timeline, charged, shifted)),
                  source("res.sym", "rcomb", "comb", "1k")]
        notes.append((f"vcomb only sets breakpoints, every {microseconds(FINE)} for {microseconds(FINE_SPAN)} "
                      f"from {'the measured' if bench.name == 'chain' else 'each'} charge.", -640, 380))
    parts += [source("vsource.sym", "vclear", "fine", clear_comb(timeline, cycles)),
              source("res.sym", "rclear", "fine", "1k")]
    notes.append((f"vclear only sets breakpoints, every {microseconds(CLEAR_STEP)} for {microseconds(CLEAR_SPAN)} "
                  "from the start of each clear.", -640, 420))
    for index, part in enumerate(sources):
        part["x"] = -600 + 120 * index
    for index, part in enumerate(parts):
        part["x"] = -600 + 120 * index
    return sources, parts, notes


def bench_schematic(bench, design, symbol=SYMBOL, comparator=COMPARATOR, command=COMMAND):
    sources, parts, notes = bench_parts(bench, design)
    nets = {port: "0" if port == "vss" else port for port in PORTS}
    instances = [{"symbol": f"{TOP}.sym", "name": "xdut", "x": 0, "labels": labels(pin_places(symbol, PORTS), nets, 0)}]
    loads = ()
    if bench.name in WITH_COMPARATOR:
        wired = {"pc": "pc", "inp": "inp", "vref": "vref", "outp": "outp", "outn": "outn", "vss": "0"}
        places = pin_places(comparator, tuple(wired))
        instances.append({"symbol": "comparator.sym", "name": "xcmp", "x": 480, "labels": labels(places, wired, 480)})
        loads = (("cp", "outp", 720), ("cn", "outn", 820))
    return TEMPLATES.get_template("frontend_bench.sch").render(
        name=bench.name, banner=bench.banner, title=bench.title, command=command, sources=sources, parts=parts,
        notes=notes, instances=instances, loads=loads, cload=engineering(CLOAD),
        code=bench_code(bench, design).rstrip("\n"), text=xschem_text)


def write_benches(design, folder=FOLDER, symbol=SYMBOL, comparator=COMPARATOR, command=COMMAND):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        path = folder / f"{bench.name}.sch"
        path.write_text(bench_schematic(bench, design, symbol, comparator, command))
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Decks by xschem
# ----------------------------------------------------------------------------

def export(schematic_path, deck_path, rcfile=RCFILE):
    """The deck that xschem writes of a bench, which must feed every port of the front end from its own net.

    xschem names a pin that no label reaches net1 and so on, so the deck's
    xdut is read against the ports.
    """
    deck_path = Path(deck_path)
    text = schematic.run_xschem(schematic_path, deck_path, False, rcfile, failure=BenchError)
    wanted = " ".join("0" if port == "vss" else port for port in PORTS)
    found = re.search(rf"^xdut\s+(.*)\s+{TOP}\s*$", text, re.MULTILINE)
    if not found or found[1].split() != wanted.split():
        raise BenchError(f"{deck_path}: the bench's xdut of the {TOP} is "
                         + (f"on the nets {found[1]}, not {wanted}" if found else "missing"))
    return deck_path


# ----------------------------------------------------------------------------
# Extracted comparator
# ----------------------------------------------------------------------------

def subckt(text, name, where):
    """The span of a subcircuit's lines in a netlist, from its .subckt line to its .ends line, and its ports."""
    start = re.search(rf"^\.subckt\s+{name}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise BenchError(f"{where} holds no .subckt {name}")
    if re.search(rf"^\.subckt\s+{name}\b", text[start.end():], re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{where} holds .subckt {name} twice")
    end = re.compile(r"^\.ends\b.*$", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    if not end:
        raise BenchError(f"{where}: .subckt {name} has no .ends")
    ports = start[1].replace("\n+", " ").split()
    return start.start(), end.end(), ports


def with_extracted(deck, extracted, source):
    """A deck with the comparator's extracted subcircuit in place of the schematic's."""
    start, end, ports = subckt(deck, "comparator", "the deck")
    given_start, given_end, given_ports = subckt(extracted, "comparator", str(source))
    if [port.lower() for port in given_ports] != [port.lower() for port in ports]:
        raise BenchError(f"{source}: .subckt comparator has the ports {' '.join(given_ports)}, "
                         f"not {' '.join(ports)} of the schematic")
    head = deck[:start].rstrip("\n").split("\n")
    while head and re.match(r"\*\s*(expanding\s+symbol:\s*comparator\b|\*\s*s[yc]\w_path:.*comparator\.s[yc][mh]\s*$|"
                            r"comparator: )", head[-1]):
        head.pop()
    note = f"* comparator: the extracted netlist of {source}, in place of the schematic's"
    return "\n".join(head + [note, extracted[given_start:given_end]]) + deck[end:]


def put_extracted(deck_path, extracted_path=EXTRACTED):
    deck_path, extracted_path = Path(deck_path), Path(extracted_path)
    if not extracted_path.is_file():
        raise BenchError(f"{extracted_path}: no extracted netlist of the comparator; its sign-off writes it")
    try:
        deck = deck_path.read_text()
    except OSError as error:
        raise BenchError(f"{deck_path}: the deck cannot be read ({error.strerror})") from error
    deck_path.write_text(with_extracted(deck, extracted_path.read_text(), extracted_path))
    return deck_path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fenland_sizer.frontend_benches")
    commands = parser.add_subparsers(dest="command", required=True)

    writing = commands.add_parser("benches", help="xschem testbenches of the front end from its design inputs")
    writing.add_argument("--spec", type=Path, default=SPEC)
    writing.add_argument("--symbol", type=Path, default=SYMBOL, help="symbol of the front end, for its pin places")
    writing.add_argument("--out", type=Path, default=FOLDER)

    netlisting = commands.add_parser("netlist", help="deck of a bench, written by xschem in batch mode")
    netlisting.add_argument("schematic", type=Path)
    netlisting.add_argument("--out", type=Path, required=True)
    netlisting.add_argument("--rcfile", type=Path, default=RCFILE)

    swapping = commands.add_parser("extracted", help="put the extracted comparator into a deck that holds it")
    swapping.add_argument("deck", type=Path)
    swapping.add_argument("--netlist", type=Path, default=EXTRACTED)

    args = parser.parse_args(argv)
    try:
        if args.command == "benches":
            for path in write_benches(read_design(args.spec), args.out, args.symbol):
                print(f"frontend benches: wrote {path}")
        elif args.command == "netlist":
            export(args.schematic, args.out, args.rcfile)
            print(f"frontend benches: xschem wrote {args.out}")
        else:
            put_extracted(args.deck, args.netlist)
            print(f"frontend benches: {args.deck} holds the comparator of {args.netlist}")
    except BenchError as error:
        print(f"frontend benches {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
