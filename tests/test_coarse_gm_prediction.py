import dataclasses
import math
import shutil

import pytest

from bohgainstepsizer import cli, design, montecarlo, prediction
from bohgainstepsizer.blocks import coarse_gm, fine_vga

RECORD = prediction.record_path_of(coarse_gm)
MATCHED = ("m5", "md", "m1", "m2", "m3", "m4", "mr", "mb")
GM0_MS = 0.37


@pytest.fixture(scope="module")
def optimum(root):
    return design.load(root / coarse_gm.DESIGN)


def as_table(sizing):
    """The design file's table of a sizing, for the loader."""
    return {"name": sizing.name, **{key: dataclasses.asdict(getattr(sizing, key)) for key in coarse_gm.design.KEYS}}


def spread_by(sigma, mean, count=60):
    """count values about mean whose sample spread is exactly sigma."""
    value = sigma * math.sqrt((count - 1) / count)
    return [mean + value if k < count // 2 else mean - value for k in range(count)]


def record(steps, level):
    """{sizing: [Sample]} whose steps spread by steps (dB) and whose gm0 spreads by level of its mean."""
    found = {}
    for name in prediction.SIZINGS:
        columns = [spread_by(sigma, coarse_gm.TARGET_DB) for sigma in steps[name]]
        columns.append(spread_by(level[name] * GM0_MS, GM0_MS))
        found[name] = [montecarlo.Sample(list(row[:-1]), row[-1]) for row in zip(*columns)]
    return found


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_keeps_the_loaders_checks_and_scales_the_matched_area(optimum, factor):
    copy = coarse_gm.scaled(optimum, factor)
    assert coarse_gm.parse(as_table(copy)) == dataclasses.replace(copy, path="<design>")
    assert copy.mirrored_ua() == optimum.mirrored_ua() == copy.reference.tail_ua
    assert copy.load_ua() == optimum.load_ua()
    assert copy.bias_cell == optimum.bias_cell
    before, after = coarse_gm.devices(optimum), coarse_gm.devices(copy)
    assert [(device.cell, device.instance, device.drain, device.gate) for device in before] == \
        [(device.cell, device.instance, device.drain, device.gate) for device in after]
    for old, new in zip(before, after):
        # the bias cell's PMOS diode has the load's geometry
        matched = old.group in MATCHED and old.cell != "coarse_gm_bias" or (old.cell, old.group) == ("coarse_gm_bias", "mp")
        assert new.w * new.l == pytest.approx(old.w * old.l * (factor if matched else 1)), old.instance
        assert new.l == old.l
    assert {device.group for device in before if device.cell != "coarse_gm_bias"} == set(MATCHED)


def test_a_copy_the_loader_refuses_fails_with_the_design_file(root, tmp_path):
    narrow = tmp_path / "narrow.toml"
    narrow.write_text((root / coarse_gm.DESIGN).read_text().replace("[input]\nw = 4.0\n", "[input]\nw = 0.6\n"))
    assert design.load(narrow).input.w == 0.6
    with pytest.raises(prediction.PredictionError, match=r"narrow.toml scaled 0.5 times: input w = 0.3 um is below"):
        prediction.sizings(narrow)


def test_the_design_tables_hold_the_copies(root, optimum, capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    built = []
    monkeypatch.setattr(cli.size, "build_tables", lambda space, sizings, *rest: built.extend(sizings) or [])
    assert cli.main(["design-tables", str(coarse_gm.DESIGN), "--block", "coarse_gm", "-o", str(tmp_path)]) == 0
    assert [sizing.tail.w for sizing in built] == [optimum.tail.w, optimum.tail.w / 2, optimum.tail.w * 2]
    geometries = coarse_gm.space.design_geometries(built)
    assert (optimum.tail.w / 2, optimum.tail.l) in geometries["nfet"] and (optimum.reference.w * 2, optimum.reference.l) in geometries["pfet"]
    assert "in " + str(tmp_path / "coarse_gm") in capsys.readouterr().out


@pytest.mark.parametrize("change", [("[tail]\nw = 20.0\n", "[tail]\nw = 24.0\n"), ("[reference]\niref_ua = 10.0\ntail_ua = 45.0\nw = 16.0\n",
                                                                                      "[reference]\niref_ua = 10.0\ntail_ua = 45.0\nw = 12.0\n")])
def test_the_records_hash_changes_with_the_design(root, tmp_path, monkeypatch, change):
    monkeypatch.chdir(root)
    path = tmp_path / "coarse_gm.toml"
    shutil.copy(root / coarse_gm.DESIGN, path)
    before = prediction.fingerprint(path)
    assert prediction.fingerprint(path) == before
    stored = tmp_path / "record.csv"
    rows = "".join(f"{name},{seed},6.0,6.0,{6 + seed / 1000},0.37\n" for name in prediction.SIZINGS for seed in range(3))
    stored.write_text(prediction.HEADER + before + "\nsizing,seed,step0_db,step1_db,step2_db,gm0_ms\n" + rows)
    assert prediction.read(stored, path)["double"][2] == montecarlo.Sample([6.0, 6.0, 6.002], 0.37)
    old, new = change
    assert (root / coarse_gm.DESIGN).read_text().count(old) == 1
    path.write_text(path.read_text().replace(old, new))
    design.load(path)
    assert prediction.fingerprint(path) != before
    with pytest.raises(prediction.PredictionError, match="record.csv: stale record"):
        prediction.read(stored, path)


def test_the_level_is_taken_as_its_row_takes_it(root, monkeypatch):
    monkeypatch.chdir(root)
    assert prediction.level_statistic(coarse_gm) == "sigma/mean"
    assert prediction.level_statistic(fine_vga) == "sigma"
    assert prediction.first_seeds(coarse_gm) == coarse_gm.PREDICTION_SEEDS
    own = {seed for first in coarse_gm.PREDICTION_SEEDS.values() for seed in range(first, first + prediction.SAMPLES)}
    shared = {seed for first in prediction.FIRST_SEEDS.values() for seed in range(first, first + prediction.SAMPLES)}
    assert not own & shared


@pytest.mark.parametrize("where, figure", [(1, "half step 1:"), (coarse_gm.STEPS, "double setting-0 gain:")])
@pytest.mark.parametrize("ratio, failing", [(1.5 * (1 + 1e-6), True), (1.5 * (1 - 1e-6), False),
                                            (1 / (1.5 * (1 + 1e-6)), True), (1 / (1.5 * (1 - 1e-6)), False)])
def test_a_ratio_just_past_or_inside_each_edge(ratio, failing, where, figure):
    steps = {name: [0.02, 0.015, 0.01] for name in prediction.SIZINGS}
    level = {name: 0.01 for name in prediction.SIZINGS}
    predicted = {name: [*steps[name], level[name]] for name in prediction.SIZINGS}
    predicted[figure.split()[0]][where] *= ratio
    problems, rows = prediction.sigma_problems(predicted, record(steps, level), "sigma/mean")
    assert bool(problems) == failing
    assert all(problem.startswith(figure) for problem in problems)
    assert len(rows) == 3 * (coarse_gm.STEPS + 1)
    assert all(kind == "sigma" and found == pytest.approx(1.0) for kind, name, place, measured, value, found in rows
               if f"{name} {place}:" != figure)


def test_the_level_taken_as_a_sigma_would_fail():
    steps = {name: [0.02, 0.015, 0.01] for name in prediction.SIZINGS}
    level = {name: 0.01 for name in prediction.SIZINGS}
    predicted = {name: [*steps[name], level[name]] for name in prediction.SIZINGS}
    problems, _ = prediction.sigma_problems(predicted, record(steps, level), "sigma")
    assert len(problems) == 3 and all("setting-0 gain" in problem for problem in problems)


def test_a_sample_set_that_does_not_spread_fails():
    steps = {name: [0.02, 0.015, 0.0] for name in prediction.SIZINGS}
    level = {name: 0.01 for name in prediction.SIZINGS}
    predicted = {name: [0.02, 0.015, 0.01, 0.01] for name in prediction.SIZINGS}
    problems, _ = prediction.sigma_problems(predicted, record(steps, level), "sigma/mean")
    assert len(problems) == 3 and all(problem.split()[1:3] == ["step", "2:"] for problem in problems)


@pytest.mark.parametrize("text, message", [
    (None, "nothing.csv: no Monte Carlo record"),
    ("sizing,seed\noptimum,1,6,6,6,0.37\n", "garbled.csv: no design hash line"),
    ("{header}sizing,seed\noptimum,1,6,6,banana,0.37\n", "garbled.csv: line 3 is not a sample"),
    ("{header}sizing,seed\noptimum,1,6,6,6\n", "garbled.csv: line 3 is not a sample"),
    ("{header}sizing,seed\noptimum,1,6,6,6,0.37\n", "garbled.csv: 1 samples of the optimum sizing"),
])
def test_a_missing_or_garbled_record_fails_with_its_name(root, tmp_path, capsys, monkeypatch, text, message):
    monkeypatch.chdir(root)
    path = tmp_path / ("nothing.csv" if text is None else "garbled.csv")
    if text is not None:
        path.write_text(text.format(header=prediction.HEADER + prediction.fingerprint(coarse_gm.DESIGN) + "\n"))
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.check(path, block=coarse_gm)
    assert cli.main(["check-prediction", "--block", "coarse_gm", "--record", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_the_committed_record_is_of_this_design(root, monkeypatch):
    monkeypatch.chdir(root)
    found = prediction.read(RECORD, coarse_gm.DESIGN)
    assert all(len(found[name]) == prediction.SAMPLES for name in prediction.SIZINGS)
    seeds = [int(line.split(",")[1]) for line in RECORD.read_text().splitlines()[2:]]
    assert seeds == [seed for name in prediction.SIZINGS
                     for seed in range(coarse_gm.PREDICTION_SEEDS[name], coarse_gm.PREDICTION_SEEDS[name] + prediction.SAMPLES)]
