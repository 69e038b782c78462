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
    """The (process, temperature, supply) corners of a block's hand sizing."""
    found = getattr(block, "OP_CORNERS", None)
    if not found:
        raise OpPointsError(f"block {block.NAME} names no corners for its operating points")
    return found


def deck(text, process, temperature, supply):
    """The hand sizing's deck at one corner: its title, the kit's section, the corner, then the rest."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return (f"* op points at {process}, {temperature:g} C, {supply:g} V\n{spice.models(process)}"
            f".temp {temperature:g}\n.param vdd={supply:g}\n{body}")


def folder_of(block, process, temperature, supply, folder=FOLDER):
    return Path(folder) / block.NAME / f"{process}_{temperature:g}_{supply:g}"


def run(block, folder=FOLDER, parallel=None):
    """[(corner, {name: [values]})] of the hand sizing's deck at each corner, one ngspice run a corner."""
    path = deck_path(block)
    try:
        text = path.read_text()
    except OSError as error:
        raise OpPointsError(f"{path}: cannot read the operating point deck ({error.strerror})") from None
    chosen = corners(block)

    def one(corner):
        where = folder_of(block, *corner, folder)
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
        found = run(blocks.get(arguments.block), arguments.output, arguments.parallel)
    except (OpPointsError, blocks.BlockError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    for (process, temperature, supply), values in found:
        print(f"{process} {temperature:g} C {supply:g} V: " + " ".join(f"{name}={value:g}" for name, series in values.items()
                                                                   for value in series))
    return 0


def add_command(commands):
    parser = commands.add_parser("op-points", help="run the operating point deck of a block's hand sizing at its corners")
    parser.add_argument("--block", default=blocks.DEFAULT)
    parser.add_argument("-o", "--output", default=str(FOLDER))
    parser.add_argument("--parallel", type=int)
