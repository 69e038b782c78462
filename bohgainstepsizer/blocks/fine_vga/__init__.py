import dataclasses
from pathlib import Path

from bohgainstepsizer import blocks
from bohgainstepsizer.layout import gates
from bohgainstepsizer.netlist import NFET, PFET

from . import extracted, signals
from .layout import cells
from .design import BRANCHES, CODE_BITS, DECODER_DEVICES, SETTINGS, Design, code, load, parse

NAME = "fine_vga"
STEPS = SETTINGS - 1
TARGET_DB = 2.0
# the gain falls with the setting, so a step is a setting's gain less the next one's
RISING = False
BAND_DB = 0.3
# the rows of the block's own level: the setting-0 gain and its sigma over the mismatch samples
LEVEL = "gain.gain0_db"
LEVEL_SPREAD = "mc.gain0_db"
PORTS = "inp inn outp outn g0 g1 g2 iref vdd vss".split()
HALVES = ("p", "n")
# the benches' sources of g0, g1 and g2
CODE_SOURCES = ("vg0", "vg1", "vg2")
# the worst-step sweep's gain, from the load currents of the gain bench
GAIN = "db(i(vln) - i(vlp))"
LIMITS = Path("signoff/fine_vga.limits.toml")
DESIGN = Path("designs/fine_vga.toml")
SCHEMATIC = Path("netlist/fine_vga.spice")
BENCHES = Path("benches/fine_vga")
TEMPLATE = Path(__file__).with_name("template.spice.j2")
WORST_STEP_RECORD = Path("tests/cases/worst_step_sweep.csv")
# the corners of the hand sizing's operating points: process, temperature, supply
OP_CORNERS = (("tt", 27, 1.8), ("ss", -40, 1.62), ("ss", 125, 1.62), ("ff", -40, 1.62), ("ff", 125, 1.62))
# the corner of the prediction check's samples: typical, as the Pelgrom fit was measured
PREDICTION_CORNER = {"name": "tt_1v62_27", "process": "tt", "vdd": 1.62, "temp": 27, "params": {"vocm": 0.9, "rload": 50}}
NFET_W = (0.5, 1.0, 2.0)
NFET_L = (0.15, 0.5, 1.0, 2.0)
CELLS = (("fine_vga_mirror", "gp gn outp outn vdd vss"), ("fine_vga_branches", "gp gn c0 c1 c2 c3 c4 c5 vss"),
         ("fine_vga_bias", "gp gn iref vdd"))
INSTANCES = {"fine_vga_mirror": "xmirror", "fine_vga_branches": "xbranches", "fine_vga_bias": "xbias"}
signal = signals.excluded
group = signals.group


class Device(blocks.Device):
    @property
    def path(self):
        return f"{INSTANCES[self.cell]}/x{self.instance}"


def devices(design):
    """Every device of the mirror, the branch array and the bias, in the netlist's order."""
    found = []
    for half in HALVES:
        for name, drain, source in (("m1", f"g{half}", f"s1{half}"), ("m2", f"out{half}", f"s2{half}")):
            found += [Device("fine_vga_mirror", f"{name}{half}_{unit}", drain, f"g{half}", source, "vss", NFET, design.unit_w,
                             design.unit_l, name) for unit in range(design.nm)]
        for name in ("s1", "s2"):
            found.append(Device("fine_vga_mirror", f"{name}{half}", f"{name}{half}", "vdd", "vss", "vss", NFET,
                                design.nm * design.switch_unit_w, design.switch_l, name))
    for half in HALVES:
        for k, count in enumerate(design.branches):
            found += [Device("fine_vga_branches", f"mc{k}{half}_{unit}", f"g{half}", f"g{half}", f"sc{k}{half}", "vss", NFET,
                             design.unit_w, design.unit_l, f"mc{k}") for unit in range(count)]
            found.append(Device("fine_vga_branches", f"sc{k}{half}", f"sc{k}{half}", f"c{k}", "vss", "vss", NFET,
                                count * design.switch_unit_w, design.switch_l, f"sc{k}"))
    found.append(Device("fine_vga_bias", "mr", "iref", "iref", "vdd", "vdd", PFET, design.bias_w, design.bias_l, "mr"))
    for half in HALVES:
        found += [Device("fine_vga_bias", f"mb{half}_{unit}", f"g{half}", "iref", "vdd", "vdd", PFET, design.bias_w, design.bias_l,
                         "mb") for unit in range(design.mb_units)]
    return found


def level(setting):
    """The setting's gain in dB, as the gain bench prints gain0_db."""
    return setting.gain_db


def spread(variance):
    """The sigma of the gain in dB from the variance of the gain in dB^2, as the gain_sigma row takes it."""
    return variance ** 0.5


def unit_sizes(design):
    """{kind: [(w, l)]} of the matched units, whose rows the layout check judges."""
    return {"nmos": [(design.unit_w, design.unit_l)], "pmos": [(design.bias_w, design.bias_l)]}


def scaled(design, factor):
    """The design with its matched unit area times factor, by W where the table grid allows, else by L;
    None where neither lies on the grid."""
    for field, grid in (("unit_w", NFET_W), ("unit_l", NFET_L)):
        value = getattr(design, field) * factor
        if any(abs(value - point) < 1e-9 for point in grid):
            return dataclasses.replace(design, **{field: value})
    return None


def render(design, source):
    return blocks.template(TEMPLATE).render(d=design, source=source, cells=CELLS, devices=devices(design), gates=gates.spice_all())


from . import equations, space  # noqa: E402  the equations and the study read the device list above
