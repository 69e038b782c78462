import concurrent.futures
import dataclasses
import tomllib
import types
from pathlib import Path

import pytest

from bohgainstepsizer import cli, design, lookup, montecarlo, predict, size, spice, tables
from bohgainstepsizer.blocks import fine_vga
from bohgainstepsizer.blocks.fine_vga import equations, space

CONSTRAINTS = space.CONSTRAINTS
INSIDE = size.Figures(1000.0, 150, {"step_error": (0.1, "tt, step 0"), "yield_share": (0.999, "tt_low_hot"),
                                    "headroom": (200.0, "ss_low_hot, xbias/xmbp_0 at setting 0"),
                                    "bandwidth": (300.0, "ss_low_hot, setting 0"), "supply": (0.3, "ff_high_hot, setting 5"),
                                    "iref_pin": (300.0, "sf_low_cold"), "gain_sigma": (0.04, "ff_low_cold, setting 6")})
EPSILON = 1e-6
CASE_FOLDER = Path(__file__).parent / "cases"
HAND = """name = "fine_vga"

[unit]
w = 1.0
l = 1.0

[counts]
nm = 12
n0 = 3
n1 = 4
n2 = 5
n3 = 6
n4 = 8
n5 = 10

[switch]
unit_w = 1.0
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 8
w = 4.0
l = 1.0
"""


# small search spaces around the designs that the tests check, whose design tables take seconds: one holds the
# hand sizing and the committed design, the other the earlier optimum
STUDIED = {"UNIT_W": (1.0, 2.0), "UNIT_L": (1.0,), "NM": (12, 16, 4), "OFFSETS": (0, 0), "SWITCH_NM": (920, 1000, 20),
           "MB_UNITS": (8, 27), "BIAS_W": (2.0, 4.0), "BIAS_L": (0.5, 1.0)}
EARLIER = {"UNIT_W": (1.0,), "UNIT_L": (0.5,), "NM": (12, 12, 4), "OFFSETS": (0, 1), "SWITCH_NM": (660, 700, 20),
           "MB_UNITS": (8, 10), "BIAS_W": (4.0,), "BIAS_L": (1.0,)}
CASES = ("hand_sizing", "not_least", "earlier_optimum", "outside_the_draws", "first_descent", "decoder_descent")


def narrow(patcher, values):
    """The fine VGA's search space narrowed to the grids of values, with its count sets and its first trials."""
    for name, value in values.items():
        patcher.setattr(space, name, value)
    patcher.setattr(space, "COUNT_SETS", space.count_sets())
    inside = tuple(point for point in (space.START, space.params_of(design.load(CASE_FOLDER / "not_least.toml")))
                   if point is not None and space.params_of(space.candidate(point)) == point)
    patcher.setattr(space, "ENQUEUED", inside)
    return space


@pytest.fixture
def studied(monkeypatch):
    return narrow(monkeypatch, STUDIED)


@pytest.fixture
def earlier(monkeypatch):
    return narrow(monkeypatch, EARLIER)


@pytest.fixture(scope="session")
def inputs(root, cases, main_tables, built_once):
    """Main tables, limits file, test Pelgrom fit and the design tables of both small spaces and of every design
    that the tests predict."""
    sizings = [design.load(root / fine_vga.DESIGN)] + [design.load(cases / f"{name}.toml") for name in CASES]
    geometries = {device: set(found) for device, found in space.design_geometries(sizings).items()}
    for values in (STUDIED, EARLIER):
        with pytest.MonkeyPatch.context() as patcher:
            for device, found in narrow(patcher, values).space_geometries().items():
                geometries[device] |= set(found)

    def build(folder):
        for device, found in geometries.items():
            tables.build(folder, devices=(device,), geometries=tuple(sorted(found)), parallel=2, axes=size.design_axes(space, device))

    extra = built_once("fine_vga_study_tables", build)
    return main_tables, root / fine_vga.LIMITS, cases / "pelgrom_test.json", extra


def changed(figures, **values):
    """The figures with some values replaced: devices as a count, the others as (value, where)."""
    devices = values.pop("devices", figures.devices)
    return dataclasses.replace(figures, devices=devices, values={**figures.values, **values})


def moved(constraint, value):
    if constraint.figure == "devices":
        return changed(INSIDE, devices=value)
    return changed(INSIDE, **{constraint.figure: (value, INSIDE.get(constraint.figure)[1])})


@pytest.mark.parametrize("name, past, inside", [
    ("step", 0.15 + EPSILON, 0.15), ("step", 0.15 + EPSILON, 0.15 - EPSILON),
    ("yield", 0.99 - EPSILON, 0.99), ("yield", 0.99 - EPSILON, 0.99 + EPSILON),
    ("headroom", 80 - EPSILON, 80), ("headroom", 80 - EPSILON, 80 + EPSILON),
    ("bandwidth", 200 - EPSILON, 200), ("bandwidth", 200 - EPSILON, 200 + EPSILON),
    ("supply", 0.59 + EPSILON, 0.59), ("supply", 0.59 + EPSILON, 0.59 - EPSILON),
    ("gain_sigma", 0.05 + EPSILON, 0.05), ("gain_sigma", 0.05 + EPSILON, 0.05 - EPSILON),
    ("devices", 401, 400),
    ("iref", 200 - EPSILON, 200), ("iref", 200 - EPSILON, 200 + EPSILON),
])
def test_a_case_just_past_each_limit_fails_and_just_inside_passes(name, past, inside):
    [constraint] = [constraint for constraint in CONSTRAINTS if constraint.name == name]
    assert size.feasible(INSIDE, CONSTRAINTS)
    assert not size.feasible(moved(constraint, past), CONSTRAINTS)
    assert size.feasible(moved(constraint, inside), CONSTRAINTS)
    assert size.violations(moved(constraint, past), CONSTRAINTS)[CONSTRAINTS.index(constraint)] > 0


def test_a_candidate_that_cannot_be_predicted_fails_every_constraint():
    failed = dataclasses.replace(INSIDE, failure="ss_low_hot: no input node voltage balances MB")
    assert size.violations(failed, CONSTRAINTS) == [1.0] * len(CONSTRAINTS)
    assert not size.feasible(failed, CONSTRAINTS)


def test_binding_constraints_are_those_near_their_limits():
    near = changed(INSIDE, step_error=(0.145, "tt, step 0"), devices=399)
    assert [constraint.name for constraint in size.binding(near, CONSTRAINTS)] == ["step", "devices"]
    assert size.binding(INSIDE, CONSTRAINTS) == []


def corner_figures(name, step, share, bandwidth, supply, margin, sigma=0.03):
    values = {"bandwidth": (bandwidth, f"{name}, setting 0"), "supply": (supply, f"{name}, setting 5"), "iref_pin": (300.0, name)}
    if name == space.HEADROOM_CORNER:
        values["headroom"] = (margin, f"{name}, xbias/xmbp_0 at setting 0")
    if share is not None:
        values.update(yield_share=(share, name), gain_sigma=(sigma, f"{name}, setting 6"))
    return size.CornerFigures(name, [2.0, 2.0 + step, 2.0, 2.0, 2.0, 2.0], 2.0, values)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_corner_is_picked_in_either_order(root, reverse):
    limits = predict.load_limits(root / fine_vga.LIMITS)
    found = [corner_figures("ss_low_hot", -0.12, 0.995, 250.0, 0.2, 300.0, 0.045), corner_figures("ff_low_cold", 0.13, 0.999, 240.0, 0.3, 400.0, 0.047),
             corner_figures("tt_low_cold", 0.01, 0.993, 260.0, 0.25, 500.0, 0.041)]
    figures = size.combine(1000.0, 150, list(reversed(found)) if reverse else found, limits, space)
    assert figures.get("step_error") == pytest.approx((0.13, "ff_low_cold, step 1"))
    assert figures.get("yield_share") == (0.993, "tt_low_cold")
    assert figures.get("bandwidth") == (240.0, "ff_low_cold, setting 0")
    assert figures.get("supply") == (0.3, "ff_low_cold, setting 5")
    assert figures.get("headroom") == (300.0, "ss_low_hot, xbias/xmbp_0 at setting 0")
    assert figures.get("gain_sigma") == (0.047, "ff_low_cold, setting 6")


def test_a_figure_that_no_corner_gives_fails(root):
    limits = predict.load_limits(root / fine_vga.LIMITS)
    found = [corner_figures("tt", 0.01, None, 250.0, 0.2, 300.0)]
    with pytest.raises(size.SizeError, match="the prediction gave no yield_share at any corner"):
        size.combine(1000.0, 150, found, limits, space)


def test_the_count_sets_hold_the_hand_sizing_and_only_near_steps():
    assert (12, (3, 4, 5, 6, 8, 10)) in space.COUNT_SETS
    assert space.counts_of(space.START) == [3, 4, 5, 6, 8, 10]
    for nm, counts in space.COUNT_SETS:
        assert nm % 4 == 0 and min(counts) >= 1
        assert space.ideal_error(nm, counts) <= space.SCREEN_DB
    assert space.ideal_error(12, [3, 4, 5, 6, 8]) == pytest.approx(0.0618, abs=1e-4)
    assert {nm for nm, _ in space.COUNT_SETS} == {12, 16, 20, 24}


@pytest.mark.parametrize("point, reason", [({"nm": 4, "o0": -1}, "a branch count of 0"), ({"o0": 2, "o1": -2}, "past the screen")])
def test_a_count_set_outside_the_screen_is_refused(point, reason):
    refused = size.candidate(space, {**space.START, **point})
    assert isinstance(refused, design.DesignError) and reason in str(refused)


@pytest.mark.parametrize("o5, mb_units", [(0, 8), (-1, 3)])
def test_the_layout_count_is_the_design_count_and_the_dummies(o5, mb_units):
    sizing = size.candidate(space, {**space.START, "o5": o5, "mb_units": mb_units})
    area, devices = size.drawn(sizing)
    assert devices == sizing.device_count() + space.DUMMIES
    assert area > 0
    if (o5, mb_units) == (0, 8):
        assert devices == 207


def test_the_design_file_keeps_a_predicted_table_and_rejects_garbage(tmp_path):
    text = HAND
    kept = tmp_path / "kept.toml"
    kept.write_text(text + '\n[predicted]\nstep = {value = 1.9, unit = "dB", at = "tt, step 0"}\n')
    assert dataclasses.replace(design.load(kept), path="") == dataclasses.replace(size.candidate(space, space.START), path="")
    for name, edited, message in [("top.toml", "extra = 1\n" + text, "top.toml: unknown key 'extra'"),
                                  ("inner.toml", text.replace("mb_units = 8\n", 'mb_units = 8\nkind = "x"\n'),
                                   r"inner.toml \[bias\]: unknown key 'kind'"),
                                  ("flat.toml", 'predicted = "1.9 dB"\n' + text, "flat.toml: predicted is not a table")]:
        path = tmp_path / name
        path.write_text(edited)
        with pytest.raises(design.DesignError, match=message):
            design.load(path)


def test_a_missing_or_garbled_design_file_fails_naming_it(inputs, cases, tmp_path):
    main, limits, fit, extra = inputs
    with pytest.raises(size.SizeError, match="none.toml: cannot read the design file"):
        size.verify(tmp_path / "none.toml", main, limits, fit, extra)
    with pytest.raises(size.SizeError, match="garbled_design.toml: not a valid TOML design file"):
        size.verify(cases / "garbled_design.toml", main, limits, fit, extra)
    with pytest.raises(size.SizeError, match="none.toml: cannot read the design file"):
        size.check_optimum(tmp_path / "none.toml", 1, main, limits, fit, extra)


def test_a_failed_run_overwrites_nothing(inputs, tmp_path):
    main, limits, fit, extra = inputs
    output = tmp_path / "fine_vga.toml"
    output.write_text("old\n")
    with pytest.raises(size.SizeError, match="nfet_tt_27.npz: no table there"):
        size.size(fine_vga, output, 2, 1, tmp_path / "work", tmp_path / "work/report.txt", tmp_path / "notables", limits, fit, extra)
    with pytest.raises(size.SizeError, match="nfet_tt_27.npz: no design table there"):
        size.size(fine_vga, output, 2, 1, tmp_path / "work", tmp_path / "work/report.txt", main, limits, fit, tmp_path / "notables")
    assert output.read_text() == "old\n"
    assert not (tmp_path / "work/report.txt").exists()


def test_design_tables_without_the_search_space_fail(inputs, tmp_path):
    main, _, fit, _ = inputs
    limits = tmp_path / "tt.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = {vocm = 0.9, rload = 50}\n\n'
                      '[[spec]]\nname = "step"\nfigure = "gain.step_db"\nmin = 1.8\nmax = 2.2\n')
    sizing = size.candidate(space, space.START)
    own = tables.build(tmp_path / "own", ["tt"], [27], ("nfet",), tuple(space.design_geometries([sizing])["nfet"]),
                       parallel=1, axes=tables.SWITCH)
    assert own
    with pytest.raises(size.SizeError, match=r"own/nfet_tt_27.npz: \d+ geometries of the search space are missing, the first"):
        size.check_inputs(space, main, tmp_path / "own", limits, fit)
    with pytest.raises(size.SizeError, match=r"none/nfet_tt_27.npz: no design table there"):
        size.check_inputs(space, main, tmp_path / "none", limits, fit)


def test_two_short_studies_with_the_same_seed_agree(inputs, studied):
    main, limits, fit, extra = inputs
    pool = size.Pool(2)
    try:
        studies = [size.run_study(size.Evaluator(pool, fine_vga, main, limits, fit, extra), trials=5, startup=3) for _ in range(2)]
    finally:
        pool.close()
    first, second = ([(trial.params, trial.value, trial.constraints) for trial in study.trials] for study in studies)
    assert first == second
    assert [trial.params for trial in studies[0].trials[:2]] == list(space.ENQUEUED)
    assert not studies[0].trials[0].user_attrs["figures"].failure


def test_the_written_optimum_keeps_its_yield(inputs, cases, kit_fit, studied, tmp_path):
    main, limits, _, extra = inputs
    fit = kit_fit
    output, work = tmp_path / "fine_vga.toml", tmp_path / "work"
    sized = space.params_of(design.load(cases / "not_least.toml"))
    study, trial, whole, text = size.size(fine_vga, output, 3, 2, work, None, main, limits, fit, extra, moves=0, enqueued=(sized,))
    figures = size.verify(output, main, limits, fit, extra)
    assert figures.get("yield_share")[0] >= 0.99
    assert size.feasible(figures, CONSTRAINTS)
    kept = tomllib.loads(output.read_text())["predicted"]
    assert kept["mismatch"]["value"] == pytest.approx(figures.get("yield_share")[0], abs=1e-4)
    assert kept["step_error"]["value"] == pytest.approx(figures.get("step_error")[0], abs=1e-4)
    assert "ngspice runs: 0 in the study" in text and (work / "report.txt").read_text() == text


def test_a_point_of_the_space_reads_back():
    sizing = size.candidate(space, space.START)
    assert space.params_of(sizing) == space.START
    assert space.params_of(size.candidate(space, {**space.START, "nm": 16, "o3": 1})) == {**space.START, "nm": 16, "o3": 1}
    assert space.params_of(dataclasses.replace(sizing, switch_unit_w=0.67)) is None
    assert space.params_of(dataclasses.replace(sizing, bias_w=3.0)) is None
    assert space.params_of(dataclasses.replace(sizing, branches=(1, 4, 5, 6, 8, 10))) is None


@pytest.mark.parametrize("name, value, moves", [("mb_units", 2, 1), ("mb_units", 32, 1), ("mb_units", 8, 2), ("unit_l", 2.0, 1),
                                                ("switch_unit_w_nm", 140, 1), ("o0", 0, 0), ("o4", -1, 1)])
def test_neighbours_are_one_or_two_grid_steps_away(name, value, moves):
    start = {**space.START, name: value}
    assert space.params_of(size.candidate(space, start)) == start
    values = space.grid()
    found = size.neighbours(space, start)
    singles = [changes for _, changes in found if len(changes) == 1 and changes[0][0] == name]
    assert len(singles) == moves
    for point, changes in found:
        assert 1 <= len(changes) <= 2 and space.screened(point) is None
        assert {key for key in point if point[key] != start[key]} == {variable for variable, _ in changes}
        for variable, moved in changes:
            assert abs(values[variable].index(moved) - values[variable].index(start[variable])) == 1
    assert len({tuple(point.values()) for point, _ in found}) == len(found)
    assert tuple(start.values()) not in {tuple(point.values()) for point, _ in found}


def test_the_space_geometries_hold_every_switch_of_a_candidate():
    geometries = set(space.space_geometries()["nfet"]) | set(tables.GEOMETRIES)
    checked = 0
    for nm, counts in space.COUNT_SETS[::17]:
        offsets = {name: count - space.base_branch(nm, k) for k, (name, count) in enumerate(zip(space.OFFSET_NAMES, counts))}
        for unit in (140, 420, 1000):
            for mb in space.MB_UNITS:
                sizing = size.candidate(space, {**space.START, "nm": nm, **offsets, "switch_unit_w_nm": unit, "mb_units": mb})
                if isinstance(sizing, design.DesignError):
                    continue
                checked += 1
                for _, count in sizing.groups():
                    assert (equations.switch_width(count, sizing.switch_unit_w), space.SWITCH_L) in geometries
    assert checked > 20


class Rule:
    """A stand-in evaluator: a point meets every constraint when it is the hand sizing with at least 14 MB
    units, each of which adds area from 13 units on."""

    pool = types.SimpleNamespace(executor=concurrent.futures.ThreadPoolExecutor(2), parallel=1)
    space = space

    def fails_at(self, sizings, names):
        return [False] * len(sizings)

    def many(self, sizings):
        hand = size.candidate(space, space.START)
        return [dataclasses.replace(changed(INSIDE, iref_pin=(300.0 if dataclasses.replace(sizing, mb_units=8) == hand and sizing.mb_units >= 14
                                                              else 100.0, "tt")), area=size.drawn(sizing)[0]) for sizing in sizings]


def test_the_descent_stops_at_the_smallest_feasible_neighbour(studied):
    start = {**space.START, "mb_units": 16}
    figures = Rule().many([size.candidate(space, start)])[0]
    path = size.descend(Rule(), start, figures)
    assert [params["mb_units"] for params, _ in path] == [16, 14]
    assert all(later.area < earlier.area for (_, earlier), (_, later) in zip(path, path[1:]))
    assert [params["mb_units"] for params, _ in size.descend(Rule(), start, figures, moves=0)] == [16]


def test_a_design_with_a_smaller_feasible_neighbour_fails_the_neighbour_check(inputs, cases, kit_fit, studied):
    main, limits, _, extra = inputs
    problems, lines = size.check_optimum(cases / "not_least.toml", 2, main, limits, kit_fit, extra)
    assert any("bias_w 2.0" in problem and "meets every constraint" in problem for problem in problems), problems


def test_a_design_that_breaks_a_constraint_fails_the_neighbour_check(inputs, cases, kit_fit, earlier):
    main, limits, _, extra = inputs
    problems, lines = size.check_optimum(cases / "earlier_optimum.toml", 2, main, limits, kit_fit, extra)
    assert any("the design itself fails" in problem and "gain_sigma" in problem for problem in problems), problems


def test_the_optimum_is_no_larger_than_a_design_that_meets_every_constraint(root, inputs, cases, kit_fit):
    main, limits, _, extra = inputs
    fit = kit_fit
    optimum = size.verify(root / "designs/fine_vga.toml", main, limits, fit, extra)
    for path in (cases / "earlier_optimum.toml", cases / "outside_the_draws.toml", cases / "first_descent.toml",
                 cases / "decoder_descent.toml", cases / "not_least.toml"):
        figures = size.verify(path, main, limits, fit, extra)
        if size.feasible(figures, CONSTRAINTS):
            assert optimum.area <= figures.area + size.AREA_SLACK, path.name


def test_the_mismatch_factor_adds_one_line_only_when_set(root):
    entry = montecarlo.corner("tt_low_hot", root / fine_vga.LIMITS)
    cell = root / "netlist/fine_vga.spice"
    bench = root / montecarlo.bench(fine_vga)
    plain = montecarlo.deck(cell, entry, 1001, bench)
    assert plain == montecarlo.deck(cell, entry, 1001, bench, mismatch_factor=1)
    assert "mismatch_factor" not in plain.replace(spice.models("tt_mm"), "")
    scaled = montecarlo.deck(cell, entry, 1001, bench, mismatch_factor=1.5)
    models = scaled.index(spice.models("tt_mm")) + len(spice.models("tt_mm"))
    assert scaled[models:].startswith(".param mismatch_factor=1.5\n")
    assert scaled.replace(".param mismatch_factor=1.5\n", "") == plain


def test_wide_neighbours_hold_the_narrow_ones_and_every_value_of_one_variable():
    narrow = {tuple(point.values()) for point, _ in size.neighbours(space, space.START)}
    wide = size.neighbours(space, space.START, wide=True)
    assert narrow <= {tuple(point.values()) for point, _ in wide}
    switches = {point["switch_unit_w_nm"] for point, changes in wide if len(changes) == 1 and changes[0][0] == "switch_unit_w_nm"}
    assert switches == set(space.grid()["switch_unit_w_nm"]) - {space.START["switch_unit_w_nm"]}
    for point, changes in wide:
        assert {key for key in point if point[key] != space.START[key]} == {variable for variable, _ in changes}


@pytest.mark.parametrize("name, step, share, bandwidth, margin, sigma, breaks", [
    ("ss_low_hot", -0.1499, 0.995, 200.1, 80.1, 0.0499, False), ("ss_low_hot", -0.1501, 0.995, 250.0, 300.0, 0.03, True),
    ("ss_low_hot", 0.0, 0.995, 250.0, 79.9, 0.03, True), ("tt_low_cold", 0.0, 0.9899, 250.0, 300.0, 0.03, True),
    ("tt_low_cold", 0.0, 0.995, 250.0, 300.0, 0.0501, True),
    ("tt", 0.0, None, 199.9, 300.0, 0.03, True), ("tt", 0.0, None, 250.0, 10.0, 0.03, False)])
def test_one_corner_breaks_a_constraint_only_past_a_limit(name, step, share, bandwidth, margin, sigma, breaks):
    found = corner_figures(name, step, share, bandwidth, 0.2, margin, sigma)
    assert size.breaks(found, CONSTRAINTS) == breaks
    assert size.breaks(dataclasses.replace(found, values={**found.values, "iref_pin": (199.9, name)}), CONSTRAINTS)


def test_a_study_with_no_feasible_trial_names_the_least_sigma():
    def trial(number, figures):
        return types.SimpleNamespace(number=number, value=figures.area, user_attrs={"figures": figures})

    over = [changed(INSIDE, gain_sigma=(sigma, "ff_low_cold, setting 6")) for sigma in (0.07, 0.06)]
    broken = changed(INSIDE, gain_sigma=(0.03, "tt"), supply=(0.7, "ff_high_hot"))
    for order in (over, over[::-1]):
        study = types.SimpleNamespace(trials=[trial(k, figures) for k, figures in enumerate([*order, broken])])
        assert size.least_sigma(study, CONSTRAINTS) == (0.06, [figures.get("gain_sigma")[0] for figures in order].index(0.06))
        with pytest.raises(size.SizeError, match="least gain sigma of a trial that meets every other constraint is 0.0600 dB"):
            size.best(study, CONSTRAINTS)
    with pytest.raises(size.SizeError, match="no trial meets the other constraints either"):
        size.best(types.SimpleNamespace(trials=[trial(0, broken)]), CONSTRAINTS)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_screen_of_several_candidates_keeps_each_to_its_own_corners(root, inputs, cases, kit_fit, studied, reverse):
    """The hand sizing breaks the gain-sigma share at ff_low_cold, the first corner asked, and the
    committed design breaks nothing; in either order each keeps its own verdict."""
    main, limits, _, extra = inputs
    sizings = [design.load(cases / "hand_sizing.toml"), design.load(root / "designs/fine_vga.toml")]
    pool = size.Pool(2)
    try:
        evaluator = size.Evaluator(pool, fine_vga, main, limits, kit_fit, extra)
        found = evaluator.fails_at(sizings[::-1] if reverse else sizings, ["ff_low_cold", "ss_low_hot", "tt"])
    finally:
        pool.close()
    assert found == ([False, True] if reverse else [True, False])


def test_the_neighbour_tables_hold_the_design_its_neighbours_and_nothing_more(root, tmp_path, capsys):
    sizing = design.load(root / fine_vga.DESIGN)
    designs = size.around(space, [sizing])
    neighbours = size.neighbours(space, space.params_of(sizing))
    assert designs[0] == sizing and len(designs) == 1 + len(neighbours) + 2
    assert size.around(space, [sizing], copies=False) == designs[:-2]
    wanted = space.design_geometries(designs)
    assert cli.main(["design-tables", str(root / fine_vga.DESIGN), "--block", "fine_vga", "--neighbours", "--processes", "tt",
                     "--temperatures", "27", "-o", str(tmp_path), "--parallel", "2"]) == 0
    assert f"{len(wanted['nfet'])} nfet geometries" in capsys.readouterr().out
    for device in tables.DEVICES:
        held = lookup.corner(tmp_path, device, "tt", 27).geometries
        assert held == wanted[device] and len(held) < len(space.space_geometries()[device])
