import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, nfet, snap, spread, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing

NAME = "fine_vga_mirror"
ROWS = ("ABCDDCBA", "CDABBADC")
GROUPS = {"A": ("m1", "p"), "B": ("m2", "p"), "C": ("m1", "n"), "D": ("m2", "n")}
LOWER_BUSES = ("gp", "outp", "s1p", "s2p", "s2n", "s1n", "outn", "gn")
UPPER_BUSES = tuple(reversed(LOWER_BUSES))
SWITCH_GAP = 500
RING_CLEAR = 400
BUS_PITCH = STRAP + kit.MET2_SPACE


def nets(group, half):
    source = "s1" + half if group == "m1" else "s2" + half
    drain = "g" + half if group == "m1" else "out" + half
    return {"source": source, "drain": drain, "gate": "g" + half}


def rows(design):
    """The two rows of group letters; each group has nm units, half in each row, mirrored about the centre."""
    if design.nm % 4:
        raise DesignError(f"{design.path}: nm = {design.nm}; the mirror's common-centroid rows need a multiple of 4")
    return [pattern * (design.nm // 4) for pattern in ROWS]


def build(design):
    """The mirror cell and the finger cells that it places.

    Row 1 lies on top, turned over so that its gate heads face row 2's across a routing channel. The channel
    holds a met2 bus set for each row, fed by vertical met1 straps; a net's two sets are joined by its switch
    drain (sources) or by a met1 jumper over a dummy (gates and outputs). The p half's switches stand left of
    the array, the n half's right.
    """
    unit = nfet("fine_vga_mirror_unit", design.unit_w, design.unit_l, three_straps=True)
    switch = nfet("fine_vga_mirror_switch", design.nm * design.switch_unit_w, design.switch_l)
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    pattern = rows(design)
    pitch = max(unit.length_x + kit.DIFF_SPACE, unit.drain + STRAP + kit.MET1_SPACE - unit.source)
    slots = len(pattern[0]) + 2

    # channel and rows
    lower = {net: unit.top + kit.MET1_SPACE + STRAP_END + k * BUS_PITCH for k, net in enumerate(LOWER_BUSES)}
    first_upper = lower[LOWER_BUSES[-1]] + 2 * STRAP_END + kit.MET1_SPACE
    upper = {net: first_upper + k * BUS_PITCH for k, net in enumerate(UPPER_BUSES)}
    top_row = upper[UPPER_BUSES[-1]] + STRAP_END + kit.MET1_SPACE + unit.top
    centre = snap(top_row // 2)

    # columns, left to right
    step = switch.length_x + SWITCH_GAP
    left_switches = {"s1p": 0, "s2p": step}
    array_x = 2 * step
    array_end = array_x + (slots - 1) * pitch + unit.length_x
    right_switches = {"s2n": array_end + SWITCH_GAP, "s1n": array_end + SWITCH_GAP + step}
    highest = upper[UPPER_BUSES[-1]] + STRAP_END + kit.MET1_SPACE - switch.gate_pad[1]
    switch_y = max(snap(centre - switch.width // 2), highest)
    for x in [*left_switches.values(), *right_switches.values()]:
        drawing.place(switch, x, switch_y)

    # units and their straps
    dummies = []
    for row, letters in enumerate(pattern):
        flipped = row == 0
        origin = top_row if flipped else 0
        buses = upper if flipped else lower

        def at(y, origin=origin, flipped=flipped):
            return origin - y if flipped else origin + y

        for slot in range(slots):
            x = array_x + slot * pitch
            drawing.place(unit, x, origin, flipped)
            if slot in (0, slots - 1):
                dummies.append((x, at, flipped))
                continue
            terminals = nets(*GROUPS[letters[slot - 1]])
            for terminal, start in (("source", unit.strap[0]), ("drain", unit.strap[0]), ("gate", unit.gate_pad[1])):
                net = terminals[terminal]
                strap_x = x + getattr(unit, terminal)
                bus = buses[net]
                drawing.strap(strap_x, at(start), bus + (STRAP_END if not flipped else -STRAP_END))
                drawing.via(net, strap_x, bus)

    # jumpers over the dummies
    # A short unit leaves too little room between its source and drain for two jumpers, so the output's
    # jumper moves right of the gate's by a strap and a space.
    left, right = array_x, array_x + (slots - 1) * pitch
    apart = max(unit.drain - unit.source - 2 * STRAP, STRAP + kit.MET1_SPACE)
    jumpers = {"gp": left + unit.source + STRAP, "outp": left + unit.source + STRAP + apart,
               "gn": right + unit.source + STRAP, "outn": right + unit.source + STRAP + apart}
    for net, x in jumpers.items():
        drawing.strap(x, lower[net] - STRAP_END, upper[net] + STRAP_END)
        drawing.via(net, x, lower[net])
        drawing.via(net, x, upper[net])

    # switch drains on both sets
    for net, x in [*left_switches.items(), *right_switches.items()]:
        bottom = min(switch_y + switch.strap[0], lower[LOWER_BUSES[0]] - STRAP_END)
        drawing.strap(x + switch.drain, bottom, switch_y + switch.strap[1])
        drawing.name(net, x + switch.drain, (bottom + switch_y + switch.strap[1]) // 2)
        for buses in (lower, upper):
            drawing.via(net, x + switch.drain, buses[net])

    # switch gates on vdd
    gate_y = snap(switch_y + (switch.gate_pad[1] + switch.gate_pad[3]) // 2)
    for x in [*left_switches.values(), *right_switches.values()]:
        drawing.via("vdd", x + switch.gate, gate_y)

    # nsdm and guard ring
    box = cell.bounding_box()
    inside = tuple(round(value * 1000) for value in (*box[0], *box[1]))
    drawing.rect(kit.NSDM, *inside)
    clear = (inside[0] - RING_CLEAR, inside[1] - RING_CLEAR, inside[2] + RING_CLEAR, inside[3] + RING_CLEAR)
    ring = rings.p_ring(cell, clear)
    edge = (ring[0] - kit.IMPLANT_ENCLOSURE, ring[2] + kit.IMPLANT_ENCLOSURE)

    # dummies and switch sources to the ring
    for x, at, flipped in dummies:
        near = unit.gate_pad[3]
        far = clear[3] if flipped else clear[1]
        bar = (x + unit.source - STRAP // 2, at(unit.gate_pad[1]), x + unit.drain + STRAP // 2, at(near))
        drawing.rect(kit.MET1, *bar)
        for terminal in (unit.source, unit.drain):
            drawing.strap(x + terminal, at(near), far + (rings.WIDTH // 2 if flipped else -rings.WIDTH // 2))
    for x in [*left_switches.values(), *right_switches.values()]:
        drawing.strap(x + switch.source, switch_y + switch.strap[1], clear[1] - rings.WIDTH // 2)

    # met2 buses
    pins = {"gp": edge[0], "outp": edge[0], "gn": edge[1], "outn": edge[1]}
    for (net, y), xs in drawing.vias.items():
        x0, x1 = min(xs) - STRAP_END, max(xs) + STRAP_END
        if net == "vdd":
            x0, x1 = edge
        elif net in pins and y == lower[net]:
            x0, x1 = min(x0, pins[net]), max(x1, pins[net])
        drawing.rect(kit.MET2, x0, y - STRAP // 2, x1, y + STRAP // 2)

    # pins
    half = STRAP // 2
    for net in ("gp", "outp", "vdd"):
        y = gate_y if net == "vdd" else lower[net]
        drawing.pin(net, edge[0], y - half, edge[0] + PIN_LENGTH, y + half)
    for net in ("gn", "outn"):
        drawing.pin(net, edge[1] - PIN_LENGTH, lower[net] - half, edge[1], lower[net] + half)
    middle = snap((ring[0] + ring[2]) // 2)
    pad = (middle - 1000, ring[1], middle + 1000, clear[1])
    for x in spread(pad[0] + STRAP_END, pad[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, (pad[1] + pad[3]) // 2)
    drawing.pin("vss", *pad)
    return cell, [unit.cell, switch.cell]
