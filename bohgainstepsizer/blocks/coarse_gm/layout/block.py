import math
from dataclasses import dataclass, field

import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import gaterow
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing, box, pins

from ..design import GROUPS
from . import loads, pairs, reference, tails

NAME = "coarse_gm"
SWITCHED = tuple(range(2, len(GROUPS) + 1))
TRACK_PITCH = STRAP + kit.MET1_SPACE
STUB_PITCH = STRAP + kit.MET2_SPACE
NWELL_SPACE = 1270  # nwell.2a
# Of the 24 orders of the arrays, bottom to top, this one gives the least box.
STACK = ((reference, "p"), (tails, "n"), (pairs, "n"), (loads, "p"))
RINGS = {"n": kit.IMPLANT_ENCLOSURE, "p": kit.NWELL_NTAP_ENCLOSURE}
RAILS = ("vdd", "vss")
# the switch's ports and the block's nets on them, for the switch of group g
SWITCH_NETS = {"c": "c{line}", "vbn": "vbn", "vbp": "vbp", "bn": "bn{group}", "bp": "bp{group}", "vdd": "vdd", "vss": "vss"}
# the block's pins that leave the arrays on the right edge, from the cell that holds each
RIGHT_PINS = {"vss": tails, "inp": pairs, "inn": pairs, "outp": pairs, "outn": pairs, "vdd": loads, "vbp": loads,
              "iref": reference}
LINES = tuple(f"c{line}" for line in range(1, len(SWITCHED) + 1))
SEARCH_STEP = 50
# The first array track stands further from the last switch track than a pitch, so that a switch's stub and an
# array's stub at one height keep a met2 space between their ends.
ZONE_STEP = 2 * STRAP_END + kit.MET2_SPACE


@dataclass
class Stub:
    """A met2 stub at height y from a cell's pin to its net's track: from the switch column on the left (side -1)
    or from an array on the right (side 1); edge is the end in the cell's pin."""

    net: str
    y: int
    side: int
    edge: int


@dataclass
class Plan:
    """One placement of the switches: every stub, the edge (-1 bottom, 1 top) where each code line leaves, each
    net's track span, and its (zone, level) among the switch nets' or the arrays' own tracks."""

    stubs: list
    exits: dict
    spans: dict
    levels: dict = field(default_factory=dict)
    zones: dict = field(default_factory=dict)

    @property
    def width(self):
        return sum(self.zones.values())


def turned(cell, origin, flipped):
    """The labelled met2 pins and the met1 labels of a switch turned a quarter clockwise (pins on its right edge),
    or, flipped, turned over and a quarter anticlockwise (the same edge, upside down), placed at origin (nm)."""
    def point(x, y):
        return (origin[0] + y, origin[1] + (x if flipped else -x))

    found = {}
    for net, (x0, y0, x1, y1) in pins(cell, (0, 0)).items():
        (ax, ay), (bx, by) = point(x0, y0), point(x1, y1)
        found[net] = (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))
    names = []
    for label in cell.labels:
        if (label.layer, label.texttype) == kit.MET1_LABEL:
            names.append((label.text, *point(*(round(value * 1000) for value in label.origin))))
    return found, names


def switch_span(cell, flipped):
    """(bottom, top) of a turned switch about its origin's height."""
    x0, _, x1, _ = box(cell)
    return (x0, x1) if flipped else (-x1, -x0)


def stacked(cells):
    """The arrays' origins with their left edges at x = 0, bottom to top: [(cell, kind, origin)]."""
    placed, y, last = [], 0, None
    for cell, kind in cells:
        edge = box(cell)
        if last is not None:
            y += NWELL_SPACE if kind == last == "p" else kit.IMPLANT_SPACE
        placed.append((cell, kind, (-edge[0], y - edge[1])))
        y += edge[3] - edge[1]
        last = kind
    return placed


def centre(shape):
    return (shape[1] + shape[3]) // 2


def array_stubs(placed):
    """Fixed stubs of the arrays' left pins, and the (net, low, high, edge) of each rail plate, whose stub may take
    any height in it."""
    fixed, plates = [], []
    for cell, _, origin in placed:
        for net, shape in pins(cell, origin).items():
            if net in RAILS:
                plates.append((net, shape[1] + STRAP // 2, shape[3] - STRAP // 2, shape[2]))
            elif RIGHT_PINS.get(net) is None or net in ("outp", "outn", "vbp"):
                fixed.append(Stub(net, centre(shape), 1, shape[2]))
    return fixed, plates


def switch_stubs(switch, ys, flipped):
    """The stubs of the switches placed with their origins at heights ys, and their met1 labels under the block's names."""
    stubs, names = [], []
    for line, (group, y) in enumerate(zip(SWITCHED, ys), 1):
        found, inner = turned(switch, (0, y), flipped)
        for port, net in SWITCH_NETS.items():
            shape = found[port]
            stubs.append(Stub(net.format(line=line, group=group), centre(shape), -1, shape[0]))
        names += [(f"xswitch{group}_{net}", x, at) for net, x, at in inner]
    return stubs, names


def clashes(stub, others):
    """Whether a switch's stub comes within a met2 space of an array's stub on a switch track. Two stubs of one
    net clash too unless they lie at one height, since their vias would overlap."""
    return any(abs(other.y - stub.y) < STUB_PITCH and (other.net != stub.net or other.y != stub.y) for other in others)


def chosen_plates(plates, stubs):
    """A stub for each rail plate, at the height nearest its net's other stubs that clears every switch stub."""
    switch = [stub for stub in stubs if stub.side < 0]
    found = []
    for net, low, high, edge in plates:
        ys = [stub.y for stub in stubs if stub.net == net]
        target = min(max((min(ys) + max(ys)) // 2 if ys else low, low), high)
        heights = sorted(range(low, high + 1, kit.GRID), key=lambda y: abs(y - target))
        y = next((y for y in heights if not clashes(Stub(net, y, 1, edge), switch)), None)
        if y is None:
            return None
        found.append(Stub(net, y, 1, edge))
    return found


def plan(fixed, plates, switch, height):
    """The plan of one placement of the switches, whose stubs are switch, or None where a switch's stub would
    meet an array's stub on a switch track."""
    switch_nets = {stub.net for stub in switch}
    switch_tracked = [stub for stub in fixed if stub.net in switch_nets]
    if any(clashes(stub, switch_tracked) for stub in switch):
        return None
    rails = chosen_plates(plates, fixed + switch)
    if rails is None:
        return None
    stubs = fixed + rails + switch
    exits, spans = {}, {}
    reach = PIN_LENGTH + kit.MET2_SPACE + STRAP // 2
    for stub in switch:
        if stub.net in LINES:
            others = [other.y for other in stubs if other.net != stub.net]
            clear = {-1: min(others) >= reach, 1: max(others) <= height - reach}
            sides = [side for side in sorted(clear, key=lambda side: stub.y if side < 0 else height - stub.y) if clear[side]]
            if not sides:
                return None
            exits[stub.net] = sides[0]
    for net in {stub.net for stub in stubs}:
        ys = [stub.y for stub in stubs if stub.net == net]
        bottom, top = min(ys) - STRAP_END, max(ys) + STRAP_END
        if net in exits:
            bottom, top = (0, top) if exits[net] < 0 else (bottom, height)
        spans[net] = (bottom, top)
    found = Plan(stubs, exits, spans)
    for zone, members in (("switch", switch_nets), ("array", set(spans) - switch_nets)):
        chosen = gaterow.levels({net: spans[net] for net in sorted(members)})
        found.levels.update({net: (zone, level) for net, level in chosen.items()})
        found.zones[zone] = max(chosen.values(), default=-1) + 1
    return found


def build(library):
    """The block: the reference, the tail array, the input pairs and the loads stacked bottom to top with their
    left edges in line, and the three switches turned a quarter in a column on the left.

    Between the column and the arrays a channel of met1 tracks joins every net of the arrays' left pins and the
    switches' pins, each on a met2 stub from its pin. The tracks of the switches' nets lie left of those of the
    arrays' own nets, so that a switch's stub never crosses an array's stub. The switches slide along the
    column to the height where their stubs clear the arrays' and the channel is narrowest. c1 to c3 leave on their
    tracks at the top or bottom edge; the other pins are on the right edge, where the tails' vss plate, the input
    and output lines of the pairs, vbp and the vdd plate of the loads and iref of the reference run out.
    """
    cells = {module.NAME: library[module.NAME] for module, _ in STACK}
    switch = library["coarse_gm_switch"]
    placed = stacked([(cells[module.NAME], kind) for module, kind in STACK])
    height = max(origin[1] + box(cell)[3] for cell, _, origin in placed)
    fixed, plates = array_stubs(placed)

    # switch column, narrowest channel
    best = None
    pitch = switch_pitch(switch)
    for flipped in (False, True):
        bottom, top = switch_span(switch, flipped)
        column = pitch * (len(SWITCHED) - 1) + top - bottom
        for start in range(-bottom, height - column - bottom + 1, SEARCH_STEP):
            ys = [start + k * pitch for k in range(len(SWITCHED))]
            stubs, inner = switch_stubs(switch, ys, flipped)
            found = plan(fixed, plates, stubs, height)
            if found and (best is None or found.width < best[0].width):
                best = (found, ys, flipped, inner)
    if best is None:
        raise DesignError(f"{NAME}: no height of the switch column clears the arrays' stubs")
    found, ys, flipped, inner = best
    return draw(cells, switch, placed, height, found, ys, flipped, inner)


def switch_pitch(switch):
    """The least step between the origins of two switches in the column. The n-wells of the switch's gates run
    from x = 0 to its right end, left of which stand only its rail risers."""
    x0, _, x1, _ = box(switch)
    return max(x1 - x0 + kit.MET2_SPACE, x1 + NWELL_SPACE)


def draw(cells, switch, placed, height, found, ys, flipped, inner):
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    half = STRAP // 2
    column = box(switch)[3] - box(switch)[1]

    # track places, switch nets first
    first = column + kit.MET1_SPACE + half
    x_of = {}
    for net, (zone, level) in found.levels.items():
        x_of[net] = first + level * TRACK_PITCH if zone == "switch" else (
            first + (found.zones["switch"] - 1) * TRACK_PITCH + ZONE_STEP + level * TRACK_PITCH)
    last = max(x_of.values())
    left = last + half + kit.MET1_SPACE - min(RINGS.values())

    # cells
    for placed_cell, _, origin in placed:
        cell.add(gdstk.Reference(placed_cell, ((left + origin[0]) / 1000, origin[1] / 1000)))
    for y in ys:
        cell.add(gdstk.Reference(switch, (0, y / 1000), rotation=math.pi / 2 if flipped else -math.pi / 2,
                                 x_reflection=flipped))

    # stubs and tracks
    for stub in found.stubs:
        x = x_of[stub.net]
        if stub.side < 0:
            drawing.rect(kit.MET2, stub.edge, stub.y - half, x + STRAP_END, stub.y + half)
        else:
            drawing.rect(kit.MET2, x - STRAP_END, stub.y - half, left + stub.edge, stub.y + half)
        via_stack(cell, x, stub.y)
    for net, (bottom, top) in found.spans.items():
        drawing.strap(x_of[net], bottom, top)

    # pins at the top and bottom edges
    for net, side in found.exits.items():
        x = x_of[net]
        y0 = 0 if side < 0 else height - PIN_LENGTH
        drawing.pin(net, x - half, y0, x + half, y0 + PIN_LENGTH)
        via_stack(cell, x, STRAP_END if side < 0 else height - STRAP_END)

    # pins on the right edge
    right = left + max(box(placed_cell)[2] - box(placed_cell)[0] for placed_cell, _, _ in placed)
    for placed_cell, _, origin in placed:
        edge = box(placed_cell)
        for net, shape in pins(placed_cell, (left + origin[0], origin[1])).items():
            if RIGHT_PINS.get(net) is None or RIGHT_PINS[net].NAME != placed_cell.name:
                continue
            y0, y1 = (shape[1], shape[3]) if net in RAILS else (centre(shape) - half, centre(shape) + half)
            drawing.rect(kit.MET2, left + origin[0] + edge[2] - PIN_LENGTH, y0, right, y1)
            drawing.pin(net, right - PIN_LENGTH, y0, right, y1)

    # inner net names
    for net, (bottom, top) in found.spans.items():
        if net not in found.exits and net not in RIGHT_PINS:
            drawing.name(net, x_of[net], (bottom + top) // 2)
    for net, x, y in inner:
        drawing.name(net, x, y)
    return cell
