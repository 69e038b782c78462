from dataclasses import dataclass

import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import rings
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, cuts, finger, spread, via_stack
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing, box

RING_CLEAR = 400
BUS_PITCH = STRAP + kit.MET2_SPACE
JUMPER_PITCH = STRAP + kit.MET1_SPACE
RAILS = {"n": "vss", "p": "vdd"}
WIDE_SPACE = 280  # m2.3b, beside met2 over 3 um wide
# LU.2 and LU.3: Magic grows the taps' contacts by 14.915 um and flags the diffusion left outside
REACH = 14915
TAP_GAP = rings.WIDTH + 2 * kit.DIFF_SPACE


@dataclass(frozen=True)
class Array:
    """A drawn array: its cell, the y of each net's bus in each row that holds it, the (bottom, top) of each
    row's rail plate, the ring's and the cell's outer boxes, and the box of each pin {net: box}, all in nm."""

    cell: gdstk.Cell
    buses: dict
    plates: list
    ring: tuple
    edge: tuple
    pins: dict


def unit_finger(name, kind, w, l):
    """A finger whose gate strap passes a met1 space clear of its source and drain strips, however short the gate."""
    return finger(name, w, l, kind, three_straps=True)


def outward(groups):
    """The members of the groups in the order in which they take places, nearest the centre first.

    Each group holds a member once for each place that it takes. The i-th of a group's n places ranks at
    (i + 0.5) / n, so that every group spreads evenly from the centre outward and no group keeps the middle
    or the ends to itself.
    """
    ranked = [((i + 0.5) / len(members), g, i, member) for g, members in enumerate(groups) for i, member in enumerate(members)]
    return [member for *_, member in sorted(ranked, key=lambda item: item[:3])]


def halves(count, what):
    if count % 2:
        raise DesignError(f"{what} = {count}; a common-centroid array needs an even count")
    return count // 2


def mirrored(middle, pairs):
    """One row: the middle items, then each (left, right) pair one place further out on both sides."""
    left = [pair[0] for pair in reversed(pairs)]
    right = [pair[1] for pair in pairs]
    return [*left, *middle, *right]


def named(found, names):
    """One row of the named devices of found, each name's instances mirrored about the middle: an odd
    instance of each name stands in the middle, and the names' pairs spread from it outward."""
    middle, pairs = [], []
    for name in names:
        members = sorted((device for device in found.values() if device.instance.rsplit("_", 1)[0] == name),
                         key=lambda device: int(device.instance.rsplit("_", 1)[1]))
        if len(members) % 2:
            middle.append(members.pop())
        pairs.append(list(zip(members[::2], members[1::2])))
    return mirrored(middle, outward(pairs))


def crossed(quads):
    """Two rows from (a, b, c, d) quads, nearest the centre first: a and b take the quad's left and right
    column in the lower row, c and d its right and left column in the upper row, so that a with c and b
    with d share the centre."""
    lower = mirrored([], [(a, b) for a, b, _, _ in quads])
    upper = mirrored([], [(d, c) for _, _, c, d in quads])
    return [lower, upper]


@dataclass(frozen=True)
class Frame:
    """A finger's levels in its own y: the y of each signal bus, the (bottom, top) of the rail plate and the
    via column into it; and the finger's pitch in a row."""

    unit: object
    levels: dict
    plate: tuple
    cuts: list
    pitch: int


def frame(unit, order, bus_pitch=BUS_PITCH, plate_height=None):
    top = unit.strap[1] - STRAP_END
    levels = {net: top - k * bus_pitch for k, net in enumerate(order)}
    plate_top = top - (len(order) - 1) * bus_pitch - STRAP // 2 - WIDE_SPACE
    plate = (min(unit.strap[0], plate_top - 2 * STRAP_END), plate_top)
    if plate_height:
        plate = (plate[0], min(plate_top, plate[0] + plate_height))
    pitch = max(unit.length_x + kit.DIFF_SPACE, unit.drain + STRAP + kit.MET1_SPACE - unit.source)
    return Frame(unit, levels, plate, column(plate[0] + STRAP_END, plate[1] - STRAP_END), pitch)


def tap_space(found):
    """The room that a tap column adds to a row, so that the gap it stands in is TAP_GAP or more and an even
    number of grid steps wide."""
    spacing = found.pitch - found.unit.length_x
    extra = max(0, TAP_GAP - spacing)
    return extra + (spacing + extra) % (2 * kit.GRID)


def places(found, count, taps):
    """x of the left end of each finger of a row of count devices between its two dummies."""
    extra = tap_space(found)
    return [k * found.pitch + extra * sum(gap < k for gap in taps) for k in range(count + 2)]


def symmetric(count, step):
    """Gaps of a row of count devices, mirrored about its middle: the middle gap, or both gaps beside the middle
    device, then one every step devices outward."""
    left, right = count // 2, count // 2 + count % 2
    gaps = set()
    while left > 0 and right < count:
        gaps |= {left, right}
        left, right = left - step, right + step
    return tuple(sorted(gaps))


def tap_gaps(count, unit, order, bus_pitch=BUS_PITCH, plate_height=None):
    """The gaps of a row of count devices that take a tap column on the rail (gap k lies before the k-th
    device): none where the ring keeps every source and drain within reach of a tap, else the fewest that
    do, mirrored about the middle."""
    found = frame(unit, order, bus_pitch, plate_height)
    lower = min(found.plate[0], -kit.NWELL_PDIFF_ENCLOSURE)
    upper = max(unit.top, unit.width + kit.NWELL_PDIFF_ENCLOSURE)
    beyond = RING_CLEAR + kit.LICON_TAP_ENCLOSURE
    if upper - lower + 2 * beyond < 2 * REACH:
        return ()
    end = (unit.length_x - unit.length) // 2
    half = kit.LICON_SIZE // 2
    gap = found.pitch - unit.length_x + tap_space(found)

    def reached(taps):
        xs = places(found, count, taps)
        edges = [-kit.NWELL_PDIFF_ENCLOSURE - beyond, xs[-1] + unit.length_x + kit.NWELL_PDIFF_ENCLOSURE + beyond]
        for centre in (xs[k] + unit.length_x + gap // 2 for k in taps):
            edges += [centre - half, centre + half]
        strips = [(x + offset, x + offset + end) for x in xs for offset in (0, unit.length_x - end)]
        return all(min(max(abs(low - edge), abs(high - edge)) for edge in edges) < REACH for low, high in strips)

    if reached(()):
        return ()
    fitting = [taps for taps in (symmetric(count, step) for step in range(count, 0, -1)) if reached(taps)]
    return min(fitting, key=len) if fitting else symmetric(count, 1)


def tap_column(drawing, x, bottom, top):
    """A tap of the array's well or substrate from bottom to top, centred on x, under li1, with its licons and mcons."""
    half = rings.WIDTH // 2
    drawing.rect(kit.TAP, x - half, bottom, x + half, top)
    drawing.rect(kit.LI, x - half, bottom, x + half, top)
    inset = kit.LICON_TAP_ENCLOSURE
    for size, space, layer in ((kit.LICON_SIZE, kit.LICON_SPACE, kit.LICON), (kit.MCON_SIZE, kit.MCON_SPACE, kit.MCON)):
        cuts(drawing.cell, layer, size, [x - size // 2], spread(bottom + inset, top - inset, size, space))


def build(name, units, kind, rows, order, pins=(), right=(), labelled=True, taps=(), bus_pitch=BUS_PITCH,
          plate_height=None):
    """An array of fingers in rows, bottom to top, each row of one finger (units, or units[r] for row r) with
    a shorted dummy at both ends, in a guard ring on the rail (a P+ ring on vss for nfets, an N-well ring on
    vdd for pfets).

    rows holds devices with instance, drain, gate and source; order names the signal buses from the top of
    each row down. The buses are met2 over the diffusion, and below them a met2 plate on the rail covers the
    rest of the row and both sides of the ring. Where a finger is too narrow for them, its strips run on
    below the diffusion to the lowest bus and the plate. Source and drain take a via where their met1 strips
    cross their bus, a strip on the rail a column of vias into the plate, and each gate runs a met1 strap
    down over its channel from its pad. A net in several rows joins on a met1 jumper right of the array.
    Each net of pins runs to the left edge on its lowest bus or plate and takes a pin there unless labelled
    is false, and each net of right runs to the right edge on its lowest bus, or on every plate for the rail.
    A one-row array takes a tap column on the rail in each gap of taps (gap k lies before the k-th device),
    in a strip of the other implant from the ring's bottom to its top. The buses lie bus_pitch apart. With
    plate_height the rail's plate is a band of that height at the bottom of the row, which keeps it off the
    signal strips above.
    """
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    rail = RAILS[kind]
    half = STRAP // 2
    frames = [frame(unit, order, bus_pitch, plate_height) for unit in (units if isinstance(units, list) else [units] * len(rows))]
    if taps and (len(rows) > 1 or not all(0 < gap < len(rows[0]) for gap in taps)):
        raise ValueError(f"{name}: tap columns {taps} need one row and gaps between its devices")
    origins = [0]
    for lower, upper in zip(frames, frames[1:]):
        origins.append(origins[-1] + lower.unit.top + max(kit.GATE_EXTENSION + kit.POLY_SPACE, WIDE_SPACE - upper.plate[0]))

    # fingers and their vias
    railed = []
    columns = []
    for row, found, y in zip(rows, frames, origins):
        unit, levels, pad = found.unit, found.levels, found.unit.gate_pad
        xs = places(found, len(row), taps)
        for k, device in enumerate([None, *row, None]):
            x = xs[k]
            drawing.place(unit, x, y)
            if found.plate[0] < unit.strap[0]:
                for terminal in (unit.source, unit.drain):
                    drawing.strap(x + terminal, y + found.plate[0], y + unit.strap[1])
            if device is None:
                drawing.rect(kit.MET1, x + unit.source - half, y + pad[1], x + unit.drain + half, y + pad[3])
                for terminal in (unit.source, unit.drain):
                    drawing.strap(x + terminal, y + unit.strap[1], y + pad[3])
                    railed.append((x + terminal, y, found))
                continue
            for net, terminal in ((device.source, unit.source), (device.drain, unit.drain)):
                if net == rail:
                    railed.append((x + terminal, y, found))
                else:
                    drawing.via(net, x + terminal, y + levels[net])
            drawing.strap(x + unit.gate, y + levels[device.gate] - STRAP_END, y + pad[1])
            drawing.via(device.gate, x + unit.gate, y + levels[device.gate])

        # tap columns
        gap = found.pitch - unit.length_x + tap_space(found)
        for k in taps:
            x = xs[k] + unit.length_x + gap // 2
            tap_column(drawing, x, y, y + unit.width)
            drawing.strap(x, y + min(0, found.plate[0]), y + max(unit.width, found.plate[1]))
            railed.append((x, y, found))
            columns.append((x - gap // 2 + kit.IMPLANT_ENCLOSURE, x + gap // 2 - kit.IMPLANT_ENCLOSURE))
    buses = {}
    for net, y in drawing.vias:
        buses.setdefault(net, []).append(y)
    buses = {net: sorted(ys) for net, ys in buses.items()}

    # jumpers between rows
    last = max(places(found, len(row), taps)[-1] + found.unit.drain for row, found in zip(rows, frames)) + half
    joined = [net for net in order if len(buses.get(net, ())) > 1]
    for k, net in enumerate(joined):
        x = last + kit.MET1_SPACE + half + k * JUMPER_PITCH
        drawing.strap(x, buses[net][0] - STRAP_END, buses[net][-1] + STRAP_END)
        for y in buses[net]:
            drawing.via(net, x, y)

    # implant and ring
    inside = box(cell)
    implant, other = (kit.NSDM, kit.PSDM) if kind == "n" else (kit.PSDM, kit.NSDM)
    splits = [inside[0], *(x for strip in columns for x in strip), inside[2]]
    for low, high in zip(splits[::2], splits[1::2]):
        drawing.rect(implant, low, inside[1], high, inside[3])
    clear = (inside[0] - RING_CLEAR, inside[1] - RING_CLEAR, inside[2] + RING_CLEAR, inside[3] + RING_CLEAR)
    ring = rings.p_ring(cell, clear) if kind == "n" else rings.n_ring(cell, clear)
    for low, high in columns:
        drawing.rect(other, low, ring[1], high, ring[3])
    grow = kit.IMPLANT_ENCLOSURE if kind == "n" else kit.NWELL_NTAP_ENCLOSURE
    edge = (ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)

    # rail plates to the ring
    plates = [(y + found.plate[0], y + found.plate[1]) for found, y in zip(frames, origins)]
    railed += [(x, y, found) for found, y in zip(frames, origins) for x in (ring[0] + rings.WIDTH // 2, ring[2] - rings.WIDTH // 2)]
    for x, y, found in railed:
        for cut in found.cuts:
            via_stack(cell, x, y + cut)
    for low, high in plates:
        drawing.rect(kit.MET2, edge[0] if rail in pins else ring[0], low, edge[2] if rail in right else ring[2], high)

    # buses and pins
    for (net, y), xs in drawing.vias.items():
        lowest = y == buses[net][0]
        x0 = edge[0] if net in pins and lowest else min(xs) - STRAP_END
        x1 = edge[2] if net in right and lowest else max(xs) + STRAP_END
        drawing.rect(kit.MET2, x0, y - half, x1, y + half)
    boxes = {}
    for net in pins:
        y0, y1 = plates[0] if net == rail else (buses[net][0] - half, buses[net][0] + half)
        boxes[net] = (edge[0], y0, edge[0] + PIN_LENGTH, y1)
        if labelled:
            drawing.pin(net, *boxes[net])
    return Array(cell, buses, plates, ring, edge, boxes)


def column(bottom, top):
    """Centres of a column of vias from bottom to top."""
    half = kit.VIA_SIZE // 2
    return [y + half for y in spread(bottom - half, top + half, kit.VIA_SIZE, kit.VIA_SPACE)]
