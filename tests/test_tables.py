import math
import shutil

import numpy as np
import pytest

from bohgainstepsizer import cli, lookup, spice, tables

PROCESS, TEMPERATURE = "ss", -40
POINTS = {"nfet": (1.0, 0.15, 1.01, 0.6, 0.2), "pfet": (2.0, 0.15, 1.41, 0.9, 0.2), "nfet_body": (1.0, 0.5, 1.11, 0.6, 0.4)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    status = cli.main(["tables", "-o", str(folder), "--processes", PROCESS, "--temperatures", str(TEMPERATURE), "--parallel", "2"])
    assert status == 0
    return folder


def table(folder, device):
    return lookup.corner(folder, device, PROCESS, TEMPERATURE)


def direct(folder, device, lines):
    """A second simulation of one device against the full model library."""
    deck = f"* direct check of {device}\n{spice.models(PROCESS)}.temp {TEMPERATURE}\n{lines}\n.end\n"
    return {name: values[0] for name, values in spice.values(spice.run(deck, folder)).items()}


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """An operating point and an AC run of the device of each point: gm, gds and vdsat as ngspice
    reports them, id at the drain terminal and cgg from the imaginary part of the gate current."""
    found = {}
    for point, (w, l, vgs, vds, vsb) in POINTS.items():
        device = point.split("_")[0]
        sign = 1 if device == "nfet" else -1
        probe = f"@m.x1.m{tables.DEVICES[device]}"
        found[point] = direct(tmp_path_factory.mktemp(point), device, "\n".join([
            f"vg g 0 {sign * vgs} ac 1", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
            f"x1 d g 0 b {tables.DEVICES[device]} w={w} l={l}", ".control", "op", f"let id = {-sign} * i(vd)",
            f"let gm = {probe}[gm]", f"let gds = {probe}[gds]", f"let vdsat = {probe}[vdsat]", "print id gm gds vdsat",
            "ac lin 1 1meg 1meg", "let cgg = -imag(i(vg)) / (2 * pi * 1e6)", "print cgg", ".endc"]))
    return found


def test_a_table_holds_the_axes_and_every_quantity(folder):
    nfet = table(folder, "nfet")
    assert (nfet.kit, nfet.device, nfet.process, nfet.temperature) == ("sky130", "nfet", "ss", -40.0)
    assert nfet.geometries == list(tables.GEOMETRIES) and len(nfet.geometries) == 12
    assert nfet.axes["vgs"].size == 100 and nfet.axes["vgs"][-1] == pytest.approx(1.98)
    assert nfet.axes["vds"].tolist() == [0, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 0.9, 1.2, 1.8]
    assert nfet.axes["vsb"].tolist() == pytest.approx([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    assert all(nfet.data[name].shape == (12, 9, 12, 100) for name in tables.QUANTITIES)
    run = folder / "runs" / "pfet_ss_-40"
    assert "num_threads=1" in (run / ".spiceinit").read_text() and "ngspice" in (run / "run.cmd").read_text()


@pytest.mark.parametrize("point", ["nfet", "pfet", "nfet_body"])
def test_the_table_matches_a_direct_operating_point(folder, second, point):
    for quantity in ("id", "gm", "gds", "vdsat"):
        assert table(folder, point.split("_")[0])(quantity, *POINTS[point]) == pytest.approx(second[point][quantity], rel=0.01), quantity


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_the_gate_capacitance_matches_an_ac_run(folder, second, device):
    assert table(folder, device)("cgg", *POINTS[device]) == pytest.approx(second[device]["cgg"], rel=0.1)


def test_the_switch_drop_matches_a_direct_operating_point(folder, tmp_path):
    drop = table(folder, "nfet").vds_at(6.7e-6, 1.0, 0.15, 1.62)
    found = direct(tmp_path, "nfet", "vg g 0 1.62\nid 0 d 6.7u\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   ".control\nop\nlet drop = v(d)\nprint drop\n.endc")
    assert drop == pytest.approx(found["drop"], rel=0.1)
    assert found["drop"] == pytest.approx(5.6e-3, rel=0.1)


def test_derived_quantities(folder):
    pfet = table(folder, "pfet")
    w, l, vgs, vds, vsb = POINTS["pfet"]
    value = {name: pfet(name, w, l, vgs, vds, vsb) for name in ("id", "gm", "gds", "cgg", "gm_id", "id_w", "gain", "ft")}
    assert value["gm_id"] == pytest.approx(value["gm"] / value["id"])
    assert value["id_w"] == pytest.approx(value["id"] / w)
    assert value["gain"] == pytest.approx(value["gm"] / value["gds"])
    assert value["ft"] == pytest.approx(value["gm"] / (2 * math.pi * value["cgg"]))
    assert pfet("gm", w, l, [0.9, 1.0, 1.1], vds).shape == (3,)


@pytest.mark.parametrize("query, message", [
    ({"vds": -1e-3}, r"vds = -0\.001 V is below the table's grid"),
    ({"vgs": 2.5}, r"vgs = 2\.5 V is above the table's grid"),
    ({"vsb": 0.81}, r"vsb = 0\.81 V is above the table's grid"),
    ({"w": 0.42}, r"w = 0\.42 um, l = 0\.15 um is not a geometry of the table"),
])
def test_a_query_off_the_grid_raises(folder, query, message):
    bias = {"w": 1.0, "l": 0.15, "vgs": 0.9, "vds": 0.3, "vsb": 0.0, **query}
    with pytest.raises(lookup.OutsideGrid, match=message):
        table(folder, "nfet")("gm", **bias)


def test_a_missing_table_names_the_file(tmp_path):
    with pytest.raises(tables.TableError, match=r"nfet_tt_27\.npz: no table there"):
        lookup.corner(tmp_path, "nfet", "tt", 27)


def test_truncated_garbled_and_incomplete_tables_name_the_file(folder, tmp_path):
    good = tables.table_path(folder, "nfet", PROCESS, TEMPERATURE).read_bytes()
    truncated, garbled, incomplete = tmp_path / "truncated.npz", tmp_path / "garbled.npz", tmp_path / "incomplete.npz"
    truncated.write_bytes(good[: len(good) // 2])
    garbled.write_bytes(np.random.default_rng(7).bytes(len(good)))
    with np.load(tables.table_path(folder, "nfet", PROCESS, TEMPERATURE)) as stored:
        np.savez(incomplete, **{key: stored[key] for key in stored.files if key != "gm"})
    for path in (truncated, garbled):
        with pytest.raises(tables.TableError, match=rf"{path.name}: not a readable table"):
            lookup.load(path)
    with pytest.raises(tables.TableError, match=r"incomplete\.npz: no array 'gm'"):
        lookup.load(incomplete)


def test_another_kit_is_refused(folder, tmp_path, capsys):
    with pytest.raises(tables.TableError, match="kit 'nokit' is not supported"):
        tables.build(tmp_path, kit="nokit")
    with pytest.raises(tables.TableError, match="a table of kit 'sky130', not 'nokit'"):
        lookup.corner(folder, "nfet", PROCESS, TEMPERATURE, kit="nokit")
    assert cli.main(["tables", "-o", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_a_missing_kit_names_what_is_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.build(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match=rf"{tmp_path / spice.LIBRARY}: the kit's model library is missing"):
        tables.build(tmp_path)


def test_a_failing_deck_leaves_the_good_table(folder, tmp_path, monkeypatch):
    target = tables.table_path(tmp_path, "nfet", PROCESS, TEMPERATURE)
    shutil.copy(tables.table_path(folder, "nfet", PROCESS, TEMPERATURE), target)
    before = target.read_bytes()
    plain = tables.deck
    monkeypatch.setattr(tables, "deck", lambda *arguments: plain(*arguments).replace(".end\n", "xbad d g 0 b nosuchmodel w=1 l=1\n.end\n"))
    with pytest.raises(tables.TableError, match=r"nfet_ss_-40/run\.sp: ngspice failed: .*unknown subckt"):
        tables.build(tmp_path, [PROCESS], [TEMPERATURE], ["nfet"], parallel=1)
    assert target.read_bytes() == before
    assert sorted(path.name for path in tmp_path.glob("*.npz*")) == [target.name]
    lookup.load(target)


def test_a_truncated_raw_file_names_the_file(folder, tmp_path):
    raw = (folder / "runs" / "nfet_ss_-40" / "run.raw").read_bytes()
    cut = tmp_path / "run.raw"
    cut.write_bytes(raw[: len(raw) // 2])
    with pytest.raises(tables.TableError, match=rf"{cut}: not a readable raw file"):
        tables.read(cut, "nfet")


def test_a_switch_table_holds_its_own_axes_and_the_leakage(tmp_path):
    [path] = tables.build(tmp_path, [PROCESS], [TEMPERATURE], ("nfet",), ((3.4, 0.15),), parallel=1, axes=tables.SWITCH)
    switch = lookup.load(path)
    assert switch.axes["vgs"][:3].tolist() == pytest.approx([0.0, 1.58, 1.6]) and switch.axes["vgs"][-1] == pytest.approx(2.0)
    assert switch.axes["vds"][-1] == pytest.approx(0.9) and switch.axes["vsb"].tolist() == [0.0, 0.1]
    found = direct(tmp_path / "direct", "nfet", "vg g 0 1.62\nvd d 0 0.005\nvo o 0 0.6\nvz z 0 0\n"
                   "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15\nx2 o z 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15\n"
                   ".control\nop\nlet on = -i(vd)\nlet off = -i(vo)\nprint on off\n.endc")
    assert switch("id", 3.4, 0.15, 1.62, 0.005) == pytest.approx(found["on"], rel=0.01)
    assert switch("id", 3.4, 0.15, 0.0, 0.6) == pytest.approx(found["off"], rel=0.01)
    assert 0 < found["off"] < 1e-9
