from dataclasses import dataclass

import gdstk

from . import sky130 as kit

# wire width over a via1
STRAP = kit.VIA_SIZE + 2 * kit.VIA_ENCLOSURE


def nanometres(value_um, what="a size"):
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % kit.GRID:
        raise ValueError(f"{what} of {value_um} um is off the {kit.GRID} nm grid")
    return value


def snap(value):
    return value - value % kit.GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle in nm; corners in any order."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def spread(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + snap((stop - start - span) // 2)
    return [first + k * (size + space) for k in range(count)]


def cuts(cell, layer, size, x_edges, y_edges):
    for x in x_edges:
        for y in y_edges:
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x, y):
    """A via1 centred at (x, y) with no metal; the caller's met1 and met2 enclose it."""
    half = kit.VIA_SIZE // 2
    rect(cell, kit.VIA, x - half, y - half, x + half, y + half)


@dataclass(frozen=True)
class Finger:
    """One drawn transistor finger; all places in nm in the finger's cell.

    The diffusion is (0, 0) to (length_x, width) with the gate vertical; the source is on the left.
    """

    cell: gdstk.Cell
    width: int
    length: int
    length_x: int
    source: int
    drain: int
    gate: int
    strap: tuple
    gate_pad: tuple
    top: int


def finger(name, width_um, length_um, kind="n", three_straps=False):
    """A unit nfet_01v8 or pfet_01v8 finger: diffusion, gate with its contact head, li1 and met1 on every terminal.
    With three_straps, source, gate and drain each take a met1 strap side by side, so a short gate
    gets longer source and drain regions to keep the straps a space apart."""
    width = nanometres(width_um, "a finger width")
    length = nanometres(length_um, "a gate length")
    cell = gdstk.Cell(name)
    end = max(kit.LICON_DIFF_END_ENCLOSURE + kit.LICON_SIZE + kit.LICON_GATE_SPACE, kit.SOURCE_DRAIN_LENGTH)
    if three_straps:
        end = max(end, snap(kit.LICON_DIFF_END_ENCLOSURE + kit.LICON_SIZE // 2 + STRAP + kit.MET1_SPACE - length // 2 + kit.GRID))
    length_x = 2 * end + length
    gate = end + snap(length // 2)

    # diffusion and implant
    rect(cell, kit.DIFF, 0, 0, length_x, width)
    grow = kit.IMPLANT_ENCLOSURE
    rect(cell, kit.NSDM if kind == "n" else kit.PSDM, -grow, -grow, length_x + grow, width + grow)
    if kind == "p":
        grow = kit.NWELL_PDIFF_ENCLOSURE
        rect(cell, kit.NWELL, -grow, -grow, length_x + grow, width + grow)

    # source and drain contacts
    rows = spread(kit.LICON_DIFF_ENCLOSURE, width - kit.LICON_DIFF_ENCLOSURE, kit.LICON_SIZE, kit.LICON_SPACE)
    li_bottom = rows[0] - kit.LI_LICON_ENCLOSURE
    li_top = rows[-1] + kit.LICON_SIZE + kit.LI_LICON_ENCLOSURE
    mcons = spread(li_bottom, li_top, kit.MCON_SIZE, kit.MCON_SPACE)
    strap = (mcons[0] - kit.MET1_MCON_END_ENCLOSURE, mcons[-1] + kit.MCON_SIZE + kit.MET1_MCON_END_ENCLOSURE)
    centres = []
    for x in (kit.LICON_DIFF_END_ENCLOSURE, length_x - kit.LICON_DIFF_END_ENCLOSURE - kit.LICON_SIZE):
        cuts(cell, kit.LICON, kit.LICON_SIZE, [x], rows)
        rect(cell, kit.LI, x, li_bottom, x + kit.LICON_SIZE, li_top)
        cuts(cell, kit.MCON, kit.MCON_SIZE, [x], mcons)
        centre = x + kit.LICON_SIZE // 2
        centres.append(centre)
        rect(cell, kit.MET1, centre - STRAP // 2, strap[0], centre + STRAP // 2, strap[1])

    # gate head
    clear = kit.POLY_LICON_DIFF_SPACE if kind == "n" else kit.POLY_LICON_PDIFF_SPACE
    clear = max(clear, kit.NPC_GATE_SPACE + kit.NPC_ENCLOSURE)
    head_bottom = max(width + clear, li_top + kit.LI_SPACE)
    head_top = head_bottom + kit.LICON_SIZE
    enclose = kit.LICON_POLY_ENCLOSURE
    head_width = max(length, kit.LICON_SIZE + 2 * enclose)
    head_left = snap(gate - head_width // 2)
    head_right = head_left + head_width
    columns = spread(head_left + enclose, head_right - enclose, kit.LICON_SIZE, kit.LICON_SPACE)
    rect(cell, kit.POLY, end, -kit.GATE_EXTENSION, end + length, head_bottom)
    rect(cell, kit.POLY, head_left, head_bottom - enclose, head_right, head_top + enclose)
    cuts(cell, kit.LICON, kit.LICON_SIZE, columns, [head_bottom])
    rect(cell, kit.NPC, columns[0] - kit.NPC_ENCLOSURE, head_bottom - kit.NPC_ENCLOSURE,
         columns[-1] + kit.LICON_SIZE + kit.NPC_ENCLOSURE, head_top + kit.NPC_ENCLOSURE)

    # A short gate's met1 pad would overlap the source and drain straps, so it is raised clear of them.
    mcon_bottom = max(head_bottom, strap[1] + kit.MET1_SPACE + kit.MET1_MCON_END_ENCLOSURE)
    mcon_left = snap(gate - kit.MCON_SIZE // 2)
    rect(cell, kit.LI, columns[0] - kit.LI_LICON_ENCLOSURE, head_bottom,
         columns[-1] + kit.LICON_SIZE + kit.LI_LICON_ENCLOSURE, max(head_top, mcon_bottom + kit.MCON_SIZE))
    rect(cell, kit.MCON, mcon_left, mcon_bottom, mcon_left + kit.MCON_SIZE, mcon_bottom + kit.MCON_SIZE)
    pad_bottom = mcon_bottom - kit.MET1_MCON_END_ENCLOSURE
    pad_height = max(kit.MCON_SIZE + 2 * kit.MET1_MCON_END_ENCLOSURE, snap(kit.MET1_AREA // STRAP) + 2 * kit.GRID)
    gate_pad = (gate - STRAP // 2, pad_bottom, gate + STRAP // 2, pad_bottom + pad_height)
    rect(cell, kit.MET1, *gate_pad)

    return Finger(cell, width, length, length_x, centres[0], centres[1], gate, strap, gate_pad,
                  max(gate_pad[3], head_top + kit.NPC_ENCLOSURE))


def nfet(name, width_um, length_um, three_straps=False):
    return finger(name, width_um, length_um, "n", three_straps)


def pfet(name, width_um, length_um):
    return finger(name, width_um, length_um, "p")
