import concurrent.futures
import os
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import blocks as block_modules
from . import pelgrom, plots, spice

FIRST_SEED = 1001


class MonteCarloError(Exception):
    pass


class Sample(NamedTuple):
    steps: list
    level: float


def bench(block):
    return block.BENCHES / "mc.sp"


def level_name(block):
    """The name under which the mc bench prints the block's setting-0 level."""
    return block.LEVEL_SPREAD.split(".", 1)[1]


def extracted(block):
    """The extracted netlists of the last sign-off run that a sample includes: the block's, then those of the cells
    that its benches place beside it."""
    folder = Path(f"build/signoff/{block.NAME}/netlists")
    return [folder / f"{name}.spice" for name in (block.NAME, *getattr(block, "BENCH_CELLS", ()))]


def netlists(cell):
    return [Path(cell)] if isinstance(cell, (str, Path)) else [Path(path) for path in cell]


def corner(name, limits):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{limits}: can't read the limits file ({error})") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise MonteCarloError(f"{limits}: no corner {name}")


def mismatch_corners(limits):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{limits}: can't read the limits file ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("figure") == "mc.steps_held"]
    if len(rows) != 1 or "corners" not in rows[0]:
        raise MonteCarloError(f"{limits}: no one mismatch row (figure mc.steps_held) with its corners")
    return rows[0]["corners"]


def deck(cell, entry, seed, bench, mismatch_factor=1):
    """One sample: the kit's mismatch models, one seed and one copy of the block. A mismatch factor
    other than 1 overrides the kit's own after the models, scaling every mismatch sigma."""
    text = Path(bench).read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    parameters = " ".join(f"{key}={value}" for key, value in entry.get("params", {}).items())
    factor = f".param mismatch_factor={mismatch_factor:g}\n" if mismatch_factor != 1 else ""
    models = spice.models(entry["process"] + "_mm", entry.get("res"), entry.get("cap"))
    return (f"* mismatch sample {seed} at {entry['name']}\n{models}{factor}"
            f".option seed={seed}\n.temp {entry['temp']}\n.param vdd={entry['vdd']} {parameters}\n"
            + "".join(f".include {path.resolve()}\n" for path in netlists(cell)) + body)


def copies(text, name):
    """How many copies of the block a deck instantiates."""
    return len(re.findall(rf"(?mi)^x\S*\s.*\s{name}\s*$", text))


def sample(block, cell, entry, seed, folder, mismatch_factor=1, bench_path=None):
    """One sample on the block's mc bench, or on bench_path."""
    text = deck(cell, entry, seed, bench_path or bench(block), mismatch_factor)
    if copies(text, block.NAME) != 1:
        raise MonteCarloError(f"a deck must hold one block, and the sample of seed {seed} holds {copies(text, block.NAME)}")
    try:
        found = spice.values(spice.run(text, folder), str(Path(folder) / "run.log"))
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    steps, level = found.get("step_db", []), found.get(level_name(block), [])
    if len(steps) != block.STEPS or len(level) != 1:
        raise MonteCarloError(f"{Path(folder) / 'run.log'}: {len(steps)} steps and {len(level)} setting-0 levels printed, "
                              f"not {block.STEPS} and 1")
    return Sample(steps, level[0])


def run(block, cell, name, count, folder, parallel=None, first=FIRST_SEED, mismatch_factor=1):
    """count samples at a corner of the block's limits file, each its own ngspice run with its own fixed seed: [(seed, Sample)]."""
    return run_entry(block, cell, corner(name, block.LIMITS), count, folder, parallel, first, mismatch_factor)


def run_entry(block, cell, entry, count, folder, parallel=None, first=FIRST_SEED, mismatch_factor=1):
    for path in netlists(cell):
        if not path.is_file():
            raise MonteCarloError(f"{path}: no netlist")
    seeds = range(first, first + count)
    with concurrent.futures.ThreadPoolExecutor(parallel or os.cpu_count()) as pool:
        futures = [pool.submit(sample, block, cell, entry, seed, Path(folder) / f"seed_{seed}", mismatch_factor) for seed in seeds]
        return [(seed, future.result()) for seed, future in zip(seeds, futures)]


def held(block, steps):
    return all(abs(step - block.TARGET_DB) <= block.BAND_DB for step in steps)


def histogram(samples, name, nominal, band, bins=30):
    """A figure of one histogram panel per step of the samples, with the band's edges marked."""
    if not samples:
        raise MonteCarloError(f"no samples at {name} to draw")
    count = len(samples[0][1].steps)
    drawing = Figure(figsize=(6.4, 1.6 * count + 0.9), layout="constrained")
    FigureCanvasAgg(drawing)
    panels = drawing.subplots(count, 1, sharex=True, squeeze=False)[:, 0]
    for step, axes in enumerate(panels):
        axes.hist([found.steps[step] for _, found in samples], bins=bins, color=plots.OTHERS)
        for edge in (nominal - band, nominal + band):
            axes.axvline(edge, color=plots.HIGHLIGHT, linewidth=1)
        axes.set_title(f"step {step} ({step} to {step + 1})", fontsize=9, loc="left")
        axes.set_ylabel("samples", fontsize=8)
    panels[-1].set_xlabel(f"step (dB), band {nominal - band:g} to {nominal + band:g} dB in red")
    drawing.suptitle(f"{len(samples)} samples at {name}, seeds {samples[0][0]} to {samples[-1][0]}", fontsize=10)
    return drawing


def report(block, samples, name):
    lines = [f"{len(samples)} single-block samples at {name}, seeds {samples[0][0]} to {samples[-1][0]}"]
    for step in range(block.STEPS):
        values = [found.steps[step] for _, found in samples]
        mean = sum(values) / len(values)
        sigma, _ = pelgrom.spread(values)
        lines.append(f"step {step}: mean {mean:.4f} dB, sigma {sigma:.4f} dB, {min(values):.4f} to {max(values):.4f} dB")
    values = [found.level for _, found in samples]
    sigma, _ = pelgrom.spread(values)
    lines.append(f"setting-0 {level_name(block)}: mean {sum(values) / len(values):.4f}, sigma {sigma:.4f}")
    count = sum(held(block, found.steps) for _, found in samples)
    lines.append(f"held {block.TARGET_DB:g} +/- {block.BAND_DB:g} dB at every step: {count} of {len(samples)}")
    return "\n".join(lines) + "\n"


def mc500(arguments):
    try:
        block = block_modules.get(arguments.block)
    except block_modules.BlockError as error:
        raise MonteCarloError(str(error)) from None
    corners = mismatch_corners(block.LIMITS)
    if arguments.corner not in corners:
        raise MonteCarloError(f"{arguments.corner} is not a corner of the mismatch row ({', '.join(corners)})")
    folder = Path(arguments.output) / block.NAME / arguments.corner
    samples = run(block, arguments.netlist or extracted(block), arguments.corner, arguments.samples, folder / "runs", arguments.parallel,
                  arguments.seed)
    text = report(block, samples, arguments.corner)
    (folder / "samples.csv").write_text("seed," + ",".join(f"step{k}_db" for k in range(block.STEPS)) + f",{level_name(block)}\n" +
                                        "".join(f"{seed}," + ",".join(f"{value:.6f}" for value in (*found.steps, found.level)) + "\n"
                                                for seed, found in samples))
    plots.save(histogram(samples, arguments.corner, block.TARGET_DB, block.BAND_DB), folder / "histogram.svg",
               "generated by bohgainstepsizer mc500")
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"{folder / 'samples.csv'}, {folder / 'histogram.svg'} and {folder / 'report.txt'}")
    return 0


def add_command(commands):
    command = commands.add_parser("mc500", help="single-block Monte Carlo samples at one corner of the mismatch row")
    command.add_argument("corner")
    command.add_argument("--block", default=block_modules.DEFAULT)
    command.add_argument("--netlist", help="the block's netlist (default: its extracted netlist of the last sign-off run)")
    command.add_argument("--samples", type=int, default=500)
    command.add_argument("-o", "--output", default="build/mc500")
    command.add_argument("--parallel", type=int)
    command.add_argument("--seed", type=int, default=FIRST_SEED, help="the first seed")
