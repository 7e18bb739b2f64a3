#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# build.py    builds build/gds/comparator.gds from the sizing
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402

from fenland_sizer import placement  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
SIZING  = Path("sizing/comparator.toml")
FOLDER  = Path("build/layout/devices")
GDS     = Path("build/gds/comparator.gds")
RCFILE  = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def fail(message):
    print(f"build.py: {message}", file=sys.stderr)
    sys.exit(1)


def draw(cell, folder, pdk_root):
    """One Magic session for each cell."""
    target = devices.gds(ROOT / folder, cell.name)
    target.unlink(missing_ok=True)
    environment = os.environ | {
        "DEVICE_CELL":       cell.name,
        "DEVICE_GENERATOR":  cell.generator,
        "DEVICE_PARAMETERS": cell.words(),
        "DEVICE_FOLDER":     str(ROOT / folder),
    }
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / RCFILE), str(ROOT / "layout/devices.tcl")]
    run = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (ROOT / folder / f"{cell.name}.log").write_text(run.stdout + run.stderr)
    # Magic exits 0 after "I/O error in writing file", leaving part of the GDS.
    if run.returncode != 0 or "I/O error" in run.stdout + run.stderr or not target.is_file() or target.stat().st_size == 0:
        fail(f"Magic did not write {folder / target.name} (exit {run.returncode}); see {folder / cell.name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="build.py", description="the comparator's layout from a sizing")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--devices", type=Path, default=FOLDER, help="folder of the device cells that Magic draws")
    parser.add_argument("--gds", type=Path, default=GDS)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    try:
        cells = devices.cells(ROOT / args.sizing)
    except placement.PlacementError as error:
        fail(str(error))
    # Stale cells go first, but nothing else, since --devices may name any folder.
    (ROOT / args.devices).mkdir(parents=True, exist_ok=True)
    for kind in ("*.mag", "*.gds", "*.log"):
        for stale in (ROOT / args.devices).glob(kind):
            stale.unlink()
    (ROOT / args.gds).parent.mkdir(parents=True, exist_ok=True)

    # devices
    for cell in cells.values():
        draw(cell, args.devices, pdk_root)

    # placement and wiring
    command = [sys.executable, "layout/comparator.py", str(args.sizing), str(args.devices), str(args.gds)]
    if subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL).returncode != 0:
        fail("comparator.py failed")
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    main()
