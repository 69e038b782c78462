import dataclasses
import shutil
import tomllib

import pytest

from bohgainstepsizer import design, montecarlo, predict, size, tables

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

INSIDE = size.Figures(1000.0, 150, step_error=(0.1, "tt, step 0"), yield_share=(0.999, "tt_low_hot"),
                      headroom=(200.0, "ss_low_hot, xbias/xmbp_0 at setting 0"), bandwidth=(300.0, "ss_low_hot, setting 0"),
                      supply=(0.3, "ff_high_hot, setting 5"), iref_pin=(300.0, "sf_low_cold"))
EPSILON = 1e-6
HAND = """name = "fine_vga"

[unit]
w = 1.0
l = 1.0

[counts]
nm = 12
n0 = 3
n1 = 4
n2 = 5
n3 = 6
n4 = 8
n5 = 10

[switch]
unit_w = 1.0
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 8
w = 4.0
l = 1.0
"""


@pytest.fixture(scope="session")
def inputs(root, cases, tmp_path_factory):
    """Main tables, limits file and Pelgrom fit: the built tables when they are all there, else built here."""
    limits = root / predict.LIMITS
    loaded = predict.load_limits(limits)
    pairs = sorted({(corner.process, int(corner.temp)) for corner in loaded.corners})
    built = root / predict.TABLES
    if all(tables.table_path(built, device, process, temp).is_file() for device in tables.DEVICES for process, temp in pairs):
        return built, limits, cases / "pelgrom_test.json"
    folder = tmp_path_factory.mktemp("tables")
    tables.build(folder, parallel=2)
    return folder, limits, cases / "pelgrom_test.json"


def moved(constraint, value):
    found = getattr(INSIDE, constraint.figure)
    return dataclasses.replace(INSIDE, **{constraint.figure: (value, found[1]) if isinstance(found, tuple) else value})


@pytest.mark.parametrize("name, past, inside", [
    ("step", 0.15 + EPSILON, 0.15), ("step", 0.15 + EPSILON, 0.15 - EPSILON),
    ("yield", 0.99 - EPSILON, 0.99), ("yield", 0.99 - EPSILON, 0.99 + EPSILON),
    ("headroom", 80 - EPSILON, 80), ("headroom", 80 - EPSILON, 80 + EPSILON),
    ("bandwidth", 200 - EPSILON, 200), ("bandwidth", 200 - EPSILON, 200 + EPSILON),
    ("supply", 0.5 + EPSILON, 0.5), ("supply", 0.5 + EPSILON, 0.5 - EPSILON),
    ("devices", 181, 180),
    ("iref", 200 - EPSILON, 200), ("iref", 200 - EPSILON, 200 + EPSILON),
])
def test_a_case_just_past_each_limit_fails_and_just_inside_passes(name, past, inside):
    [constraint] = [constraint for constraint in size.CONSTRAINTS if constraint.name == name]
    assert size.feasible(INSIDE)
    assert not size.feasible(moved(constraint, past))
    assert size.feasible(moved(constraint, inside))
    assert size.violations(moved(constraint, past))[size.CONSTRAINTS.index(constraint)] > 0


def test_a_candidate_that_cannot_be_predicted_fails_every_constraint():
    failed = dataclasses.replace(INSIDE, failure="ss_low_hot: no input node voltage balances MB")
    assert size.violations(failed) == [1.0] * len(size.CONSTRAINTS)
    assert not size.feasible(failed)


def test_binding_constraints_are_those_near_their_limits():
    near = dataclasses.replace(INSIDE, step_error=(0.145, "tt, step 0"), devices=179)
    assert [constraint.name for constraint in size.binding(near)] == ["step", "devices"]
    assert size.binding(INSIDE) == []


def corner_figures(name, step, share, bandwidth, supply, margin):
    return size.CornerFigures(name, [2.0, 2.0 + step, 2.0, 2.0, 2.0], (bandwidth, f"{name}, setting 0"), (supply, f"{name}, setting 5"),
                              (margin, f"{name}, xbias/xmbp_0 at setting 0"), share, (margin, name))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_corner_is_picked_in_either_order(root, reverse):
    limits = predict.load_limits(root / predict.LIMITS)
    found = [corner_figures("ss_low_hot", -0.12, 0.995, 250.0, 0.2, 300.0), corner_figures("ff_low_cold", 0.13, 0.999, 240.0, 0.3, 400.0),
             corner_figures("tt_low_cold", 0.01, 0.993, 260.0, 0.25, 500.0)]
    figures = size.combine(1000.0, 150, list(reversed(found)) if reverse else found, limits)
    assert figures.step_error == pytest.approx((0.13, "ff_low_cold, step 1"))
    assert figures.yield_share == (0.993, "tt_low_cold")
    assert figures.bandwidth == (240.0, "ff_low_cold, setting 0")
    assert figures.supply == (0.3, "ff_low_cold, setting 5")
    assert figures.headroom == (300.0, "ss_low_hot, xbias/xmbp_0 at setting 0")


def test_the_count_sets_hold_the_hand_sizing_and_only_near_steps():
    assert size.START["counts"] in size.COUNT_SETS
    for entry in size.COUNT_SETS:
        nm, counts = entry.split(":")
        assert int(nm) % 4 == 0
        assert size.ideal_error(int(nm), [int(count) for count in counts.split()]) <= size.SCREEN_DB
    assert size.ideal_error(12, [3, 4, 5, 6, 8]) == pytest.approx(0.0618, abs=1e-4)


@pytest.mark.parametrize("n5, mb_units", [(10, 8), (1, 3)])
def test_the_layout_count_is_the_design_count_and_the_dummies(n5, mb_units):
    sizing = size.candidate({**size.START, "n5": n5, "mb_units": mb_units})
    area, devices = size.drawn(sizing)
    assert devices == sizing.device_count() + size.DUMMIES
    assert area > 0
    if (n5, mb_units) == (10, 8):
        assert devices == 167


def test_the_design_file_keeps_a_predicted_table_and_rejects_garbage(tmp_path):
    text = HAND
    kept = tmp_path / "kept.toml"
    kept.write_text(text + '\n[predicted]\nstep = {value = 1.9, unit = "dB", at = "tt, step 0"}\n')
    assert dataclasses.replace(design.load(kept), path="") == dataclasses.replace(size.candidate(size.START), path="")
    for name, edited, message in [("top.toml", "extra = 1\n" + text, "top.toml: unknown key 'extra'"),
                                  ("inner.toml", text.replace("mb_units = 8\n", 'mb_units = 8\nkind = "x"\n'),
                                   r"inner.toml \[bias\]: unknown key 'kind'"),
                                  ("flat.toml", 'predicted = "1.9 dB"\n' + text, "flat.toml: predicted is not a table")]:
        path = tmp_path / name
        path.write_text(edited)
        with pytest.raises(design.DesignError, match=message):
            design.load(path)


def test_a_missing_or_garbled_design_file_fails_naming_it(inputs, cases, tmp_path):
    main, limits, fit = inputs
    with pytest.raises(size.SizeError, match="none.toml: cannot read the design file"):
        size.verify(tmp_path / "none.toml", tmp_path / "tables", main, limits, fit)
    with pytest.raises(size.SizeError, match="garbled_design.toml: not a valid TOML design file"):
        size.verify(cases / "garbled_design.toml", tmp_path / "tables", main, limits, fit)


def test_a_failed_run_overwrites_nothing(inputs, tmp_path):
    main, limits, fit = inputs
    output = tmp_path / "fine_vga.toml"
    output.write_text("old\n")
    with pytest.raises(size.SizeError, match="nfet_tt_27.npz: no table there"):
        size.size(output, 2, 1, tmp_path / "work", tmp_path / "work/report.txt", tmp_path / "notables", limits, fit)
    assert output.read_text() == "old\n"
    assert not (tmp_path / "work/report.txt").exists()


def test_two_short_studies_with_the_same_seed_agree(inputs):
    main, limits, fit = inputs
    pool = size.Pool(2)
    try:
        studies = [size.run_study(size.Evaluator(pool, main, limits, fit), trials=5, startup=3) for _ in range(2)]
    finally:
        pool.close()
    first, second = ([(trial.params, trial.value, trial.constraints) for trial in study.trials] for study in studies)
    assert first == second
    assert studies[0].trials[0].params == size.START
    assert size.feasible(studies[0].trials[0].user_attrs["figures"])


def test_the_written_optimum_keeps_its_yield(inputs, tmp_path):
    main, limits, fit = inputs
    output, work = tmp_path / "fine_vga.toml", tmp_path / "work"
    study, trial, own, text = size.size(output, 3, 2, work, None, main, limits, fit)
    figures = size.verify(output, tmp_path / "tables", main, limits, fit)
    assert figures.yield_share[0] >= 0.99
    assert size.feasible(figures)
    kept = tomllib.loads(output.read_text())["predicted"]
    assert kept["mismatch"]["value"] == pytest.approx(figures.yield_share[0], abs=1e-4)
    assert kept["step_error"]["value"] == pytest.approx(figures.step_error[0], abs=1e-4)
    assert "ngspice runs: 0 in the study" in text and (work / "report.txt").read_text() == text


def test_the_mismatch_factor_adds_one_line_only_when_set(root):
    entry = montecarlo.corner("tt_low_hot", root / montecarlo.LIMITS)
    cell = root / "netlist/fine_vga.spice"
    plain = montecarlo.deck(cell, entry, 1001, root / montecarlo.BENCH)
    assert plain == montecarlo.deck(cell, entry, 1001, root / montecarlo.BENCH, mismatch_factor=1)
    assert "mismatch_factor" not in plain
    scaled = montecarlo.deck(cell, entry, 1001, root / montecarlo.BENCH, mismatch_factor=1.5)
    models = scaled.index("tt_mm\n") + len("tt_mm\n")
    assert scaled[models:].startswith(".param mismatch_factor=1.5\n")
    assert scaled.replace(".param mismatch_factor=1.5\n", "") == plain
