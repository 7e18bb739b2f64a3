#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# build.py    builds build/gds/comparator.gds from the sizing
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
SIZING  = Path("sizing/comparator.toml")
FOLDER  = Path("build/layout/devices")
GDS     = Path("build/gds/comparator.gds")
RCFILE  = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def fail(message):
    print(f"build.py: {message}", file=sys.stderr)
    sys.exit(1)


def draw(cell, pdk_root):
    """One Magic session for each cell."""
    target = devices.gds(ROOT / FOLDER, cell.name)
    target.unlink(missing_ok=True)
    environment = os.environ | {
        "DEVICE_CELL":       cell.name,
        "DEVICE_GENERATOR":  cell.generator,
        "DEVICE_PARAMETERS": cell.words(),
        "DEVICE_FOLDER":     str(ROOT / FOLDER),
    }
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / RCFILE), str(ROOT / "layout/devices.tcl")]
    run = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (ROOT / FOLDER / f"{cell.name}.log").write_text(run.stdout + run.stderr)
    # Magic exits 0 after "I/O error in writing file", leaving part of the GDS.
    if run.returncode != 0 or "I/O error" in run.stdout + run.stderr or not target.is_file() or target.stat().st_size == 0:
        fail(f"Magic did not write {FOLDER / target.name} (exit {run.returncode}); see {FOLDER / cell.name}.log")


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    shutil.rmtree(ROOT / FOLDER, ignore_errors=True)
    (ROOT / FOLDER).mkdir(parents=True)
    (ROOT / GDS).parent.mkdir(parents=True, exist_ok=True)

    # devices
    for cell in devices.cells(devices.read_sizing(ROOT / SIZING)).values():
        draw(cell, pdk_root)

    # placement and wiring
    command = [sys.executable, "layout/comparator.py", str(SIZING), str(FOLDER), str(GDS)]
    if subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL).returncode != 0:
        fail("comparator.py failed")
    print(f"wrote {GDS}")


if __name__ == "__main__":
    main()
