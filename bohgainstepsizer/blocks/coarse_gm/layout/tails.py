from bohgainstepsizer.layout import matched

from ..design import GROUPS
from .matched import groups, instances

NAME = "coarse_gm_tails"
ORDER = ("vbn", "bn2", "bn3", "bn4", *(f"s{k}" for k in range(sum(GROUPS))))
PINS = (*ORDER, "vss")
RIGHT = ("vss",)


def row(design):
    """The tail row: the diode md in the middle, then pairs of one unit's instances mirrored about it,
    the diode's own pairs nearest."""
    found = instances(design, NAME)
    diodes = [found[f"md_{k}"] for k in range(design.reference.md_instances)]
    middle = [diodes.pop()] if len(diodes) % 2 else []
    pairs = list(zip(diodes[::2], diodes[1::2]))
    taken = {}
    for unit in matched.outward(groups(matched.halves(design.tail.instances, "tail instances"))):
        index = 2 * taken.setdefault(unit, 0)
        taken[unit] += 1
        pairs.append((found[f"m5_{unit}_{index}"], found[f"m5_{unit}_{index + 1}"]))
    return matched.mirrored(middle, pairs)


def build(design, pattern=None):
    """The tail array in one row, or in the rows of pattern, its vss plate out on both edges."""
    unit = matched.unit_finger(f"{NAME}_unit", "n", design.tail.w, design.tail.l)
    return matched.build(NAME, unit, "n", pattern or [row(design)], ORDER, PINS, RIGHT).cell
