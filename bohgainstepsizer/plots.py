import csv
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MultipleLocator

from . import blocks, files

FOLDER = Path("doc/figures")
STAMP = "the sign-off run"
TOOL = "bohgainstepsizer plots"
NOMINAL, LOW, HIGH = 2.0, 1.8, 2.2
TICK = 2
TYPICAL = "tt"
HIGHLIGHT, OTHERS = "#c03030", "#8fa8c8"
MARKERS = "osD^v<>ph*"


class PlotError(Exception):
    pass


def values_path(block):
    return Path(f"build/signoff/{block.NAME}/spec/values.csv")


def step_limits(block):
    """(min, max) of the block's step row."""

    try:
        data = tomllib.loads(Path(block.LIMITS).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{block.LIMITS}: can't read the limits file ({error})") from None
    rows = [row for row in data.get("spec", []) if row.get("figure") == "gain.step_db" and "min" in row and "max" in row]
    if len(rows) != 1:
        raise PlotError(f"{block.LIMITS}: no one step row (figure gain.step_db) with a min and a max")
    return rows[0]["min"], rows[0]["max"]


def read(path):
    """{row: {corner: [values in order]}} of the layout's figures in a sign-off run's values.csv."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise PlotError(f"{path}: no values of a sign-off run ({error.strerror}); run make signoff") from None
    found = defaultdict(lambda: defaultdict(list))
    for row in rows:
        try:
            if row["netlist"] == "layout":
                found[row["row"]][row["where"]].append(float(row["value"]))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: not a values table of sign-off: {row}") from None
    return found


def steps(found):
    """{corner: [steps in order]}, with as many steps at every corner as at the fullest one."""
    table = dict(found.get("step", {}))
    if not table:
        raise PlotError("the run holds no steps of the layout")
    fullest = max(table, key=lambda corner: len(table[corner]))
    for corner, values in table.items():
        if len(values) != len(table[fullest]):
            raise PlotError(f"{corner}: the run holds {len(values)} steps there and {len(table[fullest])} at {fullest}")
    return table


def per_setting(found, row, corners, settings):
    """{corner: [value of each setting]} of a row that holds one value per setting at every corner."""
    table = dict(found.get(row, {}))
    strays = [corner for corner in table if corner not in corners]
    if strays:
        raise PlotError(f"{strays[0]}: the run holds {row} there and no steps")
    for corner in corners:
        if len(table.get(corner, [])) != settings:
            raise PlotError(f"{corner}: the run holds {len(table.get(corner, []))} {row} values there, not {settings}")
    return {corner: table[corner] for corner in corners}


def gains(found):
    """Gain of every setting at every corner: gain0, then each step taken off in order."""
    table = steps(found)
    starts = per_setting(found, "gain0", table, 1)
    curves = {}
    for corner, values in table.items():
        curve = starts[corner][:1]
        for step in values:
            curve.append(curve[-1] - step)
        curves[corner] = curve
    return curves


def bandwidths(found):
    """Bandwidth of every setting at every corner."""
    table = steps(found)
    return per_setting(found, "bandwidth", table, len(next(iter(table.values()))) + 1)


def deviations(found, nominal=NOMINAL):
    """The corners in the run's order, and for each step its deviation from the nominal step at each corner."""
    table = steps(found)
    corners = list(table)
    return corners, [[table[corner][step] - nominal for corner in corners] for step in range(len(table[corners[0]]))]


def figure(title, stamp, size=(6.4, 4.2)):
    drawing = Figure(figsize=size, layout="constrained")
    FigureCanvasAgg(drawing)
    axes = drawing.add_subplot()
    axes.set_title(f"{title}\n{stamp}", fontsize=10)
    axes.grid(True, color="0.88")
    axes.set_axisbelow(True)
    return drawing, axes


def save(drawing, path, description):
    """Write a figure as SVG; the fixed salt and the missing date give the same bytes for the same figure."""
    with files.replacing(path) as temporary, matplotlib.rc_context({"svg.hashsalt": "bohgainstepsizer"}):
        drawing.savefig(temporary, format="svg", metadata={"Date": None, "Description": description})
    return Path(path)


def curves_figure(curves, title, unit, stamp):
    """One line per corner against setting, the typical corner drawn over the rest in red."""
    drawing, axes = figure(f"{title}, {len(curves)} corners, {TYPICAL} in red", stamp)
    settings = range(len(next(iter(curves.values()))))
    others = [corner for corner in curves if corner != TYPICAL]
    for number, corner in enumerate(others):
        axes.plot(settings, curves[corner], color=OTHERS, linewidth=0.8, label="other corners" if number == 0 else None)
    if TYPICAL in curves:
        axes.plot(settings, curves[TYPICAL], color=HIGHLIGHT, linewidth=1.8, marker="o", markersize=3, label=TYPICAL)
    axes.legend(loc="best", fontsize=8)
    axes.set_xticks(list(settings))
    axes.set_xlabel("setting")
    axes.set_ylabel(unit)
    return drawing, axes


def gain_figure(curves, stamp=STAMP, tick=TICK):
    drawing, axes = curves_figure(curves, "Gain against setting", "gain (dB)", stamp)
    axes.yaxis.set_major_locator(MultipleLocator(tick))
    return drawing


def bandwidth_figure(curves, stamp=STAMP):
    drawing, axes = curves_figure(curves, "-3 dB bandwidth against setting", "bandwidth (MHz)", stamp)
    axes.set_ylim(bottom=0)
    return drawing


def steps_figure(corners, series, stamp=STAMP, nominal=NOMINAL, low=LOW, high=HIGH):
    """Each step's deviation from the nominal step at each corner, within the band's edges."""
    drawing, axes = figure(f"Deviation of each step from {nominal:g} dB, band {low:g} to {high:g} dB", stamp, (7.2, 4.6))

    # offset the steps at a corner
    width = 0.6 / max(len(series), 1)
    for step, values in enumerate(series):
        offset = (step - (len(series) - 1) / 2) * width
        axes.plot([place + offset for place in range(len(corners))], values, linestyle="none",
                  marker=MARKERS[step % len(MARKERS)], markersize=4, label=f"step {step} ({step} to {step + 1})")

    for edge in (low, high):
        axes.axhline(edge - nominal, color=HIGHLIGHT, linestyle="--", linewidth=1, label="band edges" if edge == low else None)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xticks(range(len(corners)), corners, rotation=60, ha="right", fontsize=7)
    axes.set_xlabel("corner")
    axes.set_ylabel(f"step - {nominal:g} dB (dB)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    return drawing


def write(values, folder=FOLDER, stamp=STAMP, nominal=NOMINAL, low=LOW, high=HIGH, tick=TICK):
    """gain.svg, steps.svg and bandwidth.svg of a sign-off run's values.csv, in folder."""
    found = read(values)
    try:
        drawings = {"gain.svg": gain_figure(gains(found), stamp, tick),
                    "steps.svg": steps_figure(*deviations(found, nominal), stamp, nominal, low, high),
                    "bandwidth.svg": bandwidth_figure(bandwidths(found), stamp)}
    except PlotError as error:
        raise PlotError(f"{values}: {error}") from None
    return [save(drawing, Path(folder) / name, f"generated by {TOOL} from {stamp}") for name, drawing in drawings.items()]


def add_command(commands):
    command = commands.add_parser("plots", help="draw gain, step deviation and bandwidth from a sign-off run's values")
    command.add_argument("--block", default=blocks.DEFAULT)
    command.add_argument("--values", help="the run's values.csv (default: the block's last sign-off run)")
    command.add_argument("-o", "--output", default=str(FOLDER))
    command.add_argument("--stamp", default=STAMP, help="the run to name in the figures")


def command(arguments):
    try:
        block = blocks.get(arguments.block)
    except blocks.BlockError as error:
        raise PlotError(str(error)) from None
    low, high = step_limits(block)
    for path in write(arguments.values or values_path(block), arguments.output, arguments.stamp, block.TARGET_DB, low, high):
        print(path)
    return 0
