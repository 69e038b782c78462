import pytest

from bohgainstepsizer import cli, design, extracted

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def unit(index, drain, gate, source, body="vss", model=NFET, w=1, l=1, extra=""):
    return f"X{index} {drain} {gate} {source} {body} {model} ad=0.285 pd=2.57 as=0.285 ps=2.57 w={w} l={l}{extra}"


# (model, w, count) of the decoder's devices, all at l = 0.15 um: seven inverters, a nand2, a nor2, a nor3,
# an aoi21 and an oai21
DECODER = [(NFET, 0.42, 13), (NFET, 0.84, 7), (PFET, 0.84, 10), (PFET, 1.68, 7), (PFET, 2.52, 3)]


def decoder_lines(start):
    lines = []
    for model, w, count in DECODER:
        body = "vss" if model == NFET else "vdd"
        for _ in range(count):
            k = len(lines)
            lines.append(unit(start + k, f"y{k}", f"a{k}", body, body, model, w=w, l=0.15))
    return lines


def block_lines(dummies=8):
    lines = []
    for half in "pn":
        for group, count in [("1", 12), ("2", 12)]:
            drain = f"g{half}" if group == "1" else f"out{half}"
            lines += [unit(len(lines), drain, f"g{half}", f"s{group}{half}") for _ in range(count)]
            lines.append(unit(len(lines), f"s{group}{half}", "vdd", "vss", w=12, l=0.15))
        for k, count in enumerate([3, 4, 5, 6, 8, 10]):
            lines += [unit(len(lines), f"g{half}", f"g{half}", f"sc{k}{half}") for _ in range(count)]
            lines.append(unit(len(lines), f"sc{k}{half}", f"c{k}", "vss", w=count, l=0.15))
    lines.append(unit(len(lines), "iref", "iref", "vdd", "vdd", PFET, w=4))
    for half in "pn":
        lines += [unit(len(lines), f"g{half}", "iref", "vdd", "vdd", PFET, w=4) for _ in range(8)]
    lines += decoder_lines(len(lines))
    lines += [unit(len(lines), "vss", "vss", "vss") for _ in range(dummies)]
    return lines


def text(lines):
    ports = "inp inn outp outn g0 g1 g2 iref vdd vss"
    return "* fine_vga, extracted by Magic\n.subckt fine_vga " + ports + "\n" + "\n".join(lines) + "\n.ends fine_vga\n"


@pytest.fixture
def sizing(cases):
    return design.load(cases / "hand_sizing.toml")


def problems(lines, sizing, cell="fine_vga"):
    return extracted.check(text(lines), sizing, cell, "case.spice")[0]


def test_clean_block_passes(sizing):
    found, count = extracted.check(text(block_lines()), sizing, "fine_vga", "case.spice")
    assert found == []
    assert count == 201


def test_swapped_source_and_drain_pass(sizing):
    lines = block_lines()
    lines[0] = unit(0, "s1p", "gp", "gp")
    assert problems(lines, sizing) == []


def test_two_merged_units_fail(sizing):
    lines = block_lines()
    first = next(i for i, line in enumerate(lines) if " sc3p " in line and "w=1 " in line)
    lines[first:first + 2] = [unit(first, "gp", "gp", "sc3p", w=2)]
    found = problems(lines, sizing)
    assert any("is 2/1 um" in problem for problem in found)
    assert any("119 separate nfet units" in problem for problem in found)


def test_multiplier_fails(sizing):
    lines = block_lines()
    lines[0] += " m=2"
    assert any("m = 2" in problem for problem in problems(lines, sizing))


def test_length_just_past_the_tolerance_fails(sizing):
    lines = block_lines()
    lines[3] = unit(3, "gp", "gp", "s1p", l=1.002)
    assert any("1.002" in problem for problem in problems(lines, sizing))
    lines[3] = unit(3, "gp", "gp", "s1p", l=1.0005)
    assert problems(lines, sizing) == []


def test_device_count_at_and_past_the_limit(sizing):
    assert len(block_lines(dummies=207)) == 400
    assert problems(block_lines(dummies=207), sizing) == []
    found = problems(block_lines(dummies=208), sizing)
    assert found == ["401 devices, more than the 400 of the plan"]


def test_wrong_switch_width_fails(sizing):
    lines = [line.replace("w=12 l=0.15", "w=11 l=0.15", 1) if i == 12 else line for i, line in enumerate(block_lines())]
    assert any("switch widths" in problem for problem in problems(lines, sizing))


def test_missing_unit_fails(sizing):
    lines = block_lines()
    del lines[5]
    assert any("119 separate nfet units" in problem for problem in problems(lines, sizing))


def decoder_index(lines, model, w):
    return next(i for i, line in enumerate(lines) if f" {model} " in line and f"w={w} l=0.15" in line and " y" in line)


def test_missing_decoder_device_fails(sizing):
    lines = block_lines()
    del lines[decoder_index(lines, PFET, 2.52)]
    found = problems(lines, sizing)
    assert found == ["2 separate pfets of 2.52/0.15 um, where the schematic's decoder has 3"]


def test_merged_decoder_devices_fail(sizing):
    lines = block_lines()
    first = decoder_index(lines, NFET, 0.42)
    lines[first:first + 2] = [unit(first, "y0", "a0", "vss", w=0.84, l=0.15)]
    found = problems(lines, sizing)
    assert "11 separate nfets of 0.42/0.15 um, where the schematic's decoder has 13" in found
    assert any("switch widths" in problem for problem in found)
    lines = block_lines()
    lines[decoder_index(lines, PFET, 1.68)] += " m=2"
    assert any("m = 2" in problem for problem in problems(lines, sizing))


def test_decoder_device_of_another_length_fails(sizing):
    lines = block_lines()
    index = decoder_index(lines, PFET, 0.84)
    lines[index] = lines[index].replace("w=0.84 l=0.15", "w=0.84 l=0.18")
    found = problems(lines, sizing)
    assert "9 separate pfets of 0.84/0.15 um, where the schematic's decoder has 10" in found
    assert any("0.84/0.18 um, not the bias unit" in problem for problem in found)


def test_decoder_devices_belong_to_the_block_alone(sizing):
    lines = [line for line in block_lines(dummies=4) if " sc" in line or "vss vss vss vss" in line]
    assert extracted.check(text(lines), sizing, "fine_vga_branches", "case.spice")[0] == []
    found = extracted.check(text(lines + decoder_lines(len(lines))), sizing, "fine_vga_branches", "case.spice")[0]
    assert any("switch widths" in problem for problem in found)
    assert any("not the bias unit" in problem for problem in found)


def test_continuation_lines_are_read(sizing):
    lines = block_lines()
    lines[0] = lines[0].replace(" w=1 l=1", "\n+ w=1 l=1")
    assert problems(lines, sizing) == []


def test_mirror_cell_counts(sizing):
    lines = [line for line in block_lines(dummies=4) if " s1" in line or " s2" in line or "vss vss vss vss" in line]
    assert len(lines) == 48 + 4 + 4
    assert extracted.check(text(lines), sizing, "fine_vga_mirror", "case.spice")[0] == []
    assert problems(lines, sizing, "fine_vga") != []


def test_missing_file_names_it(sizing, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="nothing.spice"):
        extracted.check_file(tmp_path / "nothing.spice", sizing, "fine_vga")


def test_garbled_netlists_fail(sizing):
    with pytest.raises(extracted.ExtractedError, match="no .subckt"):
        extracted.check("X0 a b c d " + NFET + " w=1 l=1\n", sizing, "fine_vga", "case.spice")
    with pytest.raises(extracted.ExtractedError, match="X0 has no readable w"):
        extracted.check(".subckt fine_vga a\nX0 a b c d " + NFET + " w=1\n.ends\n", sizing, "fine_vga", "case.spice")
    with pytest.raises(extracted.ExtractedError, match="can't read"):
        extracted.check(".subckt fine_vga a\nX0 a b w=1 l=1\n.ends\n", sizing, "fine_vga", "case.spice")


def test_command_fails_on_a_merged_unit(sizing, root, tmp_path, capsys):
    lines = block_lines()
    lines[0] = unit(0, "gp", "gp", "s1p", w=2)
    path = tmp_path / "fine_vga.spice"
    path.write_text(text(lines))
    assert cli.main(["check-extracted", str(root / "tests/cases/hand_sizing.toml"), "fine_vga", str(path)]) == 1
    assert "is 2/1 um" in capsys.readouterr().out
    path.write_text(text(block_lines()))
    assert cli.main(["check-extracted", str(root / "tests/cases/hand_sizing.toml"), "fine_vga", str(path)]) == 0
