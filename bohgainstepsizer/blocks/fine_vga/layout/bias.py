import gdstk

from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, pfet, snap, spread, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing

from .mirror import RING_CLEAR

NAME = "fine_vga_bias"
BUS_PITCH = STRAP + kit.MET2_SPACE


def row(design):
    """The row's units left to right: "r" for MR in the centre, "p" and "n" for MBp and MBn, mirrored about MR.

    With an odd mb_units the right side swaps p and n, so that each source keeps its count.
    """
    outward = ["p" if k % 2 == 0 else "n" for k in range(design.mb_units)]
    right = outward if design.mb_units % 2 == 0 else [{"p": "n", "n": "p"}[half] for half in outward]
    return [*reversed(outward), "r", *right]


def head(unit):
    """The li1 over a finger's gate head, its one li1 shape above the diffusion."""
    for polygon in unit.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == kit.LI and round(y0 * 1000) >= unit.width:
            return tuple(round(value * 1000) for value in (x0, y0, x1, y1))
    raise ValueError(f"{unit.cell.name} has no li1 on its gate head")


def build(design):
    """The bias row and its finger cell.

    One row of pfets in an N-well ring on vdd. Sources run down to the ring; the gates share an li1 rail
    across the heads; the MB drains reach their met2 buses, which run over the diffusion; MR's drain
    joins its own gate pad.
    """
    unit = pfet(f"{NAME}_unit", design.bias_w, design.bias_l)
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    letters = row(design)
    slots = len(letters) + 2
    pitch = max(unit.length_x + kit.DIFF_SPACE, unit.drain + STRAP + kit.MET1_SPACE - unit.source)
    buses = {"gp": unit.strap[1] - STRAP_END, "gn": unit.strap[1] - STRAP_END - BUS_PITCH}
    pad = unit.gate_pad

    # units and their straps
    for slot in range(slots):
        drawing.place(unit, slot * pitch, 0)
    for slot, letter in enumerate(letters, start=1):
        x = slot * pitch
        if letter == "r":
            drawing.strap(x + unit.drain, unit.strap[1], pad[1])
            drawing.rect(kit.MET1, x + pad[0], pad[1], x + unit.drain + STRAP // 2, pad[3])
            centre = x
        else:
            bus = buses["g" + letter]
            drawing.strap(x + unit.drain, min(unit.strap[0], bus - STRAP_END), unit.strap[1])
            drawing.via("g" + letter, x + unit.drain, bus)

    # gate rail
    x0, y0, x1, y1 = head(unit)
    drawing.rect(kit.LI, pitch + x0, y0, len(letters) * pitch + x1, y1)

    # dummies shorted
    dummies = (0, (slots - 1) * pitch)
    for x in dummies:
        drawing.rect(kit.MET1, x + unit.source - STRAP // 2, pad[1], x + unit.drain + STRAP // 2, pad[3])

    # psdm and guard ring
    box = cell.bounding_box()
    inside = tuple(round(value * 1000) for value in (*box[0], *box[1]))
    drawing.rect(kit.PSDM, inside[0], inside[1], inside[2], inside[3])
    clear = (inside[0] - RING_CLEAR, inside[1] - RING_CLEAR, inside[2] + RING_CLEAR, inside[3] + RING_CLEAR)
    ring = rings.n_ring(cell, clear)
    grow = kit.NWELL_NTAP_ENCLOSURE
    edge = (ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)

    # sources and dummies to the ring
    floor = clear[1] - rings.WIDTH // 2
    for slot in range(1, slots - 1):
        drawing.strap(slot * pitch + unit.source, unit.strap[1], floor)
    for x in dummies:
        for terminal in (unit.source, unit.drain):
            drawing.strap(x + terminal, pad[3], floor)

    # met2 buses
    for (net, y), xs in drawing.vias.items():
        x0, x1 = min(xs) - STRAP_END, max(xs) + STRAP_END
        x0, x1 = (edge[0], x1) if net == "gp" else (x0, edge[2])
        drawing.rect(kit.MET2, x0, y - STRAP // 2, x1, y + STRAP // 2)

    # pins
    half = STRAP // 2
    drawing.pin("gp", edge[0], buses["gp"] - half, edge[0] + PIN_LENGTH, buses["gp"] + half)
    drawing.pin("gn", edge[2] - PIN_LENGTH, buses["gn"] - half, edge[2], buses["gn"] + half)
    x, y = centre + unit.gate, snap((pad[1] + pad[3]) // 2)
    via_stack(cell, x, y)
    drawing.rect(kit.MET2, x - half, y - STRAP_END, x + half, edge[3])
    drawing.pin("iref", x - half, edge[3] - PIN_LENGTH, x + half, edge[3])
    middle = snap((slots - 1) * pitch // 2 + unit.length_x // 2)
    tap = (middle - 1000, ring[1], middle + 1000, clear[1])
    for x in spread(tap[0] + STRAP_END, tap[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, (tap[1] + tap[3]) // 2)
    drawing.pin("vdd", *tap)
    return cell, [unit.cell]
