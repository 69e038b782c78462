import subprocess

import pytest

from conftest import ROOT


def planned(*arguments):
    """The commands that make would run, every target taken as out of date."""
    done = subprocess.run(["make", "-n", "-B", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def place(lines, start):
    found = [k for k, line in enumerate(lines) if line.startswith(start)]
    assert found, f"no command starts with {start!r}"
    return found[0]


@pytest.mark.parametrize("block", ["fine_vga", "coarse_gm"])
def test_signoff_builds_the_design_tables_of_the_committed_design_first(block):
    lines = planned("signoff", f"BLOCK={block}")
    tables = place(lines, f".venv/bin/python -m bohgainstepsizer.cli design-tables designs/{block}.toml --block {block} --neighbours")
    assert tables < place(lines, f"signoff run signoff/{block}.toml")


def test_the_checks_take_the_neighbour_tables_and_the_study_the_whole_space():
    assert any("--neighbours" in line for line in planned("check-optimum", "BLOCK=coarse_gm"))
    whole = [line for line in planned("design-tables", "BLOCK=coarse_gm") if "design-tables" in line]
    assert whole and not any("--neighbours" in line for line in whole)


def test_the_tia_is_signed_off_with_the_others_after_its_netlist_and_layout():
    lines = planned("signoff-all")
    assert any(line.startswith("signoff run signoff/tia.toml") or "signoff BLOCK=tia" in line for line in lines)
    lines = planned("signoff", "BLOCK=tia")
    run = place(lines, "signoff run signoff/tia.toml")
    assert place(lines, ".venv/bin/python -m bohgainstepsizer.cli netlist designs/tia.toml") < run
    assert place(lines, ".venv/bin/python -m bohgainstepsizer.cli layout designs/tia.toml") < run
    assert not any("design-tables" in line for line in lines)
