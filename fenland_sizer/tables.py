# ----------------------------------------------------------------------------
# tables.py    gm/ID device tables and their sweep
# ----------------------------------------------------------------------------

import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fenland_sizer import kit as kitmod
from fenland_sizer.kit import DECKS, read_raw

FOLDER = Path("build/tables")
WORK = Path("build/runs/tables")
SIZE_LIMIT = 50e6

# Quantities of the PSP instance, stored as magnitudes, so callers never see
# the device's sign. The off-current is read at the drain terminal instead,
# so that it holds junction leakage and GIDL as well as the channel.
OPERATING = ("ids", "gm", "gds", "gmb", "vth", "cgg")
STORED = ("id", "gm", "gds", "gmb", "vth", "cgg")
DERIVED = ("gm_id", "id_w")

# Quantities of the device with its gate off, stored without the VGS axis:
# the off-current, and the drain junction and gate-drain overlap
# capacitances, which the energy of the latch nodes needs.
OFF_STATE = {"cj": "cjd", "cov": "cgdol"}
EDGE = ("ioff",) + tuple(OFF_STATE)

# Off-current for each um of width, against length, width and VDS, with
# gate, source and body together. Narrow devices leak up to twice as much
# for each um as the reference width.
NARROW = "ioff_w"
QUANTITIES = STORED + EDGE + DERIVED

# Currents and conductances span decades across the grid and cgg scales with
# L, so these are interpolated on their logarithm.
LOGARITHMIC = {"id", "gm", "gds", "gmb", "ioff", "cgg", "cj", "cov", NARROW}

class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

@dataclass
class Grid:
    devices: list = field(default_factory=lambda: list(kitmod.DEVICES))
    corners: list = field(default_factory=lambda: ["tt", "ss", "ff", "sf", "fs"])
    temps: list = field(default_factory=lambda: [0, 27, 85])
    w_ref: float = 1.0
    vgs_step: float = 0.05
    vgs_max: float = 1.2
    vds: list = field(default_factory=lambda: [0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2])
    vsb: list = field(default_factory=lambda: [0.0, 0.2, 0.4, 0.6, 0.9, 1.2])
    widths: list = field(default_factory=lambda: [0.15, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0])
    lengths: dict = field(default_factory=lambda: {
        "sg13_lv_nmos": [0.13, 0.15, 0.18, 0.22, 0.27, 0.35, 0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0],
        "sg13_lv_pmos": [0.13, 0.15, 0.18, 0.22, 0.27, 0.35, 0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0],
        # The hv NMOS model bends sharply in L at about 1.165 um, so that
        # length is a grid point.
        "sg13_hv_nmos": [0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.165, 1.3, 1.5, 2.0, 2.5, 3.5, 5.0, 7.0, 10.0],
        "sg13_hv_pmos": [0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.5, 5.0, 7.0, 10.0],
    })

    @classmethod
    def from_toml(cls, path):
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
        unknown = set(values) - set(cls.__dataclass_fields__)
        if unknown:
            raise TableError(f"{path}: unknown grid keys {sorted(unknown)}")
        return cls(**values)

    @property
    def vgs(self):
        count = round(self.vgs_max / self.vgs_step)
        return np.arange(count + 1) * self.vgs_step

    def check(self, kit):
        for name in self.devices:
            part = kitmod.device(name)
            if name not in self.lengths:
                raise TableError(f"grid has no lengths for {name}")
            if min(self.lengths[name]) < part.l_min - 1e-9:
                raise TableError(f"grid length {min(self.lengths[name])} um is below the minimum of {name}")
        offered = kit.corners()
        for corner in self.corners:
            if corner not in offered:
                raise TableError(f"corner '{corner}' is not in the kit's MOS corner library ({', '.join(offered)})")
        for name, axis in (("vds", self.vds), ("vsb", self.vsb), ("widths", self.widths)):
            if list(axis) != sorted(set(axis)):
                raise TableError(f"grid axis {name} must rise strictly")
        # VDS is interpolated on its logarithm, since the current is near
        # proportional to it in the linear region.
        if self.vds[0] <= 0:
            raise TableError("grid axis vds must start above 0 V")
        if self.widths[0] <= 0:
            raise TableError("grid axis widths must start above 0 um")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep_deck(kit, grid, name, corner, temp):
    part = kitmod.device(name)
    units = [{"index": index, "l": length, "body": body}
             for index, (length, body) in enumerate(
                 (length, body) for length in grid.lengths[name] for body in range(len(grid.vsb)))]
    leaks = [{"index": index, "l": length, "w": width}
             for index, (length, width) in enumerate(
                 (length, width) for length in grid.lengths[name] for width in grid.widths)]
    return DECKS.get_template("sweep.sp").render(
        device=part, corner=corner, temp=temp, grid=grid, units=units, leaks=leaks, sign=part.sign,
        library=kit.library(part.flavour), quantities=OPERATING + tuple(OFF_STATE.values()))


def sweep(kit, grid, name, corner, temp, folder):
    """One ngspice run: every quantity of one device at one corner and temperature."""
    part = kitmod.device(name)
    kitmod.run_ngspice(kit, folder, sweep_deck(kit, grid, name, corner, temp), "sweep.sp")
    lengths, bodies, vgs = grid.lengths[name], len(grid.vsb), grid.vgs
    shape = (len(lengths), bodies, len(grid.vds), len(vgs))
    values = {quantity: np.empty(shape) for quantity in STORED}
    edge = {quantity: np.empty(shape[:3]) for quantity in EDGE}
    edge[NARROW] = np.empty((len(lengths), len(grid.widths), len(grid.vds)))
    for column in range(len(grid.vds)):
        traces = read_raw(Path(folder) / f"vds{column}.raw")
        swept = traces.get("v(g)")
        if swept is None or swept.shape != vgs.shape or np.max(np.abs(swept - vgs)) > 1e-6:
            raise kitmod.SimulationError(f"{folder}: the gate sweep does not match the grid")
        for index in range(len(lengths) * bodies):
            row, body = divmod(index, bodies)
            for stored, operating in zip(STORED, OPERATING):
                key = f"@n.x{index}.{part.instance}[{operating}]"
                if key not in traces:
                    raise kitmod.SimulationError(f"{folder}: no trace {key}")
                values[stored][row, body, column] = traces[key]
            for stored, operating in OFF_STATE.items():
                key = f"@n.x{index}.{part.instance}[{operating}]"
                if key not in traces:
                    raise kitmod.SimulationError(f"{folder}: no trace {key}")
                edge[stored][row, body, column] = traces[key][0]
            if f"i(vm{index})" not in traces:
                raise kitmod.SimulationError(f"{folder}: no drain current of x{index}")
            edge["ioff"][row, body, column] = traces[f"i(vm{index})"][0]
        for index in range(len(lengths) * len(grid.widths)):
            row, width = divmod(index, len(grid.widths))
            if f"i(vl{index})" not in traces:
                raise kitmod.SimulationError(f"{folder}: no drain current of xl{index}")
            edge[NARROW][row, width, column] = traces[f"i(vl{index})"][0] / grid.widths[width]
    for quantity in LOGARITHMIC - set(EDGE) - {NARROW}:
        if np.any(values[quantity] <= 0):
            raise kitmod.SimulationError(f"{folder}: {quantity} is not positive everywhere")
    for quantity in EDGE + (NARROW,):
        if np.any(edge[quantity] <= 0):
            raise kitmod.SimulationError(f"{folder}: {quantity} is not positive everywhere")
    return values, edge


def build(kit, grid, folder=FOLDER, jobs=None, out=sys.stdout, work=WORK):
    grid.check(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    tasks = [((name, corner, temp), f"{name}_{corner}_{temp}", sweep, (kit, grid, name, corner, temp))
             for name in grid.devices for corner in grid.corners for temp in grid.temps]
    results = kitmod.run_all("tables", tasks, work, jobs, out)

    total = 0
    for name in grid.devices:
        path = folder / f"{name}.npz"
        arrays = {quantity: np.stack([np.stack([results[(name, corner, temp)][0][quantity]
                                                for temp in grid.temps]) for corner in grid.corners])
                  .astype(np.float32) for quantity in STORED}
        for quantity in EDGE + (NARROW,):
            arrays[quantity] = np.stack([np.stack([results[(name, corner, temp)][1][quantity] for temp in grid.temps])
                                         for corner in grid.corners]).astype(np.float32)
        np.savez_compressed(
            path, **arrays,
            device=name, kit=kit.name, corners=np.array(grid.corners), temps=np.array(grid.temps, dtype=float),
            l=np.array(grid.lengths[name], dtype=float), vsb=np.array(grid.vsb, dtype=float),
            vds=np.array(grid.vds, dtype=float), vgs=grid.vgs, w_ref=grid.w_ref,
            widths=np.array(grid.widths, dtype=float),
            generator="fenland-sizer tables (fenland_sizer/tables.py)")
        total += path.stat().st_size
    print(f"tables: {len(grid.devices)} tables, {total / 1e6:.1f} MB, in {time.monotonic() - start:.1f} s",
          file=out, flush=True)
    if total > SIZE_LIMIT:
        raise TableError(f"tables take {total / 1e6:.1f} MB, over the {SIZE_LIMIT / 1e6:.0f} MB budget")
    return total


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

SUMMARY_L = 1.0
SUMMARY_VDS = 0.6
SUMMARY_DENSITY = 10e-9
LEAKY = ("ff", 85)


def summary(tables, grid, out=sys.stdout):
    """VTH, gm/ID at 10 nA/um and off-current per um, at every corner and temperature."""
    print(f"tables: L {SUMMARY_L:g} um, VSB 0 V; VTH at |VGS| = |VDS| = {SUMMARY_VDS:g} V, "
          f"gm/ID at {SUMMARY_DENSITY * 1e9:g} nA/um and |VDS| = {SUMMARY_VDS:g} V, "
          f"off-current at |VDS| = {grid.vds[-1]:g} V", file=out)
    print(f"{'device':13s} {'corner':6s} {'temp':>4s} {'vth_v':>7s} {'gm_id':>7s} {'ioff_a_um':>10s}", file=out)
    rows = []
    for name in grid.devices:
        table = tables[name]
        for corner in grid.corners:
            for temp in grid.temps:
                vth = table.value("vth", corner, temp, SUMMARY_L, SUMMARY_VDS, SUMMARY_VDS)
                vgs = table.vgs_at(SUMMARY_DENSITY, corner, temp, SUMMARY_L, SUMMARY_VDS)
                gm_id = table.value("gm_id", corner, temp, SUMMARY_L, vgs, SUMMARY_VDS)
                ioff = table.value("ioff", corner, temp, SUMMARY_L, 0.0, grid.vds[-1]) / table.w_ref
                rows.append((name, corner, temp, vth, gm_id, ioff))
                print(f"{name:13s} {corner:6s} {temp:4d} {vth:7.3f} {gm_id:7.2f} {ioff:10.3e}", file=out)

    # Length does not lower the lv NMOS off-current steadily, so the whole
    # length axis is printed at the leakiest corner.
    corner, temp = LEAKY
    if corner in grid.corners and temp in grid.temps:
        print(f"tables: off-current per um at {corner} {temp} C and |VDS| = {grid.vds[-1]:g} V against L", file=out)
        for name in grid.devices:
            table = tables[name]
            currents = [table.value("ioff", corner, temp, length, 0.0, grid.vds[-1]) / table.w_ref
                        for length in table.axes[0]]
            print(f"{name:13s} " + " ".join(f"{length:g}:{current:.2e}"
                                            for length, current in zip(table.axes[0], currents)), file=out)
    return rows


# ----------------------------------------------------------------------------
# Accuracy
# ----------------------------------------------------------------------------

ACCURACY_POINTS = 200
ACCURACY_SEED = 5
ACCURACY_VGS_MIN = 0.1
ACCURACY_VSB_MAX = 0.8


def scatter(table, count=ACCURACY_POINTS, seed=ACCURACY_SEED):
    """Biases drawn off the grid: L log-uniform, |VGS| above the deep-off region."""
    rng = np.random.default_rng(seed)
    lengths, _, vds_axis, vgs_axis = table.axes
    l = np.exp(rng.uniform(np.log(lengths[0]), np.log(lengths[-1]), count))
    vgs = rng.uniform(ACCURACY_VGS_MIN, vgs_axis[-1], count)
    vds = rng.uniform(vds_axis[0], vds_axis[-1], count)
    vsb = rng.uniform(0.0, ACCURACY_VSB_MAX, count)
    return [{"index": index, "l": round(float(l[index]), 4), "vgs": round(float(vgs[index]), 4),
             "vds": round(float(vds[index]), 4), "vsb": round(float(vsb[index]), 4)} for index in range(count)]


def accuracy(kit, table, corner, temp, folder, count=ACCURACY_POINTS, seed=ACCURACY_SEED):
    """Relative error of each stored quantity against fresh operating points."""
    points = scatter(table, count, seed)
    deck = DECKS.get_template("points.sp").render(
        device=table.device, corner=corner, temp=temp, points=points, w_ref=table.w_ref,
        sign=table.device.sign, library=kit.library(table.device.flavour), quantities=OPERATING)
    kitmod.run_ngspice(kit, folder, deck, "points.sp")
    traces = read_raw(Path(folder) / "points.raw")
    errors = {}
    for stored, operating in zip(STORED, OPERATING):
        keys = [f"@n.x{point['index']}.{table.device.instance}[{operating}]" for point in points]
        missing = [key for key in keys if key not in traces]
        if missing:
            raise kitmod.SimulationError(f"{folder}: no trace {missing[0]}")
        fresh = np.array([traces[key][0] for key in keys])
        looked_up = table.value(stored, corner, temp, *(np.array([point[axis] for point in points])
                                                         for axis in ("l", "vgs", "vds", "vsb")))
        errors[stored] = looked_up / fresh - 1
    return points, errors


def error_summary(errors):
    """Median, 95th percentile and largest magnitude of relative errors, and the index of the largest."""
    magnitudes = np.abs(np.asarray(errors, dtype=float))
    if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
        raise TableError("errors must be finite and at least one")
    worst = int(np.argmax(magnitudes))
    return float(np.median(magnitudes)), float(np.percentile(magnitudes, 95)), float(magnitudes[worst]), worst


def accuracy_report(kit, tables, devices, corner="tt", temp=27, work=WORK, out=sys.stdout):
    print(f"tables: accuracy at {corner} {temp} C against fresh operating points, {ACCURACY_POINTS} points "
          f"a device (seed {ACCURACY_SEED}), |VGS| {ACCURACY_VGS_MIN:g} V and up, |VSB| to {ACCURACY_VSB_MAX:g} V",
          file=out)
    print(f"{'device':13s} {'quantity':8s} {'median_pct':>10s} {'p95_pct':>8s} {'max_pct':>8s}  largest at", file=out)
    report = {}
    for name in devices:
        points, errors = accuracy(kit, tables[name], corner, temp, Path(work) / f"accuracy_{name}")
        for quantity in STORED:
            median, p95, largest, where = error_summary(errors[quantity])
            report[(name, quantity)] = (median, p95, largest)
            point = points[where]
            print(f"{name:13s} {quantity:8s} {100 * median:10.2f} {100 * p95:8.2f} {100 * largest:8.2f}"
                  f"  L {point['l']:g} VGS {point['vgs']:g} VDS {point['vds']:g} VSB {point['vsb']:g}", file=out)
    return report
