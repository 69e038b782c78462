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
