# ----------------------------------------------------------------------------
# noise.py    input-referred noise of the comparator's decision
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenland_sizer import kit as kitmod

NOISE_BENCH = Path("build/benches/noise.spice")
COUNT_BENCH = Path("build/benches/count.spice")
RAW = "noise.raw"
VREF = 0.80          # V, of the row input_noise
LOG = "run.log"


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Weight search of the noise bench
# ----------------------------------------------------------------------------

PROBE      = 0.5e-3     # overdrive of the measured cycle, V
READ       = 0.03       # latch nodes this far apart mark the read instant, V
STEP       = 25e-6      # input step of the run that gives the gain at DC, V
PULSE      = 0.25e-3    # height of each input pulse, V
WIDTH      = 1.5e-6     # width of each pulse, s
PULSES     = 24         # pulses that tile the window before the read instant
COMB       = 0.5e-6     # spacing of the breakpoints over the window, s
LEAD       = 24e-6      # the breakpoints start this long before the window, s
SETTLE     = 20e-6      # the step starts this long after the clock minimum, s
AFTER      = 2e-6       # each run stops this long after the read instant, s
OPEN_OHM   = 1e15       # S is free during the transients
HOLD_OHM   = 1e-3       # and held by its source for the .noise
CHOKE      = 1e15       # H, feeds each latch node its common level at DC only

# The pulses must account for the gain at DC to within this share, or the
# window has missed part of the weight.
COVERAGE = (0.9, 1.1)

# ----------------------------------------------------------------------------
# Count of wrong decisions
# ----------------------------------------------------------------------------

WARM_CYCLES = 2         # cycles before the first counted decision
DECISIONS   = 200
SEED        = 1         # of the trrandom source
WIDER       = 4         # the source is white over this many times the band
LARGE       = 3e-3      # overdrive at which no decision may be wrong, V
SPREAD      = 3         # binomial standard deviations about the expected count

# ----------------------------------------------------------------------------
# Band of the .noise
# ----------------------------------------------------------------------------

F_START    = 0.1        # Hz
F_STOP     = 100e6      # Hz
PER_DECADE = 20
F_LOW      = 1.0        # Hz, slower drift is left out of the decision's noise
TAIL       = 100        # the sweep must reach this many times the pole


@dataclass(frozen=True)
class Weight:
    place: np.ndarray     # middle of each pulse, s before the read instant (negative)
    value: np.ndarray     # weight per second of pulse over the gain at DC

    @property
    def width(self):
        return float(self.place[1] - self.place[0])

    @property
    def coverage(self):
        return float(np.sum(self.value) * self.width)

    @property
    def band(self):
        """Noise bandwidth of the decision, Hz: the integral of the squared weight over twice its squared area."""
        area = np.sum(self.value) * self.width
        return float(np.sum(self.value ** 2) * self.width / (2 * area ** 2))

    @property
    def centroid(self):
        return float(np.sum(self.value * self.place) / np.sum(self.value))


WEIGHT_LINE = re.compile(r"^weight\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_weight(log, pulses=PULSES):
    """The weight of each pulse from the lines 'weight INDEX PLACE VALUE' of the bench's log."""
    rows = {}
    for line in log.splitlines():
        match = WEIGHT_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("weight"):
                raise NoiseError(f"unreadable weight line: {line.strip()!r}")
            continue
        try:
            index, place, value = int(float(match[1])), float(match[2]), float(match[3])
        except ValueError:
            raise NoiseError(f"unreadable weight line: {line.strip()!r}") from None
        if not (math.isfinite(place) and math.isfinite(value)):
            raise NoiseError(f"weight {index} is not a number: {line.strip()!r}")
        rows[index] = (place, value)
    if sorted(rows) != list(range(pulses)):
        raise NoiseError(f"the log holds the weight of {len(rows)} pulses, not of {pulses}")
    place = np.array([rows[index][0] for index in range(pulses)])
    value = np.array([rows[index][1] for index in range(pulses)])
    steps = np.diff(place)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise NoiseError("the pulses of the weight are not evenly spaced in time")
    return Weight(place, value)


def check_coverage(weight, limits=COVERAGE):
    low, high = limits
    if not low <= weight.coverage <= high:
        raise NoiseError(f"the pulses account for {weight.coverage:.3f} of the gain at DC, outside {low:g} to "
                         f"{high:g}, so the window before the read instant misses part of the weight")
    return weight


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spectra:
    frequency: np.ndarray
    output: np.ndarray         # total output density, V/rtHz
    input: np.ndarray          # input-referred density, V/rtHz
    sources: tuple             # (name, output density) of every noise source

    @property
    def gain(self):
        return self.output / self.input

    def flicker(self):
        """Squared output density of the flicker sources, of devices and of resistors."""
        return sum((density ** 2 for name, density in self.sources if name.endswith(("_flicker", "_1overf"))),
                   np.zeros_like(self.frequency))


def read_spectra(path):
    """Spectra of an ASCII raw file that ngspice wrote of its noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no .noise output {path}")
    text = path.read_text(errors="replace")
    head, separator, values = text.partition("Values:\n")
    if not separator:
        raise NoiseError(f"{path}: no Values section")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.MULTILINE)
    listed = head.partition("Variables:\n")[2]
    if not (count and points and listed) or "Noise Spectral Density" not in head:
        raise NoiseError(f"{path}: not the raw file of a noise spectrum")
    count, points = int(count[1]), int(points[1])
    names = []
    for line in listed.strip().splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise NoiseError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} declared")
    words = values.split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values where {points} points of {count} variables need "
                         f"{points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number ({error})") from None
    if not np.all(table[:, 0] == np.arange(points)):
        raise NoiseError(f"{path}: the points are not numbered in order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a density is not finite")
    wanted = {"frequency", "inoise_spectrum", "onoise_spectrum"}
    if not wanted <= set(names):
        raise NoiseError(f"{path}: no {', '.join(sorted(wanted - set(names)))}")
    column = {name: table[:, names.index(name)] for name in wanted}
    frequency = column["frequency"]
    if points < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: the frequencies do not rise")
    if np.any(column["inoise_spectrum"] <= 0):
        raise NoiseError(f"{path}: the input-referred density is not positive at every frequency")
    # each device's total is followed by its parts, so only the parts are kept
    devices = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"
               and any(other.startswith(name + "_") for other in names)}
    sources = tuple((name[len("onoise_"):], table[:, index]) for index, name in enumerate(names)
                    if name.startswith("onoise_") and name != "onoise_spectrum" and name not in devices)
    return Spectra(frequency, column["onoise_spectrum"], column["inoise_spectrum"], sources)


# ----------------------------------------------------------------------------
# Band integration
# ----------------------------------------------------------------------------

def one_pole(frequency, density2, band, low=F_LOW, tail=TAIL):
    """Integral of a squared density through a one-pole filter of a noise bandwidth, from low up, V2.

    The sweep must begin at or below low and reach tail times the pole.
    Above the sweep the density is taken as flat.
    """
    frequency, density2 = np.asarray(frequency, dtype=float), np.asarray(density2, dtype=float)
    if not band > 0 or not math.isfinite(band):
        raise NoiseError(f"band {band!r} is not a positive number")
    pole = 2 * band / math.pi
    if frequency[0] > low * (1 + 1e-9):
        raise NoiseError(f"the sweep starts at {frequency[0]:g} Hz, above the band's low edge of {low:g} Hz")
    if frequency[-1] < tail * pole * (1 - 1e-9):
        raise NoiseError(f"the sweep stops at {frequency[-1]:g} Hz, below {tail} times the pole "
                         f"({tail * pole:g} Hz)")
    keep = frequency >= low
    f = np.concatenate(([low], frequency[keep])) if frequency[keep][0] > low else frequency[keep]
    d = np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(density2, 1e-300))))
    # trapezoids in log frequency, which suit a logarithmic sweep
    integrand = d * f / (1 + (f / pole) ** 2)
    inside = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(f))))
    above = float(d[-1] * pole * (math.pi / 2 - math.atan(f[-1] / pole)))
    return inside + above


@dataclass(frozen=True)
class Figures:
    total: float          # V rms, input-referred
    thermal: float        # V rms, every source but flicker
    flicker: float        # V rms
    band: float           # Hz
    coverage: float
    centroid: float       # s before the read instant
    shares: tuple         # (source, share of the output power in the band), largest first


def figures(spectra, weight, low=F_LOW):
    gain2 = spectra.gain ** 2
    total = one_pole(spectra.frequency, spectra.input ** 2, weight.band, low)
    flicker = one_pole(spectra.frequency, spectra.flicker() / gain2, weight.band, low)
    power = {name: one_pole(spectra.frequency, density ** 2 / gain2, weight.band, low)
             for name, density in spectra.sources}
    shares = tuple(sorted(((name, value / total) for name, value in power.items()), key=lambda item: -item[1]))
    thermal = max(total - flicker, 0.0)
    return Figures(math.sqrt(total), math.sqrt(thermal), math.sqrt(flicker), weight.band, weight.coverage,
                   weight.centroid, shares)


def read_run(folder):
    """Figures of one run of the noise bench from its folder."""
    folder = Path(folder)
    log = folder / LOG
    if not log.is_file():
        raise NoiseError(f"no log {log}")
    weight = check_coverage(read_weight(log.read_text(errors="replace")))
    return figures(read_spectra(folder / RAW), weight)


def report(result, out=None, sources=3):
    out = out or sys.stdout
    print(f"input_mv_rms = {result.total * 1e3:.6g}", file=out)
    print(f"thermal_mv_rms = {result.thermal * 1e3:.6g}", file=out)
    print(f"flicker_mv_rms = {result.flicker * 1e3:.6g}", file=out)
    print(f"band_khz = {result.band * 1e-3:.6g}", file=out)
    print(f"coverage = {result.coverage:.6g}", file=out)
    print(f"centroid_us = {result.centroid * 1e6:.6g}", file=out)
    for name, share in result.shares[:sources]:
        print(f"noise source {name}: {share * 100:.1f}% of the power", file=out)


def largest_corner(values):
    """The (corner, value) of a mapping with the largest value; a value that is not a number refuses."""
    if not values:
        raise NoiseError("no corner to pick the largest from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"the figure at {corner} is {value!r}, not a number")
    return max(values.items(), key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Runs on the schematic
# ----------------------------------------------------------------------------

def simulate(kit, spec, corner, temp, folder, netlist=Path("build/netlist/comparator.spice"), bench=NOISE_BENCH,
             vref=VREF):
    """The noise bench at one corner on a netlist, and its figures."""
    params = {"vdd": spec.vdd, "cload": spec.cload, "vref": vref}
    deck = kitmod.bench_deck(kit, bench, netlist, "comparator", corner, temp, params)
    # run_ngspice leaves the log beside the deck, as run.log
    kitmod.run_ngspice(kit, folder, deck, deck_name="run.sp")
    return read_run(folder)


@dataclass(frozen=True)
class Source:
    """A random input of the density of the .noise figure, white over a wider band."""
    rms: float            # V
    step: float           # s between samples

    @classmethod
    def from_figure(cls, total, band, wider=WIDER):
        if not (total > 0 and band > 0 and math.isfinite(total) and math.isfinite(band)):
            raise NoiseError(f"no source from a noise of {total!r} V over {band!r} Hz")
        # held samples of step T have a density of rms^2 / (1/(2T)) at low frequency
        return cls(total * math.sqrt(wider), 1 / (2 * wider * band))


def expected(decisions=DECISIONS, spread=SPREAD):
    """Expected count of wrong decisions at an overdrive of one sigma, and the least and most that pass."""
    share = 0.5 * math.erfc(1 / math.sqrt(2))
    mean = decisions * share
    deviation = math.sqrt(decisions * share * (1 - share))
    return mean, math.ceil(mean - spread * deviation), math.floor(mean + spread * deviation)


def read_count(log, decisions=DECISIONS):
    """Decisions, wrong and undecided counts of the count bench's log."""
    figures = kitmod.read_figures(log)
    missing = [name for name in ("decisions", "wrong", "undecided") if name not in figures]
    if missing:
        raise NoiseError(f"the count bench printed no {', '.join(missing)}")
    counts = {name: figures[name] for name in ("decisions", "wrong", "undecided")}
    for name, value in counts.items():
        if not math.isfinite(value) or value < 0 or value != int(value):
            raise NoiseError(f"{name} = {value!r} is not a count")
    if counts["decisions"] != decisions:
        raise NoiseError(f"the count bench read {counts['decisions']:g} decisions, not {decisions}")
    if counts["wrong"] + counts["undecided"] > decisions:
        raise NoiseError("more wrong decisions than decisions")
    return {name: int(value) for name, value in counts.items()}


@dataclass(frozen=True)
class Count:
    name: str
    overdrive: float
    counts: dict
    gated: bool

    @property
    def missed(self):
        return self.counts["wrong"] + self.counts["undecided"]


def judge(sigma_count, large_count, decisions=DECISIONS, spread=SPREAD):
    """Failures of the time-domain check, one line each; none when it passes."""
    mean, least, most = expected(decisions, spread)
    failures = []
    if not least <= sigma_count.missed <= most:
        failures.append(f"{sigma_count.missed} of {decisions} decisions at one sigma were wrong, outside "
                        f"{least} to {most} about the expected {mean:.1f}")
    if large_count.missed:
        failures.append(f"{large_count.missed} of {decisions} decisions at {large_count.overdrive * 1e3:g} mV "
                        f"were wrong or undecided")
    return failures


def count_run(kit, spec, corner, temp, params, netlist, folder, bench=COUNT_BENCH):
    full = {"vdd": spec.vdd, "cload": spec.cload} | params
    deck = kitmod.bench_deck(kit, bench, netlist, "comparator", corner, temp, full)
    return read_count(kitmod.run_ngspice(kit, folder, deck))


def count_check(kit, spec, corner, temp, figure, work, netlist=Path("build/netlist/comparator.spice"),
                vref=VREF, out=sys.stdout):
    """Wrong decisions with the random source of the .noise figure on the input; True when the gate holds."""
    source = Source.from_figure(figure.total, figure.band)
    common = {"vref": vref, "noise_step": source.step}
    runs = (("trrandom at one sigma", figure.total, {"noise_v": source.rms, "trnoise_v": 0}, True),
            (f"trrandom at {LARGE * 1e3:g} mV", LARGE, {"noise_v": source.rms, "trnoise_v": 0}, True),
            ("trnoise at one sigma", figure.total, {"noise_v": 0, "trnoise_v": source.rms}, False))
    tasks = [(name, f"count_{index}", count_run,
              (kit, spec, corner, temp, common | {"probe_v": overdrive} | params, netlist))
             for index, (name, overdrive, params, gated) in enumerate(runs)]
    results = kitmod.run_all("count", tasks, work, out=out)
    counts = [Count(name, overdrive, results[name], gated) for name, overdrive, _, gated in runs]
    mean, least, most = expected()
    print(f"count: {corner} {temp:g} C, noise {figure.total * 1e3:.4g} mV rms over {figure.band * 1e-3:.4g} kHz, "
          f"source {source.rms * 1e3:.4g} mV rms in steps of {source.step * 1e6:.4g} us", file=out)
    for count in counts:
        mark = "gates" if count.gated else "recorded, does not repeat"
        print(f"count: {count.name:24s} overdrive {count.overdrive * 1e3:6.3f} mV  wrong {count.counts['wrong']:3d}  "
              f"undecided {count.counts['undecided']:3d}  of {count.counts['decisions']}  ({mark})", file=out)
    print(f"count: expected {mean:.1f} at one sigma, {least} to {most} pass", file=out)
    failures = judge(counts[0], counts[1])
    for line in failures:
        print(f"count: FAIL {line}", file=out)
    if not failures:
        print("count: PASS", file=out)
    return not failures, counts


def corner_run(kit, spec, corner, temp, netlist, vref, folder):
    """simulate with the folder last, as run_all passes it."""
    return simulate(kit, spec, corner, temp, folder, netlist, vref=vref)


def post(folder=None, out=None):
    """The figures of a sign-off run of the noise bench, printed as sign-off reads them."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set and no folder was given")
    report(read_run(folder), out or sys.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        post(argv[0] if argv else None)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
