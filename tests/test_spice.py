import os
import re
from pathlib import Path

import pytest

from bohgainstepsizer import predict, spice

OPERATING_POINT = """vd d 0 0.9
vg g 0 0.6
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.control
op
let current = i(vd)
echo "current = $&current"
.endc
.end
"""


def library():
    return Path(os.environ["PDK_ROOT"], spice.LIBRARY)


def section(name):
    return re.search(rf"(?ms)^\.lib\s+{name}\s*$(.*?)^\.endl", library().read_text())[1].splitlines()


def written(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


@pytest.mark.parametrize("process", ["tt", "ss_mm"])
def test_the_section_is_written_out_in_its_own_order(process):
    expected = []
    for line in section(process):
        words = line.split()
        if words[:1] == [".param"]:
            expected.append(line.strip())
        elif words[:1] == [".include"]:
            expected.append(f".include {library().parent / words[1]}")
    assert written(spice.models(process)) == expected
    assert sum(line.startswith(".include") for line in expected) == 13


def test_a_passive_corner_takes_the_files_of_its_typical_section():
    swapped = written(spice.models("ss", "high", "high"))
    plain = written(spice.models("ss"))
    changed = [(old, new) for old, new in zip(plain, swapped) if old != new]
    assert len(swapped) == len(plain) and len(changed) == 4
    assert [new.rsplit("/", 1)[1] for _, new in changed] == ["parameters_res_high.spice", "parameters_cap_high.spice",
                                                            "res_high__cap_high.spice", "res_high__cap_high__lin.spice"]
    assert "parameters_fet_ss.spice" in " ".join(swapped)
    low = written(spice.models("ff_mm", "low", "low"))
    assert "MC_MM_SWITCH=1" in " ".join(low) and "parameters_res_low.spice" in " ".join(low)


def test_the_corner_of_a_limits_file_carries_its_passive_corner(root):
    limits = predict.load_limits(root / "signoff/coarse_gm.limits.toml")
    assert limits.corner("ss_low_cold").models() == spice.models("ss", "high", "high")
    assert limits.corner("tt").models(mismatch=True) == spice.models("tt_mm")


@pytest.mark.parametrize("process, res, cap, message", [
    ("nokit", None, None, "no section 'nokit'"),
    ("tt", "nom", "high", "no section holds resistors nom with capacitors high"),
    ("tt", "banana", "banana", "no section holds resistors banana"),
])
def test_an_unknown_section_or_passive_corner_fails(process, res, cap, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.models(process, res, cap)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.models("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=rf"{tmp_path / spice.LIBRARY}: the kit's model library is missing"):
        spice.models("tt")


def test_a_missing_included_file_fails(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A/libs.tech/combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(".lib tt\n.param mismatch_factor=1\n.include continuous/models_fet.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=r"includes .*continuous/models_fet.spice, which is missing"):
        spice.models("tt")


def test_the_includes_give_the_current_of_the_library_section(tmp_path):
    direct = spice.values(spice.run(f"* includes\n{spice.models('tt')}{OPERATING_POINT}", tmp_path / "includes"))
    through = spice.values(spice.run(f"* library\n.lib {library()} tt\n{OPERATING_POINT}", tmp_path / "library"))
    assert direct["current"][0] == through["current"][0] < 0
