from pathlib import Path

import gdstk
import pytest

from bohgainstepsizer import cli, design, layoutcheck
from bohgainstepsizer.layout import sky130, top



@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / "designs/fine_vga.toml")


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    top.main(root / "designs/fine_vga.toml", folder)
    return folder


def edited(source, target, change):
    library = gdstk.read_gds(source)
    [cell] = library.top_level()
    cell.flatten()
    change(cell)
    result = gdstk.Library(unit=library.unit, precision=library.precision)
    result.add(cell)
    result.write_gds(target)
    return target


def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def replace(cell, layer, polygons):
    for polygon in on(cell, layer):
        cell.remove(polygon)
    for polygon in polygons:
        cell.add(polygon)


def ring_gap(kind):
    def change(cell):
        implant = sky130.PSDM if kind == "p" else sky130.NSDM
        implants = on(cell, implant)
        taps = [polygon for polygon in on(cell, sky130.TAP) if gdstk.inside(polygon.points[:1], implants)[0]]
        (x0, y0), (x1, _) = bounding(taps)
        cut = gdstk.rectangle((0.5 * (x0 + x1) - 0.5, y0 - 1), (0.5 * (x0 + x1) + 0.5, y0 + 1))
        kept = [polygon for polygon in on(cell, sky130.TAP) if polygon not in taps]
        gap = gdstk.boolean(taps, cut, "not", layer=sky130.TAP[0], datatype=sky130.TAP[1])
        replace(cell, sky130.TAP, kept + gap)
    return change


def bounding(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def no_ring(cell):
    replace(cell, sky130.TAP, [])


def no_dummy(end):
    def change(cell):
        gates = [gate for gate in gdstk.boolean(on(cell, sky130.POLY), on(cell, sky130.DIFF), "and") if size(gate) == UNIT]
        lowest = min(gate.bounding_box()[0][1] for gate in gates)
        row = [gate for gate in gates if abs(gate.bounding_box()[0][1] - lowest) < 0.05]
        chosen = min(row, key=lambda gate: gate.bounding_box()[0][0]) if end == "left" else max(row, key=lambda gate: gate.bounding_box()[0][0])
        (x0, y0), (x1, y1) = chosen.bounding_box()
        for polygon in on(cell, sky130.POLY):
            (a0, b0), (a1, b1) = polygon.bounding_box()
            if a0 <= x1 and a1 >= x0 and b0 <= y1 and b1 >= y0:
                cell.remove(polygon)
    return change


def no_units(cell):
    gates = [gate.bounding_box() for gate in gdstk.boolean(on(cell, sky130.POLY), on(cell, sky130.DIFF), "and")
             if size(gate) == UNIT]
    for polygon in on(cell, sky130.POLY):
        (a0, b0), (a1, b1) = polygon.bounding_box()
        if any(a0 <= x1 and a1 >= x0 and b0 <= y1 and b1 >= y0 for (x0, y0), (x1, y1) in gates):
            cell.remove(polygon)


def unit_size():
    sizing = design.load(Path(__file__).resolve().parents[1] / "designs/fine_vga.toml")
    return round(sizing.unit_l, 3), round(sizing.unit_w, 3)


UNIT = unit_size()


def size(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def test_clean_mirror_passes(drawn, sizing):
    problems, rows = layoutcheck.check(drawn / "fine_vga_mirror.gds", sizing)
    assert problems == []
    assert [len(members) for _, members in rows] == [2 * sizing.nm + 2] * 2


@pytest.mark.parametrize("change, message", [
    (ring_gap("p"), "no closed P+ ring"),
    (no_ring, "no closed P+ ring"),
    (no_dummy("left"), "no shorted dummy at its left end"),
    (no_dummy("right"), "no shorted dummy at its right end"),
])
def test_planted_mirror_faults_fail(drawn, sizing, tmp_path, change, message):
    planted = edited(drawn / "fine_vga_mirror.gds", tmp_path / "planted.gds", change)
    problems, _ = layoutcheck.check(planted, sizing)
    assert any(message in problem for problem in problems), problems


def test_whole_block_passes(drawn, sizing):
    problems, rows = layoutcheck.check(drawn / "fine_vga.gds", sizing)
    assert problems == []
    assert len(rows) == 2 + 4 + 1


@pytest.mark.parametrize("name", ["cmos_inv", "cmos_nor3", "cmos_oai21", "fine_vga_decoder"])
def test_logic_is_judged_on_its_rings_alone(drawn, sizing, name):
    assert layoutcheck.check(drawn / f"{name}.gds", sizing) == ([], [])


def test_a_missing_ring_still_fails_the_decoder(drawn, sizing, tmp_path):
    planted = edited(drawn / "fine_vga_decoder.gds", tmp_path / "planted.gds", no_ring)
    problems, _ = layoutcheck.check(planted, sizing)
    assert any("no closed P+ ring" in problem for problem in problems)
    assert any("no closed N-well ring" in problem for problem in problems)


@pytest.mark.parametrize("end", ["left", "right"])
def test_branch_array_without_a_row_dummy_fails(drawn, sizing, tmp_path, end):
    planted = edited(drawn / "fine_vga_branches.gds", tmp_path / "planted.gds", no_dummy(end))
    problems, _ = layoutcheck.check(planted, sizing)
    assert any(f"no shorted dummy at its {end} end" in problem for problem in problems), problems


def test_branch_array_without_units_fails(drawn, sizing, tmp_path):
    planted = edited(drawn / "fine_vga_branches.gds", tmp_path / "planted.gds", no_units)
    assert layoutcheck.check(planted, sizing)[0] == ["no row of matched units"]


def test_flattened_copy_still_passes(drawn, sizing, tmp_path):
    copy = edited(drawn / "fine_vga_mirror.gds", tmp_path / "copy.gds", lambda cell: None)
    assert layoutcheck.check(copy, sizing)[0] == []


def test_missing_and_garbled_gds_fail(sizing, tmp_path):
    with pytest.raises(layoutcheck.LayoutCheckError, match="nothing.gds"):
        layoutcheck.check(tmp_path / "nothing.gds", sizing)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds file at all")
    with pytest.raises(layoutcheck.LayoutCheckError, match="garbled.gds"):
        layoutcheck.check(garbled, sizing)


def test_command_fails_on_a_planted_fault(drawn, root, tmp_path, capsys):
    planted = edited(drawn / "fine_vga_mirror.gds", tmp_path / "planted.gds", no_ring)
    assert cli.main(["check-layout", str(root / "designs/fine_vga.toml"), str(planted)]) == 1
    assert "P+ ring" in capsys.readouterr().out
    assert cli.main(["check-layout", str(root / "designs/fine_vga.toml"), str(drawn / "fine_vga_mirror.gds")]) == 0
