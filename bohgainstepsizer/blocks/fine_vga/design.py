import math
from dataclasses import dataclass

from bohgainstepsizer.design import MIN_L, MIN_NFET_W, MIN_PFET_W, DesignError, read, sections

BRANCHES = 6
SETTINGS = 7
CODE_BITS = 3
# the decoder's twelve gates: a NOR3, a NOR2, an AOI21, an OAI21 and a NAND2 with an inverter each, and one more inverter
DECODER_DEVICES = 6 + 4 + 6 + 6 + 4 + 7 * 2
KEYS = {
    "unit": ("w", "l"),
    "counts": ("nm",) + tuple(f"n{k}" for k in range(BRANCHES)),
    "switch": ("unit_w", "l"),
    "bias": ("iref_ua", "mb_units", "w", "l"),
}
INTEGERS = {"nm", "mb_units", *(f"n{k}" for k in range(BRANCHES))}


def code(setting):
    """The levels of g0, g1 and g2 (0 or 1) that select a setting: the setting in binary."""
    return tuple((setting >> bit) & 1 for bit in range(CODE_BITS))


@dataclass(frozen=True)
class Design:
    name: str
    unit_w: float
    unit_l: float
    nm: int
    branches: tuple
    switch_unit_w: float
    switch_l: float
    iref_ua: float
    mb_units: int
    bias_w: float
    bias_l: float
    path: str = ""

    def cumulative(self, setting):
        """Conducting input units at a setting: M1 and the asserted branches."""
        return self.nm + sum(self.branches[:setting])

    def ideal_gain(self, setting):
        return self.nm / self.cumulative(setting)

    def ideal_steps_db(self):
        gains = [self.ideal_gain(s) for s in range(SETTINGS)]
        return [20 * math.log10(gains[s] / gains[s + 1]) for s in range(SETTINGS - 1)]

    def groups(self):
        """(name, unit count) of every matched group of one half."""
        return [("m1", self.nm), ("m2", self.nm)] + [(f"mc{k}", n) for k, n in enumerate(self.branches)]

    def device_count(self):
        units = 2 * (2 * self.nm + sum(self.branches))
        switches = 2 * (2 + BRANCHES)
        bias = 1 + 2 * self.mb_units
        return units + switches + bias + DECODER_DEVICES


def load(path):
    return parse(read(path), str(path))


def parse(data, path="<design>"):
    values = sections(data, path, KEYS, INTEGERS, name="fine_vga")
    unit, counts, switch, bias = (values[key] for key in ("unit", "counts", "switch", "bias"))
    design = Design(
        name="fine_vga",
        unit_w=unit["w"],
        unit_l=unit["l"],
        nm=counts["nm"],
        branches=tuple(counts[f"n{k}"] for k in range(BRANCHES)),
        switch_unit_w=switch["unit_w"],
        switch_l=switch["l"],
        iref_ua=bias["iref_ua"],
        mb_units=bias["mb_units"],
        bias_w=bias["w"],
        bias_l=bias["l"],
        path=path,
    )
    checks = [
        (design.nm >= 1 and all(n >= 1 for n in design.branches), "every unit count must be at least 1"),
        (design.unit_w >= MIN_NFET_W, f"unit w = {design.unit_w} um is below the kit's {MIN_NFET_W} um"),
        (design.unit_l >= MIN_L, f"unit l = {design.unit_l} um is below the kit's {MIN_L} um"),
        (design.switch_unit_w * min(design.branches + (design.nm,)) >= MIN_NFET_W,
         "the narrowest group switch falls below the kit's 0.42 um"),
        (design.switch_l >= MIN_L, f"switch l = {design.switch_l} um is below the kit's {MIN_L} um"),
        (design.bias_w >= MIN_PFET_W and design.bias_l >= MIN_L, "bias device below the kit's minimum size"),
        (design.mb_units >= 1, "mb_units must be at least 1"),
        (design.iref_ua > 0, "iref_ua must be positive"),
    ]
    for held, message in checks:
        if not held:
            raise DesignError(f"{path}: {message}")
    return design
