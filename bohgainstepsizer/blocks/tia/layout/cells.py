from functools import partial

from bohgainstepsizer.layout.top import library_of

from . import amplifier, arrays, block, passives, support

BUILDERS = ([partial(arrays.build, name=name) for name in arrays.NAMES] + [partial(support.build, name=name) for name in support.NAMES]
            + [partial(amplifier.build, name=name) for name in amplifier.NAMES] + list(passives.BUILDERS))
# the cells whose rows of matched units the layout check judges; the block's top cell holds some of them turned
# a quarter, so their rows are judged in their own cells
MATCHED = arrays.NAMES


def parts(design):
    """A gdstk library of each cell that the block is built of: {top cell name: library}."""
    found = {}
    for build in BUILDERS:
        cell = build(design)
        found[cell.name] = library_of(cell, *cell.dependencies(True))
    return found


def library(design):
    """A gdstk library of each drawn cell of the block and of the block itself: {top cell name: library}."""
    found = parts(design)
    whole = block.build(found)
    found[whole.name] = library_of(whole, *whole.dependencies(True))
    return found
