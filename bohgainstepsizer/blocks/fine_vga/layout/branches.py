import gdstk

from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, nfet, snap, spread, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing

from .mirror import RING_CLEAR

NAME = "fine_vga_branches"
HALVES = ("p", "n")
BUS_PITCH = STRAP + kit.MET2_SPACE


def half_rows(counts, where):
    """Two rows of branch numbers for one half, every branch spread about the centre of the pair of rows.

    Columns are filled from the centre outward. A column holds one branch's quad (both rows, both sides of
    the centre) or two turned pairs (one row left of the centre, the other right of it); odd units share
    a turned pair with another branch's odd unit, nearest the centre. An odd total leaves one slot of that
    pair empty (None).
    """
    total = sum(counts)
    length = (total + 1) // 2
    first_left = (length - 1) // 2 - length % 2
    columns = [(first_left - c, length - 1 - first_left + c) for c in range(length // 2)]
    pairs = [((0, length // 2), (1, length // 2))] if length % 2 else []
    for left, right in columns:
        pairs += [((0, left), (1, right)), ((0, right), (1, left))]
    rows = [[None] * length for _ in range(2)]

    # odd units, then pairs, nearest the centre
    singles = [k for k, count in enumerate(counts) if count % 2] + [None] * (total % 2)
    turned = [k for k, count in enumerate(counts) if count % 4 >= 2]
    taken = 0
    for a, b in zip(singles[::2], singles[1::2]):
        (row_a, slot_a), (row_b, slot_b) = pairs[taken]
        rows[row_a][slot_a], rows[row_b][slot_b] = a, b
        taken += 1
    for k in turned:
        for row, slot in pairs[taken]:
            rows[row][slot] = k
        taken += 1

    # quads outward, each branch's spread evenly
    quads = sorted(((i + 0.5) / (count // 4), k) for k, count in enumerate(counts) for i in range(count // 4))
    used = (taken - length % 2) // 2
    for (_, k), (left, right) in zip(quads, columns[used:]):
        for row in rows:
            row[left] = row[right] = k
    return rows


def pattern(design):
    """Rows from bottom to top as (half, branch numbers): p outermost, n inside, the n half the p half mirrored."""
    outer = half_rows(design.branches, design.path)
    inner = [list(reversed(row)) for row in outer]
    return [("p", outer[0]), ("n", inner[0]), ("n", inner[1]), ("p", outer[1])]


def build(design):
    """The branch array and the finger cells that it places.

    Four rows of units, one half each, with the p rows outside and the n rows inside; rows 1 and 2, and
    rows 3 and 4, turn their gate heads to each other. In every row, gate pads and drains join on one met1
    rail at pad height, and each source strap runs away from the heads to its branch's met2 bus, which lies
    over the row and beyond it. The rails of a half meet on a met1 riser at the array's end, p on the left
    and n on the right. The source switches stand left of the array in p and n pairs of a branch, their
    heads above every bus so that a drain strap reaches all the buses below it.
    """
    unit = nfet(f"{NAME}_unit", design.unit_w, design.unit_l)
    switches = [nfet(f"{NAME}_switch{k}", count * design.switch_unit_w, design.switch_l)
                for k, count in enumerate(design.branches)]
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    rows = pattern(design)
    tracks = len(design.branches)
    length = len(rows[0][1])
    slots = length + 2
    pitch = max(unit.length_x + kit.DIFF_SPACE, unit.drain + STRAP + kit.MET1_SPACE - unit.source)

    # rows and buses, bottom to top
    reach = unit.strap[1] - STRAP_END
    beyond = (tracks - 1) * BUS_PITCH - reach + STRAP_END
    facing = 2 * unit.top + kit.NPC_SPACE
    back = max(2 * beyond + kit.MET1_SPACE, 2 * kit.GATE_EXTENSION + kit.POLY_SPACE)
    origins = [beyond]
    for step in (facing, back, facing):
        origins.append(origins[-1] + step)
    flips = [False, True, False, True]
    buses = [{k: origin + (-1 if flipped else 1) * (reach - k * BUS_PITCH) for k in range(tracks)}
             for origin, flipped in zip(origins, flips)]
    rails = [origin + (-1 if flipped else 1) * snap((unit.gate_pad[1] + unit.gate_pad[3]) // 2)
             for origin, flipped in zip(origins, flips)]
    top_bus = origins[3] + beyond

    # switches, left to right in p and n pairs
    step = max(switches[0].length_x + kit.DIFF_SPACE, switches[0].drain + STRAP + kit.MET1_SPACE - switches[0].source)
    placed = []
    for k, switch in enumerate(switches):
        y = top_bus - switch.strap[1]
        for side, half in enumerate(HALVES):
            x = (2 * k + side) * step
            drawing.place(switch, x, y)
            placed.append((k, half, switch, x, y))
    last_x = placed[-1][3] + switches[-1].drain + STRAP // 2
    p_riser = last_x + kit.MET1_SPACE + STRAP // 2
    array_x = p_riser + STRAP // 2 + kit.MET1_SPACE - unit.source + STRAP // 2

    # units and their straps
    dummies = []
    for row, ((half, numbers), origin, flipped) in enumerate(zip(rows, origins, flips)):
        def at(y, origin=origin, flipped=flipped):
            return origin - y if flipped else origin + y

        for slot in range(slots):
            x = array_x + slot * pitch
            k = None if slot in (0, slots - 1) else numbers[slot - 1]
            if k is None and slot not in (0, slots - 1):
                continue
            drawing.place(unit, x, origin, flipped)
            if slot in (0, slots - 1):
                dummies.append((row, x, at))
                continue
            bus = buses[row][k]
            drawing.strap(x + unit.source, at(unit.strap[0]), bus - (-1 if flipped else 1) * STRAP_END)
            drawing.via(f"sc{k}{half}", x + unit.source, bus)
            drawing.strap(x + unit.drain, at(unit.strap[1]), at(unit.gate_pad[1]))
        first, last = array_x + pitch, array_x + length * pitch
        drawing.rect(kit.MET1, first + unit.gate_pad[0], at(unit.gate_pad[1]), last + unit.drain + STRAP // 2,
                     at(unit.gate_pad[3]))

    # dummies joined across the heads
    for row, x, at in dummies:
        bar = (x + unit.source - STRAP // 2, x + unit.drain + STRAP // 2)
        drawing.rect(kit.MET1, bar[0], at(unit.gate_pad[1]), bar[1], at(unit.gate_pad[3]))
        for terminal in (unit.source, unit.drain):
            drawing.strap(x + terminal, at(unit.strap[0]), at(unit.gate_pad[3]))
        if row in (0, 2):
            drawing.rect(kit.MET1, bar[0], rails[row], bar[1], rails[row + 1])

    # rails to their risers
    n_riser = array_x + (slots - 1) * pitch + unit.drain + STRAP // 2 + kit.MET1_SPACE + STRAP // 2
    ends = {"p": (p_riser, array_x + pitch + unit.gate), "n": (n_riser, array_x + length * pitch + unit.drain)}
    for half, chosen in (("p", (0, 3)), ("n", (1, 2))):
        riser, rail_x = ends[half]
        low, high = sorted(rails[row] for row in chosen)
        drawing.strap(riser, low - STRAP_END, high + STRAP_END)
        for row in chosen:
            drawing.via("g" + half, riser, rails[row])
            drawing.via("g" + half, rail_x, rails[row])

    # switch drains on their buses
    for k, half, switch, x, y in placed:
        chosen = [row for row, (row_half, _) in enumerate(rows) if row_half == half]
        lowest = min(buses[row][k] for row in chosen)
        drawing.strap(x + switch.drain, lowest - STRAP_END, y + switch.strap[1])
        drawing.name(f"sc{k}{half}", x + switch.drain, (lowest + y + switch.strap[1]) // 2)
        for row in chosen:
            drawing.via(f"sc{k}{half}", x + switch.drain, buses[row][k])

    # switch gates joined in pairs
    gates = {}
    for k, half, switch, x, y in placed:
        gates.setdefault(k, []).append((x + switch.gate, y + switch.gate_pad[1], y + switch.gate_pad[3]))
    for k, ((x0, y0, y1), (x1, _, _)) in gates.items():
        drawing.rect(kit.MET1, x0, y0, x1, y1)

    # nsdm and guard ring
    box = cell.bounding_box()
    inside = tuple(round(value * 1000) for value in (*box[0], *box[1]))
    drawing.rect(kit.NSDM, *inside)
    clear = (inside[0] - RING_CLEAR, inside[1] - RING_CLEAR, inside[2] + RING_CLEAR, inside[3] + RING_CLEAR)
    ring = rings.p_ring(cell, clear)
    edge = (ring[0] - kit.IMPLANT_ENCLOSURE, ring[1] - kit.IMPLANT_ENCLOSURE,
            ring[2] + kit.IMPLANT_ENCLOSURE, ring[3] + kit.IMPLANT_ENCLOSURE)

    # dummies and switch sources to the ring
    for row, x, at in dummies:
        if row in (0, 3):
            far = clear[1] - rings.WIDTH // 2 if row == 0 else clear[3] + rings.WIDTH // 2
            for terminal in (unit.source, unit.drain):
                drawing.strap(x + terminal, at(unit.gate_pad[3]), far)
    for k, half, switch, x, y in placed:
        drawing.strap(x + switch.source, y + switch.strap[1], clear[1] - rings.WIDTH // 2)

    # met2 buses and rail jumpers
    for (net, y), xs in drawing.vias.items():
        x0, x1 = min(xs) - STRAP_END, max(xs) + STRAP_END
        if (net, y) == ("gp", rails[0]):
            x0 = edge[0]
        if (net, y) == ("gn", rails[1]):
            x1 = edge[2]
        drawing.rect(kit.MET2, x0, y - STRAP // 2, x1, y + STRAP // 2)

    # pins
    half = STRAP // 2
    drawing.pin("gp", edge[0], rails[0] - half, edge[0] + PIN_LENGTH, rails[0] + half)
    drawing.pin("gn", edge[2] - PIN_LENGTH, rails[1] - half, edge[2], rails[1] + half)
    for k, ((x0, y0, y1), (x1, _, _)) in gates.items():
        x = snap((x0 + x1) // 2)
        y = snap((y0 + y1) // 2)
        via_stack(cell, x, y)
        drawing.rect(kit.MET2, x - half, y - STRAP_END, x + half, edge[3])
        drawing.pin(f"c{k}", x - half, edge[3] - PIN_LENGTH, x + half, edge[3])
    middle = snap((array_x + array_x + (slots - 1) * pitch + unit.length_x) // 2)
    pad = (middle - 1000, clear[3], middle + 1000, ring[3])
    for x in spread(pad[0] + STRAP_END, pad[2] - STRAP_END, kit.VIA_SIZE, 2 * kit.VIA_SPACE):
        via_stack(cell, x + kit.VIA_SIZE // 2, (pad[1] + pad[3]) // 2)
    drawing.pin("vss", *pad)
    return cell, [unit.cell, *(switch.cell for switch in switches)]
