import os
import subprocess
import sys

import pytest

from bohgainstepsizer import design, headroom, netlist, spice
from bohgainstepsizer.blocks import fine_vga
from bohgainstepsizer.blocks.fine_vga import signals

DRIVE = fine_vga.BENCHES / "gain.sp"


def header(folder, process="ss", temp=125, vdd=1.62):
    path = folder / "header.spice"
    path.write_text(f"* {process}\n{spice.models(process)}.temp {temp}\n.param vdd={vdd}\n.param vocm=0.9\n.param rload=50\n")
    return path


def margins(root, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rows = headroom.run(fine_vga, header(folder), cells, folder, root / fine_vga.SCHEMATIC, root / DRIVE)
    return {(setting, name): margin for setting, name, _, margin in rows}


@pytest.fixture(scope="module")
def plain(root, tmp_path_factory):
    return margins(root, root / "netlist/fine_vga.spice", tmp_path_factory.mktemp("plain"))


def test_cases_differ_from_the_netlist_only_where_they_say(root, cases):
    base = (root / "netlist/fine_vga.spice").read_text().splitlines()
    swapped = (cases / "fine_vga_swapped.spice").read_text().splitlines()[1:]
    changed = [(a, b) for a, b in zip(base, swapped) if a != b]
    assert len(swapped) == len(base) and [a.split()[0] for a, _ in changed] == ["xm2p_0", "xmbp_0"]
    deleted = (cases / "fine_vga_deleted.spice").read_text().splitlines()[1:]
    assert [line for line in base if line not in deleted] == [line for line in base if line.startswith("xm2p_3 ")]
    cut = (cases / "fine_vga_strap_cut.spice").read_text().splitlines()[1:]
    assert sum(a != b for a, b in zip(base, cut)) == sum(line.startswith("xm2p_") for line in base)


def test_every_signal_device_of_every_setting(plain, root):
    devices = netlist.flatten((root / "netlist/fine_vga.spice").read_text(), "fine_vga", "x")
    expected = sum(signals.excluded("/".join(device[0]), setting) is None for setting in range(fine_vga.SETTINGS) for device in devices)
    sizing = design.load(root / "designs/fine_vga.toml")
    asserted = sum(2 * sum(sizing.branches[:setting]) for setting in range(fine_vga.SETTINGS))
    assert len(plain) == expected == fine_vga.SETTINGS * (1 + 2 * sizing.mb_units + 4 * sizing.nm) + asserted
    assert min(plain.values()) > 50


def test_swapped_source_and_drain_give_the_same_margins(plain, root, cases, tmp_path):
    swapped = margins(root, cases / "fine_vga_swapped.spice", tmp_path)
    assert swapped.keys() == plain.keys()
    assert max(abs(swapped[key] - plain[key]) for key in plain) < 1.0


def test_a_deleted_device_fails(root, cases, tmp_path):
    with pytest.raises(headroom.HeadroomError, match="no extracted device matches xmirror/xm2p_"):
        margins(root, cases / "fine_vga_deleted.spice", tmp_path)


def test_a_cut_drain_strap_reports_a_low_margin(root, cases, tmp_path):
    cut = margins(root, cases / "fine_vga_strap_cut.spice", tmp_path)
    low = {name for (setting, name), margin in cut.items() if margin < 50}
    assert low == {f"xmirror/xm2p_{unit}" for unit in range(design.load(root / "designs/fine_vga.toml").nm)}


def test_one_margin_against_a_direct_operating_point(root, cases, tmp_path):
    """On the hand sizing's 1/1 um units, whose terminal voltages stand for the BSIM4 instance's; a
    shorter unit puts the kit's series resistance between the two (2.3 mV at 1/0.5 um)."""
    cell = tmp_path / "hand.spice"
    cell.write_text(netlist.render(design.load(cases / "hand_sizing.toml"), "tests/cases/hand_sizing.toml"))
    rows = headroom.run(fine_vga, header(tmp_path), cell, tmp_path, cell, root / DRIVE)
    margin = {(setting, name): value for setting, name, _, value in rows}[(0, "xmirror/xm2p_0")]
    drive = headroom.drive_lines(fine_vga, root / DRIVE)
    probe = "@m.xdut.xmirror.xm2p_0.msky130_fd_pr__nfet_01v8"
    deck = (f"* direct operating point\n.include {header(tmp_path)}\n.include {cell}\n{drive}\n"
            f".control\nop\nlet drain = v(outp)\nlet source = v(xdut.xmirror.s2p)\nlet saturation = {probe}[vdsat]\n"
            "print drain source saturation\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path / "op"))
    by_hand = (found["drain"][0] - found["source"][0] - found["saturation"][0]) * 1e3
    assert margin == pytest.approx(by_hand, abs=0.5)
    assert 0.85 < found["drain"][0] < 0.9


def test_missing_files_and_garbled_netlists_fail(root, cases, tmp_path):
    with pytest.raises(headroom.HeadroomError, match="nothing.spice"):
        headroom.run(fine_vga, header(tmp_path), tmp_path / "nothing.spice", tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no block here\n.subckt other a b\n.ends\n")
    with pytest.raises(headroom.HeadroomError, match="no subcircuit fine_vga"):
        headroom.run(fine_vga, header(tmp_path), garbled, tmp_path, root / fine_vga.SCHEMATIC, root / DRIVE)
    with pytest.raises(headroom.HeadroomError, match="no .control"):
        headroom.drive_lines(fine_vga, cases / "garbled_design.toml")


def test_command_without_signoff_fails(root):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "bohgainstepsizer.headroom", "fine_vga"], cwd=root, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("argv, message", [([], "name the block"), (["noblock"], "no block 'noblock'")])
def test_command_without_a_known_block_fails(root, argv, message):
    environment = {**os.environ, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    done = subprocess.run([sys.executable, "-m", "bohgainstepsizer.headroom", *argv], cwd=root, env=environment, capture_output=True, text=True)
    assert done.returncode in (1, 2) and message in done.stderr


def test_signal_devices_are_defined_once():
    assert signals.excluded("xmc2p_0", 3) is None
    assert signals.excluded("xmc3p_0", 3) == signals.EXCLUDED["off branch"]
    assert signals.excluded("xsc0n", 5) == signals.EXCLUDED["switch"]
    assert signals.excluded("xs2p", 0) == signals.EXCLUDED["switch"]
    assert all(signals.excluded(name, 0) is None for name in ("xmr", "xmbp_0", "xm1n_3", "xm2p_11"))
    with pytest.raises(ValueError):
        signals.excluded("xq1", 0)
