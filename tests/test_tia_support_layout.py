import tomllib

import klayout.db as db
import pytest

from bohgainstepsizer import design, layoutcheck
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia.layout import amplifier, support
from bohgainstepsizer.design import DesignError
from bohgainstepsizer.layout import sky130
from bohgainstepsizer.layout.drawing import box, names, pins
from bohgainstepsizer.layout.top import bounding_box, library_of

from conftest import cell_schematic, cell_transistors, on_grid, region, written_cell

PORTS = dict(tia.CELLS)
COUNTS = {"tia_bias": 3, "tia_startup": 7}
# met3 and above, and the vias and the MiM capacitor between them
UPPER_LAYERS = {70, 71, 72, 89}


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / tia.DESIGN)


@pytest.fixture(scope="module")
def drawn(sizing):
    return {name: drawn_library(sizing, name) for name in support.NAMES}


def drawn_library(sizing, name):
    cell = support.build(sizing, name)
    return library_of(cell, *cell.dependencies(True))


def flat(library, name):
    return library[name].copy(f"{name}_flat").flatten()


@pytest.mark.parametrize("name", support.NAMES)
def test_cell_holds_the_schematic_transistors(sizing, drawn, name, tmp_path):
    found = cell_transistors(*written_cell(drawn[name], name, tmp_path))
    assert sum(found.values()) == COUNTS[name]
    assert found == cell_schematic(sizing, name)


@pytest.mark.parametrize("name", support.NAMES)
def test_every_port_is_a_met2_pin_on_an_edge(drawn, name):
    cell = drawn[name][name]
    found = pins(cell, (0, 0))
    assert sorted(found) == sorted(PORTS[name].split())
    x0, y0, x1, y1 = box(cell)
    for pin in found.values():
        gap = min(pin[0] - x0, pin[1] - y0, x1 - pin[2], y1 - pin[3])
        assert 0 <= gap <= sky130.NWELL_NTAP_ENCLOSURE


@pytest.mark.parametrize("name", support.NAMES)
def test_cell_lies_on_the_grid(drawn, name):
    assert on_grid(drawn[name][name])


@pytest.mark.parametrize("name", support.NAMES)
def test_rings_are_closed(drawn, name, tmp_path):
    layout, top = written_cell(drawn[name], name, tmp_path)
    diff, tap, nwell = (region(layout, top, layer) for layer in (sky130.DIFF, sky130.TAP, sky130.NWELL))
    nsdm, psdm = region(layout, top, sky130.NSDM), region(layout, top, sky130.PSDM)
    assert not (diff & nsdm).is_empty() and not (diff & psdm).is_empty()
    assert layoutcheck.enclosed((diff & nsdm) - nwell, (tap & psdm) - nwell).is_empty()
    assert layoutcheck.enclosed(diff & psdm & nwell, tap & nsdm & nwell).is_empty()


def test_a_broken_ring_is_seen(drawn, tmp_path):
    name = "tia_startup"
    layout, top = written_cell(drawn[name], name, tmp_path)
    diff, tap, nwell = (region(layout, top, layer) for layer in (sky130.DIFF, sky130.TAP, sky130.NWELL))
    nsdm, psdm = region(layout, top, sky130.NSDM), region(layout, top, sky130.PSDM)
    ring = (tap & psdm) - nwell
    left = ring.bbox().left
    cut = ring - db.Region(db.Box(left, ring.bbox().bottom, left + 1000, ring.bbox().top))
    assert not layoutcheck.enclosed((diff & nsdm) - nwell, cut).is_empty()


def test_inner_nets_carry_met1_labels(drawn):
    cell = flat(drawn["tia_startup"], "tia_startup")
    found = {name: (x, y) for name, x, y in names(cell, (0, 0), "")}
    assert sorted(found) == ["sd", "su", "sx"]
    met1 = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == sky130.MET1]
    for x, y in found.values():
        assert any(polygon.contain((x / 1000, y / 1000)) for polygon in met1)


def test_bias_cell_has_no_inner_net(drawn):
    assert names(drawn["tia_bias"]["tia_bias"], (0, 0), "") == []


@pytest.mark.parametrize("name", support.NAMES)
def test_nothing_is_drawn_on_met3_or_above(drawn, name):
    cell = flat(drawn[name], name)
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    layers |= {(label.layer, label.texttype) for label in cell.labels}
    assert sky130.MET2 in layers
    assert not {layer for layer in layers if layer[0] in UPPER_LAYERS or layer == sky130.VIA2}


@pytest.mark.parametrize("name", ["tia_amp_out", "tia_nothing", ""])
def test_unknown_cell_is_refused(sizing, name):
    with pytest.raises(DesignError, match="tia_bias, tia_startup"):
        support.build(sizing, name)


def test_amplifier_refuses_a_support_cell(sizing):
    with pytest.raises(DesignError, match="tia_amp_out, tia_amp_in"):
        amplifier.build(sizing, "tia_bias")


def changed_design(root, table, values, path="changed"):
    data = tomllib.loads((root / tia.DESIGN).read_text())
    data[table].update(values)
    return tia.parse(data, path)


@pytest.mark.parametrize("name, table, values", [("tia_bias", "bias", {"sink_w": 8.0}),
                                                 ("tia_startup", "startup", {"replica_w": 10.0, "switch_l": 1.0})])
def test_changed_size_moves_the_layout(root, drawn, name, table, values, tmp_path):
    changed = changed_design(root, table, values)
    moved = drawn_library(changed, name)
    assert bounding_box(moved[name]) != bounding_box(drawn[name][name])
    assert cell_transistors(*written_cell(moved, name, tmp_path)) == cell_schematic(changed, name)


def test_size_off_the_grid_is_refused(root):
    changed = changed_design(root, "startup", {"replica_w": 5.0025})
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        support.build(changed, "tia_startup")
