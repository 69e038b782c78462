from dataclasses import dataclass
from pathlib import Path

from bohgainstepsizer import blocks
from bohgainstepsizer.netlist import NFET, PFET

from . import extracted
from .layout import cells
from .design import Design, load, parse, size

NAME = "tia"
PORTS = "inp inn outp outn vocm vicm iref vdd vss".split()
# the two DC input currents that every bench runs, idc_least and idc_most, as settings 0 and 1
SETTINGS = 2
LIMITS = Path("signoff/tia.limits.toml")
DESIGN = Path("designs/tia.toml")
SCHEMATIC = Path("netlist/tia.spice")
BENCHES = Path("benches/tia")
TEMPLATE = Path(__file__).with_name("template.spice.j2")
HIGH_PO = "sky130_fd_pr__res_high_po"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the corners of the hand sizing's operating points: process, temperature, supply, resistor and capacitor corners
OP_CORNERS = (("tt", 27, 1.8, None, None), ("tt", -40, 1.62, None, None), ("tt", 125, 1.62, None, None), ("ss", -40, 1.62, "high", "high"),
              ("ss", 125, 1.62, "high", "high"), ("ff", -40, 1.62, "low", "low"), ("ff", 125, 1.62, "low", "low"))
AMPLIFIER_PORTS = "a b out nb vdd vss"
CELLS = (("tia_pair", "inp inn outp outn tail vss"), ("tia_tail", "tail g5 nb vss"), ("tia_loads", "outp outn iref vdd"),
         ("tia_sources", "inp inn gp vdd"), ("tia_bias", "iref nb vdd vss"), ("tia_startup", "gp g5 nb icm iref vdd vss"),
         ("tia_amp_out", AMPLIFIER_PORTS), ("tia_amp_in", AMPLIFIER_PORTS), ("tia_feedback", "outp inp outn inn vss"),
         ("tia_sense", "outp outn inp inn ocm icm vocm vicm vss"), ("tia_cf", "inp outp inn outn"), ("tia_cc", "g5 vss"))
INSTANCES = {"tia_pair": "xpair", "tia_tail": "xtail", "tia_loads": "xloads", "tia_sources": "xsources", "tia_bias": "xbias",
             "tia_startup": "xstartup", "tia_amp_out": "xamp_out", "tia_amp_in": "xamp_in"}
# the top cell's instances of its cells, with their nets
PLACED = (("xpair", "inp inn outp outn tail vss", "tia_pair"), ("xtail", "tail g5 nb vss", "tia_tail"),
          ("xloads", "outp outn iref vdd", "tia_loads"), ("xsources", "inp inn gp vdd", "tia_sources"),
          ("xbias", "iref nb vdd vss", "tia_bias"), ("xstartup", "gp g5 nb icm iref vdd vss", "tia_startup"),
          ("xamp_out", "vocm ocm g5 nb vdd vss", "tia_amp_out"), ("xamp_in", "vicm icm gp nb vdd vss", "tia_amp_in"),
          ("xfeedback", "outp inp outn inn vss", "tia_feedback"), ("xsense", "outp outn inp inn ocm icm vocm vicm vss", "tia_sense"),
          ("xcf", "inp outp inn outn", "tia_cf"), ("xcc", "g5 vss", "tia_cc"))
EXCLUDED = {"startup": "a device of the start-up circuit is off, or carries a few uA of no signal, once both loops hold"}


class Device(blocks.Device):
    @property
    def path(self):
        return f"{INSTANCES[self.cell]}/x{self.instance}"


@dataclass(frozen=True)
class Passive:
    """A resistor (r0, r1, body) or a MiM capacitor (top plate, bottom plate) of the block's own cells."""
    cell: str
    instance: str
    nodes: tuple
    model: str
    w: float
    l: float


def repeated(cell, name, count, nets, model, sizes, group):
    return [Device(cell, f"{name}_{index}", *nets, model, *sizes, group) for index in range(count)]


def amplifier(cell, sizes, tail):
    """The loop amplifier: an NMOS pair on an NMOS tail, PMOS diode loads mirrored to the output, and the a side's
    current turned by an NMOS mirror, so the output sinks when a rises and sources when b rises."""
    pair, load, mirror = (size(sizes, name) for name in ("input", "load", "mirror"))
    return [Device(cell, "mt", "t", "nb", "vss", "vss", NFET, *size(sizes, tail), "tail"),
            Device(cell, "ma", "da", "a", "t", "vss", NFET, *pair, "input"),
            Device(cell, "mb", "db", "b", "t", "vss", NFET, *pair, "input"),
            Device(cell, "mla", "da", "da", "vdd", "vdd", PFET, *load, "load"),
            Device(cell, "mlb", "db", "db", "vdd", "vdd", PFET, *load, "load"),
            Device(cell, "mlc", "dn", "da", "vdd", "vdd", PFET, *load, "load"),
            Device(cell, "mna", "dn", "dn", "vss", "vss", NFET, *mirror, "mirror"),
            Device(cell, "mnb", "out", "dn", "vss", "vss", NFET, *mirror, "mirror"),
            Device(cell, "mld", "out", "db", "vdd", "vdd", PFET, *load, "load")]


def devices(design):
    """Every transistor of the block's own cells, in the netlist's order."""
    pair, tail, loads, sources, bias, startup = design.pair, design.tail, design.loads, design.sources, design.bias, design.startup
    found = []
    found += repeated("tia_pair", "m1", pair.instances, ("outp", "inp", "tail", "vss"), NFET, (pair.w, pair.l), "m1")
    found += repeated("tia_pair", "m2", pair.instances, ("outn", "inn", "tail", "vss"), NFET, (pair.w, pair.l), "m2")
    found += repeated("tia_tail", "m5c", tail.controlled, ("tail", "g5", "vss", "vss"), NFET, (tail.w, tail.l), "m5c")
    found += repeated("tia_tail", "m5f", tail.fixed, ("tail", "nb", "vss", "vss"), NFET, (tail.w, tail.l), "m5f")
    found += repeated("tia_loads", "m3", loads.instances, ("outp", "iref", "vdd", "vdd"), PFET, (loads.w, loads.l), "m3")
    found += repeated("tia_loads", "m4", loads.instances, ("outn", "iref", "vdd", "vdd"), PFET, (loads.w, loads.l), "m4")
    found += repeated("tia_sources", "mpp", sources.instances, ("inp", "gp", "vdd", "vdd"), PFET, (sources.w, sources.l), "mp")
    found += repeated("tia_sources", "mpn", sources.instances, ("inn", "gp", "vdd", "vdd"), PFET, (sources.w, sources.l), "mp")
    found += [Device("tia_bias", "mr", "iref", "iref", "vdd", "vdd", PFET, bias.w, bias.l, "mr"),
              Device("tia_bias", "mb", "nb", "iref", "vdd", "vdd", PFET, bias.w, bias.l, "mb"),
              Device("tia_bias", "mn", "nb", "nb", "vss", "vss", NFET, bias.sink_w, bias.sink_l, "mn")]
    found += [Device("tia_startup", "mpull", "su", "iref", "vdd", "vdd", PFET, *size(startup, "pull"), "startup"),
              Device("tia_startup", "mdetect", "su", "icm", "sd", "vss", NFET, *size(startup, "detect"), "startup"),
              Device("tia_startup", "mgate", "sd", "sx", "vss", "vss", NFET, *size(startup, "detect"), "startup"),
              Device("tia_startup", "mreplica", "sx", "gp", "vdd", "vdd", PFET, *size(startup, "replica"), "startup"),
              Device("tia_startup", "msink", "sx", "nb", "vss", "vss", NFET, *size(startup, "sink"), "startup"),
              Device("tia_startup", "mswitch", "gp", "su", "vss", "vss", NFET, *size(startup, "switch"), "startup"),
              Device("tia_startup", "mpreset", "g5", "su", "nb", "vss", NFET, *size(startup, "preset"), "startup")]
    found += amplifier("tia_amp_out", design.amplifier, "out_tail")
    found += amplifier("tia_amp_in", design.amplifier, "in_tail")
    return found


def passives(design):
    """Every resistor and capacitor of the block's own cells, in the netlist's order. Rf is a chain of equal segments;
    each reference resistor is two sense resistors in parallel, so that one row holds eight equal resistors."""
    feedback, sense, amplifier_sizes = design.feedback, design.sense, design.amplifier
    found = []
    for side, output, node in (("p", "outp", "inp"), ("n", "outn", "inn")):
        chain = [output] + [f"rf{side}_{k}" for k in range(1, feedback.segments)] + [node]
        found += [Passive("tia_feedback", f"rf{side}_{k}", (chain[k], chain[k + 1], "vss"), HIGH_PO, feedback.w, feedback.l)
                  for k in range(feedback.segments)]
    for name, nodes in (("rsop", ("outp", "ocm")), ("rson", ("outn", "ocm")), ("rsip", ("inp", "icm")), ("rsin", ("inn", "icm")),
                        ("rdo_0", ("ocm", "vocm")), ("rdo_1", ("ocm", "vocm")), ("rdi_0", ("icm", "vicm")), ("rdi_1", ("icm", "vicm"))):
        found.append(Passive("tia_sense", name, (*nodes, "vss"), HIGH_PO, sense.w, sense.l))
    found += [Passive("tia_cf", "cfp", ("inp", "outp"), MIM, feedback.cap_w, feedback.cap_l),
              Passive("tia_cf", "cfn", ("inn", "outn"), MIM, feedback.cap_w, feedback.cap_l),
              Passive("tia_cc", "cc", ("g5", "vss"), MIM, amplifier_sizes.cap_w, amplifier_sizes.cap_l)]
    return found


def unit_sizes(design):
    """{kind: [(w, l)]} of the matched units, whose rows the layout check judges."""
    return {"nmos": [(design.pair.w, design.pair.l), (design.tail.w, design.tail.l)],
            "pmos": [(design.loads.w, design.loads.l), (design.sources.w, design.sources.l)]}


def signal(path, setting):
    """None for a signal device at either DC input current, else the reason it is left out."""
    parts = path.lower().split("/")
    if parts[0] == "xstartup":
        return EXCLUDED["startup"]
    if parts[0] in INSTANCES.values() and len(parts) == 2:
        return None
    raise ValueError(f"{path} is no device of the block's template")


def setting_lines(setting):
    """The control lines that put a bench at a DC input current: setting 0 at idc_least, 1 at idc_most."""
    return [f"alterparam sel = {setting}", "reset"]


def render(design, source):
    return blocks.template(TEMPLATE).render(d=design, source=source, cells=CELLS, devices=devices(design), passives=passives(design),
                                            placed=PLACED, ports=" ".join(PORTS))
