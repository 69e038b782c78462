from collections import Counter

from bohgainstepsizer import netlist
from bohgainstepsizer.extracted import MAX_DEVICES, ExtractedError, devices, near
from bohgainstepsizer.netlist import NFET, PFET

CELLS = ("fine_vga", "fine_vga_mirror", "fine_vga_branches", "fine_vga_bias")
DECODER = "fine_vga_decoder"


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
