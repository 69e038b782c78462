from collections.abc import Callable
from dataclasses import dataclass
from functools import cache

import gdstk

from . import rings
from . import sky130 as kit
from .device import STRAP, finger, nanometres, snap, spread, via_stack
from .drawing import PIN_LENGTH, STRAP_END, Drawing

LENGTH = 0.15
NFET_WIDTH = 0.42
PFET_WIDTH = 0.84
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
RAILS = {"n": "vss", "p": "vdd"}
OUTPUT = "y"
RING_CLEAR = 140
WELL_SPACE = 130  # difftap.11, p-tap to n-well
SHORTEST_STRAP = snap(kit.MET1_AREA // STRAP) + 2 * kit.GRID


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor: its gate input, the nets on its finger's left and right terminals, and the depth of
    the series stack that it stands in, which multiplies its width."""

    gate: str
    left: str
    right: str
    stack: int = 1


@dataclass(frozen=True)
class Gate:
    """Ports in SPICE order, y as a function of the inputs, and the devices left to right in each row."""

    ports: tuple
    logic: Callable
    nfets: tuple
    pfets: tuple

    @property
    def inputs(self):
        return self.ports[:-3]


# The terminals are ordered so that neighbours share a net where they can and one column carries y in both rows.
GATES = {
    "cmos_inv": Gate(("a", "y", "vdd", "vss"), lambda a: not a,
                     nfets=(Device("a", "vss", "y"),),
                     pfets=(Device("a", "vdd", "y"),)),
    "cmos_nand2": Gate(("a", "b", "y", "vdd", "vss"), lambda a, b: not (a and b),
                       nfets=(Device("a", "vss", "n1", 2), Device("b", "n1", "y", 2)),
                       pfets=(Device("a", "y", "vdd"), Device("b", "vdd", "y"))),
    "cmos_nor2": Gate(("a", "b", "y", "vdd", "vss"), lambda a, b: not (a or b),
                      nfets=(Device("a", "y", "vss"), Device("b", "vss", "y")),
                      pfets=(Device("a", "vdd", "p1", 2), Device("b", "p1", "y", 2))),
    "cmos_nor3": Gate(("a", "b", "c", "y", "vdd", "vss"), lambda a, b, c: not (a or b or c),
                      nfets=(Device("a", "vss", "y"), Device("b", "y", "vss"), Device("c", "vss", "y")),
                      pfets=(Device("a", "vdd", "p1", 3), Device("b", "p1", "p2", 3), Device("c", "p2", "y", 3))),
    "cmos_aoi21": Gate(("a1", "a2", "b", "y", "vdd", "vss"), lambda a1, a2, b: not (a1 and a2 or b),
                       nfets=(Device("a1", "vss", "n1", 2), Device("a2", "n1", "y", 2), Device("b", "vss", "y")),
                       pfets=(Device("a1", "vdd", "p1", 2), Device("a2", "p1", "vdd", 2), Device("b", "p1", "y", 2))),
    "cmos_oai21": Gate(("a1", "a2", "b", "y", "vdd", "vss"), lambda a1, a2, b: not ((a1 or a2) and b),
                       nfets=(Device("a1", "y", "n1", 2), Device("a2", "n1", "y", 2), Device("b", "n1", "vss", 2)),
                       pfets=(Device("a1", "vdd", "p1", 2), Device("a2", "p1", "y", 2), Device("b", "vdd", "y"))),
}
# pass gates: y follows a while en is high and enb low, and floats otherwise
PASS = {
    "cmos_tgate": Gate(("a", "en", "enb", "y", "vdd", "vss"), lambda a, en, enb: a if en and not enb else None,
                       nfets=(Device("en", "a", "y"),),
                       pfets=(Device("enb", "a", "y"),)),
}


def lookup(name):
    found = GATES | PASS
    if name not in found:
        raise GateError(f"no gate {name!r}; the gates are {', '.join(found)}")
    return found[name]


def width(kind, stack):
    """The width in nm of a device in a series stack of that depth."""
    return nanometres(NFET_WIDTH if kind == "n" else PFET_WIDTH, "a gate width") * stack


def devices(gate):
    return (("n", gate.nfets), ("p", gate.pfets))


def spice(name):
    """The gate's subcircuit; each source is the terminal toward the device's rail."""
    gate = lookup(name)
    lines = [f".subckt {name} {' '.join(gate.ports)}"]
    for kind, row in devices(gate):
        for device in row:
            drain, source = device.right, device.left
            if source == OUTPUT or drain == RAILS[kind]:
                drain, source = source, drain
            lines.append(f"x{kind}{device.gate} {drain} {device.gate} {source} {RAILS[kind]} {MODELS[kind]} "
                         f"w={width(kind, device.stack) / 1000:g} l={LENGTH:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def spice_all():
    return "\n".join(spice(name) for name in GATES)


def fet(name, kind, stack):
    """A finger with three straps, so that every terminal can pass its gate pad to the channel."""
    return finger(name, width(kind, stack) / 1000, LENGTH, kind, three_straps=True)


def strap_span(placed):
    """A terminal strap's extent, lengthened toward the far side of a narrow finger to meet the met1 area."""
    return min(placed.strap[0], placed.strap[1] - SHORTEST_STRAP), placed.strap[1]


@dataclass(frozen=True)
class Frame:
    """A row's levels in the finger's own y, common to every gate: the far side lies below the diffusion,
    the channel above the gate pads, and low and high bound what the ring holds."""

    far: tuple
    channel: tuple
    low: int
    high: int


@cache
def frame(kind):
    stacks = sorted({device.stack for gate in GATES.values() for device in dict(devices(gate))[kind]})
    units = [fet("frame", kind, stack) for stack in stacks]
    far_top = min(strap_span(unit)[0] for unit in units) - kit.MET1_SPACE
    channel_bottom = max(unit.gate_pad[3] for unit in units) + kit.MET1_SPACE
    far, channel = (far_top - STRAP, far_top), (channel_bottom, channel_bottom + STRAP)
    well = kit.NWELL_PDIFF_ENCLOSURE
    low = min(far[0], -kit.GATE_EXTENSION, -well)
    high = max(channel[1], *(unit.top for unit in units), *(unit.width + well for unit in units))
    return Frame(far, channel, low, high)


class Row:
    """One row of fingers drawn in the finger's own y: the n row as drawn, the p row turned over, so that
    both turn their gate heads to the gap between the rings."""

    def __init__(self, drawing, kind, row, units, x0, origin, pitch):
        self.drawing, self.kind, self.row, self.units = drawing, kind, row, units
        self.x0, self.origin, self.pitch = x0, origin, pitch
        self.sign = 1 if kind == "n" else -1
        self.frame = frame(kind)

    def at(self, y):
        return self.origin + self.sign * y

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, self.at(y0), x1, self.at(y1))

    def strap(self, x, y0, y1):
        self.rect(kit.MET1, x - STRAP // 2, y0, x + STRAP // 2, y1)

    def column(self, k):
        return self.x0 + k * self.pitch

    def slots(self):
        """(x, net, unit) of every terminal, left to right."""
        found = []
        for k, device in enumerate(self.row):
            unit = self.units[device.stack]
            found += [(self.column(k) + unit.source, device.left, unit),
                      (self.column(k) + unit.drain, device.right, unit)]
        return found

    def clear(self):
        """The ring's clear inside, in the finger's own y."""
        return self.frame.low - RING_CLEAR, self.frame.high + RING_CLEAR

    def draw(self):
        """Fingers, straps, bars and vias; gives {input: gate via y} in the cell."""
        slots = self.slots()
        rail = RAILS[self.kind]
        gates = {}
        for k, device in enumerate(self.row):
            unit = self.units[device.stack]
            self.drawing.place(unit, self.column(k), self.origin, self.sign < 0)
            gates[device.gate] = self.at(snap((unit.gate_pad[1] + unit.gate_pad[3]) // 2))
            via_stack(self.drawing.cell, self.column(k) + unit.gate, gates[device.gate])

        # straps and rails
        ring_side = self.clear()[0] - rings.WIDTH // 2
        for x, net, unit in slots:
            bottom, top = strap_span(unit)
            self.strap(x, ring_side if net == rail else bottom, top)

        # bars between neighbours
        groups = list(range(len(slots)))
        for k in range(1, len(slots) - 1, 2):
            (x0, net, left), (x1, other, right) = slots[k], slots[k + 1]
            if net == other:
                (a0, a1), (b0, b1) = strap_span(left), strap_span(right)
                self.rect(kit.MET1, x0, max(a0, b0), x1, min(a1, b1))
                groups[k + 1] = groups[k]

        # channel and far bars
        taken = {"channel": [], "far": []}
        rails = [x for x, net, _ in slots if net == rail]
        for net in dict.fromkeys(net for _, net, _ in slots):
            members = [k for k, (_, other, _) in enumerate(slots) if other == net]
            if net == rail or len({groups[k] for k in members}) < 2:
                continue
            xs = [slots[k][0] for k in members]
            span = (min(xs) - STRAP // 2 - kit.MET1_SPACE, max(xs) + STRAP // 2 + kit.MET1_SPACE)

            def free(level):
                clashes = [other for other in taken[level] if other[0] < span[1] and span[0] < other[1]]
                return not clashes and (level == "channel" or not any(span[0] < x < span[1] for x in rails))

            level = next((level for level in ("channel", "far") if free(level)), None)
            if level is None:
                raise GateError(f"{self.kind} row: no free level for net {net}")
            taken[level].append(span)
            bar = getattr(self.frame, level)
            for k in members:
                bottom, top = strap_span(slots[k][2])
                if level == "far":
                    self.strap(slots[k][0], bar[0], top)
                else:
                    self.strap(slots[k][0], bottom, bar[1])
            self.rect(kit.MET1, min(xs) - STRAP // 2, bar[0], max(xs) + STRAP // 2, bar[1])
        return gates

    def output_via(self, x):
        """A via on the output's strap at x; gives its y in the cell."""
        [unit] = [unit for slot, net, unit in self.slots() if slot == x and net == OUTPUT]
        bottom, top = strap_span(unit)
        y = self.at(snap((bottom + top) // 2))
        via_stack(self.drawing.cell, x, y)
        return y


def cell(name):
    """The gate's cell, its lower left corner at the origin: the nfets in a P+ ring on vss at the bottom,
    the pfets in an N-well ring on vdd above. Each input and y rise on met2 to a pin on the top edge;
    vss is a met2 rail across the bottom edge and vdd a met2 pin on the upper ring's left end. Gates placed
    side by side join their vss rails, and their vdd through a second pad on the ring's right end."""
    gate = lookup(name)
    if [device.gate for device in gate.nfets] != [device.gate for device in gate.pfets]:
        raise GateError(f"{name}: the rows must take the inputs in the same order")
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    units = {kind: {device.stack: fet(f"{name}_{kind}fet{device.stack}", kind, device.stack) for device in row}
             for kind, row in devices(gate)}
    sample = next(iter(units["n"].values()))
    pitch = max(sample.length_x + kit.DIFF_SPACE, sample.drain + STRAP + kit.MET1_SPACE - sample.source)
    columns = len(gate.nfets)

    # columns, left to right
    well = kit.NWELL_PDIFF_ENCLOSURE
    outside = rings.WIDTH + kit.NWELL_NTAP_ENCLOSURE
    x0 = outside + RING_CLEAR + well
    inside = (x0 - well, x0 + (columns - 1) * pitch + sample.length_x + well)
    clear_x = (inside[0] - RING_CLEAR, inside[1] + RING_CLEAR)
    cell_width = clear_x[1] + outside

    # rows, bottom to top
    n_frame, p_frame = frame("n"), frame("p")
    n_origin = kit.IMPLANT_ENCLOSURE + rings.WIDTH + RING_CLEAR - n_frame.low
    n_clear = (n_origin + n_frame.low - RING_CLEAR, n_origin + n_frame.high + RING_CLEAR)
    p_clear_bottom = n_clear[1] + rings.WIDTH + WELL_SPACE + outside
    p_origin = p_clear_bottom + p_frame.high + RING_CLEAR
    p_clear = (p_clear_bottom, p_origin - p_frame.low + RING_CLEAR)
    height = p_clear[1] + outside
    rows = {kind: Row(drawing, kind, row, units[kind], x0, origin, pitch)
            for (kind, row), origin in zip(devices(gate), (n_origin, p_origin))}
    gate_vias = {kind: row.draw() for kind, row in rows.items()}

    # implants and rings
    for implant, (y0, y1) in ((kit.NSDM, n_clear), (kit.PSDM, p_clear)):
        drawing.rect(implant, inside[0], y0 + RING_CLEAR, inside[1], y1 - RING_CLEAR)
    p_ring = rings.p_ring(cell, (clear_x[0], n_clear[0], clear_x[1], n_clear[1]))
    n_ring = rings.n_ring(cell, (clear_x[0], p_clear[0], clear_x[1], p_clear[1]))

    # The ring implants reach both side edges, so that gates placed side by side merge them (nsdm.1, psdm.1).
    grow = kit.IMPLANT_ENCLOSURE
    for implant, ring in ((kit.PSDM, p_ring), (kit.NSDM, n_ring)):
        drawing.rect(implant, 0, ring[1] - grow, ring[0], ring[3] + grow)
        drawing.rect(implant, ring[2], ring[1] - grow, cell_width, ring[3] + grow)

    # output column
    shared = sorted(set.intersection(*({x for x, net, _ in row.slots() if net == OUTPUT} for row in rows.values())))
    if not shared:
        raise GateError(f"{name}: no terminal column carries y in both rows")
    output_x = shared[-1]
    lines = {OUTPUT: (output_x, rows["n"].output_via(output_x))}
    rows["p"].output_via(output_x)
    for k, device in enumerate(gate.nfets):
        lines[device.gate] = (x0 + k * pitch + sample.gate, gate_vias["n"][device.gate])

    # met2 lines and pins
    half = STRAP // 2
    for net, (x, y) in lines.items():
        drawing.rect(kit.MET2, x - half, y - STRAP_END, x + half, height)
        drawing.pin(net, x - half, height - PIN_LENGTH, x + half, height)

    # vss rail
    rail = (p_ring[1], p_ring[1] + rings.WIDTH)
    for x in spread(p_ring[0] + STRAP_END, p_ring[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, (rail[0] + rail[1]) // 2)
    drawing.pin("vss", 0, rail[0], cell_width, rail[1])

    # vdd pads at both ends
    top = (n_ring[3] - rings.WIDTH, n_ring[3])
    left = (0, min(x for x, _ in lines.values()) - half - kit.MET2_SPACE)
    right = (max(x for x, _ in lines.values()) + half + kit.MET2_SPACE, cell_width)
    for start, stop in (left, right):
        inner = (max(start, n_ring[0]) + STRAP_END, min(stop, n_ring[2]) - STRAP_END)
        for x in spread(*inner, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
            via_stack(cell, x + kit.VIA_SIZE // 2, (top[0] + top[1]) // 2)
    drawing.rect(kit.MET2, right[0], top[0], right[1], top[1])
    drawing.pin("vdd", left[0], top[0], left[1], top[1])
    return cell


def cells():
    return [cell(name) for name in GATES]


def library(name):
    """A gdstk library of one gate's cell and its finger cells."""
    top = cell(name)
    drawn = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn.add(top, *top.dependencies(True))
    return drawn
