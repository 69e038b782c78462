from dataclasses import dataclass

import gdstk

from . import sky130 as kit
from .device import cuts, nanometres, rect, spread
from .drawing import Drawing

# a square pad for two by two via2 or via3
PAD = 2 * kit.VIA3_SIZE + kit.VIA3_SPACE + 2 * kit.VIA3_ENCLOSURE


@dataclass
class Capacitor:
    """A drawn MiM capacitor: the capm plate (0, 0) to (width, length) and the pin of each plate's net,
    {net: (x0, y0, x1, y1)}, in nm, on met2 or met3."""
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


def mim(name, width_um, length_um, top="c0", bottom="c1", raised=False):
    """A sky130_fd_pr__cap_mim_m3_1 of width by length um: met3 bottom plate, capm under met4 top plate, and
    a labelled pin for each, the bottom plate's below the lower left corner and the top plate's right. The pins
    are on met2, or with raised on met3, so that the capacitor can stand over cells wired on met2."""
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

    # bottom plate down to met2; a raised pin stands a pad further out, so that a via3 on it keeps met4 clear of the plate
    reach = 2 * PAD if raised else PAD
    low = (-grow, -grow - reach, -grow + PAD, -grow)
    rect(cell, kit.MET3, *low)
    if raised:
        low = (low[0], low[1], low[2], low[1] + PAD)
    pin(drawing, bottom, low, raised)

    # top plate out on met4 to a met3 island, then down to met2
    left = width + kit.CAPM_MET3_SPACE
    strap = (left, 0, left + PAD, PAD)
    rect(cell, kit.MET4, 0, 0, strap[2], strap[3])
    rect(cell, kit.MET3, left, -PAD, left + PAD, PAD)
    inner = kit.VIA3_ENCLOSURE
    pad_cuts(cell, kit.VIA3, kit.VIA3_SIZE, kit.VIA3_SPACE, (strap[0] + inner, strap[1] + inner, strap[2] - inner, strap[3] - inner))
    high = (left, -PAD, left + PAD, 0)
    pin(drawing, top, high, raised)
    return Capacitor(cell, width, length, top, bottom, {top: high, bottom: low})


def pin(drawing, net, pad, raised):
    """A labelled pin on a met3 pad: the pad itself with raised, else met2 under it through via2 cuts."""
    if raised:
        drawing.rect(kit.MET3_PIN, *pad)
        drawing.cell.add(gdstk.Label(net, ((pad[0] + pad[2]) / 2000, (pad[1] + pad[3]) / 2000), layer=kit.MET3_LABEL[0],
                                     texttype=kit.MET3_LABEL[1]))
        return
    inner = kit.VIA2_ENCLOSURE
    pad_cuts(drawing.cell, kit.VIA2, kit.VIA2_SIZE, kit.VIA2_SPACE, (pad[0] + inner, pad[1] + inner, pad[2] - inner, pad[3] - inner))
    drawing.pin(net, *pad)
