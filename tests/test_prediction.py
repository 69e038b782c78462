import math
import shutil
import subprocess

import pytest

from bohgainstepsizer import montecarlo, pelgrom, prediction
from bohgainstepsizer.blocks import fine_vga

RECORD = prediction.record_path_of(fine_vga)


def samples_with_spread(sigma, count=60):
    """count values whose sample spread is exactly sigma."""
    half = count // 2
    value = sigma * math.sqrt((count - 1) / count)
    return [2.0 + value if k < half else 2.0 - value for k in range(count)]


def record(sigmas):
    """{sizing: [Sample]} whose steps and setting-0 gain spread by the sigmas given, the gain's last."""
    found = {}
    for name in prediction.SIZINGS:
        columns = [samples_with_spread(sigma) for sigma in sigmas[name]]
        found[name] = [montecarlo.Sample(list(row[:-1]), row[-1]) for row in zip(*columns)]
    return found


def kit_points(factor=1.0):
    points = []
    for w, l in pelgrom.GEOMETRIES:
        sigma = pelgrom.sigma_vt("nfet", w, l, 3.356) * factor
        points.append({"w": w, "l": l, "sigma_vt_mv": sigma, "stderr_vt_mv": sigma * 0.05, "sigma_beta_pct": 0.01,
                       "stderr_beta_pct": 0.0005, "vt_current_pct": 1.0})
    return points


@pytest.mark.parametrize("where, figure", [(3, "double step 3:"), (fine_vga.STEPS, "half setting-0 gain:")])
@pytest.mark.parametrize("ratio, failing", [(1.5 * (1 + 1e-6), True), (1.5 * (1 - 1e-6), False),
                                            (1 / (1.5 * (1 + 1e-6)), True), (1 / (1.5 * (1 - 1e-6)), False)])
def test_a_sigma_just_past_each_edge(ratio, failing, where, figure):
    measured = {name: [0.02] * fine_vga.STEPS + [0.1] for name in prediction.SIZINGS}
    predicted = {name: [0.02] * fine_vga.STEPS + [0.1] for name in prediction.SIZINGS}
    sizing = figure.split()[0]
    predicted[sizing][where] *= ratio
    problems, rows = prediction.sigma_problems(predicted, record(measured))
    assert bool(problems) == failing
    assert all(problem.startswith(figure) for problem in problems)
    assert len(rows) == 3 * (fine_vga.STEPS + 1)


def test_the_law_against_the_grid():
    fit = {"devices": {"nfet": pelgrom.fit_device("nfet", kit_points())}}
    assert prediction.law_problems(fit)[0] == []
    raised = kit_points()
    raised[5]["sigma_vt_mv"] *= 2.5
    fit = {"devices": {"nfet": pelgrom.fit_device("nfet", raised)}}
    problems = prediction.law_problems(fit)[0]
    assert problems and all("W/L 1/0.5 um" in problem for problem in problems)


def test_the_width_law_misses_the_grid(monkeypatch):
    points = kit_points()
    monkeypatch.setattr(pelgrom, "sigma_vt", lambda device, w, l, a_vt: a_vt * pelgrom.geometry_factor(device, w, l) / w)
    fit = {"devices": {"nfet": pelgrom.fit_device("nfet", points)}}
    problems = prediction.law_problems(fit)[0]
    assert len(problems) >= 2


def test_a_stale_missing_or_garbled_record_fails(root, tmp_path):
    design = tmp_path / "fine_vga.toml"
    shutil.copy(root / "designs/fine_vga.toml", design)
    good = tmp_path / "record.csv"
    header = prediction.HEADER + prediction.fingerprint(design) + "\n"
    rows = "".join(f"{name},{seed},2,2,2,2,2,{2 + seed / 1000},-0.1\n" for name in prediction.SIZINGS for seed in range(3))
    good.write_text(header + "sizing,seed,step0_db,step1_db,step2_db,step3_db,step4_db,step5_db,gain0_db\n" + rows)
    found = prediction.read(good, design)
    assert sorted(found) == sorted(prediction.SIZINGS)
    assert found["half"][2] == montecarlo.Sample([2, 2, 2, 2, 2, 2.002], -0.1)
    short = tmp_path / "short.csv"
    short.write_text(header + "sizing,seed\n" + rows.replace(",-0.1\n", "\n"))
    with pytest.raises(prediction.PredictionError, match="line 3 is not a sample"):
        prediction.read(short, design)
    with pytest.raises(prediction.PredictionError, match="nothing.csv: no Monte Carlo record"):
        prediction.read(tmp_path / "nothing.csv", design)
    design.write_text(design.read_text() + "\n# changed\n")
    with pytest.raises(prediction.PredictionError, match="stale record"):
        prediction.read(good, design)
    shutil.copy(root / "designs/fine_vga.toml", design)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(header + "sizing,seed\noptimum,1,2,2,banana,2,2\n")
    with pytest.raises(prediction.PredictionError, match="line 3 is not a sample"):
        prediction.read(garbled, design)
    unhashed = tmp_path / "unhashed.csv"
    unhashed.write_text("sizing,seed\n")
    with pytest.raises(prediction.PredictionError, match="no design hash"):
        prediction.read(unhashed, design)


def test_the_committed_record_is_of_this_design(root):
    found = prediction.read(root / RECORD, root / fine_vga.DESIGN)
    assert all(len(found[name]) == prediction.SAMPLES for name in prediction.SIZINGS)
    seeds = [int(line.split(",")[1]) for line in (root / RECORD).read_text().splitlines()[2:]]
    assert len(set(seeds)) == len(seeds)


def test_the_copies_halve_and_double_the_unit_area(root, tmp_path):
    found = prediction.sizings(root / fine_vga.DESIGN)
    area = {name: sizing.unit_w * sizing.unit_l for name, sizing in found.items()}
    assert area["half"] == pytest.approx(area["optimum"] / 2) and area["double"] == pytest.approx(area["optimum"] * 2)
    small = tmp_path / "small.toml"
    text = (root / fine_vga.DESIGN).read_text()
    small.write_text(text.replace(f"[unit]\nw = {found['optimum'].unit_w}\nl = {found['optimum'].unit_l}\n", "[unit]\nw = 0.5\nl = 0.15\n"))
    assert small.read_text() != text
    with pytest.raises(prediction.PredictionError, match="small.toml: the matched unit can't be scaled 0.5 times"):
        prediction.sizings(small)


def test_the_law_patch_applies(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "bohgainstepsizer", copy / "bohgainstepsizer", ignore=shutil.ignore_patterns("__pycache__"))
    patch = root / "tests/faults/law_patch.patch"
    assert "deliberate test bug" in patch.read_text().split("\n")[0]
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert "/ w" in (copy / "bohgainstepsizer/pelgrom.py").read_text()
