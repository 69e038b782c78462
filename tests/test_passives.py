import re
import subprocess

import gdstk
import klayout.db as db
import pytest

from bohgainstepsizer import design, layoutcheck
from bohgainstepsizer.layout import capacitor, resistor, sky130
from bohgainstepsizer.layout.top import library_of

HIGH = "sky130_fd_pr__res_high_po"
XHIGH = "sky130_fd_pr__res_xhigh_po"
NETS = [("a1", "b1"), ("a2", "b2"), ("a3", "b3")]


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / "designs/fine_vga.toml")


def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def boxes(cell, layer):
    return sorted(tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner) for polygon in on(cell, layer))


def written(cell, path):
    library_of(cell).write_gds(str(path))
    return path


def test_row_terminals_lie_on_the_heads():
    row = resistor.row("row", HIGH, 1.41, 20, NETS)
    poly = boxes(row.cell, sky130.POLY)
    assert len(poly) == len(NETS) + 2
    assert [pair[0].net for pair in row.terminals] == ["a1", "a2", "a3"]
    assert [pair[1].net for pair in row.terminals] == ["b1", "b2", "b3"]
    for (top, bottom), strip in zip(row.terminals, poly[1:-1]):
        assert top.box[0] == bottom.box[0] == strip[0] and top.box[2] == strip[2]
        assert top.box[3] == strip[3] and bottom.box[1] == strip[1]
        assert top.box[1] - bottom.box[3] == 20000 - 2 * resistor.MAGIC_END
    assert {b[0] - a[0] for a, b in zip(poly, poly[1:])} == {1410 + sky130.RESISTOR_SPACE}


def test_row_ends_in_dummies_tied_to_the_ring(tmp_path):
    row = resistor.row("row", XHIGH, 1, 11.8, NETS)
    rows, problems = layoutcheck.resistor_rows(*layoutcheck.read(written(row.cell, tmp_path / "row.gds")))
    assert problems == []
    [(key, members)] = rows.items()
    assert key[:3] == ("res_xhigh_po", 1.0, 11.8)
    assert [dummy for _, dummy in members] == [True, False, False, False, True]


def test_ring_is_closed_around_the_row(tmp_path):
    row = resistor.row("row", HIGH, 0.35, 0.51, NETS[:1])
    layout, top = layoutcheck.read(written(row.cell, tmp_path / "row.gds"))
    tap = db.Region(top.begin_shapes_rec(layout.layer(*sky130.TAP))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*sky130.POLY)))
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    assert layoutcheck.enclosed(poly, tap).is_empty()


@pytest.mark.parametrize("cell", [
    resistor.label_pins(resistor.row("row", HIGH, 1.41, 53.8, NETS)).cell,
    resistor.label_pins(resistor.row("row", XHIGH, 1.005, 7.315, NETS)).cell,
    capacitor.mim("mim", 4, 4).cell,
    capacitor.mim("mim", 31.6, 31.6).cell,
])
def test_everything_is_on_the_grid(cell):
    points = [point for polygon in cell.get_polygons() for point in polygon.points]
    assert all(round(value * 1000, 6) % sky130.GRID == 0 for point in points for value in point)


def test_mim_plates_and_pins():
    mim = capacitor.mim("mim", 4, 4, top="top", bottom="bottom")
    assert boxes(mim.cell, sky130.CAPM) == [(0, 0, 4000, 4000)]
    assert {label.text for label in mim.cell.labels} == {"top", "bottom"}
    assert set(mim.pins) == {"top", "bottom"}
    inside = [box for box in boxes(mim.cell, sky130.VIA3) if box[2] <= 4000]
    assert min(min(box[0], box[1], 4000 - box[2], 4000 - box[3]) for box in inside) >= sky130.CAPM_VIA3_ENCLOSURE
    assert not [box for box in boxes(mim.cell, sky130.VIA2) if box[1] < 4000 and box[3] > 0 and box[0] < 4000 and box[2] > 0]


def test_raised_mim_pins_stand_on_met3_with_nothing_below():
    mim = capacitor.mim("mim", 4, 4, top="top", bottom="bottom", raised=True)
    assert not boxes(mim.cell, sky130.VIA2) and not boxes(mim.cell, sky130.MET2)
    pins = boxes(mim.cell, sky130.MET3_PIN)
    assert sorted(pins) == sorted(mim.pins.values())
    labels = {label.text for label in mim.cell.labels if (label.layer, label.texttype) == sky130.MET3_LABEL}
    assert labels == {"top", "bottom"}


@pytest.mark.parametrize("call, value", [
    (lambda: resistor.row("row", HIGH, 0.3, 10, NETS), "0.3 um"),
    (lambda: resistor.row("row", HIGH, 1, 0, NETS), "0 um"),
    (lambda: resistor.row("row", XHIGH, 1, -2, NETS), "-2 um"),
    (lambda: resistor.row("row", XHIGH, 1, 0.5, NETS), "0.5 um"),
    (lambda: resistor.row("row", "sky130_fd_pr__res_generic_po", 1, 10, NETS), "res_generic_po"),
    (lambda: resistor.row("row", HIGH, 1.4101, 10, NETS), "1.4101 um"),
    (lambda: capacitor.mim("mim", 0, 4), "0 um"),
    (lambda: capacitor.mim("mim", 4, -1), "-1 um"),
])
def test_bad_input_names_the_value(call, value):
    with pytest.raises(ValueError, match=re.escape(value)):
        call()


@pytest.mark.parametrize("end", ["left", "right"])
def test_layout_check_wants_a_dummy_at_each_end(sizing, tmp_path, end):
    row = resistor.row("row", HIGH, 1.41, 10, NETS)
    assert layoutcheck.check(written(row.cell, tmp_path / "whole.gds"), sizing) == ([], [])

    dummy = row.strips[0] if end == "left" else row.strips[-1]
    for polygon in on(row.cell, sky130.POLY) + on(row.cell, sky130.POLY_RESISTOR):
        if round(polygon.bounding_box()[0][0] * 1000) == dummy:
            row.cell.remove(polygon)
    problems, _ = layoutcheck.check(written(row.cell, tmp_path / "planted.gds"), sizing)
    assert len(problems) == 1 and f"no shorted dummy at its {end} end" in problems[0], problems


def test_a_cut_dummy_tie_fails(tmp_path):
    row = resistor.row("row", XHIGH, 1, 5, NETS[:1])
    ties = [polygon for polygon in on(row.cell, sky130.MET1) if round(polygon.bounding_box()[1][0] * 1000) == row.strips[0]]
    assert len(ties) == 2
    row.cell.remove(*ties)
    problems = layoutcheck.resistor_rows(*layoutcheck.read(written(row.cell, tmp_path / "cut.gds")))[1]
    assert len(problems) == 1 and "no shorted dummy at its left end" in problems[0]


@pytest.mark.parametrize("model, width, length", [(HIGH, 0.35, 0.51), (XHIGH, 1, 7.3)])
def test_drawn_body_gives_magic_the_schematic_length(tmp_path, model, width, length):
    row = resistor.label_pins(resistor.row("row", model, width, length, NETS[:1]))
    marker = boxes(row.cell, sky130.POLY_RESISTOR)
    assert {box[3] - box[1] for box in marker} == {resistor.body_length(round(length * 1000))[0]}
    slots = [box for box in boxes(row.cell, sky130.LICON) if box[2] - box[0] == sky130.RESISTOR_SLOT_WIDTH]
    assert min(box[1] for box in slots if box[1] > marker[0][1]) - max(box[3] for box in slots if box[3] < marker[0][3]) == round(length * 1000)

    written(row.cell, tmp_path / "row.gds")
    (tmp_path / "row.spice").write_text(f".subckt row a1 b1 vss\nxr1 a1 b1 vss {model} w={width} l={length}\n.ends row\n")
    (tmp_path / "row.toml").write_text('kind = "analog"\nkit = "sky130"\n[library]\nschematic = "row.spice"\nlayout = "{cell}.gds"\n'
                                       '[[cell]]\nname = "row"\nports = "a1 b1 vss"\n')
    subprocess.run(["signoff", "extract", "row.toml", "row"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    lines = [line for line in (tmp_path / "build/extracted/row.spice").read_text().splitlines() if model in line]
    sizes = [dict(re.findall(r"(\w+)=([\d.]+)", line)) for line in lines]
    assert len(sizes) == 3
    assert all(float(size["l"]) == pytest.approx(length, rel=1e-3) for size in sizes)
    assert all(float(size.get("w", width)) == pytest.approx(width, rel=1e-3) for size in sizes)
    assert resistor.body_length(round(length * 1000))[1] == round(length * 1000) - 160
