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
