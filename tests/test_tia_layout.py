import tomllib

import pytest

from bohgainstepsizer import design, layoutcheck
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia.layout import amplifier, cells
from bohgainstepsizer.layout import sky130
from bohgainstepsizer.layout.drawing import pins
from bohgainstepsizer.layout.top import bounding_box, library_of

from conftest import cell_schematic, cell_transistors, on_grid, region, written_cell


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / tia.DESIGN)


@pytest.fixture(scope="module")
def drawn(sizing):
    return cells.parts(sizing)


def test_library_holds_both_amplifiers_and_the_passive_cells(drawn):
    assert set(amplifier.NAMES) <= set(drawn)
    assert set(drawn) - set(amplifier.NAMES) == {"tia_feedback", "tia_sense", "tia_cf", "tia_cc", "tia_pair", "tia_tail", "tia_loads",
                                                 "tia_sources", "tia_bias", "tia_startup"}


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_cell_holds_the_schematic_transistors(sizing, drawn, name, tmp_path):
    layout, top = written_cell(drawn[name], name, tmp_path)
    found = cell_transistors(layout, top)
    assert sum(found.values()) == 9
    assert found == cell_schematic(sizing, name)


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_every_port_is_a_met2_pin(drawn, name):
    assert sorted(pins(drawn[name][name], (0, 0))) == sorted(tia.AMPLIFIER_PORTS.split())


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_cell_lies_on_the_grid(drawn, name):
    assert on_grid(drawn[name][name])


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_rings_are_closed(drawn, name, tmp_path):
    layout, top = written_cell(drawn[name], name, tmp_path)
    diff, tap, nwell = (region(layout, top, layer) for layer in (sky130.DIFF, sky130.TAP, sky130.NWELL))
    nsdm, psdm = region(layout, top, sky130.NSDM), region(layout, top, sky130.PSDM)
    assert layoutcheck.enclosed((diff & nsdm) - nwell, (tap & psdm) - nwell).is_empty()
    assert layoutcheck.enclosed(diff & psdm & nwell, tap & nsdm & nwell).is_empty()


def test_changed_size_moves_the_layout(root, sizing, drawn, tmp_path):
    data = tomllib.loads((root / tia.DESIGN).read_text())
    data["amplifier"]["input_w"] *= 2
    changed = tia.parse(data, "changed")
    name = "tia_amp_in"
    moved = library_of(amplifier.build(changed, name))
    moved.add(*moved[name].dependencies(True))
    assert bounding_box(moved[name]) != bounding_box(drawn[name][name])
    layout, top = written_cell(moved, name, tmp_path)
    assert cell_transistors(layout, top) == cell_schematic(changed, name)
