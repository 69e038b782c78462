import re
from collections import Counter

from bohgainstepsizer import netlist
from bohgainstepsizer.extracted import MAX_DEVICES, ExtractedError, devices, near
from bohgainstepsizer.netlist import NFET

CELLS = ("coarse_gm", "coarse_gm_tails", "coarse_gm_pairs", "coarse_gm_loads", "coarse_gm_reference", "coarse_gm_switch",
         "coarse_gm_bias")
BIAS = "coarse_gm_bias"
# what each unit device of the template stands for, by the first part of its instance name
ROLES = {"m5": "tails", "md": "MD", "m1": "input devices", "m2": "input devices", "m3": "loads", "m4": "loads",
         "mr": "reference units", "mb": "reference units"}
BIAS_ROLES = {"mr": "mirror units", "mb": "mirror units", "mn": "sinks", "ms": "sinks", "mp": "diode units"}
SWITCH_ROLE = "switch devices"
UNIT = re.compile(r"^x(m[0-9a-z])_")


def role(path, cell):
    """What a device of the schematic stands for, from its instance path."""
    match = UNIT.match(path[-1])
    if match is None or len(path) > 2:
        return SWITCH_ROLE
    return (BIAS_ROLES if cell == BIAS else ROLES).get(match[1], SWITCH_ROLE)


def expected(design, cell):
    """{(model, w, l): Counter of roles} of every device that the cell's schematic holds."""
    text = netlist.render(design, design.path)
    found = {}
    for path, model, *_, w, l in netlist.flatten(text, cell, f"the schematic of {design.path}"):
        found.setdefault((model, w, l), Counter())[role(path, cell)] += 1
    return found


def kind(model):
    return "nfet" if model == NFET else "pfet"


def check(text, design, cell, where):
    """The problems of an extracted netlist: merged, resized or missing units and switch devices, too many devices."""
    if cell not in CELLS:
        raise ExtractedError(f"{cell} is not a cell of the block")
    found = devices(text, where)
    sizes = expected(design, cell)
    problems = []

    for device in found:
        if device.multiplier != 1:
            problems.append(f"{device.name} has m = {device.multiplier:g}, so it stands for merged units")

    # devices by size
    counts = Counter()
    for device in found:
        size = next((key for key in sizes if key[0] == device.model and near(device.w, key[1]) and near(device.l, key[2])), None)
        if size is None:
            what = "dummy " if device.dummy else ""
            problems.append(f"{what}{device.name} is {'an' if device.model == NFET else 'a'} {kind(device.model)} of {device.w:g}/{device.l:g} um, "
                            f"the size of no device of the schematic's {cell}")
        elif not device.dummy:
            counts[size] += 1
    for size, roles in sizes.items():
        wanted = sum(roles.values())
        if counts[size] != wanted:
            model, w, l = size
            members = ", ".join(f"{count} {name}" for name, count in sorted(roles.items()))
            problems.append(f"{counts[size]} separate {kind(model)}s of {w:g}/{l:g} um, where the schematic has {wanted} ({members})")

    if len(found) > MAX_DEVICES:
        problems.append(f"{len(found)} devices, more than the {MAX_DEVICES} of the plan")
    return problems, len(found)
