import dataclasses
import re
import shutil
import subprocess
import sys
import tomllib

import gdstk
import klayout.db as db
import pytest

from bohgainstepsizer import design, layoutcheck, netlist
from bohgainstepsizer.blocks import coarse_gm
from bohgainstepsizer.blocks.coarse_gm.layout import block, cells, pairs, switch, tails
from bohgainstepsizer.layout import gaterow, gates, matched, passgates, sky130, top
from bohgainstepsizer.layout.drawing import PIN_LENGTH, pins
from bohgainstepsizer.layout.top import library_of

from conftest import labelled_transistors

CELLS = ("coarse_gm_tails", "coarse_gm_pairs", "coarse_gm_loads", "coarse_gm_reference", "cmos_tgate", "coarse_gm_switch",
         "coarse_gm_bias", "coarse_gm")
ARRAYS = ("coarse_gm_tails", "coarse_gm_pairs", "coarse_gm_loads")
LOGIC = ("cmos_inv", "cmos_nand2", "cmos_nor2", "cmos_nor3", "cmos_aoi21", "cmos_oai21")
# the group of the units that share a load gate
LOAD_GROUPS = {"vbp": 1, "bp2": 2, "bp3": 3, "bp4": 4}
SOURCE = re.compile(r"^s(\d+)$")
# the block's fault patches and the array that each leaves two vias out of
FAULTS = {"tail_open": "coarse_gm_tails", "load_drain_open": "coarse_gm_loads"}
# the inner nets that the benches match, each named by a met1 label in the top cell
INNER = (*(f"s{k}" for k in range(8)), "vbn", "bn2", "bn3", "bn4", "bp2", "bp3", "bp4",
         "xswitch2_cb", "xswitch3_cb", "xswitch4_cb")


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / "designs/coarse_gm.toml")


@pytest.fixture(scope="module")
def drawn(sizing):
    return top.library(sizing)


@pytest.fixture(scope="module")
def written(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return dict(zip(CELLS, top.main(root / "designs/coarse_gm.toml", folder)))


@pytest.fixture(scope="module")
def schematic(sizing):
    return netlist.subcircuits(coarse_gm.render(sizing, sizing.path))


def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def gate_count(cell):
    polygons = cell.get_polygons()
    poly = [p for p in polygons if (p.layer, p.datatype) == sky130.POLY]
    diff = [p for p in polygons if (p.layer, p.datatype) == sky130.DIFF]
    return len(gdstk.boolean(poly, diff, "and"))


def expected_counts(sizing):
    """Devices of each cell with its shorted dummies: two a row in the arrays."""
    found = {}
    for device in coarse_gm.devices(sizing):
        found[device.cell] = found.get(device.cell, 0) + 1
    cell = sizing.bias_cell
    diode_rows = 1 if (sizing.load.w, sizing.load.l) == (cell.w, cell.l) else 2
    rows = {"coarse_gm_tails": 1, "coarse_gm_pairs": 2, "coarse_gm_loads": 2, "coarse_gm_reference": 1, "coarse_gm_bias": 1 + diode_rows}
    counts = {name: found[name] + 2 * rows[name] for name in rows}
    tgate = len(gates.PASS["cmos_tgate"].nfets) + len(gates.PASS["cmos_tgate"].pfets)
    inverter = len(gates.GATES["cmos_inv"].nfets) + len(gates.GATES["cmos_inv"].pfets)
    arrays = sum(counts[name] for name in ("coarse_gm_tails", "coarse_gm_pairs", "coarse_gm_loads", "coarse_gm_reference"))
    switches = len(coarse_gm.SWITCHED) * (inverter + 4 * tgate)
    return {**counts, "cmos_tgate": tgate, "coarse_gm_switch": inverter + 4 * tgate, "coarse_gm": arrays + switches}




def group(nets):
    """The Gm group (1 to 4) of a unit device from its nets, else None (the diode, a dummy)."""
    for net in (nets["S"], nets["D"]):
        match = SOURCE.match(net or "")
        if match:
            return coarse_gm.UNIT_GROUP[int(match[1])]
    return LOAD_GROUPS.get(nets["G"])


def centroids(path, key=group):
    places = {}
    for x, y, nets in labelled_transistors(path):
        chosen = key(nets)
        if chosen is not None:
            places.setdefault(chosen, []).append((x, y))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for name, points in places.items()}


def spread(centres):
    """The largest distance in um between any two centroids."""
    points = list(centres.values())
    return max(((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5 for ax, ay in points for bx, by in points)


def test_each_cell_builds_and_is_written(drawn, written):
    assert tuple(drawn) == CELLS
    for name, path in written.items():
        [cell] = gdstk.read_gds(path).top_level()
        assert cell.name == name == path.stem


def test_device_counts(sizing, drawn):
    counts = expected_counts(sizing)
    assert {name: gate_count(drawn[name][name]) for name in CELLS} == counts


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_met2_pins(drawn, schematic, name):
    cell = drawn[name][name]
    labels = [label for label in cell.labels if (label.layer, label.texttype) == sky130.MET2_LABEL]
    assert sorted(label.text for label in labels) == sorted(schematic[name][0])
    for label in labels:
        for layer in (sky130.MET2, sky130.MET2_PIN):
            assert any(gdstk.inside([label.origin], [shape])[0] for shape in on(cell, layer)), (label.text, layer)


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_on_the_grid(drawn, name):
    values = [value * 1000 / sky130.GRID for polygon in drawn[name][name].get_polygons() for value in polygon.points.flat]
    assert max(abs(value - round(value)) for value in values) < 1e-6


@pytest.mark.parametrize("name", CELLS)
def test_layout_check_passes(sizing, written, name):
    problems, rows = layoutcheck.check(written[name], sizing)
    assert problems == []
    assert bool(rows) == (name in cells.MATCHED)


@pytest.mark.parametrize("name", ARRAYS)
def test_groups_share_a_centroid(written, name):
    centres = centroids(written[name])
    assert sorted(centres) == [1, 2, 3, 4]
    assert spread(centres) <= sky130.GRID / 1000


def test_each_input_side_shares_the_centroid(written):
    centres = centroids(written["coarse_gm_pairs"], key=lambda nets: {"outn": "m1", "outp": "m2"}.get(nets["D"] or nets["S"]))
    assert sorted(centres) == ["m1", "m2"]
    assert spread(centres) <= sky130.GRID / 1000


def test_tail_diode_sits_on_the_centroid(written):
    groups_found = centroids(written["coarse_gm_tails"])
    diode = centroids(written["coarse_gm_tails"], key=lambda nets: "md" if nets["D"] == nets["G"] == "vbn" else None)
    assert abs(diode["md"][0] - groups_found[1][0]) <= sky130.GRID / 1000


def shifted(sizing, index):
    """The tail row with the device at index swapped with its right neighbour."""
    row = tails.row(sizing)
    row[index], row[index + 1] = row[index + 1], row[index]
    return [row]


def test_a_shifted_unit_fails_the_centroid(sizing, tmp_path):
    row = tails.row(sizing)
    index = next(k for k, device in enumerate(row) if device.instance == "m5_0_0")
    cell = tails.build(sizing, shifted(sizing, index))
    path = tmp_path / "coarse_gm_tails.gds"
    library_of(cell, *cell.dependencies(True)).write_gds(str(path))
    assert layoutcheck.check(path, sizing)[0] == []
    assert spread(centroids(path)) > sky130.GRID / 1000


def test_every_group_spreads_from_the_centre_outward():
    order = matched.outward([[0], [1], [2, 3], [4, 5, 6, 7]])
    assert order == [4, 2, 5, 0, 1, 6, 3, 7]


def test_an_odd_instance_count_is_refused(sizing):
    odd = dataclasses.replace(sizing, input=dataclasses.replace(sizing.input, instances=3))
    with pytest.raises(design.DesignError, match="even count"):
        pairs.build(odd)


def test_logic_gates_stay_the_six():
    assert tuple(gates.GATES) == LOGIC
    assert "cmos_tgate" not in gates.spice_all()
    with pytest.raises(gates.GateError):
        gates.cell("cmos_tgate")


def test_tgate_abuts_the_logic_gates(drawn):
    tgate = drawn["cmos_tgate"]["cmos_tgate"]
    inverter = gates.cell("cmos_inv")
    assert tgate.bounding_box()[1][1] == inverter.bounding_box()[1][1]
    height = tgate.bounding_box()[1][1]
    signal = [label for label in tgate.labels if label.text not in gates.RAILS.values()]
    assert sorted(label.text for label in signal) == ["a", "en", "enb", "y"]
    assert all(abs(label.origin[1] - (height - PIN_LENGTH / 2000)) < 1e-6 for label in signal)


def test_passgates_refuse_a_logic_gate():
    with pytest.raises(gates.GateError):
        passgates.cell("cmos_inv")


def test_switch_takes_the_template_gates():
    ports, placed = switch.instances()
    assert ports == coarse_gm.SWITCH.split()
    assert [name for _, name, _ in placed] == ["cmos_inv"] + ["cmos_tgate"] * 4


def variants(sizing):
    """The committed design and copies whose arrays, and so the heights of their pins, differ."""
    def unit(name, **changes):
        return dataclasses.replace(sizing, **{name: dataclasses.replace(getattr(sizing, name), **changes)})
    return {
        "committed": sizing,
        "four tail instances": unit("tail", w=10.0, instances=4),
        "four input instances": unit("input", w=4.0, instances=4),
        "short loads": unit("load", w=4.0, l=1.0),
        "wide reference": unit("reference", w=16.0, l=4.0),
        "two diodes": unit("reference", md_instances=2, mb_units=10),
    }


@pytest.mark.parametrize("case", ["committed", "four tail instances", "four input instances", "short loads",
                                  "wide reference", "two diodes"])
def test_no_two_metal_shapes_of_the_block_lie_closer_than_their_space(sizing, tmp_path, case):
    """The channel between the switch column and the arrays against the met1 and met2 spaces, for designs whose
    pins fall at other heights."""
    written = top.write(top.library(variants(sizing)[case])[block.NAME], tmp_path / "coarse_gm.gds")
    layout = db.Layout()
    layout.read(str(written))
    cell = layout.cell(block.NAME)
    for layer, space in ((sky130.MET1, sky130.MET1_SPACE), (sky130.MET2, sky130.MET2_SPACE), (sky130.VIA, sky130.VIA_SPACE)):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        found = region.space_check(space)
        assert found.is_empty(), [edge.to_s() for edge in list(found.each())[:3]]
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*sky130.VIA))).merged()
    assert all(via.bbox().width() == via.bbox().height() == sky130.VIA_SIZE for via in vias.each())


def test_block_fits_its_area_row(root, drawn):
    limits = tomllib.loads((root / "signoff/coarse_gm.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["name"] == "area"]
    width, height = top.bounding_box(drawn[block.NAME][block.NAME])
    assert width * height <= row["max"]


def test_block_names_its_inner_nets_on_met1(drawn):
    cell = drawn[block.NAME][block.NAME]
    names = [label for label in cell.labels if (label.layer, label.texttype) == sky130.MET1_LABEL]
    assert sorted(label.text for label in names) == sorted(INNER)
    metal = cell.get_polygons(layer=sky130.MET1[0], datatype=sky130.MET1[1])
    for label in names:
        assert any(shape.contain(label.origin) for shape in metal), label.text


def test_block_pins_lie_on_its_edges(drawn):
    cell = drawn[block.NAME][block.NAME]
    (x0, y0), (x1, y1) = cell.bounding_box()
    for net, (left, bottom, right, up) in pins(cell, (0, 0)).items():
        edges = {"left": abs(left / 1000 - x0), "right": abs(right / 1000 - x1), "bottom": abs(bottom / 1000 - y0),
                 "top": abs(up / 1000 - y1)}
        expected = ("bottom", "top") if net in block.LINES else ("right",)
        assert min(edges[edge] for edge in expected) < 1e-6, net


def test_switches_turn_their_pins_to_the_channel(drawn):
    cell = drawn[block.NAME][block.NAME]
    column = [reference for reference in cell.references if reference.cell.name == switch.NAME]
    assert len(column) == len(coarse_gm.SWITCHED)
    arrays = [reference for reference in cell.references if reference.cell.name != switch.NAME]
    edge = max(reference.bounding_box()[1][0] for reference in column)
    assert edge < min(reference.bounding_box()[0][0] for reference in arrays)
    for reference in column:
        assert abs(reference.rotation) == pytest.approx(3.141592653589793 / 2)


def test_levels_take_the_lowest_free_track():
    chosen = gaterow.levels({"a": (0, 1000), "b": (500, 2000), "c": (1140, 3000), "d": (1100, 1200)})
    assert chosen == {"a": 0, "b": 1, "d": 2, "c": 0}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_spans_keep_the_order_they_are_given_in(order):
    chosen = gaterow.levels({name: (0, 1000) for name in order})
    assert chosen == {order[0]: 0, order[1]: 1}


def test_a_switch_stub_clashes_with_a_near_array_stub():
    switch_stub = block.Stub("vbn", 10000, -1, 0)
    assert block.clashes(switch_stub, [block.Stub("bn2", 10000 + block.STUB_PITCH - 5, 1, 0)])
    assert not block.clashes(switch_stub, [block.Stub("bn2", 10000 + block.STUB_PITCH, 1, 0)])
    assert block.clashes(switch_stub, [block.Stub("vbn", 10100, 1, 0)])
    assert not block.clashes(switch_stub, [block.Stub("vbn", 10000, 1, 0)])


def via_count(path, name):
    [cell] = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    return len(cell.get_polygons(layer=sky130.VIA[0], datatype=sky130.VIA[1]))


@pytest.mark.parametrize("name", FAULTS)
def test_fault_patch_leaves_out_two_vias(root, written, tmp_path, name):
    patch = root / "tests/faults" / f"{name}.patch"
    assert patch.read_text().startswith("deliberate test bug: ")
    copy = tmp_path / "copy"
    for folder in ("designs", "bohgainstepsizer"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "bohgainstepsizer.cli", "layout", "designs/coarse_gm.toml", "-o", "gds"],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    array = FAULTS[name]
    assert via_count(copy / "gds" / f"{array}.gds", array) == via_count(written[array], array) - 2
    assert via_count(copy / "gds" / "coarse_gm.gds", block.NAME) == via_count(written[block.NAME], block.NAME) - 2
