from collections import Counter

from bohgainstepsizer import netlist
from bohgainstepsizer.extracted import ExtractedError, devices, near, passives

# the drawn cells, each signed off as a cell of its own
CELLS = ("tia_pair", "tia_tail", "tia_loads", "tia_sources", "tia_bias", "tia_startup", "tia_amp_out", "tia_amp_in", "tia_feedback",
         "tia_sense", "tia_cf", "tia_cc", "tia")
TOP = "tia"
# the extracted W and L of each resistor and capacitor must lie within this share of the schematic's
SHARE = 0.01


def within(value, target):
    return abs(value - target) <= SHARE * abs(target)


def check(text, design, cell, where):
    """The problems of an extracted netlist of a drawn cell, or of the whole block: every resistor and capacitor of
    the schematic a device of its own of the schematic's W and L within 1%, dummy resistors left aside, and every
    transistor a separate device of its schematic size."""
    from . import passives as schematic_passives
    if cell not in CELLS:
        raise ExtractedError(f"{cell} is not a drawn cell of the block")
    problems = []

    # resistors and capacitors
    wanted = [part for part in schematic_passives(design) if part.cell == cell or cell == TOP]
    found = [part for part in passives(text, where) if not part.dummy]
    for part in found:
        if not any(part.model == other.model and within(part.w, other.w) and within(part.l, other.l) for other in wanted):
            problems.append(f"{part.name} is a {part.model} of {part.w:g}/{part.l:g} um, the size of no part of the schematic's {cell}")
    for model in sorted({part.model for part in wanted + found}):
        count, expected = sum(part.model == model for part in found), sum(part.model == model for part in wanted)
        if count != expected:
            problems.append(f"{count} {model} found, {expected} in the schematic, so parts are merged or missing")

    # transistors
    schematic = netlist.flatten(netlist.render(design, design.path), cell, f"the schematic of {design.path}")
    sizes = Counter((model, w, l) for _, model, *_, w, l in schematic)
    extracted = devices(text, where, passive=True)
    counts = Counter()
    for device in extracted:
        if device.multiplier != 1:
            problems.append(f"{device.name} has m = {device.multiplier:g}, so it stands for merged devices")
        size = next((key for key in sizes if key[0] == device.model and near(device.w, key[1]) and near(device.l, key[2])), None)
        if size is None:
            problems.append(f"{device.name} is a {device.model} of {device.w:g}/{device.l:g} um, the size of no device of the schematic's {cell}")
        elif not device.dummy:
            counts[size] += 1
    for size, expected in sizes.items():
        if counts[size] != expected:
            problems.append(f"{counts[size]} devices of {size[1]:g}/{size[2]:g} um found, {expected} in the schematic")
    return problems, len(found) + len(extracted)
