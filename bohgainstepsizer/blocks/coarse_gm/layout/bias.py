import gdstk

from bohgainstepsizer.layout import matched
from bohgainstepsizer.layout import sky130 as kit
from bohgainstepsizer.layout.device import STRAP, via_stack
from bohgainstepsizer.layout.drawing import STRAP_END, Drawing

from .matched import instances

NAME = "coarse_gm_bias"
P_ORDER = ("iref", "nb", "vbp")
N_ORDER = ("nb", "vbp")
JOINED = ("nb", "vbp")


def build(design):
    """The bias cell: its pfets MR, MB and MP in one row in an N-well ring on vdd (MP, which takes the load's
    geometry, in a row of its own when that differs), above its nfets MN and MS in one row in a P+ ring on
    vss. nb and vbp leave both arrays on the right and join on met1 jumpers beyond the rings; the pins are
    on the left edge."""
    cell_design = design.bias_cell
    found = instances(design, NAME)
    upper = matched.unit_finger(f"{NAME}_pfet", "p", cell_design.w, cell_design.l)
    lower = matched.unit_finger(f"{NAME}_nfet", "n", cell_design.sink_w, cell_design.sink_l)
    if (design.load.w, design.load.l) == (cell_design.w, cell_design.l):
        units, rows = upper, [matched.named(found, ("mr", "mb", "mp"))]
    else:
        diode = matched.unit_finger(f"{NAME}_diode", "p", design.load.w, design.load.l)
        units, rows = [upper, diode], [matched.named(found, ("mr", "mb")), matched.named(found, ("mp",))]
    p_array = matched.build(f"{NAME}_pfets", units, "p", rows, P_ORDER, ("vbp", "iref", "vdd"), JOINED, labelled=False)
    n_array = matched.build(f"{NAME}_nfets", lower, "n", [matched.named(found, ("mn", "ms"))], N_ORDER, ("vss",), JOINED,
                            labelled=False)
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)

    # arrays, left edges in line
    n_origin = (-n_array.edge[0], -n_array.edge[1])
    p_origin = (-p_array.edge[0], n_origin[1] + n_array.edge[3] + kit.IMPLANT_SPACE - p_array.edge[1])
    for array, origin in ((n_array, n_origin), (p_array, p_origin)):
        cell.add(gdstk.Reference(array.cell, (origin[0] / 1000, origin[1] / 1000)))

    # jumpers right of both rings
    start = max(n_origin[0] + n_array.edge[2], p_origin[0] + p_array.edge[2])
    half = STRAP // 2
    for k, net in enumerate(JOINED):
        x = start + kit.MET1_SPACE + half + k * matched.JUMPER_PITCH
        ys = [origin[1] + array.buses[net][0] for array, origin in ((n_array, n_origin), (p_array, p_origin))]
        for array, origin, y in ((n_array, n_origin, ys[0]), (p_array, p_origin, ys[1])):
            drawing.rect(kit.MET2, origin[0] + array.edge[2] - STRAP_END, y - half, x + STRAP_END, y + half)
            via_stack(cell, x, y)
        drawing.strap(x, ys[0] - STRAP_END, ys[1] + STRAP_END)

    # pins
    for array, origin in ((p_array, p_origin), (n_array, n_origin)):
        for net, (x0, y0, x1, y1) in array.pins.items():
            drawing.pin(net, origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)
    return cell
