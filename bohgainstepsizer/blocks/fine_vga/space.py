import itertools
import math

import numpy as np

from bohgainstepsizer import tables
from bohgainstepsizer.design import MIN_NFET_W
from bohgainstepsizer.size import Constraint

from .design import BRANCHES, Design, parse
from .equations import design_geometries, switch_width  # noqa: F401  the study reads design_geometries from the space

UNIT_W = (0.5, 1.0, 2.0)
UNIT_L = (0.15, 0.5, 1.0, 2.0)
NM = (4, 24, 4)
OFFSETS = (-2, 2)
SCREEN_DB = 0.25
SWITCH_NM = (140, 1000, 20)
MB_UNITS = (2, 32)
BIAS_W = (0.5, 1.0, 2.0, 4.0, 6.0, 8.0)
BIAS_L = (0.15, 0.5, 1.0, 2.0)
SWITCH_L = 0.15
IREF_UA = 10.0
TARGET_DB = 2.0
HEADROOM_CORNER = "ss_low_hot"
DEVICES = 400
# The source that feeds iref in the receiver needs room below MR, as much as the hand sizing leaves.
IREF_COMPLIANCE = 200.0
DUMMIES = 14
OFFSET_NAMES = tuple(f"o{k}" for k in range(BRANCHES))
# the block's share of the I/Q gain budget
SHARE_DB = 0.05
# a descent starts from the best feasible trial of each class of these variables, which a neighbour
# step moves only one grid step at a time
CLASSES = ("unit_w", "unit_l", "bias_w", "bias_l")

# the hand sizing of doc/fine_vga.rst, the study's first trial
START = {"unit_w": 1.0, "unit_l": 1.0, "nm": 12, **{name: 0 for name in OFFSET_NAMES}, "switch_unit_w_nm": 1000,
         "mb_units": 8, "bias_w": 4.0, "bias_l": 1.0}
# The gain sigma falls with the units' L and with M2's current, a quarter of MB's at setting 6, so the
# second trial takes long units and the most current that the supply row allows.
SHARE_START = {**START, "unit_w": 2.0, "unit_l": 1.0, "nm": 24, "mb_units": 29, "switch_unit_w_nm": 600}
ENQUEUED = (START, SHARE_START)
# what the design file says of its predicted rows
PREDICTED_NOTE = "the bandwidth includes the 140 fF wiring allowance"

CONSTRAINTS = (
    Constraint("step", "step_error", 0.15, True, "dB", 0.01, 4),
    Constraint("yield", "yield_share", 0.99, False, "", 0.005, 5),
    Constraint("headroom", "headroom", 80.0, False, "mV", 5.0, 1),
    Constraint("bandwidth", "bandwidth", 200.0, False, "MHz", 10.0, 1),
    Constraint("supply", "supply", 0.59, True, "mA", 0.005, 4),
    Constraint("gain_sigma", "gain_sigma", SHARE_DB, True, "dB", 0.002, 4),
    Constraint("devices", "devices", DEVICES, True, "", 2, 0),
    Constraint("iref", "iref_pin", IREF_COMPLIANCE, False, "mV", 10.0, 1),
)


def base_branch(nm, k):
    """The count nearest to branch k of nm units with ideal 2 dB steps."""
    return max(1, round(nm * 10 ** (k / 10) * (10 ** 0.1 - 1)))


def ideal_error(nm, counts):
    cumulative = [nm]
    for count in counts:
        cumulative.append(cumulative[-1] + count)
    return max(abs(20 * math.log10(high / low) - TARGET_DB) for low, high in zip(cumulative, cumulative[1:]))


def fewest_devices(nm, counts):
    """The block's devices with these counts and the fewest of everything else: the fewest MB units and
    the layout's dummies."""
    sizing = Design("fine_vga", 1.0, 1.0, nm, tuple(counts), 1.0, SWITCH_L, IREF_UA, MB_UNITS[0], 1.0, 1.0)
    return sizing.device_count() + DUMMIES


def counts_of(params):
    """The branch counts n0 to n5 of a point: each its base count plus its offset."""
    return [base_branch(params["nm"], k) + params[name] for k, name in enumerate(OFFSET_NAMES)]


def screened_counts(nm, counts):
    """The reason a count set lies outside the search space, or None."""
    if min(counts) < 1:
        return f"a branch count of {min(counts)}"
    if ideal_error(nm, counts) > SCREEN_DB:
        return f"ideal steps {ideal_error(nm, counts):.3f} dB from 2 dB, past the screen's {SCREEN_DB:g} dB"
    if fewest_devices(nm, counts) > DEVICES:
        return f"at least {fewest_devices(nm, counts)} devices, past {DEVICES}"
    return None


def screened(params):
    """The reason a point lies outside the search space, or None."""
    return screened_counts(params["nm"], counts_of(params))


def count_sets():
    """(nm, (n0 to n5)) of every count set of the search space: every nm of NM and every count within
    OFFSETS of base_branch, kept where the ideal steps lie within SCREEN_DB of 2 dB and the fewest
    devices stay within the limit."""
    found = []
    for nm in range(NM[0], NM[1] + 1, NM[2]):
        for offsets in itertools.product(range(OFFSETS[0], OFFSETS[1] + 1), repeat=len(OFFSET_NAMES)):
            counts = counts_of({"nm": nm, **dict(zip(OFFSET_NAMES, offsets))})
            if screened_counts(nm, counts) is None:
                found.append((nm, tuple(counts)))
    return tuple(found)


COUNT_SETS = count_sets()


def design_data(params):
    """The design file's tables of a point of the search space."""
    counts = counts_of(params)
    return {"name": "fine_vga",
            "unit": {"w": float(params["unit_w"]), "l": float(params["unit_l"])},
            "counts": {"nm": int(params["nm"]), **{f"n{k}": count for k, count in enumerate(counts)}},
            "switch": {"unit_w": params["switch_unit_w_nm"] / 1000, "l": SWITCH_L},
            "bias": {"iref_ua": IREF_UA, "mb_units": params["mb_units"], "w": float(params["bias_w"]), "l": float(params["bias_l"])}}


def grid():
    """The values of every variable of the search space, in order."""
    offsets = tuple(range(OFFSETS[0], OFFSETS[1] + 1))
    return {"unit_w": UNIT_W, "unit_l": UNIT_L, "nm": tuple(range(NM[0], NM[1] + 1, NM[2])),
            **{name: offsets for name in OFFSET_NAMES},
            "switch_unit_w_nm": tuple(range(SWITCH_NM[0], SWITCH_NM[1] + 1, SWITCH_NM[2])),
            "mb_units": tuple(range(MB_UNITS[0], MB_UNITS[1] + 1)), "bias_w": BIAS_W, "bias_l": BIAS_L}


def params_of(sizing):
    """The point of the search space of a design, or None where the design lies outside it."""
    nm = sizing.nm
    params = {"unit_w": sizing.unit_w, "unit_l": sizing.unit_l, "nm": nm,
              **{name: sizing.branches[k] - base_branch(nm, k) for k, name in enumerate(OFFSET_NAMES)},
              "switch_unit_w_nm": round(sizing.switch_unit_w * 1000), "mb_units": sizing.mb_units,
              "bias_w": sizing.bias_w, "bias_l": sizing.bias_l}
    values = grid()
    inside = (all(params[name] in values[name] for name in values) and sizing.switch_l == SWITCH_L and sizing.iref_ua == IREF_UA
              and abs(params["switch_unit_w_nm"] - sizing.switch_unit_w * 1000) < 1e-6
              and screened_counts(nm, list(sizing.branches)) is None)
    return params if inside else None


def suggest(trial):
    trial.suggest_categorical("unit_w", UNIT_W)
    trial.suggest_categorical("unit_l", UNIT_L)
    trial.suggest_int("nm", *NM[:2], step=NM[2])
    for name in OFFSET_NAMES:
        trial.suggest_int(name, *OFFSETS)
    trial.suggest_int("switch_unit_w_nm", SWITCH_NM[0], SWITCH_NM[1], step=SWITCH_NM[2])
    trial.suggest_int("mb_units", *MB_UNITS)
    trial.suggest_categorical("bias_w", BIAS_W)
    trial.suggest_categorical("bias_l", BIAS_L)
    return dict(trial.params)


def candidate(params):
    """The design of a point; a device under the kit's minimum raises."""
    return parse(design_data(params), "<candidate>")


def space_geometries():
    """{device: [(w, l)]} of every switch width and bias geometry of the search space that the main grid lacks."""
    grid_geometries = set(tables.GEOMETRIES)
    counts = {count for nm, branches in COUNT_SETS for count in (nm, *branches)}
    switches = {(switch_width(count, unit / 1000), SWITCH_L) for count in counts
                for unit in range(SWITCH_NM[0], SWITCH_NM[1] + 1, SWITCH_NM[2])}
    switches = {geometry for geometry in switches if geometry[0] >= MIN_NFET_W}
    bias = {(w, l) for w in BIAS_W for l in BIAS_L}
    return {"nfet": sorted(switches - grid_geometries), "pfet": sorted(bias - grid_geometries)}


def summary(result):
    """{figure: (value, where)} of one corner's prediction: the bandwidth and supply everywhere, the
    headroom at its corner, the yield and the gain sigma of every setting at the mismatch corners, and
    the voltage that MR leaves the iref pin."""
    name, settings = result.corner.name, result.settings
    found = {"bandwidth": min((setting.bandwidth / 1e6, f"{name}, setting {setting.setting}") for setting in settings),
             "supply": max((setting.supply * 1e3, f"{name}, setting {setting.setting}") for setting in settings),
             "iref_pin": ((result.corner.vdd - result.model.reference.vgs) * 1e3, name)}
    if name == HEADROOM_CORNER:
        (setting, device), margin = min(result.margins.items(), key=lambda item: item[1])
        found["headroom"] = (margin, f"{name}, {device} at setting {setting}")
    if result.yield_share is not None:
        sigmas = np.sqrt(np.diag(result.gain_covariance))
        found["yield_share"] = (result.yield_share, name)
        found["gain_sigma"] = (float(sigmas.max()), f"{name}, setting {int(sigmas.argmax())}")
    return found


def extras(prediction):
    """[(name, value, unit, where)] that the design file keeps beside the rows: the least bandwidth without the
    wiring allowance and the least voltage that MR leaves the iref pin."""
    unwired, pin = [], []
    for name, result in prediction.corners.items():
        model = result.model
        for setting in result.settings:
            unwired.append((model.bandwidth(setting.groups, setting.capacitance - model.wiring) / 1e6, f"{name}, setting {setting.setting}"))
        pin.append(((result.corner.vdd - model.reference.vgs) * 1e3, name))
    return [("bandwidth_unwired", *min(unwired), "MHz"), ("iref_pin", *min(pin), "mV")]
