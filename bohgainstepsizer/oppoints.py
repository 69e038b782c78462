import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, spice

FOLDER = Path("build/op_points")


class OpPointsError(Exception):
    pass


def deck_path(block):
    return Path(f"doc/hand_sizing/{block.NAME}_op_points.sp")


def corners(block):
    """The (process, temperature, supply, resistor corner, capacitor corner) corners of a block's hand sizing;
    a block without resistors and capacitors may give the first three alone."""
    found = getattr(block, "OP_CORNERS", None)
    if not found:
        raise OpPointsError(f"block {block.NAME} names no corners for its operating points")
    return [tuple(corner) + (None,) * (5 - len(corner)) for corner in found]


def deck(text, process, temperature, supply, res=None, cap=None):
    """The hand sizing's deck at one corner: its title, the kit's section, the corner, then the rest, whose
    includes name files of the project from its root."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    body = re.sub(r"(?mi)^\.include\s+(?![/$])(\S+)", lambda match: f".include {Path(match[1]).resolve()}", body)
    passive = f", resistors {res}, capacitors {cap}" if res or cap else ""
    return (f"* op points at {process}, {temperature:g} C, {supply:g} V{passive}\n{spice.models(process, res, cap)}"
            f".temp {temperature:g}\n.param vdd={supply:g}\n{body}")


def folder_of(block, process, temperature, supply, res=None, cap=None, folder=FOLDER):
    return Path(folder) / block.NAME / f"{process}_{temperature:g}_{supply:g}"


def run(block, folder=FOLDER, parallel=None, path=None):
    """[(corner, {name: [values]})] of the hand sizing's deck (or of another deck of the block's) at each corner,
    one ngspice run a corner, in a folder of the deck's own under the block's."""
    path = Path(path) if path else deck_path(block)
    try:
        text = path.read_text()
    except OSError as error:
        raise OpPointsError(f"{path}: cannot read the operating point deck ({error.strerror})") from None
    chosen = corners(block)

    def one(corner):
        where = folder_of(block, *corner, folder=folder)
        if path != deck_path(block):
            where = where.parent / path.stem / where.name
        log = spice.run(deck(text, *corner), where)
        found = spice.values(log, str(where / "run.log"))
        if not found:
            raise spice.SpiceError(f"{where / 'run.log'}: ngspice printed no operating point")
        return found

    try:
        with ThreadPoolExecutor(parallel or len(chosen)) as pool:
            return list(zip(chosen, pool.map(one, chosen)))
    except spice.SpiceError as error:
        raise OpPointsError(str(error)) from None


def command(arguments):
    try:
        found = run(blocks.get(arguments.block), arguments.output, arguments.parallel, arguments.deck)
    except (OpPointsError, blocks.BlockError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    for (process, temperature, supply, *_), values in found:
        print(f"{process} {temperature:g} C {supply:g} V: " + " ".join(f"{name}={value:g}" for name, series in values.items()
                                                                   for value in series))
    return 0


def add_command(commands):
    parser = commands.add_parser("op-points", help="run the operating point deck of a block's hand sizing at its corners")
    parser.add_argument("--block", default=blocks.DEFAULT)
    parser.add_argument("-o", "--output", default=str(FOLDER))
    parser.add_argument("--parallel", type=int)
    parser.add_argument("--deck", help="another deck of the block's hand sizing (default: doc/hand_sizing/NAME_op_points.sp)")
