import gdstk

from bohgainstepsizer import netlist
from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import gates, gaterow
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing
from bohgainstepsizer.layout.gaterow import EDGE_CLEAR, TRACK_PITCH, middle

NAME = "fine_vga_decoder"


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
    row = gaterow.place(cell, library, placed)
    terminals = row.terminals
    rails = {port: nets.pop() for port, nets in row.supplies.items() if len(nets) == 1}
    if len(rails) != len(row.supplies) or not set(rails.values()) <= set(ports):
        raise DesignError(f"{NAME}: every gate must take its rails from the decoder's supply ports")
    outputs = [net for net in ports if any(port == gates.OUTPUT for port, _ in terminals.get(net, []))]
    inputs = [net for net in ports if net not in outputs and net not in rails.values()]
    missing = [net for net in inputs + outputs if net not in terminals]
    if missing:
        raise DesignError(f"{NAME}: no gate takes the port {missing[0]}")

    # tracks above the row
    exits = {net: row.width + EDGE_CLEAR + k * TRACK_PITCH for k, net in enumerate(inputs)}
    track_y, spans, top = gaterow.tracks(drawing, row, exits)

    # pins up to their tracks or the top edge
    half = STRAP // 2
    for net, members in terminals.items():
        for port, pin in members:
            x = middle(pin)
            end = track_y[net] + STRAP_END if net in track_y else top
            if net in outputs and port == gates.OUTPUT:
                end = top
            drawing.rect(kit.MET2, x - half, pin[1], x + half, end)
            if net in track_y:
                via_stack(cell, x, track_y[net])
        if net in outputs:
            [driver] = [pin for port, pin in members if port == gates.OUTPUT]
            x = middle(driver)
            drawing.pin(net, x - half, top - PIN_LENGTH, x + half, top)
        elif net not in inputs and net in spans:
            drawing.name(net, (spans[net][0] + spans[net][1]) // 2, track_y[net])

    # inputs down to the bottom edge
    for net, x in exits.items():
        via_stack(cell, x, track_y[net])
        drawing.rect(kit.MET2, x - half, 0, x + half, track_y[net] + STRAP_END)
        drawing.pin(net, x - half, 0, x + half, PIN_LENGTH)

    # rail risers
    gaterow.risers(drawing, row, top, track_y, -EDGE_CLEAR, -EDGE_CLEAR - TRACK_PITCH, (rails["vss"], rails["vdd"]))
    return cell
