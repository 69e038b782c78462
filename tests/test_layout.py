import tomllib
from pathlib import Path

import gdstk
import pytest

from bohgainstepsizer import cli, design, netlist
from bohgainstepsizer.blocks.fine_vga.layout import block, branches, decoder
from bohgainstepsizer.layout import gates, sky130, top


def gate_regions(cell):
    polygons = cell.get_polygons()
    poly = [p for p in polygons if (p.layer, p.datatype) == sky130.POLY]
    diff = [p for p in polygons if (p.layer, p.datatype) == sky130.DIFF]
    return gdstk.boolean(poly, diff, "and")


CELLS = ("fine_vga_mirror", "fine_vga_branches", "fine_vga_bias", *gates.GATES, "fine_vga_decoder", "fine_vga")
CONTROLS = [f"c{k}" for k in range(6)]


@pytest.fixture(scope="module")
def sizing():
    return design.load(Path(__file__).resolve().parents[1] / "designs/fine_vga.toml")


@pytest.fixture(scope="module")
def drawn(sizing):
    return top.library(sizing)


def gate_counts(sizing):
    """Units, dummies and switches of each analog cell, and the devices of each gate and of the decoder."""
    mirror = 4 * sizing.nm + 4 + 4
    branches = 2 * sum(sizing.branches) + 4 * 2 + 2 * len(sizing.branches)
    bias = 1 + 2 * sizing.mb_units + 2
    logic = {name: len(gate.nfets) + len(gate.pfets) for name, gate in gates.GATES.items()}
    coder = sum(logic[name] for _, name, _ in decoder.instances(sizing)[1])
    return {"fine_vga_mirror": mirror, "fine_vga_branches": branches, "fine_vga_bias": bias, **logic,
            "fine_vga_decoder": coder, "fine_vga": mirror + branches + bias + coder}


def labels(cell, layer):
    return {label.text: label for label in cell.labels if (label.layer, label.texttype) == layer}


def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def finger_devices(cell):
    """(kind, width in um) of every finger placed under cell, a pfet where the finger draws its own n-well."""
    found = []
    for reference in cell.references:
        if reference.cell.references:
            found += finger_devices(reference.cell)
            continue
        layers = {(polygon.layer, polygon.datatype) for polygon in reference.cell.polygons}
        [diffusion] = on(reference.cell, sky130.DIFF)
        (_, y0), (_, y1) = diffusion.bounding_box()
        found.append(("p" if sky130.NWELL in layers else "n", round(y1 - y0, 3)))
    return sorted(found)


def test_each_gds_has_its_top_cell_and_every_gate(root, sizing, tmp_path):
    paths = top.main(root / "designs/fine_vga.toml", tmp_path)
    assert paths == [tmp_path / f"{name}.gds" for name in CELLS]
    for name, path in zip(CELLS, paths):
        [cell] = gdstk.read_gds(path).top_level()
        assert cell.name == name
        assert len(gate_regions(cell)) == gate_counts(sizing)[name]


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_on_the_grid(drawn, name):
    cell = drawn[name][name]
    values = [value * 1000 / sky130.GRID for polygon in cell.get_polygons() for value in polygon.points.flat]
    assert max(abs(value - round(value)) for value in values) < 1e-6


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_a_labelled_met2_pin(sizing, drawn, name):
    ports = netlist.subcircuits(netlist.render(sizing, "x"))[name][0]
    cell = drawn[name][name]
    labels = [label for label in cell.labels if (label.layer, label.texttype) == sky130.MET2_LABEL]
    assert sorted(label.text for label in labels) == sorted(ports)
    for layer in (sky130.MET2, sky130.MET2_PIN):
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        assert all(any(shape.contain(label.origin) for shape in shapes) for label in labels)


def test_top_cell_takes_the_code_and_names_the_control_lines(drawn):
    cell = drawn["fine_vga"]["fine_vga"]
    pins = labels(cell, sky130.MET2_LABEL)
    assert {"g0", "g1", "g2"} <= set(pins)
    assert not set(CONTROLS) & set(pins)
    names = labels(cell, sky130.MET1_LABEL)
    placed = {reference.cell.name: reference.bounding_box() for reference in cell.references}
    decoder_top = placed["fine_vga_decoder"][1][1]
    array_bottom = placed["fine_vga_branches"][0][1]
    for net in CONTROLS:
        assert any(shape.contain(names[net].origin) for shape in on(cell, sky130.MET1))
        assert decoder_top < names[net].origin[1] < array_bottom


def test_decoder_holds_the_devices_of_its_twelve_gates(sizing, drawn):
    cell = drawn["fine_vga_decoder"]["fine_vga_decoder"]
    _, placed = decoder.instances(sizing)
    assert len(placed) == 12
    assert [reference.cell.name for reference in cell.references] == [name for _, name, _ in placed]
    text = netlist.render(sizing, "x")
    schematic = sorted(("n" if model == netlist.NFET else "p", round(w, 3))
                       for _, model, *_, w, _ in netlist.flatten(text, "fine_vga_decoder", "x"))
    assert len(schematic) == 40
    assert finger_devices(cell) == schematic


def test_decoder_pins_face_the_array_and_the_bottom_edge(drawn):
    cell = drawn["fine_vga_decoder"]["fine_vga_decoder"]
    (_, y0), (_, y1) = cell.bounding_box()
    pins = block.pins(cell, (0, 0))
    assert all(pins[net][3] == round(y1 * 1000) for net in [*CONTROLS, "vdd", "vss"])
    assert all(pins[net][1] == round(y0 * 1000) for net in ("g0", "g1", "g2"))
    names = labels(cell, sky130.MET1_LABEL)
    assert sorted(names) == [f"n{k}" for k in range(6)]


def test_a_drop_near_another_line_rise_takes_a_level_two_above():
    array = {f"c{k}": (1000 * k, 0, 1000 * k + 260, 600) for k in range(3)}
    outputs = {"c0": (2100, -900, 2360, -300), "c1": (5000, -900, 5260, -300), "c2": (9000, -900, 9260, -300)}
    chosen = block.control_levels(array, outputs)
    assert chosen["c2"] + 2 <= chosen["c0"]
    assert len(set(chosen.values())) == 3


def test_mirror_needs_rows_of_four(root):
    data = tomllib.loads((root / "designs/fine_vga.toml").read_text())
    data["counts"]["nm"] = 10
    with pytest.raises(design.DesignError, match="edited.toml.*multiple of 4"):
        top.library(design.parse(data, "designs/edited.toml"))


def test_an_odd_half_leaves_one_slot_empty(cases, tmp_path):
    data = tomllib.loads((cases / "hand_sizing.toml").read_text())
    data["counts"]["n2"] = 2
    sizing = design.parse(data, "designs/edited.toml")
    rows = branches.pattern(sizing)
    assert [sum(row.count(None) for row_half, row in rows if row_half == half) for half in "pn"] == [1, 1]
    for half in "pn":
        numbers = [k for row_half, row in rows if row_half == half for k in row if k is not None]
        assert sorted(numbers) == sorted(k for k, count in enumerate(sizing.branches) for _ in range(count))
    cell = top.library(sizing)["fine_vga_branches"]["fine_vga_branches"]
    assert len(gate_regions(cell)) == gate_counts(sizing)["fine_vga_branches"]


def test_bbox_writes_no_file_and_gives_the_gds_size(root, tmp_path, capsys):
    assert cli.main(["layout", str(root / "designs/fine_vga.toml"), "-o", str(tmp_path / "gds"), "--bbox"]) == 0
    assert not (tmp_path / "gds").exists()
    rows = {words[0]: words[1:] for words in map(str.split, capsys.readouterr().out.splitlines()[1:])}
    assert list(rows) == list(CELLS)
    for path in top.main(root / "designs/fine_vga.toml", tmp_path):
        [cell] = gdstk.read_gds(path).top_level()
        (x0, y0), (x1, y1) = cell.bounding_box()
        width, height = map(float, rows[cell.name][:2])
        assert (width, height) == pytest.approx((x1 - x0, y1 - y0), abs=5e-4)


def test_garbled_design_names_the_file_and_keeps_the_gds(cases, tmp_path, capsys):
    kept = tmp_path / "fine_vga_mirror.gds"
    kept.write_text("kept\n")
    with pytest.raises(design.DesignError, match="garbled_design.toml"):
        top.main(cases / "garbled_design.toml", tmp_path)
    assert cli.main(["layout", str(cases / "garbled_design.toml"), "-o", str(tmp_path)]) == 1
    assert "garbled_design.toml" in capsys.readouterr().err
    assert kept.read_text() == "kept\n"


def test_missing_design_names_the_file(tmp_path):
    with pytest.raises(design.DesignError, match="nothing.toml"):
        top.main(tmp_path / "nothing.toml", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("case", ["hand_sizing.toml", "earlier_optimum.toml", "first_descent.toml", "committed"])
def test_no_two_metal_shapes_of_the_block_lie_closer_than_their_space(root, cases, tmp_path, case):
    """The routed channel between the decoder and the branch array against the met1 and met2 spaces, for
    designs whose control pins and decoder outputs fall in different orders."""
    import klayout.db as db

    path = root / "designs/fine_vga.toml" if case == "committed" else cases / case
    written = top.write(top.library(design.load(path))[block.NAME], tmp_path / "fine_vga.gds")
    layout = db.Layout()
    layout.read(str(written))
    cell = layout.cell(block.NAME)
    for layer, space in ((sky130.MET1, sky130.MET1_SPACE), (sky130.MET2, sky130.MET2_SPACE)):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        found = region.space_check(space)
        assert found.is_empty(), [edge.to_s() for edge in list(found.each())[:3]]
