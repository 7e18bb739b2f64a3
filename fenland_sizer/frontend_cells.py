# ----------------------------------------------------------------------------
# frontend_cells.py    cells of the charge-sensitive front end
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from fenland_sizer.specification import read_toml

SIZING = Path("sizing/frontend.toml")
TOP    = "frontend"
CELLS  = ("csa", "shaper", "hold")

# Ports of the front end (Architecture, section 12.1), in that order
PORTS = ("vdd", "in", "rst", "clr", "ibias", "vbl", "out", "vss")

# Ports of each cell, in the front end's order, with the nets that join
# them inside the front end: csa, the CSA's output, sh, the shaper's
# output, and ibs and ibh, the bias currents that the CSA sources into the
# shaper and the hold.
CELL_PORTS = {
    "csa":    ("vdd", "in", "rst", "ibias", "out", "ibs", "ibh", "vss"),
    "shaper": ("vdd", "in", "ibias", "vbl", "out", "vss"),
    "hold":   ("vdd", "in", "clr", "ibias", "vbl", "out", "vss"),
}

INSTANCES = (
    ("xcsa", "csa",    {"vdd": "vdd", "in": "in", "rst": "rst", "ibias": "ibias", "out": "csa", "ibs": "ibs",
                        "ibh": "ibh", "vss": "vss"}),
    ("xsh",  "shaper", {"vdd": "vdd", "in": "csa", "ibias": "ibs", "vbl": "vbl", "out": "sh", "vss": "vss"}),
    ("xho",  "hold",   {"vdd": "vdd", "in": "sh", "clr": "clr", "ibias": "ibh", "vbl": "vbl", "out": "out",
                        "vss": "vss"}),
)

# Terminals of each kind of device, in the order of the kit's symbol
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap_cmim": ("c0", "c1"), "rhigh": ("p", "m")}

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The nets of every device's terminals. A rhigh's body is vss.
NETS = {
    "csa": {
        "MB0": ("ibias", "ibias", "vss", "vss"),
        "MBP": ("vbp", "ibias", "vss", "vss"),
        "MP0": ("vbp", "vbp", "vdd", "vdd"),
        "MBC": ("vcp", "ibias", "vss", "vss"),
        "MPC": ("vcp", "vcp", "vdd", "vdd"),
        "MPN": ("vcn", "vbp", "vdd", "vdd"),
        "MNC": ("vcn", "vcn", "vss", "vss"),
        "MS":  ("ibs", "vbp", "vdd", "vdd"),
        "MH":  ("ibh", "vbp", "vdd", "vdd"),
        "M1":  ("x", "in", "vdd", "vdd"),
        "M3":  ("x", "ibias", "vss", "vss"),
        "M4":  ("out", "vcn", "x", "vss"),
        "M6":  ("out", "vcp", "y", "vdd"),
        "M5":  ("y", "vbp", "vdd", "vdd"),
        "CF":  ("in", "out"),
        "CL":  ("out", "vss"),
        "MI1": ("rstb", "rst", "vss", "vss"),
        "MI2": ("rstb", "rst", "vdd", "vdd"),
        "MR":  ("out", "rstb", "in", "vdd"),
    },
    "shaper": {
        "MD":  ("ibias", "ibias", "vss", "vss"),
        "C1":  ("in", "a"),
        "RS":  ("a", "s1n"),
        "CF1": ("s1n", "s1"),
        "RF":  ("s1n", "s1"),
        "MT1": ("t1", "ibias", "vss", "vss"),
        "MA1": ("a1", "vbl", "t1", "vss"),
        "MB1": ("s1", "s1n", "t1", "vss"),
        "MC1": ("a1", "a1", "vdd", "vdd"),
        "ME1": ("s1", "a1", "vdd", "vdd"),
        "RP":  ("s1", "s2"),
        "CP":  ("s2", "vss"),
        "MT2": ("t2", "ibias", "vss", "vss"),
        "MA2": ("a2", "s2", "t2", "vss"),
        "MB2": ("out", "s2n", "t2", "vss"),
        "MC2": ("a2", "a2", "vdd", "vdd"),
        "ME2": ("out", "a2", "vdd", "vdd"),
        "R3":  ("s2n", "vbl"),
        "R4":  ("out", "s2n"),
        "CO":  ("out", "vss"),
    },
    "hold": {
        "MD":  ("ibias", "ibias", "vss", "vss"),
        "MT":  ("t", "ibias", "vss", "vss"),
        "MA":  ("a", "out", "t", "vss"),
        "MB":  ("g", "in", "t", "vss"),
        "MC":  ("a", "a", "vdd", "vdd"),
        "ME":  ("g", "a", "vdd", "vdd"),
        "RZ":  ("g", "z"),
        "CC":  ("z", "vdd"),
        "MCH": ("h", "g", "vdd", "vdd"),
        "CH":  ("h", "vss"),
        "CT":  ("h", "t"),
        "MTB": ("tb", "ibias", "vss", "vss"),
        "MAB": ("ab", "h", "tb", "vss"),
        "MBB": ("out", "out", "tb", "vss"),
        "MCB": ("ab", "ab", "vdd", "vdd"),
        "MEB": ("out", "ab", "vdd", "vdd"),
        "MI1": ("clrb", "clr", "vss", "vss"),
        "MI2": ("clrb", "clr", "vdd", "vdd"),
        "MK":  ("h", "clrb", "k", "vdd"),
        "RK":  ("k", "vbl"),
    },
}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:    str
    model:   str
    w:       float     # um, the total width of a MOS
    l:       float     # um
    fingers: int       # 1 for a rhigh or a cap_cmim

    @property
    def kind(self):
        return "mos" if self.model in MOS else self.model


def size(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CellError(f"{where} must be a positive number of um, not {value!r}")
    return float(value)


def read_sizing(path=SIZING):
    """Every device of every cell, by cell and name, held against the cells' nets."""
    path = Path(path)
    sizing = read_toml(path, CellError, "the sizing ")
    cells = sizing.get("cell", {})
    devices = sizing.get("device", {})
    found = {}
    for cell in CELLS:
        ports = tuple(cells.get(cell, {}).get("ports", ()))
        if ports != CELL_PORTS[cell]:
            raise CellError(f"{path}: cell {cell} has the ports {' '.join(ports) or 'none'}, "
                            f"not {' '.join(CELL_PORTS[cell])}")
        given = devices.get(cell, {})
        unknown = sorted(set(given) - set(NETS[cell]))
        if unknown:
            raise CellError(f"{path}: device {', '.join(unknown)} of {cell} has no place in the cell")
        missing = [name for name in NETS[cell] if name not in given]
        if missing:
            raise CellError(f"{path}: {cell} lacks device {', '.join(missing)}")
        found[cell] = {}
        for name, nets in NETS[cell].items():
            entry = given[name]
            where = f"{path}: {cell} {name}"
            model = entry.get("model")
            if model not in MOS + ("cap_cmim", "rhigh"):
                raise CellError(f"{where}: model {model!r} is not a device of the kit that the front end uses")
            device = Device(name, model, size(entry.get("w"), f"{where} w"), size(entry.get("l"), f"{where} l"),
                            entry.get("fingers", 1))
            if device.kind == "mos":
                if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
                    raise CellError(f"{where}: fingers must be a whole number of at least 1")
            elif "fingers" in entry:
                raise CellError(f"{where}: a {model} takes no fingers")
            if len(nets) != len(TERMINALS[device.kind]):
                raise CellError(f"{where}: a {model} has {len(TERMINALS[device.kind])} terminals, "
                                f"the cell joins {len(nets)}")
            found[cell][name] = device
    unknown = sorted(set(devices) - set(CELLS))
    if unknown:
        raise CellError(f"{path}: no cell {', '.join(unknown)} in the front end")
    return found


def spice_line(device, nets):
    """The device as xschem netlists the kit's symbol, sizes in um."""
    if device.kind == "mos":
        return (f"X{device.name} {' '.join(nets)} {device.model} w={device.w:g}u l={device.l:g}u "
                f"ng={device.fingers} m=1")
    if device.kind == "cap_cmim":
        return f"X{device.name} {' '.join(nets)} cap_cmim w={device.w:g}u l={device.l:g}u m=1"
    return f"X{device.name} {' '.join(nets)} vss rhigh w={device.w:g}u l={device.l:g}u m=1 b=0"
