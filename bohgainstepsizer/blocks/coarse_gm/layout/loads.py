from bohgainstepsizer.layout import matched

from .pairs import quads

NAME = "coarse_gm_loads"
ORDER = ("vbp", "bp2", "bp3", "bp4", "outn", "outp")
PINS = ("outp", "outn", "vbp", "bp2", "bp3", "bp4", "vdd")
RIGHT = ("vbp", "vdd")


def rows(design):
    return matched.crossed(quads(design, NAME, ("m3", "m4"), design.load.instances))


def build(design, pattern=None):
    """The loads in two crossed rows, or in the rows of pattern, vbp and the vdd plates out on both edges."""
    unit = matched.unit_finger(f"{NAME}_unit", "p", design.load.w, design.load.l)
    return matched.build(NAME, unit, "p", pattern or rows(design), ORDER, PINS, RIGHT).cell
