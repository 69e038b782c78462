import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from bohgainstepsizer import pelgrom, tables
from bohgainstepsizer.predict import DB, DropOffTable, PredictError, edge_frequency, partials

from . import devices as block_devices
from . import signals
from .design import BRANCHES, SETTINGS

WIRING_F = 140e-15
DRAIN_SHARE = 0.4
BISECTIONS = 60
ITERATIONS = 50
INPUTS = ("m1",) + tuple(f"mc{k}" for k in range(BRANCHES))
HALVES = ("p", "n")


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

        return edge_frequency(response, self.corner.name, "gain")


def design_geometries(sizings):
    """{device: [(w, l)]} of the designs' switches and bias units that are not geometries of the grid."""
    grid = set(tables.GEOMETRIES)
    found = {"nfet": set(), "pfet": set()}
    for sizing in sizings:
        for _, count in sizing.groups():
            found["nfet"].add((switch_width(count, sizing.switch_unit_w), sizing.switch_l))
        found["pfet"].add((sizing.bias_w, sizing.bias_l))
    return {device: sorted(geometry for geometry in geometries if geometry not in grid) for device, geometries in found.items()}


def variables(sizing, fit):
    """Names and variances of the mismatch variables: per half and group the sums of its units'
    threshold shifts (V) and current-factor shifts (relative), and the shifts of MR."""
    unit = (pelgrom.sigma_vt("nfet", sizing.unit_w, sizing.unit_l, fit["nfet"].a_vt) / 1e3,
            pelgrom.sigma_beta(sizing.unit_w, sizing.unit_l, fit["nfet"].a_beta) / 100)
    bias = (pelgrom.sigma_vt("pfet", sizing.bias_w, sizing.bias_l, fit["pfet"].a_vt) / 1e3,
            pelgrom.sigma_beta(sizing.bias_w, sizing.bias_l, fit["pfet"].a_beta) / 100)
    names, variances = [], []
    counts = dict(sizing.groups(), mb=sizing.mb_units)
    for side in HALVES:
        for name, count in counts.items():
            sigma = bias if name == "mb" else unit
            for kind, value in zip(("vt", "beta"), sigma):
                names.append((side, name, kind))
                variances.append(count * float(value) ** 2)
    for kind, value in zip(("vt", "beta"), bias):
        names.append(("", "mr", kind))
        variances.append(float(value) ** 2)
    return names, np.array(variances)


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
    gains = DB * sum(relative_gains(model, names, side) for side in HALVES) / len(HALVES)
    return gains @ np.diag(variances) @ gains.T


def solve(sizing, corner, source, wiring=WIRING_F):
    """One half of the block at a corner, every setting solved."""
    return Half(sizing, corner, source, wiring)


def margins(half, sizing):
    """{(setting, device): abs(vds) - vdsat in mV} of every signal device of every setting."""
    found = {}
    paths = [device.path for device in block_devices(sizing)]
    for setting in half.settings:
        for path in paths:
            if signals.excluded(path, setting.setting) is None:
                found[(setting.setting, path)] = setting.groups[signals.group(path)].margin * 1e3
    return found
