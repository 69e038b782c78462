import pytest

from bohgainstepsizer import plots

HEADER = "row,where,value,unit,netlist\n"
STEPS = (1.9, 2.0, 2.1, 2.0, 1.8)
TYPICAL = (1.9, 2.05, 2.0, 2.1, 1.95)
SLOW = (2.15, 1.85, 2.02, 1.97, 2.2)


def table(tmp_path, rows, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"{row},{where},{value},dB,{netlist}\n" for row, where, value, netlist in rows))
    return path


def corner(name, steps, gain0=-0.1):
    """The rows of one corner: gain0, the steps and a bandwidth per setting."""
    rows = [("gain0", name, gain0, "layout")] + [("step", name, step, "layout") for step in steps]
    return rows + [("bandwidth", name, 250 + 50 * setting, "layout") for setting in range(len(steps) + 1)]


def test_gain_of_each_setting_follows_the_steps(tmp_path):
    rows = corner("tt", STEPS) + [("step", "tt", 9.0, "schematic")]
    found = plots.read(table(tmp_path, rows))
    assert plots.gains(found)["tt"] == pytest.approx([-0.1, -2.0, -4.0, -6.1, -8.1, -9.9])
    assert plots.bandwidths(found)["tt"] == [250, 300, 350, 400, 450, 500]


def test_gains_follow_the_steps_of_seven_settings(tmp_path):
    rows = corner("tt", STEPS + (2.2,)) + corner("ff_low_cold", (2.0,) * 6, gain0=0.1)
    found = plots.read(table(tmp_path, rows))
    curves = plots.gains(found)
    assert curves["tt"] == pytest.approx([-0.1, -2.0, -4.0, -6.1, -8.1, -9.9, -12.1])
    assert curves["ff_low_cold"] == pytest.approx([0.1, -1.9, -3.9, -5.9, -7.9, -9.9, -11.9])
    assert len(plots.bandwidths(found)["tt"]) == 7
    axes = plots.gain_figure(curves, "run of test").axes[0]
    assert list(axes.get_xticks()) == list(range(7))
    assert all(tick % 2 == 0 for tick in axes.get_yticks())


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="nothing.csv: no values"):
        plots.read(tmp_path / "nothing.csv")
    with pytest.raises(plots.PlotError, match="nothing.csv: no values"):
        plots.write(tmp_path / "nothing.csv", tmp_path / "figures")
    assert not (tmp_path / "figures").exists()


def test_a_corner_with_too_few_steps_fails_in_either_order(tmp_path):
    for rows in (corner("tt", STEPS) + corner("ss_low_hot", STEPS[:4]), corner("ss_low_hot", STEPS[:4]) + corner("tt", STEPS)):
        found = plots.read(table(tmp_path, rows))
        with pytest.raises(plots.PlotError, match="ss_low_hot: the run holds 4 steps there and 5 at tt"):
            plots.gains(found)
        with pytest.raises(plots.PlotError, match="ss_low_hot: the run holds 4 steps"):
            plots.deviations(found)
        with pytest.raises(plots.PlotError, match="values.csv: ss_low_hot: the run holds 4 steps"):
            plots.write(table(tmp_path, rows), tmp_path / "figures")
    assert not (tmp_path / "figures").exists()


def test_missing_gain0_bandwidth_and_steps_fail(tmp_path):
    rows = corner("tt", STEPS) + corner("ss_low_hot", STEPS)
    without = [row for row in rows if row[:2] != ("gain0", "ss_low_hot")]
    with pytest.raises(plots.PlotError, match="ss_low_hot: the run holds 0 gain0 values there, not 1"):
        plots.gains(plots.read(table(tmp_path, without)))
    short = [row for row in rows if row != ("bandwidth", "tt", 500, "layout")]
    with pytest.raises(plots.PlotError, match="tt: the run holds 5 bandwidth values there, not 6"):
        plots.bandwidths(plots.read(table(tmp_path, short)))
    stray = rows + [("bandwidth", "ff_high_hot", 300, "layout")]
    with pytest.raises(plots.PlotError, match="ff_high_hot: the run holds bandwidth there and no steps"):
        plots.bandwidths(plots.read(table(tmp_path, stray)))
    with pytest.raises(plots.PlotError, match="no steps of the layout"):
        plots.gains(plots.read(table(tmp_path, [row for row in rows if row[0] != "step"])))


def test_a_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "step,tt,banana,dB,layout\n")
    with pytest.raises(plots.PlotError, match="garbled.csv: not a values table"):
        plots.read(garbled)


def test_deviations_follow_each_corner_in_either_order(tmp_path):
    typical = [step - 2 for step in TYPICAL]
    slow = [step - 2 for step in SLOW]
    for rows, corners, expected in ((corner("tt", TYPICAL) + corner("ss_low_hot", SLOW), ["tt", "ss_low_hot"], (typical, slow)),
                                    (corner("ss_low_hot", SLOW) + corner("tt", TYPICAL), ["ss_low_hot", "tt"], (slow, typical))):
        found_corners, series = plots.deviations(plots.read(table(tmp_path, rows)))
        assert found_corners == corners
        assert len(series) == 5
        for step, values in enumerate(series):
            assert values == pytest.approx([expected[0][step], expected[1][step]])

        # figure draws these values
        axes = plots.steps_figure(found_corners, series, "run of test").axes[0]
        assert [list(line.get_ydata()) for line in axes.lines[:5]] == series
        assert [label.get_text() for label in axes.get_xticklabels()] == corners


def test_the_band_and_nominal_of_another_block(tmp_path):
    found = plots.read(table(tmp_path, corner("tt", (6.1, 5.9, 6.02))))
    corners, series = plots.deviations(found, nominal=6.02)
    assert [values[0] for values in series] == pytest.approx([0.08, -0.12, 0.0])
    axes = plots.steps_figure(corners, series, "run of test", nominal=6.02, low=5.82, high=6.22).axes[0]
    edges = [line.get_ydata()[0] for line in axes.lines[3:5]]
    assert edges == pytest.approx([-0.2, 0.2])
    assert "6.02 dB, band 5.82 to 6.22 dB" in axes.get_title()


def test_written_figures_hold_the_stamp_and_repeat_byte_for_byte(tmp_path):
    values = table(tmp_path, corner("tt", STEPS) + corner("ss_low_hot", SLOW))
    first = plots.write(values, tmp_path / "first", "sign-off run of 2026-12-21")
    again = plots.write(values, tmp_path / "again", "sign-off run of 2026-12-21")
    assert [path.name for path in first] == ["fine_vga_gain.svg", "fine_vga_steps.svg", "fine_vga_bandwidth.svg"]
    for path, other in zip(first, again):
        text = path.read_text()
        assert "sign-off run of 2026-12-21" in text
        assert "generated by bohgainstepsizer plots from sign-off run of 2026-12-21" in text
        assert path.read_bytes() == other.read_bytes()
    assert plots.write(values, tmp_path / "first", "sign-off run of 2026-12-21") == first
    assert [path.read_bytes() for path in first] == [path.read_bytes() for path in again]


def test_a_rising_transconductance_multiplies_by_each_step(tmp_path):
    rows = ([("gm0", "tt", 0.3, "layout")] + [("step", "tt", step, "layout") for step in (6.0206, 6.0, 5.9)]
            + [("bandwidth", "tt", 400 - 10 * setting, "layout") for setting in range(4)])
    found = plots.read(table(tmp_path, rows))
    curve = plots.gains(found, "gm0", "step", "mS", rising=True)["tt"]
    assert curve == pytest.approx([0.3, 0.6, 0.3 * 2 * 10 ** (6.0 / 20), 0.3 * 2 * 10 ** (11.9 / 20)], rel=1e-4)
    assert plots.gains(found, "gm0", "step", "dB", rising=True)["tt"] == pytest.approx([0.3, 6.3206, 12.3206, 18.2206])
    axes = plots.gain_figure({"tt": curve}, "run of test", unit="mS").axes[0]
    assert axes.get_yscale() == "log" and "Transconductance against setting" in axes.get_title()
    paths = plots.write(table(tmp_path, rows), tmp_path / "figures", "run of test", 6.02, name="coarse_gm",
                        rows=plots.Rows("gm0", "step", "bandwidth", 5.82, 6.22, "mS"), rising=True)
    assert [path.name for path in paths] == ["coarse_gm_gain.svg", "coarse_gm_steps.svg", "coarse_gm_bandwidth.svg"]


def test_each_block_names_its_own_rows(root, monkeypatch):
    from bohgainstepsizer import blocks
    monkeypatch.chdir(root)
    assert plots.rows_of(blocks.get("fine_vga")) == plots.Rows("gain0", "step", "bandwidth", 1.8, 2.2, "dB")
    assert plots.rows_of(blocks.get("coarse_gm")) == plots.Rows("gm0", "step", "bandwidth", 5.82, 6.22, "mS")


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = ", "can't read the limits file"),
    ('[[spec]]\nname = "step"\nfigure = "gain.step_db"\nmin = 1.8\nmax = 2.2\n', "no one row of figure gain.gain0_db"),
    ('[[spec]]\nname = "gain0"\nfigure = "gain.gain0_db"\nunit = "V"\n[[spec]]\nname = "step"\nfigure = "gain.step_db"\nmin = 1.8\n'
     'max = 2.2\n[[spec]]\nname = "bandwidth"\nfigure = "gain.bw_mhz"\n', "the level row gain0 is in 'V'"),
    ('[[spec]]\nname = "gain0"\nfigure = "gain.gain0_db"\nunit = "dB"\n[[spec]]\nname = "step"\nfigure = "gain.step_db"\nmin = 1.8\n'
     '[[spec]]\nname = "bandwidth"\nfigure = "gain.bw_mhz"\n', "the step row step has no min and max"),
])
def test_a_limits_file_without_the_rows_fails_naming_it(tmp_path, text, message):
    from bohgainstepsizer.blocks import fine_vga
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(text)
    block = type("Block", (), {"LIMITS": limits, "LEVEL": fine_vga.LEVEL})
    with pytest.raises(plots.PlotError, match=f"nokit.limits.toml: {message}"):
        plots.rows_of(block)
