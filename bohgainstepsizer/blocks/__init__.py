import importlib
import pkgutil
from dataclasses import dataclass

import jinja2

DEFAULT = "fine_vga"


class BlockError(Exception):
    pass


def names():
    return tuple(sorted(module.name for module in pkgutil.iter_modules(__path__) if module.ispkg))


def get(name=DEFAULT):
    """The module of a block: its loader, template, equations, study space, signal devices and cells."""
    if name not in names():
        raise BlockError(f"no block {name!r}; the blocks are {', '.join(names())}")
    return importlib.import_module(f"{__name__}.{name}")


def of(design):
    """The block of a loaded design, from the module that defines its class."""
    parts = type(design).__module__.split(".")
    if len(parts) < 3 or parts[-3] != "blocks":
        raise BlockError(f"{type(design).__name__} is no design of a block")
    return get(parts[-2])


def part(block, name):
    """A part of a block that a later issue may still owe it: its equations, study space or extraction check."""
    found = getattr(block, name, None)
    if found is None:
        raise BlockError(f"block {block.NAME} offers no {name} yet")
    return found


@dataclass(frozen=True)
class Device:
    """One device of a block's own cells, as its template writes it and its equations count it."""
    cell: str
    instance: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    group: str
    unit: int | None = None


def template(path):
    """A block's Jinja2 template, strict about undefined names."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(path.parent), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(path.name)
