import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import gates, passgates
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing, box, pins

NAME = "coarse_gm_switch"
TRACK_PITCH = STRAP + kit.MET1_SPACE
EDGE_CLEAR = STRAP // 2 + kit.MET2_SPACE
# The vdd riser stands a met1 space clear of the end of a track that takes a via on the vss riser.
RISER_STEP = STRAP_END + kit.MET1_SPACE + STRAP // 2


def instances():
    """The switch's ports and its gate instances [(instance, gate name, {gate port: net})], as the template writes them."""
    from .. import SWITCH, SWITCH_GATES
    placed = []
    for instance, text in SWITCH_GATES:
        *nets, name = text.split()
        placed.append((instance, name, dict(zip(gates.lookup(name).ports, nets, strict=True))))
    return SWITCH.split(), placed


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


def cells():
    return {"cmos_inv": gates.cell("cmos_inv"), "cmos_tgate": passgates.cell("cmos_tgate")}


def build(design, library=None):
    """The switch of one group: its inverter and four transmission gates in one row in the template's order,
    abutting so that they share their rails, with a met1 track channel above them.

    Every gate terminal rises on met2 to its net's track or to a pin on the top edge: c at the inverter's
    input, bn and bp at their pass gates' outputs, vbn and vbp at their pass gates' inputs. vss rises on
    met2 from the rail at the left end and vdd on met1 from the first gate's ring, further left, each to a pin
    on the top edge; the gates that pass a rail take it on their tracks. An inner net's track carries a met1
    label of its name, which the block names again in its own cell.
    """
    ports, placed = instances()
    library = library or cells()
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)

    # gates, left to right
    x = 0
    terminals, first = {}, None
    for instance, name, nets in placed:
        gate = library[name]
        cell.add(gdstk.Reference(gate, (x / 1000, 0)))
        found = pins(gate, (x, 0))
        first = first or found
        for port, net in nets.items():
            if port in gates.RAILS.values():
                if net != port:
                    raise DesignError(f"{NAME}: {instance} takes {net} on its {port} rail")
                continue
            terminals.setdefault(net, []).append((port, found[port]))
        x += box(gate)[2]
    height = max(box(gate)[3] for gate in library.values())
    missing = [net for net in ports if net not in terminals and net not in gates.RAILS.values()]
    if missing:
        raise DesignError(f"{NAME}: no gate takes the port {missing[0]}")

    # risers and tracks above the row
    half = STRAP // 2
    risers = {"vss": -EDGE_CLEAR, "vdd": -EDGE_CLEAR - RISER_STEP}
    spans = {}
    for net, members in terminals.items():
        xs = [(pin[0] + pin[2]) // 2 for _, pin in members] + ([risers[net]] if net in risers else [])
        if len(xs) > 1:
            spans[net] = (min(xs) - STRAP_END, max(xs) + STRAP_END)
    chosen = levels(spans)
    bottom = height + half
    track_y = {net: bottom + level * TRACK_PITCH for net, level in chosen.items()}
    top = bottom + max(chosen.values(), default=0) * TRACK_PITCH + STRAP_END + kit.MET2_SPACE
    for net, (left, right) in spans.items():
        drawing.rect(kit.MET1, left, track_y[net] - half, right, track_y[net] + half)
        if net not in ports:
            drawing.name(net, (left + right) // 2, track_y[net])

    # terminals to tracks or pins
    for net, members in terminals.items():
        for k, (port, pin) in enumerate(members):
            x = (pin[0] + pin[2]) // 2
            pinned = k == 0 and net in ports and net not in risers
            drawing.rect(kit.MET2, x - half, pin[1], x + half, top if pinned or net not in track_y else track_y[net] + STRAP_END)
            if net in track_y:
                via_stack(cell, x, track_y[net])
            if pinned:
                drawing.pin(net, x - half, top - PIN_LENGTH, x + half, top)

    # vss riser
    vss_x = risers["vss"]
    rail = first["vss"]
    drawing.rect(kit.MET2, vss_x - half, rail[1], 0, rail[3])
    drawing.rect(kit.MET2, vss_x - half, rail[1], vss_x + half, top)
    if "vss" in track_y:
        via_stack(cell, vss_x, track_y["vss"])
    drawing.pin("vss", vss_x - half, top - PIN_LENGTH, vss_x + half, top)

    # vdd riser
    vdd_x = risers["vdd"]
    pad = first["vdd"]
    drawing.rect(kit.MET1, vdd_x - half, pad[1], pad[2], pad[3])
    drawing.rect(kit.MET1, vdd_x - half, pad[1], vdd_x + half, top)
    via_stack(cell, vdd_x, top - STRAP_END)
    drawing.pin("vdd", vdd_x - half, top - PIN_LENGTH, vdd_x + half, top)
    return cell
