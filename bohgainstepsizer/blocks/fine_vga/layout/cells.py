from bohgainstepsizer.layout import gates
from bohgainstepsizer.layout.top import library_of

from . import bias, block, branches, decoder, mirror

NAME = block.NAME
# the cells whose rows of matched units the layout check judges
MATCHED = (block.NAME, mirror.NAME, branches.NAME, bias.NAME)


def library(design):
    """A gdstk library of each signed-off cell: {top cell name: library}."""
    cells, tops, parts = {}, {}, []
    for module in (mirror, branches, bias):
        cell, below = module.build(design)
        cells[cell.name] = library_of(cell, *below)
        tops[module] = cell
        parts += [cell, *below]

    # gates and the decoder
    logic = [gates.cell(name) for name in gates.GATES]
    for gate in logic:
        cells[gate.name] = library_of(gate, *gate.dependencies(True))
    coder = decoder.build(design, logic)
    cells[coder.name] = library_of(coder, *coder.dependencies(True))

    whole = block.build(tops[mirror], tops[branches], tops[bias], coder)
    cells[whole.name] = library_of(whole, *parts, coder, *coder.dependencies(True))
    return cells
