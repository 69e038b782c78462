import re
from dataclasses import dataclass, replace
from pathlib import Path

from bohgainstepsizer import blocks
from bohgainstepsizer.layout import gates
from bohgainstepsizer.netlist import NFET, PFET
from bohgainstepsizer.predict import DB

from . import extracted
from .design import GROUPS, SETTINGS, Design, check, code, load, parse
from .layout import cells

NAME = "coarse_gm"
STEPS = SETTINGS - 1
TARGET_DB = 6.02
# the transconductance rises with the setting, and the gain bench prints each step as the higher setting's less the lower's
RISING = True
BAND_DB = 0.3
# the rows of the block's own level: the setting-0 transconductance and its relative sigma over the mismatch samples
LEVEL = "gain.gm0_ms"
LEVEL_SPREAD = "mc.gm0_ms"
PORTS = "inp inn outp outn c1 c2 c3 iref vbp vdd vss".split()
# the cell that the benches place beside the block to feed vbp
BENCH_CELLS = ("coarse_gm_bias",)
# the benches' sources of c1, c2 and c3
CODE_SOURCES = ("vc1", "vc2", "vc3")
# the worst-step sweep's transconductance, from the load currents of the gain bench
GAIN = "db(i(vln) - i(vlp))"
LIMITS = Path("signoff/coarse_gm.limits.toml")
DESIGN = Path("designs/coarse_gm.toml")
SCHEMATIC = Path("netlist/coarse_gm.spice")
BENCHES = Path("benches/coarse_gm")
TEMPLATE = Path(__file__).with_name("template.spice.j2")
WORST_STEP_RECORD = Path("tests/cases/coarse_gm_worst_step_sweep.csv")
# the corners of the hand sizing's operating points: process, temperature, supply
OP_CORNERS = (("tt", 27, 1.8), ("ss", 125, 1.62), ("ss", -40, 1.62), ("ff", 125, 1.98))
# the corner of the prediction check's samples: typical, as the Pelgrom fit was measured
PREDICTION_CORNER = {"name": "tt_1v62_27", "process": "tt", "vdd": 1.62, "temp": 27,
                     "params": {"vicm": 1.0, "vocm": 0.9, "rload": 1000, "rsrc": 500}}
# the first seed of each sizing's prediction samples, apart from the fine VGA's 21001 to 23200
PREDICTION_SEEDS = {"optimum": 31001, "half": 32001, "double": 33001}
UNITS = sum(GROUPS)
# the Gm group (1 to 4) of each of the eight units
UNIT_GROUP = tuple(group for group, count in enumerate(GROUPS, 1) for _ in range(count))
SWITCHED = tuple(range(2, len(GROUPS) + 1))
TAILS = " ".join(f"s{k}" for k in range(UNITS))
CELLS = (("coarse_gm_tails", f"{TAILS} vbn " + " ".join(f"bn{g}" for g in SWITCHED) + " vss"),
         ("coarse_gm_pairs", f"inp inn outp outn {TAILS} vss"),
         ("coarse_gm_loads", "outp outn vbp " + " ".join(f"bp{g}" for g in SWITCHED) + " vdd"),
         ("coarse_gm_reference", "iref vbn vdd"),
         ("coarse_gm_bias", "vbp iref vdd vss"))
INSTANCES = {"coarse_gm_tails": "xtails", "coarse_gm_pairs": "xpairs", "coarse_gm_loads": "xloads",
             "coarse_gm_reference": "xreference"}
# the switch of a group: an inverter for the complement, and transmission gates that pass the bias or the rail to the gates
SWITCH = "c vbn vbp bn bp vdd vss"
SWITCH_GATES = (("xinv", "c cb vdd vss cmos_inv"),
                ("xpassn", "vbn c cb bn vdd vss cmos_tgate"), ("xoffn", "vss cb c bn vdd vss cmos_tgate"),
                ("xpassp", "vbp c cb bp vdd vss cmos_tgate"), ("xoffp", "vdd cb c bp vdd vss cmos_tgate"))
UNIT_DEVICE = re.compile(r"^xm([1-5])_(\d+)_\d+$")
BIAS_DEVICE = re.compile(r"^x(mr|mb|md)_\d+$")
EXCLUDED = {
    "switch": "a transmission gate or inverter of the gain switches switches rail to rail and carries no signal",
    "off unit": "a device of a unit that is switched off carries no current",
}


class Device(blocks.Device):
    @property
    def path(self):
        return f"{INSTANCES[self.cell]}/x{self.instance}" if self.cell in INSTANCES else None


def tail_gate(unit):
    group = UNIT_GROUP[unit]
    return "vbn" if group == 1 else f"bn{group}"


def load_gate(unit):
    group = UNIT_GROUP[unit]
    return "vbp" if group == 1 else f"bp{group}"


def repeated(cell, name, count, nets, model, size, unit=None):
    return [Device(cell, f"{name}_{index}", *nets, model, size.w, size.l, name.split("_")[0], unit) for index in range(count)]


@dataclass(frozen=True)
class Size:
    w: float
    l: float


def devices(design):
    """Every device of the block's own cells once, in the netlist's order: the tail array with its diode, the input
    pairs, the loads, the reference, and the bias cell that the benches feed vbp from."""
    tail, pair, load = (Size(unit.w, unit.l) for unit in (design.tail, design.input, design.load))
    reference, cell = design.reference, design.bias_cell
    mirror, cell_mirror, sink = Size(reference.w, reference.l), Size(cell.w, cell.l), Size(cell.sink_w, cell.sink_l)
    found = []
    for k in range(UNITS):
        found += repeated("coarse_gm_tails", f"m5_{k}", design.tail.instances, (f"s{k}", tail_gate(k), "vss", "vss"), NFET, tail, k)
    found += repeated("coarse_gm_tails", "md", reference.md_instances, ("vbn", "vbn", "vss", "vss"), NFET, tail)
    for k in range(UNITS):
        found += repeated("coarse_gm_pairs", f"m1_{k}", design.input.instances, ("outn", "inp", f"s{k}", "vss"), NFET, pair, k)
        found += repeated("coarse_gm_pairs", f"m2_{k}", design.input.instances, ("outp", "inn", f"s{k}", "vss"), NFET, pair, k)
    for k in range(UNITS):
        found += repeated("coarse_gm_loads", f"m3_{k}", design.load.instances, ("outn", load_gate(k), "vdd", "vdd"), PFET, load, k)
        found += repeated("coarse_gm_loads", f"m4_{k}", design.load.instances, ("outp", load_gate(k), "vdd", "vdd"), PFET, load, k)
    found += repeated("coarse_gm_reference", "mr", reference.mr_units, ("iref", "iref", "vdd", "vdd"), PFET, mirror)
    found += repeated("coarse_gm_reference", "mb", reference.mb_units, ("vbn", "iref", "vdd", "vdd"), PFET, mirror)
    found += repeated("coarse_gm_bias", "mr", cell.mr_units, ("iref", "iref", "vdd", "vdd"), PFET, cell_mirror)
    found += repeated("coarse_gm_bias", "mb", cell.mb_units, ("nb", "iref", "vdd", "vdd"), PFET, cell_mirror)
    found += repeated("coarse_gm_bias", "mn", cell.mn_instances, ("nb", "nb", "vss", "vss"), NFET, sink)
    found += repeated("coarse_gm_bias", "ms", cell.ms_instances, ("vbp", "nb", "vss", "vss"), NFET, sink)
    found += repeated("coarse_gm_bias", "mp", design.load.instances, ("vbp", "vbp", "vdd", "vdd"), PFET, load)
    return found


def unit_of(path):
    """The unit (0 to 7) of a unit device's path, else None."""
    match = UNIT_DEVICE.match(path.lower().split("/")[-1])
    return int(match[2]) if match else None


def signal(path, setting):
    """None for a signal device of the setting, else the reason it is left out."""
    parts = path.lower().split("/")
    if parts[0].startswith("xswitch"):
        return EXCLUDED["switch"]
    if len(parts) == 2 and parts[0] in INSTANCES.values():
        unit = unit_of(path)
        if unit is not None:
            return None if UNIT_GROUP[unit] <= setting + 1 else EXCLUDED["off unit"]
        if BIAS_DEVICE.match(parts[1]):
            return None
    raise ValueError(f"{path} is no device of the block's template")


def level(setting):
    """The setting's transconductance in mS, as the gain bench prints gm0_ms."""
    return setting.gain * 1e3


def spread(variance):
    """The relative sigma of the transconductance from the variance of its level in dB^2, as the gain_sigma
    row takes sigma over mean."""
    return variance ** 0.5 / DB


def unit_sizes(design):
    """{kind: [(w, l)]} of the matched units, whose rows the layout check judges."""
    reference, cell = design.reference, design.bias_cell
    return {"nmos": [(design.tail.w, design.tail.l), (design.input.w, design.input.l), (cell.sink_w, cell.sink_l)],
            "pmos": [(design.load.w, design.load.l), (reference.w, reference.l), (cell.w, cell.l)]}


def scaled(design, factor):
    """The design with its matched unit area times factor, by W at every L and count: the tail (and MD, of
    the tail's geometry), the input pair, the loads (and the bias cell's PMOS diode, of the load's geometry),
    and the reference mirror MR and MB. The setting-0 level is the tail current that MR, MB and MD set, and
    MR and MB alone carry about 62% of its variance, so a copy that left them would test the area law on
    about a third of it. The bias cell's own mirror and sink feed vbp in the benches only and stay."""
    copy = replace(design, tail=replace(design.tail, w=design.tail.w * factor), input=replace(design.input, w=design.input.w * factor),
                   load=replace(design.load, w=design.load.w * factor),
                   reference=replace(design.reference, w=design.reference.w * factor))
    check(copy, f"{design.path} scaled {factor:g} times")
    return copy


def render(design, source):
    return blocks.template(TEMPLATE).render(d=design, source=source, cells=CELLS, devices=devices(design), switched=SWITCHED,
                                            switch=SWITCH, switch_gates=SWITCH_GATES,
                                            gates=gates.spice("cmos_inv") + gates.spice("cmos_tgate"))


from . import equations, space  # noqa: E402  the equations and the study read the device list above
