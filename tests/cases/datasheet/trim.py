# ----------------------------------------------------------------------------
# trim.py    datasheet test run trimmed from a sign-off run
# ----------------------------------------------------------------------------

# Writes report.json and spec/values.csv beside this script from a few rows
# of a sign-off run, at three corners. A row whose worst value falls at
# another corner keeps that value too, so that report.json's figures stay
# values of values.csv. Run from the root of a clone:
#
#     .venv/bin/python tests/cases/datasheet/trim.py build/signoff/comparator

import csv
import json
import sys
from pathlib import Path

ROWS = ("energy_per_conversion", "decision_vref_0p8", "offset_sigma", "output_low", "area", "recovered_energy",
        "sweep_decision", "vref_sweep_decision", "offset_margin", "metastable_window")
CORNERS = ("tt_0c", "ss_85c", "ff_85c")
HERE = Path(__file__).resolve().parent
COMMAND = ".venv/bin/python tests/cases/datasheet/trim.py build/signoff/comparator"


def main(run):
    run = Path(run)
    report = json.loads((run / "report.json").read_text())
    with open(run / "spec" / "values.csv", newline="") as handle:
        lines = [line for line in csv.DictReader(handle) if line["row"] in ROWS]

    kept = []
    for line in lines:
        worst = float(line["value"]) == report["figures"][f"spec.{line['row']}"]
        if line["where"].split()[0] in CORNERS or line["row"] == "area" or worst:
            kept.append(line)

    spec = report["checks"]["spec"]
    trimmed = {
        "generated": f"report.json and spec/values.csv of this folder are written by trim.py ({COMMAND}) from the "
                     f"rows {', '.join(ROWS)} at {', '.join(CORNERS)} and the worst value of each, of a sign-off run",
        "version": report["version"], "name": report["name"], "verdict": report["verdict"],
        "figures": {name: value for name, value in report["figures"].items()
                    if not name.startswith("spec.") or name[5:] in ROWS},
        "checks": {
            "lvs": report["checks"]["lvs"], "pex": report["checks"]["pex"],
            "spec": {"status": spec["status"],
                     "items": [item for item in spec["items"] if item["name"] in ROWS + ("corners",)],
                     "figures": {name: entry for name, entry in spec["figures"].items() if name[5:] in ROWS},
                     "notes": [note for note in spec["notes"]
                               if note.startswith("stretch row ") and note.split()[2].rstrip(",") in ROWS]}}}
    (HERE / "report.json").write_text(json.dumps(trimmed, indent=1) + "\n")

    (HERE / "spec").mkdir(exist_ok=True)
    with open(HERE / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(kept)
    print(f"trim: {len(kept)} values of {len(ROWS)} rows at {', '.join(CORNERS)} and their worst")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/comparator")
