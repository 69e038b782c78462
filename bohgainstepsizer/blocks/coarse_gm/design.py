from dataclasses import dataclass

from bohgainstepsizer.design import DesignError, check_sizes, read, sections

# units in Gm1 to Gm4
GROUPS = (1, 1, 2, 4)
SETTINGS = len(GROUPS)
UNIT = ("w", "l", "instances")
MIRROR = ("w", "l", "mr_units", "mb_units")
KEYS = {
    "tail": UNIT,
    "input": UNIT,
    "load": UNIT,
    "reference": ("iref_ua", "tail_ua") + MIRROR + ("md_instances",),
    "bias_cell": ("iref_ua",) + MIRROR + ("sink_w", "sink_l", "mn_instances", "ms_instances"),
}
INTEGERS = {"instances", "mr_units", "mb_units", "md_instances", "mn_instances", "ms_instances"}
RATIO_SLACK = 1e-6


def code(setting):
    """The levels of c1, c2 and c3 (0 or 1) of a setting: c1 to c(setting) asserted."""
    return tuple(int(line <= setting) for line in range(1, SETTINGS))


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    instances: int


@dataclass(frozen=True)
class Reference:
    iref_ua: float
    tail_ua: float
    w: float
    l: float
    mr_units: int
    mb_units: int
    md_instances: int


@dataclass(frozen=True)
class BiasCell:
    iref_ua: float
    w: float
    l: float
    mr_units: int
    mb_units: int
    sink_w: float
    sink_l: float
    mn_instances: int
    ms_instances: int


@dataclass(frozen=True)
class Design:
    name: str
    tail: Unit
    input: Unit
    load: Unit
    reference: Reference
    bias_cell: BiasCell
    path: str = ""

    def units_on(self, setting):
        """Units that conduct at a setting: Gm1 to Gm(setting + 1)."""
        return sum(GROUPS[:setting + 1])

    def diode_ua(self):
        return self.reference.iref_ua * self.reference.mb_units / self.reference.mr_units

    def mirrored_ua(self):
        """The tail current of a unit as the reference's ratios give it."""
        return self.diode_ua() * self.tail.instances / self.reference.md_instances

    def load_ua(self):
        """The current of each unit's load side: the bias cell's PMOS diode, of the load's geometry, mirrored 1:1."""
        cell = self.bias_cell
        return cell.iref_ua * cell.mb_units / cell.mr_units * cell.ms_instances / cell.mn_instances


def load(path):
    return parse(read(path), str(path))


def parse(data, path="<design>"):
    values = sections(data, path, KEYS, INTEGERS, name="coarse_gm")
    design = Design(name="coarse_gm", tail=Unit(**values["tail"]), input=Unit(**values["input"]), load=Unit(**values["load"]),
                    reference=Reference(**values["reference"]), bias_cell=BiasCell(**values["bias_cell"]), path=path)
    check(design, path)
    return design


def check(design, path):
    reference, cell = design.reference, design.bias_cell
    nfets = [("tail", design.tail.w, design.tail.l), ("input", design.input.w, design.input.l),
             ("bias_cell sink", cell.sink_w, cell.sink_l)]
    pfets = [("load", design.load.w, design.load.l), ("reference", reference.w, reference.l), ("bias_cell", cell.w, cell.l)]
    check_sizes(path, nfets, pfets)
    for name, unit in (("tail", design.tail), ("input", design.input)):
        if unit.instances < 2:
            raise DesignError(f"{path}: each unit's tail and input device needs at least 2 instances, so that the groups share "
                              f"a centroid, but {name} instances = {unit.instances}")
    for name, unit in (("tail", design.tail), ("input", design.input), ("load", design.load)):
        if unit.instances % 2:
            raise DesignError(f"{path}: {name} instances = {unit.instances} is odd, but the arrays mirror each unit's instances "
                              f"about their centre")
    counts = [("load instances", design.load.instances), ("reference mr_units", reference.mr_units),
              ("reference mb_units", reference.mb_units), ("reference md_instances", reference.md_instances),
              ("bias_cell mr_units", cell.mr_units), ("bias_cell mb_units", cell.mb_units),
              ("bias_cell mn_instances", cell.mn_instances), ("bias_cell ms_instances", cell.ms_instances)]
    for name, count in counts:
        if count < 1:
            raise DesignError(f"{path}: {name} = {count} must be at least 1")
    if reference.iref_ua <= 0 or cell.iref_ua <= 0:
        raise DesignError(f"{path}: every iref_ua must be positive")
    if abs(design.mirrored_ua() - reference.tail_ua) > RATIO_SLACK * reference.tail_ua:
        raise DesignError(f"{path}: tail_ua = {reference.tail_ua:g} uA, but the reference mirrors {design.mirrored_ua():g} uA "
                          f"into each tail (iref_ua x mb_units / mr_units x tail instances / md_instances)")
    if abs(design.load_ua() - reference.tail_ua / 2) > RATIO_SLACK * reference.tail_ua:
        raise DesignError(f"{path}: the bias cell's diode carries {design.load_ua():g} uA, not half the tail's "
                          f"{reference.tail_ua:g} uA (iref_ua x mb_units / mr_units x ms_instances / mn_instances)")
