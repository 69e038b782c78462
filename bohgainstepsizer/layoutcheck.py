from collections import defaultdict
from pathlib import Path

import klayout.db as db

from . import blocks
from .layout import sky130

ROW_TOLERANCE = 0.05
SIZE_TOLERANCE = 1e-3
RESISTOR_IMPLANTS = {"res_high_po": sky130.RPM, "res_xhigh_po": sky130.URPM}

# Only the cells named here are judged on rows of matched units, so that a gate or the decoder, which holds
# none, is judged on its rings alone, while a unit cell that has lost its rows still fails.


class LayoutCheckError(Exception):
    pass


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutCheckError(f"{path}: {len(tops)} top cells, so name the cell to check")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise LayoutCheckError(f"{path}: no cell {cell}")
    return layout, top


def enclosed(devices, ring):
    """The device polygons that lie in no hole of a closed ring."""
    inside = db.Region()
    for polygon in ring.merged().each():
        if polygon.holes():
            inside.insert(db.Polygon([point for point in polygon.each_point_hull()]))
    inside -= ring
    return devices - inside


def transistors(layout, top, shapes):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in (
        ("diff", sky130.DIFF), ("tap", sky130.TAP), ("poly", sky130.POLY), ("licon", sky130.LICON),
        ("li", sky130.LI), ("mcon", sky130.MCON), ("met1", sky130.MET1), ("via", sky130.VIA), ("met2", sky130.MET2))}
    nactive = extractor.make_layer(layout.layer(*sky130.DIFF), "nactive") & shapes["nsdm"]
    pactive = extractor.make_layer(layout.layer(*sky130.DIFF), "pactive") & shapes["psdm"]
    nwell = extractor.make_layer(layout.layer(*sky130.NWELL), "nwell")
    nactive = nactive - nwell
    pactive = pactive & nwell
    poly = layers["poly"]
    sd = {"nmos": nactive - poly, "pmos": pactive - poly}
    gate = {"nmos": nactive & poly, "pmos": pactive & poly}
    for kind in ("nmos", "pmos"):
        extractor.register(sd[kind], f"{kind}_sd")
        extractor.register(gate[kind], f"{kind}_gate")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()), {"SD": sd[kind], "G": gate[kind], "P": poly})
    for lower, cut, upper in (("poly", "licon", "li"), ("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2")):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for kind in ("nmos", "pmos"):
        extractor.connect(sd[kind])
        extractor.connect(sd[kind], layers["licon"])
        extractor.connect(gate[kind], poly)
    extractor.extract_netlist()
    found = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            kind = device.device_class().name.lower()
            nets = {device.net_for_terminal(terminal.id()).cluster_id for terminal in device.device_class().terminal_definitions()
                    if device.net_for_terminal(terminal.id()) is not None}
            center = device.trans.disp
            found.append((kind, device.parameter("W"), device.parameter("L"), center.x, center.y, len(nets) == 1))
    return found


def resistors(layout, top):
    """Every precision poly resistor: (model, W, L, x and y of its centre in um, whether both ends share a net)."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in (
        ("poly", sky130.POLY), ("marker", sky130.POLY_RESISTOR), ("tap", sky130.TAP), ("licon", sky130.LICON),
        ("li", sky130.LI), ("mcon", sky130.MCON), ("met1", sky130.MET1), ("via", sky130.VIA), ("met2", sky130.MET2))}
    for model, number in RESISTOR_IMPLANTS.items():
        implant = extractor.make_layer(layout.layer(*number), f"{model}_implant")
        body = layers["poly"] & layers["marker"] & implant
        head = (layers["poly"] & implant) - layers["marker"]
        extractor.register(body, f"{model}_body")
        extractor.register(head, f"{model}_head")
        extractor.extract_devices(db.DeviceExtractorResistor(model, 1.0), {"R": body, "C": head})
        extractor.connect(head)
        extractor.connect(head, layers["licon"])
    for lower, cut, upper in (("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2")):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    found = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            ends = [device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()]
            center = device.trans.disp
            found.append((device.device_class().name, device.parameter("W"), device.parameter("L"), center.x, center.y,
                          None not in ends and len({end.cluster_id for end in ends}) == 1))
    return found


def resistor_rows(layout, top):
    """Rows of two or more resistors of one model, W and L side by side, and the rows that lack a shorted dummy
    at an end: ({(model, W, L, level): [(x, dummy)]}, problems)."""
    rows = defaultdict(list)
    for model, w, l, x, y, dummy in resistors(layout, top):
        rows[(model, round(w, 3), round(l, 3), round(y / ROW_TOLERANCE))].append((x, dummy))
    rows = {key: sorted(members) for key, members in sorted(rows.items()) if len(members) > 1}
    problems = []
    for (model, w, l, level), members in rows.items():
        for end, (x, dummy) in (("left", members[0]), ("right", members[-1])):
            if not dummy:
                problems.append(f"the {model} row of W = {w} um, L = {l} um at y = {level * ROW_TOLERANCE:.2f} um has no "
                                f"shorted dummy at its {end} end (x = {x:.2f} um)")
    return rows, problems


def check(path, design, cell=None):
    """The problems of a layout: NMOS outside a closed P+ ring, PMOS outside a closed N-well ring, rows of
    matched resistors with no shorted dummy at an end, and, in a cell of matched units, transistor rows with
    no shorted dummy at an end."""
    layout, top = read(path, cell)

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(*number)))

    diff, tap, nwell = region(sky130.DIFF), region(sky130.TAP), region(sky130.NWELL)
    nsdm, psdm = region(sky130.NSDM), region(sky130.PSDM)
    nmos = (diff & nsdm) - nwell
    pmos = diff & psdm & nwell
    p_ring = (tap & psdm) - nwell
    n_ring = tap & nsdm & nwell
    problems = []
    outside = enclosed(nmos, p_ring)
    if not outside.is_empty():
        box = outside.bbox()
        problems.append(f"{outside.count()} NMOS diffusions lie in no closed P+ ring, the first near ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um")
    outside = enclosed(pmos, n_ring)
    if not outside.is_empty():
        box = outside.bbox()
        problems.append(f"{outside.count()} PMOS diffusions lie in no closed N-well ring, the first near ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um")
    problems += resistor_rows(layout, top)[1]
    block = blocks.of(design)
    if top.name not in block.cells.MATCHED:
        return problems, []

    units = block.unit_sizes(design)
    rows = defaultdict(list)
    for kind, w, l, x, y, dummy in transistors(layout, top, {"nsdm": nsdm, "psdm": psdm}):
        if any(abs(w - unit_w) <= SIZE_TOLERANCE * unit_w and abs(l - unit_l) <= SIZE_TOLERANCE * unit_l for unit_w, unit_l in units[kind]):
            rows[(kind, round(y / ROW_TOLERANCE))].append((x, dummy))
    if not rows:
        problems.append("no row of matched units")
    for (kind, level), members in sorted(rows.items()):
        members.sort()
        for end, (x, dummy) in (("left", members[0]), ("right", members[-1])):
            if not dummy:
                problems.append(f"the {kind} row at y = {level * ROW_TOLERANCE:.2f} um has no shorted dummy at its {end} end (x = {x:.2f} um)")
    return problems, sorted(rows.items())
