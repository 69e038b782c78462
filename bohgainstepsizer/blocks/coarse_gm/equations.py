import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bohgainstepsizer import pelgrom, predict, tables
from bohgainstepsizer.predict import DB, PredictError, edge_frequency, partials

from . import NAME, UNITS
from . import devices as block_devices
from . import signal
from .design import SETTINGS

# Calibrated once, on each output node, so that the least predicted bandwidth (fs_low_cold, setting 3) is the
# signed-off 258.5 MHz of the extracted block; without it the prediction is 358 MHz against the schematic's 361 MHz.
WIRING_F = 272.4e-15
ITERATIONS = 50
LOWEST_V = 0.02
# The tail sits 0.1 V to 0.15 V above its knee, where the main tables' drain points lie 0.2 V apart, so the
# block's design tables take 10 mV of gate and 50 mV of drain.
AXES = {"vgs": np.round(np.arange(199) * 0.01, 6), "vds": np.round(np.arange(37) * 0.05, 6), "vsb": tables.VSB}
ROLES = ("m1", "m2", "m3", "m4", "m5")
COMMON = ("mr", "mb", "md")
KINDS = ("vt", "beta")
HINT = f"make design-tables BLOCK={NAME} writes them"
_design_tables = {}


def block_source(source):
    """Where the block's geometries are looked up: the grid's in the main tables, any other in the design
    tables of its own folder, whose axes differ from those of the fine VGA's switches."""
    folder = Path(source.design.folder) / NAME
    if str(folder) not in _design_tables:
        _design_tables[str(folder)] = predict.Tables(folder, HINT)
    return predict.Source(source.main, _design_tables[str(folder)])


def geometries(sizing):
    """{device: {(w, l)}} of every geometry that the equations look up."""
    reference, cell = sizing.reference, sizing.bias_cell
    return {"nfet": {(sizing.tail.w, sizing.tail.l), (sizing.input.w, sizing.input.l), (cell.sink_w, cell.sink_l)},
            "pfet": {(sizing.load.w, sizing.load.l), (reference.w, reference.l), (cell.w, cell.l)}}


def design_geometries(sizings):
    """{device: [(w, l)]} of the designs' geometries that are not geometries of the grid."""
    grid = set(tables.GEOMETRIES)
    found = {"nfet": set(), "pfet": set()}
    for sizing in sizings:
        for device, wanted in geometries(sizing).items():
            found[device] |= wanted
    return {device: sorted(geometry for geometry in wanted if geometry not in grid) for device, wanted in found.items()}


@dataclass
class Group:
    """Instances of one device in parallel at one DC point; unit holds one instance's quantities, and a
    pfet's voltages are magnitudes as in the tables."""
    count: int
    vgs: float
    vds: float
    vsb: float = 0.0
    unit: dict = field(default_factory=dict)

    def total(self, quantity):
        return self.count * self.unit[quantity]

    @property
    def margin(self):
        return self.vds - self.unit["vdsat"]


@dataclass
class Setting:
    setting: int
    units: int
    tail: float
    vout: float
    groups: dict
    off: dict
    gain: float
    bandwidth: float
    supply: float
    capacitance: dict

    @property
    def gain_db(self):
        return DB * math.log(self.gain)

    @property
    def unit_gm(self):
        return self.groups["m1"].total("gm")

    @property
    def conductance(self):
        """The output conductance of one side of one unit that is on."""
        return self.groups["m1"].total("gds") + self.groups["m3"].total("gds")


def root(excess, low, high, what):
    try:
        found, report = brentq(excess, low, high, xtol=1e-12, full_output=True, disp=False)
    except ValueError:
        raise PredictError(f"{what}: no solution between {low:g} and {high:g} V") from None
    if not report.converged:
        raise PredictError(f"{what}: the solve did not converge")
    return found


class Stage:
    """The block at one corner: the bias, and the DC point, transconductance, bandwidth, supply and
    margins of one unit at every setting."""

    def __init__(self, sizing, corner, source, wiring=WIRING_F):
        self.sizing, self.corner, self.wiring = sizing, corner, wiring
        found = block_source(source)
        where = sizing.path
        self.tail = found.device("nfet", sizing.tail.w, sizing.tail.l, corner, f"{where}: tail")
        self.pair = found.device("nfet", sizing.input.w, sizing.input.l, corner, f"{where}: input")
        self.load = found.device("pfet", sizing.load.w, sizing.load.l, corner, f"{where}: load")
        self.mirror = found.device("pfet", sizing.reference.w, sizing.reference.l, corner, f"{where}: reference")
        cell = sizing.bias_cell
        self.cell_mirror = found.device("pfet", cell.w, cell.l, corner, f"{where}: bias_cell")
        self.sink = found.device("nfet", cell.sink_w, cell.sink_l, corner, f"{where}: bias_cell sink")
        self.vicm, self.rload = corner.param("vicm"), corner.rload
        self.rsrc = corner.param("rsrc")
        self._bias()
        self.settings = [self._setting(setting) for setting in range(SETTINGS)]

    def _diode(self, device, current, what):
        high = min(device.top("vgs"), device.top("vds"), self.corner.vdd)
        if device.current(high, high) < current:
            raise PredictError(f"{self.corner.name}: {what} can't carry {current * 1e6:g} uA within {high:g} V")
        return root(lambda v: device.current(v, v) - current, LOWEST_V, high, f"{self.corner.name}: {what}")

    def _bias(self):
        """MR on iref, MB into the diode MD that sets vbn, and the bias cell's PMOS diode that sets vbp."""
        reference, cell, vdd = self.sizing.reference, self.sizing.bias_cell, self.corner.vdd
        vsg = self._diode(self.mirror, reference.iref_ua * 1e-6 / reference.mr_units, "MR")
        self.mr = Group(reference.mr_units, vsg, vsg, unit=self.mirror.at(vsg, vsg))

        def excess(vbn):
            return reference.md_instances * self.tail.current(vbn, vbn) - reference.mb_units * self.mirror.current(vsg, vdd - vbn)

        low, high = max(LOWEST_V, vdd - self.mirror.top("vds")), min(self.tail.top("vgs"), self.tail.top("vds"), vdd - LOWEST_V)
        vbn = root(excess, low, high, f"{self.corner.name}: MD against MB")
        self.vbn = vbn
        self.mb = Group(reference.mb_units, vsg, vdd - vbn, unit=self.mirror.at(vsg, vdd - vbn))
        self.md = Group(reference.md_instances, vbn, vbn, unit=self.tail.at(vbn, vbn))
        self.vsg_load = self._load_gate()
        self.vbp = vdd - self.vsg_load

    def _load_gate(self):
        """vbp of the benches' bias cell: its own MR on its reference, its MB into the diode MN, and MS, at vbp,
        drawing from the PMOS diode of the load's geometry what the ratios give less what its drain voltage takes."""
        cell, vdd, loads = self.sizing.bias_cell, self.corner.vdd, self.sizing.load.instances
        vsg = self._diode(self.cell_mirror, cell.iref_ua * 1e-6 / cell.mr_units, "the bias cell's MR")

        def sink(vnb):
            return cell.mn_instances * self.sink.current(vnb, vnb) - cell.mb_units * self.cell_mirror.current(vsg, vdd - vnb)

        low, high = max(LOWEST_V, vdd - self.cell_mirror.top("vds")), min(self.sink.top("vgs"), self.sink.top("vds"), vdd - LOWEST_V)
        vnb = root(sink, low, high, f"{self.corner.name}: the bias cell's MN against its MB")

        def excess(vbp):
            return loads * self.load.current(vdd - vbp, vdd - vbp) - cell.ms_instances * self.sink.current(vnb, vbp)

        low, high = max(LOWEST_V, vdd - min(self.load.top("vgs"), self.load.top("vds"))), min(self.sink.top("vds"), vdd - LOWEST_V)
        return vdd - root(excess, low, high, f"{self.corner.name}: the bias cell's PMOS diode against its MS")

    def _pair(self, tail, vout):
        """The current of one input device with its source on the tail node."""
        return self.sizing.input.instances * self.pair.current(self.vicm - tail, vout - tail, tail)

    def _tail_node(self, vout):
        """The tail node where the pair passes the tail's current."""
        instances = self.sizing.tail.instances
        top = min(self.vicm, vout, self.pair.top("vsb"), self.tail.top("vds"))

        def excess(tail):
            return 2 * self._pair(tail, vout) - instances * self.tail.current(self.vbn, tail)

        if excess(top) > 0:
            raise PredictError(f"{self.corner.name}: the pair passes more than the tail even with the tail node at {top:g} V, "
                               "the end of the tables' VSB axis or of the input common mode")
        return root(excess, 0.0, top, f"{self.corner.name}: the tail node")

    def _load_current(self, vout):
        return self.sizing.load.instances * self.load.current(self.vsg_load, self.corner.vdd - vout)

    def _off_source(self, vout):
        """The tail node of a unit that is off: its tail, gate on vss, leaks what the pair passes there. Where
        the pair still passes more at the top of the tables' VSB axis, the node is taken there."""
        instances = self.sizing.tail.instances
        top = min(self.vicm, vout, self.pair.top("vsb"))

        def excess(source):
            return 2 * self._pair(source, vout) - instances * self.tail.current(0.0, source)

        return top if excess(top) > 0 else root(excess, 0.0, top, f"{self.corner.name}: the source of a unit that is off")

    def _setting(self, setting):
        corner, sizing, vdd = self.corner, self.sizing, self.corner.vdd
        units = sizing.units_on(setting)

        # output level
        vout = corner.vocm
        for _ in range(ITERATIONS):
            tail = self._tail_node(vout)
            moved = corner.vocm + self.rload * units * (self._load_current(vout) - self._pair(tail, vout))
            if abs(moved - vout) < 1e-12:
                break
            vout = moved
        else:
            raise PredictError(f"{corner.name}: the output level does not settle at setting {setting}")
        tail = self._tail_node(vout)

        # devices of a unit that is on
        pair = Group(sizing.input.instances, self.vicm - tail, vout - tail, tail, self.pair.at(self.vicm - tail, vout - tail, tail))
        load = Group(sizing.load.instances, self.vsg_load, vdd - vout, unit=self.load.at(self.vsg_load, vdd - vout))
        groups = {"m1": pair, "m2": pair, "m3": load, "m4": load,
                  "m5": Group(sizing.tail.instances, self.vbn, tail, unit=self.tail.at(self.vbn, tail)),
                  "mr": self.mr, "mb": self.mb, "md": self.md}

        # devices of a unit that is off
        source = self._off_source(vout)
        off = {"m1": Group(sizing.input.instances, self.vicm - source, vout - source, source,
                           self.pair.at(self.vicm - source, vout - source, source)),
               "m3": Group(sizing.load.instances, 0.0, vdd - vout, unit=self.load.at(0.0, vdd - vout))}

        gm, conductance = units * pair.total("gm"), units * (pair.total("gds") + load.total("gds"))
        gain = gm / (1 + self.rload * conductance)
        capacitance = self.capacitance(groups, off, units)
        supply = sizing.reference.iref_ua * 1e-6 + self.mb.total("id") + 2 * units * load.total("id")
        return Setting(setting, units, tail, vout, groups, off, gain, self.bandwidth(gm, conductance, capacitance), supply,
                       capacitance)

    @staticmethod
    def junction(device, group):
        """A drain's junction capacitance: the table's cdb with the channel off, where it holds no intrinsic part."""
        return group.count * device.at(0.0, group.vds, group.vsb, ("cdb",))["cdb"]

    def capacitance(self, groups, off, units):
        """{node: F} of one side: the input's gates against ground and against the output, and the output's
        drain junctions, the loads' gate-drain capacitance and the wiring allowance. Both tail nodes are
        grounds under balanced drive."""
        found = {"input": 0.0, "miller": 0.0, "output": self.wiring}
        for count, pair, load in ((units, groups["m1"], groups["m3"]), (UNITS - units, off["m1"], off["m3"])):
            found["input"] += count * (pair.total("cgg") - pair.total("cgd"))
            found["miller"] += count * pair.total("cgd")
            found["output"] += count * (self.junction(self.pair, pair) + self.junction(self.load, load) + load.total("cgd"))
        return found

    def bandwidth(self, gm, conductance, capacitance):
        """-3 dB frequency of the output current, from the nodal equations of the input and the output."""
        source, load = 1 / self.rsrc, 1 / self.rload

        def response(frequency):
            s = 2j * math.pi * frequency
            matrix = np.array([[source + s * (capacitance["input"] + capacitance["miller"]), -s * capacitance["miller"]],
                               [gm - s * capacitance["miller"], conductance + load + s * (capacitance["miller"] + capacitance["output"])]])
            return abs(np.linalg.solve(matrix, np.array([source, 0.0]))[1]) * load

        return edge_frequency(response, self.corner.name, "transconductance")


def solve(sizing, corner, source, wiring=WIRING_F):
    """The block at a corner, every setting solved."""
    return Stage(sizing, corner, source, wiring)


def role(path):
    """The group of a device path: m1 to m5 of a unit, or mr, mb and md of the bias."""
    name = path.lower().split("/")[-1][1:]
    return name.split("_")[0]


def margins(stage, sizing):
    """{(setting, device): vds - vdsat in mV} of every signal device of every setting."""
    found = {}
    paths = [device.path for device in block_devices(sizing) if device.path]
    for setting in stage.settings:
        for path in paths:
            if signal(path, setting.setting) is None:
                found[(setting.setting, path)] = setting.groups[role(path)].margin * 1e3
    return found


def variables(sizing, fit):
    """Names and variances of the mismatch variables: each unit's tail, input devices and loads, and MR, MB
    and MD, each the mean threshold shift (V) and current-factor shift (relative) of its instances."""
    reference = sizing.reference
    sizes = {"m5": ("nfet", sizing.tail), "m1": ("nfet", sizing.input), "m2": ("nfet", sizing.input),
             "m3": ("pfet", sizing.load), "m4": ("pfet", sizing.load)}
    counts = {"mr": reference.mr_units, "mb": reference.mb_units, "md": reference.md_instances}

    def sigmas(device, w, l):
        return (pelgrom.sigma_vt(device, w, l, fit[device].a_vt) / 1e3, pelgrom.sigma_beta(w, l, fit[device].a_beta) / 100)

    names, variances = [], []
    for unit in range(UNITS):
        for name in ROLES:
            device, size = sizes[name]
            for kind, sigma in zip(KINDS, sigmas(device, size.w, size.l)):
                names.append((name, unit, kind))
                variances.append(float(sigma) ** 2 / size.instances)
    for name in COMMON:
        device, w, l = ("nfet", sizing.tail.w, sizing.tail.l) if name == "md" else ("pfet", reference.w, reference.l)
        for kind, sigma in zip(KINDS, sigmas(device, w, l)):
            names.append((name, None, kind))
            variances.append(float(sigma) ** 2 / counts[name])
    return names, np.array(variances)


def shifts(names, name, unit=None):
    """The threshold and current-factor shifts of one group per unit of each variable."""
    threshold, factor = np.zeros(len(names)), np.zeros(len(names))
    for index, key in enumerate(names):
        if key[0] == name and key[1] == unit:
            (threshold if key[2] == "vt" else factor)[index] = 1.0
    return threshold, factor


def bias_gate(stage, names):
    """The change of vbn per unit of each variable: MR's source-gate voltage on iref, MB's current into MD."""
    mr, mb, md = stage.mr, stage.mb, stage.md
    threshold, factor = shifts(names, "mr")
    gate = (mr.total("gm") * threshold - mr.total("id") * factor) / (mr.total("gm") + mr.total("gds"))
    threshold, factor = shifts(names, "mb")
    source = mb.total("gm") * (gate - threshold) + mb.total("id") * factor
    threshold, factor = shifts(names, "md")
    source += md.total("gm") * threshold - md.total("id") * factor
    return source / (md.total("gm") + md.total("gds") + mb.total("gds"))


def relative_gains(stage, names):
    """[setting, variable]: the relative change of each setting's transconductance per unit of each
    variable, linearised about each setting's DC point.

    Each unit that is on has its own tail node, which its pair and tail hold, and the units share the two
    output nodes, which rload and every load and input device hold. The shifts move the nodes; each input
    device's gm and gds and each load's gds follow by the tables' slopes. A unit's transconductance is the
    mean of its two input devices' gm, and the output conductance the mean of the two sides'."""
    count = len(names)
    vbn = bias_gate(stage, names)
    rows = np.zeros((SETTINGS, count))
    for setting in stage.settings:
        groups, units = setting.groups, setting.units
        pair, load, tail = groups["m1"], groups["m3"], groups["m5"]
        held = pair.total("gm") + pair.total("gds") + pair.total("gmbs")
        pair_slopes = {quantity: np.array(values) * pair.count
                       for quantity, values in partials(stage.pair, pair.vgs, pair.vds, pair.vsb, ("gm", "gds")).items()}
        load_slopes = np.array(partials(stage.load, load.vgs, load.vds, 0.0, ("gds",))["gds"]) * load.count

        # tail nodes, then outn and outp
        size = units + 2
        matrix, sources = np.zeros((size, size)), np.zeros((size, count))
        outn, outp = units, units + 1
        drive = {}
        for unit in range(units):
            for name in ROLES:
                threshold, factor = shifts(names, name, unit)
                group = groups[name]
                drive[(name, unit)] = (threshold, factor, group.total("id") * factor - group.total("gm") * threshold)
            tail_drive = drive[("m5", unit)][2] + tail.total("gm") * vbn
            matrix[unit, unit] = -2 * held - tail.total("gds")
            matrix[unit, outn] = matrix[unit, outp] = pair.total("gds")
            sources[unit] = tail_drive - drive[("m1", unit)][2] - drive[("m2", unit)][2]
            for side, input_name, load_name in ((outn, "m1", "m3"), (outp, "m2", "m4")):
                matrix[side, unit] = -held
                sources[side] += drive[(load_name, unit)][2] - drive[(input_name, unit)][2]
        for side in (outn, outp):
            matrix[side, side] = 1 / stage.rload + units * (pair.total("gds") + load.total("gds"))
        moved = np.linalg.solve(matrix, sources)

        # small-signal changes
        gm_change, gds_change = np.zeros(count), np.zeros(count)
        for unit in range(units):
            node = moved[unit]
            for side, input_name, load_name in ((outn, "m1", "m3"), (outp, "m2", "m4")):
                threshold, factor, _ = drive[(input_name, unit)]
                output = moved[side]
                by_vgs, by_vds, by_vsb = pair_slopes["gm"]
                gm_change += pair.total("gm") * factor + by_vgs * (-threshold - node) + by_vds * (output - node) + by_vsb * node
                by_vgs, by_vds, by_vsb = pair_slopes["gds"]
                gds_change += pair.total("gds") * factor + by_vgs * (-threshold - node) + by_vds * (output - node) + by_vsb * node
                threshold, factor, _ = drive[(load_name, unit)]
                by_vgs, by_vds, _ = load_slopes
                gds_change += load.total("gds") * factor - by_vgs * threshold - by_vds * output
        conductance = units * setting.conductance
        rows[setting.setting] = (gm_change / 2 / (units * setting.unit_gm)
                                 - stage.rload * gds_change / 2 / (1 + stage.rload * conductance))
    return rows


def gain_covariance(stage, sizing, fit):
    """Covariance of the transconductances of every setting in dB^2."""
    names, variances = variables(sizing, fit)
    gains = DB * relative_gains(stage, names)
    return gains @ np.diag(variances) @ gains.T
