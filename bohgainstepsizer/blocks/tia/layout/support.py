import gdstk

from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import snap
from bohgainstepsizer.layout.drawing import PIN_LENGTH, STRAP_END, Drawing

from .amplifier import (HALF, Straps, bar, bottom_pins, bus, columns, depths, drop, fingers, frame, gate_line, gate_up,
                        instances, line, rail_pin, rails)

NAMES = ("tia_bias", "tia_startup")

# each row left to right: an instance and the terminal on its finger's left
BIAS_NFETS = (("mn", "source"),)
BIAS_PFETS = (("mr", "source"), ("mb", "source"))
STARTUP_NFETS = (("mdetect", "drain"), ("mgate", "drain"), ("msink", "drain"), ("mpreset", "source"),
                 ("mswitch", "source"))
STARTUP_PFETS = (("mpull", "drain"), ("mreplica", "drain"))
# the pfet over each nfet, and the sides of the nfet's and the pfet's fingers that carry their shared net
BIAS_COLUMNS = {"mn": ("mb", "right", "right")}
STARTUP_COLUMNS = {"mdetect": ("mpull", "left", "left"), "msink": ("mreplica", "left", "left")}


def rows(name, found, nfets, pfets, pairs):
    """The fingers of the nfet and the pfet row, set in their columns, and all of them by instance."""
    units = {}
    n_row = fingers(name, found, nfets, units)
    p_row = fingers(name, found, pfets, units)
    columns(n_row, p_row, pairs)
    return n_row, p_row, {placed.device.instance: placed for placed in n_row + p_row}


def bias(name, found):
    """The bias mirror: mn in a P+ ring on vss at the bottom, mr and mb side by side in an N-well ring on vdd above,
    mb over mn so that nb falls on one met2 line from mb's drain through mn's drain to its pin. mr's drain joins
    both pfet gates at their pads, and mn's drain its gate at its pad. iref and nb take met2 pins on the bottom
    edge, vdd one along the upper ring's top side and vss one along the lower ring's right side."""
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    n_row, p_row, placed = rows(name, found, BIAS_NFETS, BIAS_PFETS, BIAS_COLUMNS)
    mr, mb, mn = placed["mr"], placed["mb"], placed["mn"]
    [depth], height = depths(n_row, 1)
    outline = frame(drawing, n_row, p_row, height)
    straps = Straps(drawing, (n_row, p_row))
    rails(straps, n_row, p_row, outline)

    # diodes at the gate pads
    straps.reach(mr, "right", *bar(drawing, mr, mr.gate, mb.gate))
    straps.reach(mn, "right", *bar(drawing, mn, mn.gate, mn.terminal("right")))

    drop(drawing, straps, mb, mn, BIAS_COLUMNS["mn"][1:], outline.n_top - depth, 0)
    straps.draw()
    bottom_pins(drawing, {mr.device.gate: gate_line(drawing, mr), mn.device.drain: mn.terminal("right")})
    rail_pin(drawing, outline.lower, mn.device.body, "right")
    rail_pin(drawing, outline.upper, mr.device.body, "top")
    return cell


def startup(name, found):
    """The start-up circuit: mdetect, mgate, msink, mpreset and mswitch in a P+ ring on vss at the bottom, mpull and
    mreplica in an N-well ring on vdd above, mpull over mdetect on su and mreplica over msink on sx.

    su falls from mpull onto mdetect's drain, runs on the second met2 level to a strap over mpreset's gate and
    on met1 at the gate pads to mswitch's gate. sx falls from mreplica onto msink's drain, which joins mgate's gate
    at the pads; sd is a met1 bar between mdetect's source and mgate's drain. gp falls from mreplica's gate to the
    first level and runs along it to mswitch's drain; msink's gate joins mpreset's source at the pads. iref rises
    from mpull's gate to a met2 pin on the top edge, since the buses leave it no way down; icm, nb, g5 and gp take
    met2 pins on the bottom edge, vdd one along the upper ring's left side and vss one along the lower ring's right
    side."""
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    n_row, p_row, placed = rows(name, found, STARTUP_NFETS, STARTUP_PFETS, STARTUP_COLUMNS)
    mpull, mreplica = placed["mpull"], placed["mreplica"]
    mdetect, mgate, msink, mpreset, mswitch = (placed[instance] for instance, _ in STARTUP_NFETS)
    # The third level is left empty, so that g5's via at the lower end of mpreset's drain stays clear of gp's level.
    found_depths, height = depths(n_row, 3)
    outline = frame(drawing, n_row, p_row, height)
    levels = [outline.n_top - depth for depth in found_depths]
    straps = Straps(drawing, (n_row, p_row))
    rails(straps, n_row, p_row, outline)

    # sd
    first, last = mdetect.terminal("right"), mgate.terminal("left")
    low, high = mdetect.strap()
    middle = snap((low + high) // 2)
    drawing.rect(kit.MET1, first - HALF, middle - HALF, last + HALF, middle + HALF)
    drawing.name(mdetect.right, snap((first + last) // 2), middle)

    # sx
    straps.reach(msink, "left", *bar(drawing, mgate, mgate.gate, msink.terminal("left")))
    drop(drawing, straps, mreplica, msink, STARTUP_COLUMNS["msink"][1:], levels[0])
    drawing.name(msink.left, msink.terminal("left"), levels[0])

    # su
    drop(drawing, straps, mpull, mdetect, STARTUP_COLUMNS["mdetect"][1:], levels[1])
    gate_up(drawing, mpreset, levels[1])
    bus(drawing, levels[1], [mdetect.terminal("left"), mpreset.gate])
    bar(drawing, mpreset, mpreset.gate, mswitch.gate)
    drawing.name(mdetect.left, mdetect.terminal("left"), levels[1])

    # nb at the pads
    straps.reach(mpreset, "left", *bar(drawing, msink, msink.gate, mpreset.terminal("left")))

    # gp along the first level and down to its pin
    gate_line(drawing, mreplica, levels[0])
    straps.via(mswitch, "right", levels[0])
    bus(drawing, levels[0], [mreplica.gate, mswitch.terminal("right")])
    line(drawing, mswitch.terminal("right"), 0, levels[0])

    # g5 from the lower end of mpreset's drain
    y = mpreset.strap()[0] + STRAP_END
    straps.via(mpreset, "right", y)
    line(drawing, mpreset.terminal("right"), 0, y + STRAP_END)
    straps.draw()

    # iref up to the top edge
    top = outline.upper[3] + kit.NWELL_NTAP_ENCLOSURE
    gate_line(drawing, mpull, top)
    drawing.pin(mpull.device.gate, mpull.gate - HALF, top - PIN_LENGTH, mpull.gate + HALF, top)

    pins = {mdetect.device.gate: gate_line(drawing, mdetect), msink.device.gate: gate_line(drawing, msink),
            mpreset.right: mpreset.terminal("right"), mswitch.right: mswitch.terminal("right")}
    bottom_pins(drawing, pins)
    rail_pin(drawing, outline.lower, mdetect.device.body, "right")
    rail_pin(drawing, outline.upper, mpull.device.body, "left")
    return cell


BUILDERS = {"tia_bias": bias, "tia_startup": startup}


def build(design, name):
    """The bias cell or the start-up cell of the design, named by name: a gdstk cell that references its fingers."""
    found = instances(design, name, NAMES)
    return BUILDERS[name](name, found)
