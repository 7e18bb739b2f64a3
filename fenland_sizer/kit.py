# ----------------------------------------------------------------------------
# kit.py    process kit paths, devices and ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
CORNER_LIBRARIES = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}
MISMATCH_LIBRARIES = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}


class KitError(Exception):
    pass


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str      # "n" or "p"
    flavour: str       # "lv" or "hv"
    l_min: float       # um

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def instance(self):
        """Name of the PSP instance inside the kit's subcircuit."""
        return f"n{self.name}"


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "n", "lv", 0.13),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "p", "lv", 0.13),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "n", "hv", 0.45),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "p", "hv", 0.40),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(DEVICES)
        raise KitError(f"unknown device '{name}' (known: {known})") from None


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

class Kit:
    def __init__(self, name=KIT, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        if name != KIT:
            raise KitError(f"kit '{name}' is not supported; only {KIT} under PDK_ROOT is")
        self.name = name
        self.root = Path(root) / name
        self.ngspice = self.root / "libs.tech" / "ngspice"
        self.models = self.ngspice / "models"
        for library in CORNER_LIBRARIES.values():
            if not (self.models / library).is_file():
                raise KitError(f"kit '{name}' has no {library} under {self.models}")

    def library(self, flavour):
        return self.models / CORNER_LIBRARIES[flavour]

    def corners(self, flavour="lv"):
        """Process corners of a MOS corner library, without mismatch or statistics."""
        text = self.library(flavour).read_text()
        names = re.findall(r"^\s*\.lib\s+mos_(\w+)\s*$", text, re.IGNORECASE | re.MULTILINE)
        return [name for name in names if "_" not in name]

    def mismatch_parameter(self, device_name, parameter):
        """A one-sigma mismatch coefficient as the kit's model file gives it."""
        part = device(device_name)
        path = self.models / MISMATCH_LIBRARIES[part.flavour]
        key = f"sg13g2_{part.flavour}_{part.polarity}mos_{parameter}_mm"
        match = re.search(rf"^\s*\.param\s+{key}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE)
        if not match:
            raise KitError(f"{path.name} has no parameter {key}")
        return float(match[1])


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(kit, folder, deck_text, deck_name="run.sp"):
    """Run one deck in its own folder, single-threaded, and return the log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice / ".spiceinit", folder / ".spiceinit")
    (folder / deck_name).write_text(deck_text)
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = folder / (Path(deck_name).stem + ".log")
    log_path.write_text(log)
    trouble = [line for line in log.splitlines()
               if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        first = trouble[0] if trouble else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {first} (see {log_path})")
    return log
