# ----------------------------------------------------------------------------
# model.py    behavioural Verilog-A model of the comparator
# ----------------------------------------------------------------------------

import csv
import functools
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from fenland_sizer import kit as kitmod
from fenland_sizer.predict import bench_figures

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "models"),
                               keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
SOURCE = Path("models/comparator.va")
OSDI = Path("build/models/comparator.osdi")
CORNER = "tt_0c"
VREF = 0.80
SAMPLE = 0.3         # V of the clock at which the inner node's conductance is half its largest


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters from a sign-off run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    high: float          # V
    low: float           # V
    offset: float        # V
    energy: float        # J
    reactive: float      # F
    amplitude: float     # V
    frequency: float     # Hz


def read_values(path):
    """{row: [(where, value)]} of a sign-off run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no sign-off values {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ModelError(f"{path}: not the values of a sign-off run (no row, where, value and unit columns)")
        values = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ModelError(f"{path}, line {number}: {line['row']} has the value {line['value']!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}, line {number}: {line['row']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def pick(values, row, corner, unit, condition=None):
    """The values of a row at a corner, and at one condition where it is named."""
    found = [(where, value) for where, value, seen in values.get(row, [])
             if where.split()[0] == corner and (condition is None or condition in where.split())]
    if not found:
        raise ModelError(f"the sign-off values hold no {row} at {corner}" + (f" {condition}" if condition else ""))
    units = {seen for where, value, seen in values[row]}
    if units != {unit}:
        raise ModelError(f"{row} is in {', '.join(sorted(units))}, not {unit}")
    return [value for _, value in found]


def parameters(values, spec, cell, corner=CORNER, vref=VREF):
    """The model's parameters at one corner: the worst levels over its conditions and the energy at vref."""
    high = min(pick(values, "output_high", corner, "V"))
    low = max(pick(values, "output_low", corner, "V"))
    energy = pick(values, "energy_per_conversion", corner, "fJ", f"vref={vref:g}")
    if len(energy) != 1:
        raise ModelError(f"energy_per_conversion has {len(energy)} values at {corner} vref={vref:g}, not one")
    return Parameters(high, low, 0.0, energy[0] * 1e-15, cell.cs, spec.vdd, spec.frequency)


def write(params, out, command, source, corner=CORNER):
    text = TEMPLATES.get_template("comparator.va").render(
        name=Path(out).name, command=command, source=source, corner=re.sub(r"^(\w+)_(\d+)c$", r"\1 \2 C", corner),
        high=f"{params.high:.6g}", low=f"{params.low:.6g}", offset=f"{params.offset:.6g}",
        energy=f"{params.energy:.6g}", reactive=f"{params.reactive:.6g}", amplitude=f"{params.amplitude:.6g}",
        frequency=f"{params.frequency:.6g}", sample=f"{SAMPLE:g}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def compile_model(source=SOURCE, out=OSDI):
    """The model compiled by OpenVAF."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH; it compiles the behavioural model of the comparator")
    source, out = Path(source), Path(out)
    if not source.is_file():
        raise ModelError(f"no model {source}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(out)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not out.is_file():
        said = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"openvaf failed on {source}: {said[-1] if said else f'exit {result.returncode}'}")
    return out


# ----------------------------------------------------------------------------
# Model against the cell
# ----------------------------------------------------------------------------

WRAPPER = """* the behavioural model as the comparator's subcircuit; the decide bench
* reads the inner node s, which the model does not have, so s is tied to vss
.subckt comparator pc inp vref outp outn vss
ndut pc inp vref outp outn vss comparator_model
rs s vss 1
.ends
.model comparator_model comparator
"""
VREFS = (0.65, 0.80, 1.00)
OVERDRIVE = 0.003
LEVEL = 0.010          # V, on the high and low levels
ENERGY = 0.10          # share, on the net energy


def wrapper(folder, osdi):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.spice"
    path.write_text(WRAPPER)
    return path, (f"osdi {Path(osdi).resolve()}",)


def compare(kit, spec, netlist, osdi, work, corner="tt", temp=0.0, decide=Path("build/benches/decide.spice"),
            energy=Path("build/benches/energy.spice"), out=sys.stdout):
    """Failures of the model against a netlist of the cell on the decide and energy benches, one line each."""
    # run_all empties work, so the wrapper lies beside it
    model_netlist, init = wrapper(Path(work).parent / f"{Path(work).name}_wrapper", osdi)
    supply = {"vdd": spec.vdd, "cload": spec.cload}
    tasks = []
    for which, netlist_path, lines in (("cell", Path(netlist).resolve(), ()), ("model", model_netlist, init)):
        run = functools.partial(bench_figures, init=lines)
        for vref in VREFS:
            for overdrive in (-OVERDRIVE, OVERDRIVE):
                tasks.append(((which, "decide", vref, overdrive), f"{which}_decide_{vref:g}_{overdrive:+g}", run,
                              (kit, decide, netlist_path, corner, temp, supply | {"vref": vref, "overdrive": overdrive},
                               ("sense_v", "high_v", "low_v"))))
            tasks.append(((which, "energy", vref, None), f"{which}_energy_{vref:g}", run,
                          (kit, energy, netlist_path, corner, temp, supply | {"vref": vref}, ("net_fj",))))
    results = kitmod.run_all("model", tasks, work, out=out)
    failures = []
    print(f"model: {'bench':7s} {'vref':>5s} {'overdrive':>9s} {'cell':>10s} {'model':>10s}", file=out)
    for vref in VREFS:
        for overdrive in (-OVERDRIVE, OVERDRIVE):
            cell, model = results[("cell", "decide", vref, overdrive)], results[("model", "decide", vref, overdrive)]
            where = f"vref {vref:g} V, {overdrive * 1e3:+g} mV"
            for name in ("sense_v", "high_v", "low_v"):
                print(f"model: {name:7s} {vref:5.2f} {overdrive * 1e3:+7g} mV {cell[name]:10.5f} {model[name]:10.5f}",
                      file=out)
            if (cell["sense_v"] > 0) != (model["sense_v"] > 0):
                failures.append(f"{where}: the cell decides {cell['sense_v']:+.3f} V, the model {model['sense_v']:+.3f} V")
            for name in ("high_v", "low_v"):
                if abs(cell[name] - model[name]) > LEVEL:
                    failures.append(f"{where}: {name} {model[name]:.4f} V in the model, {cell[name]:.4f} V in the cell")
        cell, model = results[("cell", "energy", vref, None)], results[("model", "energy", vref, None)]
        print(f"model: {'net_fj':7s} {vref:5.2f} {'':>10s} {cell['net_fj']:10.3f} {model['net_fj']:10.3f}", file=out)
        if abs(model["net_fj"] / cell["net_fj"] - 1) > ENERGY:
            failures.append(f"vref {vref:g} V: net energy {model['net_fj']:.2f} fJ in the model, "
                            f"{cell['net_fj']:.2f} fJ in the cell")
    for line in failures:
        print(f"model: FAIL {line}", file=out)
    print("model: PASS" if not failures else f"model: FAIL ({len(failures)} figures)", file=out)
    return failures
