from bohgainstepsizer.layout.top import library_of

from . import bias, block, loads, pairs, reference, switch, tails

NAME = block.NAME
# the cells whose rows of matched units the layout check judges
MATCHED = (block.NAME, tails.NAME, pairs.NAME, loads.NAME, reference.NAME, bias.NAME)


def library(design):
    """A gdstk library of each signed-off cell that is drawn: {top cell name: library}."""
    cells, tops = {}, {}
    for module in (tails, pairs, loads, reference):
        cell = module.build(design)
        cells[cell.name] = library_of(cell, *cell.dependencies(True))
        tops[cell.name] = cell
    gates = switch.cells()
    tgate = gates["cmos_tgate"]
    cells[tgate.name] = library_of(tgate, *tgate.dependencies(True))
    for cell in (switch.build(design, gates), bias.build(design)):
        cells[cell.name] = library_of(cell, *cell.dependencies(True))
        tops[cell.name] = cell
    whole = block.build(tops)
    cells[whole.name] = library_of(whole, *whole.dependencies(True))
    return cells
