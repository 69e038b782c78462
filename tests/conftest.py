import contextlib
import fcntl
import importlib
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("ngspice", "signoff", "magic", "netgen")
MODULE = "klayout.db"
KIT = "sky130A"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")


def missing(environment, tools=TOOLS):
    lacking = [f"{tool} on PATH" for tool in tools if shutil.which(tool, path=environment.get("PATH", "")) is None]

    try:
        importlib.import_module(MODULE)
    except ImportError as error:
        lacking.append(f"the Python module klayout (import {MODULE} failed: {error}; pip install klayout)")

    kit = environment.get("PDK_ROOT")
    if not kit:
        lacking.append(f"the {KIT} kit (PDK_ROOT is not set; set it to the folder that holds {KIT / LIBRARY})")
    elif not (Path(kit) / KIT / LIBRARY).is_file():
        lacking.append(f"the {KIT} kit ({Path(kit) / KIT / LIBRARY} is not a file; set PDK_ROOT to the folder that holds {KIT / LIBRARY})")
    return lacking


def message(lacking):
    return "no test ran, the tests need " + "; ".join(lacking)


def pytest_sessionstart(session):
    lacking = missing(os.environ)
    if lacking:
        pytest.exit(message(lacking), returncode=pytest.ExitCode.USAGE_ERROR)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return ROOT / "tests" / "cases"


@contextlib.contextmanager
def locked(path):
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def shared(tmp_path_factory, name, build):
    """A folder that the first worker of the run to ask for it builds, and the others wait for and read."""
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    folder = base / name
    with locked(base / f"{name}.lock"):
        if not (folder / ".built").is_file():
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            build(folder)
            (folder / ".built").touch()
    return folder


@pytest.fixture(scope="session")
def main_tables(tmp_path_factory):
    """The device tables of every process and temperature: those that make tables built, else built once here."""
    from bohgainstepsizer import predict, tables
    built = ROOT / predict.TABLES
    if all(tables.table_path(built, device, process, temperature).is_file()
           for device in tables.DEVICES for process in tables.PROCESSES for temperature in tables.TEMPERATURES):
        return built
    return shared(tmp_path_factory, "tables", lambda folder: tables.build(folder, parallel=2))


@pytest.fixture(scope="session")
def kit_fit(tmp_path_factory):
    """The Pelgrom fit of the kit that make pelgrom writes, or one made once here with its fixed seeds."""
    from bohgainstepsizer import pelgrom, predict
    built = ROOT / predict.PELGROM
    if built.is_file():
        return built
    return shared(tmp_path_factory, "pelgrom", lambda folder: pelgrom.build(folder / "pelgrom.json", parallel=2)) / "pelgrom.json"


@pytest.fixture(scope="session")
def coarse_gm_design_tables(tmp_path_factory):
    """The coarse Gm's design tables of the committed design's own geometries only, built once here: the tables of
    its whole search space hold about 3 GB."""
    from bohgainstepsizer import design, size
    from bohgainstepsizer.blocks import coarse_gm
    sizing = design.load(ROOT / coarse_gm.DESIGN)
    return shared(tmp_path_factory, "coarse_gm_design_tables",
                  lambda folder: size.build_tables(coarse_gm.space, [sizing], folder, parallel=os.cpu_count(), whole=False))


@pytest.fixture(scope="session")
def built_once(tmp_path_factory):
    """shared() for a test module: built_once(name, build) is the folder that build(folder) filled once for the run."""
    return lambda name, build: shared(tmp_path_factory, name, build)


def labelled_transistors(path):
    """(x, y, {terminal: net}) in um of every transistor of a GDS, its nets named by the met2 labels."""
    import klayout.db as db
    from bohgainstepsizer.layout import sky130
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in (
        ("tap", sky130.TAP), ("poly", sky130.POLY), ("licon", sky130.LICON), ("li", sky130.LI), ("mcon", sky130.MCON),
        ("met1", sky130.MET1), ("via", sky130.VIA), ("met2", sky130.MET2))}
    diff = extractor.make_layer(layout.layer(*sky130.DIFF), "diff")
    nwell = extractor.make_layer(layout.layer(*sky130.NWELL), "nwell")
    nsdm = extractor.make_layer(layout.layer(*sky130.NSDM), "nsdm")
    psdm = extractor.make_layer(layout.layer(*sky130.PSDM), "psdm")
    labels = extractor.make_text_layer(layout.layer(*sky130.MET2_LABEL), "labels")
    poly = layers["poly"]
    for kind, active in (("nmos", (diff & nsdm) - nwell), ("pmos", diff & psdm & nwell)):
        sd, gate = active - poly, active & poly
        extractor.register(sd, f"{kind}_sd")
        extractor.register(gate, f"{kind}_gate")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()), {"SD": sd, "G": gate, "P": poly})
        extractor.connect(sd)
        extractor.connect(sd, layers["licon"])
        extractor.connect(gate, poly)
    for lower, cut, upper in (("poly", "licon", "li"), ("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2")):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["met2"], labels)
    extractor.extract_netlist()
    found = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            nets = {terminal.name: device.net_for_terminal(terminal.id()).name
                    for terminal in device.device_class().terminal_definitions()}
            found.append((device.trans.disp.x, device.trans.disp.y, nets))
    return found


def on_grid(cell):
    """Whether every point and label of a gdstk cell lies on the kit's grid."""
    from bohgainstepsizer.layout import sky130
    points = [point for polygon in cell.get_polygons() for point in polygon.points]
    points += [label.origin for label in cell.get_labels()]
    return all(round(value * 1000) % sky130.GRID == 0 and abs(value * 1000 - round(value * 1000)) < 1e-6
               for point in points for value in point)


def cell_schematic(sizing, name):
    """Counter of (kind, w, l) of every transistor of a block's cell, as its design renders it."""
    from collections import Counter
    from bohgainstepsizer import blocks, netlist
    kinds = {netlist.NFET: "nmos", netlist.PFET: "pmos"}
    _, lines = netlist.subcircuits(blocks.of(sizing).render(sizing, sizing.path))[name]
    found = []
    for line in lines:
        parameters = netlist.instance_parameters(line)
        found.append((kinds[line.split()[5]], float(parameters["w"]), float(parameters["l"])))
    return Counter(found)


def written_cell(library, name, folder):
    """The klayout (layout, top cell) of a gdstk library written to folder."""
    from bohgainstepsizer import layoutcheck
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return layoutcheck.read(path, name)


def region(layout, top, layer):
    import klayout.db as db
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def cell_transistors(layout, top):
    """Counter of (kind, w, l) of every transistor drawn in a klayout cell."""
    from collections import Counter
    from bohgainstepsizer import layoutcheck
    from bohgainstepsizer.layout import sky130
    shapes = {"nsdm": region(layout, top, sky130.NSDM), "psdm": region(layout, top, sky130.PSDM)}
    return Counter((kind, round(w, 3), round(l, 3)) for kind, w, l, *_ in layoutcheck.transistors(layout, top, shapes))
