import math
import re
import tomllib

import pytest

from bohgainstepsizer import cli, design, netlist
from bohgainstepsizer.blocks import fine_vga


def units(body, prefix):
    return [line for line in body if re.match(rf"x{prefix}_\d+ ", line)]


def test_units_follow_the_design_file(root):
    sizing = design.load(root / "designs/fine_vga.toml")
    circuits = netlist.subcircuits(netlist.render(sizing, "designs/fine_vga.toml"))
    mirror = circuits["fine_vga_mirror"][1]
    branches = circuits["fine_vga_branches"][1]
    for half in "pn":
        assert len(units(mirror, f"m1{half}")) == sizing.nm
        assert len(units(mirror, f"m2{half}")) == sizing.nm
        for k, count in enumerate(sizing.branches):
            assert len(units(branches, f"mc{k}{half}")) == count


def test_mirror_count_is_nm_not_n1(cases):
    data = tomllib.loads((cases / "hand_sizing.toml").read_text())
    data["counts"]["nm"] = 11
    sizing = design.parse(data)
    mirror = netlist.subcircuits(netlist.render(sizing, "x"))["fine_vga_mirror"][1]
    assert len(units(mirror, "m1p")) == 11
    assert len(units(mirror, "m2n")) == 11
    assert sizing.branches[1] == 4


def test_the_block_holds_the_decoder_and_the_gates(root):
    circuits = netlist.subcircuits(netlist.render(design.load(root / "designs/fine_vga.toml"), "x"))
    ports, body = circuits["fine_vga"]
    assert ports == fine_vga.PORTS and ports[4:7] == ["g0", "g1", "g2"]
    assert any(line.split()[0] == "xdecoder" and line.split()[4:10] == [f"c{k}" for k in range(6)] for line in body)
    assert any(line.split()[0] == "xbranches" and line.split()[3:9] == [f"c{k}" for k in range(6)] for line in body)
    decoder = circuits["fine_vga_decoder"][1]
    kinds = sorted(line.split()[-1] for line in decoder)
    assert kinds == sorted(["cmos_nor3", "cmos_nor2", "cmos_aoi21", "cmos_oai21", "cmos_nand2"] + ["cmos_inv"] * 7)
    for gate in ("cmos_inv", "cmos_nand2", "cmos_nor2", "cmos_nor3", "cmos_aoi21", "cmos_oai21"):
        assert gate in circuits
    devices = netlist.flatten(netlist.render(design.load(root / "designs/fine_vga.toml"), "x"), "fine_vga", "x")
    assert sum(device[0][0] == "xdecoder" for device in devices) == fine_vga.DECODER_DEVICES


def test_ideal_gains(cases):
    sizing = design.load(cases / "hand_sizing.toml")
    expected = [12 / 12, 12 / 15, 12 / 19, 12 / 24, 12 / 30, 12 / 38, 12 / 48]
    assert [sizing.ideal_gain(s) for s in range(fine_vga.SETTINGS)] == pytest.approx(expected, rel=1e-12)
    assert max(abs(step - 2) for step in sizing.ideal_steps_db()) == pytest.approx(0.0618, abs=1e-3)


def test_gains_from_the_rendered_netlist(cases):
    sizing = design.load(cases / "hand_sizing.toml")
    circuits = netlist.subcircuits(netlist.render(sizing, "x"))
    mirror, branches = circuits["fine_vga_mirror"][1], circuits["fine_vga_branches"][1]
    m1 = len(units(mirror, "m1p"))
    m2 = len(units(mirror, "m2p"))
    counts = [len(units(branches, f"mc{k}p")) for k in range(6)]
    gains = [m2 / (m1 + sum(counts[:s])) for s in range(fine_vga.SETTINGS)]
    assert gains == pytest.approx([12 / 12, 12 / 15, 12 / 19, 12 / 24, 12 / 30, 12 / 38, 12 / 48], rel=1e-12)
    steps = [20 * math.log10(gains[s] / gains[s + 1]) for s in range(fine_vga.SETTINGS - 1)]
    assert all(1.9 < step < 2.1 for step in steps)


def test_every_unit_has_its_own_instance(root):
    text = netlist.render(design.load(root / "designs/fine_vga.toml"), "x")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert not [line for line in instances if re.search(r"\b(m|mult)\s*=", line)]
    sizing = design.load(root / "designs/fine_vga.toml")
    devices = netlist.flatten(text, "fine_vga", "x")
    assert len(devices) == sizing.device_count() == (2 * (2 * sizing.nm + sum(sizing.branches)) + 16 + 1 + 2 * sizing.mb_units
                                                     + fine_vga.DECODER_DEVICES)
    for body in (lines for _, lines in netlist.subcircuits(text).values()):
        names = [line.split()[0] for line in body]
        assert len(names) == len(set(names))


def test_port_order(root):
    text = netlist.render(design.load(root / "designs/fine_vga.toml"), "x")
    assert netlist.subcircuits(text)["fine_vga"][0] == fine_vga.PORTS


def test_committed_netlist_is_the_rendered_one(root):
    rendered = netlist.render(design.load(root / "designs/fine_vga.toml"), "designs/fine_vga.toml")
    assert (root / "netlist/fine_vga.spice").read_text() == rendered


def test_missing_design_names_the_file(tmp_path):
    with pytest.raises(design.DesignError, match="nothing.toml"):
        design.load(tmp_path / "nothing.toml")


def test_garbled_design_names_the_file(cases):
    with pytest.raises(design.DesignError, match="garbled_design.toml"):
        design.load(cases / "garbled_design.toml")


def test_missing_count_names_the_key(cases):
    with pytest.raises(design.DesignError, match="missing_count.toml.*n5"):
        design.load(cases / "missing_count.toml")


@pytest.mark.parametrize("table, key, value, message", [
    ("unit", "w", 0.41, "below"),
    ("unit", "l", 0.14, "below"),
    ("switch", "unit_w", 0.1, "0.42"),
    ("counts", "n2", 0, "at least 1"),
    ("counts", "nm", 12.0, "integer"),
    ("bias", "w", "4", "number"),
])
def test_values_just_past_each_limit_fail(root, table, key, value, message):
    data = tomllib.loads((root / "designs/fine_vga.toml").read_text())
    data[table][key] = value
    with pytest.raises(design.DesignError, match=message):
        design.parse(data, "designs/edited.toml")


def test_values_at_each_limit_pass(root):
    data = tomllib.loads((root / "designs/fine_vga.toml").read_text())
    data["unit"]["w"] = 0.42
    data["unit"]["l"] = 0.15
    narrowest = min(data["counts"].values())
    data["switch"]["unit_w"] = 0.42 / narrowest
    design.parse(data)
    data["switch"]["unit_w"] = 0.42 / narrowest * 0.99
    with pytest.raises(design.DesignError, match="0.42"):
        design.parse(data)


def test_bad_design_overwrites_no_netlist(cases, tmp_path, capsys):
    output = tmp_path / "fine_vga.spice"
    output.write_text("kept\n")
    assert cli.main(["netlist", str(cases / "garbled_design.toml"), "-o", str(output)]) == 1
    assert output.read_text() == "kept\n"
    assert "garbled_design.toml" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [('name = "noblock"\n', "none.toml: no block 'noblock'"),
                                           ("[unit]\nw = 1.0\n", "none.toml: no name of a block")])
def test_a_design_of_no_known_block_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "none.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.load(path)
