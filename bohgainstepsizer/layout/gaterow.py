from dataclasses import dataclass

import gdstk

from . import gates
from . import sky130 as kit
from .device import STRAP, via_stack
from .drawing import PIN_LENGTH, STRAP_END, box, pins

TRACK_PITCH = STRAP + kit.MET1_SPACE
EDGE_CLEAR = STRAP // 2 + kit.MET2_SPACE


@dataclass
class Row:
    """A row of gates placed from x = 0: each net's gate terminals [(port, pin box)], the nets that each rail
    port takes, the first gate's pins, and the row's width and height in nm."""
    terminals: dict
    supplies: dict
    first: dict
    width: int
    height: int


def levels(spans):
    """A track level for each net's (low, high) span, first fit from the low end, a met1 space apart. Spans that
    are equal keep the order they are given in."""
    ends, chosen = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((k for k, end in enumerate(ends) if end + kit.MET1_SPACE <= low), len(ends))
        if level == len(ends):
            ends.append(high)
        ends[level] = high
        chosen[net] = level
    return chosen


def place(cell, library, placed):
    """Gates [(instance, gate name, {gate port: net})] in one row from the left, abutting so that they share
    their rails."""
    x = 0
    terminals, supplies, first = {}, {}, None
    for _, name, nets in placed:
        gate = library[name]
        cell.add(gdstk.Reference(gate, (x / 1000, 0)))
        found = pins(gate, (x, 0))
        first = first or found
        for port, net in nets.items():
            if port in gates.RAILS.values():
                supplies.setdefault(port, set()).add(net)
            else:
                terminals.setdefault(net, []).append((port, found[port]))
        x += box(gate)[2]
    height = max(box(library[name])[3] for _, name, _ in placed)
    return Row(terminals, supplies, first, x, height)


def middle(pin):
    return (pin[0] + pin[2]) // 2


def tracks(drawing, row, ends):
    """The met1 track channel above a row: a track for every net whose gate terminals and ends (x of its own
    risers) lie in more than one place. Returns {net: track y}, {net: (left, right)} and the channel's top."""
    spans = {}
    for net, members in row.terminals.items():
        xs = [middle(pin) for _, pin in members] + ([ends[net]] if net in ends else [])
        if len(xs) > 1:
            spans[net] = (min(xs) - STRAP_END, max(xs) + STRAP_END)
    chosen = levels(spans)
    bottom = row.height + STRAP // 2
    track_y = {net: bottom + level * TRACK_PITCH for net, level in chosen.items()}
    top = bottom + max(chosen.values(), default=0) * TRACK_PITCH + STRAP_END + kit.MET2_SPACE
    for net, (left, right) in spans.items():
        drawing.rect(kit.MET1, left, track_y[net] - STRAP // 2, right, track_y[net] + STRAP // 2)
    return track_y, spans, top


def risers(drawing, row, top, track_y, vss_x, vdd_x, names=("vss", "vdd")):
    """The rails up to pins on the top edge, left of the row: vss on met2 from the first gate's rail, with a via
    to its track where it has one, and vdd on met1 from the first gate's ring."""
    half = STRAP // 2
    vss, vdd = names
    rail = row.first["vss"]
    drawing.rect(kit.MET2, vss_x - half, rail[1], 0, rail[3])
    drawing.rect(kit.MET2, vss_x - half, rail[1], vss_x + half, top)
    if vss in track_y:
        via_stack(drawing.cell, vss_x, track_y[vss])
    drawing.pin(vss, vss_x - half, top - PIN_LENGTH, vss_x + half, top)

    pad = row.first["vdd"]
    drawing.rect(kit.MET1, vdd_x - half, pad[1], pad[2], pad[3])
    drawing.rect(kit.MET1, vdd_x - half, pad[1], vdd_x + half, top)
    via_stack(drawing.cell, vdd_x, top - STRAP_END)
    drawing.pin(vdd, vdd_x - half, top - PIN_LENGTH, vdd_x + half, top)
