import bisect
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, lookup, pelgrom, spice, tables
from . import design as design_module

TABLES = Path("build/tables")
DESIGN_TABLES = Path("build/tables/design")
SWITCH_AXES = tables.SWITCH
PELGROM = Path("build/pelgrom.json")
SLACK = 1e-9
RESOLUTION_DB = 1e-5
SIGMA_FACTOR = 1.5
SAMPLES = 100_000
SEED = 20261221
SLOPE_STEP = 0.02
DB = 20 / math.log(10)


class PredictError(Exception):
    pass


class DropOffTable(PredictError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()
    res: str | None = None
    cap: str | None = None

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return value
        raise PredictError(f"corner {self.name} has no parameter {key}")

    @property
    def vocm(self):
        return self.param("vocm")

    @property
    def rload(self):
        return self.param("rload")

    def param_line(self):
        """The corner's .param line, as sign-off writes it."""
        return f".param vdd={self.vdd:g} " + " ".join(f"{name}={value:g}" for name, value in self.params)

    def models(self, mismatch=False):
        """The kit's section of the corner, with its resistor and capacitor corners."""
        return spice.models(self.process + ("_mm" if mismatch else ""), self.res, self.cap)


def corner_of(entry):
    """A corner of a limits file's [[corner]] table."""
    params = entry.get("params", {})
    passive = {key: str(entry[key]) for key in ("res", "cap") if key in entry}
    return Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                  tuple((str(name), float(value)) for name, value in params.items()), **passive)


@dataclass(frozen=True)
class Limits:
    path: str
    corners: tuple
    specs: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise PredictError(f"{self.path}: no corner {name!r}")

    def corners_of(self, spec):
        names = spec.get("corners", [corner.name for corner in self.corners])
        return [self.corner(name) for name in names]


def load_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise PredictError(f"{path}: cannot read the limits file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: not a valid TOML limits file ({error})") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise PredictError(f"{path}: no [[corner]] entries")
    corners = []
    for number, entry in enumerate(entries, 1):
        try:
            corners.append(corner_of(entry))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PredictError(f"{path}: corner {number} has no readable {error}") from None
    specs = data.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) and "name" in spec for spec in specs):
        raise PredictError(f"{path}: no [[spec]] rows with names")
    return Limits(str(path), tuple(corners), tuple(specs))


def check_corner(corner, where=""):
    """A corner must be at a process and a temperature of the tables, which interpolate no temperature."""
    prefix = f"{where}: " if where else ""
    if corner.process not in tables.PROCESSES:
        raise PredictError(f"{prefix}corner {corner.name}: process {corner.process!r} is not one of the tables' "
                           f"({', '.join(tables.PROCESSES)})")
    if corner.temp not in tables.TEMPERATURES:
        raise PredictError(f"{prefix}corner {corner.name}: {corner.temp:g} C is not a temperature of the tables "
                           f"({', '.join(f'{t:g}' for t in tables.TEMPERATURES)} C), and no temperature is interpolated")


class Curves:
    """One geometry of a table, interpolated trilinearly over VSB, VDS and VGS as the table's own
    look-up does. The nested solves below make thousands of scalar queries, and the general look-up
    spends about 300 us on each."""

    def __init__(self, table, w, l):
        index = table.geometry(w, l)
        self.path = table.path
        self.names = ("vsb", "vds", "vgs")
        self.axes = [table.axes[name].tolist() for name in self.names]
        self.data = {quantity: table.data[quantity][index] for quantity in tables.QUANTITIES}

    def _cell(self, k, x):
        grid = self.axes[k]
        if not grid[0] - SLACK <= x <= grid[-1] + SLACK:
            raise lookup.OutsideGrid(f"{self.path}: {self.names[k]} = {x:g} V is outside the table's grid, which spans "
                                     f"{grid[0]:g} to {grid[-1]:g} V; the look-up never extrapolates")
        x = min(max(x, grid[0]), grid[-1])
        i = min(max(bisect.bisect_left(grid, x) - 1, 0), len(grid) - 2)
        return i, (x - grid[i]) / (grid[i + 1] - grid[i])

    def at(self, quantities, vgs, vds, vsb):
        (a, ta), (b, tb), (c, tc) = self._cell(0, vsb), self._cell(1, vds), self._cell(2, vgs)
        found = {}
        for quantity in quantities:
            v = self.data[quantity]
            low = (v[a, b, c] * (1 - tc) + v[a, b, c + 1] * tc) * (1 - tb) + (v[a, b + 1, c] * (1 - tc) + v[a, b + 1, c + 1] * tc) * tb
            high = (v[a + 1, b, c] * (1 - tc) + v[a + 1, b, c + 1] * tc) * (1 - tb) + (v[a + 1, b + 1, c] * (1 - tc) + v[a + 1, b + 1, c + 1] * tc) * tb
            found[quantity] = float(low * (1 - ta) + high * ta)
        return found


class Device:
    """A device looked up at its own geometry of a table, named by its role in errors."""

    def __init__(self, role, curves):
        self.role, self.curves = role, curves

    def at(self, vgs, vds, vsb=0.0, quantities=tables.QUANTITIES):
        try:
            return self.curves.at(quantities, vgs, vds, vsb)
        except lookup.OutsideGrid as error:
            raise PredictError(f"{self.role}: {error}") from None

    def current(self, vgs, vds, vsb=0.0):
        return self.at(vgs, vds, vsb, ("id",))["id"]

    def top(self, axis):
        return self.curves.axes[self.curves.names.index(axis)][-1]


class Tables:
    """The device tables of a folder, each loaded once."""

    def __init__(self, folder, hint="make tables writes them"):
        self.folder, self.hint = Path(folder), hint
        self.loaded = {}

    def __call__(self, device, corner):
        check_corner(corner)
        key = (device, corner.process, int(corner.temp))
        if key not in self.loaded:
            path = tables.table_path(self.folder, device, corner.process, int(corner.temp))
            if not path.is_file():
                raise PredictError(f"{path}: no table there; {self.hint}")
            try:
                self.loaded[key] = lookup.load(path)
            except tables.TableError as error:
                raise PredictError(str(error)) from None
        return self.loaded[key]


class Source:
    """Where each geometry is looked up: a geometry of the grid from the main tables, any other from the
    design tables, which `design-tables` builds at exactly the switch and bias geometries of the study's
    search space and of the designs named."""

    def __init__(self, main=TABLES, design=DESIGN_TABLES):
        self.main = main if isinstance(main, Tables) else Tables(main)
        self.design = design if isinstance(design, Tables) else Tables(design, "make design-tables writes them")

    def device(self, kind, w, l, corner, role, unit=False):
        table = self.main(kind, corner)
        if any(abs(w - gw) <= SLACK and abs(l - gl) <= SLACK for gw, gl in table.geometries):
            return Device(role, Curves(table, w, l))
        if unit:
            grid = ", ".join(f"{gw:g}/{gl:g}" for gw, gl in table.geometries)
            raise PredictError(f"{role}: w/l = {w:g}/{l:g} um is off the tables' grid (W/L in um: {grid})")
        extra = self.design(kind, corner)
        try:
            return Device(role, Curves(extra, w, l))
        except tables.TableError:
            raise PredictError(f"{role}: {extra.path} holds no {kind} of w/l = {w:g}/{l:g} um; "
                               "make design-tables writes the geometries of the search space and of the designs named") from None


def coefficients(path=PELGROM):
    try:
        return pelgrom.load(path)
    except pelgrom.PelgromError as error:
        raise PredictError(str(error)) from None


EDGE_DB = 3.0
REFERENCE_HZ = 1e6
HIGHEST_HZ = 1e11
EDGE_BISECTIONS = 60


def edge_frequency(response, where, what):
    """The frequency at which a response falls EDGE_DB below its level at REFERENCE_HZ, bisected on a log scale."""
    edge = response(REFERENCE_HZ) * 10 ** (-EDGE_DB / 20)
    low, high = REFERENCE_HZ, HIGHEST_HZ
    if response(high) > edge:
        raise PredictError(f"{where}: the {what} does not fall by {EDGE_DB:g} dB below {high:g} Hz")
    for _ in range(EDGE_BISECTIONS):
        middle = math.sqrt(low * high)
        if response(middle) > edge:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def partials(device, vgs, vds, vsb, quantities=("gm", "gds", "gmbs")):
    """{quantity: (d/dVGS, d/dVDS, d/dVSB)} of one device at a bias, by differences over the tables:
    central over SLOPE_STEP where the grid allows, one-sided at an edge of an axis."""
    bias = {"vgs": vgs, "vds": vds, "vsb": vsb}
    found = {quantity: [] for quantity in quantities}
    for axis in ("vgs", "vds", "vsb"):
        grid = device.curves.axes[device.curves.names.index(axis)]
        low, high = max(bias[axis] - SLOPE_STEP, grid[0]), min(bias[axis] + SLOPE_STEP, grid[-1])
        if high - low <= 0:
            raise PredictError(f"{device.role}: no room on the tables' {axis} axis for a slope at {bias[axis]:g} V")
        up = device.at(**{**bias, axis: high}, quantities=quantities)
        down = device.at(**{**bias, axis: low}, quantities=quantities)
        for quantity in quantities:
            found[quantity].append((up[quantity] - down[quantity]) / (high - low))
    return found


def step_covariance(gains):
    """Covariance of the steps, each the gain of a setting less that of the next, from the gains' covariance."""
    difference = np.eye(len(gains))[:-1] - np.eye(len(gains))[1:]
    return difference @ gains @ difference.T


def step_yield(means, covariance, target, band, samples=SAMPLES, seed=SEED, factor=SIGMA_FACTOR):
    """Share of fixed-seed samples of the linear model, every sigma times factor, with every step
    within target +/- band."""
    values, vectors = np.linalg.eigh(np.asarray(covariance) * factor ** 2)
    if values.min() < -1e-12 * max(values.max(), 1e-30):
        raise PredictError("the step covariance is not positive semi-definite")
    root = vectors * np.sqrt(np.clip(values, 0, None))
    normal = np.random.default_rng(seed).standard_normal((samples, len(means)))
    steps = np.asarray(means) + normal @ root.T
    return float(np.mean(np.all(np.abs(steps - target) <= band, axis=1)))


@dataclass
class CornerPrediction:
    corner: Corner
    model: object
    margins: dict
    covariance: np.ndarray = None
    gain_covariance: np.ndarray = None
    yield_share: float = None

    @property
    def settings(self):
        return self.model.settings

    @property
    def steps(self):
        """Each step as the gain bench prints it: a setting's gain less the next one's, or the next one's
        less its own in a block whose gain rises with the setting."""
        gains = [setting.gain_db for setting in self.settings]
        sign = -1 if blocks.of(self.model.sizing).RISING else 1
        return [sign * (gains[s] - gains[s + 1]) for s in range(len(gains) - 1)]


@dataclass
class Prediction:
    sizing: object
    limits: Limits
    corners: dict
    area_um2: float = None

    @property
    def block(self):
        return blocks.of(self.sizing)


def load_design(source):
    if not isinstance(source, (str, Path)):
        return source
    try:
        return design_module.load(source)
    except design_module.DesignError as error:
        raise PredictError(str(error)) from None


def area(sizing):
    """Bounding box of the whole block in um2, from the layout generator; no GDS is written."""
    from .layout import top
    name = blocks.of(sizing).NAME
    width, height = top.bounding_box(top.library(sizing)[name][name])
    return width * height


def predict(design, limits=None, source=None, fit_path=PELGROM, wiring=None, corners=None, mismatch=True, layout=True):
    """Every corner of the limits file (or the named ones): the DC point, gains, steps, bandwidth,
    supply and margins; the step covariance and yield at the mismatch row's corners; the area. The
    block's equations do the work; its limits file is the default."""
    sizing = load_design(design)
    block = blocks.of(sizing)
    limits = limits if isinstance(limits, Limits) else load_limits(limits or block.LIMITS)
    source = source or Source()
    chosen = list(limits.corners) if corners is None else [limits.corner(name) for name in corners]
    for corner in chosen:
        check_corner(corner, limits.path)
    equations = blocks.part(block, "equations")
    found = {}
    for corner in chosen:
        model = equations.solve(sizing, corner, source) if wiring is None else equations.solve(sizing, corner, source, wiring)
        found[corner.name] = CornerPrediction(corner, model, equations.margins(model, sizing))
    if mismatch:
        fit = coefficients(fit_path)
        row = next((spec for spec in limits.specs if spec.get("figure") == "mc.steps_held"), None)
        yield_corners = {corner.name for corner in limits.corners_of(row)} if row else set()
        for name, result in found.items():
            result.gain_covariance = equations.gain_covariance(result.model, sizing, fit)
            result.covariance = step_covariance(result.gain_covariance)
            if name in yield_corners:
                result.yield_share = step_yield(result.steps, result.covariance, block.TARGET_DB, block.BAND_DB)
    return Prediction(sizing, limits, found, area(sizing) if layout else None)


def worst(deviations, order):
    """(corner, step, signed deviation) of the largest deviation from 2 dB in {corner: [deviations]}.
    Deviations that agree to the sweep's printed resolution of 1e-5 dB are a tie, which goes to the
    corner that comes first in order (the limits file's) and then to the lower step."""
    rank = {name: k for k, name in enumerate(order)}
    unknown = [name for name in deviations if name not in rank]
    if unknown:
        raise PredictError(f"corner {unknown[0]} is not in the limits file")
    candidates = [(name, step, value) for name, values in deviations.items() for step, value in enumerate(values)]
    if not candidates:
        raise PredictError("no steps to pick a worst from")
    return min(candidates, key=lambda c: (-round(abs(c[2]) / RESOLUTION_DB), rank[c[0]], c[1]))


def deviations(prediction):
    target = prediction.block.TARGET_DB
    return {name: [step - target for step in result.steps] for name, result in prediction.corners.items()}


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "no limit"


def slack(spec, value):
    """How far a value lies inside its limits (negative outside); larger is better."""
    found = [value - spec["min"]] if "min" in spec else []
    found += [spec["max"] - value] if "max" in spec else []
    return min(found) if found else math.inf


def row_values(prediction, spec):
    """[(value, where)] of every predicted value of a row at its corners."""
    figure = spec.get("figure")
    found = []
    for corner in prediction.limits.corners_of(spec):
        if corner.name not in prediction.corners:
            raise PredictError(f"row {spec['name']}: corner {corner.name} was not predicted")
        result = prediction.corners[corner.name]
        if figure == "gain.step_db":
            found += [(value, f"{corner.name}, step {step}") for step, value in enumerate(result.steps)]
        elif figure == "gain.bw_mhz":
            found += [(setting.bandwidth / 1e6, f"{corner.name}, setting {setting.setting}") for setting in result.settings]
        elif figure == "gain.idd_ma":
            found += [(setting.supply * 1e3, f"{corner.name}, setting {setting.setting}") for setting in result.settings]
        elif figure == prediction.block.LEVEL:
            found.append((prediction.block.level(result.settings[0]), corner.name))
        elif figure == "headroom.sat_margin_mv":
            found += [(value, f"{corner.name}, {device} at setting {setting}") for (setting, device), value in result.margins.items()]
        elif figure == prediction.block.LEVEL_SPREAD:
            if result.gain_covariance is None:
                raise PredictError(f"row {spec['name']}: no gain sigma at {corner.name}")
            found.append((prediction.block.spread(result.gain_covariance[0, 0]), corner.name))
        elif figure == "mc.steps_held":
            if result.yield_share is None:
                raise PredictError(f"row {spec['name']}: no yield at {corner.name}")
            found.append((result.yield_share, corner.name))
        else:
            return None
    return found


def report(prediction):
    lines = [f"prediction of {prediction.sizing.path} against {prediction.limits.path}",
             f"{'row':<13} {'limit':<19} {'predicted':>12}  {'worst at':<44} status"]
    for spec in prediction.limits.specs:
        unit = spec.get("unit", "")
        if str(spec.get("figure", "")).endswith(".area_um2") and prediction.area_um2 is not None:
            values = [(prediction.area_um2, "bounding box")]
        else:
            values = row_values(prediction, spec)
        if not values:
            lines.append(f"{spec['name']:<13} {limit_text(spec):<19} {'':>12}  {'not predicted':<44}")
            continue
        value, where = min(values, key=lambda item: slack(spec, item[0]))
        status = "meets" if slack(spec, value) >= 0 else "fails"
        if spec.get("stretch"):
            status += " (stretch)"
        precision = 4 if unit in ("dB", "mA", "mS", "") else 1
        lines.append(f"{spec['name']:<13} {limit_text(spec):<19} {value:>{12 - len(unit) - 1}.{precision}f} {unit}  {where:<44} {status}")
    order = [corner.name for corner in prediction.limits.corners]
    name, step, deviation = worst(deviations(prediction), order)
    target = prediction.block.TARGET_DB
    lines.append(f"signed worst step: {deviation:+.4f} dB from {target:g} dB ({target + deviation:.4f} dB) at {name}, step {step}")
    mismatch = [result for result in prediction.corners.values() if result.yield_share is not None]
    if mismatch:
        lines.append(f"mismatch yield, every sigma times {SIGMA_FACTOR:g}, {SAMPLES} samples of seed {SEED}:")
        for result in mismatch:
            sigmas = np.sqrt(np.diag(result.covariance))
            gains = np.sqrt(np.diag(result.gain_covariance))
            lines.append(f"  {result.corner.name:<13} {result.yield_share:.5f}   step sigma {' '.join(f'{s:.4f}' for s in sigmas)} dB, "
                         f"gain sigma {' '.join(f'{s:.4f}' for s in gains)} dB")
    return "\n".join(lines) + "\n"


def command(arguments):
    try:
        source = Source(arguments.tables, arguments.design_tables)
        prediction = predict(arguments.design, arguments.limits, source, arguments.pelgrom)
    except PredictError as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print(report(prediction), end="")
    return 0


def add_commands(commands):
    parser = commands.add_parser("predict", help="predict every row of the specification from the device tables")
    parser.add_argument("design")
    parser.add_argument("--limits", help="the limits file (default: the block's)")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--design-tables", default=str(DESIGN_TABLES))
    parser.add_argument("--pelgrom", default=str(PELGROM))
