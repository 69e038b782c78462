import math
import tomllib

import pytest

from bohgainstepsizer import spice
from bohgainstepsizer.blocks import tia

BOLTZMANN = 1.380649e-23
REFERENCE = 10e-6
IDEAL = {"rt": 12e3, "rin": 200, "pole": 300e6, "damping": 1 / math.sqrt(2), "supply": 0.2e-3, "offset": 0, "cubic": 0,
         "outshift": 0.012, "inshift": -0.007, "outfollow": 1, "infollow": 1, "inputgm": 0.02, "cmpole": 2e6, "outdamping": 1,
         "indamping": 1, "railed": 0}


@pytest.fixture(scope="module")
def corner(root):
    limits = tomllib.loads((root / tia.LIMITS).read_text())
    [row] = [row for row in limits["corner"] if row["name"] == "tt"]
    return {"vdd": row["vdd"], "temp": row["temp"], **row["params"]}


def run(root, cases, corner, folder, bench, **changes):
    body = (root / tia.BENCHES / bench).read_text().split("\n", 1)[1]
    params = " ".join(f"{name}={value:.12g}" for name, value in corner.items() if name != "temp")
    values = " ".join(f"{name}={value:.12g}" for name, value in {**IDEAL, **changes}.items())
    deck = (f"* bench on a stand-in\n.temp {corner['temp']}\n.param {params}\n.param {values}\n"
            f".include {cases / 'ideal_tia.spice'}\n{body}")
    return spice.values(spice.run(deck, folder))


def transimpedance(values, corner, frequency):
    """The two poles, and csrc at each input against the half of rdiff at that side."""
    s = 2j * math.pi * frequency
    natural = 2 * math.pi * values["pole"]
    response = natural**2 / (s * s + 2 * values["damping"] * natural * s + natural**2)
    return values["rt"] * abs(response / (1 + s * values["rin"] * corner["csrc"]))


def sweep(count=20000):
    return [1e5 * 10 ** (5 * k / count) for k in range(count + 1)]


def bandwidth(values, corner):
    edge = transimpedance(values, corner, 1e6) * 10 ** (-3 / 20)
    frequencies = sweep()
    k = next(k for k, frequency in enumerate(frequencies) if frequency > 1e6 and transimpedance(values, corner, frequency) < edge)
    low, high = frequencies[k - 1], frequencies[k]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if transimpedance(values, corner, middle) > edge else (low, middle)
    return low


def peaking(values, corner):
    most = max(transimpedance(values, corner, frequency) for frequency in sweep())
    return 20 * math.log10(most / transimpedance(values, corner, 1e6))


def overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2)) if damping < 1 else 0


PEAKING = {"rt": 9e3, "rin": 500, "damping": 0.5, "outshift": -0.02, "inshift": 0.004, "supply": 0.45e-3}


@pytest.mark.parametrize("changes", [{}, PEAKING], ids=["flat", "peaking"])
def test_gain_bench_on_the_linear_stand_in(root, cases, corner, tmp_path, changes):
    """The input loop holds the inputs at vicm + inshift less idc over its transconductance, and the stand-in draws the
    bench's 10 uA reference from vdd besides its own supply current."""
    values = {**IDEAL, **changes}
    found = run(root, cases, corner, tmp_path, "gain.sp", **changes)
    currents = [corner["idc_least"], corner["idc_most"]]
    assert found["idd_ma"] == pytest.approx([(values["supply"] + REFERENCE) * 1e3] * 2, rel=1e-4)
    assert found["out_cm_err_mv"] == pytest.approx([values["outshift"] * 1e3] * 2, abs=1e-3)
    assert found["in_cm_err_mv"] == pytest.approx([(values["inshift"] - idc / values["inputgm"]) * 1e3 for idc in currents], abs=1e-3)
    assert found["zt_kohm"] == pytest.approx([transimpedance(values, corner, 1e6) / 1e3] * 2, rel=1e-4)
    assert found["bw_mhz"] == pytest.approx([bandwidth(values, corner) / 1e6] * 2, rel=0.002)
    assert found["peak_db"] == pytest.approx([peaking(values, corner)] * 2, abs=0.01)
    division = abs(1 + 2j * math.pi * 1e6 * values["rin"] * corner["csrc"])
    assert found["zin_ohm"] == pytest.approx([values["rin"] / division] * 4, rel=1e-4)


def test_peaking_of_half_damping_is_1_25_db(corner):
    assert peaking({**IDEAL, "damping": 0.5}, corner) == pytest.approx(-20 * math.log10(math.sqrt(0.75)), abs=0.005)


def test_gain_bench_without_a_band_edge_fails(root, cases, corner, tmp_path):
    """With the poles far above 10 GHz, the transimpedance never falls 3 dB below its value at 1 MHz in the sweep."""
    with pytest.raises(spice.SpiceError, match="f3db"):
        run(root, cases, corner, tmp_path, "gain.sp", pole=1e12, rin=10)


@pytest.mark.parametrize("outdamping, indamping", [(0.3, 0.6), (0.6, 0.3), (1, 1)])
def test_cmstep_bench_against_second_order_loops(root, cases, corner, tmp_path, outdamping, indamping):
    found = run(root, cases, corner, tmp_path, "cmstep.sp", outdamping=outdamping, indamping=indamping)
    assert found["overshoot_pct"] == pytest.approx([overshoot(outdamping), overshoot(indamping)] * 2, rel=0.005, abs=0.01)


def test_cmstep_bench_of_loops_that_ignore_their_references_fails(root, cases, corner, tmp_path):
    with pytest.raises(spice.SpiceError, match="the output common mode settled 0 V"):
        run(root, cases, corner, tmp_path, "cmstep.sp", outfollow=0, infollow=0)


@pytest.mark.parametrize("outfollow, infollow, which", [(-1, 1, "output"), (1, -1, "input"), (0.5, 1, "output")])
def test_cmstep_bench_of_a_loop_that_settles_away_from_its_step_fails(root, cases, corner, tmp_path, outfollow, infollow, which):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        run(root, cases, corner, tmp_path, "cmstep.sp", outfollow=outfollow, infollow=infollow, outdamping=0.3, indamping=0.3)
    assert f"the {which} common mode settled" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("railed", [0, 1])
def test_startup_bench(root, cases, corner, tmp_path, railed):
    """The railed stand-in holds its outputs at vdd and lets the bench's sinks pull its inputs to 0 V."""
    found = run(root, cases, corner, tmp_path, "startup.sp", railed=railed, outdamping=0.3, indamping=0.3)
    if railed:
        expected = [(corner["vdd"] - corner["vocm"]) * 1e3, -corner["vicm"] * 1e3]
    else:
        expected = [IDEAL["outshift"] * 1e3, (IDEAL["inshift"] - corner["idc_most"] / IDEAL["inputgm"]) * 1e3]
    assert found["cm_err_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("offset, held", [(0.0195, 1), (0.0205, 0), (-0.0195, 1), (-0.0205, 0)])
def test_mc_bench_at_each_side_of_the_edge(root, cases, corner, tmp_path, offset, held):
    found = run(root, cases, corner, tmp_path, "mc.sp", offset=offset)
    assert found["offset_mv"] == pytest.approx([offset * 1e3], abs=1e-3)
    assert found["offset_held"] == [held]
    assert found["zt_kohm"] == pytest.approx([transimpedance(IDEAL, corner, 1e6) / 1e3], rel=1e-4)


@pytest.mark.parametrize("third", [0.01, 0.02])
def test_thd_bench_against_a_cubic(root, cases, corner, tmp_path, third):
    """At 0.5 V peak, y + cubic y^3 gives a third harmonic of third = cubic 0.5^2 / 4 over a fundamental of 1 + 3 third."""
    found = run(root, cases, corner, tmp_path, "thd.sp", cubic=4 * third / 0.5**2)
    assert found["thd_db"] == pytest.approx([20 * math.log10(third / (1 + 3 * third))], abs=0.02)
    assert found["out_peak_v"] == pytest.approx([0.5 * (1 + 3 * third)], rel=1e-3)


def test_thd_bench_of_a_linear_stand_in_reads_no_distortion(root, cases, corner, tmp_path):
    found = run(root, cases, corner, tmp_path, "thd.sp")
    assert found["thd_db"][0] < -80
    assert found["out_peak_v"] == pytest.approx([0.5], rel=1e-3)


@pytest.mark.parametrize("rin, pole", [(200, 300e6), (800, 300e6), (200, 10e6)])
def test_noise_bench_against_the_input_resistor(root, cases, corner, tmp_path, rin, pole):
    """rdiff's own noise current flows across the inputs as a signal does, and the bench's unit signal, 0.5 A out of inp
    and into inn, is such a current of 0.5 A, so rdiff refers to twice its noise current. The output noise and the
    transimpedance pass the same poles, so the figure doesn't depend on them."""
    kelvin = 273.15 + corner["temp"]
    expected = 2 * math.sqrt(4 * BOLTZMANN * kelvin / (2 * rin)) * 1e12
    found = run(root, cases, corner, tmp_path, "noise.sp", rin=rin, pole=pole)
    assert found["in_noise_pa"] == pytest.approx([expected], rel=0.002)
