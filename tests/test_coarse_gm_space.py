import dataclasses

import numpy as np
import pytest

from bohgainstepsizer import design, predict, size
from bohgainstepsizer.blocks import coarse_gm
from bohgainstepsizer.blocks.coarse_gm import space

CONSTRAINTS = space.CONSTRAINTS
EPSILON = 1e-6
INSIDE = size.Figures(5000.0, 0, {"step_error": (0.1, "tt, step 0"), "gm0_least": (0.3, "ss_low_hot"), "gm0_most": (0.4, "ff_high_cold"),
                                  "yield_share": (0.999, "tt_low_hot"), "headroom": (100.0, "ss_low_hot, xtails/xm5_0_0 at setting 0"),
                                  "bandwidth": (250.0, "fs_low_cold, setting 3"), "supply": (0.5, "ff_high_hot, setting 3"),
                                  "gain_sigma": (0.4, "ff_low_cold, setting 0"), "iref_pin": (300.0, "sf_low_cold")})


def moved(constraint, value):
    if constraint.figure == "area":
        return dataclasses.replace(INSIDE, area=value)
    return dataclasses.replace(INSIDE, values={**INSIDE.values, constraint.figure: (value, INSIDE.get(constraint.figure)[1])})


@pytest.mark.parametrize("name, past, inside", [
    ("step", 0.15 + EPSILON, 0.15), ("gm0_low", 0.27 - EPSILON, 0.27), ("gm0_high", 0.48 + EPSILON, 0.48),
    ("yield", 0.99 - EPSILON, 0.99), ("headroom", 80 - EPSILON, 80), ("bandwidth", 170 - EPSILON, 170),
    ("supply", 0.78 + EPSILON, 0.78), ("gain_sigma", space.SHARE + EPSILON, space.SHARE), ("iref", 200 - EPSILON, 200),
    ("area", 6000 + EPSILON, 6000),
])
def test_a_case_just_past_each_limit_fails_and_just_inside_passes(name, past, inside):
    [constraint] = [constraint for constraint in CONSTRAINTS if constraint.name == name]
    assert size.feasible(INSIDE, CONSTRAINTS)
    assert not size.feasible(moved(constraint, past), CONSTRAINTS)
    assert size.feasible(moved(constraint, inside), CONSTRAINTS)


def test_the_area_is_the_bounding_box():
    [area] = [constraint for constraint in CONSTRAINTS if constraint.figure == "area"]
    assert INSIDE.value(area) == 5000.0 and INSIDE.where(area) == "bounding box"


def test_the_hand_sizing_is_the_first_trial(root, cases):
    hand = design.load(cases / "coarse_gm_hand_sizing.toml")
    assert space.params_of(hand) == space.START
    assert space.candidate(space.START) == dataclasses.replace(hand, path="<candidate>")


@pytest.mark.parametrize("counts, current", [((20, 2, 2, 2), 100.0), ((2, 1, 2, 2), 20.0), ((11, 1, 2, 2), 110.0), ((3, 2, 2, 2), 15.0)])
def test_a_tail_current_outside_its_range_is_refused(counts, current):
    mb, mr, tail, md = counts
    point = {**space.START, "mb_units": mb, "mr_units": mr, "tail_instances": tail, "md_instances": md}
    assert space.tail_ua(point) == current
    reason = space.screened(point)
    assert (reason is None) == (space.TAIL_UA[0] <= current <= space.TAIL_UA[1])
    if reason:
        assert f"{current:g} uA" in reason


@pytest.mark.parametrize("counts", [(1, 9, 3, 2), (3, 7, 4, 4), (4, 20, 1, 2), (2, 5, 1, 2)])
def test_the_bias_cell_carries_half_a_tail(counts):
    mr, mb, md, tail = counts
    point = {**space.START, "mr_units": mr, "mb_units": mb, "md_instances": md, "tail_instances": tail}
    sizing = space.candidate(point)
    assert sizing.load_ua() == pytest.approx(sizing.reference.tail_ua / 2)
    assert space.params_of(sizing) == point


def test_a_design_off_the_grid_or_with_another_bias_cell_is_no_point(cases):
    hand = design.load(cases / "coarse_gm_hand_sizing.toml")
    assert space.params_of(dataclasses.replace(hand, tail=dataclasses.replace(hand.tail, w=24.0))) is None
    cell = dataclasses.replace(hand.bias_cell, mn_instances=2, ms_instances=2)
    assert cell != hand.bias_cell and space.params_of(dataclasses.replace(hand, bias_cell=cell)) is None


def test_every_variable_of_the_grid_is_suggested_in_order():
    class Trial:
        def __init__(self):
            self.params = {}

        def suggest_categorical(self, name, values):
            self.params[name] = values[-1]

        def suggest_int(self, name, low, high, step=1):
            self.params[name] = high

    found = space.suggest(Trial())
    assert list(found) == list(space.grid()) == list(space.START)
    assert all(found[name] == values[-1] for name, values in space.grid().items())


class Result:
    def __init__(self, name, diagonal):
        self.corner = types_corner(name)
        self.gain_covariance = np.diag(diagonal)
        self.yield_share = 0.999
        self.margins = {(0, "xtails/xm5_0_0"): 120.0, (3, "xpairs/xm1_0_0"): 90.0}
        setting = dataclasses.make_dataclass("Setting", ["setting", "gain", "bandwidth", "supply"])
        self.settings = [setting(k, 3e-4 * 2 ** k, 3e8 - k * 1e7, 1e-4 * (k + 1)) for k in range(4)]
        self.model = type("Stage", (), {"mr": type("Group", (), {"vgs": 1.2})})


def types_corner(name):
    return type("Corner", (), {"name": name, "vdd": 1.62})


@pytest.mark.parametrize("diagonal, worst", [((0.04, 0.01, 0.01, 0.01), 0), ((0.01, 0.01, 0.01, 0.04), 3)])
def test_the_gain_sigma_is_the_worst_setting_in_either_order(diagonal, worst):
    found = space.summary(Result("ss_low_hot", diagonal))
    assert found["gain_sigma"] == (pytest.approx(0.2 / predict.DB * 100), f"ss_low_hot, setting {worst}")
    assert found["headroom"] == (90.0, "ss_low_hot, xpairs/xm1_0_0 at setting 3")
    assert found["gm0_least"] == found["gm0_most"] == (pytest.approx(0.3), "ss_low_hot")
    assert found["bandwidth"] == (pytest.approx(270.0), "ss_low_hot, setting 3")
    assert found["supply"] == (pytest.approx(0.4), "ss_low_hot, setting 3")
    assert found["iref_pin"] == (pytest.approx(420.0), "ss_low_hot")


def test_the_headroom_is_read_at_its_corner_only():
    assert "headroom" not in space.summary(Result("tt_low_cold", (0.01,) * 4))


@pytest.fixture
def small(monkeypatch):
    """A search space of the committed design's geometries, in which only the counts move."""
    for name, value in {"TAIL_W": (20.0,), "TAIL_L": (2.0,), "INPUT_W": (4.0,), "INPUT_L": (0.5,), "LOAD_W": (4.0,), "LOAD_L": (2.0,),
                        "REFERENCE_W": (16.0,), "REFERENCE_L": (4.0,)}.items():
        monkeypatch.setattr(space, name, value)
    return space


def test_the_design_tables_hold_the_space(root, cases, small, main_tables, coarse_gm_design_tables):
    loaded = size.check_inputs(small, main_tables, coarse_gm_design_tables, root / coarse_gm.LIMITS, cases / "pelgrom_test.json")
    assert loaded.path == str(root / coarse_gm.LIMITS)
    assert size.design_place(space, coarse_gm_design_tables) == coarse_gm_design_tables / "coarse_gm"
    assert size.design_axes(space, "pfet") is coarse_gm.equations.AXES


def test_design_tables_without_the_search_space_fail(root, cases, tmp_path, main_tables):
    with pytest.raises(size.SizeError, match="coarse_gm/nfet_tt_27.npz: no design table there"):
        size.check_inputs(space, main_tables, tmp_path, root / coarse_gm.LIMITS, cases / "pelgrom_test.json")


def test_the_design_tables_of_the_whole_space_are_missing_from_the_committed_designs(root, cases, main_tables, coarse_gm_design_tables):
    with pytest.raises(size.SizeError, match=r"coarse_gm/nfet_tt_27.npz: \d+ geometries of the search space are missing"):
        size.check_inputs(space, main_tables, coarse_gm_design_tables, root / coarse_gm.LIMITS, cases / "pelgrom_test.json")


def test_a_feasible_design_with_a_smaller_feasible_neighbour_fails_the_neighbour_check(root, cases, small, main_tables, kit_fit,
                                                                                    coarse_gm_design_tables):
    problems, lines = size.check_optimum(cases / "coarse_gm_not_least.toml", 2, main_tables, root / coarse_gm.LIMITS, kit_fit,
                                         coarse_gm_design_tables)
    assert not any("the design itself fails" in problem for problem in problems), problems
    assert any("mb_units 9" in problem and "meets every constraint" in problem for problem in problems), problems
