import gdstk

from . import rings
from . import sky130 as kit
from .device import STRAP, snap, via_stack
from .mirror import PIN_LENGTH, STRAP_END, Drawing

NAME = "fine_vga"
INPUTS = {"gp": "inp", "gn": "inn"}


def box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return tuple(round(value * 1000) for value in (x0, y0, x1, y1))


def pins(cell, origin, flipped=False):
    """The labelled met2 pins of cell placed at origin (nm), turned over about the x axis if flipped: {net: box}."""
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == kit.MET2_PIN]
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != kit.MET2_LABEL:
            continue
        [shape] = [polygon for polygon in shapes if polygon.contain(label.origin)]
        (x0, y0), (x1, y1) = ((round(value * 1000) for value in corner) for corner in shape.bounding_box())
        if flipped:
            y0, y1 = -y1, -y0
        found[label.text] = (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
    return found


def names(cell, origin, prefix, flipped=False):
    """The met1 labels of a placed cell's inner nets, under their flattened schematic names: [(name, x, y)] in nm."""
    found = []
    for label in cell.labels:
        if (label.layer, label.texttype) == kit.MET1_LABEL:
            x, y = (round(value * 1000) for value in label.origin)
            found.append((prefix + label.text, x + origin[0], (-y if flipped else y) + origin[1]))
    return found


def build(mirror, branches, bias):
    """The block: the branch array turned over at the bottom, its control pins on the lower edge, the mirror
    above it and the bias on top.

    gp and gn run on met1 risers beside the mirror, gp on the left and gn on the right, fed by each cell's
    met2 pin. A met1 bridge joins the rings of the branch array and the mirror; a met2 bridge joins the
    bias's vdd tap to the mirror's vdd line, which crosses the mirror under its upper ring.
    """
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    mirror_box, branch_box, bias_box = box(mirror), box(branches), box(bias)
    width = mirror_box[2] - mirror_box[0]
    space = kit.IMPLANT_SPACE

    # cells, bottom to top
    branch_origin = (snap((width - branch_box[2] + branch_box[0]) // 2) - branch_box[0], branch_box[3])
    mirror_origin = (-mirror_box[0], branch_box[3] - branch_box[1] + space - mirror_box[1])
    bias_origin = (snap((width - bias_box[2] + bias_box[0]) // 2) - bias_box[0],
                   mirror_origin[1] + mirror_box[3] + space - bias_box[1])
    for placed, origin, flipped in ((branches, branch_origin, True), (mirror, mirror_origin, False),
                                    (bias, bias_origin, False)):
        cell.add(gdstk.Reference(placed, (origin[0] / 1000, origin[1] / 1000), x_reflection=flipped))
    below = pins(mirror, mirror_origin)
    array = pins(branches, branch_origin, True)
    above = pins(bias, bias_origin)

    # risers for gp and gn
    left = min(0, branch_origin[0] + branch_box[0], bias_origin[0] + bias_box[0])
    right = max(width, branch_origin[0] + branch_box[2], bias_origin[0] + bias_box[2])
    inset = kit.IMPLANT_ENCLOSURE - kit.MET1_SPACE - STRAP // 2
    risers = {"gp": (left + inset, -1), "gn": (right - inset, 1)}
    edge = {-1: left + inset - STRAP_END, 1: right - inset + STRAP_END}
    for net, (x, side) in risers.items():
        ys = []
        for found in (below, array, above):
            pin = found[net]
            far = edge[side] if found is below else x + side * STRAP_END
            drawing.rect(kit.MET2, far, pin[1], pin[2] if side < 0 else pin[0], pin[3])
            ys.append((pin[1] + pin[3]) // 2)
            via_stack(cell, x, ys[-1])
        drawing.strap(x, min(ys) - STRAP_END, max(ys) + STRAP_END)

    # mirror's outputs and vdd
    sides = {"gp": -1, "outp": -1, "vdd": -1, "gn": 1, "outn": 1}
    for net in ("outp", "vdd", "outn"):
        pin = below[net]
        drawing.rect(kit.MET2, edge[sides[net]], pin[1], pin[2] if sides[net] < 0 else pin[0], pin[3])

    # ring and tap bridges
    grow = kit.IMPLANT_ENCLOSURE
    ring = (branch_origin[0] + branch_box[0] + grow, branch_origin[0] + branch_box[2] - grow)
    drawing.rect(kit.MET1, ring[0], branch_box[3] - branch_box[1] - grow - rings.WIDTH, ring[1],
                 mirror_origin[1] + mirror_box[1] + grow + rings.WIDTH)
    tap = above["vdd"]
    drawing.rect(kit.MET2, tap[0], below["vdd"][1], tap[2], tap[3])

    # pins
    for net, side in sides.items():
        pin = below[net]
        x0 = edge[side] if side < 0 else edge[side] - PIN_LENGTH
        drawing.pin(INPUTS.get(net, net), x0, pin[1], x0 + PIN_LENGTH, pin[3])
    for net, pin in array.items():
        if net not in INPUTS:
            drawing.pin(net, *pin)
    drawing.pin("iref", *above["iref"])

    # inner net names
    for net, x, y in names(mirror, mirror_origin, "xmirror_") + names(branches, branch_origin, "xbranches_", True):
        drawing.name(net, x, y)
    return cell
