import csv
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MultipleLocator, ScalarFormatter

from . import blocks, files

FOLDER = Path("doc/figures")
STAMP = "the sign-off run"
TOOL = "bohgainstepsizer plots"
NOMINAL, LOW, HIGH = 2.0, 1.8, 2.2
TICK = 2
STEP_FIGURE = "gain.step_db"
BANDWIDTH_FIGURE = "gain.bw_mhz"
# the block's level: a gain in dB, or a transconductance in mS whose steps multiply it
LABELS = {"dB": ("Gain", "gain (dB)"), "mS": ("Transconductance", "transconductance (mS)")}
TYPICAL = "tt"
HIGHLIGHT, OTHERS = "#c03030", "#8fa8c8"
MARKERS = "osD^v<>ph*"


class PlotError(Exception):
    pass


def values_path(block):
    return Path(f"build/signoff/{block.NAME}/spec/values.csv")


@dataclass(frozen=True)
class Rows:
    """The names of the rows that the figures draw, with the step row's band and the level's unit."""
    level: str
    step: str
    bandwidth: str
    low: float
    high: float
    unit: str


def rows_of(block):
    """The level, step and bandwidth rows of the block's limits file."""
    try:
        data = tomllib.loads(Path(block.LIMITS).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{block.LIMITS}: can't read the limits file ({error})") from None
    found = {}
    for figure in (block.LEVEL, STEP_FIGURE, BANDWIDTH_FIGURE):
        rows = [row for row in data.get("spec", []) if row.get("figure") == figure]
        if len(rows) != 1:
            raise PlotError(f"{block.LIMITS}: no one row of figure {figure}")
        found[figure] = rows[0]
    step, level = found[STEP_FIGURE], found[block.LEVEL]
    if "min" not in step or "max" not in step:
        raise PlotError(f"{block.LIMITS}: the step row {step['name']} has no min and max")
    if level.get("unit") not in LABELS:
        raise PlotError(f"{block.LIMITS}: the level row {level['name']} is in {level.get('unit')!r}, not one of {', '.join(LABELS)}")
    return Rows(level["name"], step["name"], found[BANDWIDTH_FIGURE]["name"], step["min"], step["max"], level["unit"])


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


def steps(found, row="step"):
    """{corner: [steps in order]}, with as many steps at every corner as at the fullest one."""
    table = dict(found.get(row, {}))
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


def gains(found, level="gain0", step="step", unit="dB", rising=False):
    """The level of every setting at every corner: setting 0's, then each step taken in order. A level in dB
    moves by each step; any other is multiplied by the step's ratio. A falling block's steps are the lower
    setting's level less the higher one's, a rising block's the reverse."""
    table = steps(found, step)
    starts = per_setting(found, level, table, 1)
    sign = 1 if rising else -1
    curves = {}
    for corner, values in table.items():
        curve = starts[corner][:1]
        for value in values:
            curve.append(curve[-1] + sign * value if unit == "dB" else curve[-1] * 10 ** (sign * value / 20))
        curves[corner] = curve
    return curves


def bandwidths(found, step="step", bandwidth="bandwidth"):
    """Bandwidth of every setting at every corner."""
    table = steps(found, step)
    return per_setting(found, bandwidth, table, len(next(iter(table.values()))) + 1)


def deviations(found, nominal=NOMINAL, step="step"):
    """The corners in the run's order, and for each step its deviation from the nominal step at each corner."""
    table = steps(found, step)
    corners = list(table)
    return corners, [[table[corner][k] - nominal for corner in corners] for k in range(len(table[corners[0]]))]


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


def gain_figure(curves, stamp=STAMP, tick=TICK, unit="dB"):
    title, label = LABELS[unit]
    drawing, axes = curves_figure(curves, f"{title} against setting", label, stamp)
    if unit == "dB":
        axes.yaxis.set_major_locator(MultipleLocator(tick))
    else:
        axes.set_yscale("log", base=2)
        axes.yaxis.set_major_formatter(ScalarFormatter())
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


def write(values, folder=FOLDER, stamp=STAMP, nominal=NOMINAL, low=LOW, high=HIGH, tick=TICK, name="fine_vga", rows=None, rising=False):
    """NAME_gain.svg, NAME_steps.svg and NAME_bandwidth.svg of a sign-off run's values.csv, in folder."""
    rows = rows or Rows("gain0", "step", "bandwidth", low, high, "dB")
    found = read(values)
    try:
        drawings = {"gain": gain_figure(gains(found, rows.level, rows.step, rows.unit, rising), stamp, tick, rows.unit),
                    "steps": steps_figure(*deviations(found, nominal, rows.step), stamp, nominal, rows.low, rows.high),
                    "bandwidth": bandwidth_figure(bandwidths(found, rows.step, rows.bandwidth), stamp)}
    except PlotError as error:
        raise PlotError(f"{values}: {error}") from None
    return [save(drawing, Path(folder) / f"{name}_{kind}.svg", f"generated by {TOOL} from {stamp}") for kind, drawing in drawings.items()]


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
    rows = rows_of(block)
    for path in write(arguments.values or values_path(block), arguments.output, arguments.stamp, block.TARGET_DB,
                      name=block.NAME, rows=rows, rising=block.RISING):
        print(path)
    return 0
