# ----------------------------------------------------------------------------
# predict.py    predicted figures of the cell against ngspice
# ----------------------------------------------------------------------------

import math
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fenland_sizer import comparator, footprint, noise
from fenland_sizer import kit as kitmod

NETLIST = Path("build/netlist/comparator.spice")
GDS = Path("build/gds/comparator.gds")
WORK = Path("build/runs/predict")
POINT_BENCH = Path("benches/predict/point.sp")
SPLIT_BENCH = Path("benches/predict/split.sp")
OFFSET_BENCH = Path("build/benches/offset.spice")

# The point of the comparison is a corner of the specification, so that the
# sign-off figures of the same corner stand beside it.
POINT = ("tt", 0.0, 0.80, 0.003)
# The hold condition is tightest at ff 85 C, so it is held there as well.
HOLD_POINT = ("ff", 85.0, 0.80, 0.003)
# The energy is largest at ff 85 C and vref 0.65 V, where leakage adds to
# it, so its split is held there as well.
ENERGY_POINT = ("ff", 85.0, 0.65, 0.003)
SAMPLES = 40                 # mismatch samples, seeds 1 to 40 as in sign-off
VOLTAGE_TOLERANCE = 0.030    # V
RELATIVE_TOLERANCE = 0.25

# Comparisons known to miss their tolerance, with the reason. Each stays
# printed and is listed in signoff/pending; a listed miss that comes within
# its tolerance fails the run, so that the list is kept true.
MISSES = {}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    name: str
    unit: str
    scale: float             # printed value = SI value times scale
    predicted: float
    simulated: float
    absolute: float | None   # tolerance in SI units, or
    relative: float | None   # tolerance as a share of the simulated value
    source: str

    @property
    def error(self):
        if self.absolute is not None:
            return self.predicted - self.simulated
        return quotient(self.predicted, self.simulated) - 1

    @property
    def within(self):
        for value in (self.predicted, self.simulated):
            if not math.isfinite(value):
                return False
        if self.absolute is not None:
            return abs(self.predicted - self.simulated) <= self.absolute
        if self.simulated == 0:
            return False
        return abs(self.predicted / self.simulated - 1) <= self.relative

    @property
    def verdict(self):
        if self.name in MISSES:
            return "listed miss, now within" if self.within else "listed miss"
        return "within" if self.within else "MISS"

    @property
    def passed(self):
        return self.within != (self.name in MISSES)


def quotient(numerator, denominator):
    """numerator over denominator, NaN where the denominator is 0, so that the figure misses."""
    return numerator / denominator if denominator != 0 else math.nan


def voltage(name, predicted, simulated, source):
    return Comparison(name, "mV" if abs(simulated) < 0.1 else "V", 1e3 if abs(simulated) < 0.1 else 1.0,
                      predicted, simulated, VOLTAGE_TOLERANCE, None, source)


def relative(name, unit, scale, predicted, simulated, source):
    return Comparison(name, unit, scale, predicted, simulated, None, RELATIVE_TOLERANCE, source)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def bench_figures(kit, bench, netlist, corner, temp, params, names, folder, seed=None, init=()):
    """The named figures that a bench prints on a netlist; init adds lines to the run's .spiceinit."""
    deck = kitmod.bench_deck(kit, bench, netlist, "comparator", corner, temp, params, seed)
    figures = kitmod.read_figures(kitmod.run_ngspice(kit, folder, deck, init=init))
    missing = [name for name in names if name not in figures]
    if missing:
        raise kitmod.SimulationError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


POINT_FIGURES = ("source_split", "split_pc", "source_peak", "source_minimum", "n1_id", "n1_gm", "n1_vth",
                 "n1_vgs", "high_v", "low_v")
SPLIT_FIGURES = ("net_4", "source_4", "load_4")
HOLD_FIGURES = ("n1_id", "p1_id")


def simulate(kit, spec, point=POINT, hold_point=HOLD_POINT, energy_point=ENERGY_POINT, netlist=NETLIST, work=WORK,
             samples=SAMPLES, jobs=None, out=sys.stdout):
    """The point's figures from ngspice on the schematic, one run a worker."""
    corner, temp, vref, overdrive = point
    params = {"vdd": spec.vdd, "cload": spec.cload, "vref": vref}
    hold_corner, hold_temp, hold_vref, hold_overdrive = hold_point
    tasks = [("point", "point", bench_figures,
              (kit, POINT_BENCH, netlist, corner, temp, dict(params, overdrive=overdrive), POINT_FIGURES)),
             ("split", "split", bench_figures, (kit, SPLIT_BENCH, netlist, corner, temp, params, SPLIT_FIGURES)),
             ("hold", "hold", bench_figures,
              (kit, POINT_BENCH, netlist, hold_corner, hold_temp,
               dict(params, vref=hold_vref, overdrive=hold_overdrive), HOLD_FIGURES)),
             ("worst", "split_worst", bench_figures,
              (kit, SPLIT_BENCH, netlist, energy_point[0], energy_point[1], dict(params, vref=energy_point[2]),
               SPLIT_FIGURES))]
    tasks.append(("noise", "noise", noise.corner_run, (kit, spec, corner, temp, netlist, vref)))
    tasks += [(("offset", seed), f"offset_{seed}", sample, (kit, netlist, corner, temp, params, seed))
              for seed in range(1, samples + 1)]
    results = kitmod.run_all("predict", tasks, work, jobs, out)
    figures = dict(results["point"])
    figures.update(results["split"])
    figures.update({f"worst_{name}": value for name, value in results["worst"].items()})
    figures["hold_margin"] = quotient(results["hold"]["n1_id"], results["hold"]["p1_id"])
    figures["noise"] = results["noise"]
    offsets = [results[("offset", seed)] for seed in range(1, samples + 1)]
    figures["offset_sigma"] = statistics.stdev(offsets) * 1e-3
    return figures


def sample(kit, netlist, corner, temp, params, seed, folder):
    return bench_figures(kit, OFFSET_BENCH, netlist, corner, temp, params, ("offset_mv",), folder, seed)["offset_mv"]


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def predict(tables, coefficients, cell, spec, point=POINT, hold_point=HOLD_POINT, energy_point=ENERGY_POINT):
    """Every predicted figure at the point of the comparison."""
    corner, temp, vref, overdrive = point
    worst = comparator.energy(tables, cell, spec, comparator.cycle(tables, cell, spec, *energy_point))
    cycle = comparator.cycle(tables, cell, spec, corner, temp, vref, overdrive)
    held = comparator.hold(tables, cell, spec, comparator.cycle(tables, cell, spec, *hold_point))
    peak = comparator.pair_bias(tables, cell, cycle, cycle.peak)["N1"]
    sigma, shares = comparator.offset(tables, coefficients, cell, cycle)
    energy = comparator.energy(tables, cell, spec, cycle)
    high, low = comparator.output_levels(tables, cell, spec, cycle)
    return {
        "cycle": cycle, "source_split": cycle.at_decision(), "split_pc": cycle.clock[cycle.decision],
        "source_peak": cycle.at_peak(), "source_minimum": cycle.at_minimum(), "n1": peak,
        "offset_sigma": sigma, "offset_shares": shares, "energy": energy, "high_v": high, "low_v": low,
        "hold": held, "energy_worst": worst, "noise": comparator.noise(tables, cell, cycle),
    }


def compare(predicted, simulated, area_predicted, area_drawn):
    """Predicted against simulated figures, each with its tolerance."""
    n1 = predicted["n1"]
    energy = predicted["energy"]
    simulated_noise = simulated["noise"]
    point, split, offset = "point.sp", "split.sp, cycle 4", f"offset.spice, {SAMPLES} seeds"
    rows = [
        voltage("V_S at the split", predicted["source_split"], simulated["source_split"], point),
        voltage("V_S at the peak", predicted["source_peak"], simulated["source_peak"], point),
        voltage("V_S at the minimum", predicted["source_minimum"], simulated["source_minimum"], point),
        voltage("VGS of N1 at the peak", n1["vgs"], simulated["n1_vgs"], point),
        relative("ID of N1 at the peak", "pA", 1e12, n1["id"], simulated["n1_id"], point),
        relative("gm of N1 at the peak", "nS", 1e9, n1["gm"], simulated["n1_gm"], point),
        relative("gm/ID of N1 at the peak", "1/V", 1.0, n1["gm_id"], quotient(simulated["n1_gm"], simulated["n1_id"]), point),
        relative("VGS - VTH of N1 at the peak", "V", 1.0, n1["overdrive"],
                 simulated["n1_vgs"] - simulated["n1_vth"], point),
        relative("hold margin at ff 85 C", "x", 1.0, predicted["hold"].margin, simulated["hold_margin"],
                 "point.sp at ff 85 C"),
        relative("offset sigma", "mV", 1e3, predicted["offset_sigma"], simulated["offset_sigma"], offset),
        relative("input-referred noise", "mV", 1e3, math.sqrt(predicted["noise"].density * simulated_noise.band),
                 simulated_noise.total, f"noise.spice, over its band of {simulated_noise.band * 1e-3:.1f} kHz"),
        *energy_rows(energy, simulated, "", "", split),
        *energy_rows(predicted["energy_worst"], simulated, "worst_", " at ff 85 C", "split.sp at ff 85 C, cycle 4"),
        voltage("output high at the peak", predicted["high_v"], simulated["high_v"], point),
        voltage("output low at the peak", predicted["low_v"], simulated["low_v"], point),
        relative("area", "um2", 1.0, area_predicted, area_drawn, "layout bounding box"),
    ]
    return rows


def energy_rows(energy, simulated, prefix, suffix, source):
    """The energy of a conversion and its three parts, as the split bench measures them."""
    net, charged, loads = (simulated[f"{prefix}{name}_4"] * 1e-15 for name in ("net", "source", "load"))
    return [
        relative(f"energy per conversion{suffix}", "fJ", 1e15, sum(energy.values()), net, source),
        relative(f"energy, C_S{suffix}", "fJ", 1e15, energy["C_S"], charged, source),
        relative(f"energy, outputs and loads{suffix}", "fJ", 1e15, energy["outputs and loads"], loads, source),
        relative(f"energy, latch nodes and leakage{suffix}", "fJ", 1e15, energy["latch nodes and leakage"],
                 net - charged - loads, source),
    ]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corner_table(tables, coefficients, cell, spec, out=sys.stdout):
    """V_S, N1, hold margin, offset, energy and output levels at every corner of the specification."""
    print(f"predict: {'corner':8s} {'vref':>5s} {'VS,split':>8s} {'VS,peak':>8s} {'VS,min':>7s} "
          f"{'gm/ID':>6s} {'VGS-VTH':>8s} {'hold':>8s} {'sigma':>6s} {'energy':>7s} {'high':>6s} {'low':>8s}",
          file=out)
    print(f"predict: {'':8s} {'V':>5s} {'V':>8s} {'V':>8s} {'mV':>7s} {'1/V':>6s} {'V':>8s} {'x':>8s} "
          f"{'mV':>6s} {'fJ':>7s} {'V':>6s} {'uV':>8s}", file=out)
    holds, sigmas, energies = [], [], []
    for corner in spec.corners:
        for vref in spec.case_vrefs:
            cycle = comparator.cycle(tables, cell, spec, corner.process, corner.temp, vref, spec.overdrive)
            n1 = comparator.pair_bias(tables, cell, cycle, cycle.peak)["N1"]
            held = comparator.hold(tables, cell, spec, cycle)
            sigma, _ = comparator.offset(tables, coefficients, cell, cycle)
            energy = sum(comparator.energy(tables, cell, spec, cycle).values())
            high, low = comparator.output_levels(tables, cell, spec, cycle)
            holds.append(held)
            sigmas.append((sigma, (corner.name, vref)))
            energies.append((energy, (corner.name, vref)))
            print(f"predict: {corner.name:8s} {vref:5.2f} {cycle.at_decision():8.4f} {cycle.at_peak():8.4f} "
                  f"{cycle.at_minimum() * 1e3:7.2f} {n1['gm_id']:6.2f} {n1['overdrive']:8.4f} {held.margin:8.1f} "
                  f"{sigma * 1e3:6.2f} {energy * 1e15:7.2f} {high:6.4f} {low * 1e6:8.3f}", file=out)
    worst = comparator.worst_hold(holds)
    sigma, (sigma_corner, sigma_vref) = comparator.largest(sigmas)
    energy, (energy_corner, energy_vref) = comparator.largest(energies)
    print(f"predict: least hold margin {worst.margin:.1f} ({worst.corner} {worst.temp:g} C, vref {worst.vref:.2f} V, "
          f"input NMOS {worst.pair * 1e12:.2f} pA against PMOS off-current {worst.leak * 1e12:.3f} pA)", file=out)
    print(f"predict: largest offset sigma {sigma * 1e3:.2f} mV ({sigma_corner}, vref {sigma_vref:.2f} V), "
          f"target {spec.offset_target * 1e3:.2f} mV, limit {spec.limits.row('offset_sigma').most:g} mV", file=out)
    print(f"predict: largest energy {energy * 1e15:.2f} fJ ({energy_corner}, vref {energy_vref:.2f} V), limit "
          f"{spec.limits.row('energy_per_conversion').most:g} fJ", file=out)
    return worst, sigma, energy


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(rows, predicted, point=POINT, out=sys.stdout):
    corner, temp, vref, overdrive = point
    print(f"predict: {corner} {temp:g} C, vref {vref:.2f} V, overdrive {overdrive * 1e3:+.0f} mV, schematic "
          f"netlist; voltages within {VOLTAGE_TOLERANCE * 1e3:.0f} mV, other figures within "
          f"{RELATIVE_TOLERANCE:.0%}", file=out)
    print(f"predict: {'figure':44s} {'predicted':>10s} {'ngspice':>10s} {'unit':5s} {'error':>8s}  "
          f"{'verdict':24s} ngspice run", file=out)
    for row in rows:
        error = (f"{row.error * 1e3:+7.1f}mV" if row.absolute is not None else f"{row.error:+8.1%}")
        print(f"predict: {row.name:44s} {row.predicted * row.scale:10.4g} {row.simulated * row.scale:10.4g} "
              f"{row.unit:5s} {error:>8s}  {row.verdict:24s} {row.source}", file=out)
    print("predict: offset sigma by pair: " + ", ".join(
        f"{name} {share * 1e3:.2f} mV" for name, share in predicted["offset_shares"].items()), file=out)
    print("predict: noise by pair: " + ", ".join(
        f"{name} {share:.0%}" for name, share in predicted["noise"].shares.items())
          + f" of {math.sqrt(predicted['noise'].density) * 1e6:.2f} uV/rtHz; the tables hold no flicker noise", file=out)
    print("predict: energy by part: " + ", ".join(
        f"{name} {value * 1e15:.2f} fJ" for name, value in predicted["energy"].items()), file=out)
    for row in rows:
        if row.name in MISSES:
            print(f"predict: listed miss '{row.name}': {MISSES[row.name]}", file=out)
    failed = [row.name for row in rows if not row.passed]
    if failed:
        print(f"predict: FAIL ({', '.join(failed)})", file=out)
    else:
        listed = sum(row.name in MISSES for row in rows)
        print(f"predict: PASS ({len(rows)} figures, {listed} listed {'miss' if listed == 1 else 'misses'})", file=out)
    return not failed


def run(tables, coefficients, cell, spec, kit, sizing, gds=GDS, work=WORK, jobs=None, out=sys.stdout):
    start = time.monotonic()
    corner_table(tables, coefficients, cell, spec, out=out)
    print(file=out)
    predicted = predict(tables, coefficients, cell, spec)
    shape = footprint.footprint(sizing)
    drawn = footprint.layout_area(gds)
    simulated = simulate(kit, spec, work=work, jobs=jobs, out=out)
    rows = compare(predicted, simulated, shape.area, drawn)
    print(file=out)
    passed = report(rows, predicted, out=out)
    print(f"predict: done in {time.monotonic() - start:.1f} s", file=out)
    return passed
