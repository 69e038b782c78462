import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from bohgainstepsizer import design, layoutcheck, netlist
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia.layout import arrays, cells
from bohgainstepsizer.layout import matched, sky130
from bohgainstepsizer.layout.drawing import box, pins
from bohgainstepsizer.layout.top import library_of

from conftest import labelled_transistors

KINDS = {netlist.NFET: "nmos", netlist.PFET: "pmos"}
# the layers on met2 and below that an array may draw
LAYERS = {sky130.NWELL, sky130.DIFF, sky130.TAP, sky130.POLY, sky130.LICON, sky130.LI, sky130.MCON, sky130.MET1, sky130.VIA,
          sky130.MET2, sky130.MET2_PIN, sky130.NSDM, sky130.PSDM, sky130.NPC}
CENTROID = 0.005
# the drain nets that tell the two sides of a pair of matched devices apart
SIDES = {"tia_pair": {"outp": "m1", "outn": "m2"}, "tia_sources": {"inp": "mpp", "inn": "mpn"}}
DROPPED = ("mpp_3", "mpp_4", "mpp_5")
DEVICES = tia.devices


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / tia.DESIGN)


@pytest.fixture(scope="module")
def subcircuits(sizing):
    return netlist.subcircuits(tia.render(sizing, sizing.path))


@pytest.fixture(scope="module")
def drawn(sizing):
    return {name: arrays.build(sizing, name) for name in arrays.NAMES}


@pytest.fixture(scope="module")
def written(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    return {name: write(cell, folder / f"{name}.gds") for name, cell in drawn.items()}


@pytest.fixture
def matched_cells(monkeypatch):
    """The arrays judged as cells of matched units, which the block's cells do not list yet."""
    monkeypatch.setattr(cells, "MATCHED", arrays.NAMES)


def write(cell, path):
    library_of(cell, *cell.dependencies(True)).write_gds(str(path))
    return path


def schematic(subcircuits, name):
    """(kind, w, l) of every transistor of the cell's subcircuit."""
    _, lines = subcircuits[name]
    found = []
    for line in lines:
        parameters = netlist.instance_parameters(line)
        found.append((KINDS[line.split()[5]], float(parameters["w"]), float(parameters["l"])))
    return Counter(found)


def drawn_transistors(path, name):
    """(kind, w, l) of every transistor of the layout and the count of shorted ones."""
    layout, top = layoutcheck.read(path, name)
    shapes = {key: db.Region(top.begin_shapes_rec(layout.layer(*layer))) for key, layer in (("nsdm", sky130.NSDM), ("psdm", sky130.PSDM))}
    found = layoutcheck.transistors(layout, top, shapes)
    units = Counter((kind, round(w, 3), round(l, 3)) for kind, w, l, *_, dummy in found if not dummy)
    return units, sum(dummy for *_, dummy in found)


def centroids(path, sides):
    """{side: (x, y)} in um of each side's transistors, told apart by their drain nets."""
    places = {}
    for x, y, nets in labelled_transistors(path):
        side = sides.get(nets["D"]) or sides.get(nets["S"])
        if side:
            places.setdefault(side, []).append((x, y))
    return {side: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)) for side, points in places.items()}


def distance(centres):
    (ax, ay), (bx, by) = centres.values()
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5


def without(*instances):
    return lambda design: [device for device in DEVICES(design) if device.instance not in instances]


@pytest.mark.parametrize("name", arrays.NAMES)
def test_array_holds_the_schematic_transistors(subcircuits, written, name):
    found, dummies = drawn_transistors(written[name], name)
    assert found == schematic(subcircuits, name)
    assert dummies == 2


@pytest.mark.parametrize("name", arrays.NAMES)
def test_every_port_is_a_met2_pin_on_an_edge(subcircuits, drawn, name):
    cell = drawn[name]
    found = pins(cell, (0, 0))
    assert sorted(found) == sorted(subcircuits[name][0])
    left, _, right, _ = box(cell)
    assert all(x0 == left or x1 == right for x0, _, x1, _ in found.values())


@pytest.mark.parametrize("name", arrays.NAMES)
def test_ring_is_closed_and_the_row_ends_in_dummies(sizing, written, matched_cells, name):
    problems, rows = layoutcheck.check(written[name], sizing, name)
    assert problems == []
    assert len(rows) == 1


@pytest.mark.parametrize("name", arrays.NAMES)
def test_nothing_is_drawn_above_met2(drawn, name):
    flat = drawn[name].copy(f"{name}_flat").flatten()
    assert {(polygon.layer, polygon.datatype) for polygon in flat.polygons} <= LAYERS
    assert {(label.layer, label.texttype) for label in flat.labels} == {sky130.MET2_LABEL}


def test_pair_sides_share_a_centroid(written):
    centres = centroids(written["tia_pair"], SIDES["tia_pair"])
    assert sorted(centres) == ["m1", "m2"]
    assert distance(centres) <= CENTROID


def test_a_swapped_pair_misses_the_centroid(sizing, tmp_path):
    found = arrays.instances(sizing, "tia_pair")
    row = matched.named(found, ("m1", "m2"))
    row[0], row[1] = row[1], row[0]
    _, finger = arrays.unit("tia_pair", found)
    cell = matched.build("tia_pair", finger, "n", [row], arrays.LAYOUTS["tia_pair"][1], dict(tia.CELLS)["tia_pair"].split()).cell
    centres = centroids(write(cell, tmp_path / "tia_pair.gds"), SIDES["tia_pair"])
    assert distance(centres) > CENTROID


def test_sources_build_with_three_positive_instances_removed(sizing, tmp_path, monkeypatch, matched_cells):
    monkeypatch.setattr(tia, "devices", without(*DROPPED))
    path = write(arrays.build(sizing, "tia_sources"), tmp_path / "tia_sources.gds")
    sides = Counter(SIDES["tia_sources"].get(nets["D"]) or SIDES["tia_sources"].get(nets["S"]) for *_, nets in labelled_transistors(path))
    assert sides == {"mpp": 3, "mpn": 6, None: 2}
    assert layoutcheck.check(path, sizing, "tia_sources")[0] == []
    assert distance(centroids(path, SIDES["tia_sources"])) <= CENTROID


def test_an_unknown_cell_is_refused(sizing):
    with pytest.raises(design.DesignError, match="no array cell 'tia_bias'"):
        arrays.build(sizing, "tia_bias")


def test_an_empty_cell_is_refused(sizing, monkeypatch):
    monkeypatch.setattr(tia, "devices", lambda design: [device for device in DEVICES(design) if device.cell != "tia_loads"])
    with pytest.raises(design.DesignError, match="holds no transistor"):
        arrays.build(sizing, "tia_loads")


def test_mixed_sizes_are_refused(sizing, monkeypatch):
    def devices(design):
        return [dataclasses.replace(device, w=device.w * 2) if device.instance == "m3_0" else device for device in DEVICES(design)]
    monkeypatch.setattr(tia, "devices", devices)
    with pytest.raises(design.DesignError, match="mixes 2 transistor sizes"):
        arrays.build(sizing, "tia_loads")


def test_a_model_of_no_kit_is_refused(sizing, monkeypatch):
    monkeypatch.setattr(tia, "devices", lambda design: [dataclasses.replace(device, model="nokit_nfet") for device in DEVICES(design)])
    with pytest.raises(design.DesignError, match="nokit_nfet is no transistor"):
        arrays.build(sizing, "tia_pair")


def test_a_stray_instance_is_refused(sizing, monkeypatch):
    def devices(design):
        return [dataclasses.replace(device, instance="mx_0") if device.instance == "m5c_0" else device for device in DEVICES(design)]
    monkeypatch.setattr(tia, "devices", devices)
    with pytest.raises(design.DesignError, match="mx_0 belong to none"):
        arrays.build(sizing, "tia_tail")


# each limit checked by Magic's LU.3 on a row of sources: the tallest finger that the ring reaches on its own,
# and the longest row of 35 um fingers that needs no tap column
@pytest.mark.parametrize("w, l, count, taps", [(28.10, 3.5, 12, ()), (28.11, 3.5, 12, (6,)), (35.0, 3.5, 5, ()), (35.0, 3.5, 6, (3,)),
                                               (35.0, 3.5, 9, (4, 5)), (30.0, 3.0, 24, (5, 12, 19))])
def test_tap_columns_start_just_past_the_ring_reach(w, l, count, taps):
    finger = matched.unit_finger(f"probe_{w}_{l}", "p", w, l)
    assert matched.tap_gaps(count, finger, arrays.LAYOUTS["tia_sources"][1]) == taps


def test_tap_columns_suit_gaps_of_one_row_only(sizing):
    found = arrays.instances(sizing, "tia_loads")
    _, finger = arrays.unit("tia_loads", found)
    row = matched.named(found, ("m3", "m4"))
    with pytest.raises(ValueError, match="need one row"):
        matched.build("tia_loads", finger, "p", [row], arrays.LAYOUTS["tia_loads"][1], taps=(len(row),))


@pytest.mark.parametrize("name", arrays.NAMES)
def test_the_row_holds_as_many_tap_columns_as_it_needs(sizing, drawn, name):
    found = arrays.instances(sizing, name)
    _, finger = arrays.unit(name, found)
    expected = matched.tap_gaps(len(found), finger, arrays.LAYOUTS[name][1])
    flat = drawn[name].copy(f"{name}_taps").flatten()
    heights = [polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] for polygon in flat.polygons
               if (polygon.layer, polygon.datatype) == sky130.TAP]
    assert sum(abs(height - finger.width / 1000) < 1e-6 for height in heights) == len(expected)
