import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, snap, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing, box, names, pins

NAME = "fine_vga"
INPUTS = {"gp": "inp", "gn": "inn"}
SUPPLIES = ("vdd", "vss")
TRACK_PITCH = STRAP + kit.MET1_SPACE


def control_levels(array, outputs):
    """A track level for each control line below the branch array, 0 the highest, one net a level.

    Where a line's drop from the array lies within a met2 space of another line's rise from the decoder,
    the dropping line takes a level at least two above the rising one, so that their met2 ends clear.
    """
    reach = STRAP + kit.MET2_SPACE
    nets = sorted(outputs)
    over = {net: {other for other in nets if other != net
                  and abs(centre(array[net]) - centre(outputs[other])) < reach} for net in nets}
    chosen = {}
    while len(chosen) < len(nets):
        ready = [net for net in nets if net not in chosen and all(
            net not in over[other] or other in chosen for other in nets)]
        if not ready:
            raise DesignError(f"the control lines {' '.join(net for net in nets if net not in chosen)} can't be "
                              "routed below the branch array")
        net = ready[0]
        least = [chosen[other] + 2 for other in nets if net in over[other]]
        chosen[net] = max([max(chosen.values(), default=-1) + 1, *least])
    return chosen


def centre(pin):
    return (pin[0] + pin[2]) // 2


def build(mirror, branches, bias, decoder):
    """The block: the branch array turned over, its control and vss pins on the lower edge, the mirror
    above it and the bias on top; the decoder lies below the branch array.

    gp and gn run on met1 risers beside the mirror, gp on the left and gn on the right, fed by each cell's
    met2 pin. A met1 bridge joins the rings of the branch array and the mirror; a met2 bridge joins the
    bias's vdd tap to the mirror's vdd line, which crosses the mirror under its upper ring.

    The control lines cross a channel between the decoder and the branch array on met1 tracks, one a line,
    under a met1 plate that joins the decoder's vss to the array's ring. The decoder's vdd rises on met1
    left of the gp riser to the mirror's vdd line, and its inputs are the block's pins on the bottom edge.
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
    drawing.pin("vss", *array["vss"])
    drawing.pin("iref", *above["iref"])

    # decoder, its vdd in line with the riser
    riser = risers["gp"][0] - TRACK_PITCH
    shift = riser - centre(pins(decoder, (0, 0))["vdd"])
    coder = pins(decoder, (shift, 0))
    outputs = {net: pin for net, pin in coder.items() if net in array and net not in SUPPLIES}
    inputs = [net for net in coder if net not in array and net not in SUPPLIES]
    chosen = control_levels(array, outputs)
    floor = branch_origin[1] - branch_box[3]
    vss_y = floor - STRAP_END
    first = vss_y - STRAP_END - kit.MET1_SPACE - STRAP // 2
    track_y = {net: first - level * TRACK_PITCH for net, level in chosen.items()}
    coder_top = min(track_y.values(), default=vss_y) - STRAP_END
    coder_origin = (shift, coder_top - box(decoder)[3])
    cell.add(gdstk.Reference(decoder, (coder_origin[0] / 1000, coder_origin[1] / 1000)))
    coder = pins(decoder, coder_origin)

    # control lines
    half = STRAP // 2
    for net, y in track_y.items():
        low, high = sorted((centre(array[net]), centre(coder[net])))
        drawing.rect(kit.MET1, low - STRAP_END, y - half, high + STRAP_END, y + half)
        for pin, y0, y1 in ((array[net], y - STRAP_END, array[net][3]), (coder[net], coder[net][1], y + STRAP_END)):
            drawing.rect(kit.MET2, pin[0], y0, pin[2], y1)
            via_stack(cell, centre(pin), y)
        drawing.name(net, (low + high) // 2, y)

    # vss plate to the array's ring
    vss = coder["vss"]
    drawing.rect(kit.MET2, vss[0], vss[1], vss[2], vss_y + STRAP_END)
    via_stack(cell, centre(vss), vss_y)
    drawing.rect(kit.MET1, vss[0], vss_y - STRAP_END, ring[0] + rings.WIDTH, floor + grow + rings.WIDTH)

    # vdd riser to the mirror's vdd line
    line = below["vdd"]
    line_y = (line[1] + line[3]) // 2
    drawing.strap(riser, coder["vdd"][1], line_y + STRAP_END)
    via_stack(cell, riser, line_y)
    drawing.rect(kit.MET2, riser - STRAP_END, line[1], edge[-1] + PIN_LENGTH, line[3])

    # decoder inputs
    for net in inputs:
        drawing.pin(net, *coder[net])

    # inner net names
    for net, x, y in (names(mirror, mirror_origin, "xmirror_") + names(branches, branch_origin, "xbranches_", True)
                      + names(decoder, coder_origin, "xdecoder_")):
        drawing.name(net, x, y)
    return cell
