from dataclasses import dataclass

import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, finger, snap, spread, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing
from bohgainstepsizer.netlist import NFET

NAMES = ("tia_amp_out", "tia_amp_in")
RING_CLEAR = 140
MARGIN = kit.NWELL_PDIFF_ENCLOSURE + RING_CLEAR
WELL_SPACE = 130  # difftap.11, p-tap to n-well
LEVEL_PITCH = 2 * STRAP_END + kit.MET2_SPACE
HALF = STRAP // 2

# each row left to right: an instance and the terminal on its finger's left
NFETS = (("mt", "source"), ("mna", "drain"), ("ma", "source"), ("mb", "source"), ("mnb", "source"))
PFETS = (("mlc", "drain"), ("mla", "source"), ("mlb", "source"), ("mld", "source"))
# the pfet over each nfet, and the sides of the nfet's and the pfet's fingers that carry their shared net
COLUMNS = {"mna": ("mlc", "left", "left"), "ma": ("mla", "right", "right"), "mb": ("mlb", "right", "right"),
           "mnb": ("mld", "right", "right")}


@dataclass
class Placed:
    """One finger turned over, so that its gate head lies below its diffusion: x of its left end and y of its
    diffusion's upper edge, in nm in the cell."""

    device: object
    unit: object
    left: str
    right: str
    x: int = 0
    y: int = 0

    def terminal(self, side):
        return self.x + (self.unit.source if side == "left" else self.unit.drain)

    @property
    def gate(self):
        return self.x + self.unit.gate

    def at(self, y):
        return self.y - y

    def strap(self):
        return self.at(self.unit.strap[1]), self.at(self.unit.strap[0])

    def pad(self):
        return self.at(self.unit.gate_pad[3]), self.at(self.unit.gate_pad[1])

    def pad_via(self):
        return self.at(pad_middle(self.unit))


def pad_middle(unit):
    """y of a finger's gate via, in the finger's own y."""
    return snap((unit.gate_pad[1] + unit.gate_pad[3]) // 2)


def instances(design, name, names=NAMES):
    """The design's transistors of the cell name, which must be one of names: {instance: device}."""
    from .. import devices
    found = {device.instance: device for device in devices(design) if device.cell == name}
    if name not in names or not found:
        raise DesignError(f"no cell {name!r} is drawn here; the cells are {', '.join(names)}")
    return found


def fingers(name, found, order, units):
    row = []
    for instance, left in order:
        device = found[instance]
        kind = "n" if device.model == NFET else "p"
        key = (kind, device.w, device.l)
        if key not in units:
            units[key] = finger(f"{name}_{instance}", device.w, device.l, kind, three_straps=True)
        right = device.source if left == "drain" else device.drain
        row.append(Placed(device, units[key], getattr(device, left), right))
    return row


def pack(row, end):
    """Set the left ends of the fingers of row, a diffusion space apart from end on; gives the right end of the last."""
    for placed in row:
        placed.x = end + kit.DIFF_SPACE
        end = placed.x + placed.unit.length_x
    return end


def columns(n_row, p_row, pairs=COLUMNS):
    """Left ends of the fingers, each paired pfet above its nfet so that their shared net rises straight between
    them. A pfet of no pair is packed against its left neighbour, or before the first pair against its right one."""
    partners = {placed.device.instance: placed for placed in p_row}
    waiting = list(p_row)
    ends = {"n": -kit.DIFF_SPACE, "p": None}
    for placed in n_row:
        x = ends["n"] + kit.DIFF_SPACE
        if placed.device.instance in pairs:
            instance, side, partner_side = pairs[placed.device.instance]
            partner = partners[instance]
            index = waiting.index(partner)
            between, waiting = waiting[:index], waiting[index + 1:]
            offset = placed.terminal(side) - placed.x
            partner_offset = partner.terminal(partner_side) - partner.x
            anchor = x + offset
            if ends["p"] is not None:
                anchor = max(anchor, pack(between, ends["p"]) + kit.DIFF_SPACE + partner_offset)
            x = anchor - offset
            partner.x = anchor - partner_offset
            if ends["p"] is None:
                right = partner.x
                for other in reversed(between):
                    other.x = right - kit.DIFF_SPACE - other.unit.length_x
                    right = other.x
            ends["p"] = partner.x + partner.unit.length_x
        placed.x = x
        ends["n"] = x + placed.unit.length_x
    pack(waiting, -kit.DIFF_SPACE if ends["p"] is None else ends["p"])


def stand(row, bottom):
    """Set each finger's y so that the lower edges of the row's diffusions lie at bottom."""
    for placed in row:
        placed.y = bottom + placed.unit.width


def below(row):
    """How far the row's gate heads reach below its diffusions."""
    return max(placed.unit.top - placed.unit.width for placed in row)


def implant(drawing, row, layer):
    """The implant between neighbouring fingers, which would otherwise leave slots under the implant space."""
    grow = kit.IMPLANT_ENCLOSURE
    for left, right in zip(row, row[1:]):
        top = min(left.y, right.y)
        bottom = max(left.y - left.unit.width, right.y - right.unit.width)
        drawing.rect(layer, left.x + left.unit.length_x, bottom - grow, right.x, top + grow)


def clear(row, bottom, top):
    return (min(placed.x for placed in row) - MARGIN, bottom - RING_CLEAR,
            max(placed.x + placed.unit.length_x for placed in row) + MARGIN, top + MARGIN)


def depths(n_row, count):
    """Depths of count met2 levels under the top of the nfet row, and the row's height that holds them all above
    every gate via, since the gate lines leave downward."""
    base = min(placed.unit.strap[0] for placed in n_row) + STRAP_END
    found = [base + k * LEVEL_PITCH for k in range(count)]
    clearance = found[-1] + HALF + kit.MET2_SPACE + STRAP_END
    return found, max(placed.unit.width + max(0, clearance - pad_middle(placed.unit)) for placed in n_row)


@dataclass
class Frame:
    """Where the two rows stand, in nm: the clear insides and the tap boxes of the lower P+ ring and of the upper
    N-well ring, and the top of the nfet row."""

    n_clear: tuple
    p_clear: tuple
    lower: tuple
    upper: tuple
    n_top: int


def frame(drawing, n_row, p_row, height):
    """Move the rows so that the cell's left edge lies at the origin, stand the nfet row height high at the bottom
    and the pfet row above it, and draw the fingers, the implants between them and both rings."""
    outside = rings.WIDTH + MARGIN
    left = min(min(placed.x for placed in n_row) - outside - kit.IMPLANT_ENCLOSURE,
               min(placed.x for placed in p_row) - outside - kit.NWELL_NTAP_ENCLOSURE)
    for placed in n_row + p_row:
        placed.x -= left

    # rows, bottom to top
    n_bottom = kit.IMPLANT_ENCLOSURE + rings.WIDTH + RING_CLEAR + below(n_row)
    n_top = n_bottom + height
    n_clear = clear(n_row, n_bottom - below(n_row), n_top)
    p_bottom = n_clear[3] + 2 * rings.WIDTH + WELL_SPACE + kit.NWELL_NTAP_ENCLOSURE + RING_CLEAR + below(p_row)
    p_clear = clear(p_row, p_bottom - below(p_row), p_bottom + max(placed.unit.width for placed in p_row))
    stand(n_row, n_bottom)
    stand(p_row, p_bottom)

    # fingers, implants and rings
    for placed in n_row + p_row:
        drawing.place(placed.unit, placed.x, placed.y, flipped=True)
    implant(drawing, n_row, kit.NSDM)
    implant(drawing, p_row, kit.PSDM)
    return Frame(n_clear, p_clear, rings.p_ring(drawing.cell, n_clear), rings.n_ring(drawing.cell, p_clear), n_top)


class Straps:
    """The met1 strap of every source and drain, grown to reach each via, bar and rail that it feeds."""

    def __init__(self, drawing, rows):
        self.drawing = drawing
        self.spans = {}
        for row in rows:
            for placed in row:
                for side in ("left", "right"):
                    self.spans[placed.device.instance, side] = (placed.terminal(side), *placed.strap())

    def reach(self, placed, side, *ys):
        x, y0, y1 = self.spans[placed.device.instance, side]
        self.spans[placed.device.instance, side] = (x, min(y0, *ys), max(y1, *ys))

    def via(self, placed, side, y):
        via_stack(self.drawing.cell, placed.terminal(side), y)
        self.reach(placed, side, y - STRAP_END, y + STRAP_END)

    def draw(self):
        for x, y0, y1 in self.spans.values():
            self.drawing.strap(x, y0, y1)


def rails(straps, n_row, p_row, outline):
    """Grow every strap on a row's body net up into the top side of the row's ring."""
    for row, ring in ((n_row, outline.n_clear), (p_row, outline.p_clear)):
        rail = row[0].device.body
        for placed in row:
            for side, net in (("left", placed.left), ("right", placed.right)):
                if net == rail:
                    straps.reach(placed, side, ring[3] + rings.WIDTH // 2)


def bar(drawing, placed, first, last):
    """A met1 bar from x first to last at the height of placed's gate pad; gives its lower and upper edge."""
    low, high = placed.pad()
    drawing.rect(kit.MET1, first - HALF, low, last + HALF, high)
    return low, high


def drop(drawing, straps, pfet, nfet, sides, level, end=None):
    """A met2 line from a via at the lower end of the pfet's strap down to a via on the nfet's strap at level, and on
    down to end if given; sides are the nfet's and the pfet's sides that carry the net."""
    side, partner_side = sides
    x = nfet.terminal(side)
    top = pfet.at(pfet.unit.strap[1] - STRAP_END)
    straps.via(pfet, partner_side, top)
    straps.via(nfet, side, level)
    patch(drawing, x, level)
    line(drawing, x, top + STRAP_END, level if end is None else end)


def gate_line(drawing, placed, end=0):
    """A via on placed's gate pad and a met2 line from it to the height end, by default the cell's bottom edge;
    gives the line's x."""
    y = placed.pad_via()
    via_stack(drawing.cell, placed.gate, y)
    line(drawing, placed.gate, end, y + STRAP_END if end < y else y - STRAP_END)
    return placed.gate


def gate_up(drawing, placed, level):
    """A met1 strap from placed's gate pad up over its gate to a via at level."""
    drawing.strap(placed.gate, placed.pad()[0], level + STRAP_END)
    via_stack(drawing.cell, placed.gate, level)


def bottom_pins(drawing, pins):
    """A met2 pin at the bottom edge on each line of {net: x}."""
    for net, x in pins.items():
        drawing.pin(net, x - HALF, 0, x + HALF, PIN_LENGTH)


def rail_pin(drawing, ring, net, side):
    """A met2 pin along the left, right or top side of a ring's tap box, over a row of vias to its met1."""
    if side == "top":
        middle = ring[3] - rings.WIDTH // 2
        for x in spread(ring[0] + STRAP_END, ring[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
            via_stack(drawing.cell, x + kit.VIA_SIZE // 2, middle)
        drawing.pin(net, ring[0], ring[3] - rings.WIDTH, even(ring[0], ring[2]), ring[3])
        return
    x0 = ring[0] if side == "left" else ring[2] - rings.WIDTH
    for y in spread(ring[1] + STRAP_END, ring[3] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(drawing.cell, x0 + rings.WIDTH // 2, y + kit.VIA_SIZE // 2)
    drawing.pin(net, x0, ring[1], x0 + rings.WIDTH, even(ring[1], ring[3]))


def patch(drawing, x, y):
    """met2 over a via, with the end enclosure above and below so that a line may leave it sideways."""
    drawing.rect(kit.MET2, x - HALF, y - STRAP_END, x + HALF, y + STRAP_END)


def line(drawing, x, y0, y1):
    drawing.rect(kit.MET2, x - HALF, min(y0, y1), x + HALF, max(y0, y1))


def bus(drawing, y, xs):
    drawing.rect(kit.MET2, min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)
    for x in xs:
        patch(drawing, x, y)


def even(low, high):
    """high, brought down so that a pin from low ends with its label on the grid."""
    return low + 2 * snap((high - low) // 2)


def build(design, name):
    """One loop amplifier: its nfets in one row in a P+ ring on vss at the bottom, its pfets in one row in an
    N-well ring on vdd above, every finger turned over so that its gate head lies below its diffusion.

    The nfet row holds mt, mna, ma, mb and mnb, the input pair side by side in the same orientation between the
    mirror's two fingers. Each pfet stands above the nfet that shares its drain net (mlc over mna on dn, mla over
    ma on da, mlb over mb on db, mld over mnb on out), so that the net rises on a straight met2 line. In the nfet
    row those lines end on three met2 levels from the top of the diffusion down: da, db and out on the first,
    the dn bus to mnb's gate on the second and the t bus on the third. The diodes join their gates at the gate
    pads on met1, mla and mlc on da, mlb and mld on db. a, b, nb and out leave on met2 to pins on the bottom
    edge, vdd takes a met2 pin along the upper ring's top side and vss one along the lower ring's left side.
    """
    found = instances(design, name)
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    units = {}
    n_row = fingers(name, found, NFETS, units)
    p_row = fingers(name, found, PFETS, units)
    columns(n_row, p_row)
    n, p = ({placed.device.instance: placed for placed in row} for row in (n_row, p_row))
    found_depths, height = depths(n_row, 3)
    outline = frame(drawing, n_row, p_row, height)
    levels = [outline.n_top - depth for depth in found_depths]
    straps = Straps(drawing, (n_row, p_row))
    rails(straps, n_row, p_row, outline)

    # diodes at the gate pads
    diodes = ((p["mla"], "right", p["mlc"].gate, p["mla"].terminal("right")),
              (p["mlb"], "right", p["mlb"].gate, p["mld"].gate),
              (n["mna"], "left", n["mna"].terminal("left"), n["mna"].gate))
    for placed, side, first, last in diodes:
        straps.reach(placed, side, *bar(drawing, placed, first, last))

    # drains rising from the pfets
    landings = {"mna": levels[1], "ma": levels[0], "mb": levels[0], "mnb": levels[0]}
    for instance, level in landings.items():
        partner, *sides = COLUMNS[instance]
        drop(drawing, straps, p[partner], n[instance], sides, level, 0 if instance == "mnb" else None)

    # dn and t buses
    mnb = n["mnb"]
    gate_up(drawing, mnb, levels[1])
    bus(drawing, levels[1], [n["mna"].terminal("left"), mnb.gate])
    tail = ((n["mt"], "right"), (n["ma"], "left"), (n["mb"], "left"))
    for placed, side in tail:
        straps.via(placed, side, levels[2])
    bus(drawing, levels[2], [placed.terminal(side) for placed, side in tail])
    straps.draw()
    for placed, side, level in ((n["ma"], "left", 2), (n["ma"], "right", 0), (n["mb"], "right", 0), (n["mna"], "left", 1)):
        drawing.name(getattr(placed, side), placed.terminal(side), levels[level])

    # gates down to pins
    pins = {mnb.right: mnb.terminal("right")}
    for instance in ("ma", "mb", "mt"):
        pins[n[instance].device.gate] = gate_line(drawing, n[instance])
    bottom_pins(drawing, pins)
    rail_pin(drawing, outline.lower, n_row[0].device.body, "left")
    rail_pin(drawing, outline.upper, p_row[0].device.body, "top")
    return cell
