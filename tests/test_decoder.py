import pytest

from bohgainstepsizer import spice
from bohgainstepsizer.blocks import fine_vga

LINES = 6


def expected(code):
    """The thermometer lines of a code: c0 to c(s-1) asserted for setting s, code 7 as code 6."""
    setting = min(code, fine_vga.SETTINGS - 1)
    return [1 if line < setting else 0 for line in range(LINES)]


def deck(root, code, analysis):
    body = (root / fine_vga.BENCHES / "gain.sp").read_text().split("\n", 1)[1].split(".control")[0]
    bits = fine_vga.code(code)
    body = body.replace("vg0 d0 0 0", f"vg0 d0 0 {bits[0] * 1.8}").replace("vg1 d1 0 0", f"vg1 d1 0 {bits[1] * 1.8}")
    body = body.replace("vg2 d2 0 0", f"vg2 d2 0 {bits[2] * 1.8}")
    return (f"* decoder at code {code}\n{spice.models('tt')}.temp 27\n.param vdd=1.8 vocm=0.9 rload=50\n"
            f".include {root / 'netlist/fine_vga.spice'}\n{body}.control\n{analysis}\n.endc\n.end\n")


@pytest.mark.parametrize("code", range(8))
def test_each_code_gives_its_thermometer_lines(root, tmp_path, code):
    lines = "\n".join(f"let line{k} = v(xdut.c{k})\necho \"line{k} = $&line{k}\"" for k in range(LINES))
    found = spice.values(spice.run(deck(root, code, f"op\n{lines}"), tmp_path))
    levels = [found[f"line{k}"][0] for k in range(LINES)]
    assert all(abs(level - 1.8 * want) < 0.01 for level, want in zip(levels, expected(code))), levels


def test_code_7_gives_the_gain_of_code_6(root, tmp_path):
    analysis = "ac lin 1 1meg 1meg\nlet gain = db(i(vln) - i(vlp))\necho \"gain_db = $&gain\""
    gains = [spice.values(spice.run(deck(root, code, analysis), tmp_path / str(code)))["gain_db"][0] for code in (5, 6, 7)]
    assert gains[2] == pytest.approx(gains[1], abs=1e-6)
    assert gains[0] - gains[1] > 1


@pytest.mark.parametrize("code, lines", [(3, [1, 1, 1, 0, 0, 0]), (7, [1, 1, 1, 1, 1, 1]), (0, [0] * 6)])
def test_the_expected_lines_themselves(code, lines):
    assert expected(code) == lines
