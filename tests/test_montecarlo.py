import argparse

import pytest

from bohgainstepsizer import montecarlo, spice
from bohgainstepsizer.blocks import fine_vga

BENCH = montecarlo.bench(fine_vga)


def test_a_generated_deck_holds_one_block(root):
    entry = montecarlo.corner("tt_low_hot", root / fine_vga.LIMITS)
    text = montecarlo.deck(root / "netlist/fine_vga.spice", entry, 1001, root / BENCH)
    assert montecarlo.copies(text, "fine_vga") == 1
    assert ".option seed=1001" in text and "tt_mm" in text


def test_a_deck_with_two_blocks_fails(root, tmp_path):
    bench = tmp_path / "two.sp"
    text = (root / BENCH).read_text()
    bench.write_text(text.replace("\nxdut ", "\nxsecond inp inn outp outn g0 g1 g2 iref vdd vss fine_vga\nxdut ", 1))
    entry = montecarlo.corner("tt_low_hot", root / fine_vga.LIMITS)
    with pytest.raises(montecarlo.MonteCarloError, match="one block.*holds 2"):
        montecarlo.sample(fine_vga, root / "netlist/fine_vga.spice", entry, 1001, tmp_path / "run", bench_path=bench)
    assert not (tmp_path / "run").exists()


def test_seeds_are_fixed_and_their_own(root, tmp_path):
    entry = montecarlo.corner("tt_low_hot", root / fine_vga.LIMITS)
    cell = root / "netlist/fine_vga.spice"
    first = montecarlo.sample(fine_vga, cell, entry, 1001, tmp_path / "a")
    again = montecarlo.sample(fine_vga, cell, entry, 1001, tmp_path / "b")
    other = montecarlo.sample(fine_vga, cell, entry, 1002, tmp_path / "c")
    assert first == again
    assert first != other
    assert all(1.7 < step < 2.3 for step in first.steps + other.steps)
    assert -0.5 < first.level < 0.5 and first.level != other.level


def test_the_band_at_each_edge():
    assert montecarlo.held(fine_vga, [2.0, 2.2999, 1.7001, 2.0, 2.0])
    assert not montecarlo.held(fine_vga, [2.0, 2.0, 2.0, 2.0, 2.3001])
    assert not montecarlo.held(fine_vga, [1.6999, 2.0, 2.0, 2.0, 2.0])


def test_report_counts_the_samples_that_hold():
    samples = [(1, montecarlo.Sample([2.0] * 6, -0.1)), (2, montecarlo.Sample([2.0, 2.0, 2.31, 2.0, 2.0, 2.0], -0.2)),
               (3, montecarlo.Sample([1.9] * 6, -0.3))]
    text = montecarlo.report(fine_vga, samples, "tt_low_hot")
    assert "held 2 +/- 0.3 dB at every step: 2 of 3" in text
    assert "setting-0 gain0_db: mean -0.2000, sigma 0.1000" in text


def test_bad_inputs_fail(root, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="nothing.spice: no netlist"):
        montecarlo.run(fine_vga, tmp_path / "nothing.spice", "tt_low_hot", 1, tmp_path)
    with pytest.raises(montecarlo.MonteCarloError, match="no corner nocorner"):
        montecarlo.corner("nocorner", root / fine_vga.LIMITS)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(montecarlo.MonteCarloError, match="limits.toml: can't read"):
        montecarlo.corner("tt", garbled)
    arguments = argparse.Namespace(corner="tt", block="fine_vga", netlist=str(root / "netlist/fine_vga.spice"), samples=1, output=str(tmp_path),
                                   parallel=1, seed=1001)
    with pytest.raises(montecarlo.MonteCarloError, match="not a corner of the mismatch row"):
        montecarlo.mc500(arguments)


def test_the_histogram_draws_each_step_and_the_band(tmp_path):
    samples = [(seed, montecarlo.Sample([1.8 + 0.1 * step + 0.002 * (seed % 9) for step in range(6)], -0.1))
               for seed in range(1001, 1041)]
    drawing = montecarlo.histogram(samples, "ff_low_cold", 2.0, 0.3)
    assert drawing.get_suptitle() == "40 samples at ff_low_cold, seeds 1001 to 1040"
    assert len(drawing.axes) == 6
    for step, axes in enumerate(drawing.axes):
        values = [found.steps[step] for _, found in samples]
        bars = axes.patches
        assert sum(bar.get_height() for bar in bars) == 40
        assert bars[0].get_x() == pytest.approx(min(values))
        assert bars[-1].get_x() + bars[-1].get_width() == pytest.approx(max(values))
        assert sorted(line.get_xdata()[0] for line in axes.lines) == pytest.approx([1.7, 2.3])
    with pytest.raises(montecarlo.MonteCarloError, match="no samples at tt"):
        montecarlo.histogram([], "tt", 2.0, 0.3)


def test_a_bench_that_prints_no_setting_0_gain_fails(root, tmp_path):
    bench = tmp_path / "mc.sp"
    bench.write_text((root / BENCH).read_text().replace('echo "gain0_db = $gain0"\n', ""))
    entry = montecarlo.corner("tt_low_hot", root / fine_vga.LIMITS)
    with pytest.raises(montecarlo.MonteCarloError, match="6 steps and 0 setting-0 levels printed, not 6 and 1"):
        montecarlo.sample(fine_vga, root / "netlist/fine_vga.spice", entry, 1001, tmp_path / "run", bench_path=bench)


def test_the_extracted_netlists_hold_the_cells_beside_the_block(root, tmp_path):
    from bohgainstepsizer.blocks import coarse_gm
    assert [path.name for path in montecarlo.extracted(fine_vga)] == ["fine_vga.spice"]
    found = montecarlo.extracted(coarse_gm)
    assert [path.name for path in found] == ["coarse_gm.spice", "coarse_gm_bias.spice"]
    assert len({path.parent for path in found}) == 1
    entry = montecarlo.corner("ff_low_cold", root / coarse_gm.LIMITS)
    text = montecarlo.deck([tmp_path / "top.spice", tmp_path / "bias.spice"], entry, 1001, root / montecarlo.bench(coarse_gm))
    models = spice.models("ff_mm", "low", "low")
    assert text.split("\n", 1)[1].startswith(models)
    includes = [line for line in text.splitlines() if line.startswith(".include") and line not in models.splitlines()]
    assert includes == [f".include {tmp_path / 'top.spice'}", f".include {tmp_path / 'bias.spice'}"]


def test_a_missing_cell_beside_the_block_fails_naming_it(root, tmp_path):
    from bohgainstepsizer.blocks import coarse_gm
    top = tmp_path / "coarse_gm.spice"
    top.write_text((root / coarse_gm.SCHEMATIC).read_text())
    with pytest.raises(montecarlo.MonteCarloError, match=f"{tmp_path / 'coarse_gm_bias.spice'}: no netlist"):
        montecarlo.run(coarse_gm, [top, tmp_path / "coarse_gm_bias.spice"], "ff_low_cold", 1, tmp_path / "runs")
