from pathlib import Path

import gdstk

from .. import design as design_module
from .. import files


def library_of(*cells):
    drawn = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn.add(*cells)
    return drawn


def library(design):
    """A gdstk library of each cell of a design's block: {top cell name: library}."""
    from .. import blocks
    return blocks.of(design).cells.library(design)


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
