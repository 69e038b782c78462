from functools import partial

from bohgainstepsizer.layout.top import library_of

from . import amplifier, passives

BUILDERS = [partial(amplifier.build, name=name) for name in amplifier.NAMES] + list(passives.BUILDERS)
# the core is not drawn yet, so no cell holds rows of matched transistor units
MATCHED = ()


def library(design):
    """A gdstk library of each drawn cell of the block: {top cell name: library}."""
    found = {}
    for build in BUILDERS:
        cell = build(design)
        found[cell.name] = library_of(cell, *cell.dependencies(True))
    return found
