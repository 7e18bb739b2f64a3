# ----------------------------------------------------------------------------
# lookup.py    interpolated lookup in the gm/ID device tables
# ----------------------------------------------------------------------------

import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, _dierckx, make_interp_spline
from scipy.optimize import brentq

from fenland_sizer import kit as kitmod
from fenland_sizer.tables import EDGE, FOLDER, LOGARITHMIC, NARROW, QUANTITIES, STORED, TableError

AXES = ("corners", "temps", "l", "vsb", "vds", "vgs")


def spline(axes, values):
    """Cubic tensor-product spline through every grid point, one axis at a time."""
    knots, coefficients = [], values
    for index, axis in enumerate(axes):
        fitted = make_interp_spline(axis, coefficients, k=3, axis=index)
        knots.append(fitted.t)
        coefficients = np.moveaxis(fitted.c, 0, index)
    return Spline(NdBSpline(tuple(knots), coefficients, 3, extrapolate=False))


class Spline:
    """A table's spline, with a scalar call that gives the same bits as NdBSpline's.

    The equations look up one point at a time, tens of thousands of times a
    case, and NdBSpline spends two thirds of such a call checking and
    reshaping its arguments. The scalar call hands the prepared arguments
    to the routine that NdBSpline itself calls, which is private to SciPy,
    so it holds only for the pinned SciPy; a test holds the two calls equal.
    """

    def __init__(self, spline):
        self.spline = spline
        dimensions = len(spline.t)
        flat = spline.c.reshape(spline.c.shape[:dimensions] + (-1,))
        self.arguments = (spline._t, spline._len_t, spline._k, np.zeros(dimensions, dtype=np.int64), False,
                          flat.ravel(), flat.shape[-1],
                          np.asarray([stride // flat.itemsize for stride in flat.strides], dtype=np.int64),
                          spline._indices_k1d)

    def __call__(self, points):
        return self.spline(points)

    def scalar(self, point):
        return float(_dierckx.evaluate_ndbspline(np.array([point], dtype=float), *self.arguments)[0, 0])


class DeviceTable:
    def __init__(self, path, kit_name=kitmod.KIT):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}; build it with 'make tables'")
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {key: data[key] for key in data.files}
        except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
            raise TableError(f"{path}: table cannot be read ({error})") from error
        missing = [key for key in AXES + STORED + EDGE + (NARROW, "widths", "device", "kit", "w_ref")
                   if key not in contents]
        if missing:
            raise TableError(f"{path}: table lacks {', '.join(missing)}")
        if str(contents["kit"]) != kit_name:
            raise TableError(f"{path}: table is of kit '{contents['kit']}', not '{kit_name}'")
        self.path = path
        self.device = kitmod.device(str(contents["device"]))
        self.corners = [str(corner) for corner in contents["corners"]]
        self.temps = [float(temp) for temp in contents["temps"]]
        self.axes = tuple(np.asarray(contents[key], dtype=float) for key in ("l", "vsb", "vds", "vgs"))
        self.bounds = tuple((float(axis[0]) - 1e-12, float(axis[-1]) + 1e-12) for axis in self.axes)
        self.w_ref = float(contents["w_ref"])
        shape = (len(self.corners), len(self.temps)) + tuple(len(axis) for axis in self.axes)
        for quantity in STORED:
            if contents[quantity].shape != shape:
                raise TableError(f"{path}: {quantity} has shape {contents[quantity].shape}, not {shape}")
        for quantity in EDGE:
            if contents[quantity].shape != shape[:-1]:
                raise TableError(f"{path}: {quantity} has shape {contents[quantity].shape}, not {shape[:-1]}")
        self.widths = np.asarray(contents["widths"], dtype=float)
        narrow = shape[:3] + (len(self.widths), len(self.axes[2]))
        if contents[NARROW].shape != narrow:
            raise TableError(f"{path}: {NARROW} has shape {contents[NARROW].shape}, not {narrow}")
        for quantity in STORED + EDGE + (NARROW,):
            if not np.all(np.isfinite(contents[quantity])):
                raise TableError(f"{path}: {quantity} holds values that are not finite")
        self.data = {quantity: contents[quantity] for quantity in STORED + EDGE + (NARROW,)}
        self._interpolators = {}

    def _select(self, corner, temp):
        if corner not in self.corners:
            raise TableError(f"{self.device.name}: no corner '{corner}' (table has {', '.join(self.corners)})")
        matches = [index for index, value in enumerate(self.temps) if abs(value - temp) < 1e-9]
        if not matches:
            raise TableError(f"{self.device.name}: no temperature {temp} C (table has {self.temps})")
        return self.corners.index(corner), matches[0]

    def _interpolator(self, quantity, corner, temp):
        key = (quantity, corner, temp)
        if key not in self._interpolators:
            corner_index, temp_index = self._select(corner, temp)
            values = self.data[quantity][corner_index, temp_index].astype(float)
            # L and VDS on their logarithm, as the current goes near 1/L and
            # near VDS in the linear region
            axes = (np.log(self.axes[0]), self.axes[1], np.log(self.axes[2]), self.axes[3])
            if quantity in EDGE:
                axes = axes[:3]
            if quantity == NARROW:
                axes = (axes[0], np.log(self.widths), axes[2])
            if quantity in LOGARITHMIC:
                values = np.log(values)
            self._interpolators[key] = spline(axes, values)
        return self._interpolators[key]

    def _check_range(self, l, vgs, vds, vsb):
        for name, value, (low, high) in zip(("l", "vsb", "vds", "vgs"), (l, vsb, vds, vgs), self.bounds):
            # scalar fast path, the equations' usual call
            if isinstance(value, float) and low <= value <= high:
                continue
            value = np.asarray(value, dtype=float)
            if np.any(~np.isfinite(value)) or np.any(value < low) or np.any(value > high):
                raise TableError(f"{self.device.name}: {name} = {value} is outside the grid "
                                 f"[{low + 1e-12:g}, {high - 1e-12:g}] (pass magnitudes)")

    def value(self, quantity, corner, temp, l, vgs, vds, vsb=0.0, w=None):
        """A quantity at a bias, in SI units; all but vth and gm_id scale with w (um).

        ioff, cj and cov are stored at VGS = 0 only, so vgs is not read for them.
        """
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}' (known: {', '.join(QUANTITIES)})")
        if quantity == "gm_id":
            return (self.value("gm", corner, temp, l, vgs, vds, vsb)
                    / self.value("id", corner, temp, l, vgs, vds, vsb))
        if quantity == "id_w":
            return self.value("id", corner, temp, l, vgs, vds, vsb) / self.w_ref
        interpolator = self._interpolator(quantity, corner, temp)
        # scalar fast path, the equations' usual call, in Python floats
        scalar = isinstance(l, float) and isinstance(vgs, float) and isinstance(vds, float) and isinstance(vsb, float)
        (l_low, l_high), (vsb_low, vsb_high), (vds_low, vds_high), (vgs_low, vgs_high) = self.bounds
        if not (scalar and l_low <= l <= l_high and vsb_low <= vsb <= vsb_high and vds_low <= vds <= vds_high
                and vgs_low <= vgs <= vgs_high):
            self._check_range(l, vgs, vds, vsb)
        if scalar:
            point = [math.log(l), vsb, math.log(vds)] + ([] if quantity in EDGE else [vgs])
            result, exp = interpolator.scalar(point), math.exp
        else:
            l, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vgs, vds, vsb)))
            points = [np.log(l), vsb, np.log(vds)] + ([] if quantity in EDGE else [vgs])
            flat = np.stack([point.ravel() for point in points], axis=-1)
            result, exp = interpolator(flat).reshape(l.shape), np.exp
        if quantity in LOGARITHMIC:
            result = exp(result)
        if w is not None and quantity != "vth":
            result = result * (w / self.w_ref)
        return result if scalar or result.ndim else float(result)

    def off(self, corner, temp, l, vds, w):
        """Off-current of a device of width w (um), with gate, source and body together, A.

        It is read from the width axis, since narrow devices leak more for
        each um than the reference width.
        """
        self._check_range(l, 0.0, vds, 0.0)
        low, high = self.widths[0], self.widths[-1]
        if not isinstance(w, (int, float)) or not low - 1e-12 <= w <= high + 1e-12:
            raise TableError(f"{self.device.name}: w = {w} is outside the grid [{low:g}, {high:g}] of widths")
        point = [math.log(l), math.log(w), math.log(vds)]
        return math.exp(self._interpolator(NARROW, corner, temp).scalar(point)) * w

    def vgs_at(self, id_w, corner, temp, l, vds, vsb=0.0):
        """The gate drive at which the drain current per um of width is id_w (A/um)."""
        low, high = self.axes[3][0], self.axes[3][-1]
        target = math.log(id_w * self.w_ref) if id_w > 0 else None

        def error(vgs):
            return math.log(self.value("id", corner, temp, l, vgs, vds, vsb)) - target

        if target is None or error(low) > 0 or error(high) < 0:
            raise TableError(f"{self.device.name}: ID/W = {id_w:g} A/um is outside the swept range "
                             f"at {corner} {temp:g} C, L {l:g} um, VDS {vds:g} V")
        return brentq(error, low, high, xtol=1e-7)


class Tables:
    """The device tables of one build folder, loaded on first use."""

    def __init__(self, folder=FOLDER, kit_name=kitmod.KIT):
        self.folder = Path(folder)
        self.kit_name = kit_name
        self._tables = {}

    def __getitem__(self, name):
        kitmod.device(name)
        if name not in self._tables:
            self._tables[name] = DeviceTable(self.folder / f"{name}.npz", self.kit_name)
        return self._tables[name]

    def lookup(self, quantity, device, corner, temp, l, vgs, vds, vsb=0.0, w=None):
        return self[device].value(quantity, corner, temp, l, vgs, vds, vsb, w)

    def extreme(self, quantity, device, conditions, l, vgs, vds, vsb=0.0, largest=True):
        """The (corner, temperature) of conditions with the largest or least value, and that value."""
        if not conditions:
            raise TableError("no corners given to pick from")
        values = [(self.lookup(quantity, device, corner, temp, l, vgs, vds, vsb), corner, temp)
                  for corner, temp in conditions]
        value, corner, temp = (max if largest else min)(values, key=lambda item: item[0])
        return corner, temp, value
