import tomllib
from collections import Counter

import klayout.db as db
import pytest

from bohgainstepsizer import design, layoutcheck, netlist
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia.layout import amplifier, cells
from bohgainstepsizer.layout import sky130
from bohgainstepsizer.layout.drawing import pins
from bohgainstepsizer.layout.top import bounding_box, library_of

KINDS = {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__pfet_01v8": "pmos"}


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / tia.DESIGN)


@pytest.fixture(scope="module")
def drawn(sizing):
    return cells.parts(sizing)


def schematic(sizing, name):
    """(kind, w, l) of every transistor of the cell's subcircuit, as the design renders it."""
    _, lines = netlist.subcircuits(tia.render(sizing, sizing.path))[name]
    found = []
    for line in lines:
        parameters = netlist.instance_parameters(line)
        found.append((KINDS[line.split()[5]], float(parameters["w"]), float(parameters["l"])))
    return Counter(found)


def extracted(library, name, folder):
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    layout, top = layoutcheck.read(path, name)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def devices(layout, top):
    shapes = {"nsdm": region(layout, top, sky130.NSDM), "psdm": region(layout, top, sky130.PSDM)}
    return Counter((kind, round(w, 3), round(l, 3)) for kind, w, l, *_ in layoutcheck.transistors(layout, top, shapes))


def test_library_holds_both_amplifiers_and_the_passive_cells(drawn):
    assert set(amplifier.NAMES) <= set(drawn)
    assert set(drawn) - set(amplifier.NAMES) == {"tia_feedback", "tia_sense", "tia_cf", "tia_cc", "tia_pair", "tia_tail", "tia_loads",
                                                 "tia_sources", "tia_bias", "tia_startup"}


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_cell_holds_the_schematic_transistors(sizing, drawn, name, tmp_path):
    layout, top = extracted(drawn[name], name, tmp_path)
    found = devices(layout, top)
    assert sum(found.values()) == 9
    assert found == schematic(sizing, name)


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_every_port_is_a_met2_pin(drawn, name):
    assert sorted(pins(drawn[name][name], (0, 0))) == sorted(tia.AMPLIFIER_PORTS.split())


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_cell_lies_on_the_grid(drawn, name):
    cell = drawn[name][name]
    points = [point for polygon in cell.get_polygons() for point in polygon.points]
    points += [label.origin for label in cell.get_labels()]
    assert all(round(value * 1000) % sky130.GRID == 0 and abs(value * 1000 - round(value * 1000)) < 1e-6
               for point in points for value in point)


@pytest.mark.parametrize("name", amplifier.NAMES)
def test_rings_are_closed(drawn, name, tmp_path):
    layout, top = extracted(drawn[name], name, tmp_path)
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
    layout, top = extracted(moved, name, tmp_path)
    assert devices(layout, top) == schematic(changed, name)
