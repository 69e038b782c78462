import types

import pytest

from bohgainstepsizer import cli, oppoints
from bohgainstepsizer.blocks import fine_vga


def test_the_hand_sizing_runs_at_each_of_its_corners(root, monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(root)
    found = oppoints.run(fine_vga, tmp_path)
    assert [corner[:3] for corner, _ in found] == list(fine_vga.OP_CORNERS)
    for corner, values in found:
        assert (tmp_path / "fine_vga" / "{}_{:g}_{:g}".format(*corner[:3]) / "run.cmd").is_file()
        assert set(values) >= {"vgs_unit", "switch_drop_mv"}
    cold = dict(found)[("ss", -40, 1.62, None, None)]
    assert cold["switch_drop_mv"][0] == pytest.approx(5.6, abs=0.05)
    assert cli.main(["op-points", "--block", "fine_vga", "-o", str(tmp_path / "again")]) == 0
    assert "ss -40 C 1.62 V: vgs_unit=" in capsys.readouterr().out


def test_a_missing_deck_fails_naming_it(monkeypatch, tmp_path):
    monkeypatch.setattr(oppoints, "deck_path", lambda block: tmp_path / "none_op_points.sp")
    with pytest.raises(oppoints.OpPointsError, match="none_op_points.sp: cannot read the operating point deck"):
        oppoints.run(fine_vga, tmp_path)


@pytest.mark.parametrize("body, message", [("x1 a b nosuchmodel\n.end\n", "run.sp: ngspice failed"),
                                           ("vdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n", "printed no operating point")])
def test_a_deck_that_fails_or_prints_nothing_fails(monkeypatch, tmp_path, body, message):
    deck = tmp_path / "bad_op_points.sp"
    deck.write_text("* operating points\n" + body)
    monkeypatch.setattr(oppoints, "deck_path", lambda block: deck)
    with pytest.raises(oppoints.OpPointsError, match=message):
        oppoints.run(fine_vga, tmp_path / "runs")


def test_a_block_with_no_corners_fails(capsys):
    with pytest.raises(oppoints.OpPointsError, match="block nokit names no corners"):
        oppoints.corners(types.SimpleNamespace(NAME="nokit"))
