import shutil
import subprocess
import tomllib

import pytest

from bohgainstepsizer import design, netlist, spice
from bohgainstepsizer.blocks import fine_vga
from bohgainstepsizer.design import MIN_NFET_W

PATCHES = ("mc2_half_width", "output_drain_open", "controls_shorted")


def patched(root, tmp_path, name):
    copy = tmp_path / name
    for folder in ("designs", "netlist", "bohgainstepsizer"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(root / "tests/faults" / f"{name}.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_every_fault_entry_has_its_patch(root):
    config = tomllib.loads((root / "signoff/fine_vga.toml").read_text())
    entries = {entry["name"]: entry for entry in config["fault"]}
    assert sorted(entries) == sorted(PATCHES + ("law_patch",))
    for name, entry in entries.items():
        assert entry["patch"] == f"tests/faults/{name}.patch"
        assert "deliberate test bug" in (root / entry["patch"]).read_text().split("\n")[0]


@pytest.mark.parametrize("name", PATCHES)
def test_no_patched_netlist_holds_a_narrow_nfet(root, tmp_path, name):
    copy = patched(root, tmp_path, name)
    devices = netlist.flatten((copy / "netlist/fine_vga.spice").read_text(), "fine_vga", name)
    widths = [device[6] for device in devices if device[1] == netlist.NFET]
    assert min(widths) >= MIN_NFET_W


def test_half_width_patch_halves_mc2_in_the_schematic(root, tmp_path):
    copy = patched(root, tmp_path, "mc2_half_width")
    devices = netlist.flatten((copy / "netlist/fine_vga.spice").read_text(), "fine_vga", "patched")
    units = [device for device in devices if device[0][-1].startswith("xmc2p_")]
    count = design.load(root / "designs/fine_vga.toml").branches[2]
    assert len(units) == count // 2
    assert (copy / "designs/fine_vga.toml").read_text().count(f"n2 = {count // 2}\n") == 1


def test_shorted_controls_fail_the_step_row_on_the_schematic(root, tmp_path):
    text = (root / "netlist/fine_vga.spice").read_text()
    text = text.replace(".ends fine_vga\n", "vshort c4 c5 0\n.ends fine_vga\n")
    cell = tmp_path / "shorted.spice"
    cell.write_text(text)
    body = (root / fine_vga.BENCHES / "gain.sp").read_text().split("\n", 1)[1]
    deck = f"* gain bench, c4 and c5 joined\n{spice.models('tt')}.temp 27\n.param vdd=1.8 vocm=0.9 rload=50\n.include {cell}\n{body}"
    steps = spice.values(spice.run(deck, tmp_path / "run"))["step_db"]
    assert len(steps) == 6, steps
    assert all(1.8 <= step <= 2.2 for step in steps[:4]), steps
    assert not 1.8 <= steps[4] <= 2.2, steps
