import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_cmp import GEOM as GEOM_CMP, colmux, comparator  # noqa: E402
from adc_dac import GEOM as GEOM_DAC, dac, stack, v3  # noqa: E402
from draw import label, new_layout, rect, via2, write_gds  # noqa: E402

OUT = globals().get("out", "build/gds")
XM = 1.5             # the mux's left edge
X_COL = 40.8         # col, down from the top edge where the pixel sites' col bus runs
W = 0.3              # a line's width
# bottom-edge pins drawn here (Metal3 unless said): the unused b stubs, en and enb from the mux, the
# comparator's clk and out (Metal2)
X_B = {"b5": 0.5, "b4": 1.1, "b3": 3.2, "b2": 3.8, "b1": 5.0, "b0": 5.6}
X_EN, X_ENB = 4.4, 1.7
X_CCLK, X_CMP = 15.6, 16.2


def pins(cell):
    """{name: [(layer, x, y)]} of the cell's labels, in the cell's own um; the labels are then taken out."""
    ly = cell.layout()
    found = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for shape in list(cell.shapes(li).each()):
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, []).append((info.layer, text.x * ly.dbu, text.y * ly.dbu))
        cell.shapes(li).clear()
    return found


def one(found, name):
    (pin,) = found[name]
    return pin


def vline(c, layer, x, y0, y1, w=W):
    rect(c, layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def hline(c, layer, x0, x1, y, w=W):
    rect(c, layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def adc_core(ly):
    c = ly.create_cell("adc_core")
    d, k, m = dac(ly), comparator(ly), colmux(ly)
    pd, pk, pm = pins(d), pins(k), pins(m)
    gd, gk, gm = GEOM_DAC["adc_dac"], GEOM_CMP["adc_cmp"], GEOM_CMP["adc_mux"]
    layer = {10: "Metal2", 30: "Metal3", 50: "Metal4"}

    # --- the comparator: cell (u, v) -> (v + dx, dy - u); its own x = -1 (inn) on the DAC's top line ----------
    xt, _ = gd["top"]
    dx = xt - gk["axis_y"] - 1.0
    dy = gk["width"]
    c.insert(pya.DCellInstArray(k.cell_index(), pya.DTrans(3, False, dx, dy)))

    def kp(name):
        return [(layer[ly_], v + dx, dy - u) for ly_, u, v in pk[name]]

    if dx + gk["height"] > 50.0 + 1e-6:
        raise RuntimeError("the comparator reaches past 50 um")
    # --- the DAC on it -------------------------------------------------------------------------------------------
    YD = dy
    c.insert(pya.DCellInstArray(d.cell_index(), pya.DTrans(0, YD)))
    # its lines at its lower edge on down to the bottom edge, the pins labelled there
    for name in ["samp", "sampb", "tsamp", "tsampb", "vcm"] + [f"bb{i}" for i in range(6)]:
        ly_, x, y = one(pd, name)
        vline(c, layer[ly_], x, 0, YD + y + 0.15)
        label(c, layer[ly_], name, x, 0.15)
    label(c, "Metal3", "top", xt, YD + 1.0)
    # the comparator's power columns up to the DAC's straps (Metal4)
    for net, strap in (("VDDA", gd["strap_vdda"]), ("VSS", gd["strap_vss"])):
        for _, x, y in kp(net):
            vline(c, "Metal3", x, YD - 0.2, YD + strap + 0.2)
            v3(c, x, YD + strap)
    (vddl,) = kp("VDDL")
    label(c, "Metal3", "VDDL", vddl[1], 0.15)
    label(c, "Metal4", "VDDA", 0.5, YD + gd["strap_vdda"])
    label(c, "Metal4", "VSS", 0.5, YD + gd["strap_vss"])
    # clk and out: the comparator's Metal2 tracks from its left edge on left, then down to the bottom edge
    for name, pin, xl in (("cclk", "clk", X_CCLK), ("cmp", "out", X_CMP)):
        ((_, x, y),) = kp(pin)
        hline(c, "Metal2", xl - 0.15, x + 0.2, y)
        vline(c, "Metal2", xl, 0, y + 0.15)
        label(c, "Metal2", name, xl, 0.15)
    # the unused b stubs
    for name, x in X_B.items():
        vline(c, "Metal3", x, 0, 1.0)
        label(c, "Metal3", name, x, 0.15)

    # --- the mux over the DAC, mirrored (a at its right edge, b at its left) ----------------------------------------
    YM = YD + gd["height"] + 0.6
    c.insert(pya.DCellInstArray(m.cell_index(), pya.DTrans(2, True, XM + gm["width"], YM)))

    def mp(name):
        ((ly_, x, y),) = pm[name]
        return XM + gm["width"] - x, YM + y

    y_top = YM + gm["height"]
    xa, ya = mp("a")
    hline(c, "Metal2", xa - 0.1, X_COL + 0.15, ya)
    via2(c, X_COL, ya)
    vline(c, "Metal3", X_COL, ya - 0.15, y_top)
    label(c, "Metal3", "col", X_COL, y_top - 0.15)
    # b (adc_in) onto the DAC's vin line, carried up from the DAC's top
    _, xv, yv = one(pd, "vin")
    xb, yb = mp("b")
    hline(c, "Metal2", xv - 0.15, xb + 0.2, yb)
    vline(c, "Metal3", xv, YD + yv - 0.15, yb + 0.15)
    via2(c, xv, yb)
    label(c, "Metal3", "adc_in", xv, YD + gd["height"] + 0.3)
    # rails: VSS left onto the strip's VSS line, VDDA right onto its VDDA line, both carried up
    for net, xl, w in (("VSS", gd["x_vss"], 0.4), ("VDDA", gd["x_vdd"], 0.4)):
        xr, yr = mp(net)
        hline(c, "Metal2", xl + (-0.2 if net == "VSS" else 0.2), XM + (0.3 if net == "VSS" else gm["width"] - 0.3), yr)
        vline(c, "Metal3", xl, YD + gd["height"] - 0.3, yr + 0.2, w=w)
        via2(c, xl, yr)
    # en and enb: Metal4 down through the strip, to Metal3 over the DAC's straps, down to the bottom edge
    for name, xp in (("en", X_EN), ("enb", X_ENB)):
        _, x, y = one(pm, name)
        x = XM + gm["width"] - x
        yj = YD + 3.7
        v3(c, x, YM + 0.25)
        vline(c, "Metal4", x, yj - 0.2, YM + 0.25)
        hline(c, "Metal4", x, xp, yj, w=0.4)
        v3(c, xp, yj)
        vline(c, "Metal3", xp, 0, yj)
        label(c, "Metal3", name, xp, 0.15)
    return c


ly = new_layout()
width, height = write_gds(adc_core(ly), OUT)
print(f"wrote {OUT}/adc_core.gds ({width:.2f} x {height:.2f} um)")
