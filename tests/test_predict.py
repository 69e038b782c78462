import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bohgainstepsizer import cli, design, headroom, netlist, pelgrom, predict, size, spice, tables, worst_step
from bohgainstepsizer.blocks import fine_vga
from bohgainstepsizer.blocks.fine_vga import equations, space

FAULTS = ("predict_half_deviation", "predict_double_gds", "predict_flipped_sign")
BANDWIDTH = 0.15
SUPPLY = 0.01
HEADROOM_MV = 10.0
CAPACITANCE = 0.2
DRIVE = fine_vga.BENCHES / "gain.sp"


@pytest.fixture(scope="session")
def limits(root):
    return predict.load_limits(root / fine_vga.LIMITS)


@pytest.fixture(scope="session")
def hand(root):
    """The committed design, whose sweep and prediction are recorded."""
    return design.load(root / "designs/fine_vga.toml")


@pytest.fixture(scope="session")
def small(root, tmp_path_factory):
    """The committed design with the search space's narrowest unit switch, 0.14 um, or the width that
    brings its narrowest group switch to the kit's 0.42 um where that is wider."""
    text = (root / "designs/fine_vga.toml").read_text()
    sizing = design.load(root / "designs/fine_vga.toml")
    narrowest = min(count for _, count in sizing.groups())
    unit = max(space.SWITCH_NM[0] / 1000, float(f"{0.42 / narrowest:.4g}"))
    path = tmp_path_factory.mktemp("small") / "fine_vga.toml"
    path.write_text(re.sub(r"(?m)^unit_w = .*$", f"unit_w = {unit}", text))
    small = design.load(path)
    assert min(equations.switch_width(count, small.switch_unit_w) for _, count in small.groups()) == pytest.approx(max(0.42, narrowest * unit))
    return small


@pytest.fixture(scope="session")
def source(main_tables, hand, small, built_once):
    """The main tables and design tables of both sizings' own geometries."""
    extra = built_once("fine_vga_design_tables", lambda folder: size.build_tables(space, [hand, small], folder, parallel=2, whole=False))
    return predict.Source(main_tables, extra)


@pytest.fixture(scope="session")
def prediction(hand, limits, source, cases):
    return predict.predict(hand, limits, source, cases / "pelgrom_test.json")


def order(limits):
    return [corner.name for corner in limits.corners]


def test_the_fast_look_up_equals_the_tables(source, limits):
    table = source.main("nfet", limits.corner("ss_low_hot"))
    curves = predict.Curves(table, 1.0, 1.0)
    points = np.random.default_rng(7).uniform([0.3, 0.0, 0.0], [1.9, 1.7, 0.2], size=(20, 3))
    for vgs, vds, vsb in points:
        found = curves.at(("id", "gm", "cgg"), vgs, vds, vsb)
        for quantity, value in found.items():
            assert value == pytest.approx(table(quantity, 1.0, 1.0, vgs, vds, vsb), rel=1e-9, abs=1e-30)


def test_the_report_names_every_row(root, prediction):
    text = predict.report(prediction)
    for row in ("step", "bandwidth", "supply", "headroom", "mismatch", "area"):
        assert re.search(rf"^{row} .* (meets|fails)", text, re.M), row
    recorded = tomllib.loads((root / "designs/fine_vga.toml").read_text())["predicted"]["step_error"]
    found = re.search(r"signed worst step: (-?[\d.]+) dB", text)
    assert found and abs(float(found[1])) == pytest.approx(recorded["value"], abs=1e-4)
    assert recorded["at"] in text
    assert len(re.findall(r"^  \w+_(cold|hot) +[01]\.\d{5} ", text, re.M)) == 10


def test_the_recorded_sweep_agrees_with_the_prediction(root, hand, limits, prediction):
    swept = worst_step.read_record(root / fine_vga.WORST_STEP_RECORD, hand, root / fine_vga.SCHEMATIC, order(limits))
    rows, mine, theirs, problems = worst_step.compare(fine_vga, predict.deviations(prediction), swept, order(limits))
    assert len(rows) == 21 * fine_vga.STEPS and not problems
    assert mine[:2] == theirs[:2]


def copy_tool(root, folder, fault=None):
    for part in ("bohgainstepsizer", "designs", "netlist", "benches"):
        shutil.copytree(root / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    shutil.copy(root / fine_vga.LIMITS, folder / fine_vga.LIMITS)
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(root / "tests/faults" / f"{fault}.patch")],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_check(folder, root, source):
    return subprocess.run([sys.executable, "-m", "bohgainstepsizer.cli", "check-worst-step", "designs/fine_vga.toml",
                           "--sweep", str(root / fine_vga.WORST_STEP_RECORD), "--tables", str(source.main.folder),
                           "--design-tables", str(source.design.folder)],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(folder)})


def test_the_unpatched_copy_passes(root, source, tmp_path):
    done = run_check(copy_tool(root, tmp_path), root, source)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "worst-step check passes" in done.stdout


@pytest.mark.parametrize("fault", FAULTS)
def test_each_deliberate_bug_fails_the_check(root, source, tmp_path, fault):
    assert (root / "tests/faults" / f"{fault}.patch").read_text().startswith("deliberate test bug")
    done = run_check(copy_tool(root, tmp_path, fault), root, source)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "worst-step check fails" in done.stdout


@pytest.mark.parametrize("swapped", [False, True])
def test_equal_worsts_go_to_the_first_corner_of_the_limits_file(swapped):
    names = ["tt", "ss_low_hot", "ff_low_cold"]
    found = {"tt": [0.01, -0.05, 0, 0, 0], "ss_low_hot": [-0.1, 0, 0, 0, 0], "ff_low_cold": [0, 0, 0, 0, 0.1]}
    if swapped:
        found = dict(reversed(list(found.items())))
    assert predict.worst(found, names) == ("ss_low_hot", 0, -0.1)
    found["ff_low_cold"][4] = 0.1000001
    assert predict.worst(found, names)[:2] == ("ss_low_hot", 0)
    found["ff_low_cold"][4] = 0.10002
    assert predict.worst(found, names)[:2] == ("ff_low_cold", 4)


@pytest.mark.parametrize("worse", ["tt", "ss_low_hot"])
def test_unequal_worsts_in_either_order(worse):
    names = ["tt", "ss_low_hot"]
    found = {name: [0.0] * fine_vga.STEPS for name in names}
    found[worse][2] = 0.08
    found[next(name for name in names if name != worse)][3] = -0.07
    assert predict.worst(found, names) == (worse, 2, 0.08)


def sweep_of(deviations):
    return {name: [fine_vga.TARGET_DB + value for value in values] for name, values in deviations.items()}


@pytest.mark.parametrize("swept, apart, held", [
    (-0.1, 0.0249, True), (-0.1, 0.0251, False),
    (0.004, 0.0099, True), (0.004, -0.0101, False),
])
def test_agreement_just_inside_and_past_each_limit(swept, apart, held):
    names = ["tt"]
    theirs = {"tt": [swept] + [0.0] * (fine_vga.STEPS - 1)}
    mine = {"tt": [swept + apart] + [0.0] * (fine_vga.STEPS - 1)}
    rows, _, _, problems = worst_step.compare(fine_vga, mine, sweep_of(theirs), names)
    assert rows[0][5] is held and bool(problems) is not held


def test_a_worst_on_another_step_fails(limits):
    names = order(limits)
    theirs = {name: [0.0] * fine_vga.STEPS for name in names}
    theirs["tt"][0], theirs["tt"][1] = -0.1, -0.098
    mine = {name: list(values) for name, values in theirs.items()}
    mine["tt"][0], mine["tt"][1] = -0.099, -0.1
    _, _, _, problems = worst_step.compare(fine_vga, mine, sweep_of(theirs), names)
    assert problems == ["the predicted worst is tt step 1 (-0.1000 dB), the swept worst tt step 0 (-0.1000 dB)"]


@pytest.mark.parametrize("name", ["fine_vga", "coarse_gm"])
def test_each_block_sweeps_in_a_folder_of_its_own(root, monkeypatch, name):
    from bohgainstepsizer import blocks
    block = blocks.get(name)
    monkeypatch.chdir(root)
    limits = predict.load_limits(block.LIMITS)
    folders = []
    monkeypatch.setattr(worst_step.spice, "run", lambda deck, folder: folders.append(Path(folder)) or "gain_db = 1\n" * block.SETTINGS)
    swept = worst_step.sweep(block, list(limits.corners[:2]), parallel=1)
    assert folders == [worst_step.FOLDER / name / corner.name for corner in limits.corners[:2]]
    assert list(swept) == [corner.name for corner in limits.corners[:2]]


def test_missing_and_garbled_sweep_output_fails(root, hand, limits, tmp_path):
    good = "\n".join(f"gain_db = {-2.0 * s}" for s in range(fine_vga.SETTINGS))
    assert worst_step.steps_of(fine_vga, good, "run.log") == pytest.approx([2.0] * fine_vga.STEPS)
    with pytest.raises(worst_step.WorstStepError, match=f"printed {fine_vga.SETTINGS - 1} gains"):
        worst_step.steps_of(fine_vga, good.rsplit("\n", 1)[0], "run.log")
    with pytest.raises(worst_step.WorstStepError, match="gain_db has no number"):
        worst_step.steps_of(fine_vga, good.replace("-2.0", "nan(x)", 1), "run.log")
    with pytest.raises(worst_step.WorstStepError, match="run.log: ngspice printed 0 gains"):
        worst_step.steps_of(fine_vga, "", "run.log")
    record = (root / fine_vga.WORST_STEP_RECORD).read_text()
    names = order(limits)
    cases = {"missing": None, "garbled": record.replace("\ntt,", "\ntt,x", 1), "short": record.rsplit("\n", 2)[0] + "\n",
             "unstamped": "\n".join(line for line in record.splitlines() if "sha256" not in line) + "\n",
             "stale": record.replace(worst_step.digest(root / "designs/fine_vga.toml"), "0" * 64)}
    messages = {"missing": "cannot read", "garbled": "not a number", "short": "no row for fs_high_hot",
                "unstamped": "no design hash", "stale": "stale"}
    for name, text in cases.items():
        path = tmp_path / f"{name}.csv"
        if text is not None:
            path.write_text(text)
        with pytest.raises(worst_step.WorstStepError, match=messages[name]):
            worst_step.read_record(path, hand, root / fine_vga.SCHEMATIC, names)


def test_a_changed_design_makes_the_record_stale(root, limits, tmp_path):
    path = tmp_path / "fine_vga.toml"
    path.write_text((root / "designs/fine_vga.toml").read_text() + "\n")
    with pytest.raises(worst_step.WorstStepError, match="stale"):
        worst_step.read_record(root / fine_vga.WORST_STEP_RECORD, design.load(path), root / fine_vga.SCHEMATIC, order(limits))


@pytest.fixture(scope="module")
def gain_bench(root, limits, tmp_path_factory):
    corner = limits.corner("ss_low_hot")
    body = (root / DRIVE).read_text().split("\n", 1)[1]
    deck = (f"* gain bench at {corner.name}\n{spice.models(corner.process)}.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g} vocm={corner.vocm:g} rload={corner.rload:g}\n.include {root / fine_vga.SCHEMATIC}\n{body}")
    return spice.values(spice.run(deck, tmp_path_factory.mktemp("gain")))


def test_bandwidth_against_the_gain_bench(hand, limits, source, gain_bench):
    model = equations.Half(hand, limits.corner("ss_low_hot"), source, wiring=0.0)
    predicted = [setting.bandwidth / 1e6 for setting in model.settings]
    assert predicted == pytest.approx(gain_bench["bw_mhz"], rel=BANDWIDTH)


def test_node_capacitance_against_an_ac_run(root, hand, limits, source, tmp_path):
    """The capacitance on g at setting 0 from the imaginary part of the input admittance at 10 MHz."""
    corner = limits.corner("ss_low_hot")
    deck = (f"* input admittance at {corner.name}\n{spice.models(corner.process)}.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g} vocm={corner.vocm:g} rload={corner.rload:g}\n.include {root / fine_vga.SCHEMATIC}\n"
            f"{headroom.drive_lines(fine_vga, root / DRIVE)}\n.control\nop\nac lin 1 10meg 10meg\n"
            "let node = imag(0.5 / v(inp)) / (2 * pi * 1e7)\nprint node\n.endc\n.end\n")
    measured = spice.values(spice.run(deck, tmp_path))["node"][0]
    model = equations.Half(hand, corner, source, wiring=0.0)
    assert model.settings[0].capacitance == pytest.approx(measured, rel=CAPACITANCE)


def test_supply_against_the_gain_bench(hand, limits, source, gain_bench):
    model = equations.Half(hand, limits.corner("ss_low_hot"), source)
    assert [setting.supply * 1e3 for setting in model.settings] == pytest.approx(gain_bench["idd_ma"], rel=SUPPLY)


@pytest.mark.parametrize("sizing_name", ["hand", "small"])
def test_headroom_against_the_headroom_bench(request, root, limits, source, tmp_path, sizing_name):
    sizing = request.getfixturevalue(sizing_name)
    corner = limits.corner("ss_low_hot")
    cells = netlist.write(sizing.path, tmp_path / "fine_vga.spice")
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner.name}\n{spice.models(corner.process)}.temp {corner.temp:g}\n"
                      f".param vdd={corner.vdd:g}\n.param vocm={corner.vocm:g}\n.param rload={corner.rload:g}\n")
    measured = {(setting, name): margin for setting, name, _, margin in headroom.run(fine_vga, header, cells, tmp_path, cells, root / DRIVE)}
    predicted = predict.predict(sizing, limits, source, corners=[corner.name], mismatch=False, layout=False).corners[corner.name].margins
    assert predicted.keys() == measured.keys()
    worst = max(measured, key=lambda key: abs(predicted[key] - measured[key]))
    assert abs(predicted[worst] - measured[worst]) <= HEADROOM_MV, (worst, predicted[worst], measured[worst])


def test_area_against_the_generator(root, prediction, capsys):
    cli.main(["layout", str(root / "designs/fine_vga.toml"), "--bbox"])
    line = next(line for line in capsys.readouterr().out.splitlines() if line.split()[0] == "fine_vga")
    width, height = float(line.split()[1]), float(line.split()[2])
    assert prediction.area_um2 == pytest.approx(width * height, abs=0.01)


class Shifted:
    """A unit whose threshold lies shift volts above the table's; a gate moved under the grid's 0 V,
    where the unit is off, is held there."""

    def __init__(self, device, shift):
        self.device, self.shift, self.curves, self.role = device, shift, device.curves, device.role

    def at(self, vgs, vds, vsb=0.0, quantities=tables.QUANTITIES):
        return self.device.at(max(vgs - self.shift, 0.0), vds, vsb, quantities)

    def current(self, vgs, vds, vsb=0.0):
        return self.at(vgs, vds, vsb, ("id",))["id"]

    def top(self, axis):
        return self.device.top(axis)


def solved_gains(model, group, shift):
    """Gains in dB of every setting with every unit of one group shifted, the DC point solved again."""
    model.units = {**model.units, group: Shifted(model.unit, shift)}
    try:
        return np.array([model._setting(setting).gain_db for setting in range(fine_vga.SETTINGS)])
    finally:
        model.units = {name: model.unit for name in model.units}


@pytest.mark.parametrize("group", ["mc0", "mc2", "m1", "m2"])
def test_gain_sensitivities_against_a_solved_shift(hand, limits, source, cases, group):
    """The linearised gains against the model itself solved again with one group's units shifted by
    +/- 2 mV, within 5% of the largest and 0.01 dB/V at every setting, so a lost source node, a factor of 2 or a
    flipped sign shows."""
    corner = limits.corner("ss_low_cold")
    model = equations.Half(hand, corner, source)
    names, _ = equations.variables(hand, pelgrom.load(cases / "pelgrom_test.json"))
    rows = equations.relative_gains(model, names, "p")
    linear = predict.DB * rows[:, names.index(("p", group, "vt"))] * model.counts[group]
    solved = (solved_gains(model, group, 0.002) - solved_gains(model, group, -0.002)) / 0.004
    assert np.abs(linear - solved).max() <= 0.05 * np.abs(solved).max() + 0.01, (linear, solved)
    assert np.sign(linear[-1]) == np.sign(solved[-1])


def test_step_sensitivity_against_an_ngspice_gate_offset(root, hand, limits, source, cases, tmp_path):
    """Branch 0's units of the positive half with their gates 4 mV below g, as a threshold 4 mV higher,
    in two gain runs of the schematic at tt_low_cold: step 0 moves as the prediction's sensitivity says,
    within 10%."""
    corner = limits.corner("tt_low_cold")
    names, _ = equations.variables(hand, pelgrom.load(cases / "pelgrom_test.json"))
    model = equations.Half(hand, corner, source)
    rows = sum(equations.relative_gains(model, names, side) for side in fine_vga.HALVES) / 2
    index = names.index(("p", "mc0", "vt"))
    predicted = predict.DB * (rows[0, index] - rows[1, index]) * hand.branches[0] * 0.008
    text = (root / "netlist/fine_vga.spice").read_text()
    body = (root / DRIVE).read_text().split("\n", 1)[1]
    steps = {}
    for offset in (0.004, -0.004):
        shifted = re.sub(r"(?m)^(xmc0p_\d+) gp gp ", r"\1 gp gshift ", text).replace(
            ".ends fine_vga_branches", f"vshift gp gshift {offset}\n.ends fine_vga_branches")
        cell = tmp_path / f"shifted_{offset}.spice"
        cell.write_text(shifted)
        deck = (f"* gain bench, branch 0 of the positive half offset\n{spice.models(corner.process)}.temp {corner.temp:g}\n"
                f".param vdd={corner.vdd:g} vocm={corner.vocm:g} rload={corner.rload:g}\n.include {cell}\n{body}")
        steps[offset] = spice.values(spice.run(deck, tmp_path / f"run_{offset}"))["step_db"][0]
    measured = steps[0.004] - steps[-0.004]
    assert measured < 0
    assert predicted == pytest.approx(measured, rel=0.1)


def test_gain_sigma_grows_with_the_units_that_set_it(hand, limits, source, cases):
    """The setting-0 gain is M2 over M1 and MB's gds: its variance is the sum of the two groups' shares,
    each group's threshold sigma times its sensitivity."""
    fit = pelgrom.load(cases / "pelgrom_test.json")
    corner = limits.corner("ss_low_cold")
    result = predict.predict(hand, limits, source, cases / "pelgrom_test.json", corners=[corner.name], layout=False).corners[corner.name]
    names, variances = equations.variables(hand, fit)
    rows = predict.DB * sum(equations.relative_gains(result.model, names, side) for side in fine_vga.HALVES) / 2
    share = sum(rows[0, k] ** 2 * variances[k] for k, name in enumerate(names) if name[1] in ("m1", "m2"))
    assert math.sqrt(result.gain_covariance[0, 0]) == pytest.approx(math.sqrt(share), rel=0.1)
    assert result.covariance.shape == (fine_vga.STEPS, fine_vga.STEPS)
    difference = np.eye(fine_vga.SETTINGS)[:-1] - np.eye(fine_vga.SETTINGS)[1:]
    assert np.allclose(result.covariance, difference @ result.gain_covariance @ difference.T)
    sigma = np.sqrt(np.diag(result.covariance))
    correlation = result.covariance / np.outer(sigma, sigma)
    assert np.linalg.eigvalsh(result.covariance).min() > 0
    assert np.abs(correlation - np.eye(fine_vga.STEPS)).max() > 0.01


@pytest.mark.parametrize("mean, held", [(2.299, 1.0), (2.301, 0.0), (1.701, 1.0), (1.699, 0.0)])
def test_yield_just_inside_and_past_the_band(mean, held):
    means = [2.0, 2.0, mean, 2.0, 2.0]
    assert predict.step_yield(means, np.eye(5) * 1e-12, 2.0, 0.3) == held


def test_yield_of_a_known_spread():
    covariance = np.diag([0.1 ** 2, 1e-8, 1e-8, 1e-8, 1e-8])
    found = predict.step_yield([2.0] * 5, covariance, 2.0, 0.3)
    assert found == pytest.approx(math.erf(2 / math.sqrt(2)), abs=0.003)
    assert predict.step_yield([2.0] * 5, covariance, 2.0, 0.3) == found


def test_bad_inputs_fail_naming_the_file(root, cases, source, tmp_path, capsys):
    tables_used = ["--tables", str(source.main.folder), "--design-tables", str(source.design.folder)]
    arguments = tables_used + ["--pelgrom", str(cases / "pelgrom_test.json")]
    design_file = str(root / "designs/fine_vga.toml")
    limits_text = (root / fine_vga.LIMITS).read_text()
    off = tmp_path / "off.toml"
    off.write_text(limits_text.replace("temp = 125", "temp = 85", 1))
    nokit = tmp_path / "nokit.toml"
    nokit.write_text(limits_text.replace('process = "tt"', 'process = "nokit"', 1))
    cases_run = [
        (["predict", str(tmp_path / "none.toml")] + arguments, "none.toml: cannot read the design file"),
        (["predict", str(cases / "garbled_design.toml")] + arguments, "garbled_design.toml: not a valid TOML design file"),
        (["predict", design_file, "--tables", str(tmp_path), "--design-tables", str(source.design.folder)],
         f"{tmp_path}/nfet_tt_27.npz: no table there"),
        (["predict", design_file, "--limits", str(off)] + arguments, "off.toml: corner tt_low_hot: 85 C is not a temperature of the tables"),
        (["predict", design_file, "--limits", str(nokit)] + arguments, "nokit.toml: corner tt: process 'nokit' is not one of the tables'"),
        (["predict", design_file] + tables_used + ["--pelgrom", str(tmp_path / "none.json")], "none.json: no Pelgrom fit"),
        (["check-worst-step", design_file, "--sweep", str(tmp_path / "none.csv"), "--schematic", str(root / fine_vga.SCHEMATIC)] + tables_used,
         "none.csv: cannot read"),
    ]
    for argv, message in cases_run:
        if argv[0] == "predict" and "--limits" not in argv:
            argv = argv + ["--limits", str(root / fine_vga.LIMITS)]
        assert cli.main(argv) == 1, argv
        assert message in capsys.readouterr().err, argv


def test_a_unit_off_the_grid_and_a_missing_design_geometry_fail(root, hand, limits, source, tmp_path):
    text = (root / "designs/fine_vga.toml").read_text()
    off = tmp_path / "off_grid.toml"
    off.write_text(re.sub(r"\[unit\]\nw = [\d.]+", "[unit]\nw = 1.5", text))
    with pytest.raises(predict.PredictError, match=rf"off_grid.toml: unit: w/l = 1.5/{hand.unit_l:g} um is off the tables' grid"):
        equations.Half(design.load(off), limits.corner("tt"), source)
    wide = tmp_path / "wide.toml"
    wide.write_text(re.sub(r"(?m)^unit_w = .*$", "unit_w = 1.013", text))
    with pytest.raises(predict.PredictError, match=r"switch of \w+: .*nfet_tt_27.npz holds no nfet of w/l = [\d.]+/0.15 um; make design-tables"):
        equations.Half(design.load(wide), limits.corner("tt"), source)


@pytest.mark.parametrize("corner_name", ["ss_low_hot", "ff_low_hot"])
def test_the_floating_source_of_an_off_branch_against_an_operating_point(root, hand, limits, source, tmp_path, corner_name):
    """At setting 0 every branch is off and its source floats; the model's solved source of branches
    0 and 4 against an ngspice operating point of the schematic, within 30 mV. The corners are hot
    because at 27 C and below the leakage is under 1 pA, and ngspice's gmin of 1 pS on the node takes
    as much, so the operating point there shows gmin rather than the devices."""
    corner = limits.corner(corner_name)
    model = equations.Half(hand, corner, source)
    vg = model.settings[0].vg
    body = (root / DRIVE).read_text().split("\n", 1)[1].split(".control")[0]
    deck = (f"* floating sources\n{spice.models(corner.process)}.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g} vocm={corner.vocm:g} rload={corner.rload:g}\n.include {root / 'netlist/fine_vga.spice'}\n"
            f"{body}.control\nop\nlet sc0 = v(xdut.xbranches.sc0p)\nlet sc4 = v(xdut.xbranches.sc4p)\nprint sc0 sc4\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path / "run"))
    for name, node in (("mc0", "sc0"), ("mc4", "sc4")):
        group = model.settings[0].groups[name]
        assert not group.conducting and group.vgs == pytest.approx(vg - group.drop)
        assert group.drop == pytest.approx(found[node][0], abs=0.03)
