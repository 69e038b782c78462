import concurrent.futures
import itertools
import json
import math
import multiprocessing
import os
import shutil
import sys
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import optuna

from . import design as design_module
from . import files, predict, tables

TRIALS = 400
SEED = 20261221
STARTUP = 20
PARALLEL = 4
OUTPUT = Path("designs/fine_vga.toml")
WORK = Path("build/size")
CHECKED = 160
BATCH = 10
FAILED_AREA = 1e9

UNIT_W = (0.5, 1.0, 2.0)
UNIT_L = (0.15, 0.5, 1.0, 2.0)
NM = (4, 24)
OFFSET = 2
SCREEN_DB = 0.25
LAST_BRANCH = (1, 12)
SWITCH_NM = (140, 1000, 20)
MB_UNITS = (2, 16)
BIAS_W = (0.5, 1.0, 2.0, 4.0, 6.0, 8.0)
BIAS_L = (0.15, 0.5, 1.0, 2.0)
SWITCH_L = 0.15
IREF_UA = 10.0
HEADROOM_CORNER = "ss_low_hot"
DEVICES = 180
# The source that feeds iref in the receiver needs room below MR, as much as the hand sizing leaves.
IREF_COMPLIANCE = 200.0
DUMMIES = 14

# the hand sizing of doc/fine_vga.rst, the study's first trial
START = {"unit_w": 1.0, "unit_l": 1.0, "counts": "12: 3 4 5 6 8", "n5": 10, "switch_unit_w_nm": 1000, "mb_units": 8,
         "bias_w": 4.0, "bias_l": 1.0}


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
    Constraint("supply", "supply", 0.5, True, "mA", 0.025, 4),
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
    """The block's devices with these counts and the fewest of everything else: one unit in branch 5,
    the fewest MB units, and the layout's dummies."""
    sizing = design_module.Design("fine_vga", 1.0, 1.0, nm, (*counts, LAST_BRANCH[0]), 1.0, SWITCH_L, IREF_UA,
                                  MB_UNITS[0], 1.0, 1.0)
    return sizing.device_count() + DUMMIES


def count_sets():
    """nm and the asserted branch counts n0 to n4, as "nm: n0 n1 n2 n3 n4": every nm from NM in steps of
    4 and every count within OFFSET of base_branch, kept where the ideal steps lie within SCREEN_DB of
    2 dB and the fewest devices stay within the limit."""
    found = []
    for nm in range(NM[0], NM[1] + 1, 4):
        bases = [base_branch(nm, k) for k in range(design_module.BRANCHES - 1)]
        for counts in itertools.product(*(range(max(1, base - OFFSET), base + OFFSET + 1) for base in bases)):
            if ideal_error(nm, counts) <= SCREEN_DB and fewest_devices(nm, counts) <= DEVICES:
                found.append(f"{nm}: {' '.join(map(str, counts))}")
    return tuple(found)


def design_data(params):
    """The design file's tables of a point of the search space."""
    nm, counts = params["counts"].split(":")
    counts = [int(count) for count in counts.split()] + [params["n5"]]
    return {"name": "fine_vga",
            "unit": {"w": float(params["unit_w"]), "l": float(params["unit_l"])},
            "counts": {"nm": int(nm), **{f"n{k}": count for k, count in enumerate(counts)}},
            "switch": {"unit_w": params["switch_unit_w_nm"] / 1000, "l": SWITCH_L},
            "bias": {"iref_ua": IREF_UA, "mb_units": params["mb_units"], "w": float(params["bias_w"]), "l": float(params["bias_l"])}}


COUNT_SETS = count_sets()


def suggest(trial):
    trial.suggest_categorical("unit_w", UNIT_W)
    trial.suggest_categorical("unit_l", UNIT_L)
    trial.suggest_categorical("counts", COUNT_SETS)
    trial.suggest_int("n5", *LAST_BRANCH)
    trial.suggest_int("switch_unit_w_nm", SWITCH_NM[0], SWITCH_NM[1], step=SWITCH_NM[2])
    trial.suggest_int("mb_units", *MB_UNITS)
    trial.suggest_categorical("bias_w", BIAS_W)
    trial.suggest_categorical("bias_l", BIAS_L)
    return dict(trial.params)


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


def summary(result):
    settings = result.settings
    bandwidth = min((setting.bandwidth / 1e6, f"{result.corner.name}, setting {setting.setting}") for setting in settings)
    supply = max((setting.supply * 1e3, f"{result.corner.name}, setting {setting.setting}") for setting in settings)
    (setting, device), margin = min(result.margins.items(), key=lambda item: item[1])
    return CornerFigures(result.corner.name, list(result.steps), bandwidth, supply,
                         (margin, f"{result.corner.name}, {device} at setting {setting}"), result.yield_share, pin_of(result))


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
                   iref_pin=min((found.iref_pin for found in corners), key=lambda item: item[0]))


THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
_loaded = {}


def _inputs(setup):
    """The limits and the source of a worker, each loaded once."""
    tables_folder, design_folder, scaled, limits, fit = setup
    if setup not in _loaded:
        _loaded[setup] = (predict.load_limits(limits), predict.Source(tables_folder, design_folder, scaled))
    return _loaded[setup]


def _corner(sizing, name, setup):
    limits, source = _inputs(setup)
    try:
        found = predict.predict(sizing, limits, source, setup[4], corners=[name], layout=False)
    except predict.PredictError as error:
        return str(error)
    return summary(found.corners[name])


def _whole(sizing, setup):
    """Every row of the limits file, the study's figures and the bandwidth without wiring."""
    limits, source = _inputs(setup)
    try:
        prediction = predict.predict(sizing, limits, source, setup[4])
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


def setup_of(tables_folder, design_folder, scaled, limits, fit):
    return (str(tables_folder), str(design_folder), scaled, str(limits), str(fit))


def check_inputs(tables_folder, limits, fit):
    """The limits file, every main table of its corners and the Pelgrom fit, so a missing input stops the
    study instead of failing every trial."""
    try:
        loaded = predict.load_limits(limits)
        for corner in loaded.corners:
            predict.check_corner(corner, loaded.path)
            for device in tables.DEVICES:
                path = tables.table_path(tables_folder, device, corner.process, int(corner.temp))
                if not path.is_file():
                    raise predict.PredictError(f"{path}: no table there; make tables writes them")
        predict.coefficients(fit)
    except predict.PredictError as error:
        raise SizeError(str(error)) from None
    return loaded


class Evaluator:
    """Figures of candidates with the scaled look-up, predicted corner by corner in the pool, each
    candidate once."""

    def __init__(self, pool, tables_folder=predict.TABLES, limits=predict.LIMITS, fit=predict.PELGROM):
        self.limits = check_inputs(tables_folder, limits, fit)
        self.pool = pool
        self.setup = setup_of(tables_folder, predict.DESIGN_TABLES, True, limits, fit)
        self.found = {}

    def __call__(self, sizing):
        if sizing not in self.found:
            self.found[sizing] = self._evaluate(sizing)
        return self.found[sizing]

    def _evaluate(self, sizing):
        try:
            area, devices = drawn(sizing)
        except (design_module.DesignError, ValueError) as error:
            return Figures(FAILED_AREA, 0, failure=f"layout: {error}")
        names = [corner.name for corner in self.limits.corners]
        results = list(self.pool.executor.map(_corner, [sizing] * len(names), names, [self.setup] * len(names)))
        failures = [result for result in results if isinstance(result, str)]
        if failures:
            return Figures(area, devices, failure=failures[0])
        return combine(area, devices, results, self.limits)


def candidate(params):
    try:
        return design_module.parse(design_data(params), "<candidate>")
    except design_module.DesignError as error:
        return error


def run_study(evaluator, trials=TRIALS, seed=SEED, startup=STARTUP):
    """The study: TPE with a fixed seed over a fixed count of trials, the hand sizing first."""
    if trials < 1:
        raise SizeError(f"a study of {trials} trials tries nothing")
    warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(START)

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


def ranked(study):
    """Distinct feasible designs, smallest area first; equal areas by the least step error, which the
    scaled look-up gets wrong the most, then the earliest trial."""
    seen, found = set(), []
    order = sorted(study.trials, key=lambda trial: (round(trial.value, 2), trial.user_attrs["figures"].step_error or (0,), trial.number))
    for trial in order:
        figures = trial.user_attrs["figures"]
        sizing = candidate(trial.params)
        if feasible(figures) and sizing not in seen:
            seen.add(sizing)
            found.append((trial, sizing, figures))
    return found


def own_tables(pool, sizings, folder, tables_folder, limits, fit):
    """Rows, figures, unwired bandwidth and iref pin voltage of each candidate with design tables of their
    own geometries, built in one set, or the reason it can't be predicted; and the ngspice runs that built
    the tables."""
    try:
        written = predict.build_design_tables(sizings, folder, parallel=pool.parallel)
    except tables.TableError as error:
        raise SizeError(f"the design tables of the candidates failed: {error}") from None
    setup = setup_of(tables_folder, folder, False, limits, fit)
    return list(pool.executor.map(_whole, sizings, [setup] * len(sizings))), len(written)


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


def design_text(params, own, note):
    """The design file of a point of the search space, with the rows of its own-table prediction."""
    found, figures, unwired_bandwidth, pin = own
    data = design_data(params)
    lines = [f"# {note}", f"name = {toml_value(data['name'])}"]
    for table in ("unit", "counts", "switch", "bias"):
        lines += ["", f"[{table}]"] + [f"{key} = {toml_value(value)}" for key, value in data[table].items()]
    lines += ["", "# predicted with the design's own tables; the bandwidth includes the 140 fF wiring allowance", "[predicted]"]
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
    """Every trial's variables and scaled figures, one line each."""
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


def verify(path, folder, tables_folder=predict.TABLES, limits=predict.LIMITS, fit=predict.PELGROM, parallel=2):
    """The study's figures of a written design file, re-predicted from the file with design tables of its
    own geometries, built in folder."""
    try:
        sizing = design_module.load(path)
        loaded = predict.load_limits(limits)
        predict.build_design_tables([sizing], folder, parallel=parallel)
        prediction = predict.predict(sizing, loaded, predict.Source(tables_folder, folder), fit)
    except (design_module.DesignError, predict.PredictError, tables.TableError) as error:
        raise SizeError(str(error)) from None
    return figures_of(prediction, loaded)


def report(study, distinct, trial, sizing, scaled, own, runs, skipped, checked, batches, times):
    found, figures, unwired_bandwidth, _ = own
    feasible_count = sum(feasible(t.user_attrs["figures"]) for t in study.trials)
    failed = sum(bool(t.user_attrs["figures"].failure) for t in study.trials)
    lines = [f"size study: {len(study.trials)} trials, TPE sampler (multivariate, seed {SEED}, {STARTUP} start-up trials), "
             "trial 0 the hand sizing",
             f"distinct designs predicted: {distinct}; feasible trials: {feasible_count}; "
             f"trials that could not be drawn or predicted: {failed}",
             f"best area: {figures.area:.1f} um2 at trial {trial.number} (hand sizing 1999.2 um2)"]
    if skipped:
        lines.append(f"{len(skipped)} smaller feasible candidates failed with their own tables, the smallest {skipped[0]}; "
                     "the list is at the end")
    lines += ["optimum: " + ", ".join(f"{key} = {value}" for key, value in trial.params.items()),
              f"  unit {sizing.unit_w:g}/{sizing.unit_l:g} um, nm = {sizing.nm}, branches {', '.join(map(str, sizing.branches))}, "
              f"switch {sizing.switch_unit_w:g} um per unit, MB {sizing.mb_units} units of {sizing.bias_w:g}/{sizing.bias_l:g} um",
              f"{'constraint':<11} {'limit':<17} {'scaled':>12} {'own tables':>12}  {'worst at (own tables)':<46} binding"]
    for constraint in CONSTRAINTS:
        near = "yes" if constraint in binding(figures) else ""
        lines.append(f"{constraint.name:<11} {constraint.text():<17} {constraint.text(scaled.value(constraint)):>12} "
                     f"{constraint.text(figures.value(constraint)):>12}  {figures.where(constraint):<46} {near}")
    lines.append(f"{'area':<11} {'objective':<17} {scaled.area:>8.1f} um2 {figures.area:>8.1f} um2  bounding box")
    margins = ", ".join(f"{constraint.near:g}{' ' + constraint.unit if constraint.unit else ''} of {constraint.name}"
                        for constraint in CONSTRAINTS)
    lines.append(f"binding, within {margins}: {', '.join(c.name for c in binding(figures)) or 'none'}")
    lines.append(f"bandwidth without the wiring allowance: {unwired_bandwidth[0]:.1f} MHz at {unwired_bandwidth[1]}")
    lines.append("rows of the limits file, own tables:")
    for spec, value, unit, where, status in found:
        lines.append(f"  {spec['name']:<13} {predict.limit_text(spec):<19} {value:>10.{precision(unit)}f} {unit:<4} {where:<44} {status}")
    lines.append(f"ngspice runs: 0 in the study (every figure from the tables); {runs} for the design tables of "
                 f"the {checked} smallest candidates, in {batches} set{'s' if batches > 1 else ''} of up to {BATCH}")
    lines.append(f"wall time: study {times[0]:.1f} s, own-table re-prediction {times[1]:.1f} s")
    if skipped:
        lines += ["failed with their own tables:"] + [f"  {entry}" for entry in skipped]
    return "\n".join(lines) + "\n"


def size(output=OUTPUT, trials=TRIALS, parallel=PARALLEL, work=WORK, report_path=None, tables_folder=predict.TABLES,
         limits=predict.LIMITS, fit=predict.PELGROM):
    """Run the study, re-predict the best feasible candidates with their own tables until one holds,
    and write it; nothing is written unless one holds."""
    work = Path(work)
    report_path = Path(report_path) if report_path else work / "report.txt"
    start = time.monotonic()
    pool = Pool(parallel)
    try:
        evaluator = Evaluator(pool, tables_folder, limits, fit)
        study = run_study(evaluator, trials)
        studied = time.monotonic()
        write_through(work / "trials.csv", trials_text(study))
        candidates = ranked(study)
        if not candidates:
            raise SizeError(f"none of the {len(study.trials)} trials meets every constraint")
        skipped, runs, chosen = [], 0, None
        for first in range(0, min(len(candidates), CHECKED), BATCH):
            batch = candidates[first:first + BATCH]
            folder = work / "tables" / f"batch_{first // BATCH}"
            results, built = own_tables(pool, [sizing for _, sizing, _ in batch], folder, tables_folder, limits, fit)
            runs += built
            for (trial, sizing, scaled), own in zip(batch, results):
                if not isinstance(own, str) and feasible(own[1]):
                    chosen = trial, sizing, scaled, own
                    break
                reason = own if isinstance(own, str) else ", ".join(c.name for c, v in zip(CONSTRAINTS, violations(own[1])) if v > 0)
                skipped.append(f"trial {trial.number} ({scaled.area:.1f} um2): {reason}")
            if chosen:
                break
            # the tables of a set that holds no optimum are only kept while it is checked
            shutil.rmtree(folder)
        if not chosen:
            raise SizeError(f"none of the {min(len(candidates), CHECKED)} smallest feasible candidates meets every constraint "
                            f"with its own tables: {'; '.join(skipped)}")
        trial, sizing, scaled, own = chosen
        batches = first // BATCH + 1
    finally:
        pool.close()
    checked = time.monotonic()
    note = (f"optimum of bohgainstepsizer size: trial {trial.number} of {len(study.trials)}, TPE seed {SEED}; "
            f"own design tables in {folder.as_posix()}")

    def same(path):
        if design_module.load(path) != design_module.parse(design_data(trial.params), str(path)):
            raise SizeError(f"{path}: the written design does not read back as the optimum")

    text = report(study, len(evaluator.found), trial, sizing, scaled, own, runs, skipped, min(len(candidates), first + BATCH),
                  batches, (studied - start, checked - studied))
    write_through(output, design_text(trial.params, own, note), same)
    write_through(report_path, text)
    return study, trial, own, text


def command(arguments):
    try:
        study, trial, own, text = size(arguments.output, arguments.trials, arguments.parallel, arguments.work,
                                       arguments.report, arguments.tables, arguments.limits, arguments.pelgrom)
    except (SizeError, design_module.DesignError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"{arguments.output} and {arguments.report or Path(arguments.work) / 'report.txt'}")
    return 0


def add_command(commands):
    parser = commands.add_parser("size", help="size the block with an optuna study on the predictions of the tables")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--trials", type=int, default=TRIALS, help="the study's trial count")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    parser.add_argument("--work", default=str(WORK), help="folder of the optimum's design tables and the report")
    parser.add_argument("--report")
    parser.add_argument("--tables", default=str(predict.TABLES))
    parser.add_argument("--limits", default=str(predict.LIMITS))
    parser.add_argument("--pelgrom", default=str(predict.PELGROM))
