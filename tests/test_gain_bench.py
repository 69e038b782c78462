import math

import pytest

from bohgainstepsizer import spice

COUNTS = [3, 4, 5, 6, 8, 10]


def bench_deck(root, bench, cell, counts=COUNTS, cubic=0, rnoise=1e15):
    body = (root / "benches/fine_vga" / bench).read_text().split("\n", 1)[1]
    weights = " ".join(f"n{k}={n}" for k, n in enumerate(counts))
    return (f"* bench on a stand-in\n.param vdd=1.8 vocm=0.9 rload=50 {weights} cubic={cubic} rnoise={rnoise}\n"
            f".include {cell}\n{body}")


def ideal_steps(counts):
    cumulative = [12 + sum(counts[:s]) for s in range(7)]
    return [20 * math.log10(cumulative[s + 1] / cumulative[s]) for s in range(6)]


def test_gain_bench_on_the_ideal_stand_in(root, cases, tmp_path):
    found = spice.values(spice.run(bench_deck(root, "gain.sp", cases / "ideal_fine_vga.spice"), tmp_path))
    assert found["step_db"] == pytest.approx(ideal_steps(COUNTS), abs=1e-4)
    assert found["gain0_db"] == pytest.approx([0.0], abs=1e-4)
    assert found["bw_mhz"] == pytest.approx([500.0] * 7, rel=0.005)
    assert found["idd_ma"] == pytest.approx([0.1 + 0.01] * 7, rel=1e-4)


@pytest.mark.parametrize("counts, held", [
    ([3, 4, 5.74, 6, 8, 10], 1),
    ([3, 4, 5.78, 6, 8, 10], 0),
    ([3, 4, 5, 6, 9.05, 10], 1),
    ([3, 4, 5, 6, 9.15, 10], 0),
    ([3, 4, 5, 6, 8, 11.47], 1),
    ([3, 4, 5, 6, 8, 11.57], 0),
])
def test_mc_bench_at_each_side_of_the_band(root, cases, tmp_path, counts, held):
    found = spice.values(spice.run(bench_deck(root, "mc.sp", cases / "ideal_fine_vga.spice", counts), tmp_path))
    worst = max(abs(step - 2) for step in ideal_steps(counts))
    assert found["worst_step_err_db"] == pytest.approx([worst], abs=1e-4)
    assert found["steps_held"] == [held]
    assert found["step_db"] == pytest.approx(ideal_steps(counts), abs=1e-4)


@pytest.mark.parametrize("counts", [[2.5, 4, 5, 6, 8, 10], [3, 4, 5, 6, 7, 10], [3, 4, 5, 6, 8, 8]])
def test_mc_bench_worst_in_either_order(root, cases, tmp_path, counts):
    found = spice.values(spice.run(bench_deck(root, "mc.sp", cases / "ideal_fine_vga.spice", counts), tmp_path))
    errors = [abs(step - 2) for step in ideal_steps(counts)]
    assert found["worst_step_err_db"] == pytest.approx([max(errors)], abs=1e-4)


@pytest.mark.parametrize("third", [0.01, 0.02])
def test_thd_bench_against_a_cubic(root, cases, tmp_path, third):
    amplitude = 10e-6
    cubic = 4 * third / amplitude**2
    found = spice.values(spice.run(bench_deck(root, "thd.sp", cases / "ideal_fine_vga.spice", cubic=cubic), tmp_path))
    expected = 20 * math.log10(third / (1 + 3 * third))
    assert found["thd_db"] == pytest.approx([expected], abs=0.1)


def test_noise_bench_against_two_resistors(root, cases, tmp_path):
    resistance, load = 1000.0, 50.0
    kelvin = 300.15
    one = math.sqrt(4 * 1.380649e-23 * kelvin / (resistance + load))
    found = spice.values(spice.run(bench_deck(root, "noise.sp", cases / "ideal_fine_vga.spice", rnoise=resistance), tmp_path))
    assert found["out_noise_pa"] == pytest.approx([math.sqrt(2) * one * 1e12], rel=0.01)


def test_gain_bench_without_the_cell_fails(root, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(spice.SpiceError, match="run.sp"):
        spice.run(bench_deck(root, "gain.sp", empty), tmp_path / "run")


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
