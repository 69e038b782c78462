import argparse
import shutil

import pytest

from bohgainstepsizer import montecarlo

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def test_a_generated_deck_holds_one_block(root):
    entry = montecarlo.corner("tt_low_hot", root / montecarlo.LIMITS)
    text = montecarlo.deck(root / "netlist/fine_vga.spice", entry, 1001, root / montecarlo.BENCH)
    assert montecarlo.blocks(text) == 1
    assert ".option seed=1001" in text and "tt_mm" in text


def test_a_deck_with_two_blocks_fails(root, tmp_path):
    bench = tmp_path / "two.sp"
    text = (root / montecarlo.BENCH).read_text()
    bench.write_text(text.replace("\nxdut ", "\nxsecond inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss fine_vga\nxdut ", 1))
    entry = montecarlo.corner("tt_low_hot", root / montecarlo.LIMITS)
    with pytest.raises(montecarlo.MonteCarloError, match="one block.*holds 2"):
        montecarlo.sample(root / "netlist/fine_vga.spice", entry, 1001, tmp_path / "run", bench)
    assert not (tmp_path / "run").exists()


def test_seeds_are_fixed_and_their_own(root, tmp_path):
    entry = montecarlo.corner("tt_low_hot", root / montecarlo.LIMITS)
    cell = root / "netlist/fine_vga.spice"
    first = montecarlo.sample(cell, entry, 1001, tmp_path / "a", root / montecarlo.BENCH)
    again = montecarlo.sample(cell, entry, 1001, tmp_path / "b", root / montecarlo.BENCH)
    other = montecarlo.sample(cell, entry, 1002, tmp_path / "c", root / montecarlo.BENCH)
    assert first == again
    assert first != other
    assert all(1.7 < step < 2.3 for step in first + other)


def test_the_band_at_each_edge():
    assert montecarlo.held([2.0, 2.2999, 1.7001, 2.0, 2.0])
    assert not montecarlo.held([2.0, 2.0, 2.0, 2.0, 2.3001])
    assert not montecarlo.held([1.6999, 2.0, 2.0, 2.0, 2.0])


def test_report_counts_the_samples_that_hold():
    samples = [(1, [2.0] * 5), (2, [2.0, 2.0, 2.31, 2.0, 2.0]), (3, [1.9] * 5)]
    text = montecarlo.report(samples, "tt_low_hot")
    assert "held 2 +/- 0.3 dB at every step: 2 of 3" in text


def test_bad_inputs_fail(root, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="nothing.spice: no netlist"):
        montecarlo.run(tmp_path / "nothing.spice", "tt_low_hot", 1, tmp_path)
    with pytest.raises(montecarlo.MonteCarloError, match="no corner nocorner"):
        montecarlo.corner("nocorner", root / montecarlo.LIMITS)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(montecarlo.MonteCarloError, match="limits.toml: can't read"):
        montecarlo.corner("tt", garbled)
    arguments = argparse.Namespace(corner="tt", netlist=str(root / "netlist/fine_vga.spice"), samples=1, output=str(tmp_path), parallel=1)
    with pytest.raises(montecarlo.MonteCarloError, match="not a corner of the mismatch row"):
        montecarlo.mc500(arguments)
