import concurrent.futures
import dataclasses
import itertools
import json
import multiprocessing
import os
import sys
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from . import blocks, files, predict, prediction, tables
from . import design as design_module

TRIALS = 400
SEED = 20261221
STARTUP = 20
PARALLEL = 4
WORK = Path("build/size")
FAILED_AREA = 1e9
AREA_SLACK = 0.01
MOVES = 40
STARTS = 12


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


@dataclass
class Figures:
    """The study's figures of one candidate: the area, the device count, and each other figure as
    (worst value, where) under the name of its constraint's figure."""
    area: float
    devices: int
    values: dict = field(default_factory=dict)
    failure: str = ""

    def value(self, constraint):
        if constraint.figure == "devices":
            return self.devices
        if constraint.figure == "area":
            return self.area
        return self.values[constraint.figure][0]

    def where(self, constraint):
        if constraint.figure == "devices":
            return "layout, dummies included"
        if constraint.figure == "area":
            return "bounding box"
        return self.values[constraint.figure][1]

    def get(self, figure):
        return self.values[figure]


def violation(constraint, value):
    """How far a value lies past its limit, over the limit; zero or less meets it."""
    excess = value - constraint.limit if constraint.upper else constraint.limit - value
    return excess / abs(constraint.limit)


def violations(figures, constraints):
    if figures.failure:
        return [1.0] * len(constraints)
    return [violation(constraint, figures.value(constraint)) for constraint in constraints]


def feasible(figures, constraints):
    return all(value <= 0 for value in violations(figures, constraints))


def failing(figures, constraints):
    return [constraint.name for constraint, value in zip(constraints, violations(figures, constraints)) if value > 0]


def binding(figures, constraints):
    """Constraints whose figure lies within its margin of the limit."""
    return [constraint for constraint in constraints if abs(figures.value(constraint) - constraint.limit) <= constraint.near]


def candidate(space, params):
    """The design of a point, or the error that refuses it: a point outside the screen of the space or
    a device under the kit's minimum."""
    reason = space.screened(params)
    if reason:
        return design_module.DesignError(f"<candidate>: {reason}")
    try:
        return space.candidate(params)
    except design_module.DesignError as error:
        return error


def table_geometries(space, sizings=()):
    """The design tables' geometries: the search space's and those of the given designs."""
    found = space.space_geometries()
    for device, geometries in space.design_geometries(sizings).items():
        found[device] = sorted(set(found.get(device, ())) | set(geometries))
    return found


def around(space, sizings, copies=True):
    """The designs with every neighbour of each in the search space and, with copies, the prediction check's
    copies of each: every design that the checks of committed designs predict."""
    found = list(sizings)
    for sizing in sizings:
        params = space.params_of(sizing)
        if params is not None:
            designs = [candidate(space, point) for point, _ in neighbours(space, params)]
            found += [design for design in designs if not isinstance(design, Exception)]
        if copies and getattr(blocks.of(sizing), "scaled", None) is not None:
            found += list(prediction.copies(sizing).values())
    return found


def design_place(space, folder=predict.DESIGN_TABLES):
    """The folder of a space's design tables: a space with axes of its own keeps them in a folder of its own."""
    own = getattr(space, "TABLE_FOLDER", None)
    return Path(folder) / own if own else Path(folder)


def design_axes(space, device):
    """The axes of a space's design tables of one device: its own, or switches on the switch axes and bias
    units on the main axes."""
    own = getattr(space, "TABLE_AXES", None)
    if own is not None:
        return own
    return predict.SWITCH_AXES if device == "nfet" else tables.MAIN


def build_tables(space, sizings=(), folder=predict.DESIGN_TABLES, processes=tables.PROCESSES, temperatures=tables.TEMPERATURES,
                 parallel=None, report=None, whole=True):
    """Design tables of every geometry of the search space (unless whole is false) and of the designs that the
    main grid lacks, on the space's axes."""
    written = []
    chosen = table_geometries(space, sizings) if whole else space.design_geometries(sizings)
    for device, geometries in chosen.items():
        if geometries:
            written += tables.build(design_place(space, folder), processes, temperatures, (device,), tuple(geometries),
                                    parallel=parallel, report=report, axes=design_axes(space, device))
    return written


def drawn(sizing):
    """Bounding box area (um2) and transistor count of the whole block, from the layout generator."""
    from .layout import top
    name = blocks.of(sizing).NAME
    whole = top.library(sizing)[name][name]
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
    target: float
    values: dict


def summary(result, block):
    return CornerFigures(result.corner.name, list(result.steps), block.TARGET_DB, block.space.summary(result))


def combine(area, devices, corners, limits, space):
    """The study's figures from each corner's summary: the signed worst step, and the worst of every other
    figure, the first in the limits file's order where two are equal."""
    order = [corner.name for corner in limits.corners]
    corners = sorted(corners, key=lambda found: order.index(found.name))
    name, step, deviation = predict.worst({found.name: [value - found.target for value in found.steps] for found in corners}, order)
    values = {"step_error": (abs(deviation), f"{name}, step {step}")}
    for constraint in space.CONSTRAINTS:
        if constraint.figure in ("step_error", "devices", "area"):
            continue
        found = [corner.values[constraint.figure] for corner in corners if constraint.figure in corner.values]
        if not found:
            raise SizeError(f"{limits.path}: the prediction gave no {constraint.figure} at any corner")
        values[constraint.figure] = (max if constraint.upper else min)(found, key=lambda item: item[0])
    return Figures(area, devices, values)


def breaks(found, constraints):
    """Whether one corner's summary alone breaks a constraint; a summary of every corner is needed to
    show that none is broken."""
    values = {"step_error": max(abs(value - found.target) for value in found.steps)}
    values.update({figure: value[0] for figure, value in found.values.items()})
    return any(violation(constraint, values[constraint.figure]) > 0 for constraint in constraints if constraint.figure in values)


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
    return summary(found.corners[name], blocks.of(sizing))


def _whole(sizing, setup):
    """Every row of the limits file, the study's figures and the block's extras."""
    limits, source = _inputs(setup)
    try:
        prediction = predict.predict(sizing, limits, source, setup[3])
    except predict.PredictError as error:
        return str(error)
    return rows(prediction), figures_of(prediction, limits), prediction.block.space.extras(prediction)


def _area(sizing):
    try:
        return drawn(sizing)[0]
    except (design_module.DesignError, ValueError):
        return None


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


def check_inputs(space, tables_folder, design_folder, limits, fit, needed=None):
    """The limits file, every main and design table of its corners with every geometry of the search
    space (or of the needed designs), and the Pelgrom fit, so a missing input stops the study instead of
    failing every trial."""
    from . import lookup
    what = "the search space" if needed is None else "the design and its neighbours"
    try:
        loaded = predict.load_limits(limits)
        needed = space.space_geometries() if needed is None else needed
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
                if not needed.get(device):
                    continue
                path = tables.table_path(design_place(space, design_folder), device, *key)
                if not path.is_file():
                    raise predict.PredictError(f"{path}: no design table there; make design-tables writes them")
                try:
                    held = lookup.load(path).geometries
                except tables.TableError as error:
                    raise predict.PredictError(str(error)) from None
                missing = [geometry for geometry in needed[device] if not any(
                    abs(geometry[0] - w) <= predict.SLACK and abs(geometry[1] - l) <= predict.SLACK for w, l in held)]
                if missing:
                    raise predict.PredictError(f"{path}: {len(missing)} geometries of {what} are missing, the first "
                                               f"{missing[0][0]:g}/{missing[0][1]:g} um; make design-tables writes them")
        predict.coefficients(fit)
    except predict.PredictError as error:
        raise SizeError(str(error)) from None
    return loaded


class Evaluator:
    """Figures of a block's candidates, each predicted with the tables of its own geometries, corner by
    corner in the pool, each candidate once."""

    def __init__(self, pool, block, tables_folder=predict.TABLES, limits=None, fit=predict.PELGROM,
                 design_folder=predict.DESIGN_TABLES, needed=None):
        limits = limits or block.LIMITS
        self.block, self.space = block, blocks.part(block, "space")
        self.limits = check_inputs(self.space, tables_folder, design_folder, limits, fit, needed)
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
            found.append(any(isinstance(result, str) or breaks(result, self.space.CONSTRAINTS) for result in corners))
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
            found.append(Figures(area, devices, failure=failures[0]) if failures
                         else combine(area, devices, corners, self.limits, self.space))
        return found


def run_study(evaluator, trials=TRIALS, seed=SEED, startup=STARTUP, enqueued=None):
    """The study: TPE with a fixed seed over a fixed count of trials, the enqueued points first."""
    if trials < 1:
        raise SizeError(f"a study of {trials} trials tries nothing")
    space = evaluator.space
    enqueued = space.ENQUEUED if enqueued is None else enqueued
    warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    for point in enqueued:
        study.enqueue_trial(point)

    def objective(trial):
        sizing = candidate(space, space.suggest(trial))
        if isinstance(sizing, design_module.DesignError):
            figures = Figures(FAILED_AREA, 0, failure=str(sizing))
        else:
            figures = evaluator(sizing)
        for constraint, value in zip(space.CONSTRAINTS, violations(figures, space.CONSTRAINTS)):
            trial.set_constraint(constraint.name, value)
        trial.set_user_attr("figures", figures)
        return figures.area

    study.optimize(objective, n_trials=trials)
    first = study.trials[0].user_attrs["figures"]
    if first.failure:
        raise SizeError(f"the study's first trial can't be predicted: {first.failure}")
    return study


def ranking(trial):
    return round(trial.value, 2), trial.user_attrs["figures"].get("step_error")[0], trial.number


def least_sigma(study, constraints):
    """The least gain sigma of the trials that meet every other constraint, with its trial, or None."""
    found = []
    for trial in study.trials:
        figures = trial.user_attrs["figures"]
        if not figures.failure and all(value <= 0 for constraint, value in zip(constraints, violations(figures, constraints))
                                       if constraint.name != "gain_sigma"):
            found.append((figures.get("gain_sigma")[0], trial.number))
    return min(found) if found else None


def best(study, constraints):
    """The feasible trial of least area; equal areas by the least step error, then the earliest trial."""
    found = [trial for trial in study.trials if feasible(trial.user_attrs["figures"], constraints)]
    if not found:
        share = next((constraint for constraint in constraints if constraint.name == "gain_sigma"), None)
        least = least_sigma(study, constraints) if share else None
        reached = (f"; the least gain sigma of a trial that meets every other constraint is {share.text(least[0])}, at trial "
                   f"{least[1]}" if least else "; no trial meets the other constraints either")
        raise SizeError(f"none of the {len(study.trials)} trials meets every constraint{reached}")
    return min(found, key=ranking)


def starts(study, space, count=STARTS):
    """The best feasible trial of each class of the space's CLASSES, the smallest first, at most count of them."""
    found, seen = [], set()
    for trial in sorted((trial for trial in study.trials if feasible(trial.user_attrs["figures"], space.CONSTRAINTS)), key=ranking):
        key = tuple(trial.params[name] for name in space.CLASSES)
        if key not in seen:
            seen.add(key)
            found.append(trial)
    if not found:
        best(study, space.CONSTRAINTS)
    return found[:count]


def neighbours(space, params, wide=False):
    """Every point of the search space one grid step up or down in one variable or in two, with the
    moves that made it; points outside the space are left out. Wide, the first variable of a move may
    take any value of its grid, which lets a descent cross the steps that the rows of the layout put
    into the area."""
    values = space.grid()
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
        if space.screened(point):
            continue
        found.setdefault(tuple(point.values()), (point, chosen))
    return list(found.values())


def smaller(evaluator, params, area, wide=False):
    """[(point, moves, area, sizing)] of every neighbour of a point with less area, the smallest first,
    and the count of neighbours in the search space."""
    found = neighbours(evaluator.space, params, wide)
    sizings = [candidate(evaluator.space, point) for point, _ in found]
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


def worst_corners(figures, space):
    """The corners where a point's figures lie worst, and the headroom corner: where a neighbour most
    likely breaks a constraint."""
    named = [figures.where(constraint).split(",")[0] for constraint in space.CONSTRAINTS if constraint.figure not in ("devices", "area")]
    return sorted(set(named) | {space.HEADROOM_CORNER})


def descend(evaluator, params, figures, moves=MOVES):
    """From a point, move to the smallest feasible wide neighbour of less area until none is left or the
    count of moves is spent: [(params, figures)] of every point taken, the first the start. The
    neighbours are taken smallest first, a batch of four times the pool at a time, so the first batch
    that holds a feasible one holds the smallest. A neighbour is first predicted at the corners where
    the point lies worst, and predicted whole only where none of them breaks a constraint."""
    constraints = evaluator.space.CONSTRAINTS
    path = [(params, figures)]
    while len(path) <= moves:
        below, _ = smaller(evaluator, params, figures.area, wide=True)
        screen = worst_corners(figures, evaluator.space)
        taken = None
        for first in range(0, len(below), 4 * evaluator.pool.parallel):
            batch = below[first:first + 4 * evaluator.pool.parallel]
            failing_at = evaluator.fails_at([sizing for *_, sizing in batch], screen)
            batch = [item for item, fails in zip(batch, failing_at) if not fails]
            predicted = evaluator.many([sizing for *_, sizing in batch])
            better = [(found, point) for (point, *_), found in zip(batch, predicted) if feasible(found, constraints)]
            if better:
                taken = min(better, key=lambda item: (round(item[0].area, 2), item[0].get("step_error")[0]))
                break
        if taken is None:
            return path
        figures, params = taken
        path.append((params, figures))
    return path


def figures_of(prediction, limits):
    block = prediction.block
    area, devices = drawn(prediction.sizing)
    corners = [summary(result, block) for result in prediction.corners.values()]
    return combine(area, devices, corners, limits, block.space)


def precision(unit):
    return 4 if unit in ("dB", "mA", "mS", "") else 1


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
        return repr(round(float(value), 6))
    return json.dumps(str(value))


def design_text(space, params, whole, note):
    """The design file of a point of the search space, with the rows of its prediction."""
    found, figures, extras = whole
    data = space.design_data(params)
    lines = [f"# {note}", f"name = {toml_value(data['name'])}"]
    for table, entries in data.items():
        if isinstance(entries, dict):
            lines += ["", f"[{table}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    note = f"; {space.PREDICTED_NOTE}" if space.PREDICTED_NOTE else ""
    lines += ["", f"# predicted with the tables of the design's own geometries{note}", "[predicted]"]
    entries = [(spec["name"], value, unit, where, {"limit": predict.limit_text(spec), "status": status})
               for spec, value, unit, where, status in found]
    step, where = figures.get("step_error")
    entries.append(("step_error", step, "dB", where, {}))
    entries += [(name, value, unit, where, {}) for name, value, where, unit in extras]
    entries.append(("devices", figures.devices, "", "layout, dummies included", {}))
    for name, value, unit, where, extra in entries:
        value = value if isinstance(value, int) else round(value, precision(unit))
        entry = {"value": value, "unit": unit, "at": where, **extra}
        lines.append(f"{name} = {{{', '.join(f'{key} = {toml_value(item)}' for key, item in entry.items())}}}")
    return "\n".join(lines) + "\n"


def trials_text(study, space):
    """Every trial's variables and figures, one line each."""
    names = list(space.START)
    constraints = space.CONSTRAINTS
    header = ["trial", *names, "area_um2", *(constraint.name for constraint in constraints), "feasible", "failure"]
    lines = [",".join(header)]
    for trial in study.trials:
        figures = trial.user_attrs["figures"]
        values = [figures.value(constraint) if not figures.failure else "" for constraint in constraints]
        cells = [trial.number, *(trial.params[name] for name in names), round(figures.area, 2), *values,
                 feasible(figures, constraints), figures.failure]
        lines.append(",".join(json.dumps(cell) if isinstance(cell, str) else str(cell) for cell in cells))
    return "\n".join(lines) + "\n"


def write_through(path, text, check=None):
    """Write a file through a temporary file beside it, checked before it replaces anything."""
    with files.replacing(path) as temporary:
        temporary.write_text(text)
        if check:
            check(temporary)
    return Path(path)


def verify(path, tables_folder=predict.TABLES, limits=None, fit=predict.PELGROM, design_folder=predict.DESIGN_TABLES):
    """The study's figures of a written design file, predicted again from the file."""
    try:
        sizing = design_module.load(path)
        loaded = predict.load_limits(limits or blocks.of(sizing).LIMITS)
        prediction = predict.predict(sizing, loaded, predict.Source(tables_folder, design_folder), fit)
    except (design_module.DesignError, predict.PredictError, tables.TableError) as error:
        raise SizeError(str(error)) from None
    return figures_of(prediction, loaded)


def constraint_lines(figures, constraints):
    lines = [f"{'constraint':<11} {'limit':<17} {'predicted':>12}  {'worst at':<46} binding"]
    near = binding(figures, constraints)
    for constraint in constraints:
        lines.append(f"{constraint.name:<11} {constraint.text():<17} {constraint.text(figures.value(constraint)):>12}  "
                     f"{figures.where(constraint):<46} {'yes' if constraint in near else ''}")
    lines.append(f"{'area':<11} {'objective':<17} {figures.area:>8.1f} um2  bounding box")
    return lines


def report(study, distinct, paths, trial, path, sizing, whole, seconds, space):
    found, figures, extras = whole
    constraints = space.CONSTRAINTS
    feasible_count = sum(feasible(t.user_attrs["figures"], constraints) for t in study.trials)
    failed = sum(bool(t.user_attrs["figures"].failure) for t in study.trials)
    first = best(study, constraints)
    lines = [f"size study: {len(study.trials)} trials, TPE sampler (multivariate, seed {SEED}, {STARTUP} start-up trials), "
             f"{len(space.ENQUEUED)} enqueued first",
             f"distinct designs predicted: {distinct}; feasible trials: {feasible_count}; "
             f"trials that could not be drawn or predicted: {failed}",
             f"best trial: {first.value:.1f} um2 at trial {first.number}",
             f"descents from the best feasible trial of each class of {', '.join(space.CLASSES)}, at most {STARTS}:"]
    for start_trial, start_path in paths:
        lines.append(f"  trial {start_trial.number}: {start_trial.value:.1f} um2 to {start_path[-1][1].area:.1f} um2 in "
                     f"{len(start_path) - 1} moves, " + ", ".join(f"{name} = {start_trial.params[name]}" for name in space.CLASSES))
    lines.append(f"kept: the descent from trial {trial.number}")
    for params, found_figures in path[1:]:
        lines.append(f"  smaller neighbour: {found_figures.area:.1f} um2, " + ", ".join(f"{key} = {value}" for key, value in params.items()
                                                                                    if value != path[0][0][key]))
    lines += [f"optimum: {figures.area:.1f} um2, {len(path) - 1} moves to smaller neighbours after trial {trial.number}",
              "  " + ", ".join(f"{key} = {value}" for key, value in path[-1][0].items())]
    lines += constraint_lines(figures, constraints)
    margins = ", ".join(f"{constraint.near:g}{' ' + constraint.unit if constraint.unit else ''} of {constraint.name}"
                        for constraint in constraints)
    lines.append(f"binding, within {margins}: {', '.join(c.name for c in binding(figures, constraints)) or 'none'}")
    lines += [f"{name}: {value:.{precision(unit)}f} {unit} at {where}" for name, value, where, unit in extras]
    lines.append("rows of the limits file:")
    for spec, value, unit, where, status in found:
        lines.append(f"  {spec['name']:<13} {predict.limit_text(spec):<19} {value:>10.{precision(unit)}f} {unit:<4} {where:<44} {status}")
    lines.append("ngspice runs: 0 in the study (every figure from the main and design tables)")
    lines.append(f"wall time: study {seconds[0]:.1f} s, neighbour descents and final prediction {seconds[1]:.1f} s")
    return "\n".join(lines) + "\n"


def size(block, output=None, trials=TRIALS, parallel=PARALLEL, work=WORK, report_path=None, tables_folder=predict.TABLES,
         limits=None, fit=predict.PELGROM, design_folder=predict.DESIGN_TABLES, moves=MOVES, enqueued=None):
    """Run the study of a block and write its feasible trial of least area; nothing is written unless
    one is feasible."""
    space = blocks.part(block, "space")
    output = Path(output or block.DESIGN)
    work = Path(work)
    report_path = Path(report_path) if report_path else work / "report.txt"
    start = time.monotonic()
    pool = Pool(parallel)
    try:
        evaluator = Evaluator(pool, block, tables_folder, limits, fit, design_folder)
        study = run_study(evaluator, trials, enqueued=enqueued)
        write_through(work / "trials.csv", trials_text(study, space))
        studied = time.monotonic()
        paths = [(trial, descend(evaluator, dict(trial.params), trial.user_attrs["figures"], moves)) for trial in starts(study, space)]
        trial, path = min(paths, key=lambda item: (round(item[1][-1][1].area, 2), item[1][-1][1].get("step_error")[0], item[0].number))
        params = path[-1][0]
        sizing = candidate(space, params)
        whole = _whole(sizing, setup_of(tables_folder, design_folder, limits or block.LIMITS, fit))
    finally:
        pool.close()
    if isinstance(whole, str):
        raise SizeError(f"the optimum can't be predicted again: {whole}")
    moved = f", then {len(path) - 1} moves to smaller neighbours" if len(path) > 1 else ""
    note = f"optimum of bohgainstepsizer size: trial {trial.number} of {len(study.trials)}, TPE seed {SEED}{moved}"

    def same(written):
        if design_module.load(written) != dataclasses.replace(sizing, path=str(written)):
            raise SizeError(f"{written}: the written design does not read back as the optimum")

    text = report(study, len(evaluator.found), paths, trial, path, sizing, whole, (studied - start, time.monotonic() - studied), space)
    write_through(output, design_text(space, params, whole, note), same)
    write_through(report_path, text)
    return study, trial, whole, text


def check_optimum(path, parallel=PARALLEL, tables_folder=predict.TABLES, limits=None, fit=predict.PELGROM,
                  design_folder=predict.DESIGN_TABLES):
    """Problems and report lines of the neighbour check: the design must meet every constraint, and no
    neighbour of smaller area may."""
    try:
        sizing = design_module.load(path)
    except design_module.DesignError as error:
        raise SizeError(str(error)) from None
    block = blocks.of(sizing)
    space = blocks.part(block, "space")
    params = space.params_of(sizing)
    if params is None:
        raise SizeError(f"{path}: the design is not a point of the study's search space, so it has no neighbours to check")
    needed = space.design_geometries(around(space, [sizing], copies=False))
    pool = Pool(parallel)
    try:
        evaluator = Evaluator(pool, block, tables_folder, limits, fit, design_folder, needed)
        [own] = evaluator.many([sizing])
        found, total = smaller_neighbours(evaluator, params, own.area)
    finally:
        pool.close()
    constraints = space.CONSTRAINTS
    problems = []
    if not feasible(own, constraints):
        problems.append(f"{path}: the design itself fails {', '.join(failing(own, constraints)) or own.failure}")
    lines = [f"neighbour check of {path}: {own.area:.1f} um2", *(constraint_lines(own, constraints) if not own.failure else [own.failure]),
             f"{total} neighbours in the search space (one or two variables one grid step away), "
             f"{len(found)} of smaller area, each predicted at every corner"]
    refused = 0
    for point, moves, area, figures in found:
        change = ", ".join(f"{name} {value}" for name, value in moves)
        if figures.failure:
            refused += 1
            lines.append(f"  {area:8.1f} um2  {change}: can't be predicted ({figures.failure})")
            continue
        broken = failing(figures, constraints)
        lines.append(f"  {area:8.1f} um2  {change}: {'fails ' + ', '.join(broken) if broken else 'meets every constraint'}")
        if not broken:
            problems.append(f"the neighbour {change} ({area:.1f} um2) meets every constraint with less area than {own.area:.1f} um2")
    lines.append(f"{refused} smaller neighbours can't be predicted; each counts as failing")
    return problems, lines


def check_command(arguments):
    try:
        problems, lines = check_optimum(arguments.design or blocks.get(arguments.block).DESIGN, arguments.parallel, arguments.tables,
                                        arguments.limits, arguments.pelgrom, arguments.design_tables)
    except (SizeError, blocks.BlockError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for problem in problems:
        print(f"check-optimum: {problem}")
    print("optimum check failed" if problems else "optimum check passed")
    return 1 if problems else 0


def command(arguments):
    try:
        block = blocks.get(arguments.block)
        study, trial, whole, text = size(block, arguments.output, arguments.trials, arguments.parallel, arguments.work,
                                         arguments.report, arguments.tables, arguments.limits, arguments.pelgrom,
                                         arguments.design_tables)
    except (SizeError, design_module.DesignError, blocks.BlockError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"{arguments.output or block.DESIGN} and {arguments.report or Path(arguments.work) / 'report.txt'}")
    return 0


def tables_command(arguments):
    try:
        block = blocks.get(arguments.block)
        space = blocks.part(block, "space")
        sizings = [predict.load_design(path) for path in arguments.designs]
        if arguments.neighbours:
            sizings = around(space, sizings)
            written = build_tables(space, sizings, arguments.output, arguments.processes, arguments.temperatures, arguments.parallel,
                                   whole=False)
        else:
            if getattr(block, "scaled", None) is not None:
                sizings += [copy for sizing in sizings for copy in prediction.copies(sizing).values()]
            written = build_tables(space, sizings, arguments.output, arguments.processes, arguments.temperatures, arguments.parallel)
    except (predict.PredictError, tables.TableError, blocks.BlockError, prediction.PredictionError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    geometries = block.space.design_geometries(sizings) if arguments.neighbours else table_geometries(block.space, sizings)
    counts = {device: len(found) for device, found in geometries.items()}
    print(f"{len(written)} design tables in {design_place(block.space, arguments.output)}: "
          + ", ".join(f"{count} {device} geometries" for device, count in counts.items()))
    return 0


def add_command(commands):
    parser = commands.add_parser("size", help="size a block with an optuna study on the predictions of the tables")
    parser.add_argument("-o", "--output", help="the design file (default: the block's)")
    parser.add_argument("--trials", type=int, default=TRIALS, help="the study's trial count")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    parser.add_argument("--work", default=str(WORK), help="folder of the report and the trial record")
    parser.add_argument("--report")
    check = commands.add_parser("check-optimum", help="predict every neighbour of a sized design and fail where a smaller one meets every constraint")
    check.add_argument("design", nargs="?")
    check.add_argument("--parallel", type=int, default=os.cpu_count(), help="worker processes (default: the machine's cores)")
    extra = commands.add_parser("design-tables", help="sweep every switch and bias geometry of a block's search space and of the designs")
    extra.add_argument("designs", nargs="*")
    extra.add_argument("-o", "--output", default=str(predict.DESIGN_TABLES))
    extra.add_argument("--processes", nargs="+", default=list(tables.PROCESSES), choices=tables.PROCESSES)
    extra.add_argument("--temperatures", nargs="+", type=int, default=list(tables.TEMPERATURES))
    extra.add_argument("--parallel", type=int, default=os.cpu_count(), help="ngspice runs at once (default: the machine's cores)")
    extra.add_argument("--neighbours", action="store_true",
                       help="the designs, their prediction copies and their neighbours only, not the whole search space")
    for command_parser in (parser, check, extra):
        command_parser.add_argument("--block", default=blocks.DEFAULT)
    for command_parser in (parser, check):
        command_parser.add_argument("--tables", default=str(predict.TABLES))
        command_parser.add_argument("--design-tables", default=str(predict.DESIGN_TABLES))
        command_parser.add_argument("--limits", help="the limits file (default: the block's)")
        command_parser.add_argument("--pelgrom", default=str(predict.PELGROM))
