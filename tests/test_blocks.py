import re
import types

import pytest

from bohgainstepsizer import blocks, design, netlist

INTERFACE = ("NAME", "SETTINGS", "PORTS", "LIMITS", "DESIGN", "SCHEMATIC", "BENCHES", "CELLS", "signal", "devices", "render", "parse",
             "load", "cells")
# what the worst-step check, the prediction and the study take of a block whose settings are gain steps
STEPPED = ("STEPS", "TARGET_DB", "RISING", "BAND_DB", "LEVEL", "LEVEL_SPREAD", "CODE_SOURCES", "code")
STEPPED_BLOCKS = ("fine_vga", "coarse_gm")


@pytest.mark.parametrize("name", blocks.names())
def test_every_block_offers_the_shared_steps_their_interface(name):
    block = blocks.get(name)
    assert block.NAME == name
    assert [item for item in INTERFACE if not hasattr(block, item)] == []
    if name not in STEPPED_BLOCKS:
        return
    assert [item for item in STEPPED if not hasattr(block, item)] == []
    assert block.STEPS == block.SETTINGS - 1
    assert len(block.code(0)) == len(block.CODE_SOURCES)


def test_the_tia_is_a_block_without_gain_steps():
    assert "tia" in blocks.names()
    assert [item for item in STEPPED if hasattr(blocks.get("tia"), item)] == []


@pytest.mark.parametrize("name", blocks.names())
def test_the_committed_design_loads_as_its_block(root, name):
    block = blocks.get(name)
    sizing = design.load(root / block.DESIGN)
    assert blocks.of(sizing) is block


def test_an_unknown_block_and_a_foreign_design_fail():
    with pytest.raises(blocks.BlockError, match="no block 'noblock'"):
        blocks.get("noblock")
    with pytest.raises(blocks.BlockError, match="is no design of a block"):
        blocks.of(types.SimpleNamespace())


def test_the_shared_steps_import_no_block_by_name(root):
    shared = sorted((root / "bohgainstepsizer").glob("*.py")) + sorted((root / "bohgainstepsizer/layout").glob("*.py"))
    found = [f"{path.name}: {line.strip()}" for path in shared for line in path.read_text().splitlines()
             if re.search(r"blocks\.(%s)\b|from \.?blocks import (%s)\b" % ("|".join(blocks.names()), "|".join(blocks.names())), line)]
    assert found == []


@pytest.mark.parametrize("name", blocks.names())
def test_the_template_writes_the_device_list(root, name):
    """The template and the equations read one list: the rendered cells hold its devices, in order."""
    block = blocks.get(name)
    sizing = design.load(root / block.DESIGN)
    circuits = netlist.subcircuits(netlist.render(sizing, "x"))
    listed = block.devices(sizing)
    assert listed
    for cell in {device.cell for device in listed}:
        written = [line.split() for line in circuits[cell][1] if line.split()[-1].startswith(("l=", "w="))]
        expected = [[f"x{d.instance}", d.drain, d.gate, d.source, d.body, d.model, f"w={d.w:g}", f"l={d.l:g}"]
                    for d in listed if d.cell == cell]
        assert written == expected, cell


def test_a_part_that_a_block_lacks_fails_by_name():
    block = types.SimpleNamespace(NAME="noblock", equations=object())
    assert blocks.part(block, "equations") is block.equations
    with pytest.raises(blocks.BlockError, match="block noblock offers no space yet"):
        blocks.part(block, "space")


KEYS = {"unit": ("w", "count")}


@pytest.mark.parametrize("data, message", [
    ({"name": "other", "unit": {"w": 1.0, "count": 2}}, "nokit.toml: name = 'other' is not 'nokit'"),
    ({"name": "nokit", "unit": {"w": 1.0, "count": 2}, "extra": {}}, "nokit.toml: unknown key 'extra'"),
    ({"name": "nokit", "unit": {"w": 1.0, "count": 2}, "predicted": 1}, "nokit.toml: predicted is not a table"),
    ({"name": "nokit"}, r"nokit.toml: missing table \[unit\]"),
    ({"name": "nokit", "unit": {"w": 1.0}}, "nokit.toml \\[unit\\]: missing key 'count'"),
    ({"name": "nokit", "unit": {"w": 1.0, "count": 2.0}}, "count = 2.0 is not an integer"),
    ({"name": "nokit", "unit": {"w": "wide", "count": 2}}, "w = 'wide' is not a number"),
    ({"name": "nokit", "unit": {"w": 1.0, "count": 2, "l": 1.0}}, "nokit.toml \\[unit\\]: unknown key 'l'"),
])
def test_a_bad_table_of_a_design_file_fails_naming_it(data, message):
    with pytest.raises(design.DesignError, match=message):
        design.sections(data, "nokit.toml", KEYS, {"count"}, name="nokit")


def test_the_tables_of_a_design_file_keep_their_kinds():
    found = design.sections({"name": "nokit", "unit": {"w": 2, "count": 3}, "predicted": {}}, "nokit.toml", KEYS, {"count"}, name="nokit")
    assert found == {"unit": {"w": 2.0, "count": 3}}
    assert isinstance(found["unit"]["w"], float) and isinstance(found["unit"]["count"], int)
