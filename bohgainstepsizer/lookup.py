import math
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .tables import AXES, FORMAT, KIT, QUANTITIES, TableError, table_path

DERIVED = ("gm_id", "id_w", "gain", "ft")
TEXTS = ("kit", "device", "model", "process", "signs")
NUMBERS = ("format", "temperature")
SLACK = 1e-9


class OutsideGrid(TableError):
    pass


class Table:
    """One table: a device at one process and temperature. Queries are linear interpolations over
    VSB, VDS and VGS at a geometry of the grid; nothing is extrapolated."""

    def __init__(self, path, arrays):
        self.path = Path(path)
        self.kit, self.device, self.model, self.process, self.signs = (str(arrays[key]) for key in TEXTS)
        self.temperature = float(arrays["temperature"])
        self.axes = {axis: arrays[axis] for axis in AXES}
        self.w, self.l = arrays["w"], arrays["l"]
        self.data = {quantity: arrays[quantity] for quantity in QUANTITIES}
        self._interpolators = {}

    @property
    def geometries(self):
        return list(zip(self.w.tolist(), self.l.tolist()))

    def geometry(self, w, l):
        """Index of the grid geometry of exactly this W and L (um)."""
        hits = np.flatnonzero((np.abs(self.w - w) <= SLACK) & (np.abs(self.l - l) <= SLACK))
        if hits.size != 1:
            grid = ", ".join(f"{gw:g}/{gl:g}" for gw, gl in self.geometries)
            raise OutsideGrid(f"{self.path}: w = {w:g} um, l = {l:g} um is not a geometry of the table (W/L in um: {grid})")
        return int(hits[0])

    def _inside(self, axis, values):
        grid = self.axes[axis]
        values = np.asarray(values, dtype=float)
        outside = ~((values >= grid[0] - SLACK) & (values <= grid[-1] + SLACK))
        if outside.any():
            value = float(values[outside].flat[0]) if values.ndim else float(values)
            side = "below" if value < grid[0] else "above" if value > grid[-1] else "not a number, outside"
            raise OutsideGrid(f"{self.path}: {axis} = {value:g} V is {side} the table's grid, which spans "
                              f"{grid[0]:g} to {grid[-1]:g} V; the look-up never extrapolates")
        return np.clip(values, grid[0], grid[-1])

    def _base(self, quantity, index, points):
        key = (quantity, index)
        if key not in self._interpolators:
            grid = tuple(self.axes[axis] for axis in ("vsb", "vds", "vgs"))
            self._interpolators[key] = RegularGridInterpolator(grid, self.data[quantity][index], method="linear")
        return self._interpolators[key](points)

    def value(self, quantity, w, l, vgs, vds, vsb=0.0):
        """A quantity at a bias; vgs, vds and vsb broadcast against each other. Units: A, S, V, F;
        id_w in A/um, ft in Hz. gm_id is not a number where id is 0 (at VDS = 0)."""
        if quantity not in QUANTITIES + DERIVED:
            raise TableError(f"{self.path}: no quantity {quantity!r}; the table has {', '.join(QUANTITIES + DERIVED)}")
        index = self.geometry(w, l)
        vgs, vds, vsb = np.broadcast_arrays(self._inside("vgs", vgs), self._inside("vds", vds), self._inside("vsb", vsb))
        points = np.stack([vsb.ravel(), vds.ravel(), vgs.ravel()], axis=-1)

        def base(name):
            return self._base(name, index, points)

        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "gm_id":
                result = base("gm") / base("id")
            elif quantity == "id_w":
                result = base("id") / self.w[index]
            elif quantity == "gain":
                result = base("gm") / base("gds")
            elif quantity == "ft":
                result = base("gm") / (2 * math.pi * base("cgg"))
            else:
                result = base(quantity)
        result = result.reshape(vgs.shape)
        return float(result) if result.ndim == 0 else result

    __call__ = value

    def vds_at(self, current, w, l, vgs, vsb=0.0):
        """The VDS (V) at which the drain current is current (A), from the table's id against VDS."""
        grid = self.axes["vds"]

        def excess(vds):
            return self.value("id", w, l, vgs, vds, vsb) - current

        low, high = excess(grid[0]), excess(grid[-1])
        if not low <= 0 <= high:
            raise OutsideGrid(f"{self.path}: id = {current:g} A is not reached between vds = {grid[0]:g} and {grid[-1]:g} V "
                              f"at vgs = {vgs:g} V, vsb = {vsb:g} V")
        if low == 0:
            return float(grid[0])
        return brentq(excess, grid[0], grid[-1], xtol=1e-12)


def load(path, kit=KIT):
    """Read and check a table written by `bohgainstepsizer tables`."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table there; `make tables` writes them")
    try:
        with np.load(path, allow_pickle=False) as stored:
            missing = [key for key in TEXTS + NUMBERS + ("w", "l") + AXES + QUANTITIES if key not in stored.files]
            if missing:
                raise TableError(f"{path}: no array {missing[0]!r}, so it is not a table of this tool")
            arrays = {key: stored[key] for key in stored.files}
    except TableError:
        raise
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table, truncated or garbled ({error.__class__.__name__}: {error})") from None
    try:
        check(path, arrays, kit)
        return Table(path, arrays)
    except (TypeError, ValueError) as error:
        raise TableError(f"{path}: garbled table contents ({error})") from None


def check(path, arrays, kit):
    if arrays["format"].shape != () or int(arrays["format"]) != FORMAT:
        raise TableError(f"{path}: table format {arrays['format']!r}, this tool reads format {FORMAT}")
    if str(arrays["kit"]) != kit:
        raise TableError(f"{path}: a table of kit {str(arrays['kit'])!r}, not {kit!r}")
    for axis in AXES:
        grid = arrays[axis]
        if grid.ndim != 1 or grid.size < 2 or not np.all(np.diff(grid) > 0):
            raise TableError(f"{path}: axis {axis} is not a rising list of voltages")
    w, l = arrays["w"], arrays["l"]
    if w.ndim != 1 or w.shape != l.shape or not w.size:
        raise TableError(f"{path}: the geometry lists w and l do not match")
    shape = (w.size, arrays["vsb"].size, arrays["vds"].size, arrays["vgs"].size)
    for quantity in QUANTITIES:
        values = arrays[quantity]
        if values.shape != shape:
            raise TableError(f"{path}: {quantity} has shape {values.shape}, {shape} expected")
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {quantity} holds values that are not finite numbers")


def corner(folder, device, process, temperature, kit=KIT):
    return load(table_path(folder, device, process, temperature), kit)
