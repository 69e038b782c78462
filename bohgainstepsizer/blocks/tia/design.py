from collections import namedtuple
from dataclasses import dataclass

from bohgainstepsizer.design import DesignError, check_sizes, read, sections

UNIT = ("w", "l", "instances")
RESISTOR_W = 0.35
KEYS = {
    "pair": UNIT,
    "tail": ("w", "l", "controlled", "fixed"),
    "loads": UNIT,
    "sources": UNIT,
    "bias": ("iref_ua", "w", "l", "sink_w", "sink_l"),
    "feedback": ("w", "l", "segments", "cap_w", "cap_l"),
    "sense": ("w", "l"),
    "amplifier": ("input_w", "input_l", "load_w", "load_l", "mirror_w", "mirror_l", "out_tail_w", "out_tail_l",
                  "in_tail_w", "in_tail_l", "cap_w", "cap_l"),
    "startup": ("pull_w", "pull_l", "detect_w", "detect_l", "replica_w", "replica_l", "sink_w", "sink_l", "switch_w",
                "switch_l", "preset_w", "preset_l"),
}
INTEGERS = {"instances", "controlled", "fixed", "segments"}
TABLES = {key: namedtuple(key.title(), names) for key, names in KEYS.items()}


@dataclass(frozen=True)
class Design:
    name: str
    pair: tuple
    tail: tuple
    loads: tuple
    sources: tuple
    bias: tuple
    feedback: tuple
    sense: tuple
    amplifier: tuple
    startup: tuple
    path: str = ""


def load(path):
    return parse(read(path), str(path))


def parse(data, path="<design>"):
    values = sections(data, path, KEYS, INTEGERS, name="tia")
    design = Design(name="tia", path=path, **{key: TABLES[key](**table) for key, table in values.items()})
    check(design, path)
    return design


def size(table, name):
    """(w, l) of a device named in a table of sizes."""
    return getattr(table, f"{name}_w"), getattr(table, f"{name}_l")


def check(design, path):
    nfets = [("pair", design.pair.w, design.pair.l), ("tail", design.tail.w, design.tail.l),
             ("bias sink", design.bias.sink_w, design.bias.sink_l)]
    pfets = [("loads", design.loads.w, design.loads.l), ("sources", design.sources.w, design.sources.l),
             ("bias", design.bias.w, design.bias.l)]
    nfets += [(f"amplifier {name}", *size(design.amplifier, name)) for name in ("input", "mirror", "out_tail", "in_tail")]
    pfets.append(("amplifier load", *size(design.amplifier, "load")))
    nfets += [(f"startup {name}", *size(design.startup, name)) for name in ("detect", "sink", "switch", "preset")]
    pfets += [(f"startup {name}", *size(design.startup, name)) for name in ("pull", "replica")]
    check_sizes(path, nfets, pfets)
    for name, table in (("feedback", design.feedback), ("sense", design.sense)):
        if table.w < RESISTOR_W:
            raise DesignError(f"{path}: {name} resistor w = {table.w:g} um is below the kit's {RESISTOR_W:g} um")
        if table.l <= 0:
            raise DesignError(f"{path}: {name} resistor l = {table.l:g} um is not positive")
    for name, table in (("feedback", design.feedback), ("amplifier", design.amplifier)):
        if table.cap_w <= 0 or table.cap_l <= 0:
            raise DesignError(f"{path}: {name} capacitor {table.cap_w:g} x {table.cap_l:g} um is not positive")
    counts = [("pair instances", design.pair.instances), ("tail controlled", design.tail.controlled),
              ("tail fixed", design.tail.fixed), ("loads instances", design.loads.instances),
              ("sources instances", design.sources.instances), ("feedback segments", design.feedback.segments)]
    for name, count in counts:
        if count < 1:
            raise DesignError(f"{path}: {name} = {count} must be at least 1")
    if design.bias.iref_ua <= 0:
        raise DesignError(f"{path}: iref_ua must be positive")
