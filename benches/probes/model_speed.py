# ----------------------------------------------------------------------------
# model_speed.py    behavioural model against the extracted cell, 1000 cycles
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from fenland_sizer import kit as kitmod
from fenland_sizer import model, specification

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "runs" / "model_speed"
CYCLES = 1000
SEED = 1
SPAN = 0.010          # V, overdrives drawn evenly from minus to plus this
LARGE = 0.003         # V, from this overdrive up the two must agree
VREF = 0.80


def deck(levels, period, vdd, cload):
    """A deck of the comparator with one input level a cycle, each decision read at the clock peak."""
    points = [f"0 {levels[0]:.6f}"]
    for cycle, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        points += [f"{(cycle - 0.001) * period:.9g} {before:.6f}", f"{(cycle + 0.001) * period:.9g} {after:.6f}"]
    lines = ["* model speed", f".param vdd = {vdd} cload = {cload}",
             f"vpc pc 0 sin({{vdd/2}} {{vdd/2}} {1 / period:g} 0 0 -90)", f"vvref vref 0 {VREF}",
             "vin inp 0 pwl(" + " ".join(points) + ")",
             "xdut pc inp vref outp outn 0 comparator", "cp outp 0 {cload}", "cn outn 0 {cload}",
             ".control", "set num_threads=1", f"tran {period * 1e-3:g} {(len(levels) - 0.4) * period:g} 0 {period * 5e-3:g}",
             "let index = 0", f"while index lt {len(levels)}", f"  let instant = (index + 0.5)*{period:g}",
             "  meas tran vp find v(outp) at=$&instant", "  meas tran vn find v(outn) at=$&instant",
             "  let sense = vp - vn", "  echo decision $&index $&sense", "  let index = index + 1", "end", ".endc"]
    return lines


def run(process_kit, spec, netlist, init, lines, folder):
    """One run of the deck on a netlist at tt 0 C, its time and its decisions by cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.sp"
    bench.write_text("\n".join(lines) + "\n")
    text = kitmod.bench_deck(process_kit, bench, netlist, "comparator", "tt", 0.0,
                             {"vdd": spec.vdd, "cload": spec.cload})
    start = time.monotonic()
    log = kitmod.run_ngspice(process_kit, folder, text, init=init)
    seconds = time.monotonic() - start
    decisions = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "decision":
            decisions[int(float(words[1]))] = float(words[2])
    return seconds, decisions


def main():
    parser = argparse.ArgumentParser(prog="model_speed")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/signoff/comparator/netlists/comparator.spice")
    parser.add_argument("--osdi", type=Path, default=ROOT / model.OSDI)
    args = parser.parse_args()

    spec = specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml")
    process_kit = kitmod.Kit(kitmod.KIT)
    overdrives = np.random.default_rng(SEED).uniform(-SPAN, SPAN, CYCLES)
    lines = deck(VREF + overdrives, 1 / spec.frequency, spec.vdd, spec.cload)
    wrapper, init = model.wrapper(WORK / "wrapper", args.osdi)
    cell_time, cell = run(process_kit, spec, args.netlist, (), lines, WORK / "cell")
    model_time, behaviour = run(process_kit, spec, wrapper, init, lines, WORK / "model")

    large = [index for index in range(CYCLES) if abs(overdrives[index]) >= LARGE]
    missing = [index for index in range(CYCLES) if index not in cell or index not in behaviour]
    differ = [index for index in large if index not in missing and (cell[index] > 0) != (behaviour[index] > 0)]
    wrong = [index for index in large if index in cell and (cell[index] > 0) != (overdrives[index] > 0)]
    print(f"model_speed: {CYCLES} cycles, overdrive drawn evenly in plus and minus {SPAN * 1e3:g} mV at seed {SEED}")
    print(f"model_speed: extracted cell {cell_time:.1f} s, model {model_time:.1f} s, ratio {cell_time / model_time:.1f}")
    print(f"model_speed: {len(large)} cycles of {LARGE * 1e3:g} mV or more, {len(differ)} decided otherwise by the "
          f"model, {len(wrong)} decided wrongly by the cell, {len(missing)} cycles without a reading")
    return 0 if not differ and not missing else 1


if __name__ == "__main__":
    sys.exit(main())
