# ----------------------------------------------------------------------------
# tradeoff.py    least energy and area against each sizing margin
# ----------------------------------------------------------------------------

import csv
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from fenland_sizer import comparator, footprint, lookup, pelgrom, sizer  # noqa: E402

OFFSET_TARGETS = (2.0e-3, 2.5e-3, 3.0e-3, 3.5e-3)    # V
HOLD_FACTORS   = (1.5, 2.0, 3.0, 4.0)
REGENERATION   = (35.0, 40.0, 43.0, 50.0)
FOLDER         = Path("build/tradeoff")
FIELDS         = ("sweep", "offset_target_mv", "hold_factor", "regeneration", "energy_fj", "area_um2", "cs_ff", "input_w",
                  "input_l", "latch_w", "latch_l", "reset_w", "reset_l", "active", "note")


def points(spec):
    """Each sweep's specifications: the area target lifted, so that the area is what the margin costs."""
    lifted = dataclasses.replace(spec, area_target=math.inf)
    found = [("offset", dataclasses.replace(lifted, offset_target=target)) for target in OFFSET_TARGETS]
    found += [("hold", dataclasses.replace(lifted, hold_factor=factor)) for factor in HOLD_FACTORS]
    found += [("regen", dataclasses.replace(lifted, regeneration=gain)) for gain in REGENERATION]
    return found


def row(sweep, spec, result=None, space=(), note=""):
    entry = {"sweep": sweep, "offset_target_mv": f"{spec.offset_target * 1e3:.2f}",
             "hold_factor": f"{spec.hold_factor:g}", "regeneration": f"{spec.regeneration:g}", "note": note}
    if result is None:
        return entry | {key: "" for key in FIELDS if key not in entry}
    sizes = dict(zip((variable.name for variable in space), result.values))
    active = [constraint.name for constraint in result.constraints if constraint.value < ACTIVE]
    return entry | {
        "energy_fj": f"{result.energy * 1e15:.2f}", "area_um2": f"{result.area:.2f}",
        "cs_ff": f"{comparator.Cell.from_sizing(result.table).cs * 1e15:.1f}",
        "input_w": f"{sizes['input width']:.2f}", "input_l": f"{sizes['input length']:.2f}",
        "latch_w": f"{sizes['latch width']:.2f}", "latch_l": f"{sizes['latch length']:.2f}",
        "reset_w": f"{sizes['reset width']:.2f}", "reset_l": f"{sizes['reset length']:.2f}",
        "active": " ".join(active),
    }


ACTIVE = 0.05    # a constraint this near its bound is counted as holding the energy


def run(tables_folder, pelgrom_path, spec, sizing=sizer.SIZING, folder=FOLDER, docs=None, jobs=None,
        out=sys.stdout):
    """Every sweep point sized from the committed sizing, so that each moves from one known answer."""
    begin = time.monotonic()
    tables = lookup.Tables(tables_folder)
    coefficients = pelgrom.load(pelgrom_path)
    known = sizer.values(sizer.variables(tables), footprint.read(sizing))
    rows = []
    for sweep, changed in points(spec):
        print(f"tradeoff: {sweep}, offset target {changed.offset_target * 1e3:.2f} mV, hold factor "
              f"{changed.hold_factor:g}, regeneration {changed.regeneration:g}", file=out, flush=True)
        problem = sizer.Problem(tables, coefficients, changed, tables_folder, jobs or len(os.sched_getaffinity(0)))
        try:
            result = sizer.size(problem, out, known)
        except sizer.SizingError as error:
            rows.append(row(sweep, changed, note=str(error)))
            print(f"tradeoff: no sizing ({error})", file=out, flush=True)
            continue
        finally:
            problem.close()
        rows.append(row(sweep, changed, result, problem.space))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "tradeoff.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    table(rows, out)
    written = [plot(rows, folder / "tradeoff.png")]
    if docs:
        written.append(plot(rows, Path(docs) / "tradeoff.png"))
    for path in written:
        print(f"tradeoff: wrote {path}", file=out)
    print(f"tradeoff: done in {time.monotonic() - begin:.1f} s, every point started from {sizing}", file=out)
    return rows


def table(rows, out=sys.stdout):
    print(f"tradeoff: {'sweep':7s} {'offset':>7s} {'hold':>5s} {'regen':>6s} {'energy':>7s} {'area':>7s} "
          f"{'C_S':>6s}  active", file=out)
    print(f"tradeoff: {'':7s} {'mV':>7s} {'x':>5s} {'e':>6s} {'fJ':>7s} {'um2':>7s} {'fF':>6s}", file=out)
    for entry in rows:
        print(f"tradeoff: {entry['sweep']:7s} {entry['offset_target_mv']:>7s} {entry['hold_factor']:>5s} "
              f"{entry['regeneration']:>6s} "
              f"{entry['energy_fj'] or '-':>7s} {entry['area_um2'] or '-':>7s} {entry['cs_ff'] or '-':>6s}  "
              f"{entry['active'] or entry['note']}", file=out)


def plot(rows, path):
    figure, panels = plt.subplots(1, 3, figsize=(11, 3.2))
    for panel, sweep, key, label in ((panels[0], "offset", "offset_target_mv", "offset sigma target (mV)"),
                                     (panels[1], "hold", "hold_factor", "hold margin factor"),
                                     (panels[2], "regen", "regeneration", "least regeneration (e-folds)")):
        chosen = [entry for entry in rows if entry["sweep"] == sweep and entry["energy_fj"]]
        x = [float(entry[key]) for entry in chosen]
        panel.plot(x, [float(entry["energy_fj"]) for entry in chosen], "o-", color="tab:blue", linewidth=1,
                   markersize=4)
        panel.set_xlabel(label, fontsize=8)
        panel.set_ylabel("least worst energy (fJ)", fontsize=8, color="tab:blue")
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
        twin = panel.twinx()
        twin.plot(x, [float(entry["area_um2"]) for entry in chosen], "s--", color="tab:red", linewidth=1,
                  markersize=4)
        twin.set_ylabel("area (um2)", fontsize=8, color="tab:red")
        twin.tick_params(labelsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
