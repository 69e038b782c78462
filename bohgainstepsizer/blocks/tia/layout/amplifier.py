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
# the nfet under each pfet, and the side of both fingers that carries their shared net
COLUMNS = {"mna": ("mlc", "left"), "ma": ("mla", "right"), "mb": ("mlb", "right"), "mnb": ("mld", "right")}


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


def instances(design, name):
    from .. import devices
    found = {device.instance: device for device in devices(design) if device.cell == name}
    if not found:
        raise DesignError(f"no amplifier cell {name!r}; the amplifiers are {', '.join(NAMES)}")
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


def columns(n_row, p_row):
    """Left ends of the fingers, each pfet above its nfet so that their shared net rises straight between them."""
    partners = {placed.device.instance: placed for placed in p_row}
    ends = {"n": -kit.DIFF_SPACE, "p": None}
    for placed in n_row:
        x = ends["n"] + kit.DIFF_SPACE
        if placed.device.instance in COLUMNS:
            instance, side = COLUMNS[placed.device.instance]
            partner = partners[instance]
            offset = placed.terminal(side) - placed.x
            partner_offset = partner.terminal(side) - partner.x
            anchor = x + offset
            if ends["p"] is not None:
                anchor = max(anchor, ends["p"] + kit.DIFF_SPACE + partner_offset)
            x = anchor - offset
            partner.x = anchor - partner_offset
            ends["p"] = partner.x + partner.unit.length_x
        placed.x = x
        ends["n"] = x + placed.unit.length_x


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

    # The gate lines leave downward, so the nfet row is made deep enough to hold its three levels above every gate via.
    base = min(placed.unit.strap[0] for placed in n_row) + STRAP_END
    depths = [base + k * LEVEL_PITCH for k in range(3)]
    clearance = depths[-1] + HALF + kit.MET2_SPACE + STRAP_END
    height = max(placed.unit.width + max(0, clearance - pad_middle(placed.unit)) for placed in n_row)

    # left edge at the origin
    outside = rings.WIDTH + MARGIN
    left = min(min(placed.x for placed in n_row) - outside - kit.IMPLANT_ENCLOSURE,
               min(placed.x for placed in p_row) - outside - kit.NWELL_NTAP_ENCLOSURE)
    for placed in n_row + p_row:
        placed.x -= left

    # rows and rings, bottom to top
    n_bottom = kit.IMPLANT_ENCLOSURE + rings.WIDTH + RING_CLEAR + below(n_row)
    n_top = n_bottom + height
    n_clear = clear(n_row, n_bottom - below(n_row), n_top)
    p_bottom = n_clear[3] + 2 * rings.WIDTH + WELL_SPACE + kit.NWELL_NTAP_ENCLOSURE + RING_CLEAR + below(p_row)
    p_clear = clear(p_row, p_bottom - below(p_row), p_bottom + max(placed.unit.width for placed in p_row))
    stand(n_row, n_bottom)
    stand(p_row, p_bottom)
    levels = [n_top - depth for depth in depths]

    # fingers, implants and rings
    for placed in n_row + p_row:
        drawing.place(placed.unit, placed.x, placed.y, flipped=True)
    implant(drawing, n_row, kit.NSDM)
    implant(drawing, p_row, kit.PSDM)
    lower = rings.p_ring(cell, n_clear)
    upper = rings.n_ring(cell, p_clear)
    straps = Straps(drawing, (n_row, p_row))

    # rails to the rings
    for row, ring in ((n_row, n_clear), (p_row, p_clear)):
        rail = row[0].device.body
        for placed in row:
            for side, net in (("left", placed.left), ("right", placed.right)):
                if net == rail:
                    straps.reach(placed, side, ring[3] + rings.WIDTH // 2)

    # diodes at the gate pads
    diodes = ((p["mla"], "right", p["mlc"].gate, p["mla"].terminal("right")),
              (p["mlb"], "right", p["mlb"].gate, p["mld"].gate),
              (n["mna"], "left", n["mna"].terminal("left"), n["mna"].gate))
    for placed, side, first, last in diodes:
        low, high = placed.pad()
        drawing.rect(kit.MET1, first - HALF, low, last + HALF, high)
        straps.reach(placed, side, low, high)

    # drains rising from the pfets
    landings = {"mna": levels[1], "ma": levels[0], "mb": levels[0], "mnb": levels[0]}
    for instance, level in landings.items():
        partner, side = COLUMNS[instance]
        x = n[instance].terminal(side)
        top = p[partner].at(p[partner].unit.strap[1] - STRAP_END)
        straps.via(p[partner], side, top)
        straps.via(n[instance], side, level)
        patch(drawing, x, level)
        line(drawing, x, top + STRAP_END, 0 if instance == "mnb" else level)

    # dn and t buses
    mnb = n["mnb"]
    drawing.strap(mnb.gate, mnb.pad()[0], levels[1] + STRAP_END)
    via_stack(cell, mnb.gate, levels[1])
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
        placed = n[instance]
        y = placed.pad_via()
        via_stack(cell, placed.gate, y)
        line(drawing, placed.gate, 0, y + STRAP_END)
        pins[placed.device.gate] = placed.gate
    for net, x in pins.items():
        drawing.pin(net, x - HALF, 0, x + HALF, PIN_LENGTH)

    # rail pins
    middle = lower[0] + rings.WIDTH // 2
    for y in spread(lower[1] + STRAP_END, lower[3] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, middle, y + kit.VIA_SIZE // 2)
    drawing.pin(n_row[0].device.body, lower[0], lower[1], lower[0] + rings.WIDTH, even(lower[1], lower[3]))
    middle = upper[3] - rings.WIDTH // 2
    for x in spread(upper[0] + STRAP_END, upper[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, middle)
    drawing.pin(p_row[0].device.body, upper[0], upper[3] - rings.WIDTH, even(upper[0], upper[2]), upper[3])
    return cell
