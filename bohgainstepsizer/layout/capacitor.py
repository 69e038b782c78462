from dataclasses import dataclass

import gdstk

from . import sky130 as kit
from .device import cuts, nanometres, rect, spread
from .drawing import Drawing

# a square pad for two by two via2 or via3
PAD = 2 * kit.VIA3_SIZE + kit.VIA3_SPACE + 2 * kit.VIA3_ENCLOSURE


@dataclass
class Capacitor:
    """A drawn MiM capacitor: the capm plate (0, 0) to (width, length) and the met2 pin of each plate's net,
    {net: (x0, y0, x1, y1)}, in nm."""
    cell: gdstk.Cell
    width: int
    length: int
    top: str
    bottom: str
    pins: dict


def checked(size_um, what):
    if not size_um >= kit.CAPM_WIDTH / 1000:
        raise ValueError(f"a capacitor {what} of {size_um} um is below the least of {kit.CAPM_WIDTH / 1000} um")
    return nanometres(size_um, f"a capacitor {what}")


def pad_cuts(cell, layer, size, space, box):
    x0, y0, x1, y1 = box
    cuts(cell, layer, size, spread(x0, x1, size, space), spread(y0, y1, size, space))


def mim(name, width_um, length_um, top="c0", bottom="c1"):
    """A sky130_fd_pr__cap_mim_m3_1 of width by length um: met3 bottom plate, capm under met4 top plate, and
    a labelled met2 pin for each, the bottom plate's below the lower left corner and the top plate's right."""
    width, length = checked(width_um, "width"), checked(length_um, "length")
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)

    # plates
    rect(cell, kit.CAPM, 0, 0, width, length)
    grow = kit.CAPM_MET3_ENCLOSURE
    rect(cell, kit.MET3, -grow, -grow, width + grow, length + grow)
    rect(cell, kit.MET4, 0, 0, width, length)
    inset = kit.CAPM_VIA3_ENCLOSURE
    pad_cuts(cell, kit.VIA3, kit.VIA3_SIZE, kit.VIA3_SPACE, (inset, inset, width - inset, length - inset))

    # bottom plate down to met2
    low = (-grow, -grow - PAD, -grow + PAD, -grow)
    rect(cell, kit.MET3, *low)
    inner = kit.VIA2_ENCLOSURE
    pad_cuts(cell, kit.VIA2, kit.VIA2_SIZE, kit.VIA2_SPACE, (low[0] + inner, low[1] + inner, low[2] - inner, low[3] - inner))
    drawing.pin(bottom, *low)

    # top plate out on met4 to a met3 island, then down to met2
    left = width + kit.CAPM_MET3_SPACE
    strap = (left, 0, left + PAD, PAD)
    rect(cell, kit.MET4, 0, 0, strap[2], strap[3])
    rect(cell, kit.MET3, left, -PAD, left + PAD, PAD)
    inner = kit.VIA3_ENCLOSURE
    pad_cuts(cell, kit.VIA3, kit.VIA3_SIZE, kit.VIA3_SPACE, (strap[0] + inner, strap[1] + inner, strap[2] - inner, strap[3] - inner))
    high = (left, -PAD, left + PAD, 0)
    inner = kit.VIA2_ENCLOSURE
    pad_cuts(cell, kit.VIA2, kit.VIA2_SIZE, kit.VIA2_SPACE, (high[0] + inner, high[1] + inner, high[2] - inner, high[3] - inner))
    drawing.pin(top, *high)
    return Capacitor(cell, width, length, top, bottom, {top: high, bottom: low})
