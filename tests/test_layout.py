import tomllib

import gdstk
import pytest

from bohgainstepsizer import cli, design, netlist
from bohgainstepsizer.layout import sky130, top


def gate_regions(cell):
    polygons = cell.get_polygons()
    poly = [p for p in polygons if (p.layer, p.datatype) == sky130.POLY]
    diff = [p for p in polygons if (p.layer, p.datatype) == sky130.DIFF]
    return gdstk.boolean(poly, diff, "and")


def test_mirror_gds_has_every_gate(root, tmp_path):
    sizing = design.load(root / "designs/fine_vga.toml")
    [path] = top.main(root / "designs/fine_vga.toml", tmp_path)
    assert path == tmp_path / "fine_vga_mirror.gds"
    library = gdstk.read_gds(path)
    [cell] = library.top_level()
    assert cell.name == "fine_vga_mirror"
    units, dummies, switches = 4 * sizing.nm, 4, 4
    assert len(gate_regions(cell)) == units + dummies + switches


def test_mirror_is_on_the_grid(root):
    cell = top.library(design.load(root / "designs/fine_vga.toml"))["fine_vga_mirror"]["fine_vga_mirror"]
    values = [value * 1000 / sky130.GRID for polygon in cell.get_polygons() for value in polygon.points.flat]
    assert max(abs(value - round(value)) for value in values) < 1e-6


def test_every_port_is_a_labelled_met2_pin(root):
    sizing = design.load(root / "designs/fine_vga.toml")
    ports = netlist.subcircuits(netlist.render(sizing, "x"))["fine_vga_mirror"][0]
    cell = top.library(sizing)["fine_vga_mirror"]["fine_vga_mirror"]
    labels = [label.text for label in cell.labels if (label.layer, label.texttype) == sky130.MET2_LABEL]
    assert sorted(labels) == sorted(ports)


def test_mirror_needs_rows_of_four(root):
    data = tomllib.loads((root / "designs/fine_vga.toml").read_text())
    data["counts"]["nm"] = 10
    with pytest.raises(design.DesignError, match="edited.toml.*multiple of 4"):
        top.library(design.parse(data, "designs/edited.toml"))


def test_bbox_writes_no_file(root, tmp_path, capsys):
    assert cli.main(["layout", str(root / "designs/fine_vga.toml"), "-o", str(tmp_path / "gds"), "--bbox"]) == 0
    assert not (tmp_path / "gds").exists()
    assert "fine_vga_mirror" in capsys.readouterr().out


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
