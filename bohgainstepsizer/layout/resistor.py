from dataclasses import dataclass

import gdstk

from . import rings
from . import sky130 as kit
from .device import STRAP, cuts, nanometres, rect, snap, spread, via_stack
from .drawing import PIN_LENGTH, Drawing

# the implant that makes each model
MODELS = {"sky130_fd_pr__res_high_po": kit.RPM, "sky130_fd_pr__res_xhigh_po": kit.URPM}

# Magic's xpc terminal takes this much of the resistor marker at each end, hence l=l+0.16 in its device line.
MAGIC_END = kit.RESISTOR_SLOT_ENCLOSURE
HEAD_POLY = kit.RESISTOR_HEAD - MAGIC_END


@dataclass(frozen=True)
class Terminal:
    """One resistor end: its net and the met1 over its contact head, (x0, y0, x1, y1) in nm."""
    net: str
    box: tuple

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return snap((x0 + x1) // 2), snap((y0 + y1) // 2)


@dataclass
class ResistorRow:
    """A drawn row: the active resistors' (top, bottom) terminals in the order given, the x of every strip's
    left edge from the left dummy on, and the ring's outer box, all in nm in the cell."""
    cell: gdstk.Cell
    model: str
    width: int
    length: int
    body: str
    terminals: list
    strips: list
    ring: tuple


def body_length(length):
    """The drawn length of the resistor marker and of the poly between the contact slots for a schematic l
    (nm), and the body that Magic measures between its xpc terminals."""
    return length, length - 2 * MAGIC_END


def checked(model, width_um, length_um):
    if model not in MODELS:
        raise ValueError(f"unknown resistor model {model!r}; use one of {', '.join(MODELS)}")
    if not width_um >= kit.RESISTOR_WIDTH / 1000:
        raise ValueError(f"a resistor width of {width_um} um is below the least of {kit.RESISTOR_WIDTH / 1000} um")
    if not length_um >= kit.RESISTOR_LENGTH / 1000:
        raise ValueError(f"a resistor length of {length_um} um is below the least of {kit.RESISTOR_LENGTH / 1000} um")
    return nanometres(width_um, "a resistor width"), nanometres(length_um, "a resistor length")


def strip(cell, x, bottom, width, length):
    """One resistor from its lower head's end at (x, bottom): its terminals' met1 boxes, bottom then top."""
    low = bottom + HEAD_POLY
    high = low + length
    rect(cell, kit.POLY, x, bottom, x + width, high + HEAD_POLY)
    rect(cell, kit.POLY_RESISTOR, x, low, x + width, high)

    # slotted heads with li1, mcon and met1
    enclose = kit.RESISTOR_SLOT_ENCLOSURE
    columns = spread(x + enclose, x + width - enclose, kit.RESISTOR_SLOT_WIDTH, kit.RESISTOR_SLOT_SPACE)
    heads = []
    for slot, head in ((low - kit.RESISTOR_SLOT_LENGTH, (bottom, low + MAGIC_END)),
                       (high, (high - MAGIC_END, high + HEAD_POLY))):
        for column in columns:
            rect(cell, kit.LICON, column, slot, column + kit.RESISTOR_SLOT_WIDTH, slot + kit.RESISTOR_SLOT_LENGTH)
        box = (x, head[0], x + width, head[1])
        rect(cell, kit.LI, *box)
        rect(cell, kit.MET1, *box)
        inset = kit.MET1_MCON_END_ENCLOSURE
        cuts(cell, kit.MCON, kit.MCON_SIZE, spread(x + inset, x + width - inset, kit.MCON_SIZE, kit.MCON_SPACE),
             spread(head[0] + inset, head[1] - inset, kit.MCON_SIZE, kit.MCON_SPACE))
        heads.append(box)
    return heads


def row(name, model, width_um, length_um, nets, body="vss"):
    """A row of model resistors, W and L in um, one for each (top net, bottom net) in nets from the left,
    between two dummies tied to body, in a P+ ring on body."""
    width, length = checked(model, width_um, length_um)
    nets = [tuple(pair) for pair in nets]
    if not nets or any(len(pair) != 2 for pair in nets):
        raise ValueError(f"nets must list a (top net, bottom net) pair for each resistor, not {nets!r}")
    cell = gdstk.Cell(name)
    pitch = width + kit.RESISTOR_SPACE
    count = len(nets) + 2
    inner = rings.WIDTH + kit.RESISTOR_DIFF_SPACE
    strips = [inner + k * pitch for k in range(count)]
    right = strips[-1] + width
    top = inner + 2 * HEAD_POLY + length
    heads = [strip(cell, x, inner, width, length) for x in strips]

    # implants over the whole row
    for layer, grow in ((MODELS[model], kit.RPM_ENCLOSURE), (kit.NPC, kit.RESISTOR_NPC_ENCLOSURE)):
        rect(cell, layer, inner - grow, inner - grow, right + grow, top + grow)
    clear = (rings.WIDTH, rings.WIDTH, right + kit.RESISTOR_DIFF_SPACE, top + kit.RESISTOR_DIFF_SPACE)
    outer = rings.p_ring(cell, clear)

    # One psdm covers the row and the ring, since the resistors' own would lie under psd.1 from the ring's.
    grow = kit.IMPLANT_ENCLOSURE
    rect(cell, kit.PSDM, clear[0] - grow, clear[1] - grow, clear[2] + grow, clear[3] + grow)

    # dummies tied to the ring
    for (bottom_head, top_head), side in ((heads[0], clear[0]), (heads[-1], clear[2])):
        for box in (bottom_head, top_head):
            rect(cell, kit.MET1, side, box[1], box[0] if side < box[0] else box[2], box[3])

    terminals = [(Terminal(high, heads[k + 1][1]), Terminal(low, heads[k + 1][0])) for k, (high, low) in enumerate(nets)]
    return ResistorRow(cell, model, width, length, body, terminals, strips, outer)


def label_pins(row):
    """A labelled met2 pin over a via1 on every active terminal, and one on the ring's lower side for the body."""
    drawing = Drawing(row.cell)
    for pair in row.terminals:
        for terminal in pair:
            x, y = terminal.centre
            via_stack(row.cell, x, y)
            drawing.pin(terminal.net, x - STRAP // 2, y - PIN_LENGTH // 2, x + STRAP // 2, y + PIN_LENGTH // 2)
    x = snap((row.ring[0] + row.ring[2]) // 2)
    y = snap(row.ring[1] + rings.WIDTH // 2)
    via_stack(row.cell, x, y)
    drawing.pin(row.body, x - PIN_LENGTH // 2, y - STRAP // 2, x + PIN_LENGTH // 2, y + STRAP // 2)
    return row
