import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .netlist import NFET, PFET, joined_lines

MAX_DEVICES = 400
TOLERANCE = 1e-3
CELLS = ("fine_vga", "fine_vga_mirror", "fine_vga_branches", "fine_vga_bias")
DECODER = "fine_vga_decoder"


class ExtractedError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    multiplier: float

    @property
    def dummy(self):
        return len({self.drain, self.gate, self.source}) == 1


def decoder_devices(design):
    """(model, w, l) of every device of the schematic's decoder."""
    text = netlist.render(design, design.path)
    return [(model, w, l) for _, model, *_, w, l in netlist.flatten(text, DECODER, f"the schematic of {design.path}")]


def expected(design, cell):
    """(nfet units, pfet units, switch widths, decoder devices) that the cell's schematic holds."""
    mirror_units = 4 * design.nm
    mirror_switches = [design.nm * design.switch_unit_w] * 4
    branch_units = 2 * sum(design.branches)
    branch_switches = [n * design.switch_unit_w for n in design.branches] * 2
    bias_units = 1 + 2 * design.mb_units
    logic = decoder_devices(design) if cell == "fine_vga" else []
    return {
        "fine_vga": (mirror_units + branch_units, bias_units, mirror_switches + branch_switches, logic),
        "fine_vga_mirror": (mirror_units, 0, mirror_switches, []),
        "fine_vga_branches": (branch_units, 0, branch_switches, []),
        "fine_vga_bias": (0, bias_units, [], []),
    }[cell]


def devices(text, where):
    found = []
    subcircuits = 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0][0].lower() not in "xm":
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        positional = [word for word in words if "=" not in word]
        if len(positional) < 6:
            raise ExtractedError(f"{where}: can't read the device line {line.strip()!r}")
        model = positional[5]
        if model not in (NFET, PFET):
            if model.startswith("sky130_fd_pr__"):
                raise ExtractedError(f"{where}: {words[0]} is a {model}, which the block does not hold")
            continue
        try:
            w, l = float(parameters["w"]), float(parameters["l"])
            multiplier = float(parameters.get("m", parameters.get("mult", 1)))
        except (KeyError, ValueError):
            raise ExtractedError(f"{where}: {words[0]} has no readable w and l") from None
        found.append(Device(words[0], model, *positional[1:5], w, l, multiplier))
    if not subcircuits:
        raise ExtractedError(f"{where}: no .subckt, so this is not an extracted netlist")
    return found


def near(value, target):
    return abs(value - target) <= TOLERANCE * max(abs(target), 1e-9)


def check(text, design, cell, where):
    """The problems of an extracted netlist: merged or resized units, missing devices, too many devices."""
    if cell not in CELLS:
        raise ExtractedError(f"{cell} is not a cell of the block")
    found = devices(text, where)
    nfet_units, pfet_units, switch_widths, logic = expected(design, cell)
    problems = []

    for device in found:
        if device.multiplier != 1:
            problems.append(f"{device.name} has m = {device.multiplier:g}, so it stands for merged units")

    # decoder devices by size
    rest = [device for device in found if not device.dummy]
    for (model, w, l), count in sorted(Counter(logic).items()):
        matching = [k for k, device in enumerate(rest) if device.model == model and near(device.w, w) and near(device.l, l)]
        if len(matching) < count:
            kind = "nfet" if model == NFET else "pfet"
            problems.append(f"{len(matching)} separate {kind}s of {w:g}/{l:g} um, where the schematic's decoder has {count}")
        taken = set(matching[:count])
        rest = [device for k, device in enumerate(rest) if k not in taken]

    nfets = [device for device in rest if device.model == NFET]
    switches = sorted(device.w for device in nfets if near(device.l, design.switch_l))
    units = [device for device in nfets if not near(device.l, design.switch_l)]
    pfets = [device for device in rest if device.model == PFET]

    for device in units:
        if not (near(device.w, design.unit_w) and near(device.l, design.unit_l)):
            problems.append(f"{device.name} is {device.w:g}/{device.l:g} um, not the unit {design.unit_w:g}/{design.unit_l:g} um")
    for device in pfets:
        if not (near(device.w, design.bias_w) and near(device.l, design.bias_l)):
            problems.append(f"{device.name} is {device.w:g}/{device.l:g} um, not the bias unit {design.bias_w:g}/{design.bias_l:g} um")
    for device in found:
        if device.dummy and not (near(device.w, design.unit_w if device.model == NFET else design.bias_w)
                                 and near(device.l, design.unit_l if device.model == NFET else design.bias_l)):
            problems.append(f"dummy {device.name} is {device.w:g}/{device.l:g} um, not a unit")

    if len(units) != nfet_units:
        problems.append(f"{len(units)} separate nfet units, where the schematic has {nfet_units}")
    if len(pfets) != pfet_units:
        problems.append(f"{len(pfets)} separate pfet units, where the schematic has {pfet_units}")
    if len(switches) != len(switch_widths) or not all(map(near, switches, sorted(switch_widths))):
        problems.append(f"switch widths {switches} um, where the schematic has {sorted(switch_widths)} um")
    if len(found) > MAX_DEVICES:
        problems.append(f"{len(found)} devices, more than the {MAX_DEVICES} of the plan")
    return problems, len(found)


def check_file(path, design, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    return check(text, design, cell, str(path))
