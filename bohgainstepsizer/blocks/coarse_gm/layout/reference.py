from bohgainstepsizer.layout import matched

from .matched import instances

NAME = "coarse_gm_reference"
ORDER = ("iref", "vbn")
PINS = ("iref", "vbn", "vdd")
RIGHT = ("iref",)


def build(design):
    """The reference mirror MR and MB in one row, in an N-well ring on vdd, iref out on both edges."""
    unit = matched.unit_finger(f"{NAME}_unit", "p", design.reference.w, design.reference.l)
    row = matched.named(instances(design, NAME), ("mr", "mb"))
    return matched.build(NAME, unit, "p", [row], ORDER, PINS, RIGHT).cell
