import argparse
import concurrent.futures
import os
import re
import tomllib
from pathlib import Path

from . import pelgrom, spice

LIMITS = Path("signoff/fine_vga.limits.toml")
BENCH = Path("benches/mc.sp")
EXTRACTED = Path("build/signoff/fine_vga/netlists/fine_vga.spice")
FIRST_SEED = 1001
BAND = 0.3
STEPS = 5


class MonteCarloError(Exception):
    pass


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
    steps = found.get("step_db", [])
    if len(steps) != STEPS:
        raise MonteCarloError(f"{Path(folder) / 'run.log'}: {len(steps)} steps printed, not {STEPS}")
    return steps


def run(cell, name, count, folder, parallel=None, first=FIRST_SEED, mismatch_factor=1):
    """count samples at a corner of the limits file, each its own ngspice run with its own fixed seed: [(seed, steps)]."""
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


def histogram(values, width=400, height=160, bins=30):
    """An SVG histogram of one step, with the band's edges marked."""
    low, high = min(min(values), 2 - BAND), max(max(values), 2 + BAND)
    size = (high - low) / bins
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / size), bins - 1)] += 1
    tallest = max(counts)
    bars = "".join(f'<rect x="{k * width / bins:.1f}" y="{height - count / tallest * height:.1f}" width="{width / bins - 1:.1f}" '
                   f'height="{count / tallest * height:.1f}" fill="#4a7ab0"/>' for k, count in enumerate(counts))
    edges = "".join(f'<line x1="{(edge - low) / (high - low) * width:.1f}" y1="0" x2="{(edge - low) / (high - low) * width:.1f}" '
                    f'y2="{height}" stroke="#c03030"/>' for edge in (2 - BAND, 2 + BAND))
    return bars + edges, (low, high)


def plot(samples, path, name):
    width, height, gap = 400, 160, 40
    parts = []
    for step in range(STEPS):
        shapes, (low, high) = histogram([steps[step] for _, steps in samples], width, height)
        top = step * (height + gap) + gap
        parts.append(f'<g transform="translate(60,{top})">{shapes}'
                     f'<text x="0" y="-8" font-size="12">step {step} ({step} to {step + 1}), {low:.2f} to {high:.2f} dB</text></g>')
    total = STEPS * (height + gap) + gap
    Path(path).write_text(f'<svg xmlns="http://www.w3.org/2000/svg" width="{width + 80}" height="{total}" font-family="sans-serif">'
                          f'<text x="10" y="20" font-size="14">{len(samples)} samples at {name}</text>{"".join(parts)}</svg>\n')


def report(samples, name):
    lines = [f"{len(samples)} single-block samples at {name}, seeds {samples[0][0]} to {samples[-1][0]}"]
    for step in range(STEPS):
        values = [steps[step] for _, steps in samples]
        mean = sum(values) / len(values)
        sigma, _ = pelgrom.spread(values)
        lines.append(f"step {step}: mean {mean:.4f} dB, sigma {sigma:.4f} dB, {min(values):.4f} to {max(values):.4f} dB")
    count = sum(held(steps) for _, steps in samples)
    lines.append(f"held 2 +/- {BAND} dB at every step: {count} of {len(samples)}")
    return "\n".join(lines) + "\n"


def mc500(arguments):
    if arguments.corner not in mismatch_corners():
        raise MonteCarloError(f"{arguments.corner} is not a corner of the mismatch row ({', '.join(mismatch_corners())})")
    folder = Path(arguments.output) / arguments.corner
    samples = run(arguments.netlist, arguments.corner, arguments.samples, folder / "runs", arguments.parallel)
    text = report(samples, arguments.corner)
    (folder / "samples.csv").write_text("seed," + ",".join(f"step{k}_db" for k in range(STEPS)) + "\n" +
                                        "".join(f"{seed}," + ",".join(f"{value:.6f}" for value in steps) + "\n" for seed, steps in samples))
    plot(samples, folder / "histogram.svg", arguments.corner)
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
