from dataclasses import replace
from fractions import Fraction

from bohgainstepsizer import tables
from bohgainstepsizer.predict import DB
from bohgainstepsizer.size import Constraint

from . import NAME
from .design import GROUPS, parse
from .equations import AXES, design_geometries  # noqa: F401  the study reads them from the space

TAIL_W = (10.0, 20.0, 40.0)
TAIL_L = (2.0, 4.0, 8.0)
INPUT_W = (4.0, 8.0, 16.0)
INPUT_L = (0.5, 1.0)
LOAD_W = (4.0, 8.0, 16.0)
LOAD_L = (2.0, 4.0)
REFERENCE_W = (4.0, 8.0, 16.0)
REFERENCE_L = (2.0, 4.0, 8.0)
INSTANCES = (2, 4)
MR_UNITS = (1, 4)
MB_UNITS = (1, 20)
MD_INSTANCES = (1, 4)
IREF_UA = 10.0
# the tail current that a point's ratios give, within which the transconductance row can be met at all
TAIL_UA = (20.0, 100.0)
# the benches' bias cell keeps the hand sizing's 8/2 um mirror and 20/2 um sink
CELL_W, CELL_L, SINK_W, SINK_L = 8.0, 2.0, 20.0, 2.0
HEADROOM_CORNER = "ss_low_hot"
# the design tables of the block's own folder and axes, as the equations look them up
TABLE_FOLDER = NAME
TABLE_AXES = AXES
IREF_COMPLIANCE = 200.0
# The block's share of the I/Q gain budget is 0.46% (0.04 dB). Within the area row no trial of the study met
# it, nor 0.60% or 0.65%, so the study holds the least share that it met, and the share row stays unmet.
SHARE = 0.70
# the area row of the specification, which the generators draw exactly
AREA = 6000.0
CLASSES = ("tail_l", "input_l", "load_l", "reference_l")
PREDICTED_NOTE = "the bandwidth includes the wiring allowance calibrated on the extracted hand sizing"

# the hand sizing of doc/coarse_gm.rst, the study's first trial
START = {"tail_w": 20.0, "tail_l": 2.0, "tail_instances": 2, "input_w": 8.0, "input_l": 1.0, "input_instances": 2,
         "load_w": 8.0, "load_l": 2.0, "load_instances": 2, "reference_w": 8.0, "reference_l": 2.0,
         "mr_units": 2, "mb_units": 5, "md_instances": 1}
# The share is set by MR against MB and MD against the unit's tail, whose spread falls with their L and area,
# so the second trial takes a 16/4 um reference of one MR unit, two MD instances, and the 4/0.5 um input pair
# that leaves the area for them.
SHARE_START = {**START, "input_w": 4.0, "input_l": 0.5, "reference_w": 16.0, "reference_l": 4.0, "mr_units": 1,
               "md_instances": 2}
ENQUEUED = (START, SHARE_START)

CONSTRAINTS = (
    Constraint("step", "step_error", 0.15, True, "dB", 0.01, 4),
    Constraint("gm0_low", "gm0_least", 0.27, False, "mS", 0.005, 4),
    Constraint("gm0_high", "gm0_most", 0.48, True, "mS", 0.005, 4),
    Constraint("yield", "yield_share", 0.99, False, "", 0.005, 5),
    Constraint("headroom", "headroom", 80.0, False, "mV", 5.0, 1),
    Constraint("bandwidth", "bandwidth", 170.0, False, "MHz", 10.0, 1),
    Constraint("supply", "supply", 0.78, True, "mA", 0.01, 4),
    Constraint("gain_sigma", "gain_sigma", SHARE, True, "%", 0.02, 3),
    Constraint("iref", "iref_pin", IREF_COMPLIANCE, False, "mV", 10.0, 1),
    Constraint("area", "area", AREA, True, "um2", 50.0, 1),
)


def tail_ua(params):
    """The tail current of a unit that the ratios of a point give: iref x MB / MR x tail instances / MD."""
    return IREF_UA * params["mb_units"] / params["mr_units"] * params["tail_instances"] / params["md_instances"]


def screened(params):
    """The reason a point lies outside the search space, or None."""
    current = tail_ua(params)
    if not TAIL_UA[0] <= current <= TAIL_UA[1]:
        return f"a tail current of {current:g} uA, outside {TAIL_UA[0]:g} to {TAIL_UA[1]:g} uA"
    return None


def design_data(params):
    """The design file's tables of a point of the search space. The bias cell's mirror takes the least
    counts of MB over MR that give its diode half the tail's current, through a sink of one MN and one MS."""
    current = tail_ua(params)
    ratio = Fraction(params["mb_units"], params["mr_units"]) * Fraction(params["tail_instances"], 2 * params["md_instances"])
    return {"name": "coarse_gm",
            "tail": {"w": params["tail_w"], "l": params["tail_l"], "instances": params["tail_instances"]},
            "input": {"w": params["input_w"], "l": params["input_l"], "instances": params["input_instances"]},
            "load": {"w": params["load_w"], "l": params["load_l"], "instances": params["load_instances"]},
            "reference": {"iref_ua": IREF_UA, "tail_ua": current, "w": params["reference_w"], "l": params["reference_l"],
                          "mr_units": params["mr_units"], "mb_units": params["mb_units"], "md_instances": params["md_instances"]},
            "bias_cell": {"iref_ua": IREF_UA, "w": CELL_W, "l": CELL_L, "mr_units": ratio.denominator,
                          "mb_units": ratio.numerator, "sink_w": SINK_W, "sink_l": SINK_L, "mn_instances": 1, "ms_instances": 1}}


def grid():
    """The values of every variable of the search space, in order."""
    return {"tail_w": TAIL_W, "tail_l": TAIL_L, "tail_instances": INSTANCES, "input_w": INPUT_W, "input_l": INPUT_L,
            "input_instances": INSTANCES, "load_w": LOAD_W, "load_l": LOAD_L, "load_instances": INSTANCES,
            "reference_w": REFERENCE_W, "reference_l": REFERENCE_L, "mr_units": tuple(range(MR_UNITS[0], MR_UNITS[1] + 1)),
            "mb_units": tuple(range(MB_UNITS[0], MB_UNITS[1] + 1)), "md_instances": tuple(range(MD_INSTANCES[0], MD_INSTANCES[1] + 1))}


def params_of(sizing):
    """The point of the search space of a design, or None where the design lies outside it."""
    reference = sizing.reference
    params = {"tail_w": sizing.tail.w, "tail_l": sizing.tail.l, "tail_instances": sizing.tail.instances,
              "input_w": sizing.input.w, "input_l": sizing.input.l, "input_instances": sizing.input.instances,
              "load_w": sizing.load.w, "load_l": sizing.load.l, "load_instances": sizing.load.instances,
              "reference_w": reference.w, "reference_l": reference.l, "mr_units": reference.mr_units,
              "mb_units": reference.mb_units, "md_instances": reference.md_instances}
    values = grid()
    if not all(params[name] in values[name] for name in values) or screened(params):
        return None
    return params if candidate(params) == replace(sizing, path="<candidate>") else None


def suggest(trial):
    for name, values in grid().items():
        if isinstance(values[0], float):
            trial.suggest_categorical(name, values)
        else:
            trial.suggest_int(name, values[0], values[-1], step=values[1] - values[0])
    return dict(trial.params)


def candidate(params):
    """The design of a point; a device under the kit's minimum raises."""
    return parse(design_data(params), "<candidate>")


def space_geometries():
    """{device: [(w, l)]} of every geometry of the search space, none of which the main grid holds."""
    grid_geometries = set(tables.GEOMETRIES)
    nfet = {(w, l) for w in TAIL_W for l in TAIL_L} | {(w, l) for w in INPUT_W for l in INPUT_L} | {(SINK_W, SINK_L)}
    pfet = {(w, l) for w in LOAD_W for l in LOAD_L} | {(w, l) for w in REFERENCE_W for l in REFERENCE_L} | {(CELL_W, CELL_L)}
    return {"nfet": sorted(nfet - grid_geometries), "pfet": sorted(pfet - grid_geometries)}


def summary(result):
    """{figure: (value, where)} of one corner's prediction: the setting-0 transconductance, the bandwidth and
    supply everywhere, the headroom at its corner, the yield and the relative sigma of the transconductance
    of every setting at the mismatch corners, and the voltage that MR leaves the iref pin."""
    name, settings, stage = result.corner.name, result.settings, result.model
    gm0 = (settings[0].gain * 1e3, name)
    found = {"gm0_least": gm0, "gm0_most": gm0,
             "bandwidth": min((setting.bandwidth / 1e6, f"{name}, setting {setting.setting}") for setting in settings),
             "supply": max((setting.supply * 1e3, f"{name}, setting {setting.setting}") for setting in settings),
             "iref_pin": ((result.corner.vdd - stage.mr.vgs) * 1e3, name)}
    if name == HEADROOM_CORNER:
        (setting, device), margin = min(result.margins.items(), key=lambda item: item[1])
        found["headroom"] = (margin, f"{name}, {device} at setting {setting}")
    if result.yield_share is not None:
        sigmas = [(result.gain_covariance[k, k] ** 0.5 / DB * 100, f"{name}, setting {k}") for k in range(len(GROUPS))]
        found["yield_share"] = (result.yield_share, name)
        found["gain_sigma"] = max(sigmas)
    return found


def extras(prediction):
    """[(name, value, where, unit)] that the design file keeps beside the rows: the least bandwidth without the
    wiring allowance, the least voltage that MR leaves the iref pin, and the tail current."""
    unwired, pin = [], []
    for name, result in prediction.corners.items():
        stage = result.model
        for setting in result.settings:
            capacitance = {**setting.capacitance, "output": setting.capacitance["output"] - stage.wiring}
            unwired.append((stage.bandwidth(setting.unit_gm * setting.units, setting.units * setting.conductance, capacitance) / 1e6,
                            f"{name}, setting {setting.setting}"))
        pin.append(((result.corner.vdd - stage.mr.vgs) * 1e3, name))
    return [("bandwidth_unwired", *min(unwired), "MHz"), ("iref_pin", *min(pin), "mV"),
            ("tail_ua", prediction.sizing.reference.tail_ua, "design", "uA")]
