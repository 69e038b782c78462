import re
import tomllib

import pytest

from bohgainstepsizer import cli, design, extracted
from bohgainstepsizer.blocks import coarse_gm
from bohgainstepsizer.netlist import NFET, PFET

CLEAN = "coarse_gm_extracted.spice"
DUMMY = "X999 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=2.28 ps=16.57 w=8 l=1"


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / "tests/cases/coarse_gm_hand_sizing.toml")


def text(cases, name=CLEAN):
    return (cases / name).read_text()


def problems(body, sizing, cell="coarse_gm"):
    return extracted.check(body, sizing, cell, "case.spice")[0]


def lines_of(body):
    return body.splitlines()


def first(lines, model, size):
    """The index of the first unit device of a model and size that is not a shorted dummy."""
    return next(k for k, line in enumerate(lines)
                if f" {model} " in line and size in line and len(set(line.split()[1:4])) > 1)


def test_the_block_holds_the_units_of_the_plan(sizing):
    sizes = coarse_gm.extracted.expected(sizing, "coarse_gm")
    assert {size: dict(roles) for size, roles in sizes.items()} == {
        (NFET, 20.0, 2.0): {"tails": 16, "MD": 1},
        (NFET, 8.0, 1.0): {"input devices": 32},
        (PFET, 8.0, 2.0): {"loads": 32, "reference units": 7},
        (NFET, 0.42, 0.15): {"switch devices": 15},
        (PFET, 0.84, 0.15): {"switch devices": 15},
    }


def test_extracted_netlist_passes(cases, sizing):
    found, count = extracted.check(text(cases), sizing, "coarse_gm", CLEAN)
    assert found == []
    assert count == 130


def test_merged_unit_fails(cases, sizing):
    found = problems(text(cases, "coarse_gm_extracted_merged.spice"), sizing)
    assert len(found) == 2
    assert re.fullmatch(r"X\d+ is an nfet of 16/1 um, the size of no device of the schematic's coarse_gm", found[0])
    assert found[1] == "30 separate nfets of 8/1 um, where the schematic has 32 (32 input devices)"


def test_resized_unit_fails(cases, sizing):
    found = problems(text(cases, "coarse_gm_extracted_resized.spice"), sizing)
    assert len(found) == 2
    assert re.fullmatch(r"X\d+ is an nfet of 20/2.2 um, the size of no device of the schematic's coarse_gm", found[0])
    assert found[1] == "16 separate nfets of 20/2 um, where the schematic has 17 (1 MD, 16 tails)"


def test_missing_unit_fails(cases, sizing):
    found = problems(text(cases, "coarse_gm_extracted_missing.spice"), sizing)
    assert found == ["38 separate pfets of 8/2 um, where the schematic has 39 (32 loads, 7 reference units)"]


def test_multiplier_fails(cases, sizing):
    lines = lines_of(text(cases))
    index = first(lines, NFET, "w=20 l=2")
    lines[index] += " m=2"
    found = problems("\n".join(lines), sizing)
    assert found == [f"{lines[index].split()[0]} has m = 2, so it stands for merged units"]


def test_missing_switch_device_fails(cases, sizing):
    lines = lines_of(text(cases))
    del lines[first(lines, PFET, "w=0.84 l=0.15")]
    assert problems("\n".join(lines), sizing) == [
        "14 separate pfets of 0.84/0.15 um, where the schematic has 15 (15 switch devices)"]


def test_dummy_of_another_size_fails(cases, sizing):
    lines = lines_of(text(cases))
    lines.insert(3, DUMMY.replace("w=8 l=1", "w=8 l=1.5"))
    assert problems("\n".join(lines), sizing) == [
        "dummy X999 is an nfet of 8/1.5 um, the size of no device of the schematic's coarse_gm"]


def test_device_count_at_and_past_the_limit(cases, sizing):
    lines = lines_of(text(cases))
    head, tail = lines[:3], lines[3:]
    spare = extracted.MAX_DEVICES - 130
    assert problems("\n".join(head + [DUMMY] * spare + tail), sizing) == []
    found = problems("\n".join(head + [DUMMY] * (spare + 1) + tail), sizing)
    assert found == [f"{extracted.MAX_DEVICES + 1} devices, more than the {extracted.MAX_DEVICES} of the plan"]


def test_a_cell_holds_only_its_own_devices(cases, sizing):
    assert problems(text(cases), sizing, "coarse_gm_switch") != []
    found = problems(text(cases), sizing, "coarse_gm_tails")
    assert "32 separate nfets of 8/1 um" not in " ".join(found)
    assert any("the size of no device of the schematic's coarse_gm_tails" in problem for problem in found)


def test_checked_cells_are_signed_off(root):
    config = tomllib.loads((root / "signoff/coarse_gm.toml").read_text())
    assert set(coarse_gm.extracted.CELLS) <= {cell["name"] for cell in config["cell"]}


def test_a_cell_of_another_block_is_refused(cases, sizing):
    with pytest.raises(extracted.ExtractedError, match="not a cell"):
        problems(text(cases), sizing, "fine_vga")


def test_command_fails_on_a_merged_unit(cases, root, capsys):
    sizing_path = str(root / "tests/cases/coarse_gm_hand_sizing.toml")
    assert cli.main(["check-extracted", sizing_path, "coarse_gm", str(cases / "coarse_gm_extracted_merged.spice")]) == 1
    assert "is an nfet of 16/1 um" in capsys.readouterr().out
    assert cli.main(["check-extracted", sizing_path, "coarse_gm", str(cases / CLEAN)]) == 0
    assert "coarse_gm: 130 devices, every unit a separate device of the unit size" in capsys.readouterr().out
