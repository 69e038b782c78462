import dataclasses
import math
import re
import tomllib

import pytest

from bohgainstepsizer import cli, design, extracted, headroom, netlist, oppoints, predict, spice
from bohgainstepsizer.blocks import tia
from bohgainstepsizer.blocks.tia import extracted as tia_extracted

# the schematic's figures at tt that the hand calculation of doc/tia.rst takes, read at each DC input current
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def sizing(root):
    return design.load(root / tia.DESIGN)


def as_text(root, **changes):
    data = tomllib.loads((root / tia.DESIGN).read_text())
    for key, value in changes.items():
        table, name = key.split("__")
        data[table][name] = value
    lines = [f'name = "{data["name"]}"']
    for table in tia.design.KEYS:
        lines.append(f"[{table}]")
        lines += [f"{name} = {value!r}" for name, value in data[table].items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("changes, message", [
    ({"sources__w": 0.3}, "sources w = 0.3 um is below the kit's 0.42 um"),
    ({"pair__l": 0.1}, "pair l = 0.1 um is below the kit's 0.15 um"),
    ({"feedback__w": 0.3}, "feedback resistor w = 0.3 um is below the kit's 0.35 um"),
    ({"sense__l": 0.0}, "sense resistor l = 0 um is not positive"),
    ({"amplifier__cap_w": 0.0}, "amplifier capacitor 0 x 22.2 um is not positive"),
    ({"feedback__segments": 0}, "feedback segments = 0 must be at least 1"),
    ({"tail__fixed": 2.5}, "fixed = 2.5 is not an integer"),
    ({"startup__detect_w": 0.2}, "startup detect w = 0.2 um is below the kit's 0.42 um"),
])
def test_a_bad_design_fails_naming_the_file(root, tmp_path, changes, message):
    path = tmp_path / "nokit.toml"
    path.write_text(as_text(root, **changes))
    with pytest.raises(design.DesignError, match=f"nokit.toml.*{re.escape(message)}"):
        design.load(path)


def test_a_missing_or_garbled_design_fails_naming_it(tmp_path):
    with pytest.raises(design.DesignError, match="none.toml: cannot read the design file"):
        design.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('name = "tia"\n[pair\n')
    with pytest.raises(design.DesignError, match="garbled.toml: not a valid TOML design file"):
        design.load(garbled)


def test_the_netlist_holds_the_design(root, sizing):
    text = netlist.render(sizing, "designs/tia.toml")
    assert text.splitlines()[1:] == (root / tia.SCHEMATIC).read_text().splitlines()[1:]
    circuits = netlist.subcircuits(text)
    assert set(name for name, _ in tia.CELLS) | {"tia"} == set(circuits)
    assert circuits["tia"][0] == tia.PORTS
    pair = circuits["tia_pair"][1]
    assert len(pair) == 2 * sizing.pair.instances
    assert len(circuits["tia_sources"][1]) == 2 * sizing.sources.instances
    assert not any(re.search(r"\bm\s*=", line) for line in text.splitlines() if line.startswith("x"))


def test_rf_is_a_chain_of_segments_from_each_output_to_its_input(sizing):
    parts = [part for part in tia.passives(sizing) if part.cell == "tia_feedback"]
    for side, output, node in (("p", "outp", "inp"), ("n", "outn", "inn")):
        chain = [part.nodes[:2] for part in parts if part.instance.startswith(f"rf{side}")]
        assert len(chain) == sizing.feedback.segments
        assert chain[0][0] == output and chain[-1][1] == node
        assert all(first[1] == second[0] for first, second in zip(chain, chain[1:]))
    assert all(part.model == tia.HIGH_PO and part.w == sizing.feedback.w for part in parts)


def test_the_loop_amplifiers_sense_and_drive_as_their_loops_need(root):
    top = netlist.subcircuits((root / tia.SCHEMATIC).read_text())["tia"][1]
    lines = {line.split()[0]: line.split()[1:-1] for line in top}
    assert lines["xamp_out"][:3] == ["vocm", "ocm", "g5"]
    assert lines["xamp_in"][:3] == ["vicm", "icm", "gp"]


def test_signal_devices_leave_out_the_startup_circuit(root):
    flat = netlist.flatten((root / tia.SCHEMATIC).read_text(), "tia", "x")
    names = ["/".join(path) for path, *_ in flat]
    signal = [name for name in names if tia.signal(name, 1) is None]
    assert "xpair/xm1_0" in signal and "xsources/xmpn_5" in signal and "xamp_in/xmnb" in signal
    assert not any(name.startswith("xstartup") for name in signal)
    assert tia.signal("xstartup/xmswitch", 0) == tia.EXCLUDED["startup"]
    with pytest.raises(ValueError, match="no device of the block's template"):
        tia.signal("xnokit/xm1", 0)


def test_the_headroom_deck_sets_each_dc_current(root, tmp_path):
    lines = headroom.setting_lines(tia, 1)
    assert lines == ["alterparam sel = 1", "reset"]
    drive = headroom.drive_lines(tia, root / tia.BENCHES / "gain.sp")
    assert ".param sel = 0" in drive and "xdut inp inn outp outn vocm vicm iref vdd vss tia" in drive


def test_each_drawn_cell_extracted_as_drawn_passes_and_a_resized_or_merged_part_fails(sizing, tmp_path):
    feedback = [part for part in tia.passives(sizing) if part.cell == "tia_feedback"]
    lines = [f"X{k} {' '.join(part.nodes)} {part.model} w={part.w:g} l={part.l:g}" for k, part in enumerate(feedback)]
    dummy = f"X9 vss vss vss {tia.HIGH_PO} w={sizing.feedback.w:g} l={sizing.feedback.l:g}"

    def text(body):
        return ".subckt tia_feedback outp inp outn inn vss\n" + "\n".join(body) + "\n.ends tia_feedback\n"

    assert tia_extracted.check(text(lines + [dummy]), sizing, "tia_feedback", "drawn") == ([], 4)
    longer = lines[:1] + [lines[1].replace(f"l={sizing.feedback.l:g}", f"l={sizing.feedback.l * 1.011:g}")] + lines[2:]
    problems, _ = tia_extracted.check(text(longer), sizing, "tia_feedback", "longer")
    assert any("the size of no part" in problem for problem in problems)
    within = lines[:1] + [lines[1].replace(f"l={sizing.feedback.l:g}", f"l={sizing.feedback.l * 1.009:g}")] + lines[2:]
    assert tia_extracted.check(text(within), sizing, "tia_feedback", "within")[0] == []
    problems, _ = tia_extracted.check(text(lines[1:]), sizing, "tia_feedback", "merged")
    assert any("3 sky130_fd_pr__res_high_po found, 4 in the schematic" in problem for problem in problems)
    with pytest.raises(extracted.ExtractedError, match="not a drawn cell"):
        tia_extracted.check(text(lines), sizing, "tia_nocell", "x")


def test_a_fixed_width_resistor_name_reads_as_the_scalable_model():
    text = ".subckt x a b vss\nX0 a b vss sky130_fd_pr__res_high_po_1p41 l=53.8\n.ends x\n"
    [part] = extracted.passives(text, "x")
    assert (part.model, part.w, part.l) == (tia.HIGH_PO, 1.41, 53.8)
    with pytest.raises(extracted.ExtractedError, match="res_high_po_1p41, which the block does not hold"):
        extracted.devices(text, "x")


def test_the_op_points_run_at_each_corner_with_its_passive_corner(root):
    chosen = oppoints.corners(tia)
    assert ("ss", -40, 1.62, "high", "high") in chosen and ("ff", 125, 1.62, "low", "low") in chosen
    text = oppoints.deck("* x\nbody\n", "ss", -40, 1.62, "high", "high")
    assert "parameters_res_high.spice" in text and text.endswith("body\n")


def node_figures(log):
    """The op-points deck's figures at each DC input current."""
    return spice.values(log, "op points")


def hand_transimpedance(found, k):
    """Zt of one half by the two node equations of doc/tia.rst: the input node with R_in to ground and Rf to the
    output, the output node with the pair's gm, ro1, ro3 and the sense resistor."""
    rf = found["rf_kohm"][k] * 1e3
    sense = found["rsense_kohm"][k] * 1e3
    gm = found["pair_gm_ms"][k] * 1e-3
    output = found["pair_gds_us"][k] * 1e-6 + found["load_gds_us"][k] * 1e-6 + 1 / sense
    inner = 1 / sense + found["mp_gds_us"][k] * 1e-6
    gain = (1 / rf - gm) / (output + 1 / rf)
    current = inner + 1 / rf - gain / rf
    return abs(gain / current)


def test_the_hand_transimpedance_lies_within_5_percent_of_the_gain_bench_at_tt(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    [(_, found)] = [pair for pair in oppoints.run(tia, tmp_path / "op") if pair[0][:3] == ("tt", 27, 1.8)] or [None]
    limits = predict.load_limits(root / tia.LIMITS)
    corner = limits.corner("tt")
    body = (root / tia.BENCHES / "gain.sp").read_text().split("\n", 1)[1]
    deck = (f"* gain bench at tt\n{corner.models()}.temp {corner.temp:g}\n{corner.param_line()}\n"
            f".include {root / tia.SCHEMATIC}\n{body}")
    bench = spice.values(spice.run(deck, tmp_path / "gain"))["zt_kohm"]
    for k in range(2):
        hand = hand_transimpedance(found, k) / 1e3
        assert hand == pytest.approx(bench[k], rel=TOLERANCE), (k, hand, bench[k])
    assert len(bench) == 2 and bench[0] != bench[1]


def test_the_hand_calculation_catches_a_factor_of_two():
    found = {"rf_kohm": [12.6], "rsense_kohm": [25.0], "pair_gm_ms": [3.44], "pair_gds_us": [56.3], "load_gds_us": [5.8],
             "mp_gds_us": [3.6]}
    nominal = hand_transimpedance(found, 0)
    assert nominal == pytest.approx(11.63e3, rel=0.01)
    assert hand_transimpedance({**found, "rf_kohm": [25.2]}, 0) > 1.8 * nominal
    assert math.isclose(hand_transimpedance({**found, "pair_gm_ms": [6.88]}, 0), nominal, rel_tol=0.05)


def test_check_extracted_names_the_cells_of_the_block(root, monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "tia.toml").write_text((root / tia.DESIGN).read_text())
    assert cli.main(["check-extracted", "designs/tia.toml", "tia_nocell", "x.spice"]) == 1
    assert "not a checked cell of tia" in capsys.readouterr().err
    assert cli.main(["check-extracted", "designs/tia.toml", "tia_cc", "none.spice"]) == 1
    assert "none.spice: cannot read the extracted netlist" in capsys.readouterr().err


def test_the_design_is_hashable_for_the_study(sizing):
    assert hash(sizing) == hash(dataclasses.replace(sizing))


def subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} (.*?)^\.ends", text)
    assert found, name
    return found[1].split("\n")


def test_the_loop_deck_holds_the_blocks_instances_with_the_loops_broken(root):
    deck = (root / "doc/hand_sizing/tia_loops.sp").read_text()
    broken = [line for line in subcircuit(deck, "tia_loops") if not re.match(r"[vi](sx|inj)\d", line)]
    mended = [line.replace(" oa1 ", " g5 ").replace(" oa2 ", " gp ") for line in broken]
    netlist = subcircuit((root / tia.SCHEMATIC).read_text(), "tia")
    assert mended[0].split() == netlist[0].split()
    assert sorted(mended[1:]) == sorted(netlist[1:])
    assert broken != mended


def test_the_hand_sizing_decks_hold_the_designs_resistors_and_mp_count(root, sizing):
    count = f"* {sizing.sources.instances}"
    for name in ("tia_op_points.sp", "tia_poles.sp"):
        deck = (root / "doc/hand_sizing" / name).read_text()
        assert f"xrs rs_a 0 0 sky130_fd_pr__res_high_po w={sizing.sense.w:g} l={sizing.sense.l:g}" in deck, name
        assert f"w={sizing.feedback.w:g} l={sizing.feedback.l:g}" in deck, name
        scaled = re.findall(r"xmpp_0\.msky130_fd_pr__pfet_01v8\[\w+\] (\* \d+)", deck)
        assert scaled and set(scaled) == {count}, (name, scaled)


def test_flattening_passes_a_fixed_width_resistor_and_refuses_an_unknown_part():
    text = (".subckt top a b vss\nx1 a b vss sky130_fd_pr__res_high_po_0p35 l=26.3\n"
            "x2 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends top\n")
    assert [path for path, *_ in netlist.flatten(text, "top", "x.spice")] == [["x2"]]
    with pytest.raises(netlist.NetlistError, match="x1 calls sky130_fd_pr__res_high_po_big"):
        netlist.flatten(text.replace("_0p35", "_big"), "top", "x.spice")
