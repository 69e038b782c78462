import math
import shutil

import pytest

from bohgainstepsizer import spice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def bench_deck(root, cell):
    body = (root / "benches/gain.sp").read_text().split("\n", 1)[1]
    return f"* gain bench on a stand-in\n.param vdd=1.8 vocm=0.9 rload=50\n.include {cell}\n{body}"


def test_gain_bench_on_the_ideal_stand_in(root, cases, tmp_path):
    log = spice.run(bench_deck(root, cases / "ideal_fine_vga.spice"), tmp_path)
    found = spice.values(log)
    counts = [12, 15, 19, 24, 30, 38]
    steps = [20 * math.log10(counts[s + 1] / counts[s]) for s in range(5)]
    assert found["step_db"] == pytest.approx(steps, abs=1e-4)
    assert found["gain0_db"] == pytest.approx([0.0], abs=1e-4)
    assert found["bw_mhz"] == pytest.approx([500.0] * 6, rel=0.005)
    assert found["idd_ma"] == pytest.approx([0.1 + 0.01] * 6, rel=1e-4)


def test_gain_bench_without_the_cell_fails(root, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(spice.SpiceError, match="run.sp"):
        spice.run(bench_deck(root, empty), tmp_path / "run")


def test_a_value_with_no_number_fails():
    with pytest.raises(spice.SpiceError, match="step_db"):
        spice.values("step_db = \n")
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.values("bw_mhz = nan\n")
    assert spice.values("step_db = 1.5\nstep_db = 2\n") == {"step_db": [1.5, 2.0]}


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.models("tt")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(spice.SpiceError, match="sky130.lib.spice"):
        spice.models("tt")
