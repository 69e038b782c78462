import re
from dataclasses import dataclass
from pathlib import Path

from .netlist import NFET, PFET, joined_lines

MAX_DEVICES = 400
TOLERANCE = 1e-3


class ExtractedError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    multiplier: float

    @property
    def dummy(self):
        return len({self.drain, self.gate, self.source}) == 1


def devices(text, where):
    found = []
    subcircuits = 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0][0].lower() not in "xm":
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        positional = [word for word in words if "=" not in word]
        if len(positional) < 6:
            raise ExtractedError(f"{where}: can't read the device line {line.strip()!r}")
        model = positional[5]
        if model not in (NFET, PFET):
            if model.startswith("sky130_fd_pr__"):
                raise ExtractedError(f"{where}: {words[0]} is a {model}, which the block does not hold")
            continue
        try:
            w, l = float(parameters["w"]), float(parameters["l"])
            multiplier = float(parameters.get("m", parameters.get("mult", 1)))
        except (KeyError, ValueError):
            raise ExtractedError(f"{where}: {words[0]} has no readable w and l") from None
        found.append(Device(words[0], model, *positional[1:5], w, l, multiplier))
    if not subcircuits:
        raise ExtractedError(f"{where}: no .subckt, so this is not an extracted netlist")
    return found


def near(value, target):
    return abs(value - target) <= TOLERANCE * max(abs(target), 1e-9)


def check(text, design, cell, where):
    """The problems of an extracted netlist of a cell of the design's block, and its device count."""
    from . import blocks
    return blocks.of(design).extracted.check(text, design, cell, where)


def check_file(path, design, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    return check(text, design, cell, str(path))
