import bisect
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import design as design_module
from . import lookup, netlist, pelgrom, signals, tables

LIMITS = Path("signoff/fine_vga.limits.toml")
TABLES = Path("build/tables")
DESIGN_TABLES = Path("build/tables/design")
SWITCH_AXES = tables.SWITCH
PELGROM = Path("build/pelgrom.json")
WIRING_F = 140e-15
DRAIN_SHARE = 0.4
SLACK = 1e-9
SETTINGS = design_module.SETTINGS
STEPS = SETTINGS - 1
TARGET_DB = 2.0
RESOLUTION_DB = 1e-5
BAND_DB = 0.3
SIGMA_FACTOR = 1.5
SAMPLES = 100_000
SEED = 20261221
EDGE_DB = 3.0
REFERENCE_HZ = 1e6
HIGHEST_HZ = 1e11
BISECTIONS = 60
ITERATIONS = 50
SLOPE_STEP = 0.02
DB = 20 / math.log(10)
INPUTS = ("m1",) + tuple(f"mc{k}" for k in range(design_module.BRANCHES))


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
    vocm: float
    rload: float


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


def load_limits(path=LIMITS):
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
            params = entry.get("params", {})
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                  float(params["vocm"]), float(params["rload"])))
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


def switch_width(count, unit_w):
    """A group switch's width as the netlist writes it."""
    return float(f"{count * unit_w:g}")


@dataclass
class Group:
    """Units of one group at one setting; unit quantities are those of one unit, switch those of the
    group's switch."""
    name: str
    count: int
    conducting: bool
    vgs: float = 0.0
    vds: float = 0.0
    drop: float = 0.0
    unit: dict = field(default_factory=dict)
    switch: dict = field(default_factory=dict)

    def total(self, quantity):
        return self.count * self.unit[quantity]

    @property
    def margin(self):
        return abs(self.vds) - self.unit["vdsat"]

    @property
    def degeneration(self):
        """The share of a unit's gm and gds left after its group's switch: the switch holds the
        common source node with its conductance against the units' gm + gds + gmbs."""
        if not self.switch:
            return 1.0
        units = self.total("gm") + self.total("gds") + self.total("gmbs")
        return self.switch["gds"] / (self.switch["gds"] + units)


@dataclass
class Setting:
    setting: int
    vg: float
    vout: float
    groups: dict
    gain: float
    bandwidth: float
    supply: float
    capacitance: float

    @property
    def gain_db(self):
        return DB * math.log(self.gain)


class Half:
    """One half of the block at one corner: the DC point, gain, bandwidth and margins of every setting."""

    def __init__(self, sizing, corner, source, wiring=WIRING_F):
        self.sizing, self.corner, self.wiring = sizing, corner, wiring
        self.unit = source.device("nfet", sizing.unit_w, sizing.unit_l, corner, f"{sizing.path}: unit", unit=True)
        self.counts = dict(sizing.groups())
        self.units = {name: self.unit for name in self.counts}
        self.switches = {name: source.device("nfet", switch_width(count, sizing.switch_unit_w), sizing.switch_l, corner,
                                             f"{sizing.path}: switch of {name}")
                         for name, count in self.counts.items()}
        self.bias = source.device("pfet", sizing.bias_w, sizing.bias_l, corner, f"{sizing.path}: bias unit")
        self.reference = self._reference()
        self.settings = [self._setting(setting) for setting in range(SETTINGS)]

    def _reference(self):
        """MR: the diode that carries the reference current."""
        iref = self.sizing.iref_ua * 1e-6
        low, high = 0.05, self.bias.top("vds")
        if self.bias.current(high, high) < iref:
            raise PredictError(f"{self.corner.name}: MR can't carry {self.sizing.iref_ua:g} uA within the tables' {high:g} V")
        vsg = brentq(lambda v: self.bias.current(v, v) - iref, low, high, xtol=1e-12)
        return Group("mr", 1, True, vsg, vsg, unit=self.bias.at(vsg, vsg))

    def _drop(self, name, vg, vd):
        """A group's switch drop: its units at VGS = vg - drop and VSB = drop carry what its switch
        passes at VDS = drop with its gate on vdd."""
        count, switch, vdd = self.counts[name], self.switches[name], self.corner.vdd
        unit = self.units[name]
        top = min(unit.top("vsb"), switch.top("vds"), vg)

        def excess(drop):
            return count * unit.current(vg - drop, vd - drop, drop) - switch.current(vdd, drop)

        if excess(top) > 0:
            raise DropOffTable(f"{self.corner.name}: the switch drop of {name} exceeds {top:g} V, the end of the unit's VSB axis "
                               "or the switch's VDS axis")
        return brentq(excess, 0.0, top, xtol=1e-12)

    @staticmethod
    def conducting(setting):
        return INPUTS[:setting + 1]

    def _input(self, setting, vg):
        total = 0.0
        for name in self.conducting(setting):
            drop = self._drop(name, vg, vg)
            total += self.counts[name] * self.units[name].current(vg - drop, vg - drop, drop)
        return total

    def _gate(self, setting):
        vdd, vsg, mb = self.corner.vdd, self.reference.vgs, self.sizing.mb_units

        def excess(vg):
            return self._input(setting, vg) - mb * self.bias.current(vsg, vdd - vg)

        # A high end whose switch drops leave the tables is moved down to the edge where they fit.
        low, high = max(0.05, vdd - self.bias.top("vds")), min(vdd, self.unit.top("vds"))
        try:
            top = excess(high)
        except DropOffTable:
            fits = low
            for _ in range(BISECTIONS):
                middle = (fits + high) / 2
                try:
                    excess(middle)
                    fits = middle
                except DropOffTable:
                    high = middle
            high = fits
            top = excess(high)
        if excess(low) > 0 or top < 0:
            raise PredictError(f"{self.corner.name}: no input node voltage between {low:g} and {high:g} V balances MB at setting {setting}")
        return brentq(excess, low, high, xtol=1e-12)

    def _setting(self, setting):
        corner, vdd, vsg = self.corner, self.corner.vdd, self.reference.vgs
        vg = self._gate(setting)
        groups = {}

        # input units
        for name in INPUTS:
            count = self.counts[name]
            if name in self.conducting(setting):
                drop = self._drop(name, vg, vg)
                groups[name] = Group(name, count, True, vg - drop, vg - drop, drop, self.units[name].at(vg - drop, vg - drop, drop),
                                     self.switches[name].at(vdd, drop))
            else:
                floating, unit = self.off_unit(name, vg)
                groups[name] = Group(name, count, False, vg - floating, vg - floating, floating, unit)

        # output at its own drain voltage
        vout = corner.vocm
        for _ in range(ITERATIONS):
            drop = self._drop("m2", vg, vout)
            moved = corner.vocm - corner.rload * self.counts["m2"] * self.units["m2"].current(vg - drop, vout - drop, drop)
            if abs(moved - vout) < 1e-12:
                break
            vout = moved
        else:
            raise PredictError(f"{corner.name}: the output voltage does not settle at setting {setting}")
        groups["m2"] = Group("m2", self.counts["m2"], True, vg - drop, vout - drop, drop, self.units["m2"].at(vg - drop, vout - drop, drop),
                             self.switches["m2"].at(vdd, drop))

        # bias devices
        groups["mb"] = Group("mb", self.sizing.mb_units, True, vsg, vdd - vg, unit=self.bias.at(vsg, vdd - vg))
        groups["mr"] = self.reference

        capacitance = self.capacitance(groups)
        supply = self.sizing.iref_ua * 1e-6 + 2 * groups["mb"].total("id")
        return Setting(setting, vg, vout, groups, self.gain(groups), self.bandwidth(groups, capacitance), supply, capacitance)

    def off_unit(self, name, vg):
        """A unit of an unasserted branch: its source floats to where the group's units pass what the
        switch, gate at 0 V, leaks. Where the units still pass more with the source at the top of the
        unit's VSB axis or of the switch's VDS axis, the unit is looked up there."""
        unit, switch, count = self.units[name], self.switches[name], self.counts[name]
        top = min(vg, unit.top("vsb"), switch.top("vds"))

        def excess(source):
            return count * unit.current(vg - source, vg - source, source) - switch.current(0.0, source)

        source = top if excess(top) > 0 else brentq(excess, 0.0, top, xtol=1e-9)
        return source, unit.at(vg - source, vg - source, source)

    @staticmethod
    def gain(groups):
        """gm of M2 over the sum of gm and gds of the conducting input units and gds of MB, each
        group's gm and gds degenerated by its switch."""
        load = groups["mb"].total("gds")
        for name in INPUTS:
            group = groups[name]
            if group.conducting:
                load += (group.total("gm") + group.total("gds")) * group.degeneration
        output = groups["m2"]
        return output.total("gm") * output.degeneration / load

    @staticmethod
    def junction(device, vds, vsb=0.0):
        """A drain's junction capacitance: the table's cdb with the channel off, where it holds no intrinsic part."""
        return device.at(0.0, vds, vsb, ("cdb",))["cdb"]

    def capacitance(self, groups):
        """Capacitance on g. A diode unit's drain takes back 40% of its channel charge (the kit's
        charge partition, xpart = 0), so it adds its gate capacitance less that share and its drain
        junction; M2 adds its whole gate, MB its drain, an off unit its gate and drain, and the
        wiring its allowance."""
        total = self.wiring
        for name in INPUTS:
            group, unit = groups[name], groups[name].unit
            if group.conducting:
                channel = unit["cgs"] - unit["cgd"]
                total += group.count * (unit["cgg"] - unit["cgd"] - DRAIN_SHARE * channel + self.junction(self.unit, group.vds, group.drop))
            else:
                total += group.count * (unit["cgg"] - unit["cgd"] + unit["cdb"])
        bias = groups["mb"]
        total += groups["m2"].total("cgg") + bias.count * (self.junction(self.bias, bias.vds) + bias.unit["cgd"])
        return total

    def bandwidth(self, groups, capacitance):
        """-3 dB frequency of the output current, from the nodal equations of g, the output and the
        source node of every conducting group."""
        conducting = [name for name in INPUTS + ("m2",) if groups[name].conducting]
        nodes = ["g", "out"] + conducting
        index = {name: k for k, name in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        capacitances = np.zeros((len(nodes), len(nodes)))
        g, out = index["g"], index["out"]
        conductance[out, out] += 1 / self.corner.rload
        conductance[g, g] += groups["mb"].total("gds")
        capacitances[g, g] += capacitance

        # units and switches
        for name in conducting:
            group, source = groups[name], index[name]
            drain = out if name == "m2" else g
            gm, gds, gmbs = group.total("gm"), group.total("gds"), group.total("gmbs")
            for row, sign in ((drain, 1), (source, -1)):
                conductance[row, g] += sign * gm
                conductance[row, drain] += sign * gds
                conductance[row, source] -= sign * (gm + gds + gmbs)
            conductance[source, source] += group.switch["gds"]

        # M2's drain takes its share of the channel charge that g moves
        output = groups["m2"]
        channel = output.total("cgs") - output.total("cgd")
        capacitances[out, g] -= DRAIN_SHARE * channel + output.total("cgd")
        capacitances[out, out] += output.total("cgd") + output.count * self.junction(self.unit, output.vds, output.drop)
        excitation = np.zeros(len(nodes), dtype=complex)
        excitation[g] = 1.0

        def response(frequency):
            voltages = np.linalg.solve(conductance + 2j * math.pi * frequency * capacitances, excitation)
            return abs(voltages[out]) / self.corner.rload

        edge = response(REFERENCE_HZ) * 10 ** (-EDGE_DB / 20)
        low, high = REFERENCE_HZ, HIGHEST_HZ
        if response(high) > edge:
            raise PredictError(f"{self.corner.name}: the gain does not fall by {EDGE_DB:g} dB below {high:g} Hz")
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if response(middle) > edge:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


def design_geometries(sizings):
    """{device: [(w, l)]} of the designs' switches and bias units that are not geometries of the grid."""
    grid = set(tables.GEOMETRIES)
    found = {"nfet": set(), "pfet": set()}
    for sizing in sizings:
        for _, count in sizing.groups():
            found["nfet"].add((switch_width(count, sizing.switch_unit_w), sizing.switch_l))
        found["pfet"].add((sizing.bias_w, sizing.bias_l))
    return {device: sorted(geometry for geometry in geometries if geometry not in grid) for device, geometries in found.items()}


def signal_devices(sizing):
    """Schematic path of every device of the rendered netlist, as the headroom bench names them."""
    try:
        devices = netlist.flatten(netlist.render(sizing, sizing.path), "fine_vga", sizing.path)
    except netlist.NetlistError as error:
        raise PredictError(str(error)) from None
    return ["/".join(device[0]) for device in devices]


def margins(settings, devices):
    """{(setting, device): abs(vds) - vdsat in mV} of every signal device of every setting."""
    found = {}
    for setting in settings:
        for path in devices:
            if signals.excluded(path, setting.setting) is None:
                found[(setting.setting, path)] = setting.groups[signals.group(path)].margin * 1e3
    return found


def area(sizing):
    """Bounding box of the whole block in um2, from the layout generator; no GDS is written."""
    from .layout import block, top
    cells = top.library(sizing)
    width, height = top.bounding_box(cells[block.NAME][block.NAME])
    return width * height


def coefficients(path=PELGROM):
    try:
        return pelgrom.load(path)
    except pelgrom.PelgromError as error:
        raise PredictError(str(error)) from None


def variables(sizing, fit):
    """Names and variances of the mismatch variables: per half and group the sums of its units'
    threshold shifts (V) and current-factor shifts (relative), and the shifts of MR."""
    unit = (pelgrom.sigma_vt("nfet", sizing.unit_w, sizing.unit_l, fit["nfet"].a_vt) / 1e3,
            pelgrom.sigma_beta(sizing.unit_w, sizing.unit_l, fit["nfet"].a_beta) / 100)
    bias = (pelgrom.sigma_vt("pfet", sizing.bias_w, sizing.bias_l, fit["pfet"].a_vt) / 1e3,
            pelgrom.sigma_beta(sizing.bias_w, sizing.bias_l, fit["pfet"].a_beta) / 100)
    names, variances = [], []
    counts = dict(sizing.groups(), mb=sizing.mb_units)
    for side in netlist.HALVES:
        for name, count in counts.items():
            sigma = bias if name == "mb" else unit
            for kind, value in zip(("vt", "beta"), sigma):
                names.append((side, name, kind))
                variances.append(count * float(value) ** 2)
    for kind, value in zip(("vt", "beta"), bias):
        names.append(("", "mr", kind))
        variances.append(float(value) ** 2)
    return names, np.array(variances)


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


def relative_gains(model, names, side):
    """[setting, variable]: the relative change of the small-signal current gain of one half for a unit
    change of each variable, gm(M2) D(M2) over the sum of (gm + gds) D of the conducting input units
    and gds of MB, linearised about each setting's DC point.

    A group's shifts move g, which the MB current holds, and the group's own source node, which its
    switch holds. Every unit's gm, gds and gmbs follow the VGS, VDS and VSB that the two nodes leave
    it, by the tables' slopes, and each group's D follows its units and its switch."""
    index = {name: k for k, name in enumerate(names)}
    count = len(names)
    rows = np.zeros((SETTINGS, count))
    for setting in model.settings:
        groups = setting.groups
        conducting = [name for name in INPUTS if groups[name].conducting]

        def shifts(name):
            """Per-unit threshold and current-factor shifts of a group, per unit of each variable."""
            threshold, factor = np.zeros(count), np.zeros(count)
            threshold[index[(side, name, "vt")]] = 1 / groups[name].count
            factor[index[(side, name, "beta")]] = 1 / groups[name].count
            return threshold, factor

        # dc point of g
        bias, reference = groups["mb"], groups["mr"]
        common = np.zeros(count)
        common[index[("", "mr", "vt")]] = 1.0
        common[index[("", "mr", "beta")]] = -reference.unit["id"] / reference.unit["gm"]
        bias_vt, bias_beta = shifts("mb")
        bias_gate = common - bias_vt
        source = bias.count * (bias.unit["gm"] * bias_gate + bias.unit["id"] * bias_beta)
        admittance = bias.total("gds")
        for name in conducting:
            group = groups[name]
            threshold, factor = shifts(name)
            source -= group.degeneration * group.count * (group.unit["id"] * factor - group.unit["gm"] * threshold)
            admittance += group.degeneration * (group.total("gm") + group.total("gds"))
        moved = source / admittance

        # output node
        output = groups["m2"]
        threshold, factor = shifts("m2")
        drive = output.unit["id"] * factor + output.unit["gm"] * (moved - threshold)
        swing = output.degeneration * output.count * model.corner.rload
        out = -swing * drive / (1 + swing * output.unit["gds"])

        def small_signal(name, drain):
            """Changes of a unit's gm, gds and gmbs, and of its group's D."""
            group = groups[name]
            threshold, factor = shifts(name)
            unit = group.unit
            total = unit["gm"] + unit["gds"] + unit["gmbs"]
            node = (1 - group.degeneration) / total * (unit["id"] * factor + unit["gm"] * (moved - threshold) + unit["gds"] * drain)
            change = {}
            for quantity, (by_vgs, by_vds, by_vsb) in partials(model.unit, group.vgs, group.vds, group.drop).items():
                change[quantity] = (unit[quantity] * factor + by_vgs * (moved - node - threshold) + by_vds * (drain - node)
                                    + by_vsb * node)
            switch = partials(model.switches[name], model.corner.vdd, group.drop, 0.0, ("gds",))["gds"][1] * node
            spread = change["gm"] + change["gds"] + change["gmbs"]
            share = group.degeneration * (1 - group.degeneration) * (switch / group.switch["gds"] - spread / total)
            return change, share

        # small-signal gain
        change, share = small_signal("m2", out)
        numerator = change["gm"] / output.unit["gm"] + share / output.degeneration
        load = bias.total("gds")
        by_vgs, by_vds, _ = partials(model.bias, bias.vgs, bias.vds, 0.0, ("gds",))["gds"]
        varied = bias.count * (bias.unit["gds"] * bias_beta + by_vgs * bias_gate - by_vds * moved)
        for name in conducting:
            group = groups[name]
            change, share = small_signal(name, moved)
            conductance = group.unit["gm"] + group.unit["gds"]
            load += group.count * conductance * group.degeneration
            varied += group.count * ((change["gm"] + change["gds"]) * group.degeneration + conductance * share)
        rows[setting.setting] = numerator - varied / load
    return rows


def gain_covariance(model, sizing, fit):
    """Covariance of the gains of every setting (dB^2) of the differential gain, the mean of the two halves."""
    names, variances = variables(sizing, fit)
    gains = DB * sum(relative_gains(model, names, side) for side in netlist.HALVES) / len(netlist.HALVES)
    return gains @ np.diag(variances) @ gains.T


def step_covariance(gains):
    """Covariance of the steps, each the gain of a setting less that of the next, from the gains' covariance."""
    difference = np.eye(len(gains))[:-1] - np.eye(len(gains))[1:]
    return difference @ gains @ difference.T


def step_yield(means, covariance, samples=SAMPLES, seed=SEED, factor=SIGMA_FACTOR, band=BAND_DB):
    """Share of fixed-seed samples of the linear model, every sigma times factor, with every step
    within TARGET_DB +/- band."""
    values, vectors = np.linalg.eigh(np.asarray(covariance) * factor ** 2)
    if values.min() < -1e-12 * max(values.max(), 1e-30):
        raise PredictError("the step covariance is not positive semi-definite")
    root = vectors * np.sqrt(np.clip(values, 0, None))
    normal = np.random.default_rng(seed).standard_normal((samples, len(means)))
    steps = np.asarray(means) + normal @ root.T
    return float(np.mean(np.all(np.abs(steps - TARGET_DB) <= band, axis=1)))


@dataclass
class CornerPrediction:
    corner: Corner
    model: Half
    margins: dict
    covariance: np.ndarray = None
    gain_covariance: np.ndarray = None
    yield_share: float = None

    @property
    def settings(self):
        return self.model.settings

    @property
    def steps(self):
        gains = [setting.gain_db for setting in self.settings]
        return [gains[s] - gains[s + 1] for s in range(STEPS)]


@dataclass
class Prediction:
    sizing: design_module.Design
    limits: Limits
    corners: dict
    area_um2: float = None


def load_design(source):
    if isinstance(source, design_module.Design):
        return source
    try:
        return design_module.load(source)
    except design_module.DesignError as error:
        raise PredictError(str(error)) from None


def predict(design, limits=LIMITS, source=None, fit_path=PELGROM, wiring=WIRING_F, corners=None, mismatch=True, layout=True):
    """Every corner of the limits file (or the named ones): the DC point, gains, steps, bandwidth,
    supply and margins; the step covariance and yield at the mismatch row's corners; the area."""
    sizing = load_design(design)
    limits = limits if isinstance(limits, Limits) else load_limits(limits)
    source = source or Source()
    chosen = list(limits.corners) if corners is None else [limits.corner(name) for name in corners]
    for corner in chosen:
        check_corner(corner, limits.path)
    devices = signal_devices(sizing)
    found = {}
    for corner in chosen:
        model = Half(sizing, corner, source, wiring)
        found[corner.name] = CornerPrediction(corner, model, margins(model.settings, devices))
    if mismatch:
        fit = coefficients(fit_path)
        row = next((spec for spec in limits.specs if spec.get("figure") == "mc.steps_held"), None)
        yield_corners = {corner.name for corner in limits.corners_of(row)} if row else set()
        for name, result in found.items():
            result.gain_covariance = gain_covariance(result.model, sizing, fit)
            result.covariance = step_covariance(result.gain_covariance)
            if name in yield_corners:
                result.yield_share = step_yield(result.steps, result.covariance)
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
    return {name: [step - TARGET_DB for step in result.steps] for name, result in prediction.corners.items()}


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
        elif figure == "gain.gain0_db":
            found.append((result.settings[0].gain_db, corner.name))
        elif figure == "headroom.sat_margin_mv":
            found += [(value, f"{corner.name}, {device} at setting {setting}") for (setting, device), value in result.margins.items()]
        elif figure == "mc.gain0_db":
            if result.gain_covariance is None:
                raise PredictError(f"row {spec['name']}: no gain sigma at {corner.name}")
            found.append((math.sqrt(result.gain_covariance[0, 0]), corner.name))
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
        precision = 4 if unit in ("dB", "mA", "") else 1
        lines.append(f"{spec['name']:<13} {limit_text(spec):<19} {value:>{12 - len(unit) - 1}.{precision}f} {unit}  {where:<44} {status}")
    order = [corner.name for corner in prediction.limits.corners]
    name, step, deviation = worst(deviations(prediction), order)
    lines.append(f"signed worst step: {deviation:+.4f} dB from {TARGET_DB:g} dB ({TARGET_DB + deviation:.4f} dB) at {name}, step {step}")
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
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--design-tables", default=str(DESIGN_TABLES))
    parser.add_argument("--pelgrom", default=str(PELGROM))
