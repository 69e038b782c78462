import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import capacitor, resistor, rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, snap, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing

FEEDBACK = "tia_feedback"
SENSE = "tia_sense"
FEEDBACK_CAPS = "tia_cf"
COMPENSATION = "tia_cc"
CAP_SPACE = 2000
# the ends of Rf, drawn at the top of the row; the node between a side's segments is at the bottom
ENDS = ("outp", "outn", "inp", "inn")


def passives_of(design, cell):
    from .. import passives
    found = [part for part in passives(design) if part.cell == cell]
    if not found:
        raise DesignError(f"{design.path}: the schematic has no part of {cell}")
    return found


def joined(drawing, first, second):
    """A met1 bar joining two heads of neighbouring strips at the same height."""
    drawing.rect(kit.MET1, first.box[0], first.box[1], second.box[2], first.box[3])


def pin(drawing, terminal, net=None):
    """A labelled met2 pin over a via1 on a head."""
    x, y = terminal.centre
    via_stack(drawing.cell, x, y)
    drawing.pin(net or terminal.net, x - STRAP // 2, y - PIN_LENGTH // 2, x + STRAP // 2, y + PIN_LENGTH // 2)


def body_pin(drawing, row):
    x = snap((row.ring[0] + row.ring[2]) // 2)
    y = snap(row.ring[1] + rings.WIDTH // 2)
    via_stack(drawing.cell, x, y)
    drawing.pin(row.body, x - PIN_LENGTH // 2, y - STRAP // 2, x + PIN_LENGTH // 2, y + STRAP // 2)


def feedback(design):
    """Rf of both sides in one row, its segments in the order p, n, n, p (each side's segments about the row's
    centre), each side's segments joined in series at the bottom: the n side's by a met1 bar between its
    neighbouring heads, the p side's by a met2 bar over them."""
    parts = passives_of(design, FEEDBACK)
    if len(parts) != 4:
        raise DesignError(f"{design.path}: the feedback row is drawn for two segments a side, not {len(parts) // 2}")
    order = ("rfp_0", "rfn_0", "rfn_1", "rfp_1")
    by_name = {part.instance: part for part in parts}
    nets = []
    for name in order:
        first, second = by_name[name].nodes[:2]
        nets.append((first, second) if first in ENDS else (second, first))
    part = parts[0]
    row = resistor.row(FEEDBACK, part.model, part.w, part.l, nets, body=part.nodes[2])
    drawing = Drawing(row.cell)
    joined(drawing, row.terminals[1][1], row.terminals[2][1])
    left, right = row.terminals[0][1], row.terminals[3][1]
    y = left.centre[1]
    for terminal in (left, right):
        via_stack(row.cell, terminal.centre[0], y)
    drawing.rect(kit.MET2, left.centre[0] - STRAP_END, y - STRAP // 2, right.centre[0] + STRAP_END, y + STRAP // 2)
    for pair in row.terminals:
        pin(drawing, pair[0])
    body_pin(drawing, row)
    return row.cell


def sense(design):
    """The sense resistors and the reference resistors in one row of eight: outp, outn and the two to vocm on the
    ocm side, inp, inn and the two to vicm on the icm side. Each side's sense node joins its four heads at the
    bottom, and each reference's two heads join at the top."""
    parts = passives_of(design, SENSE)
    by_name = {part.instance: part for part in parts}
    order = (("rsop", "outp"), ("rson", "outn"), ("rdo_0", "vocm"), ("rdo_1", "vocm"),
             ("rsip", "inp"), ("rsin", "inn"), ("rdi_0", "vicm"), ("rdi_1", "vicm"))
    nets = []
    for name, top in order:
        nodes = by_name[name].nodes[:2]
        if top not in nodes:
            raise DesignError(f"{design.path}: {name} does not end on {top}")
        nets.append((top, nodes[1] if nodes[0] == top else nodes[0]))
    part = parts[0]
    row = resistor.row(SENSE, part.model, part.w, part.l, nets, body=part.nodes[2])
    drawing = Drawing(row.cell)
    for first, last in ((0, 3), (4, 7)):
        for k in range(first, last):
            joined(drawing, row.terminals[k][1], row.terminals[k + 1][1])
        pin(drawing, row.terminals[first][1])
    for k in (2, 6):
        joined(drawing, row.terminals[k][0], row.terminals[k + 1][0])
    for k in (0, 1, 2, 4, 5, 6):
        pin(drawing, row.terminals[k][0])
    body_pin(drawing, row)
    return row.cell


def capacitors(name, parts):
    """MiM capacitors side by side, flattened into one cell with their plates' pins."""
    cell = gdstk.Cell(name)
    x = 0
    for part in parts:
        drawn = capacitor.mim(f"{name}_{part.instance}", part.w, part.l, top=part.nodes[0], bottom=part.nodes[1],
                             raised=True)
        (x0, _), (x1, _) = drawn.cell.bounding_box()
        cell.add(gdstk.Reference(drawn.cell, (x / 1000 - x0, 0)))
        x += round((x1 - x0) * 1000) + CAP_SPACE
    return cell.flatten()


def feedback_caps(design):
    return capacitors(FEEDBACK_CAPS, passives_of(design, FEEDBACK_CAPS))


def compensation(design):
    return capacitors(COMPENSATION, passives_of(design, COMPENSATION))


BUILDERS = (feedback, sense, feedback_caps, compensation)
