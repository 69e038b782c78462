import json
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares
from spicelib import SimRunner

from . import files, spice, tables

KIT = tables.KIT
FORMAT = 1
PROCESS = "tt_mm"
TEMPERATURE = 27
SAMPLES = 200
DEVICES = ("nfet", "pfet")
GEOMETRIES = tables.GEOMETRIES
DENSITIES = {"nfet": 5e-6, "pfet": 2e-6}
VGS_FIXED = 1.8
STEP = 0.005
SEEDS = {"nfet": 100, "pfet": 200}
KIT_A_VT = {"nfet": 3.356, "pfet": 5.856}
LIMIT_STDERR = 4.0
LIMIT_A_VT = 0.10
LIMIT_BETA_SHARE = 0.05
QUANTITIES = (("vt", "mv", "sigma(VT)", "mV"), ("beta", "pct", "sigma(beta)/beta", "%"))


class PelgromError(Exception):
    pass


class Coefficients(NamedTuple):
    a_vt: float
    a_beta: float


def geometry_factor(device, w, l):
    """The kit's length, width and area factor of the threshold mismatch, W and L in um."""
    if device == "nfet":
        return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    if device == "pfet":
        return 1.0
    raise PelgromError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def sigma_vt(device, w, l, a_vt):
    """sigma(VT) in mV of one device of W x L um for A_VT in mV um."""
    return a_vt * geometry_factor(device, w, l) / np.sqrt(w * l)


def sigma_beta(w, l, a_beta):
    """sigma(beta)/beta in % of one device of W x L um for A_beta in % um."""
    return a_beta / np.sqrt(w * l)


def spread(samples):
    """The sample standard deviation and its standard error, sigma / sqrt(2 (n - 1)) for normal samples."""
    samples = np.asarray(samples, dtype=float)
    sigma = float(np.std(samples, ddof=1))
    return sigma, sigma / math.sqrt(2 * (samples.size - 1))


def seed(device, w, l):
    return SEEDS[device] + GEOMETRIES.index((w, l)) + 1


def stem(device, w, l):
    return f"{device}_{w:g}_{l:g}"


def deck(device, w, l, count=SAMPLES):
    """A DC sweep of one gate-drain node through a zero-volt sense source into each of count
    diode-connected instances, from 0 to 1.8 V in 5 mV steps."""
    sign = 1 if device == "nfet" else -1
    model = tables.DEVICES[device]
    lines = [f"* single-device Monte Carlo of {model}, W/L {w:g}/{l:g} um, {count} instances, {PROCESS}, {TEMPERATURE} C",
             ".include models.spice",
             f".option seed={seed(device, w, l)}",
             f".temp {TEMPERATURE}",
             "vg g 0 0"]
    for number in range(1, count + 1):
        lines += [f"vs{number} g d{number} 0", f"x{number} d{number} d{number} 0 0 {model} w={w:g} l={l:g}"]
    lines.append(".save v(g)")
    for number in range(1, count + 1):
        probe = f"@m.x{number}.m{model}"
        lines.append(f".save i(vs{number}) {probe}[gm] {probe}[gds] {probe}[delvto]")
    lines += [f".dc vg 0 {sign * VGS_FIXED:g} {sign * STEP:g}", ".end", ""]
    return "\n".join(lines)


def sweep():
    return np.round(np.arange(round(VGS_FIXED / STEP) + 1) * STEP, 6)


def read(raw, device, count=SAMPLES):
    """{vgs: [point], id, gm, gds: [instance, point], delvto: [instance]} from a deck's raw file, as
    magnitudes; a pfet's sense current is negative and is checked to be so."""
    raw = Path(raw)
    if not raw.is_file():
        raise PelgromError(f"{raw}: no Monte Carlo output")
    model = tables.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    axis = sweep()
    try:
        data, traces = tables.raw_traces(raw)
        if not traces:
            raise PelgromError(f"{raw}: not a readable raw file (no traces)")

        def wave(key):
            if key not in traces:
                raise PelgromError(f"{raw}: no trace {key}")
            values = np.asarray(data.get_trace(traces[key]).get_wave(), dtype=float)
            if values.size != axis.size:
                raise PelgromError(f"{raw}: {values.size} points of {key}, {axis.size} expected")
            if not np.all(np.isfinite(values)):
                raise PelgromError(f"{raw}: {key} has values that are not finite")
            return values

        if not np.allclose(wave("v(g)"), sign * axis, rtol=0, atol=1e-9):
            raise PelgromError(f"{raw}: v(g) does not follow the sweep of 0 to {sign * VGS_FIXED:g} V in {STEP * 1e3:g} mV steps")
        found = {"vgs": axis, "id": [], "gm": [], "gds": [], "delvto": []}
        for number in range(1, count + 1):
            probe = f"@m.x{number}.m{model}"
            current = sign * wave(f"i(vs{number})")
            gm, gds = wave(f"{probe}[gm]"), wave(f"{probe}[gds]")
            if current[-1] <= 0 or gm[-1] <= 0 or gds[-1] <= 0:
                raise PelgromError(f"{raw}: the current, gm or gds of x{number} is not positive with the device on, so the signs are not those expected")
            found["id"].append(current)
            found["gm"].append(gm)
            found["gds"].append(gds)
            found["delvto"].append(wave(f"{probe}[delvto]")[0])
    except PelgromError:
        raise
    except Exception as error:
        raise PelgromError(f"{raw}: not a readable raw file ({error.__class__.__name__}: {error})") from None
    return {name: np.array(values) for name, values in found.items()}


def crossing(vgs, current, target):
    """The VGS at which one instance's swept current reaches target: a cubic in log ID through the
    four sweep points around the crossing."""
    above = np.nonzero(current >= target)[0]
    if not above.size or not 2 <= above[0] <= vgs.size - 2 or np.any(current[above[0]:] < target):
        return None
    k = above[0]
    window = slice(k - 2, k + 2)
    cubic = np.polynomial.Polynomial.fit(vgs[window], np.log(current[window]), 3)
    return brentq(lambda v: cubic(v) - math.log(target), vgs[k - 1], vgs[k], xtol=1e-12)


def measure(arrays, device, w, l, where="the sweep"):
    """One grid point: sigma(VT) from the VGS at the forced current, referred to a fixed drain by
    the diode's feedback, and sigma(beta)/beta from the current at the fixed VGS less its VT part."""
    vgs, current, gm, gds = arrays["vgs"], arrays["id"], arrays["gm"], arrays["gds"]
    count = current.shape[0]
    if count < 2:
        raise PelgromError(f"{where}: {count} instance, at least 2 are needed for a spread")
    drawn = arrays["delvto"]
    if np.unique(drawn).size != count:
        raise PelgromError(f"{where}: {count - np.unique(drawn).size} instances repeat another's delvto, so they share a draw")
    target = DENSITIES[device] * w / l
    forced = []
    for number, row in enumerate(current, 1):
        value = crossing(vgs, row, target)
        if value is None:
            raise PelgromError(f"{where}: the current of x{number} does not rise through {target:.4g} A inside the sweep")
        forced.append(value)
    forced = np.array(forced)

    # diode feedback
    # The drain follows the gate, so a threshold step moves VGS by only gm / (gm + gds) of itself.
    ratio = [np.interp(v, vgs, d) / np.interp(v, vgs, g) for v, g, d in zip(forced, gm, gds)]
    feedback = 1 + float(np.mean(ratio))
    gm_id_forced = float(np.mean([np.interp(v, vgs, g) for v, g in zip(forced, gm)]) / target)
    spread_vgs, _ = spread(forced)
    vt, vt_error = spread(forced * feedback * 1e3)

    # current factor
    # The part of each instance's current that its own threshold shift explains is taken out by a line fitted
    # through (VGS at the forced current, ln ID at the fixed VGS); what is left is the current-factor term.
    gm_id = float(np.mean(gm[:, -1] / current[:, -1]))
    logarithm = np.log(current[:, -1])
    log_current, _ = spread(logarithm)
    slope, offset = np.polyfit(forced, logarithm, 1)
    beta, _ = spread(logarithm - (slope * forced + offset))
    beta = beta * math.sqrt((count - 1) / (count - 2)) * 100
    return {"w": w, "l": l, "sigma_vt_mv": vt, "stderr_vt_mv": vt_error,
            "sigma_beta_pct": beta, "stderr_beta_pct": beta / math.sqrt(2 * (count - 1)), "vt_current_pct": gm_id * vt / 10,
            "detail": {"vgs_forced_v": float(np.mean(forced)), "gm_id_forced": gm_id_forced, "spread_vgs_mv": spread_vgs * 1e3,
                       "feedback": feedback, "drawn_mv": spread(drawn * 1e3)[0], "spread_id_pct": log_current * 100, "gm_id_fixed": gm_id}}


def fit(law, measured, stderr):
    """The coefficient A minimising the sum of ((measured - law(A)) / stderr)^2: weighted least squares
    on the sigmas, with each point weighted by its standard error."""
    measured, stderr = np.asarray(measured, dtype=float), np.asarray(stderr, dtype=float)
    shape = np.asarray(law(1.0), dtype=float)
    start = np.sum(measured * shape / stderr ** 2) / np.sum(shape ** 2 / stderr ** 2)
    return float(least_squares(lambda a: (measured - law(a[0])) / stderr, [start]).x[0])


def fit_device(device, points):
    """A_VT and A_beta of one device, with each point's fitted values added to a copy of it."""
    w = np.array([point["w"] for point in points], dtype=float)
    l = np.array([point["l"] for point in points], dtype=float)
    a_vt = fit(lambda a: sigma_vt(device, w, l, a), [p["sigma_vt_mv"] for p in points], [p["stderr_vt_mv"] for p in points])
    a_beta = fit(lambda a: sigma_beta(w, l, a), [p["sigma_beta_pct"] for p in points], [p["stderr_beta_pct"] for p in points])
    vt = np.broadcast_to(sigma_vt(device, w, l, a_vt), w.shape)
    beta = np.broadcast_to(sigma_beta(w, l, a_beta), w.shape)
    fitted = [{**point, "fit_vt_mv": float(v), "fit_beta_pct": float(b)} for point, v, b in zip(points, vt, beta)]
    return {"a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta, "points": fitted}


def miss(point, quantity):
    """How many standard errors the point's measured sigma lies from the fitted law, signed."""
    unit = dict((q, u) for q, u, *_ in QUANTITIES)[quantity]
    return (point[f"sigma_{quantity}_{unit}"] - point[f"fit_{quantity}_{unit}"]) / point[f"stderr_{quantity}_{unit}"]


def check(devices):
    """The checks' failures, each naming its point: a measured sigma(VT) more than four standard errors
    from the fitted law, a current-factor term over 5% of the threshold's share of the current spread,
    or an A_VT more than 10% from the kit's."""
    problems = []
    for device, result in devices.items():
        for point in result["points"]:
            where = f"{device} W/L {point['w']:g}/{point['l']:g} um"
            off = miss(point, "vt")
            if not abs(off) <= LIMIT_STDERR:
                problems.append(f"{where}: sigma(VT) of {point['sigma_vt_mv']:.4g} mV is {off:+.2f} standard errors from the fitted "
                                f"{point['fit_vt_mv']:.4g} mV, beyond {LIMIT_STDERR:g}")

            # The kit draws no current factor, so its term is held small against the threshold's rather than fitted to a law.
            if "vt_current_pct" not in point:
                raise PelgromError(f"{where}: no threshold share of the current spread, so the current factor can't be judged")
            share = point["sigma_beta_pct"] / point["vt_current_pct"]
            if not share <= LIMIT_BETA_SHARE:
                problems.append(f"{where}: sigma(beta)/beta of {point['sigma_beta_pct']:.4g} % is {share * 100:.2f}% of the threshold's "
                                f"{point['vt_current_pct']:.4g} % of current, beyond {LIMIT_BETA_SHARE * 100:g}%")
        kit = KIT_A_VT[device]
        off = result["a_vt_mv_um"] / kit - 1
        if not abs(off) <= LIMIT_A_VT:
            problems.append(f"{device}: A_VT of {result['a_vt_mv_um']:.4g} mV um is {off * 100:+.1f}% from the kit's {kit:g} mV um, "
                            f"beyond {LIMIT_A_VT * 100:g}%")
    return problems


def simulate(folder, jobs, count=SAMPLES, parallel=None, kit=KIT):
    """Run one deck per (device, w, l) job in a folder of its own under folder/runs. Returns
    {job: arrays} and the failures."""
    folder = Path(folder)
    text = tables.models(PROCESS, kit)
    parallel = parallel or os.cpu_count() or 1
    if parallel < 1:
        raise PelgromError(f"a parallel count of {parallel} runs nothing")
    for device, w, l in jobs:
        if device not in DEVICES:
            raise PelgromError(f"device {device!r} is not one of {', '.join(DEVICES)}")
        if (w, l) not in GEOMETRIES:
            raise PelgromError(f"W/L {w:g}/{l:g} um is not a geometry of the grid")

    # decks
    folders = []
    for device, w, l in jobs:
        run_folder = folder / "runs" / stem(device, w, l)
        run_folder.mkdir(parents=True, exist_ok=True)
        for stale in ("run.raw", "run.log", "run.fail", "run.exe.log"):
            (run_folder / stale).unlink(missing_ok=True)
        (run_folder / "models.spice").write_text(text)
        (run_folder / "deck.sp").write_text(deck(device, w, l, count))
        (run_folder / ".spiceinit").write_text(spice.SPICEINIT)
        (run_folder / "run.cmd").write_text("ngspice -b -o run.log -r run.raw run.sp\n")
        folders.append(run_folder)

    # runs
    runner = SimRunner(simulator=tables.FolderNGspice, parallel_sims=parallel, timeout=math.inf)
    tasks = [runner.run(run_folder / "deck.sp", run_filename="run.sp", exe_log=True) for run_folder in folders]
    for task in tasks:
        task.join()

    # outputs
    found, failures = {}, []
    for job, run_folder, task in zip(jobs, folders, tasks):
        problem = tables.problems(run_folder, task)
        if problem is None:
            try:
                found[job] = read(run_folder / "run.raw", job[0], count)
            except PelgromError as error:
                problem = str(error)
        if problem:
            failures.append(problem)
    return found, failures


def publish(path, text):
    """Write through a temporary file beside path and rename, so the file is whole or not replaced."""
    return files.write_text(path, text)


def report(result, problems):
    lines = [f"Pelgrom fit of {', '.join(tables.DEVICES[d] for d in result['devices'])}, {PROCESS}, {TEMPERATURE} C, "
             f"{result['samples']} instances per geometry",
             f"sigma(VT): VGS spread of the diodes at {DENSITIES['nfet'] * 1e6:g} uA (nfet) and {DENSITIES['pfet'] * 1e6:g} uA (pfet) per square, "
             "times the feedback 1 + gds/gm",
             f"sigma(beta)/beta: spread of log ID at |VGS| = {VGS_FIXED:g} V about a line through each instance's VGS at the forced current",
             "VGS: spread of the VGS at the forced current; drawn: spread of the delvto ngspice drew; ID: spread of log ID at the fixed VGS; "
             "gm/ID in 1/V at either point; miss: (measured - fit) / stderr; share: sigma(beta)/beta over gm/ID sigma(VT) at the fixed VGS", ""]
    for device, entry in result["devices"].items():
        kit = KIT_A_VT[device]
        lines += [f"{device}: A_VT = {entry['a_vt_mv_um']:.4f} mV um (kit {kit:g} mV um, {(entry['a_vt_mv_um'] / kit - 1) * 100:+.2f}%), "
                  f"A_beta = {entry['a_beta_pct_um']:.4f} % um",
                  "    W     L | gm/ID  VGS mV  1+gds/gm  drawn | sigma(VT) mV  stderr     fit   miss | gm/ID  ID %  sigma(beta) %  stderr     fit   miss  share"]
        for point in entry["points"]:
            detail = point.get("detail", {})
            lines.append(f"{point['w']:5g} {point['l']:5g} | {detail.get('gm_id_forced', math.nan):5.2f} {detail.get('spread_vgs_mv', math.nan):7.3f} "
                         f"{detail.get('feedback', math.nan):9.4f} {detail.get('drawn_mv', math.nan):6.3f} | "
                         f"{point['sigma_vt_mv']:12.3f} {point['stderr_vt_mv']:7.3f} {point['fit_vt_mv']:7.3f} {miss(point, 'vt'):+6.2f} | "
                         f"{detail.get('gm_id_fixed', math.nan):5.2f} {detail.get('spread_id_pct', math.nan):5.2f} "
                         f"{point['sigma_beta_pct']:14.4f} {point['stderr_beta_pct']:7.4f} {point['fit_beta_pct']:7.4f} {miss(point, 'beta'):+6.2f} "
                         f"{point['sigma_beta_pct'] / point['vt_current_pct'] * 100:5.2f}%")
        worst = max(entry["points"], key=lambda point: abs(miss(point, "vt")))
        lines.append(f"worst sigma(VT) miss: {miss(worst, 'vt'):+.2f} standard errors at W/L {worst['w']:g}/{worst['l']:g} um")
        worst = max(entry["points"], key=lambda point: point["sigma_beta_pct"] / point["vt_current_pct"])
        lines.append(f"largest current-factor share: {worst['sigma_beta_pct'] / worst['vt_current_pct'] * 100:.2f}% at W/L {worst['w']:g}/{worst['l']:g} um; "
                     f"its law misses by {miss(worst, 'beta'):+.2f} standard errors there, which is not judged")
        lines.append("")
    lines += [f"check failed: {problem}" for problem in problems] or [
        f"checks passed: every sigma(VT) within {LIMIT_STDERR:g} standard errors of the law, every current-factor term under "
        f"{LIMIT_BETA_SHARE * 100:g}% of the threshold's share, A_VT within {LIMIT_A_VT * 100:g}% of the kit's"]
    return "\n".join(lines) + "\n"


def build(output="build/pelgrom.json", devices=DEVICES, parallel=None, kit=KIT):
    """Run the decks, fit both laws and write the JSON and the report beside it; returns the result
    and the checks' failures. Both files are written even when a check fails."""
    output = Path(output)
    jobs = [(device, w, l) for device in devices for w, l in GEOMETRIES]
    found, failures = simulate(output.with_suffix(""), jobs, SAMPLES, parallel, kit)
    points = {device: [] for device in devices}
    for job in jobs:
        if job in found:
            try:
                points[job[0]].append(measure(found[job], *job, where=output.with_suffix("") / "runs" / stem(*job) / "run.raw"))
            except PelgromError as error:
                failures.append(str(error))
    if failures:
        raise PelgromError("\n".join(failures + [f"{len(failures)} of {len(jobs)} decks failed; nothing was fitted or written"]))
    fitted = {device: fit_device(device, points[device]) for device in devices}
    problems = check(fitted)
    result = {"kit": kit, "format": FORMAT, "samples": SAMPLES, "devices": fitted}
    publish(output.with_suffix(".txt"), report(result, problems))
    for entry in fitted.values():
        for point in entry["points"]:
            point.pop("detail", None)
    publish(output, json.dumps(result, indent=1) + "\n")
    return result, problems


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(value)
    return float(value)


def load(path):
    """{device: Coefficients(a_vt, a_beta)} of a fit written by build: A_VT in mV um, A_beta in % um."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PelgromError(f"{path}: no Pelgrom fit; make pelgrom writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PelgromError(f"{path}: not a readable Pelgrom fit ({error.__class__.__name__}: {error})") from None
    if not isinstance(data, dict) or data.get("kit") != KIT or data.get("format") != FORMAT:
        raise PelgromError(f"{path}: not a Pelgrom fit of format {FORMAT} for {KIT}")
    found = {}
    for device in DEVICES:
        try:
            entry = data["devices"][device]
            found[device] = Coefficients(number(entry["a_vt_mv_um"]), number(entry["a_beta_pct_um"]))
        except (KeyError, TypeError, ValueError):
            raise PelgromError(f"{path}: no fitted A_VT and A_beta of {device}") from None
        if found[device].a_vt <= 0 or found[device].a_beta < 0:
            raise PelgromError(f"{path}: the coefficients of {device} are not positive")
    return found


def command(arguments):
    try:
        result, problems = build(arguments.output, parallel=arguments.parallel, kit=arguments.kit)
    except (PelgromError, tables.TableError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    for device, entry in result["devices"].items():
        print(f"{device}: A_VT {entry['a_vt_mv_um']:.4f} mV um (kit {KIT_A_VT[device]:g}), A_beta {entry['a_beta_pct_um']:.4f} % um")
    print(f"{arguments.output} and {Path(arguments.output).with_suffix('.txt')}")
    for problem in problems:
        print(f"bohgainstepsizer: pelgrom check failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


def add_command(commands):
    parser = commands.add_parser("pelgrom", help="fit Pelgrom coefficients of nfet_01v8 and pfet_01v8 to single-device Monte Carlo in ngspice")
    parser.add_argument("-o", "--output", default="build/pelgrom.json", help="the fit; the report goes beside it as .txt, the decks under its stem")
    parser.add_argument("--parallel", type=int, default=os.cpu_count(), help="ngspice runs at once (default: the machine's cores)")
    parser.add_argument("--kit", default=KIT)
    return parser
