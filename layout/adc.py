# Draws the column's ADC core, adc_core (cells/adc_core.spice): the column mux, the 6-bit DAC and the
# comparator as one cell, and writes build/gds/adc_core.gds (the folder is the `out` variable, -rd out=...).
# Run by `make layout`: klayout -zz -r layout/adc.py, with KLAYOUT_PATH at the kit's klayout folder.
#
# The three blocks are cells of their own, drawn by layout/adc_dac.py (adc_dac: the array, its drivers and
# switches) and layout/adc_cmp.py (adc_cmp: the comparator; adc_mux: the mux); this script places them and
# joins them with straight straps (um, origin at the lower left):
#   DAC         at (XD, YD); its controls leave its bottom edge on Metal3 (Metal2 for tsamp and tsampb)
#               and run straight down to the pins at adc_core's bottom edge.
#   comparator  right of the DAC, GAP away, at the height that puts its inn on the DAC's top-plate exit and
#               its inp on the DAC's vcm line: both straps are GAP long and straight, on Metal3, with the
#               DAC's VSS lines joined to the comparator's VSS shields on either side of them; vcm is a pin
#               on its strap. clk (cclk) and out (cmp) run down on Metal2 to the bottom edge, VDDL on Metal3.
#   mux         at the lower left, where col enters from the left edge on Metal2; its b reaches the DAC's
#               vin line (adc_in) on Metal2 under the DAC, its en and enb go down to the bottom edge.
#   supplies    the DAC's Metal4 straps (VDDA under VSS) run on under the comparator (VDDA) and to the left
#               edge (VSS); the comparator's and the mux's rails reach them on short Metal4 tabs.
# Labels: every port of adc_core on metal drawn in this cell; the blocks' own labels are taken out, so that
# no net carries two names.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_cmp import colmux, comparator  # noqa: E402
from adc_dac import dac, stack  # noqa: E402
from draw import label, new_layout, rect, write_gds  # noqa: E402

OUT = globals().get("out", "build/gds")
XD, YD = 7.0, 12.0   # the DAC's origin: room for the mux at its left and the control lines under it
XM, YM = 1.0, 0.5    # the mux's origin
GAP = 1.5            # the DAC's right edge to the comparator's left edge
W = 0.3              # a line's width


def pins(cell):
    """{name: (layer, x, y)} of the cell's labels (each name once), in the cell's own um; the labels are
    then taken out of the cell."""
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


def merged(cell, layer, datatype=0):
    ly = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(ly.layer(layer, datatype)))
    region.merge()
    return [poly.bbox().to_dtype(ly.dbu) for poly in region.each()]


def under(cell, layer, x, y):
    """The widest box drawn on layer that holds (x, y): a strap or rail as drawn, not all that it joins."""
    ly = cell.layout()
    boxes = []
    it = cell.begin_shapes_rec(ly.layer(layer, 0))
    while not it.at_end():
        if it.shape().is_box():
            box = it.shape().box.transformed(it.trans()).to_dtype(ly.dbu)
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                boxes.append(box)
        it.next()
    if not boxes:
        raise RuntimeError(f"{cell.name}: no box on layer {layer} at ({x:g}, {y:g})")
    return max(boxes, key=lambda box: box.width())


def vline(c, layer, x, y0, y1):
    rect(c, layer, x - W / 2, min(y0, y1), x + W / 2, max(y0, y1))


def hline(c, layer, x0, x1, y):
    rect(c, layer, min(x0, x1), y - W / 2, max(x0, x1), y + W / 2)


def adc_core(ly):
    c = ly.create_cell("adc_core")
    d, k, m = dac(ly), comparator(ly), colmux(ly)
    pd, pk, pm = pins(d), pins(k), pins(m)
    dw = d.dbbox().width()
    # the comparator's height: its inn on the DAC's top-plate line, its inp on the vcm line
    _, _, y_top = one(pd, "top")
    _, _, y_vcm = one(pd, "vcm")
    _, _, y_inn = one(pk, "inn")
    _, _, y_inp = one(pk, "inp")
    dy = y_top - y_inn
    if abs((y_vcm - y_inp) - dy) > 1e-6:
        raise RuntimeError("the DAC's top and vcm lines are not spaced as the comparator's inn and inp")
    xk, yk = XD + dw + GAP, YD + dy
    for cell, x, y in ((d, XD, YD), (k, xk, yk), (m, XM, YM)):
        c.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    # --- top plate and common mode: straight straps across the gap, VSS lines beside them -------------
    x0, x1 = XD + dw, xk
    for name, y in (("top", YD + y_top), ("vcm", YD + y_vcm)):
        rect(c, "Metal3", x0 - 0.2, y - W / 2, x1 + 0.2, y + W / 2)
    label(c, "Metal3", "top", (x0 + x1) / 2, YD + y_top)
    label(c, "Metal3", "vcm", (x0 + x1) / 2, YD + y_vcm)
    dac_vss = sorted(b for b in merged(d, 30) if abs(b.right - dw) < 1e-6 and b.height() < 1
                     and not b.contains(pya.DPoint(dw - 0.2, y_top)) and not b.contains(pya.DPoint(dw - 0.2, y_vcm)))
    cmp_vss = sorted(b for b in merged(k, 30) if abs(b.left) < 1e-6 and b.height() < 1 and b.width() < 10
                     and not b.contains(pya.DPoint(0.2, y_inn)) and not b.contains(pya.DPoint(0.2, y_inp)))
    dac_vss = sorted(dac_vss, key=lambda b: b.bottom)
    cmp_vss = sorted(cmp_vss, key=lambda b: b.bottom)
    if len(dac_vss) != len(cmp_vss) or not dac_vss:
        raise RuntimeError(f"{len(dac_vss)} VSS lines at the DAC's right edge, {len(cmp_vss)} at the comparator's left")
    for a, b in zip(dac_vss, cmp_vss):
        rect(c, "Metal3", x0 - 0.2, min(YD + a.bottom, yk + b.bottom), x1 + 0.2, max(YD + a.top, yk + b.top))

    # --- the DAC's controls straight down to the bottom edge ----------------------------------------------
    for name in ["samp", "sampb", "tsamp", "tsampb"] + [f"bb{i}" for i in range(6)] + [f"b{i}" for i in range(6)]:
        layer, x, y = one(pd, name)
        kind = {30: "Metal3", 10: "Metal2"}[layer]
        vline(c, kind, XD + x, 0, YD + y + 0.15)
        label(c, kind, name, XD + x, 0.15)

    # --- the mux: col in from the left edge, b to the DAC's vin (adc_in) under the DAC -----------------------
    _, xa, ya = one(pm, "a")
    hline(c, "Metal2", 0, XM + xa + 0.1, YM + ya)
    label(c, "Metal2", "col", 0.15, YM + ya)
    _, xb, yb = one(pm, "b")
    _, xv, yv = one(pd, "vin")
    hline(c, "Metal2", XM + xb - 0.1, XD + xv + 0.2, YM + yb)
    vline(c, "Metal3", XD + xv, YM + yb - 0.2, YD + yv + 0.15)
    stack(c, XD + xv, YM + yb, 2, 3)
    label(c, "Metal3", "adc_in", XD + xv, YD - 1.0)
    for name, pin in (("en", "en"), ("enb", "enb")):
        _, x, y = one(pm, pin)
        vline(c, "Metal3", XM + x, 0, YM + y + 0.15)
        label(c, "Metal3", name, XM + x, 0.15)

    # --- the comparator's clock, output and VDDL down to the bottom edge -------------------------------------
    for name, pin in (("cclk", "clk"), ("cmp", "out")):
        _, x, y = one(pk, pin)
        vline(c, "Metal2", xk + x, 0, yk + y + 0.15)
        label(c, "Metal2", name, xk + x, 0.15)
    _, x, y = one(pk, "VDDL")
    vddl = under(k, 30, x, y)
    xl = xk + 1.5
    vline(c, "Metal3", xl, 0, yk + vddl.top)
    label(c, "Metal3", "VDDL", xl, 0.15)

    # --- supplies ----------------------------------------------------------------------------------------
    _, x, y = one(pd, "VDDA")
    vdda = under(d, 50, x, y)
    _, x, y = one(pd, "VSS")
    vss = under(d, 50, x, y)
    # VDDA runs on under the comparator, to its right edge; a tab up to its lower VDDA rail
    xr = xk + k.dbbox().width()
    rect(c, "Metal4", XD + vdda.right - 0.2, YD + vdda.bottom, xr, YD + vdda.top)
    (kv,) = [b for b in (under(k, 30, x, y) for _, x, y in pk["VDDA"]) if b.bottom < k.dbbox().height() / 2]
    xt = xk + 6.0
    rect(c, "Metal4", xt - 0.3, YD + vdda.bottom, xt + 0.3, yk + kv.top)
    stack(c, xt, yk + kv.center().y, 3, 4)
    # VSS: a tab in the gap from the DAC's strap up to a bar on the comparator's lower VSS rail
    (ks,) = [b for b in (under(k, 30, x, y) for _, x, y in pk["VSS"]) if b.bottom < k.dbbox().height() / 2]
    xg = XD + dw + GAP / 2
    rect(c, "Metal4", XD + dw - 0.2, YD + vss.bottom, xg + 0.3, YD + vss.top)
    rect(c, "Metal4", xg - 0.3, YD + vss.bottom, xg + 0.3, yk + ks.top)
    rect(c, "Metal4", xg - 0.3, yk + ks.bottom, xk + 3.0, yk + ks.top)
    stack(c, xk + 2.6, yk + ks.center().y, 3, 4)
    # the mux's rails: VDDA up to the DAC's VDDA strap, brought left to meet it; VSS left to a Metal4 line
    # that climbs to the DAC's VSS strap, brought to the left edge
    (mv,) = [under(m, 10, x, y) for _, x, y in pm["VDDA"]]
    (ms,) = [under(m, 10, x, y) for _, x, y in pm["VSS"]]
    xv4 = XM + 1.3
    rect(c, "Metal4", xv4 - 0.3, YD + vdda.bottom, XD + 0.2, YD + vdda.top)
    rect(c, "Metal4", xv4 - 0.3, YM + mv.bottom, xv4 + 0.3, YD + vdda.top)
    stack(c, xv4, YM + mv.center().y, 2, 4)
    xs4 = 0.5
    rect(c, "Metal2", xs4 - 0.3, YM + ms.bottom, XM + 0.2, YM + ms.top)
    rect(c, "Metal4", xs4 - 0.3, YM + ms.bottom, xs4 + 0.3, YD + vss.top)
    rect(c, "Metal4", xs4 - 0.3, YD + vss.bottom, XD + 0.2, YD + vss.top)
    stack(c, xs4, YM + ms.center().y, 2, 4)
    label(c, "Metal4", "VDDA", XD + 1.0, YD + vdda.center().y)
    label(c, "Metal4", "VSS", XD + 1.0, YD + vss.center().y)
    return c


ly = new_layout()
width, height = write_gds(adc_core(ly), OUT)
print(f"wrote {OUT}/adc_core.gds ({width:.2f} x {height:.2f} um)")
