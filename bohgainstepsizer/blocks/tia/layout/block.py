import math
from dataclasses import dataclass

import gdstk

from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import snap
from bohgainstepsizer.layout.drawing import box

NAME = "tia"
NWELL_SPACE = 1270  # nwell.2a
# the cells above the input sources, in columns left to right, each a list of tiers bottom to top, each tier
# a list of (cell, turned a quarter) side by side
COLUMNS = (
    ((("tia_tail", True),), (("tia_pair", True),), (("tia_amp_in", True), ("tia_bias", False))),
    ((("tia_startup", False),), (("tia_sense", False),)),
    ((("tia_feedback", False),),),
    ((("tia_loads", True),), (("tia_amp_out", False),)),
)
BASE = "tia_sources"
# the capacitors stand over the input sources, wired on met2 and below
OVER = ("tia_cc", "tia_cf")
OVER_MARGIN = 2500
# the capacitors stand above the block's pins, and Cf's pins this far below the sources' buses
OVER_LIFT = 8000
OVER_BELOW = 2500
# room right of the capacitors for the spines that reach their top plates
OVER_RIGHT = 4000


@dataclass
class Placed:
    """A cell placed in the block: its reference and its box in the block in nm."""

    reference: gdstk.Reference
    edge: tuple


def wells(cell, turned):
    """The sides of a cell, as placed, whose edge an n-well reaches: a set of 'left', 'right', 'bottom', 'top'."""
    x0, y0, x1, y1 = box(cell)
    found = set()
    for polygon in cell.get_polygons(layer=kit.NWELL[0], datatype=kit.NWELL[1]):
        (a, b), (c, d) = polygon.bounding_box()
        a, b, c, d = (round(value * 1000) for value in (a, b, c, d))
        near = {"left": a - x0 < 200, "right": x1 - c < 200, "bottom": b - y0 < 200, "top": y1 - d < 200}
        found |= {side for side, close in near.items() if close}
    if turned:
        found = {{"left": "bottom", "bottom": "right", "right": "top", "top": "left"}[side] for side in found}
    return found


def size(cell, turned):
    x0, y0, x1, y1 = box(cell)
    return (y1 - y0, x1 - x0) if turned else (x1 - x0, y1 - y0)


def space(first, second):
    """The space between two facing sides: an n-well space where both carry an n-well, else an implant space."""
    return NWELL_SPACE if first and second else kit.IMPLANT_SPACE


def place(cell, turned, x, y, flipped=False):
    """A reference whose box's lower left corner lies at (x, y) nm, turned a quarter anticlockwise or turned
    over about the x axis if asked."""
    x0, y0, x1, y1 = box(cell)
    if turned:
        origin = (x + y1, y - x0)
    elif flipped:
        origin = (x - x0, y + y1)
    else:
        origin = (x - x0, y - y0)
    reference = gdstk.Reference(cell, (origin[0] / 1000, origin[1] / 1000), rotation=math.pi / 2 if turned else 0,
                                x_reflection=flipped)
    width, height = size(cell, turned)
    return Placed(reference, (x, y, x + width, y + height))


def floorplan(library):
    """Every cell of the block placed: the input sources at the bottom, the columns above them, and the capacitors
    over the sources. Gives {cell name: Placed}."""
    cells = {name: drawn.top_level()[0] for name, drawn in library.items()}
    placed = {}
    base = cells[BASE]
    placed[BASE] = place(base, False, 0, 0)
    base_top = placed[BASE].edge[3]
    x = 0
    last_right = None
    for column in COLUMNS:
        right_wells = set()
        left_wells = set()
        for tier in column:
            left_wells.add("left" in wells(cells[tier[0][0]], tier[0][1]))
            right_wells.add("right" in wells(cells[tier[-1][0]], tier[-1][1]))
        if last_right is not None:
            x += space(any(last_right), any(left_wells))
        y = base_top
        below = True
        column_right = x
        for tier in column:
            bottom = any("bottom" in wells(cells[name], turned) for name, turned in tier)
            y += space(below, bottom)
            tier_x, tier_top = x, y
            previous = None
            for name, turned in tier:
                sides = wells(cells[name], turned)
                if previous is not None:
                    tier_x += space("right" in previous, "left" in sides)
                placed[name] = place(cells[name], turned, tier_x, y)
                tier_x = placed[name].edge[2]
                tier_top = max(tier_top, placed[name].edge[3])
                previous = sides
            column_right = max(column_right, tier_x)
            below = any("top" in wells(cells[name], turned) for name, turned in tier)
            y = tier_top
        x = column_right
        last_right = right_wells
    return placed


def pins_of(placed, pin_layer=kit.MET2_PIN, label_layer=kit.MET2_LABEL, metal=kit.MET2):
    """The pins of a placed cell in the block: [(net, pin box, box of the metal shape under the pin)] in nm."""
    found = []
    reference = placed.reference
    shapes = reference.get_polygons(layer=metal[0], datatype=metal[1], depth=0)
    for label in reference.get_labels(layer=label_layer[0], texttype=label_layer[1], depth=0):
        point = label.origin
        pin = [polygon for polygon in reference.get_polygons(layer=pin_layer[0], datatype=pin_layer[1], depth=0)
               if polygon.contain(point)]
        under = [polygon for polygon in shapes if polygon.contain(point)]
        if not pin:
            continue
        found.append((label.text, nanometre_box(pin[0]), nanometre_box(max(under, key=lambda shape: shape.area())) if under else None))
    return found


def nanometre_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(value * 1000) for value in (x0, y0, x1, y1))


# wiring over the cells: met4 spines up and down, met3 jogs across, via2 onto the cells' met2
WIRE = 400
SUPPLY_WIRE = 800
PAD = 500
# the widest metal taken as a line a via slides along
LINE = 600
# a tap shorter than this along its line keeps the met3 over it for its own net
RESERVE_LENGTH = 3000
# a drop's met4 past the via3 at each end, its enclosure on the grid
DROP_END = kit.VIA3_SIZE // 2 + 70
LANDING_ACROSS = kit.VIA2_SIZE + 2 * kit.VIA2_MET2_ENCLOSURE
LANDING_ALONG = kit.VIA2_SIZE + 2 * kit.VIA2_MET2_END_ENCLOSURE
STEP = 100
TRUNK_STEP = 200
BUCKET = 5000
# metal wider than this both ways keeps the wide space (m3.3cd, m4.5ab)
WIDE = 3000
WIDE_SPACE = 400
# each metal's space beside wide metal: met2 (m2.3ab), met3 and met4
WIDE_SPACES = {"met2": 280, "met3": WIDE_SPACE, "met4": WIDE_SPACE}
# a drop shorter than this would leave its met4 under its least area and its two via3 too close
DROP_LEAST = 600
# how far a tap's via may slide along a line and run sideways to its drop
SLIDE = 500
SLIDES = 8
SHIFTS = (0, -500, 500, -1000, 1000, -1500, 1500, -2000, 2000, -3000, 3000)
SUPPLIES = ("vdd", "vss")
PORTS = ("inp", "inn", "outp", "outn", "vocm", "vicm", "iref", "vdd", "vss")
# nets in the order they are wired, the most taps first
NETS = ("inp", "inn", "outp", "outn", "g5", "nb", "gp", "icm", "iref", "ocm", "vocm", "vicm", "tail", "vdd", "vss")
# the block's pins stand in a row over the input sources, above their vdd band
PORT_BOTTOM = 4800
PORT_HEIGHT = 600


@dataclass
class Tap:
    """Where a net's wiring may land on a cell: a box of met2 (or met3), the direction a via may slide in it
    ('x', 'y', 'xy' or '' for its centre only), the box of the cell's own metal under it, all in nm, and the
    cell."""

    net: str
    shape: tuple
    along: str
    own: tuple
    layer: str = "met2"
    cell: str = ""


def lengthwise(tap):
    """Whether a tap's metal runs along x."""
    own = tap.own
    return tap.along == "x" or (tap.along != "y" and own[2] - own[0] > own[3] - own[1])


def direction(pin, under):
    """How far a landing may slide along a pin's metal: a long line along it, a plate both ways."""
    shape = under or pin
    width, height = shape[2] - shape[0], shape[3] - shape[1]
    if width >= 1000 and height >= 1000:
        return "xy"
    if width >= 2 * LANDING_ALONG and height < LINE:
        return "x"
    if height >= 2 * LANDING_ALONG and width < LINE:
        return "y"
    return ""


SPACES = {"met2": kit.MET2_SPACE, "met3": kit.MET3_SPACE, "met4": kit.MET4_SPACE, "via2": kit.VIA2_SPACE,
          "via3": kit.VIA3_SPACE}


def spacing(layer, first, second):
    """The space two shapes of a layer keep: the layer's wide-metal space where either is wider than WIDE both
    ways."""
    wide = any(min(shape[2] - shape[0], shape[3] - shape[1]) > WIDE for shape in (first, second))
    return WIDE_SPACES.get(layer, SPACES[layer]) if wide else SPACES[layer]


def consistent(shapes, earlier=()):
    """Whether the shapes of one net's wiring, and those with the net's earlier shapes, either touch or keep
    their space from each other; two cuts never touch."""
    every = list(earlier) + list(shapes)
    for layer, shape in shapes:
        touching = [other for other_layer, other in every if other_layer == layer and overlaps(grown(shape, 1), other)]
        for other_layer, other in every:
            if other_layer != layer or other == shape or not overlaps(grown(shape, spacing(layer, shape, other)), other):
                continue
            if layer.startswith("via") or not any(overlaps(grown(joined, 1), other) for joined in touching):
                return False
    return True


def grown(shape, margin):
    return (shape[0] - margin, shape[1] - margin, shape[2] + margin, shape[3] + margin)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


class Index:
    """Boxes in buckets of a grid, so that a query looks only at the boxes near it."""

    def __init__(self, boxes=()):
        self.buckets = {}
        for item in boxes:
            self.add(item)

    def keys(self, shape):
        return [(i, j) for i in range(shape[0] // BUCKET, shape[2] // BUCKET + 1)
                for j in range(shape[1] // BUCKET, shape[3] // BUCKET + 1)]

    def add(self, item):
        """Adds an (owner, box) item."""
        for key in self.keys(item[1]):
            self.buckets.setdefault(key, []).append(item)

    def discard(self, item):
        for key in self.keys(item[1]):
            self.buckets[key].remove(item)

    def near(self, shape):
        found = {}
        for key in self.keys(shape):
            for item in self.buckets.get(key, ()):
                found[id(item)] = item
        return found.values()


class Wiring:
    """The block's wiring as it is chosen. Each net takes one met3 trunk across the block at a height of its
    own, and every tap joins the trunk either where the trunk crosses its metal (a via2 straight onto it) or
    by a met4 drop from the tap to the trunk. The wiring keeps clear of the cells' met2 where it lands and of
    the capacitors' plates."""

    def __init__(self, obstacles, keepouts, width, height):
        self.obstacles = Index((None, shape) for shape in obstacles)
        self.keepouts = {layer: Index([(owner, shape) for keepout_layer, shape, owner in keepouts if keepout_layer == layer])
                         for layer in ("met3", "met4")}
        self.width = width
        self.height = height
        self.shapes = {"met2": [], "met3": [], "met4": []}
        self.placed = {layer: Index() for layer in self.shapes}
        self.cuts = {"via2": [], "via3": []}
        self.pins = []
        self.reserved = Index()

    def reserve(self, taps):
        """Keeps the met3 over each tap that its via can't slide away from free for its own net's pad."""
        for tap in taps:
            x0, y0, x1, y1 = tap.shape
            xc, yc = snap((x0 + x1) // 2), snap((y0 + y1) // 2)
            if not tap.along:
                self.reserved.add((tap.net, centred(xc, yc, PAD, PAD)))
            elif tap.along == "y" and y1 - y0 <= RESERVE_LENGTH:
                self.reserved.add((tap.net, (xc - PAD // 2, y0, xc + PAD // 2, y1)))

    def clear(self, layer, shape, net):
        """Whether a shape keeps its space from the wiring so far: from other nets' metal, and from its own net's
        unless it touches it."""
        near = grown(shape, WIDE_SPACE)
        found = [(other, box) for other, box in self.placed[layer].near(near)
                 if overlaps(grown(shape, spacing(layer, shape, box)), box)]
        touching = [box for other, box in found if other == net and overlaps(grown(shape, 1), box)]
        for other, box in found:
            if other != net:
                return False
            if box not in touching and not any(overlaps(grown(joined, 1), box) for joined in touching):
                return False
        near = grown(shape, SPACES[layer])
        if layer == "met3" and any(other != net and overlaps(near, box) for other, box in self.reserved.near(near)):
            return False
        return layer not in self.keepouts or not any(owner != net and overlaps(shape, box)
                                                     for owner, box in self.keepouts[layer].near(shape))

    def landing_clear(self, landing, own, net):
        near = grown(landing, WIDE_SPACE)
        touching = grown(own, kit.GRID)
        return (not any(overlaps(grown(landing, spacing("met2", landing, box)), box) and not overlaps(box, touching)
                        for _, box in self.obstacles.near(near))
                and self.clear("met2", landing, net))

    def landing(self, tap, x, y):
        """The met2 box that a via2 at (x, y) takes on a tap: long along the tap's metal, a grid step past its sides."""
        if lengthwise(tap):
            return centred(x, y, LANDING_ALONG, LANDING_ACROSS)
        return centred(x, y, LANDING_ACROSS, LANDING_ALONG)

    def stack(self, tap, x, y, net=None):
        """A via2 landing on a tap at (x, y) under a met3 pad, or the pad alone on a met3 tap. The via may stand
        a grid step off the line's middle, so that the landing widens the line on one side only."""
        if tap.layer != "met2":
            return [("met3", centred(x, y, PAD, PAD))]
        across = (0, 1) if lengthwise(tap) else (1, 0)
        for nudge in (0, kit.GRID, -kit.GRID, 2 * kit.GRID, -2 * kit.GRID):
            vx, vy = x + nudge * across[0], y + nudge * across[1]
            landing = self.landing(tap, vx, vy)
            if net is None or self.landing_clear(landing, tap.own, net):
                return [("met2", landing), ("via2", centred(vx, vy, kit.VIA2_SIZE, kit.VIA2_SIZE)), ("met3", centred(x, y, PAD, PAD))]
        return [("met2", self.landing(tap, x, y)), ("via2", centred(x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)), ("met3", centred(x, y, PAD, PAD))]

    def reach(self, layer, shape, net):
        """A vertical shape run on to touch its own net's metal that lies less than a space above or below it."""
        x0, y0, x1, y1 = shape
        for other, box in self.placed[layer].near(grown(shape, WIDE_SPACE)):
            if other != net or box[0] >= x1 or box[2] <= x0:
                continue
            if y0 - WIDE_SPACE <= box[3] < y0:
                y0 = box[3]
            if y1 < box[1] <= y1 + WIDE_SPACE:
                y1 = box[1]
        return (x0, y0, x1, y1)

    def fits(self, net, tap, shapes):
        for layer, shape in shapes:
            if layer == "met2" and not self.landing_clear(shape, tap.own if tap else shape, net):
                return False
            if layer in ("met3", "met4") and not self.clear(layer, shape, net):
                return False
        return True

    def spots(self, tap, trunk):
        """Places on a tap for its via2 or met3 pad, best first: on the trunk's height where the tap reaches it,
        else along the tap nearest the trunk."""
        x0, y0, x1, y1 = tap.shape
        half = LANDING_ALONG // 2 + kit.GRID
        xc, yc = snap((x0 + x1) // 2), snap((y0 + y1) // 2)
        if "y" in tap.along and y0 + half <= trunk <= y1 - half:
            ys = [trunk]
        elif "y" in tap.along:
            end = min(max(trunk, y0 + half), y1 - half)
            inward = 1 if end < trunk else -1
            ys = [end - inward * k * SLIDE for k in range(SLIDES) if y0 + half <= end - inward * k * SLIDE <= y1 - half]
        else:
            ys = [yc]
        if "x" in tap.along:
            xs = sorted(range(snap(x0 + half), x1 - half + 1, SLIDE), key=lambda x: abs(x - xc))
        else:
            xs = [xc]
        return [(x, y) for y in ys for x in xs]

    def joined(self, net, tap, trunk, wire, earlier=()):
        """The shapes that join a tap to a trunk at height trunk and the x where they meet it, or None. A met3
        tap may run sideways on met3 first, to a drop clear of its neighbours'. A capacitor's met3 pin takes its
        drop straight up, since met3 run beside a capacitor must keep the capm rules' space from it."""
        for x, y in self.spots(tap, trunk):
            long_line = "x" in tap.along and tap.shape[2] - tap.shape[0] > RESERVE_LENGTH
            for shift in (SHIFTS if not long_line and tap.layer == "met2" else (0,)):
                found = self.drop(net, tap, x, y, x + shift, trunk, wire, earlier)
                if found:
                    return found
        return None

    def drop(self, net, tap, x, y, column, trunk, wire, earlier=()):
        """The stack on a tap at (x, y), a met3 jog to the column if it lies aside, and the met4 drop in the
        column to the trunk, or None where a shape does not clear."""
        if not max(PAD, wire) // 2 <= column <= self.width - max(PAD, wire) // 2:
            return None
        if 0 < abs(y - trunk) < DROP_LEAST:
            return None
        shapes = self.stack(tap, x, y, net)
        if column != x:
            shapes += [("met3", (min(x, column) - WIRE // 2, y - WIRE // 2, max(x, column) + WIRE // 2, y + WIRE // 2)),
                       ("met3", centred(column, y, PAD, PAD))]
        if y != trunk:
            low, high = sorted((y, trunk))
            shapes += [("via3", centred(column, y, kit.VIA3_SIZE, kit.VIA3_SIZE)),
                       ("met4", self.reach("met4", (column - wire // 2, low - DROP_END, column + wire // 2, high + DROP_END), net)),
                       ("via3", centred(column, trunk, kit.VIA3_SIZE, kit.VIA3_SIZE)), ("met3", centred(column, trunk, PAD, PAD))]
        return (column, shapes) if self.fits(net, tap, shapes) and consistent(shapes, earlier) else None

    def port(self, net, trunk, wire, xs, earlier=()):
        """The block's pin of a net under the input sources, with its drop up to the trunk, nearest the trunk's span."""
        y = PORT_BOTTOM + PORT_HEIGHT // 2
        middle = (min(xs) + max(xs)) // 2
        for x in sorted(range(PAD, self.width - PAD + 1, STEP), key=lambda x: abs(x - middle)):
            pin = centred(x, y, LANDING_ACROSS, PORT_HEIGHT)
            shapes = [("met2", pin), ("via2", centred(x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)), ("met3", centred(x, y, PAD, PAD)),
                      ("via3", centred(x, y, kit.VIA3_SIZE, kit.VIA3_SIZE)),
                      ("met4", (x - wire // 2, y - DROP_END, x + wire // 2, trunk + DROP_END)),
                      ("via3", centred(x, trunk, kit.VIA3_SIZE, kit.VIA3_SIZE)), ("met3", centred(x, trunk, PAD, PAD))]
            if self.fits(net, None, shapes) and consistent(shapes, earlier):
                return x, shapes, pin
        return None

    def route(self, net, taps, port):
        """The wiring of a net at the trunk height whose joins all clear the wiring so far and cost the least,
        committed; gives the trunk's box, or None where no height serves."""
        wire = SUPPLY_WIRE if net in SUPPLIES else WIRE
        best = None
        for trunk in range(PAD, self.height - PAD + 1, TRUNK_STEP):
            found, xs, cost = [], [], 0
            # the trunk across the whole block, which joins the pads on it while the joins are chosen
            across = ("met3", (0, trunk - wire // 2, self.width, trunk + wire // 2))
            for tap in taps:
                joined = self.joined(net, tap, trunk, wire, found + [across])
                if joined is None:
                    break
                x, shapes = joined
                found += shapes
                xs.append(x)
                cost += sum(shape[3] - shape[1] for layer, shape in shapes if layer == "met4")
            if len(xs) < len(taps):
                continue
            pin = None
            if port:
                joined = self.port(net, trunk, wire, xs, found + [across])
                if joined is None:
                    continue
                x, shapes, pin = joined
                found += shapes
                xs.append(x)
                cost += trunk
            line = ("met3", (min(xs) - wire // 2, trunk - wire // 2, max(xs) + wire // 2, trunk + wire // 2))
            if not self.clear(*line, net) or not consistent([line], found):
                continue
            cost += line[1][2] - line[1][0]
            if best is None or cost < best[0]:
                best = (cost, found + [line], pin, line[1])
        if best is None:
            return None
        _, shapes, pin, line = best
        for layer, shape in shapes:
            (self.shapes if layer.startswith("met") else self.cuts)[layer].append((net, shape))
            if layer.startswith("met"):
                self.placed[layer].add((net, shape))
        if pin:
            self.pins.append((net, pin))
        return line

    def remove(self, net, since):
        """Takes back a net's wiring added after the counts in since."""
        for group in (self.shapes, self.cuts):
            for layer, shapes in group.items():
                kept = shapes[:since[layer]]
                for item in shapes[since[layer]:]:
                    if layer in self.placed:
                        self.placed[layer].discard(item)
                group[layer] = kept
        del self.pins[since["pins"]:]

    def counts(self):
        return {**{layer: len(shapes) for group in (self.shapes, self.cuts) for layer, shapes in group.items()},
                "pins": len(self.pins)}

    def route_split(self, net, taps, port):
        """A net in two parts where one trunk serves no height: the lower taps on a trunk of their own, with the
        block's pin, and the upper taps on a second trunk that drops onto the first. Gives whether it wired."""
        ordered = sorted(taps, key=lambda tap: (tap.shape[1] + tap.shape[3]) // 2)
        for split in range(1, len(ordered)):
            since = self.counts()
            line = self.route(net, ordered[:split], port)
            if line is None:
                continue
            joint = Tap(net, line, "x", line, "met3")
            if self.route(net, ordered[split:] + [joint], False) is not None:
                return True
            self.remove(net, since)
        return False


def capacitors(library, placed):
    """The capacitors over the input sources, turned over so that their pins face up toward the wiring: the
    compensation capacitor low at the right end, clear of the drops to its pins and above the block's pins, and
    Cf at the left end just under the sources' buses, so that the input and output wiring stays short."""
    base = placed[BASE].edge
    compensation = library["tia_cc"].top_level()[0]
    feedback = library["tia_cf"].top_level()[0]
    x0, _, x1, _ = box(compensation)
    _, y0, _, y1 = box(feedback)
    top = min(box[1] for net, _, box in pins_of(placed[BASE]) if net != "vdd") - OVER_BELOW
    return {"tia_cc": place(compensation, False, snap(base[2] - OVER_RIGHT - (x1 - x0)), base[1] + OVER_LIFT, True),
            "tia_cf": place(feedback, False, base[0] + OVER_MARGIN, snap(top - (y1 - y0)), True)}


def block_nets():
    """{cell: {port: the block's net on it}} from the top cell's instances."""
    from .. import CELLS, PLACED
    ports = dict(CELLS)
    return {cell: dict(zip(ports[cell].split(), nets.split())) for _, nets, cell in PLACED}


def taps_of(placed, raised=()):
    """Every pin of the placed cells as a tap on the block's net: {net: [Tap]}; the cells of raised have their
    pins on met3."""
    found = {}
    nets = block_nets()
    for name, cell in placed.items():
        if name in raised:
            pins = pins_of(cell, kit.MET3_PIN, kit.MET3_LABEL, kit.MET3)
            layer = "met3"
        else:
            pins = pins_of(cell)
            layer = "met2"
        for port, pin, under in pins:
            net = nets[name][port]
            along = "" if layer == "met3" else direction(pin, under)
            shape = under if along else pin
            found.setdefault(net, []).append(Tap(net, shape, along, under or pin, layer, name))
    return found


def metal(placed, layer):
    found = []
    for cell in placed.values():
        found += [nanometre_box(polygon) for polygon in cell.reference.get_polygons(layer=layer[0], datatype=layer[1])]
    return found


def keepouts_of(placed):
    """What the wiring must keep clear of over each capacitor: [(layer, box, net)], the box of each plate's met3
    grown by the space the capm rules ask of unrelated metal, for every net but the plate's own; and the
    capacitors' own met3 and met4 on their nets, [(layer, net, box)], which the wiring may touch but must
    otherwise keep a space from."""
    keepouts, own = [], []
    for name in OVER:
        cell = placed[name]
        pins = pins_of(cell, kit.MET3_PIN, kit.MET3_LABEL, kit.MET3)
        for layer, drawn in (("met3", kit.MET3), ("met4", kit.MET4)):
            shapes = [nanometre_box(polygon) for polygon in cell.reference.get_polygons(layer=drawn[0], datatype=drawn[1])]
            owners = [{net for net, pin, _ in pins if overlaps(grown(shape, kit.GRID), pin)} for shape in shapes]
            for _ in shapes:
                for k, shape in enumerate(shapes):
                    for other, mine in zip(shapes, owners):
                        if overlaps(grown(shape, kit.GRID), other):
                            owners[k] |= mine
            for shape, mine in zip(shapes, owners):
                for net in mine:
                    own.append((layer, net, shape))
                if layer == "met3" and max(shape[2] - shape[0], shape[3] - shape[1]) > WIDE:
                    keepouts += [(layer, grown(shape, kit.CAPM_MET3_SPACE), net) for net in mine]
    return keepouts, own


def build(library):
    """The block: every cell placed, the capacitors over the input sources, and every net wired over the cells."""
    placed = floorplan(library)
    over = capacitors(library, placed)
    edge = (0, 0, max(cell.edge[2] for cell in placed.values()), max(cell.edge[3] for cell in placed.values()))
    everything = {**placed, **over}
    taps = taps_of(everything, raised=OVER)
    wiring = wired(placed, everything, taps, edge)

    top = gdstk.Cell(NAME)
    for cell in everything.values():
        top.add(cell.reference)
    layers = {"met2": kit.MET2, "met3": kit.MET3, "met4": kit.MET4, "via2": kit.VIA2, "via3": kit.VIA3}
    for group in (wiring.shapes, wiring.cuts):
        for layer, shapes in group.items():
            for _, (x0, y0, x1, y1) in shapes:
                top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layers[layer][0],
                                        datatype=layers[layer][1]))
    for net, (x0, y0, x1, y1) in wiring.pins:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=kit.MET2_PIN[0], datatype=kit.MET2_PIN[1]))
        top.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=kit.MET2_LABEL[0], texttype=kit.MET2_LABEL[1]))
    return top


def wired(placed, everything, taps, edge):
    """The wiring of every net. Where a net finds no trunk, the nets are wired again with it first, once for
    each net at most."""
    order = list(NETS)
    keepouts, own = keepouts_of(everything)
    obstacles = metal(placed, kit.MET2)
    for _ in NETS:
        wiring = Wiring(obstacles, keepouts, edge[2], edge[3])
        for layer, net, shape in own:
            wiring.placed[layer].add((net, shape))
        for net in order:
            wiring.reserve(taps[net])
        failed = next((net for net in order if wiring.route(net, taps[net], net in PORTS) is None
                       and not wiring.route_split(net, taps[net], net in PORTS)), None)
        if failed is None:
            return wiring
        order.remove(failed)
        order.insert(0, failed)
    raise DesignError(f"{NAME}: no order of the nets wires them all; {failed} finds no trunk height first")
