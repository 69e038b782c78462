import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import KIT, LIBRARY, ROOT, TOOLS, message, missing


def without(tool, folder):
    folder.mkdir()
    for directory in os.environ["PATH"].split(os.pathsep):
        if not directory or not Path(directory).is_dir():
            continue
        for entry in Path(directory).iterdir():
            link = folder / entry.name
            if entry.name != tool and not link.exists() and not link.is_symlink():
                link.symlink_to(entry)
    return str(folder)


def run_pytest(tmp_path, **changes):
    environment = {**os.environ, **changes}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"--basetemp={tmp_path / 'inner'}", "tests/test_plots.py"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def fake_tools(folder, tools):
    folder.mkdir()
    for tool in tools:
        path = folder / tool
        path.write_text("#!/bin/sh\n")
        path.chmod(0o755)
    return str(folder)


def fake_kit(folder):
    library = folder / KIT / LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    return str(folder)


def test_a_missing_ngspice_stops_the_session(tmp_path):
    done = run_pytest(tmp_path, PATH=without("ngspice", tmp_path / "bin"))
    output = done.stdout + done.stderr
    assert done.returncode != 0, output
    assert "ngspice on PATH" in output
    assert "passed" not in output


def test_a_missing_kit_stops_the_session(tmp_path):
    empty = tmp_path / "nokit"
    empty.mkdir()
    done = run_pytest(tmp_path, PDK_ROOT=str(empty))
    output = done.stdout + done.stderr
    assert done.returncode != 0, output
    assert f"the {KIT} kit" in output and str(empty / KIT / LIBRARY) in output
    assert "passed" not in output


@pytest.mark.parametrize("absent", [("ngspice", "magic"), ("magic", "ngspice")])
def test_the_check_names_every_missing_tool(tmp_path, absent):
    present = [tool for tool in TOOLS if tool not in absent]
    environment = {"PATH": fake_tools(tmp_path / "bin", present), "PDK_ROOT": fake_kit(tmp_path / "pdk")}

    lacking = missing(environment, tools=absent + tuple(present))
    assert lacking == [f"{tool} on PATH" for tool in absent]
    assert all(f"{tool} on PATH" in message(lacking) for tool in absent)


def test_the_check_passes_with_every_tool_and_names_an_unset_kit(tmp_path):
    environment = {"PATH": fake_tools(tmp_path / "bin", TOOLS), "PDK_ROOT": fake_kit(tmp_path / "pdk")}
    assert missing(environment) == []

    del environment["PDK_ROOT"]
    assert missing(environment) == [f"the {KIT} kit (PDK_ROOT is not set; set it to the folder that holds {KIT / LIBRARY})"]
