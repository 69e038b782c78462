import itertools

import gdstk
import pytest

from bohgainstepsizer import design, layoutcheck, netlist, size, spice
from bohgainstepsizer.layout import gates, sky130

SUPPLY = 1.8
MARGIN = 0.05


def cases(name):
    return list(itertools.product((False, True), repeat=len(gates.GATES[name].inputs)))


def truth_deck(name):
    """One instance of the gate for every input combination, inputs tied to the rails."""
    lines = [f"* truth table of {name}", spice.models("tt") + gates.spice(name), f"vdd vdd 0 {SUPPLY}"]
    for k, case in enumerate(cases(name)):
        inputs = " ".join("vdd" if bit else "0" for bit in case)
        lines.append(f"x{k} {inputs} y{k} vdd 0 {name}")
    lines += [".control", "op"]
    for k in range(len(cases(name))):
        lines += [f"let value = v(y{k})", 'echo "y = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


TRUTH = [(name, case) for name in gates.GATES for case in cases(name)]
TRUTH_NAMES = [name + "-" + "".join(str(int(bit)) for bit in case) for name, case in TRUTH]


def wrong_outputs(name, logic, outputs):
    """The input combinations whose output is not within MARGIN of the rail that logic gives."""
    wrong = []
    for case, voltage in zip(cases(name), outputs, strict=True):
        expected = SUPPLY if logic(*case) else 0.0
        if abs(voltage - expected) > MARGIN:
            wrong.append((case, voltage))
    return wrong


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("truth")
    return {name: spice.values(spice.run(truth_deck(name), folder / name))["y"] for name in gates.GATES}


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / "designs/fine_vga.toml")


def schematic_devices(name):
    """(kind, width in um) of each device of the gate's subckt."""
    _, lines = netlist.subcircuits(gates.spice(name))[name]
    found = []
    for line in lines:
        model = line.split()[5]
        kind = {gates.MODELS["n"]: "n", gates.MODELS["p"]: "p"}[model]
        found.append((kind, round(float(netlist.instance_parameters(line)["w"]), 3)))
    return sorted(found)


def drawn_devices(cell):
    """(kind, width in um) of each placed finger cell, a pfet where the finger draws its own n-well."""
    found = []
    for reference in cell.references:
        layers = {(polygon.layer, polygon.datatype) for polygon in reference.cell.polygons}
        [diffusion] = [polygon for polygon in reference.cell.polygons
                       if (polygon.layer, polygon.datatype) == sky130.DIFF]
        (_, y0), (_, y1) = diffusion.bounding_box()
        found.append(("p" if sky130.NWELL in layers else "n", round(y1 - y0, 3)))
    return sorted(found)


def unlabelled(cell, ports):
    """The ports that have no met2 label on a met2 pin shape in the top cell."""
    labels = [label for label in cell.labels if (label.layer, label.texttype) == sky130.MET2_LABEL]
    shapes = {layer: [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
              for layer in (sky130.MET2, sky130.MET2_PIN)}
    placed = {label.text for label in labels if all(any(shape.contain(label.origin) for shape in shapes[layer])
                                                     for layer in shapes)}
    return [port for port in ports if port not in placed]


def ring_problems(path, sizing):
    """The ring problems of the layout check; a gate has no matched units, so the row part is left out."""
    problems, _ = layoutcheck.check(path, sizing)
    return [problem for problem in problems if "ring" in problem]


def written(name, folder):
    path = folder / f"{name}.gds"
    gates.library(name).write_gds(str(path))
    return path


@pytest.mark.parametrize("name, case", TRUTH, ids=TRUTH_NAMES)
def test_truth_table(outputs, name, case):
    voltage = outputs[name][cases(name).index(case)]
    expected = SUPPLY if gates.GATES[name].logic(*case) else 0.0
    assert voltage == pytest.approx(expected, abs=MARGIN)


@pytest.mark.parametrize("name", gates.GATES)
def test_every_combination_is_run(outputs, name):
    assert len(outputs[name]) == 2 ** len(gates.GATES[name].inputs)
    assert wrong_outputs(name, gates.GATES[name].logic, outputs[name]) == []


def test_a_wrong_function_fails_the_truth_table(outputs):
    wrong = wrong_outputs("cmos_nand2", lambda a, b: a and b, outputs["cmos_nand2"])
    assert len(wrong) == 4
    wrong = wrong_outputs("cmos_aoi21", lambda a1, a2, b: not (a1 or a2 or b), outputs["cmos_aoi21"])
    assert [case for case, _ in wrong] == [(False, True, False), (True, False, False)]


@pytest.mark.parametrize("name", gates.GATES)
def test_subckt_ports_and_devices(name):
    ports, lines = netlist.subcircuits(gates.spice(name))[name]
    assert tuple(ports) == gates.GATES[name].ports
    for line in lines:
        words = line.split()
        assert words[0].startswith("x") and words[4] == {"n": "vss", "p": "vdd"}[words[0][1]]
        assert "m=" not in line and netlist.instance_parameters(line)["l"] == "0.15"
    assert set(netlist.subcircuits(gates.spice_all())) == set(gates.GATES)


@pytest.mark.parametrize("name", gates.GATES)
def test_cell_holds_the_subckt_transistors(name):
    cell = gates.cell(name)
    assert size.transistors(cell) == len(schematic_devices(name))
    assert drawn_devices(cell) == schematic_devices(name)


@pytest.mark.parametrize("name", gates.GATES)
def test_every_port_is_a_labelled_met2_pin(name):
    assert unlabelled(gates.cell(name), gates.GATES[name].ports) == []


def test_a_deleted_label_fails():
    cell = gates.cell("cmos_nor2")
    [label] = [label for label in cell.labels if label.text == "y"]
    cell.remove(label)
    assert unlabelled(cell, gates.GATES["cmos_nor2"].ports) == ["y"]


def test_cells_share_a_height_with_signal_pins_on_the_top_edge():
    heights = set()
    for cell in gates.cells():
        (x0, y0), (x1, y1) = cell.bounding_box()
        assert (x0, y0) == pytest.approx((0, 0))
        heights.add(round(y1, 3))
        pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == sky130.MET2_PIN]
        for label in cell.labels:
            if label.text in gates.GATES[cell.name].ports[:-2]:
                [pin] = [pin for pin in pins if pin.contain(label.origin)]
                assert pin.bounding_box()[1][1] == pytest.approx(y1)
    assert len(heights) == 1


@pytest.mark.parametrize("name", gates.GATES)
def test_cell_is_on_the_grid(name):
    polygons = gates.cell(name).get_polygons()
    values = [value * 1000 / sky130.GRID for polygon in polygons for value in polygon.points.flat]
    assert max(abs(value - round(value)) for value in values) < 1e-6


@pytest.mark.parametrize("name", gates.GATES)
def test_rings_pass_the_layout_check(name, sizing, tmp_path):
    assert ring_problems(written(name, tmp_path), sizing) == []


def test_a_missing_ring_fails_the_layout_check(sizing, tmp_path):
    library = gdstk.read_gds(str(written("cmos_inv", tmp_path)))
    [cell] = library.top_level()
    cell.flatten()
    for polygon in [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == sky130.TAP]:
        cell.remove(polygon)
    planted = gdstk.Library(unit=library.unit, precision=library.precision)
    planted.add(cell)
    planted.write_gds(str(tmp_path / "planted.gds"))
    problems = ring_problems(tmp_path / "planted.gds", sizing)
    assert any("no closed P+ ring" in problem for problem in problems)
    assert any("no closed N-well ring" in problem for problem in problems)


@pytest.mark.parametrize("call", [gates.spice, gates.cell, gates.library])
def test_an_unknown_gate_fails(call):
    with pytest.raises(gates.GateError, match="no gate 'cmos_xor2'; the gates are cmos_inv"):
        call("cmos_xor2")
