from bohgainstepsizer.layout import matched

from ..design import GROUPS
from .matched import groups, instances

NAME = "coarse_gm_pairs"
ORDER = ("inp", "inn", "outn", "outp", *(f"s{k}" for k in range(sum(GROUPS))))
PINS = ("inp", "inn", "outp", "outn", *(f"s{k}" for k in range(sum(GROUPS))), "vss")
# the signal lines that also leave on the right edge, toward the block's pins
RIGHT = ("inp", "inn", "outp", "outn")


def quads(design, cell, sides, count):
    """The quads of a unit's two sides, nearest the centre first: instances 2i of both sides in the lower row,
    2i + 1 in the upper, crossed so that each side of each unit has its centroid on the array's centre."""
    found = instances(design, cell)
    taken = {}
    chosen = []
    for unit in matched.outward(groups(matched.halves(count, f"{cell} instances"))):
        index = 2 * taken.setdefault(unit, 0)
        taken[unit] += 1
        first, second = (f"{side}_{unit}" for side in sides)
        chosen.append((found[f"{first}_{index}"], found[f"{second}_{index}"], found[f"{first}_{index + 1}"],
                       found[f"{second}_{index + 1}"]))
    return chosen


def rows(design):
    return matched.crossed(quads(design, NAME, ("m1", "m2"), design.input.instances))


def build(design, pattern=None):
    """The input pairs in two crossed rows, or in the rows of pattern, the signal lines out on both edges."""
    unit = matched.unit_finger(f"{NAME}_unit", "n", design.input.w, design.input.l)
    return matched.build(NAME, unit, "n", pattern or rows(design), ORDER, PINS, RIGHT).cell
