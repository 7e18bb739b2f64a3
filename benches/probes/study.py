# ----------------------------------------------------------------------------
# study.py    output buffer probes at the bounding corners
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

from fenland_sizer import kit as kitmod
from fenland_sizer.specification import read_limits

ROOT = Path(__file__).resolve().parents[2]
PROBES = ROOT / "benches" / "probes"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
WORK = ROOT / "build" / "runs" / "probes"
OUT = ROOT / "build" / "probes"

# cell name, netlist, subcircuit
CELLS = [
    ("signed_off", ROOT / "build" / "netlist" / "comparator.spice", "comparator"),
    ("pal_first_cut", PROBES / "pal_buffer.spice", "comparator_pal"),
]
for attempt in ("two_stages", "lv_shifter", "from_outputs"):
    for emptying in ("reset", "crossed"):
        CELLS.append((f"{attempt}_{emptying}", PROBES / f"buffer_{attempt}.spice",
                      f"comparator_{attempt}_{emptying}"))
CELLS.append(("from_outputs_loaded", PROBES / "buffer_from_outputs.spice", "comparator_from_outputs_loaded"))
CORNERS = [("ss", 0), ("ff", 85), ("tt", 27)]
VREFS = [0.65, 0.80, 1.00]
OVERDRIVE = 0.003
FLIP_VREF = 1.00
LEVELS_VREFS = [0.65, 1.00]
CYCLES = [2, 3, 4, 5, 8, 10, 13, 15]
PHASES = ["090", "135", "180", "225", "270", "323"]

FIGURES = {"decide": ("sense_v", "high_v", "low_v"), "flip": ("sense_v", "high_v", "low_v", "wrong"),
           "energy": ("net_fj", "recovered_ratio") + tuple(f"cycle_{k}" for k in CYCLES),
           "buffer_levels": ("bp_peak", "bn_peak", "bp_before", "bn_before"),
           "levels": ("split_pc",) + tuple(f"{node}_{phase}" for phase in PHASES for node in ("dn", "dp", "s"))}


class StudyError(Exception):
    pass


def deck(process_kit, bench, netlist, subckt, process, temp, params):
    path = PROBES / f"{bench}.sp" if bench in ("flip", "levels", "buffer_levels") else ROOT / "build" / "benches" / f"{bench}.spice"
    text = kitmod.bench_deck(process_kit, path, netlist, subckt, process, temp, params)
    if bench == "energy":
        # Each measured cycle is printed as well, so an unsettled run still
        # shows what it spent.
        anchor = "\nlet unsettled = 0\n"
        if anchor not in text:
            raise StudyError(f"{path.name} has no line 'let unsettled = 0' to print the cycles before")
        cycles = f"\nforeach k {' '.join(str(k) for k in CYCLES)}\n  let cycle_$k = net[$k]\n  print cycle_$k\nend"
        text = text.replace(anchor, cycles + anchor, 1)
    return text


def run(process_kit, bench, text, folder):
    log = kitmod.run_ngspice(process_kit, folder, text)
    found = kitmod.read_figures(log)
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        # The energy bench gives no figure when a cycle is not settled.
        if bench == "energy" and "not settled" in log and set(missing) == {"net_fj", "recovered_ratio"}:
            found.update(net_fj=None, recovered_ratio=None)
            return {name: found[name] for name in FIGURES[bench]}
        raise StudyError(f"{folder}: no {', '.join(missing)} in the log")
    return {name: found[name] for name in FIGURES[bench]}


def tasks(process_kit, cells):
    listed = []
    for cell, netlist, subckt in cells:
        for process, temp in CORNERS:
            where = f"{cell}/{process}{temp}"
            for vref in VREFS:
                for overdrive in (OVERDRIVE, -OVERDRIVE):
                    params = {"vref": vref, "overdrive": overdrive}
                    text = deck(process_kit, "decide", netlist, subckt, process, temp, params)
                    listed.append(((cell, process, temp, "decide", vref, overdrive),
                                   f"{where}/decide_{vref:.2f}_{overdrive:+.3f}", run,
                                   (process_kit, "decide", text)))
                text = deck(process_kit, "energy", netlist, subckt, process, temp, {"vref": vref})
                listed.append(((cell, process, temp, "energy", vref, 0.0), f"{where}/energy_{vref:.2f}",
                               run, (process_kit, "energy", text)))
            if cell != "signed_off":
                text = deck(process_kit, "buffer_levels", netlist, subckt, process, temp,
                            {"vref": FLIP_VREF, "overdrive": OVERDRIVE})
                listed.append(((cell, process, temp, "buffer_levels", FLIP_VREF, OVERDRIVE),
                               f"{where}/buffer_levels", run, (process_kit, "buffer_levels", text)))
            if cell == "signed_off":
                for vref in LEVELS_VREFS:
                    text = deck(process_kit, "levels", netlist, subckt, process, temp, {"vref": vref, "overdrive": OVERDRIVE})
                    listed.append(((cell, process, temp, "levels", vref, OVERDRIVE), f"{where}/levels_{vref:.2f}",
                                   run, (process_kit, "levels", text)))
            text = deck(process_kit, "flip", netlist, subckt, process, temp, {"vref": FLIP_VREF, "overdrive": OVERDRIVE})
            listed.append(((cell, process, temp, "flip", FLIP_VREF, OVERDRIVE), f"{where}/flip", run,
                           (process_kit, "flip", text)))
    return listed


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limits(path=LIMITS):
    rows = read_limits(path).rows
    return {"sense_v": rows["decision_vref_range"].least, "high_v": rows["output_high"].least,
            "low_v": rows["output_low"].most, "net_fj": rows["energy_per_conversion"].most}


def net(energy):
    """The bench's figure, or the largest measured cycle of an unsettled run."""
    if energy["net_fj"] is not None:
        return f"{energy['net_fj']:.1f}"
    return f"({max(energy[f'cycle_{k}'] for k in CYCLES):.1f})"


def table(results, cells, limit):
    header = ["cell", "corner", "vref", "sense +3", "sense -3", "high", "low", "flip sense", "flip wrong",
              "net fJ", "recovered", "met"]
    rows = []
    for cell, _, _ in cells:
        for process, temp in CORNERS:
            for vref in VREFS:
                plus = results[(cell, process, temp, "decide", vref, OVERDRIVE)]
                minus = results[(cell, process, temp, "decide", vref, -OVERDRIVE)]
                energy = results[(cell, process, temp, "energy", vref, 0.0)]
                flip = results.get((cell, process, temp, "flip", vref, OVERDRIVE))
                reads = [plus, minus] + ([flip] if flip else [])
                sense = min(read["sense_v"] for read in reads)
                high = min(read["high_v"] for read in reads)
                low = max(read["low_v"] for read in reads)
                met = (sense >= limit["sense_v"] and high >= limit["high_v"] and low <= limit["low_v"]
                       and energy["net_fj"] is not None and energy["net_fj"] <= limit["net_fj"])
                rows.append([cell, f"{process} {temp} C", f"{vref:.2f}", f"{plus['sense_v']:.3f}",
                             f"{minus['sense_v']:.3f}", f"{high:.3f}", f"{low:.3f}",
                             f"{flip['sense_v']:.3f}" if flip else "", f"{flip['wrong']:.0f}" if flip else "",
                             net(energy),
                             "" if energy["recovered_ratio"] is None else f"{energy['recovered_ratio']:.3f}",
                             "yes" if met else "no"])
    return header, rows


def levels_table(results, cell):
    header = ["corner", "vref", "pc at split"] + [f"dn/dp/s {phase}" for phase in PHASES]
    rows = []
    for process, temp in CORNERS:
        for vref in LEVELS_VREFS:
            read = results[(cell, process, temp, "levels", vref, OVERDRIVE)]
            rows.append([f"{process} {temp} C", f"{vref:.2f}", f"{read['split_pc']:.3f}"]
                        + ["/".join(f"{read[f'{node}_{phase}']:.3f}" for node in ("dn", "dp", "s"))
                           for phase in PHASES])
    return header, rows


def buffer_table(results, cells):
    header = ["cell", "corner", "bp before", "bn before", "bp peak", "bn peak"]
    rows = []
    for cell, _, _ in cells:
        if cell == "signed_off":
            continue
        for process, temp in CORNERS:
            read = results[(cell, process, temp, "buffer_levels", FLIP_VREF, OVERDRIVE)]
            rows.append([cell, f"{process} {temp} C"]
                         + [f"{read[name]:.3f}" for name in ("bp_before", "bn_before", "bp_peak", "bn_peak")])
    return header, rows


def show(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    for line in [header] + rows:
        print("  ".join(str(item).rjust(width) for item, width in zip(line, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="decide, flip and energy benches on the buffer probes")
    parser.add_argument("--cells", nargs="*", help="cell names to run (default: all)")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    cells = [cell for cell in CELLS if not args.cells or cell[0] in args.cells]
    if not cells:
        print(f"study: no cell named {args.cells}", file=sys.stderr)
        return 1

    process_kit = kitmod.Kit()
    listed = tasks(process_kit, cells)
    try:
        results = kitmod.run_all("study", [(key, folder, function, arguments)
                                           for key, folder, function, arguments in listed], WORK, args.jobs)
    except (StudyError, kitmod.SimulationError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    header, rows = table(results, cells, limits())
    show(header, rows)
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "study.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([header] + rows)
    print(f"study: wrote {OUT / 'study.csv'}")

    if cells[0][0] == "signed_off":
        print(f"\nlatch nodes of signed_off at +{OVERDRIVE * 1e3:.0f} mV (V)")
        show(*levels_table(results, "signed_off"))
    if any(cell != "signed_off" for cell, _, _ in cells):
        print(f"\nbuffer inputs at vref {FLIP_VREF:.2f} V, +{OVERDRIVE * 1e3:.0f} mV after -100 mV (V)")
        show(*buffer_table(results, cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
