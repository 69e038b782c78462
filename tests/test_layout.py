import tomllib
from pathlib import Path

import gdstk
import pytest

from bohgainstepsizer import cli, design, netlist
from bohgainstepsizer.layout import branches, sky130, top


def gate_regions(cell):
    polygons = cell.get_polygons()
    poly = [p for p in polygons if (p.layer, p.datatype) == sky130.POLY]
    diff = [p for p in polygons if (p.layer, p.datatype) == sky130.DIFF]
    return gdstk.boolean(poly, diff, "and")


CELLS = ("fine_vga_mirror", "fine_vga_branches", "fine_vga_bias", "fine_vga")


@pytest.fixture(scope="module")
def sizing():
    return design.load(Path(__file__).resolve().parents[1] / "designs/fine_vga.toml")


@pytest.fixture(scope="module")
def drawn(sizing):
    return top.library(sizing)


def gate_counts(sizing):
    """Units, dummies and switches of each cell."""
    mirror = 4 * sizing.nm + 4 + 4
    branches = 2 * sum(sizing.branches) + 4 * 2 + 2 * len(sizing.branches)
    bias = 1 + 2 * sizing.mb_units + 2
    return {"fine_vga_mirror": mirror, "fine_vga_branches": branches, "fine_vga_bias": bias,
            "fine_vga": mirror + branches + bias}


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
