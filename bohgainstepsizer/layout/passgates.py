import gdstk

from . import gates, rings
from . import sky130 as kit
from .device import STRAP, snap, spread, via_stack
from .drawing import PIN_LENGTH, STRAP_END, Drawing

LINE_PITCH = STRAP + kit.MET2_SPACE


def cell(name):
    """A pass gate's cell in the logic gates' frame (gates.cell), so that it abuts them and shares their height,
    rails and pin edges: the nfet in a P+ ring on vss at the bottom, the pfet turned over in an N-well ring on
    vdd above, each with a on its left and y on its right.

    The two fingers stand in one column and take different gate inputs, so the nfet's gate leaves its pad on
    a met1 bar, over y's strap, to a met2 line right of y. a and y rise on met2 through both rows to the top
    edge, which holds every signal pin; vss is a met2 rail across the bottom edge and vdd a met2 pad on the
    upper ring's left end, with a second pad on its right end.
    """
    if name not in gates.PASS:
        raise gates.GateError(f"no pass gate {name!r}; the pass gates are {', '.join(gates.PASS)}")
    gate = gates.PASS[name]
    [n_device], [p_device] = gate.nfets, gate.pfets
    if (n_device.left, n_device.right) != (p_device.left, p_device.right):
        raise gates.GateError(f"{name}: both fingers must join the same nets left and right")
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    units = {kind: gates.fet(f"{name}_{kind}fet", kind, 1) for kind in ("n", "p")}
    unit = units["n"]
    half = STRAP // 2

    # columns, left to right
    well = kit.NWELL_PDIFF_ENCLOSURE
    outside = rings.WIDTH + kit.NWELL_NTAP_ENCLOSURE
    x0 = outside + gates.RING_CLEAR + well
    lines_x = {n_device.left: x0 + unit.source, p_device.gate: x0 + unit.gate, n_device.right: x0 + unit.drain,
               n_device.gate: x0 + unit.drain + LINE_PITCH}
    inside = (x0 - well, max(x0 + unit.length_x + well, lines_x[n_device.gate] + half + kit.MET1_SPACE))
    clear_x = (inside[0] - gates.RING_CLEAR, inside[1] + gates.RING_CLEAR)
    cell_width = clear_x[1] + outside

    # rows, bottom to top
    n_frame, p_frame = gates.frame("n"), gates.frame("p")
    n_origin = kit.IMPLANT_ENCLOSURE + rings.WIDTH + gates.RING_CLEAR - n_frame.low
    n_clear = (n_origin + n_frame.low - gates.RING_CLEAR, n_origin + n_frame.high + gates.RING_CLEAR)
    p_clear_bottom = n_clear[1] + rings.WIDTH + gates.WELL_SPACE + outside
    p_origin = p_clear_bottom + p_frame.high + gates.RING_CLEAR
    p_clear = (p_clear_bottom, p_origin - p_frame.low + gates.RING_CLEAR)
    height = p_clear[1] + outside

    # pfet row
    p_row = gates.Row(drawing, "p", gate.pfets, {1: units["p"]}, x0, p_origin, 0)
    starts = {lines_x[p_device.gate]: p_row.draw()[p_device.gate]}
    for net in (p_device.left, p_device.right):
        strap_via(p_row, lines_x[net], net)

    # nfet row and gate bar
    drawing.place(unit, x0, n_origin)
    for x in (x0 + unit.source, x0 + unit.drain):
        bottom, top = gates.strap_span(unit)
        drawing.strap(x, n_origin + bottom, n_origin + top)
        starts[x] = n_origin + snap((bottom + top) // 2)
        via_stack(cell, x, starts[x])
    pad = unit.gate_pad
    en_x = lines_x[n_device.gate]
    drawing.rect(kit.MET1, x0 + pad[0], n_origin + pad[1], en_x + half, n_origin + pad[3])
    starts[en_x] = n_origin + snap((pad[1] + pad[3]) // 2)
    via_stack(cell, en_x, starts[en_x])

    # implants and rings
    for implant, (y0, y1) in ((kit.NSDM, n_clear), (kit.PSDM, p_clear)):
        drawing.rect(implant, inside[0], y0 + gates.RING_CLEAR, inside[1], y1 - gates.RING_CLEAR)
    p_ring = rings.p_ring(cell, (clear_x[0], n_clear[0], clear_x[1], n_clear[1]))
    n_ring = rings.n_ring(cell, (clear_x[0], p_clear[0], clear_x[1], p_clear[1]))
    grow = kit.IMPLANT_ENCLOSURE
    for implant, ring in ((kit.PSDM, p_ring), (kit.NSDM, n_ring)):
        drawing.rect(implant, 0, ring[1] - grow, ring[0], ring[3] + grow)
        drawing.rect(implant, ring[2], ring[1] - grow, cell_width, ring[3] + grow)

    # met2 lines and pins
    for net, x in lines_x.items():
        drawing.rect(kit.MET2, x - half, starts[x] - STRAP_END, x + half, height)
        drawing.pin(net, x - half, height - PIN_LENGTH, x + half, height)

    # vss rail
    rail = (p_ring[1], p_ring[1] + rings.WIDTH)
    for x in spread(p_ring[0] + STRAP_END, p_ring[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, (rail[0] + rail[1]) // 2)
    drawing.pin(gates.RAILS["n"], 0, rail[0], cell_width, rail[1])

    # vdd pads at both ends
    top = (n_ring[3] - rings.WIDTH, n_ring[3])
    left = (0, min(lines_x.values()) - half - kit.MET2_SPACE)
    right = (max(lines_x.values()) + half + kit.MET2_SPACE, cell_width)
    for start, stop in (left, right):
        inner = (max(start, n_ring[0]) + STRAP_END, min(stop, n_ring[2]) - STRAP_END)
        for x in spread(*inner, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
            via_stack(cell, x + kit.VIA_SIZE // 2, (top[0] + top[1]) // 2)
    drawing.rect(kit.MET2, right[0], top[0], right[1], top[1])
    drawing.pin(gates.RAILS["p"], left[0], top[0], left[1], top[1])
    return cell


def strap_via(row, x, net):
    """A via on the strap of net at x in row, where Row.output_via would place one on y's."""
    [unit] = [unit for slot, other, unit in row.slots() if slot == x and other == net]
    bottom, top = gates.strap_span(unit)
    via_stack(row.drawing.cell, x, row.at(snap((bottom + top) // 2)))


def library(name):
    """A gdstk library of one pass gate's cell and its finger cells."""
    top = cell(name)
    drawn = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn.add(top, *top.dependencies(True))
    return drawn
