import concurrent.futures
import itertools
import json
import math
import multiprocessing
import os
import sys
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import optuna

from . import design as design_module
from . import files, predict, tables

TRIALS = 400
SEED = 20261221
STARTUP = 20
PARALLEL = 4
OUTPUT = Path("designs/fine_vga.toml")
WORK = Path("build/size")
FAILED_AREA = 1e9

UNIT_W = (0.5, 1.0, 2.0)
UNIT_L = (0.15, 0.5, 1.0, 2.0)
NM = (4, 24, 4)
OFFSETS = (-2, 2)
SCREEN_DB = 0.25
SWITCH_NM = (140, 1000, 20)
MB_UNITS = (2, 32)
BIAS_W = (0.5, 1.0, 2.0, 4.0, 6.0, 8.0)
BIAS_L = (0.15, 0.5, 1.0, 2.0)
SWITCH_L = 0.15
IREF_UA = 10.0
HEADROOM_CORNER = "ss_low_hot"
DEVICES = 400
# The source that feeds iref in the receiver needs room below MR, as much as the hand sizing leaves.
IREF_COMPLIANCE = 200.0
DUMMIES = 14
AREA_SLACK = 0.01
MOVES = 40
STARTS = 12
# a descent starts from the best feasible trial of each class of these variables, which a neighbour
# step moves only one grid step at a time
CLASSES = ("unit_w", "unit_l", "bias_w", "bias_l")

OFFSET_NAMES = tuple(f"o{k}" for k in range(design_module.BRANCHES))
# the block's share of the I/Q gain budget
SHARE_DB = 0.05

# the hand sizing of doc/fine_vga.rst, the study's first trial
START = {"unit_w": 1.0, "unit_l": 1.0, "nm": 12, **{name: 0 for name in OFFSET_NAMES}, "switch_unit_w_nm": 1000,
         "mb_units": 8, "bias_w": 4.0, "bias_l": 1.0}
# The gain sigma falls with the units' L and with M2's current, a quarter of MB's at setting 6, so the
# second trial takes long units and the most current that the supply row allows.
SHARE_START = {**START, "unit_w": 2.0, "unit_l": 1.0, "nm": 24, "mb_units": 29, "switch_unit_w_nm": 600}
ENQUEUED = (START, SHARE_START)


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    limit: float
    upper: bool
    unit: str
    near: float
    digits: int

    def text(self, value=None):
        unit = " " + self.unit if self.unit else ""
        if value is None:
            return f"{'at most' if self.upper else 'at least'} {self.limit:g}{unit}"
        return f"{value:.{self.digits}f}{unit}"


CONSTRAINTS = (
    Constraint("step", "step_error", 0.15, True, "dB", 0.01, 4),
    Constraint("yield", "yield_share", 0.99, False, "", 0.005, 5),
    Constraint("headroom", "headroom", 80.0, False, "mV", 5.0, 1),
    Constraint("bandwidth", "bandwidth", 200.0, False, "MHz", 10.0, 1),
    Constraint("supply", "supply", 0.59, True, "mA", 0.005, 4),
    Constraint("gain_sigma", "gain_sigma", SHARE_DB, True, "dB", 0.002, 4),
    Constraint("devices", "devices", DEVICES, True, "", 2, 0),
    Constraint("iref", "iref_pin", IREF_COMPLIANCE, False, "mV", 10.0, 1),
)


@dataclass
class Figures:
    """The study's figures of one candidate; each but area and devices as (worst value, where)."""
    area: float
    devices: int
    step_error: tuple = None
    yield_share: tuple = None
    headroom: tuple = None
    bandwidth: tuple = None
    supply: tuple = None
    iref_pin: tuple = None
    gain_sigma: tuple = None
    failure: str = ""

    def value(self, constraint):
        found = getattr(self, constraint.figure)
        return found[0] if isinstance(found, tuple) else found

    def where(self, constraint):
        found = getattr(self, constraint.figure)
        return found[1] if isinstance(found, tuple) else ("layout, dummies included" if constraint.figure == "devices" else "")


def violation(constraint, value):
    """How far a value lies past its limit, over the limit; zero or less meets it."""
    excess = value - constraint.limit if constraint.upper else constraint.limit - value
    return excess / abs(constraint.limit)


def violations(figures):
    if figures.failure:
        return [1.0] * len(CONSTRAINTS)
    return [violation(constraint, figures.value(constraint)) for constraint in CONSTRAINTS]


def feasible(figures):
    return all(value <= 0 for value in violations(figures))


def binding(figures):
    """Constraints whose figure lies within its margin of the limit."""
    found = []
    for constraint in CONSTRAINTS:
        value = figures.value(constraint)
        if abs(value - constraint.limit) <= constraint.near:
            found.append(constraint)
    return found


def base_branch(nm, k):
    """The count nearest to branch k of nm units with ideal 2 dB steps."""
    return max(1, round(nm * 10 ** (k / 10) * (10 ** 0.1 - 1)))


def ideal_error(nm, counts):
    cumulative = [nm]
    for count in counts:
        cumulative.append(cumulative[-1] + count)
    return max(abs(20 * math.log10(high / low) - predict.TARGET_DB) for low, high in zip(cumulative, cumulative[1:]))


def fewest_devices(nm, counts):
    """The block's devices with these counts and the fewest of everything else: the fewest MB units and
    the layout's dummies."""
    sizing = design_module.Design("fine_vga", 1.0, 1.0, nm, tuple(counts), 1.0, SWITCH_L, IREF_UA, MB_UNITS[0], 1.0, 1.0)
    return sizing.device_count() + DUMMIES


def counts_of(params):
    """The branch counts n0 to n5 of a point: each its base count plus its offset."""
    return [base_branch(params["nm"], k) + params[name] for k, name in enumerate(OFFSET_NAMES)]


def screened(nm, counts):
    """The reason a count set lies outside the search space, or None."""
    if min(counts) < 1:
        return f"a branch count of {min(counts)}"
    if ideal_error(nm, counts) > SCREEN_DB:
        return f"ideal steps {ideal_error(nm, counts):.3f} dB from 2 dB, past the screen's {SCREEN_DB:g} dB"
    if fewest_devices(nm, counts) > DEVICES:
        return f"at least {fewest_devices(nm, counts)} devices, past {DEVICES}"
    return None


def count_sets():
    """(nm, (n0 to n5)) of every count set of the search space: every nm of NM and every count within
    OFFSETS of base_branch, kept where the ideal steps lie within SCREEN_DB of 2 dB and the fewest
    devices stay within the limit."""
    found = []
    for nm in range(NM[0], NM[1] + 1, NM[2]):
        for offsets in itertools.product(range(OFFSETS[0], OFFSETS[1] + 1), repeat=len(OFFSET_NAMES)):
            counts = counts_of({"nm": nm, **dict(zip(OFFSET_NAMES, offsets))})
            if screened(nm, counts) is None:
                found.append((nm, tuple(counts)))
    return tuple(found)


COUNT_SETS = count_sets()


def design_data(params):
    """The design file's tables of a point of the search space."""
    counts = counts_of(params)
    return {"name": "fine_vga",
            "unit": {"w": float(params["unit_w"]), "l": float(params["unit_l"])},
            "counts": {"nm": int(params["nm"]), **{f"n{k}": count for k, count in enumerate(counts)}},
            "switch": {"unit_w": params["switch_unit_w_nm"] / 1000, "l": SWITCH_L},
            "bias": {"iref_ua": IREF_UA, "mb_units": params["mb_units"], "w": float(params["bias_w"]), "l": float(params["bias_l"])}}


def grid():
    """The values of every variable of the search space, in order."""
    offsets = tuple(range(OFFSETS[0], OFFSETS[1] + 1))
    return {"unit_w": UNIT_W, "unit_l": UNIT_L, "nm": tuple(range(NM[0], NM[1] + 1, NM[2])),
            **{name: offsets for name in OFFSET_NAMES},
            "switch_unit_w_nm": tuple(range(SWITCH_NM[0], SWITCH_NM[1] + 1, SWITCH_NM[2])),
            "mb_units": tuple(range(MB_UNITS[0], MB_UNITS[1] + 1)), "bias_w": BIAS_W, "bias_l": BIAS_L}


def params_of(sizing):
    """The point of the search space of a design, or None where the design lies outside it."""
    nm = sizing.nm
    params = {"unit_w": sizing.unit_w, "unit_l": sizing.unit_l, "nm": nm,
              **{name: sizing.branches[k] - base_branch(nm, k) for k, name in enumerate(OFFSET_NAMES)},
              "switch_unit_w_nm": round(sizing.switch_unit_w * 1000), "mb_units": sizing.mb_units,
              "bias_w": sizing.bias_w, "bias_l": sizing.bias_l}
    values = grid()
    inside = (all(params[name] in values[name] for name in values) and sizing.switch_l == SWITCH_L and sizing.iref_ua == IREF_UA
              and abs(params["switch_unit_w_nm"] - sizing.switch_unit_w * 1000) < 1e-6
              and screened(nm, list(sizing.branches)) is None)
    return params if inside else None


def suggest(trial):
    trial.suggest_categorical("unit_w", UNIT_W)
    trial.suggest_categorical("unit_l", UNIT_L)
    trial.suggest_int("nm", *NM[:2], step=NM[2])
    for name in OFFSET_NAMES:
        trial.suggest_int(name, *OFFSETS)
    trial.suggest_int("switch_unit_w_nm", SWITCH_NM[0], SWITCH_NM[1], step=SWITCH_NM[2])
    trial.suggest_int("mb_units", *MB_UNITS)
    trial.suggest_categorical("bias_w", BIAS_W)
    trial.suggest_categorical("bias_l", BIAS_L)
    return dict(trial.params)


def space_geometries():
    """{device: [(w, l)]} of every switch width and bias geometry of the search space that the main grid lacks."""
    grid = set(tables.GEOMETRIES)
    counts = {count for nm, branches in COUNT_SETS for count in (nm, *branches)}
    switches = {(predict.switch_width(count, unit / 1000), SWITCH_L) for count in counts
                for unit in range(SWITCH_NM[0], SWITCH_NM[1] + 1, SWITCH_NM[2])}
    switches = {geometry for geometry in switches if geometry[0] >= design_module.MIN_NFET_W}
    bias = {(w, l) for w in BIAS_W for l in BIAS_L}
    return {"nfet": sorted(switches - grid), "pfet": sorted(bias - grid)}


def table_geometries(sizings=()):
    """The design tables' geometries: the search space's and those of the given designs."""
    found = space_geometries()
    for device, geometries in predict.design_geometries(sizings).items():
        found[device] = sorted(set(found[device]) | set(geometries))
    return found


def build_tables(sizings=(), folder=predict.DESIGN_TABLES, processes=tables.PROCESSES, temperatures=tables.TEMPERATURES,
                 parallel=2, report=None):
    """Design tables of every switch and bias geometry of the search space and of the designs: switches on
    the switch axes, bias units on the main axes."""
    written = []
    for device, geometries in table_geometries(sizings).items():
        axes = predict.SWITCH_AXES if device == "nfet" else tables.MAIN
        written += tables.build(folder, processes, temperatures, (device,), tuple(geometries), parallel=parallel,
                                report=report, axes=axes)
    return written


def drawn(sizing):
    """Bounding box area (um2) and transistor count of the whole block, from the layout generator."""
    from .layout import block, top
    whole = top.library(sizing)[block.NAME][block.NAME]
    width, height = top.bounding_box(whole)
    return width * height, transistors(whole)


def transistors(cell):
    """Placed finger cells under a cell: each finger cell holds one transistor and no references."""
    count = 0
    for reference in cell.references:
        repeated = reference.repetition.size if reference.repetition.size else 1
        count += repeated * (transistors(reference.cell) if reference.cell.references else 1)
    return count


@dataclass
class CornerFigures:
    name: str
    steps: list
    bandwidth: tuple
    supply: tuple
    headroom: tuple
    yield_share: float
    iref_pin: tuple = None
    gain_sigma: tuple = None


def summary(result):
    settings = result.settings
    bandwidth = min((setting.bandwidth / 1e6, f"{result.corner.name}, setting {setting.setting}") for setting in settings)
    supply = max((setting.supply * 1e3, f"{result.corner.name}, setting {setting.setting}") for setting in settings)
    (setting, device), margin = min(result.margins.items(), key=lambda item: item[1])
    sigma = None
    if result.yield_share is not None:
        sigmas = np.sqrt(np.diag(result.gain_covariance))
        sigma = (float(sigmas.max()), f"{result.corner.name}, setting {int(sigmas.argmax())}")
    return CornerFigures(result.corner.name, list(result.steps), bandwidth, supply,
                         (margin, f"{result.corner.name}, {device} at setting {setting}"), result.yield_share, pin_of(result), sigma)


def combine(area, devices, corners, limits):
    """The study's figures from each corner's summary, the worst first in the limits file's order."""
    order = [corner.name for corner in limits.corners]
    corners = sorted(corners, key=lambda found: order.index(found.name))
    name, step, deviation = predict.worst({found.name: [value - predict.TARGET_DB for value in found.steps] for found in corners}, order)
    shares = [(found.yield_share, found.name) for found in corners if found.yield_share is not None]
    headroom = [found.headroom for found in corners if found.name == HEADROOM_CORNER]
    if not shares or not headroom or any(found.iref_pin is None for found in corners):
        raise SizeError(f"{limits.path}: the prediction gave no yield, no margins at {HEADROOM_CORNER} or no iref pin voltage")
    return Figures(area, devices,
                   step_error=(abs(deviation), f"{name}, step {step}"),
                   yield_share=min(shares, key=lambda item: item[0]),
                   headroom=headroom[0],
                   bandwidth=min((found.bandwidth for found in corners), key=lambda item: item[0]),
                   supply=max((found.supply for found in corners), key=lambda item: item[0]),
                   iref_pin=min((found.iref_pin for found in corners), key=lambda item: item[0]),
                   gain_sigma=max((found.gain_sigma for found in corners if found.gain_sigma is not None), key=lambda item: item[0]))


def breaks(found):
    """Whether one corner's summary alone breaks a constraint; a summary of every corner is needed to
    show that none is broken."""
    values = {"step": max(abs(value - predict.TARGET_DB) for value in found.steps), "bandwidth": found.bandwidth[0],
              "supply": found.supply[0], "iref": found.iref_pin[0]}
    if found.yield_share is not None:
        values["yield"] = found.yield_share
        values["gain_sigma"] = found.gain_sigma[0]
    if found.name == HEADROOM_CORNER:
        values["headroom"] = found.headroom[0]
    return any(violation(constraint, values[constraint.name]) > 0 for constraint in CONSTRAINTS if constraint.name in values)


THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
_loaded = {}


def _inputs(setup):
    """The limits and the source of a worker, each loaded once."""
    tables_folder, design_folder, limits, fit = setup
    if setup not in _loaded:
        _loaded[setup] = (predict.load_limits(limits), predict.Source(tables_folder, design_folder))
    return _loaded[setup]


def _corner(sizing, name, setup):
    limits, source = _inputs(setup)
    try:
        found = predict.predict(sizing, limits, source, setup[3], corners=[name], layout=False)
    except predict.PredictError as error:
        return str(error)
    return summary(found.corners[name])


def _whole(sizing, setup):
    """Every row of the limits file, the study's figures and the bandwidth without wiring."""
    limits, source = _inputs(setup)
    try:
        prediction = predict.predict(sizing, limits, source, setup[3])
    except predict.PredictError as error:
        return str(error)
    return rows(prediction), figures_of(prediction, limits), unwired(prediction), iref_pin(prediction)


class Pool:
    """Worker processes of one numpy thread each: numpy's OpenBLAS would otherwise start a thread per
    core in every worker."""

    def __init__(self, parallel):
        if parallel < 1:
            raise SizeError(f"a parallel count of {parallel} runs nothing")
        for name in THREADS:
            os.environ[name] = "1"
        self.parallel = parallel
        self.executor = concurrent.futures.ProcessPoolExecutor(parallel, mp_context=multiprocessing.get_context("spawn"))

    def close(self):
        self.executor.shutdown()


def setup_of(tables_folder, design_folder, limits, fit):
    return (str(tables_folder), str(design_folder), str(limits), str(fit))


def check_inputs(tables_folder, design_folder, limits, fit):
    """The limits file, every main and design table of its corners with every geometry of the search
    space, and the Pelgrom fit, so a missing input stops the study instead of failing every trial."""
    try:
        loaded = predict.load_limits(limits)
        needed = space_geometries()
        checked = set()
        for corner in loaded.corners:
            predict.check_corner(corner, loaded.path)
            key = (corner.process, int(corner.temp))
            if key in checked:
                continue
            checked.add(key)
            for device in tables.DEVICES:
                path = tables.table_path(tables_folder, device, *key)
                if not path.is_file():
                    raise predict.PredictError(f"{path}: no table there; make tables writes them")
                path = tables.table_path(design_folder, device, *key)
                if not path.is_file():
                    raise predict.PredictError(f"{path}: no design table there; make design-tables writes them")
                try:
                    held = set(lookup_geometries(path))
                except tables.TableError as error:
                    raise predict.PredictError(str(error)) from None
                missing = [geometry for geometry in needed[device] if not any(
                    abs(geometry[0] - w) <= predict.SLACK and abs(geometry[1] - l) <= predict.SLACK for w, l in held)]
                if missing:
                    raise predict.PredictError(f"{path}: {len(missing)} geometries of the search space are missing, the first "
                                               f"{missing[0][0]:g}/{missing[0][1]:g} um; make design-tables writes them")
        predict.coefficients(fit)
    except predict.PredictError as error:
        raise SizeError(str(error)) from None
    return loaded


def lookup_geometries(path):
    from . import lookup
    return lookup.load(path).geometries


class Evaluator:
    """Figures of candidates, each predicted with the tables of its own geometries, corner by corner in
    the pool, each candidate once."""

    def __init__(self, pool, tables_folder=predict.TABLES, limits=predict.LIMITS, fit=predict.PELGROM,
                 design_folder=predict.DESIGN_TABLES):
        self.limits = check_inputs(tables_folder, design_folder, limits, fit)
        self.pool = pool
        self.setup = setup_of(tables_folder, design_folder, limits, fit)
        self.found = {}

    def __call__(self, sizing):
        if sizing not in self.found:
            self.found[sizing] = self.many([sizing])[0]
        return self.found[sizing]

    def fails_at(self, sizings, names):
        """For each candidate, whether a summary at one of the named corners already breaks a
        constraint, so that its full prediction can be spared."""
        jobs = [(sizing, name) for sizing in sizings for name in names]
        results = iter(self.pool.executor.map(_corner, [job[0] for job in jobs], [job[1] for job in jobs],
                                              [self.setup] * len(jobs)))
        found = []
        for _ in sizings:
            corners = [next(results) for _ in names]
            found.append(any(isinstance(result, str) or breaks(result) for result in corners))
        return found

    def many(self, sizings):
        """Figures of several candidates, all their corners in the pool at once."""
        names = [corner.name for corner in self.limits.corners]
        drawn_figures, jobs = [], []
        for sizing in sizings:
            try:
                drawn_figures.append(drawn(sizing))
            except (design_module.DesignError, ValueError) as error:
                drawn_figures.append(f"layout: {error}")
                continue
            jobs += [(sizing, name) for name in names]
        results = iter(self.pool.executor.map(_corner, [job[0] for job in jobs], [job[1] for job in jobs],
                                              [self.setup] * len(jobs)))
        found = []
        for sizing, figures in zip(sizings, drawn_figures):
            if isinstance(figures, str):
                found.append(Figures(FAILED_AREA, 0, failure=figures))
                continue
            area, devices = figures
            corners = [next(results) for _ in names]
            failures = [result for result in corners if isinstance(result, str)]
            found.append(Figures(area, devices, failure=failures[0]) if failures else combine(area, devices, corners, self.limits))
        return found


def candidate(params):
    """The design of a point, or the error that refuses it: a count set outside the screen or a device
    under the kit's minimum."""
    reason = screened(params["nm"], counts_of(params))
    if reason:
        return design_module.DesignError(f"<candidate>: {reason}")
    try:
        return design_module.parse(design_data(params), "<candidate>")
    except design_module.DesignError as error:
        return error


def run_study(evaluator, trials=TRIALS, seed=SEED, startup=STARTUP, enqueued=ENQUEUED):
    """The study: TPE with a fixed seed over a fixed count of trials, the enqueued points first."""
    if trials < 1:
        raise SizeError(f"a study of {trials} trials tries nothing")
    warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    for point in enqueued:
        study.enqueue_trial(point)

    def objective(trial):
        sizing = candidate(suggest(trial))
        if isinstance(sizing, design_module.DesignError):
            figures = Figures(FAILED_AREA, 0, failure=str(sizing))
        else:
            figures = evaluator(sizing)
        for constraint, value in zip(CONSTRAINTS, violations(figures)):
            trial.set_constraint(constraint.name, value)
        trial.set_user_attr("figures", figures)
        return figures.area

    study.optimize(objective, n_trials=trials)
    first = study.trials[0].user_attrs["figures"]
    if first.failure:
        raise SizeError(f"the hand sizing, the study's first trial, can't be predicted: {first.failure}")
    return study


def ranking(trial):
    return round(trial.value, 2), trial.user_attrs["figures"].step_error[0], trial.number


def least_sigma(study):
    """The least gain sigma of the trials that meet every other constraint, with its trial, or None."""
    found = []
    for trial in study.trials:
        figures = trial.user_attrs["figures"]
        if not figures.failure and all(value <= 0 for constraint, value in zip(CONSTRAINTS, violations(figures))
                                       if constraint.name != "gain_sigma"):
            found.append((figures.gain_sigma[0], trial.number))
    return min(found) if found else None


def best(study):
    """The feasible trial of least area; equal areas by the least step error, then the earliest trial."""
    found = [trial for trial in study.trials if feasible(trial.user_attrs["figures"])]
    if not found:
        least = least_sigma(study)
        reached = (f"; the least gain sigma of a trial that meets every other constraint is {least[0]:.4f} dB, at trial "
                   f"{least[1]}" if least else "; no trial meets the other constraints either")
        raise SizeError(f"none of the {len(study.trials)} trials meets every constraint{reached}")
    return min(found, key=ranking)


def starts(study, count=STARTS):
    """The best feasible trial of each class of CLASSES, the smallest first, at most count of them."""
    found, seen = [], set()
    for trial in sorted((trial for trial in study.trials if feasible(trial.user_attrs["figures"])), key=ranking):
        key = tuple(trial.params[name] for name in CLASSES)
        if key not in seen:
            seen.add(key)
            found.append(trial)
    if not found:
        best(study)
    return found[:count]


def figures_of(prediction, limits):
    area, devices = drawn(prediction.sizing)
    return combine(area, devices, [summary(result) for result in prediction.corners.values()], limits)


def unwired(prediction):
    """The least bandwidth of every setting and corner without the wiring allowance, in MHz."""
    found = []
    for name, result in prediction.corners.items():
        model = result.model
        for setting in result.settings:
            found.append((model.bandwidth(setting.groups, setting.capacitance - model.wiring) / 1e6, f"{name}, setting {setting.setting}"))
    return min(found, key=lambda item: item[0])


def precision(unit):
    return 4 if unit in ("dB", "mA", "") else 1


def pin_of(result):
    """The voltage that MR leaves the iref pin at one corner, vdd - VSG(MR) in mV, for the source that feeds it."""
    return (result.corner.vdd - result.model.reference.vgs) * 1e3, result.corner.name


def iref_pin(prediction):
    return min(pin_of(result) for result in prediction.corners.values())


def rows(prediction):
    """[(spec, value, unit, where, status)] of every row of the limits file that the prediction covers."""
    found = []
    for spec in prediction.limits.specs:
        if str(spec.get("figure", "")).endswith(".area_um2"):
            values = [(prediction.area_um2, "bounding box")]
        else:
            values = predict.row_values(prediction, spec)
        if not values:
            continue
        value, where = min(values, key=lambda item: predict.slack(spec, item[0]))
        found.append((spec, value, spec.get("unit", ""), where, "meets" if predict.slack(spec, value) >= 0 else "fails"))
    return found


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    return json.dumps(str(value))


def design_text(params, whole, note):
    """The design file of a point of the search space, with the rows of its prediction."""
    found, figures, unwired_bandwidth, pin = whole
    data = design_data(params)
    lines = [f"# {note}", f"name = {toml_value(data['name'])}"]
    for table in ("unit", "counts", "switch", "bias"):
        lines += ["", f"[{table}]"] + [f"{key} = {toml_value(value)}" for key, value in data[table].items()]
    lines += ["", f"# predicted with the tables of the design's own geometries; the bandwidth includes the "
                  f"{predict.WIRING_F * 1e15:g} fF wiring allowance", "[predicted]"]
    entries = [(spec["name"], value, unit, where, {"limit": predict.limit_text(spec), "status": status})
               for spec, value, unit, where, status in found]
    entries += [("step_error", figures.step_error[0], "dB", figures.step_error[1], {}),
                ("bandwidth_unwired", unwired_bandwidth[0], "MHz", unwired_bandwidth[1], {}),
                ("iref_pin", pin[0], "mV", pin[1], {}),
                ("devices", figures.devices, "", "layout, dummies included", {})]
    for name, value, unit, where, extra in entries:
        value = value if isinstance(value, int) else round(value, precision(unit))
        entry = {"value": value, "unit": unit, "at": where, **extra}
        lines.append(f"{name} = {{{', '.join(f'{key} = {toml_value(item)}' for key, item in entry.items())}}}")
    return "\n".join(lines) + "\n"


def trials_text(study):
    """Every trial's variables and figures, one line each."""
    names = list(START)
    header = ["trial", *names, "area_um2", *(constraint.name for constraint in CONSTRAINTS), "feasible", "failure"]
    lines = [",".join(header)]
    for trial in study.trials:
        figures = trial.user_attrs["figures"]
        values = [figures.value(constraint) if not figures.failure else "" for constraint in CONSTRAINTS]
        cells = [trial.number, *(trial.params[name] for name in names), round(figures.area, 2), *values, feasible(figures), figures.failure]
        lines.append(",".join(json.dumps(cell) if isinstance(cell, str) else str(cell) for cell in cells))
    return "\n".join(lines) + "\n"


def write_through(path, text, check=None):
    """Write a file through a temporary file beside it, checked before it replaces anything."""
    with files.replacing(path) as temporary:
        temporary.write_text(text)
        if check:
            check(temporary)
    return Path(path)


def verify(path, tables_folder=predict.TABLES, limits=predict.LIMITS, fit=predict.PELGROM, design_folder=predict.DESIGN_TABLES):
    """The study's figures of a written design file, predicted again from the file."""
    try:
        sizing = design_module.load(path)
        loaded = predict.load_limits(limits)
        prediction = predict.predict(sizing, loaded, predict.Source(tables_folder, design_folder), fit)
    except (design_module.DesignError, predict.PredictError, tables.TableError) as error:
        raise SizeError(str(error)) from None
    return figures_of(prediction, loaded)


def constraint_lines(figures):
    lines = [f"{'constraint':<11} {'limit':<17} {'predicted':>12}  {'worst at':<46} binding"]
    for constraint in CONSTRAINTS:
        near = "yes" if constraint in binding(figures) else ""
        lines.append(f"{constraint.name:<11} {constraint.text():<17} {constraint.text(figures.value(constraint)):>12}  "
                     f"{figures.where(constraint):<46} {near}")
    lines.append(f"{'area':<11} {'objective':<17} {figures.area:>8.1f} um2  bounding box")
    return lines


def report(study, distinct, paths, trial, path, sizing, whole, seconds):
    found, figures, unwired_bandwidth, _ = whole
    feasible_count = sum(feasible(t.user_attrs["figures"]) for t in study.trials)
    failed = sum(bool(t.user_attrs["figures"].failure) for t in study.trials)
    lines = [f"size study: {len(study.trials)} trials, TPE sampler (multivariate, seed {SEED}, {STARTUP} start-up trials), "
             "trial 0 the hand sizing",
             f"distinct designs predicted: {distinct}; feasible trials: {feasible_count}; "
             f"trials that could not be drawn or predicted: {failed}",
             f"best trial: {best(study).value:.1f} um2 at trial {best(study).number}",
             f"descents from the best feasible trial of each class of {', '.join(CLASSES)}, at most {STARTS}:"]
    for start_trial, start_path in paths:
        lines.append(f"  trial {start_trial.number}: {start_trial.value:.1f} um2 to {start_path[-1][1].area:.1f} um2 in "
                     f"{len(start_path) - 1} moves, " + ", ".join(f"{name} = {start_trial.params[name]}" for name in CLASSES))
    lines.append(f"kept: the descent from trial {trial.number}")
    for params, found_figures in path[1:]:
        lines.append(f"  smaller neighbour: {found_figures.area:.1f} um2, " + ", ".join(f"{key} = {value}" for key, value in params.items()
                                                                                    if value != path[0][0][key]))
    lines += [f"optimum: {figures.area:.1f} um2 (hand sizing 1999.2 um2, earlier optimum 1436.4 um2), "
              f"{len(path) - 1} moves to smaller neighbours after trial {trial.number}",
              "  " + ", ".join(f"{key} = {value}" for key, value in path[-1][0].items()),
             f"  unit {sizing.unit_w:g}/{sizing.unit_l:g} um, nm = {sizing.nm}, branches {', '.join(map(str, sizing.branches))}, "
             f"switch {sizing.switch_unit_w:g} um per unit, MB {sizing.mb_units} units of {sizing.bias_w:g}/{sizing.bias_l:g} um"]
    lines += constraint_lines(figures)
    margins = ", ".join(f"{constraint.near:g}{' ' + constraint.unit if constraint.unit else ''} of {constraint.name}"
                        for constraint in CONSTRAINTS)
    lines.append(f"binding, within {margins}: {', '.join(c.name for c in binding(figures)) or 'none'}")
    lines.append(f"bandwidth without the wiring allowance: {unwired_bandwidth[0]:.1f} MHz at {unwired_bandwidth[1]}")
    lines.append("rows of the limits file:")
    for spec, value, unit, where, status in found:
        lines.append(f"  {spec['name']:<13} {predict.limit_text(spec):<19} {value:>10.{precision(unit)}f} {unit:<4} {where:<44} {status}")
    lines.append("ngspice runs: 0 in the study (every figure from the main and design tables)")
    lines.append(f"wall time: study {seconds[0]:.1f} s, neighbour descents and final prediction {seconds[1]:.1f} s")
    return "\n".join(lines) + "\n"


def size(output=OUTPUT, trials=TRIALS, parallel=PARALLEL, work=WORK, report_path=None, tables_folder=predict.TABLES,
         limits=predict.LIMITS, fit=predict.PELGROM, design_folder=predict.DESIGN_TABLES, moves=MOVES, enqueued=ENQUEUED):
    """Run the study and write its feasible trial of least area; nothing is written unless one is feasible."""
    work = Path(work)
    report_path = Path(report_path) if report_path else work / "report.txt"
    start = time.monotonic()
    pool = Pool(parallel)
    try:
        evaluator = Evaluator(pool, tables_folder, limits, fit, design_folder)
        study = run_study(evaluator, trials, enqueued=enqueued)
        write_through(work / "trials.csv", trials_text(study))
        studied = time.monotonic()
        paths = [(trial, descend(evaluator, dict(trial.params), trial.user_attrs["figures"], moves)) for trial in starts(study)]
        trial, path = min(paths, key=lambda item: (round(item[1][-1][1].area, 2), item[1][-1][1].step_error[0], item[0].number))
        params = path[-1][0]
        sizing = candidate(params)
        whole = _whole(sizing, setup_of(tables_folder, design_folder, limits, fit))
    finally:
        pool.close()
    if isinstance(whole, str):
        raise SizeError(f"the optimum can't be predicted again: {whole}")
    moved = f", then {len(path) - 1} moves to smaller neighbours" if len(path) > 1 else ""
    note = f"optimum of bohgainstepsizer size: trial {trial.number} of {len(study.trials)}, TPE seed {SEED}{moved}"

    def same(written):
        if design_module.load(written) != design_module.parse(design_data(params), str(written)):
            raise SizeError(f"{written}: the written design does not read back as the optimum")

    text = report(study, len(evaluator.found), paths, trial, path, sizing, whole, (studied - start, time.monotonic() - studied))
    write_through(output, design_text(params, whole, note), same)
    write_through(report_path, text)
    return study, trial, whole, text


def neighbours(params, wide=False):
    """Every point of the search space one grid step up or down in one variable or in two, with the
    moves that made it; points outside the space are left out. Wide, the first variable of a move may
    take any value of its grid, which lets a descent cross the steps that the rows of the layout put
    into the area."""
    values = grid()
    steps, lines = [], []
    for name, value in params.items():
        position = values[name].index(value)
        steps += [(name, values[name][position + delta]) for delta in (-1, 1) if 0 <= position + delta < len(values[name])]
        lines += [(name, other) for other in values[name] if other != value] if wide else []
    singles = lines if wide else steps
    pairs = itertools.product(lines, steps) if wide else itertools.combinations(steps, 2)
    found = {}
    for chosen in itertools.chain(([move] for move in singles), (list(pair) for pair in pairs)):
        if len({name for name, _ in chosen}) < len(chosen):
            continue
        point = {**params, **dict(chosen)}
        if screened(point["nm"], counts_of(point)):
            continue
        found.setdefault(tuple(point.values()), (point, chosen))
    return list(found.values())


def _area(sizing):
    try:
        return drawn(sizing)[0]
    except (design_module.DesignError, ValueError):
        return None


def smaller(evaluator, params, area, wide=False):
    """[(point, moves, area, sizing)] of every neighbour of a point with less area, the smallest first,
    and the count of neighbours in the search space."""
    found = neighbours(params, wide)
    sizings = [candidate(point) for point, _ in found]
    kept = [(point, moves, sizing) for (point, moves), sizing in zip(found, sizings) if not isinstance(sizing, Exception)]
    areas = evaluator.pool.executor.map(_area, [sizing for *_, sizing in kept], chunksize=16)
    below = [(point, moves, drawn_area, sizing) for (point, moves, sizing), drawn_area in zip(kept, areas)
             if drawn_area is not None and drawn_area < area - AREA_SLACK]
    return sorted(below, key=lambda item: item[2]), len(found)


def smaller_neighbours(evaluator, params, area):
    """[(point, moves, area, figures)] of every neighbour of a point with less area, each predicted, and
    the count of neighbours in the search space."""
    below, total = smaller(evaluator, params, area)
    predicted = evaluator.many([sizing for *_, sizing in below])
    return [(point, moves, drawn_area, figures) for (point, moves, drawn_area, _), figures in zip(below, predicted)], total


def worst_corners(figures):
    """The corners where a point's figures lie worst, and the headroom corner: where a neighbour most
    likely breaks a constraint."""
    named = [figures.where(constraint).split(",")[0] for constraint in CONSTRAINTS if constraint.figure != "devices"]
    return sorted(set(named) | {HEADROOM_CORNER})


def descend(evaluator, params, figures, moves=MOVES):
    """From a point, move to the smallest feasible wide neighbour of less area until none is left or the
    count of moves is spent: [(params, figures)] of every point taken, the first the start. The
    neighbours are taken smallest first, a batch of four times the pool at a time, so the first batch
    that holds a feasible one holds the smallest. A neighbour is first predicted at the corners where
    the point lies worst, and predicted whole only where none of them breaks a constraint."""
    path = [(params, figures)]
    while len(path) <= moves:
        below, _ = smaller(evaluator, params, figures.area, wide=True)
        taken = None
        screen = worst_corners(figures)
        for first in range(0, len(below), 4 * evaluator.pool.parallel):
            batch = below[first:first + 4 * evaluator.pool.parallel]
            failing = evaluator.fails_at([sizing for *_, sizing in batch], screen)
            batch = [item for item, fails in zip(batch, failing) if not fails]
            predicted = evaluator.many([sizing for *_, sizing in batch])
            better = [(found, point) for (point, *_), found in zip(batch, predicted) if feasible(found)]
            if better:
                taken = min(better, key=lambda item: (round(item[0].area, 2), item[0].step_error[0]))
                break
        if taken is None:
            return path
        figures, params = taken
        path.append((params, figures))
    return path


def check_optimum(path=OUTPUT, parallel=PARALLEL, tables_folder=predict.TABLES, limits=predict.LIMITS, fit=predict.PELGROM,
                  design_folder=predict.DESIGN_TABLES):
    """Problems and report lines of the neighbour check: the design must meet every constraint, and no
    neighbour of smaller area may."""
    try:
        sizing = design_module.load(path)
    except design_module.DesignError as error:
        raise SizeError(str(error)) from None
    params = params_of(sizing)
    if params is None:
        raise SizeError(f"{path}: the design is not a point of the study's search space, so it has no neighbours to check")
    pool = Pool(parallel)
    try:
        evaluator = Evaluator(pool, tables_folder, limits, fit, design_folder)
        [own] = evaluator.many([sizing])
        smaller, total = smaller_neighbours(evaluator, params, own.area)
    finally:
        pool.close()
    problems = []
    if not feasible(own):
        failing = [constraint.name for constraint, value in zip(CONSTRAINTS, violations(own)) if value > 0]
        problems.append(f"{path}: the design itself fails {', '.join(failing) or own.failure}")
    lines = [f"neighbour check of {path}: {own.area:.1f} um2", *constraint_lines(own),
             f"{total} neighbours in the search space (one or two variables one grid step away), "
             f"{len(smaller)} of smaller area, each predicted at every corner"]
    refused = 0
    for point, moves, area, figures in smaller:
        change = ", ".join(f"{name} {value}" for name, value in moves)
        if figures.failure:
            refused += 1
            lines.append(f"  {area:8.1f} um2  {change}: can't be predicted ({figures.failure})")
            continue
        failing = [constraint.name for constraint, value in zip(CONSTRAINTS, violations(figures)) if value > 0]
        lines.append(f"  {area:8.1f} um2  {change}: {'fails ' + ', '.join(failing) if failing else 'meets every constraint'}")
        if not failing:
            problems.append(f"the neighbour {change} ({area:.1f} um2) meets every constraint with less area than {own.area:.1f} um2")
    lines.append(f"{refused} smaller neighbours can't be predicted; each counts as failing")
    return problems, lines


def check_command(arguments):
    try:
        problems, lines = check_optimum(arguments.design, arguments.parallel, arguments.tables, arguments.limits, arguments.pelgrom,
                                        arguments.design_tables)
    except SizeError as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for problem in problems:
        print(f"check-optimum: {problem}")
    print("optimum check failed" if problems else "optimum check passed")
    return 1 if problems else 0


def command(arguments):
    try:
        study, trial, whole, text = size(arguments.output, arguments.trials, arguments.parallel, arguments.work,
                                         arguments.report, arguments.tables, arguments.limits, arguments.pelgrom,
                                         arguments.design_tables)
    except (SizeError, design_module.DesignError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"{arguments.output} and {arguments.report or Path(arguments.work) / 'report.txt'}")
    return 0


def tables_command(arguments):
    try:
        sizings = [predict.load_design(path) for path in arguments.designs]
        written = build_tables(sizings, arguments.output, arguments.processes, arguments.temperatures, arguments.parallel)
    except (predict.PredictError, tables.TableError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    counts = {device: len(found) for device, found in table_geometries(sizings).items()}
    print(f"{len(written)} design tables in {arguments.output}: {counts['nfet']} switch geometries, {counts['pfet']} bias geometries")
    return 0


def add_command(commands):
    parser = commands.add_parser("size", help="size the block with an optuna study on the predictions of the tables")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--trials", type=int, default=TRIALS, help="the study's trial count")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    parser.add_argument("--work", default=str(WORK), help="folder of the report and the trial record")
    parser.add_argument("--report")
    check = commands.add_parser("check-optimum", help="predict every neighbour of a sized design and fail where a smaller one meets every constraint")
    check.add_argument("design", nargs="?", default=str(OUTPUT))
    check.add_argument("--parallel", type=int, default=2)
    extra = commands.add_parser("design-tables", help="sweep every switch and bias geometry of the search space and of the designs")
    extra.add_argument("designs", nargs="*")
    extra.add_argument("-o", "--output", default=str(predict.DESIGN_TABLES))
    extra.add_argument("--processes", nargs="+", default=list(tables.PROCESSES), choices=tables.PROCESSES)
    extra.add_argument("--temperatures", nargs="+", type=int, default=list(tables.TEMPERATURES))
    extra.add_argument("--parallel", type=int, default=2)
    for command_parser in (parser, check):
        command_parser.add_argument("--tables", default=str(predict.TABLES))
        command_parser.add_argument("--design-tables", default=str(predict.DESIGN_TABLES))
        command_parser.add_argument("--limits", default=str(predict.LIMITS))
        command_parser.add_argument("--pelgrom", default=str(predict.PELGROM))
