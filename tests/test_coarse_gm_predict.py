import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bohgainstepsizer import cli, design, netlist, pelgrom, predict, size, spice, tables, worst_step
from bohgainstepsizer.blocks import coarse_gm
from bohgainstepsizer.blocks.coarse_gm import equations

FAULT = "coarse_gm_ideal_steps"
CORNER = "ss_low_hot"
GM = 0.03
NODE_V = 0.01
MARGIN_MV = 10.0
SUPPLY = 0.02
BANDWIDTH = 0.05
HAND = 0.1
# a search space of the committed design's geometries and one more tail length, whose tables take seconds
SMALL_SPACE = {"TAIL_W": (20.0,), "TAIL_L": (2.0, 4.0), "INPUT_W": (4.0,), "INPUT_L": (0.5,), "LOAD_W": (4.0,), "LOAD_L": (2.0,),
               "REFERENCE_W": (16.0,), "REFERENCE_L": (4.0,)}


@pytest.fixture(scope="module")
def limits(root):
    return predict.load_limits(root / coarse_gm.LIMITS)


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / coarse_gm.DESIGN)


@pytest.fixture(scope="module")
def source(main_tables, coarse_gm_design_tables):
    """The main tables and the block's design tables of the committed design's own geometries."""
    return predict.Source(main_tables, coarse_gm_design_tables)


@pytest.fixture(scope="module")
def prediction(sizing, limits, source, cases):
    return predict.predict(sizing, limits, source, cases / "pelgrom_test.json")


def order(limits):
    return [corner.name for corner in limits.corners]


def bench_body(root):
    return (root / coarse_gm.BENCHES / "gain.sp").read_text().split("\n", 1)[1]


def header(corner):
    return (f"{spice.models(corner.process)}.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g} " + " ".join(f"{name}={value:g}" for name, value in corner.params) + "\n")


@pytest.fixture(scope="module")
def operating_point(root, limits, tmp_path_factory):
    """An ngspice operating point of the schematic in the gain bench's drive at setting 0."""
    corner = limits.corner(CORNER)
    drive = bench_body(root).split(".control")[0]
    probes = []
    for name, model in (("xpairs.xm1_0_0", "nfet"), ("xpairs.xm1_0_1", "nfet"), ("xtails.xm5_0_0", "nfet"), ("xloads.xm3_0_0", "pfet")):
        probe = f"@m.xdut.{name}.m{tables.DEVICES[model]}"
        label = name.split(".")[1]
        probes += [f"let {label}_gm = {probe}[gm]", f'echo "{label}_gm = $&{label}_gm"',
                   f"let {label}_margin = abs({probe}[vds]) - {probe}[vdsat]", f'echo "{label}_margin = $&{label}_margin"']
    deck = (f"* operating point of the coarse Gm at {corner.name}\n{header(corner)}.include {root / coarse_gm.SCHEMATIC}\n{drive}"
            ".control\nop\nlet tail = v(xdut.s0)\necho \"tail = $&tail\"\nlet out = v(outn)\necho \"out = $&out\"\n"
            + "\n".join(probes) + "\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path_factory.mktemp("op")))
    return {name: values[0] for name, values in found.items()}


def test_unit_against_an_operating_point(sizing, limits, source, operating_point):
    """One unit's transconductance, its tail node, the output level and three margins against ngspice."""
    stage = equations.Stage(sizing, limits.corner(CORNER), source)
    setting = stage.settings[0]
    measured = operating_point["xm1_0_0_gm"] + operating_point["xm1_0_1_gm"]
    assert setting.unit_gm == pytest.approx(measured, rel=GM)
    assert setting.tail == pytest.approx(operating_point["tail"], abs=NODE_V)
    assert setting.vout == pytest.approx(operating_point["out"], abs=NODE_V)
    for role, label in (("m5", "xm5_0_0"), ("m1", "xm1_0_0"), ("m3", "xm3_0_0")):
        assert setting.groups[role].margin * 1e3 == pytest.approx(operating_point[f"{label}_margin"] * 1e3, abs=MARGIN_MV), role


@pytest.fixture(scope="module")
def gain_bench(root, limits, tmp_path_factory):
    corner = limits.corner("fs_low_cold")
    deck = f"* gain bench at {corner.name}\n{header(corner)}.include {root / coarse_gm.SCHEMATIC}\n{bench_body(root)}"
    return spice.values(spice.run(deck, tmp_path_factory.mktemp("gain")))


def test_supply_and_unwired_bandwidth_against_the_gain_bench(sizing, limits, source, gain_bench):
    """The supply of every setting, and the bandwidth of setting 3, which sets the row, without the wiring
    allowance against the schematic."""
    stage = equations.Stage(sizing, limits.corner("fs_low_cold"), source, wiring=0.0)
    assert [setting.supply * 1e3 for setting in stage.settings] == pytest.approx(gain_bench["idd_ma"], rel=SUPPLY)
    assert stage.settings[3].bandwidth / 1e6 == pytest.approx(gain_bench["bw_mhz"][3], rel=BANDWIDTH)
    assert stage.settings[0].gain * 1e3 == pytest.approx(gain_bench["gm0_ms"][0], rel=GM)


def test_the_recorded_sweep_agrees_with_the_prediction(root, sizing, limits, source):
    found = predict.predict(sizing, limits, source, mismatch=False, layout=False)
    swept = worst_step.read_record(root / coarse_gm.WORST_STEP_RECORD, sizing, root / coarse_gm.SCHEMATIC, order(limits))
    rows, mine, theirs, problems = worst_step.compare(coarse_gm, predict.deviations(found), swept, order(limits))
    assert len(rows) == 21 * coarse_gm.STEPS and not problems
    assert mine[:2] == theirs[:2] == ("ff_low_cold", 2)
    assert all(-0.14 < row[3] < -0.015 for row in rows)


def copy_tool(root, folder, fault=None):
    for part in ("bohgainstepsizer", "designs", "netlist", "benches"):
        shutil.copytree(root / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    shutil.copy(root / coarse_gm.LIMITS, folder / coarse_gm.LIMITS)
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(root / "tests/faults" / f"{fault}.patch")],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_check(folder, root, source):
    return subprocess.run([sys.executable, "-m", "bohgainstepsizer.cli", "check-worst-step", str(coarse_gm.DESIGN),
                           "--sweep", str(root / coarse_gm.WORST_STEP_RECORD), "--tables", str(source.main.folder),
                           "--design-tables", str(source.design.folder)],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(folder)})


def test_the_unpatched_copy_passes(root, source, tmp_path):
    done = run_check(copy_tool(root, tmp_path), root, source)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "worst-step check passes" in done.stdout


def test_the_ideal_steps_fail_the_check(root, source, tmp_path):
    assert (root / "tests/faults" / f"{FAULT}.patch").read_text().startswith("deliberate test bug")
    done = run_check(copy_tool(root, tmp_path, FAULT), root, source)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "worst-step check fails" in done.stdout
    assert "the swept worst ff_low_cold step 2 (-0.1318 dB)" in done.stdout
    assert int(done.stdout.rsplit("fails: ", 1)[1].split()[0]) > 21


def sweep_of(deviations):
    return {name: [coarse_gm.TARGET_DB + value for value in values] for name, values in deviations.items()}


@pytest.mark.parametrize("swept, apart, held", [
    (-0.1, 0.0249, True), (-0.1, 0.0251, False),
    (-0.02, 0.0099, True), (-0.02, -0.0101, False),
])
def test_agreement_just_inside_and_past_each_limit(swept, apart, held):
    theirs = {"tt": [0.0, 0.0, swept]}
    mine = {"tt": [0.0, 0.0, swept + apart]}
    rows, _, _, problems = worst_step.compare(coarse_gm, mine, sweep_of(theirs), ["tt"])
    assert rows[2][5] is held and bool(problems) is not held


def test_a_worst_on_another_step_fails(limits):
    names = order(limits)
    theirs = {name: [-0.02, -0.04, -0.08] for name in names}
    theirs["ff_low_cold"] = [-0.02, -0.099, -0.1]
    mine = {name: list(values) for name, values in theirs.items()}
    mine["ff_low_cold"] = [-0.02, -0.101, -0.099]
    _, _, _, problems = worst_step.compare(coarse_gm, mine, sweep_of(theirs), names)
    assert problems == ["the predicted worst is ff_low_cold step 1 (-0.1010 dB), the swept worst ff_low_cold step 2 (-0.1000 dB)"]


def test_rising_steps_from_the_sweep_output():
    good = "\n".join(f"gain_db = {-80 + 6.0 * s}" for s in range(coarse_gm.SETTINGS))
    assert worst_step.steps_of(coarse_gm, good, "run.log") == pytest.approx([6.0] * coarse_gm.STEPS)
    with pytest.raises(worst_step.WorstStepError, match=f"run.log: ngspice printed {coarse_gm.SETTINGS - 1} gains"):
        worst_step.steps_of(coarse_gm, good.rsplit("\n", 1)[0], "run.log")


@pytest.mark.parametrize("row, worst", [("step", "ff_low_cold, step 2"), ("headroom", f"{CORNER}, xtails/xm5_0_0 at setting 3"),
                                        ("gm0", CORNER), ("supply", "ff_high_hot, setting 3")])
def test_each_row_just_past_its_limit_fails_at_its_worst(prediction, row, worst):
    """The report's worst of a row, with the row's limit moved just inside it and just past it."""
    spec = next(spec for spec in prediction.limits.specs if spec["name"] == row)
    values = predict.row_values(prediction, spec)
    value, where = min(values, key=lambda item: predict.slack(spec, item[0]))
    assert where == worst
    bound = "max" if "max" in spec and "min" not in spec else "min"
    for nudge, held in ((1e-6, True), (-1e-6, False)):
        moved = {key: item for key, item in spec.items() if key not in ("min", "max")}
        moved[bound] = value + nudge if bound == "max" else value - nudge
        assert min(values, key=lambda item: predict.slack(moved, item[0])) == (value, where)
        assert (predict.slack(moved, value) >= 0) is held


def test_step_sigma_against_a_hand_calculation(sizing, limits, source, cases):
    """Step 0 compares unit 1 with unit 0. Each unit's transconductance moves by a = dln(gm)/dln(I) of its
    input device times its tail's relative current, gm/ID of the tail times the tail's threshold shift, so
    sigma(step 0) = 8.69 dB x a x (gm/ID) x sigma(VT) / sqrt(2); the input devices and the loads add little."""
    fit = pelgrom.load(cases / "pelgrom_test.json")
    corner = limits.corner(CORNER)
    result = predict.predict(sizing, limits, source, cases / "pelgrom_test.json", corners=[corner.name], layout=False).corners[corner.name]
    stage, setting = result.model, result.model.settings[0]
    pair, tail = setting.groups["m1"], setting.groups["m5"]
    step = 0.005
    up, down = (stage.pair.at(pair.vgs + delta, pair.vds, pair.vsb, ("gm", "id")) for delta in (step, -step))
    slope = math.log(up["gm"] / down["gm"]) / math.log(up["id"] / down["id"])
    threshold = pelgrom.sigma_vt("nfet", sizing.tail.w, sizing.tail.l, fit["nfet"].a_vt) / 1e3 / math.sqrt(sizing.tail.instances)
    hand = predict.DB * slope * tail.unit["gm"] / tail.unit["id"] * threshold / math.sqrt(2)
    assert 0.3 < slope < 0.9
    assert math.sqrt(result.covariance[0, 0]) == pytest.approx(hand, rel=HAND)
    assert result.covariance.shape == (coarse_gm.STEPS, coarse_gm.STEPS)
    assert np.linalg.eigvalsh(result.covariance).min() > 0
    assert coarse_gm.spread(result.gain_covariance[0, 0]) == pytest.approx(math.sqrt(result.gain_covariance[0, 0]) / predict.DB)


def test_every_variable_has_a_share_of_setting_3(sizing, limits, source, cases):
    """Every unit is on at setting 3, so every threshold of the units and of MR, MB and MD moves its
    transconductance; at setting 0 only unit 0 and the bias do."""
    fit = pelgrom.load(cases / "pelgrom_test.json")
    stage = equations.Stage(sizing, limits.corner(CORNER), source)
    names, variances = equations.variables(sizing, fit)
    rows = equations.relative_gains(stage, names)
    thresholds = [k for k, name in enumerate(names) if name[2] == "vt"]
    assert np.all(np.abs(rows[3, thresholds]) > 0)
    off = [k for k, name in enumerate(names) if name[1] is not None and name[1] > 0]
    assert np.all(rows[0, off] == 0)
    tail = names.index(("m5", 0, "vt"))
    assert rows[0, tail] < 0 and rows[3, tail] == pytest.approx(rows[0, tail] / 8, rel=0.05)


def test_missing_and_garbled_inputs_fail_naming_the_file(root, cases, source, tmp_path, capsys):
    tables_used = ["--tables", str(source.main.folder), "--design-tables", str(source.design.folder)]
    arguments = tables_used + ["--pelgrom", str(cases / "pelgrom_test.json")]
    design_file = str(root / coarse_gm.DESIGN)
    record = (root / coarse_gm.WORST_STEP_RECORD).read_text()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(record.replace("\ntt,", "\ntt,x", 1))
    empty = tmp_path / "empty"
    empty.mkdir()
    runs = [
        (["predict", str(cases / "coarse_gm_garbled.toml")] + arguments, "coarse_gm_garbled.toml: not a valid TOML design file"),
        (["predict", design_file, "--tables", str(source.main.folder), "--design-tables", str(empty), "--pelgrom",
          str(cases / "pelgrom_test.json")], f"{empty}/coarse_gm/nfet_tt_27.npz: no table there; make design-tables BLOCK=coarse_gm"),
        (["predict", design_file] + tables_used + ["--pelgrom", str(tmp_path / "none.json")], "none.json: no Pelgrom fit"),
        (["check-worst-step", design_file, "--sweep", str(garbled), "--schematic", str(root / coarse_gm.SCHEMATIC)] + tables_used,
         "garbled.csv: row 2 holds a step that is not a number"),
        (["check-worst-step", design_file, "--sweep", str(tmp_path / "none.csv"), "--schematic", str(root / coarse_gm.SCHEMATIC)]
         + tables_used, "none.csv: cannot read"),
        (["design-tables", str(cases / "coarse_gm_garbled.toml"), "--block", "coarse_gm", "-o", str(tmp_path)],
         "coarse_gm_garbled.toml: not a valid TOML design file"),
    ]
    for argv, message in runs:
        assert cli.main(argv) == 1, argv
        assert message in capsys.readouterr().err, argv


def test_design_geometries_are_those_off_the_grid(sizing):
    found = equations.design_geometries([sizing])
    assert found == {"nfet": [(4.0, 0.5), (20.0, 2.0)], "pfet": [(4.0, 2.0), (8.0, 2.0), (16.0, 4.0)]}
    assert coarse_gm.space.design_geometries is equations.design_geometries


def test_step_sensitivity_against_an_ngspice_gate_offset(root, sizing, limits, source, cases, tmp_path):
    """Unit 1's tail gates 2 mV below bn2, as a threshold 2 mV higher, in two gain runs of the schematic at
    tt_low_cold: step 0 moves as the prediction's sensitivity says, within 10%."""
    corner = limits.corner("tt_low_cold")
    names, _ = equations.variables(sizing, pelgrom.load(cases / "pelgrom_test.json"))
    rows = equations.relative_gains(equations.Stage(sizing, corner, source), names)
    index = names.index(("m5", 1, "vt"))
    predicted = predict.DB * (rows[1, index] - rows[0, index]) * 0.004
    text = (root / coarse_gm.SCHEMATIC).read_text()
    steps = {}
    for offset in (0.002, -0.002):
        shifted = text.replace("xm5_1_0 s1 bn2 ", "xm5_1_0 s1 bshift ").replace("xm5_1_1 s1 bn2 ", "xm5_1_1 s1 bshift ").replace(
            ".ends coarse_gm_tails", f"vshift bn2 bshift {offset}\n.ends coarse_gm_tails")
        assert shifted.count("bshift") == 3
        cell = tmp_path / f"shifted_{offset}.spice"
        cell.write_text(shifted)
        deck = f"* gain bench, unit 1's tail offset\n{header(corner)}.include {cell}\n{bench_body(root)}"
        steps[offset] = spice.values(spice.run(deck, tmp_path / f"run_{offset}"))["step_db"][0]
    measured = steps[0.002] - steps[-0.002]
    assert measured < 0
    assert predicted == pytest.approx(measured, rel=0.1), (predicted, measured)


def test_the_design_tables_go_to_the_block_folder_on_its_axes(sizing, tmp_path, monkeypatch):
    for name, value in SMALL_SPACE.items():
        monkeypatch.setattr(coarse_gm.space, name, value)
    written = size.build_tables(coarse_gm.space, [sizing], tmp_path, processes=("tt",), temperatures=(27,), parallel=2)
    assert sorted(path.name for path in written) == ["nfet_tt_27.npz", "pfet_tt_27.npz"]
    for path in written:
        assert path.parent == tmp_path / "coarse_gm"
        device = path.name.split("_")[0]
        table = predict.Tables(tmp_path / "coarse_gm")(device, predict.Corner("tt", "tt", 1.8, 27))
        assert table.geometries == size.table_geometries(coarse_gm.space, [sizing])[device]
        assert set(equations.design_geometries([sizing])[device]) <= set(table.geometries)
        assert set(coarse_gm.space.space_geometries()[device]) <= set(table.geometries)
        for axis, values in equations.AXES.items():
            assert np.array_equal(table.axes[axis], values)


def test_margins_are_those_of_every_signal_device_the_headroom_bench_judges(root, prediction):
    """The margins' keys against the devices that the headroom bench probes in the schematic, every setting."""
    flat = netlist.flatten((root / coarse_gm.SCHEMATIC).read_text(), coarse_gm.NAME, str(coarse_gm.SCHEMATIC))
    judged = {(setting, "/".join(device[0])) for device in flat for setting in range(coarse_gm.SETTINGS)
              if coarse_gm.signal("/".join(device[0]), setting) is None}
    for result in prediction.corners.values():
        assert set(result.margins) == judged
    reference = prediction.sizing.reference
    bias = reference.mr_units + reference.mb_units + reference.md_instances
    assert len(judged) == sum(bias + 10 * units for units in (1, 2, 4, 8))


def shift_gates(text, cell, devices, net, offset):
    """The schematic with the gates of some devices of one cell moved to a node offset volts from net, so that
    their threshold is offset volts higher: above net for a pfet, below it for an nfet."""
    head, rest = text.split(f".subckt {cell} ", 1)
    body, tail = rest.split(f".ends {cell}", 1)
    for device in devices:
        line = next(line for line in body.splitlines() if line.startswith(f"{device} "))
        parts = line.split()
        parts[2] = "gshift"
        body = body.replace(line, " ".join(parts))
    pfet = tables.DEVICES["pfet"] in body
    source = f"vshift gshift {net} {offset}" if pfet else f"vshift {net} gshift {offset}"
    return f"{head}.subckt {cell} {body}{source}\n.ends {cell}{tail}"


@pytest.mark.parametrize("name, cell, count, net", [
    ("mr", "coarse_gm_reference", lambda sizing: sizing.reference.mr_units, "iref"),
    ("md", "coarse_gm_tails", lambda sizing: sizing.reference.md_instances, "vbn"),
])
def test_gain_sensitivity_to_the_bias_against_ngspice(root, sizing, limits, source, cases, tmp_path, name, cell, count, net):
    """MR and MD set every tail and most of the setting-0 gain's variance: their thresholds 2 mV up and down in two
    gain runs of the schematic at ss_low_hot move gm0 as the prediction's sensitivity says, within 10%."""
    corner = limits.corner(CORNER)
    names, _ = equations.variables(sizing, pelgrom.load(cases / "pelgrom_test.json"))
    rows = equations.relative_gains(equations.Stage(sizing, corner, source), names)
    predicted = predict.DB * rows[0, names.index((name, None, "vt"))] * 0.004
    text = (root / coarse_gm.SCHEMATIC).read_text()
    levels = {}
    for offset in (0.002, -0.002):
        cell_file = tmp_path / f"shifted_{offset}.spice"
        cell_file.write_text(shift_gates(text, cell, [f"x{name}_{k}" for k in range(count(sizing))], net, offset))
        deck = f"* gain bench, {name} offset\n{header(corner)}.include {cell_file}\n{bench_body(root)}"
        levels[offset] = spice.values(spice.run(deck, tmp_path / f"run_{offset}"))["gm0_ms"][0]
    measured = predict.DB * math.log(levels[0.002] / levels[-0.002])
    assert predicted == pytest.approx(measured, rel=0.1), (predicted, measured)
