from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import matched
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.netlist import NFET, PFET

NAMES = ("tia_pair", "tia_tail", "tia_loads", "tia_sources")
# The block's wiring lands a via2 on a bus, which widens it by two grid steps on one side, so the buses stand that
# much further apart than a met2 space.
BUS_PITCH = matched.STRAP + 4 * kit.GRID + kit.MET2_SPACE
# The input sources' drains are the TIA's input nodes, so their rail plate is a band at the bottom of the row
# rather than a sheet over the drain strips, which would add tens of fF to each input.
BANDED = ("tia_sources",)
PLATE_HEIGHT = 3000
KINDS = {NFET: "n", PFET: "p"}
# each cell's instance names, the first nearer the middle where both rank alike, and its signal buses from the top down
LAYOUTS = {
    "tia_pair": (("m1", "m2"), ("inp", "inn", "outp", "outn", "tail")),
    "tia_tail": (("m5c", "m5f"), ("tail", "g5", "nb")),
    "tia_loads": (("m3", "m4"), ("iref", "outp", "outn")),
    "tia_sources": (("mpp", "mpn"), ("gp", "inp", "inn")),
}


def instances(design, name):
    """The devices of one array cell {instance: device}, as the template writes them."""
    from .. import devices
    if name not in NAMES:
        raise DesignError(f"no array cell {name!r}; the arrays are {', '.join(NAMES)}")
    found = {device.instance: device for device in devices(design) if device.cell == name}
    if not found:
        raise DesignError(f"{name} holds no transistor")
    return found


def unit(name, found):
    """The one finger that every device of found takes."""
    sizes = {(device.model, device.w, device.l) for device in found.values()}
    if len(sizes) != 1:
        raise DesignError(f"{name} mixes {len(sizes)} transistor sizes; a matched array takes one")
    [(model, w, l)] = sizes
    if model not in KINDS:
        raise DesignError(f"{name}: {model} is no transistor of the kit")
    return KINDS[model], matched.unit_finger(f"{name}_unit", KINDS[model], w, l)


def build(design, name):
    """The gdstk cell of one array: its devices in one row, each name's instances mirrored about the middle
    and the names interleaved outward, a shorted dummy at both ends, in a P+ ring on vss (nfets) or an
    N-well ring on vdd (pfets), with tap columns in the row where the fingers are too tall for the ring alone
    to keep them within the latch-up distance; every port a met2 pin on the left edge, the rail's plate out
    on both."""
    from .. import CELLS
    found = instances(design, name)
    kind, finger = unit(name, found)
    names, order = LAYOUTS[name]
    row = matched.named(found, names)
    strays = sorted(set(found) - {device.instance for device in row})
    if strays:
        raise DesignError(f"{name}: {', '.join(strays)} belong to none of {', '.join(names)}")
    ports = dict(CELLS)[name].split()
    plate = PLATE_HEIGHT if name in BANDED else None
    taps = matched.tap_gaps(len(row), finger, order, BUS_PITCH, plate)
    return matched.build(name, finger, kind, [row], order, ports, (matched.RAILS[kind],), taps=taps, bus_pitch=BUS_PITCH,
                         plate_height=plate).cell
