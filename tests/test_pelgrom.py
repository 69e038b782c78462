import copy
import json
import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from bohgainstepsizer import cli, pelgrom, spice, tables

KIT = {"nfet": 3.356, "pfet": 5.856}
A_BETA = 0.02
GM_ID = 2.5
STDERR = 1 / math.sqrt(2 * (pelgrom.SAMPLES - 1))


def kit_law(device, w, l, a_vt):
    factor = (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999) if device == "nfet" else 1.0
    return a_vt * factor / math.sqrt(w * l)


def point(w, l, vt, beta):
    return {"w": w, "l": l, "sigma_vt_mv": vt, "stderr_vt_mv": vt * STDERR, "sigma_beta_pct": beta, "stderr_beta_pct": beta * STDERR,
            "vt_current_pct": GM_ID * vt / 10}


def synthetic(seed):
    """A fit of sample spreads of 200 normal draws at each grid point, drawn from the kit's law and,
    for the current factor, from A_beta = 0.02 % um."""
    generator = np.random.default_rng(seed)
    devices = {}
    for device in pelgrom.DEVICES:
        points = []
        for w, l in pelgrom.GEOMETRIES:
            vt, vt_error = pelgrom.spread(generator.normal(0, kit_law(device, w, l, KIT[device]), pelgrom.SAMPLES))
            beta, beta_error = pelgrom.spread(generator.normal(0, A_BETA / math.sqrt(w * l), pelgrom.SAMPLES))
            points.append({"w": w, "l": l, "sigma_vt_mv": vt, "stderr_vt_mv": vt_error, "sigma_beta_pct": beta, "stderr_beta_pct": beta_error,
                           "vt_current_pct": GM_ID * vt / 10})
        devices[device] = pelgrom.fit_device(device, points)
    return devices


def exact(factor=1.0):
    return {device: [point(w, l, factor * kit_law(device, w, l, KIT[device]), A_BETA / math.sqrt(w * l)) for w, l in pelgrom.GEOMETRIES]
            for device in pelgrom.DEVICES}


def refit(points):
    return {device: pelgrom.fit_device(device, device_points) for device, device_points in points.items()}


def test_the_law_functions():
    assert pelgrom.geometry_factor("nfet", 1, 1) == pytest.approx(1.056 * 1.21 * 1.055)
    assert pelgrom.sigma_vt("nfet", 0.5, 0.15, 3.356) == pytest.approx(kit_law("nfet", 0.5, 0.15, 3.356))
    assert pelgrom.sigma_vt("pfet", 2, 0.5, 5.856) == pytest.approx(5.856)
    assert pelgrom.sigma_beta(0.5, 2, 0.7) == pytest.approx(0.7)
    with pytest.raises(pelgrom.PelgromError, match="nokit"):
        pelgrom.geometry_factor("nokit", 1, 1)


def test_the_kits_law_passes_at_20_seeds():
    for seed in range(20):
        devices = synthetic(seed)
        assert pelgrom.check(devices) == [], seed
        for device in pelgrom.DEVICES:
            assert devices[device]["a_vt_mv_um"] == pytest.approx(KIT[device], rel=0.05)
            assert devices[device]["a_beta_pct_um"] == pytest.approx(A_BETA, rel=0.05)


def test_a_point_raised_half_again_fails():
    devices = synthetic(0)
    points = {device: [{key: entry[key] for key in ("w", "l", "sigma_vt_mv", "stderr_vt_mv", "sigma_beta_pct", "stderr_beta_pct", "vt_current_pct")}
                       for entry in devices[device]["points"]] for device in devices}
    raised = points["nfet"][4]
    assert (raised["w"], raised["l"]) == (1.0, 0.15)
    raised["sigma_vt_mv"] *= 1.5
    raised["stderr_vt_mv"] *= 1.5
    problems = pelgrom.check(refit(points))
    assert problems and all(problem.startswith("nfet W/L 1/0.15 um: sigma(VT)") for problem in problems)


def test_the_width_law_is_told_apart(monkeypatch):
    monkeypatch.setattr(pelgrom, "sigma_vt", lambda device, w, l, a_vt: a_vt * pelgrom.geometry_factor(device, w, l) / w)
    devices = synthetic(0)
    for device, result in devices.items():
        worst = max(max(p["sigma_vt_mv"] / p["fit_vt_mv"], p["fit_vt_mv"] / p["sigma_vt_mv"]) for p in result["points"])
        assert worst > 1.5, device
        assert max(abs(pelgrom.miss(p, "vt")) for p in result["points"]) > pelgrom.LIMIT_STDERR
    assert any("sigma(VT)" in problem for problem in pelgrom.check(devices))


def test_a_point_just_past_four_standard_errors_fails():
    points = exact()

    def off(value):
        trial = copy.deepcopy(points)
        trial["nfet"][0].update(point(0.5, 0.15, value, trial["nfet"][0]["sigma_beta_pct"]))
        return pelgrom.miss(pelgrom.fit_device("nfet", trial["nfet"])["points"][0], "vt")

    start = points["nfet"][0]["sigma_vt_mv"]
    edge = brentq(lambda value: off(value) - pelgrom.LIMIT_STDERR, start, 2 * start, xtol=1e-12)
    for value, failing in ((edge * (1 + 1e-6), True), (edge * (1 - 1e-6), False)):
        trial = copy.deepcopy(points)
        trial["nfet"][0].update(point(0.5, 0.15, value, trial["nfet"][0]["sigma_beta_pct"]))
        problems = pelgrom.check(refit(trial))
        assert bool(problems) == failing
        assert all("nfet W/L 0.5/0.15 um: sigma(VT)" in problem and "+4.00 standard errors" in problem for problem in problems)


def test_a_current_factor_just_past_its_share_fails():
    points = exact()
    edge = pelgrom.LIMIT_BETA_SHARE * points["pfet"][4]["vt_current_pct"]
    for value, failing in ((edge * (1 + 1e-6), True), (edge * (1 - 1e-6), False)):
        trial = copy.deepcopy(points)
        trial["pfet"][4]["sigma_beta_pct"] = value
        problems = pelgrom.check(refit(trial))
        assert bool(problems) == failing
        assert all(problem.startswith("pfet W/L 1/0.15 um: sigma(beta)/beta") and "5.00% of the threshold" in problem for problem in problems)
    del points["nfet"][0]["vt_current_pct"]
    with pytest.raises(pelgrom.PelgromError, match="no threshold share"):
        pelgrom.check(refit(points))


def test_an_a_vt_just_past_ten_percent_fails():
    problems = pelgrom.check(refit(exact(1.1 * (1 + 1e-4))))
    assert len(problems) == 2 and all("A_VT" in problem and "+10.0% from the kit's" in problem for problem in problems)
    assert pelgrom.check(refit(exact(1.1 * (1 - 1e-4)))) == []


def test_missing_or_garbled_monte_carlo_output(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match=re.escape(f"{tmp_path / 'run.raw'}: no Monte Carlo output")):
        pelgrom.read(tmp_path / "run.raw", "nfet")
    (tmp_path / "run.raw").write_bytes(b"Title: garbled\nNo. Variables: banana\n\x00\x01")
    with pytest.raises(pelgrom.PelgromError, match=re.escape(f"{tmp_path / 'run.raw'}: not a readable raw file")):
        pelgrom.read(tmp_path / "run.raw", "nfet")


def test_load_reads_a_fit_and_names_a_bad_file(tmp_path):
    path = tmp_path / "pelgrom.json"
    devices = {device: {"a_vt_mv_um": KIT[device], "a_beta_pct_um": 0.5, "points": []} for device in pelgrom.DEVICES}
    path.write_text(json.dumps({"kit": "sky130", "format": 1, "samples": 200, "devices": devices}))
    assert pelgrom.load(path) == {"nfet": (3.356, 0.5), "pfet": (5.856, 0.5)}
    assert pelgrom.load(path)["pfet"].a_vt == 5.856
    with pytest.raises(pelgrom.PelgromError, match=re.escape(f"{tmp_path / 'missing.json'}: no Pelgrom fit")):
        pelgrom.load(tmp_path / "missing.json")
    for text in ('{"kit": "sky130", "format": 1, "devi', json.dumps({"kit": "sky130", "format": 1, "devices": {"nfet": devices["nfet"]}}),
                 json.dumps({"kit": "nokit", "format": 1, "devices": devices})):
        path.write_text(text)
        with pytest.raises(pelgrom.PelgromError, match="^" + re.escape(f"{path}: ")):
            pelgrom.load(path)


def test_another_kit_fails(tmp_path, capsys):
    assert cli.main(["pelgrom", "-o", str(tmp_path / "pelgrom.json"), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "pelgrom.json").exists()


def test_a_tiny_deck_runs_parses_and_forces_the_current(tmp_path):
    """Four instances: the VGS read off the sweep equals that of a current source in each diode,
    in a second deck with the same seed and instance order and so the same draws."""
    job = ("nfet", 1.0, 0.15)
    found, failures = pelgrom.simulate(tmp_path, [job], count=4, parallel=1)
    assert failures == []
    run = tmp_path / "runs" / "nfet_1_0.15"
    assert ".option seed=105" in (run / "deck.sp").read_text() and "num_threads=1" in (run / ".spiceinit").read_text()
    arrays = found[job]
    assert np.unique(arrays["delvto"]).size == 4
    measured = pelgrom.measure(arrays, *job)
    assert all(math.isfinite(measured[key]) and measured[key] > 0 for key in ("sigma_vt_mv", "stderr_vt_mv", "sigma_beta_pct"))

    target = pelgrom.DENSITIES["nfet"] * 1.0 / 0.15
    lines = [f"* forced current\n.include {run / 'models.spice'}\n.option seed=105"]
    lines += [f"i{n} 0 d{n} {target}\nx{n} d{n} d{n} 0 0 {tables.DEVICES['nfet']} w=1 l=0.15" for n in range(1, 5)]
    lines += [".control\nop"] + [f"let vgs{n} = v(d{n})" for n in range(1, 5)]
    lines += ["print " + " ".join(f"vgs{n}" for n in range(1, 5)) + "\n.endc\n.end\n"]
    forced = spice.values(spice.run("\n".join(lines), tmp_path / "forced"))
    for number, row in enumerate(arrays["id"], 1):
        assert pelgrom.crossing(arrays["vgs"], row, target) == pytest.approx(forced[f"vgs{number}"][0], abs=1e-6)

    raw = (run / "run.raw").read_bytes()
    (run / "run.raw").write_bytes(raw[: len(raw) // 2])
    with pytest.raises(pelgrom.PelgromError, match=re.escape(f"{run / 'run.raw'}: ")):
        pelgrom.read(run / "run.raw", "nfet", count=4)
