import gdstk
import pytest

from bohgainstepsizer import design
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia.layout import block, cells
from bohgainstepsizer.layout import sky130 as kit

from conftest import ROOT, shared


def pin(net, x, y, width=260, height=600):
    shape = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    return block.Tap(net, shape, "", shape)


def near(first, second, space):
    return block.overlaps(block.grown(first, space), second) and not block.overlaps(block.grown(first, 1), second)


def test_a_pin_a_line_and_a_plate_slide_as_their_metal_allows():
    assert block.direction((0, 0, 600, 260), (0, 0, 50000, 260)) == "x"
    assert block.direction((0, 0, 260, 600), (0, 0, 260, 20000)) == "y"
    assert block.direction((0, 0, 600, 600), (0, 0, 20000, 15000)) == "xy"
    assert block.direction((0, 0, 260, 600), (0, 0, 260, 600)) == ""
    assert block.direction((0, 0, 260, 600), (0, 0, block.LINE, 20000)) == ""


@pytest.mark.parametrize("first, second", [((0, 0, 4000, 4000), (0, 0, 300, 300)), ((0, 0, 300, 300), (0, 0, 4000, 4000))])
def test_wide_metal_keeps_the_wide_space_in_either_order(first, second):
    assert block.spacing("met3", first, second) == block.WIDE_SPACE
    assert block.spacing("met2", first, second) == 280
    assert block.spacing("met3", (0, 0, 300, 300), (0, 0, 300, 300)) == kit.MET3_SPACE


def test_shapes_of_one_net_touch_or_keep_their_space():
    pad = ("met3", (0, 0, 500, 500))
    assert block.consistent([pad, ("met3", (500, 0, 1000, 500))])
    assert block.consistent([pad, ("met3", (800, 0, 1300, 500))])
    assert not block.consistent([pad, ("met3", (790, 0, 1290, 500))])
    assert not block.consistent([("via3", (0, 0, 200, 200)), ("via3", (100, 0, 300, 200))])
    assert block.consistent([("via3", (0, 0, 200, 200)), ("via3", (0, 0, 200, 200))])
    assert block.consistent([("met3", (790, 0, 1290, 500))], [pad, ("met3", (400, 100, 900, 400))])


def test_the_wiring_keeps_other_nets_a_space_off_and_takes_its_own():
    wiring = block.Wiring([], [], 20000, 20000)
    wiring.placed["met3"].add(("a", (0, 0, 500, 500)))
    assert not wiring.clear("met3", (799, 0, 1299, 500), "b")
    assert wiring.clear("met3", (800, 0, 1300, 500), "b")
    assert wiring.clear("met3", (500, 0, 1000, 500), "a")
    assert not wiring.clear("met3", (700, 0, 1200, 500), "a")


def test_a_keepout_bars_other_nets_and_not_its_own():
    wiring = block.Wiring([], [("met3", (0, 0, 5000, 5000), "g5")], 20000, 20000)
    assert not wiring.clear("met3", (4000, 4000, 4500, 4500), "vss")
    assert wiring.clear("met3", (4000, 4000, 4500, 4500), "g5")


def test_two_nets_with_pins_side_by_side_are_wired_apart():
    wiring = block.Wiring([], [], 20000, 20000)
    first = [pin("a", 4000, 3000), pin("a", 4000, 16000)]
    second = [pin("b", 4830, 3000), pin("b", 4830, 16000)]
    for taps in (first, second):
        wiring.reserve(taps)
    assert wiring.route("a", first, False) is not None
    assert wiring.route("b", second, False) is not None
    for layer in ("met3", "met4"):
        mine = [shape for net, shape in wiring.shapes[layer] if net == "a"]
        theirs = [shape for net, shape in wiring.shapes[layer] if net == "b"]
        assert mine and theirs
        assert not any(block.overlaps(block.grown(one, 300), other) for one in mine for other in theirs)


def test_a_net_with_no_room_finds_no_trunk():
    wiring = block.Wiring([], [("met3", (0, 0, 20000, 20000), None), ("met4", (0, 0, 20000, 20000), None)], 20000, 20000)
    assert wiring.route("a", [pin("a", 4000, 3000), pin("a", 4000, 16000)], False) is None


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    def build(folder):
        library = cells.library(design.load(ROOT / tia.DESIGN))
        library["tia"].write_gds(folder / "tia.gds")
    return gdstk.read_gds(shared(tmp_path_factory, "tia_block", build) / "tia.gds")


def test_the_block_holds_every_cell_once_within_the_area_row(drawn):
    [top] = [cell for cell in drawn.top_level() if cell.name == "tia"]
    names = sorted(reference.cell.name for reference in top.references)
    assert names == sorted(name for name, _ in tia.CELLS)
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= 6000


def test_every_port_of_the_block_is_a_met2_pin_of_its_top_cell(drawn):
    [top] = [cell for cell in drawn.top_level() if cell.name == "tia"]
    labels = {label.text for label in top.labels if (label.layer, label.texttype) == kit.MET2_LABEL}
    pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == kit.MET2_PIN]
    assert labels == set(tia.PORTS)
    assert len(pins) == len(tia.PORTS)
