# ----------------------------------------------------------------------------
# kit.py    process kit paths, devices and ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

import jinja2
import numpy as np
from spicelib import RawRead

KIT = "ihp-sg13g2"
CORNER_LIBRARIES = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}
MISMATCH_LIBRARIES = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}


LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def layer_map(root=None):
    """{name.purpose: (layer, datatype)} from the kit's KLayout layer properties."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: cannot be read as the kit's layer properties ({error})") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        if name and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    if not layers:
        raise KitError(f"{path}: no layer with a source")
    return layers


DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
                           trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)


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

def run_ngspice(kit, folder, deck_text, deck_name="run.sp", init=()):
    """Run one deck in its own folder, single-threaded, and return the log.

    init holds more lines for the folder's .spiceinit, such as an osdi line.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice / ".spiceinit", folder / ".spiceinit")
    if init:
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("\n" + "\n".join(init) + "\n")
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


FIGURE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(log):
    """Every 'name = number' line of an ngspice log, by name; a later line wins."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


# The kit's model libraries, which a deck written by xschem loads for a run
# by hand and a run here replaces
KIT_LIBRARY = re.compile(r"^\.lib\s+\S*corner(MOS[lh]v|CAP|RES|HBT|DIO)\.lib\s", re.IGNORECASE)


def deck_body(text, cell="comparator", where="deck"):
    """The lines of a bench deck under its title, less .end, the kit's model libraries and its own copy of the cell."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError(f"{where}: empty bench")
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", word):
            inside = True
        elif inside:
            inside = not word.startswith(".ends")
        elif word != ".end" and not KIT_LIBRARY.match(line.strip()):
            body.append(line)
    if inside:
        raise SimulationError(f"{where}: the copy of {cell} has no .ends")
    return body


def bench_deck(kit, bench, netlist, subckt, corner, temp, params, seed=None):
    """A bench of the comparator pointed at another cell, with corner, temperature and parameters.

    With a seed, the MOS and capacitor models are the kit's mismatch
    libraries and the draw is set by that seed, as in the sign-off runs.
    """
    bench = Path(bench)
    try:
        text = bench.read_text()
    except OSError as error:
        raise SimulationError(f"{bench}: cannot be read ({error.strerror})") from error
    body = [re.sub(r" comparator$", f" {subckt}", line) for line in deck_body(text, where=str(bench))]
    if not any(line.startswith("xdut ") and line.endswith(f" {subckt}") for line in body):
        raise SimulationError(f"{bench}: no xdut line of the comparator to point at {subckt}")
    title = text.splitlines()[0]
    if title.startswith("** sch_path:"):
        title = f"* {bench.stem}"
    variant = "" if seed is None else "_mismatch"
    header = [f"{title} ({subckt}, {corner} {temp:g} C)",
              f".lib {kit.library('lv')} mos_{corner}{variant}",
              f".lib {kit.library('hv')} mos_{corner}{variant}",
              f".lib {kit.models / 'cornerCAP.lib'} cap_typ{variant}"]
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    header += [f".temp {temp:g}", f".include {Path(netlist).resolve()}"]
    footer = [f".param {name} = {value}" for name, value in params.items()] + [".end"]
    return "\n".join(header + body + footer) + "\n"


def bare(trace):
    """ngspice writes @x[ids] as i(@x[ids]) and @x[vth] as v(@x[vth])."""
    if trace[:2] in ("i(", "v(") and trace[2:3] == "@" and trace.endswith(")"):
        return trace[2:-1]
    return trace


def read_raw(path):
    """Every trace of a binary raw file as a magnitude, by its bare lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    return {bare(name).lower(): np.abs(np.asarray(raw.get_trace(name).get_wave()).real)
            for name in raw.get_trace_names()}


def run_all(label, tasks, work, jobs=None, out=sys.stdout):
    """Run (name, function, arguments) tasks on the cores this process may use, each in its own folder.

    Every function takes its folder as the last argument. Results come back
    by name, and each task is shown on the terminal as it ends.
    """
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    results = {}
    start = time.monotonic()
    print(f"{label}: {len(tasks)} runs of ngspice on {jobs} workers", file=out, flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, *arguments, work / folder): (name, folder)
                   for name, folder, function, arguments in tasks}
        for done, future in enumerate(as_completed(futures), start=1):
            name, folder = futures[future]
            results[name] = future.result()
            print(f"{label}: [{done:2d}/{len(tasks)}] {folder:24s} {time.monotonic() - start:6.1f} s",
                  file=out, flush=True)
    return results
