import math
import re

import pytest

from bohgainstepsizer import design, spice
from bohgainstepsizer.blocks import coarse_gm
from bohgainstepsizer.blocks.coarse_gm import design as block_design

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LOAD, SOURCE = 1000.0, 500.0
AMPLITUDE = 0.05
IDEAL = {"gm": 0.35e-3, "gout": 6e-6, "pole": 1e9, "units2": 1, "units3": 2, "units4": 4, "cubic": 0, "square": 0, "rinput": 1e-3, "routput": 1e15}


def bench_deck(root, bench, cell, **changes):
    body = (root / coarse_gm.BENCHES / bench).read_text().split("\n", 1)[1]
    values = " ".join(f"{name}={value:.12g}" for name, value in {**IDEAL, **changes}.items())
    return (f"* bench on a stand-in\n.temp 27\n.param vdd=1.8 vicm=1.0 vocm=0.9 rload={LOAD:g} rsrc={SOURCE:g}\n"
            f".param {values}\n.include {cell}\n{body}")


def run(root, cases, folder, bench, **changes):
    return spice.values(spice.run(bench_deck(root, bench, cases / "ideal_coarse_gm.spice", **changes), folder))


def units(values):
    """The units that conduct at settings 0 to 3."""
    return [1, 1 + values["units2"], 1 + values["units2"] + values["units3"], 1 + values["units2"] + values["units3"] + values["units4"]]


def response(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def transconductance(values, setting, frequency=1e6):
    count = units(values)[setting]
    return values["gm"] * count / (1 + values["gout"] * count * LOAD) * response(frequency, values["pole"])


def steps(values):
    return [20 * math.log10(transconductance(values, s + 1) / transconductance(values, s)) for s in range(3)]


def with_steps(wanted):
    """Stand-in units whose ideal steps (no output conductance) are the wanted ones."""
    counts = [1.0]
    for step in wanted:
        counts.append(counts[-1] * 10 ** (step / 20))
    return {"gout": 0, "units2": counts[1] - counts[0], "units3": counts[2] - counts[1], "units4": counts[3] - counts[2]}


def test_gain_bench_on_the_ideal_stand_in(root, cases, tmp_path):
    found = run(root, cases, tmp_path, "gain.sp")
    assert found["step_db"] == pytest.approx(steps(IDEAL), abs=1e-4)
    assert found["gm0_ms"] == pytest.approx([transconductance(IDEAL, 0) * 1e3], rel=1e-4)
    edge = IDEAL["pole"] * math.sqrt(10 ** 0.3 * (1 + (1e6 / IDEAL["pole"]) ** 2) - 1) / 1e6
    assert found["bw_mhz"] == pytest.approx([edge] * 4, rel=0.005)
    assert found["idd_ma"] == pytest.approx([0.05 * count + 0.01 for count in units(IDEAL)], rel=1e-4)


def test_gain_bench_steps_follow_the_units(root, cases, tmp_path):
    """With a pole at 20 MHz, the level read at any other frequency than 1 MHz would differ."""
    changes = {**with_steps([6.5, 5.5, 6.1]), "pole": 20e6}
    values = {**IDEAL, **changes}
    found = run(root, cases, tmp_path, "gain.sp", **changes)
    assert found["step_db"] == pytest.approx([6.5, 5.5, 6.1], abs=1e-4)
    assert found["gm0_ms"] == pytest.approx([transconductance(values, 0) * 1e3], rel=1e-4)
    edge = 20 * math.sqrt(10 ** 0.3 * (1 + (1 / 20) ** 2) - 1)
    assert found["bw_mhz"] == pytest.approx([edge] * 4, rel=0.005)


def test_gain_bench_without_its_bias_cell_fails(root, cases, tmp_path):
    """The stand-in conducts only with vbp fed, as the block's loads need it."""
    deck = bench_deck(root, "gain.sp", cases / "ideal_coarse_gm.spice").replace("\nxbias vbp ib vddb vss coarse_gm_bias\n", "\n")
    assert "coarse_gm_bias" not in deck
    with pytest.raises(spice.SpiceError, match="g1m"):
        spice.values(spice.run(deck, tmp_path))


STEP_CASES = [(step, value, held) for step in range(3) for value, held in ((6.33, 0), (6.31, 1), (5.71, 0), (5.73, 1))]


@pytest.mark.parametrize("step, value, held", STEP_CASES)
def test_mc_bench_at_each_side_of_the_band(root, cases, tmp_path, step, value, held):
    wanted = [20 * math.log10(2)] * 3
    wanted[step] = value
    changes = with_steps(wanted)
    values = {**IDEAL, **changes}
    found = run(root, cases, tmp_path, "mc.sp", **changes)
    assert found["step_db"] == pytest.approx(wanted, abs=1e-4)
    assert found["steps_held"] == [held]
    assert found["worst_step_err_db"] == pytest.approx([abs(value - 6.02)], abs=1e-4)
    assert found["gm0_ms"] == pytest.approx([transconductance(values, 0) * 1e3], rel=1e-4)


def test_mc_bench_takes_the_worst_step_in_either_order(root, cases, tmp_path):
    """With a pole at 20 MHz, the level read at any other frequency than 1 MHz would differ."""
    for wanted in ([6.25, 6.1, 5.9], [6.0, 5.76, 6.1], [5.9, 6.1, 6.25]):
        changes = {**with_steps(wanted), "pole": 20e6}
        found = run(root, cases, tmp_path / "_".join(map(str, wanted)), "mc.sp", **changes)
        assert found["worst_step_err_db"] == pytest.approx([max(abs(step - 6.02) for step in wanted)], abs=1e-4)
        assert found["steps_held"] == [1]
        assert found["gm0_ms"] == pytest.approx([transconductance({**IDEAL, **changes}, 0) * 1e3], rel=1e-4)


@pytest.mark.parametrize("third, square", [(0.01, 0), (0.02, 0), (0.01, 2)])
def test_thd_bench_against_a_cubic(root, cases, tmp_path, third, square):
    """The square term is alike on both sides, so it cancels in the differential output; on one side alone it would
    give a second harmonic of -20 dB."""
    cubic = 4 * third / AMPLITUDE**2
    reached = cubic * (AMPLITUDE * response(10e6, IDEAL["pole"])) ** 2 / 4
    found = run(root, cases, tmp_path, "thd.sp", cubic=cubic, square=square)
    assert found["thd_db"] == pytest.approx([20 * math.log10(reached / (1 + 3 * reached))], abs=0.02)


def test_thd_bench_of_a_linear_stage_reads_no_distortion(root, cases, tmp_path):
    found = run(root, cases, tmp_path, "thd.sp")
    assert found["thd_db"][0] < -80


@pytest.mark.parametrize("rinput, routput, gout, pole", [(2000, 1e15, 6e-6, 1e9), (1e-3, 100, 6e-6, 1e9), (1e-3, 1e15, 200e-6, 1e9),
                                                       (1e-3, 100, 6e-6, 10e6)])
def test_noise_bench_against_its_sources(root, cases, tmp_path, rinput, routput, gout, pole):
    """The output's own noise doesn't pass the pole, so with the pole at 10 MHz it is referred by the transconductance there."""
    values = {**IDEAL, "rinput": rinput, "routput": routput, "gout": gout, "pole": pole}
    thermal = 4 * BOLTZMANN * KELVIN
    count = units(values)[3]
    division = 1 + gout * count * LOAD
    signal = transconductance(values, 3, 10e6)
    output = (signal**2 * thermal * (rinput + 2 * SOURCE) + 2 * thermal / routput / division**2
              + 2 * thermal * LOAD * (gout * count / division) ** 2)
    found = run(root, cases, tmp_path, "noise.sp", rinput=rinput, routput=routput, gout=gout, pole=pole)
    assert found["in_noise_nv"] == pytest.approx([math.sqrt(output) / signal * 1e9], rel=0.005)


@pytest.mark.parametrize("bench", ["gain.sp", "mc.sp", "thd.sp", "noise.sp"])
def test_a_bench_without_the_cell_fails(root, tmp_path, bench):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(spice.SpiceError, match="run.sp"):
        spice.run(bench_deck(root, bench, empty), tmp_path / "run")


@pytest.mark.parametrize("setting", range(4))
def test_each_code_sets_the_gate_lines_at_dc(root, tmp_path, setting):
    text = (root / coarse_gm.BENCHES / "gain.sp").read_text()
    drive = text.split("\n", 1)[1].split(".control")[0]
    levels = "".join(f"alter vc{line} dc = {1.8 if line <= setting else 0}\n" for line in (1, 2, 3))
    lines = ["vbn", "vbp", "vdd"] + [f"{kind}{group}" for kind in ("bn", "bp") for group in (2, 3, 4)]
    probes = "".join(f'let {name} = v({name if name in ("vbp", "vdd") else "xdut." + name})\necho "{name} = $&{name}"\n'
                     for name in lines)
    deck = (f"* gate lines at code {setting}\n{spice.models('tt')}.temp 27\n.param vdd=1.8 vicm=1.0 vocm=0.9 rload=1000 rsrc=500\n"
            f".include {root / coarse_gm.SCHEMATIC}\n{drive}.control\n{levels}op\n{probes}.endc\n.end\n")
    found = {name: value[0] for name, value in spice.values(spice.run(deck, tmp_path)).items()}
    assert 0.3 < found["vbn"] < 1.2 and 0.3 < found["vdd"] - found["vbp"] < 1.5 and found["vdd"] == pytest.approx(1.8)
    for line, group in zip((1, 2, 3), (2, 3, 4)):
        on = line <= setting
        assert found[f"bn{group}"] == pytest.approx(found["vbn"] if on else 0, abs=1e-3), f"bn{group} at code {setting}"
        assert found[f"bp{group}"] == pytest.approx(found["vbp"] if on else found["vdd"], abs=1e-3), f"bp{group} at code {setting}"
    assert coarse_gm.code(setting) == tuple(int(line <= setting) for line in (1, 2, 3))


LOADERS = [block_design.load, design.load]
BAD_DESIGNS = [
    ("coarse_gm_absent.toml", "cannot read the design file"),
    ("coarse_gm_garbled.toml", "not a valid TOML design file"),
    ("coarse_gm_no_load.toml", r"missing table \[load\]"),
    ("coarse_gm_one_tail.toml", "each unit.s tail and input device needs at least 2 instances"),
    ("coarse_gm_tail_ratio.toml", "tail_ua = 40 uA, but the reference mirrors 50 uA"),
    ("coarse_gm_odd_load.toml", "load instances = 3 is odd"),
]


@pytest.mark.parametrize("loader", LOADERS, ids=["block", "shared"])
@pytest.mark.parametrize("name, reason", BAD_DESIGNS)
def test_a_bad_design_file_fails_naming_it(cases, loader, name, reason):
    path = cases / name
    assert path.is_file() != (name == "coarse_gm_absent.toml")
    with pytest.raises(design.DesignError, match=rf"^{re.escape(str(path))}: {reason}"):
        loader(path)


def test_the_bad_designs_differ_from_the_hand_sizing_only_where_they_say(root, cases):
    base = (cases / "coarse_gm_hand_sizing.toml").read_text().split("\n", 1)[1]
    assert (cases / "coarse_gm_one_tail.toml").read_text() == base.replace("[tail]\nw = 20.0\nl = 2.0\ninstances = 2",
                                                                           "[tail]\nw = 20.0\nl = 2.0\ninstances = 1")
    assert (cases / "coarse_gm_tail_ratio.toml").read_text() == base.replace("tail_ua = 50.0", "tail_ua = 40.0")
    assert (cases / "coarse_gm_odd_load.toml").read_text() == base.replace("[load]\nw = 8.0\nl = 2.0\ninstances = 2",
                                                                            "[load]\nw = 8.0\nl = 2.0\ninstances = 3")
    assert (cases / "coarse_gm_no_load.toml").read_text() == base.replace("[load]\nw = 8.0\nl = 2.0\ninstances = 2\n\n", "")
