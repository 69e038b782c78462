import gdstk

from . import sky130 as kit
from .device import STRAP, rect, via_stack

STRAP_END = kit.VIA_SIZE // 2 + kit.VIA_END_ENCLOSURE
PIN_LENGTH = 600


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.vias = {}

    def rect(self, layer, *box):
        rect(self.cell, layer, *box)

    def place(self, finger, x, y, flipped=False):
        self.cell.add(gdstk.Reference(finger.cell, (x / 1000, y / 1000), x_reflection=flipped))

    def strap(self, x, y0, y1):
        self.rect(kit.MET1, x - STRAP // 2, y0, x + STRAP // 2, y1)

    def via(self, net, x, y):
        via_stack(self.cell, x, y)
        self.vias.setdefault((net, y), []).append(x)

    def name(self, net, x, y):
        """A met1 label on an inner net, which keeps its name in the extracted netlist under a layout fault."""
        self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=kit.MET1_LABEL[0], texttype=kit.MET1_LABEL[1]))

    def pin(self, net, x0, y0, x1, y1):
        self.rect(kit.MET2, x0, y0, x1, y1)
        self.rect(kit.MET2_PIN, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=kit.MET2_LABEL[0],
                                  texttype=kit.MET2_LABEL[1]))


def box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return tuple(round(value * 1000) for value in (x0, y0, x1, y1))


def pins(cell, origin, flipped=False):
    """The labelled met2 pins of cell placed at origin (nm), turned over about the x axis if flipped: {net: box}."""
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == kit.MET2_PIN]
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != kit.MET2_LABEL:
            continue
        [shape] = [polygon for polygon in shapes if polygon.contain(label.origin)]
        (x0, y0), (x1, y1) = ((round(value * 1000) for value in corner) for corner in shape.bounding_box())
        if flipped:
            y0, y1 = -y1, -y0
        found[label.text] = (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
    return found


def names(cell, origin, prefix, flipped=False):
    """The met1 labels of a placed cell's inner nets, under their flattened schematic names: [(name, x, y)] in nm."""
    found = []
    for label in cell.labels:
        if (label.layer, label.texttype) == kit.MET1_LABEL:
            x, y = (round(value * 1000) for value in label.origin)
            found.append((prefix + label.text, x + origin[0], (-y if flipped else y) + origin[1]))
    return found
