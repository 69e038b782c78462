import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import gates, gaterow, passgates
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing
from bohgainstepsizer.layout.gaterow import EDGE_CLEAR, middle

NAME = "coarse_gm_switch"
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
    row = gaterow.place(cell, library, placed)
    for instance, _, nets in placed:
        for port, net in nets.items():
            if port in gates.RAILS.values() and net != port:
                raise DesignError(f"{NAME}: {instance} takes {net} on its {port} rail")
    missing = [net for net in ports if net not in row.terminals and net not in gates.RAILS.values()]
    if missing:
        raise DesignError(f"{NAME}: no gate takes the port {missing[0]}")

    # risers and tracks above the row
    half = STRAP // 2
    risers = {"vss": -EDGE_CLEAR, "vdd": -EDGE_CLEAR - RISER_STEP}
    track_y, spans, top = gaterow.tracks(drawing, row, risers)
    for net, (left, right) in spans.items():
        if net not in ports:
            drawing.name(net, (left + right) // 2, track_y[net])

    # terminals to tracks or pins
    for net, members in row.terminals.items():
        for k, (port, pin) in enumerate(members):
            x = middle(pin)
            pinned = k == 0 and net in ports and net not in risers
            drawing.rect(kit.MET2, x - half, pin[1], x + half, top if pinned or net not in track_y else track_y[net] + STRAP_END)
            if net in track_y:
                via_stack(cell, x, track_y[net])
            if pinned:
                drawing.pin(net, x - half, top - PIN_LENGTH, x + half, top)

    # rail risers
    gaterow.risers(drawing, row, top, track_y, risers["vss"], risers["vdd"])
    return cell
