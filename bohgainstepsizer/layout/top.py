from pathlib import Path

import gdstk

from .. import design as design_module
from .. import files
from . import bias, block, branches, decoder, gates, mirror


def library(design):
    """A gdstk library of each signed-off cell: {top cell name: library}."""
    cells, tops, parts = {}, {}, []
    for module in (mirror, branches, bias):
        cell, below = module.build(design)
        cells[cell.name] = _library(cell, *below)
        tops[module] = cell
        parts += [cell, *below]

    # gates and the decoder
    logic = [gates.cell(name) for name in gates.GATES]
    for gate in logic:
        cells[gate.name] = _library(gate, *gate.dependencies(True))
    coder = decoder.build(design, logic)
    cells[coder.name] = _library(coder, *coder.dependencies(True))

    whole = block.build(tops[mirror], tops[branches], tops[bias], coder)
    cells[whole.name] = _library(whole, *parts, coder, *coder.dependencies(True))
    return cells


def _library(*cells):
    drawn = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn.add(*cells)
    return drawn


def bounding_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def write(drawn, path):
    """Write through a temporary file in the same folder, so that a failed run leaves the old GDS."""
    with files.replacing(path) as temporary:
        drawn.write_gds(str(temporary))
    return path


def main(design_path, output_dir, bbox_only=False):
    design = design_module.load(design_path)
    cells = library(design)
    if bbox_only:
        print(f"{'cell':<20} {'width_um':>9} {'height_um':>9} {'area_um2':>9}")
        for name, drawn in cells.items():
            width, height = bounding_box(drawn[name])
            print(f"{name:<20} {width:9.3f} {height:9.3f} {width * height:9.1f}")
        return []
    written = [write(drawn, Path(output_dir) / f"{name}.gds") for name, drawn in cells.items()]
    for path in written:
        print(path)
    return written
