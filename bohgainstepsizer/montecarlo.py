import argparse
import concurrent.futures
import os
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import pelgrom, plots, spice

LIMITS = Path("signoff/fine_vga.limits.toml")
BENCH = Path("benches/mc.sp")
EXTRACTED = Path("build/signoff/fine_vga/netlists/fine_vga.spice")
FIRST_SEED = 1001
BAND = 0.3
STEPS = 6


class MonteCarloError(Exception):
    pass


class Sample(NamedTuple):
    steps: list
    gain0: float


def corner(name, limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{limits}: can't read the limits file ({error})") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise MonteCarloError(f"{limits}: no corner {name}")


def mismatch_corners(limits=LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    [row] = [row for row in table["spec"] if row["name"] == "mismatch"]
    return row["corners"]


def deck(cell, entry, seed, bench=BENCH, mismatch_factor=1):
    """One sample: the kit's mismatch models, one seed and one copy of the block. A mismatch factor
    other than 1 overrides the kit's own after the models, scaling every mismatch sigma."""
    text = Path(bench).read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    parameters = " ".join(f"{key}={value}" for key, value in entry.get("params", {}).items())
    factor = f".param mismatch_factor={mismatch_factor:g}\n" if mismatch_factor != 1 else ""
    return (f"* mismatch sample {seed} at {entry['name']}\n{spice.models(entry['process'] + '_mm')}{factor}"
            f".option seed={seed}\n.temp {entry['temp']}\n.param vdd={entry['vdd']} {parameters}\n"
            f".include {Path(cell).resolve()}\n{body}")


def blocks(text):
    """How many copies of the block a deck instantiates."""
    return len(re.findall(r"(?mi)^x\S*\s.*\sfine_vga\s*$", text))


def sample(cell, entry, seed, folder, bench=BENCH, mismatch_factor=1):
    text = deck(cell, entry, seed, bench, mismatch_factor)
    if blocks(text) != 1:
        raise MonteCarloError(f"a deck must hold one block, and the sample of seed {seed} holds {blocks(text)}")
    try:
        found = spice.values(spice.run(text, folder), str(Path(folder) / "run.log"))
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    steps, gain0 = found.get("step_db", []), found.get("gain0_db", [])
    if len(steps) != STEPS or len(gain0) != 1:
        raise MonteCarloError(f"{Path(folder) / 'run.log'}: {len(steps)} steps and {len(gain0)} setting-0 gains printed, "
                              f"not {STEPS} and 1")
    return Sample(steps, gain0[0])


def run(cell, name, count, folder, parallel=None, first=FIRST_SEED, mismatch_factor=1):
    """count samples at a corner of the limits file, each its own ngspice run with its own fixed seed: [(seed, Sample)]."""
    return run_entry(cell, corner(name), count, folder, parallel, first, mismatch_factor)


def run_entry(cell, entry, count, folder, parallel=None, first=FIRST_SEED, mismatch_factor=1):
    if not Path(cell).is_file():
        raise MonteCarloError(f"{cell}: no netlist")
    seeds = range(first, first + count)
    with concurrent.futures.ThreadPoolExecutor(parallel or os.cpu_count()) as pool:
        futures = [pool.submit(sample, cell, entry, seed, Path(folder) / f"seed_{seed}", BENCH, mismatch_factor) for seed in seeds]
        return [(seed, future.result()) for seed, future in zip(seeds, futures)]


def held(steps):
    return all(abs(step - 2) <= BAND for step in steps)


def histogram(samples, name, nominal=2, band=BAND, bins=30):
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


def report(samples, name):
    lines = [f"{len(samples)} single-block samples at {name}, seeds {samples[0][0]} to {samples[-1][0]}"]
    for step in range(STEPS):
        values = [found.steps[step] for _, found in samples]
        mean = sum(values) / len(values)
        sigma, _ = pelgrom.spread(values)
        lines.append(f"step {step}: mean {mean:.4f} dB, sigma {sigma:.4f} dB, {min(values):.4f} to {max(values):.4f} dB")
    values = [found.gain0 for _, found in samples]
    sigma, _ = pelgrom.spread(values)
    lines.append(f"setting-0 gain: mean {sum(values) / len(values):.4f} dB, sigma {sigma:.4f} dB")
    count = sum(held(found.steps) for _, found in samples)
    lines.append(f"held 2 +/- {BAND} dB at every step: {count} of {len(samples)}")
    return "\n".join(lines) + "\n"


def mc500(arguments):
    if arguments.corner not in mismatch_corners():
        raise MonteCarloError(f"{arguments.corner} is not a corner of the mismatch row ({', '.join(mismatch_corners())})")
    folder = Path(arguments.output) / arguments.corner
    samples = run(arguments.netlist, arguments.corner, arguments.samples, folder / "runs", arguments.parallel, arguments.seed)
    text = report(samples, arguments.corner)
    (folder / "samples.csv").write_text("seed," + ",".join(f"step{k}_db" for k in range(STEPS)) + ",gain0_db\n" +
                                        "".join(f"{seed}," + ",".join(f"{value:.6f}" for value in (*found.steps, found.gain0)) + "\n"
                                                for seed, found in samples))
    plots.save(histogram(samples, arguments.corner), folder / "histogram.svg", "generated by bohgainstepsizer mc500")
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"{folder / 'samples.csv'}, {folder / 'histogram.svg'} and {folder / 'report.txt'}")
    return 0


def add_command(commands):
    command = commands.add_parser("mc500", help="single-block Monte Carlo samples at one corner of the mismatch row")
    command.add_argument("corner")
    command.add_argument("--netlist", default=str(EXTRACTED))
    command.add_argument("--samples", type=int, default=500)
    command.add_argument("-o", "--output", default="build/mc500")
    command.add_argument("--parallel", type=int)
    command.add_argument("--seed", type=int, default=FIRST_SEED, help="the first seed")
