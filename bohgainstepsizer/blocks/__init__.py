import importlib
import pkgutil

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
