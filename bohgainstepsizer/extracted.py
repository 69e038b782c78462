import re
from dataclasses import dataclass
from pathlib import Path

from . import netlist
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


@dataclass(frozen=True)
class Passive:
    name: str
    model: str
    nodes: tuple
    w: float
    l: float

    @property
    def dummy(self):
        """A resistor whose two ends are tied together."""
        return len(set(self.nodes[:2])) == 1


def passives(text, where):
    """Every kit resistor and capacitor of an extracted netlist, with its W and L in um."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words if "=" not in word]
        model = netlist.passive(positional[-1].lower())
        if model is None:
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        fixed = re.search(r"_(\d+)p(\d+)$", positional[-1].lower())
        try:
            w = float(parameters["w"]) if "w" in parameters else float(f"{fixed[1]}.{fixed[2]}")
            l = float(parameters["l"])
        except (KeyError, TypeError, ValueError):
            raise ExtractedError(f"{where}: {words[0]} has no readable w and l") from None
        found.append(Passive(words[0], model, tuple(positional[1:-1]), w, l))
    return found


def devices(text, where, passive=False):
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
        if netlist.passive(positional[-1].lower()):
            if not passive:
                raise ExtractedError(f"{where}: {words[0]} is a {positional[-1]}, which the block does not hold")
            continue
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
