import gdstk

from bohgainstepsizer import netlist
from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import gates
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing, pins

NAME = "fine_vga_decoder"
TRACK_PITCH = STRAP + kit.MET1_SPACE
EDGE_CLEAR = STRAP // 2 + kit.MET2_SPACE


def instances(design):
    """The decoder's ports and its gate instances [(instance, gate name, {gate port: net})], from the schematic."""
    found = netlist.subcircuits(netlist.render(design, design.path))
    if NAME not in found:
        raise DesignError(f"the schematic of {design.path} has no subcircuit {NAME}")
    ports, lines = found[NAME]
    placed = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        gate = gates.lookup(words[-1])
        if len(words) - 2 != len(gate.ports):
            raise DesignError(f"{NAME}: {words[0]} gives {len(words) - 2} nodes to {words[-1]}, which has {len(gate.ports)}")
        placed.append((words[0], words[-1], dict(zip(gate.ports, words[1:-1]))))
    return ports, placed


def levels(spans):
    """A track level for each net's (left, right) span, first fit from the left, a met1 space apart."""
    ends, chosen = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((k for k, end in enumerate(ends) if end + kit.MET1_SPACE <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        chosen[net] = level
    return chosen


def build(design, cells):
    """The decoder: its gates in one row in the schematic's order, abutting so that they share their rails,
    with a met1 track channel above them.

    Outputs rise on met2 to pins on the top edge, inputs run right on their tracks and drop to pins on the
    bottom edge beyond the row. vdd leaves the first gate's ring on met1 and rises at the left end, and vss
    rises on met2 from the rail between that riser and the row. Both have their pins on the top edge.
    """
    ports, placed = instances(design)
    library = {cell.name: cell for cell in cells}
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)

    # gates, left to right
    x = 0
    terminals, supplies, gate_pins = {}, {}, []
    for _, name, nets in placed:
        gate = library[name]
        cell.add(gdstk.Reference(gate, (x / 1000, 0)))
        found = pins(gate, (x, 0))
        gate_pins.append(found)
        for port, net in nets.items():
            if port in gates.RAILS.values():
                supplies.setdefault(port, set()).add(net)
            else:
                terminals.setdefault(net, []).append((port, found[port]))
        x += round(gate.bounding_box()[1][0] * 1000)
    row_width = x
    height = max(round(library[name].bounding_box()[1][1] * 1000) for _, name, _ in placed)
    rails = {port: nets.pop() for port, nets in supplies.items() if len(nets) == 1}
    if len(rails) != len(supplies) or not set(rails.values()) <= set(ports):
        raise DesignError(f"{NAME}: every gate must take its rails from the decoder's supply ports")
    outputs = [net for net in ports if any(port == gates.OUTPUT for port, _ in terminals.get(net, []))]
    inputs = [net for net in ports if net not in outputs and net not in rails.values()]
    missing = [net for net in inputs + outputs if net not in terminals]
    if missing:
        raise DesignError(f"{NAME}: no gate takes the port {missing[0]}")

    # tracks above the row
    exits = {net: row_width + EDGE_CLEAR + k * TRACK_PITCH for k, net in enumerate(inputs)}
    spans = {}
    for net, members in terminals.items():
        xs = [(pin[0] + pin[2]) // 2 for _, pin in members] + ([exits[net]] if net in exits else [])
        if len(xs) > 1:
            spans[net] = (min(xs) - STRAP_END, max(xs) + STRAP_END)
    chosen = levels(spans)
    first = height + STRAP // 2
    track_y = {net: first + level * TRACK_PITCH for net, level in chosen.items()}
    top = first + max(chosen.values(), default=0) * TRACK_PITCH + STRAP_END + kit.MET2_SPACE
    for net, (left, right) in spans.items():
        drawing.rect(kit.MET1, left, track_y[net] - STRAP // 2, right, track_y[net] + STRAP // 2)

    # pins up to their tracks or the top edge
    half = STRAP // 2
    for net, members in terminals.items():
        for port, pin in members:
            x = (pin[0] + pin[2]) // 2
            end = track_y[net] + STRAP_END if net in track_y else top
            if net in outputs and port == gates.OUTPUT:
                end = top
            drawing.rect(kit.MET2, x - half, pin[1], x + half, end)
            if net in track_y:
                via_stack(cell, x, track_y[net])
        if net in outputs:
            [driver] = [pin for port, pin in members if port == gates.OUTPUT]
            x = (driver[0] + driver[2]) // 2
            drawing.pin(net, x - half, top - PIN_LENGTH, x + half, top)
        elif net not in inputs and net in spans:
            drawing.name(net, (spans[net][0] + spans[net][1]) // 2, track_y[net])

    # inputs down to the bottom edge
    for net, x in exits.items():
        via_stack(cell, x, track_y[net])
        drawing.rect(kit.MET2, x - half, 0, x + half, track_y[net] + STRAP_END)
        drawing.pin(net, x - half, 0, x + half, PIN_LENGTH)

    # vss riser
    vss_x = -EDGE_CLEAR
    rail = gate_pins[0]["vss"]
    drawing.rect(kit.MET2, vss_x - half, rail[1], 0, rail[3])
    drawing.rect(kit.MET2, vss_x - half, rail[1], vss_x + half, top)
    drawing.pin(rails["vss"], vss_x - half, top - PIN_LENGTH, vss_x + half, top)

    # vdd riser
    vdd_x = vss_x - TRACK_PITCH
    pad = gate_pins[0]["vdd"]
    drawing.rect(kit.MET1, vdd_x - half, pad[1], pad[2], pad[3])
    drawing.rect(kit.MET1, vdd_x - half, pad[1], vdd_x + half, top)
    via_stack(cell, vdd_x, top - STRAP_END)
    drawing.pin(rails["vdd"], vdd_x - half, top - PIN_LENGTH, vdd_x + half, top)
    return cell
