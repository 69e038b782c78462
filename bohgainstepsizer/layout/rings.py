from . import sky130 as kit
from .device import cuts, rect, spread

WIDTH = kit.LICON_SIZE + 2 * kit.LICON_TAP_ENCLOSURE
CORNER_CLEAR = 100


def _ring(cell, box, implant):
    """Tap, implant, licon, li1, mcon and met1 around box, the clear inside (nm); gives the tap's outer box."""
    x0, y0, x1, y1 = box
    outer = (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3])]
    grow = kit.IMPLANT_ENCLOSURE
    for side in sides:
        for layer in (kit.TAP, kit.LI, kit.MET1):
            rect(cell, layer, *side)
        rect(cell, implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    # contacts along each side
    inset = kit.LICON_TAP_ENCLOSURE
    for size, space, layer in ((kit.LICON_SIZE, kit.LICON_SPACE, kit.LICON), (kit.MCON_SIZE, kit.MCON_SPACE, kit.MCON)):
        along_x = spread(outer[0] + inset, outer[2] - inset, size, space)
        along_y = spread(y0 + CORNER_CLEAR, y1 - CORNER_CLEAR, size, space)
        cuts(cell, layer, size, along_x, [outer[1] + inset, y1 + inset])
        cuts(cell, layer, size, [outer[0] + inset, x1 + inset], along_y)
    return outer


def p_ring(cell, box):
    """A P+ guard ring on the substrate: p-tap in psdm, closed in li1 and met1."""
    return _ring(cell, box, kit.PSDM)


def n_ring(cell, box):
    """An N-well guard ring: n-tap in nsdm, closed in li1 and met1, in an n-well that covers the inside too."""
    outer = _ring(cell, box, kit.NSDM)
    grow = kit.NWELL_NTAP_ENCLOSURE
    rect(cell, kit.NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
