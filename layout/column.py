import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import label, new_layout, rect, write_gds  # noqa: E402
from readout import leaf, one, pins, readout  # noqa: E402

SITE = 50.0        # the pixel site's side
ROWS = 32          # rows of column_macro
SEAM_ROWS = 2      # rows and columns of array_seams
SEAM_COLS = 2
# the site's row band (layout/tile.py), Metal2 across the whole pitch: the rails, which the site does not
# label, and the row lines, which it does
RAILS = {"VDDA": (0.6, 1.2), "VSS": (1.8, 2.4)}
LINES = ("rst", "cplb", "selb")


def site_band(site, ps):
    """{name: (y0, y1)} of the site's five Metal2 lines that cross it from edge to edge; fails if the site's
    drawing has moved them."""
    ly = site.layout()
    across = []
    it = site.begin_shapes_rec(ly.layer(10, 0))
    while not it.at_end():
        if it.shape().is_box():
            b = it.shape().box.transformed(it.trans()).to_dtype(ly.dbu)
            if b.left <= 0 and b.right >= SITE:
                across.append(b)
        it.next()
    band = dict(RAILS)
    for name in LINES:
        _, _, y = one(ps, name)
        band[name] = next(((b.bottom, b.top) for b in across if b.bottom <= y <= b.top), None)
    for name, yy in band.items():
        if yy is None or not any(abs(b.bottom - yy[0]) < 1e-6 and abs(b.top - yy[1]) < 1e-6 for b in across):
            raise RuntimeError(f"pixel_site: its {name} line does not cross it from edge to edge")
    return band


def place(top, cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def bridge(top, band, x0, x1, y):
    """Metal2 row lines and rails from x0 to x1 (where the columns stand wider apart than the sites)."""
    if x1 - x0 > 1e-6:
        for y0, y1 in band.values():
            rect(top, "Metal2", x0, y + y0, x1, y + y1)


def column_macro(ly, ro, rpins, info, site, ps, band):
    c = ly.create_cell("column_macro")
    width, h = info["width"], info["height"]
    place(c, ro, 0, 0)
    for k in range(ROWS):
        y = h + SITE * k
        place(c, site, 0, y)
        bridge(c, band, SITE, width, y)
        for name, (y0, y1) in band.items():
            text = name if name in RAILS else f"{name}{k}"
            for x in (0.2, width - 0.2):
                label(c, "Metal2", text, x, y + (y0 + y1) / 2)
        _, xs, ys = one(ps, "sns")
        label(c, "TopMetal2", f"sns{k}", xs, y + ys)
    # the readout's pins: the bottom edge's, the probes inside, its rails at both side edges
    for name, places in rpins.items():
        if name == "vbp":
            continue
        for layer, x, y in places:
            label(c, layer, name, x, y)
    for net, (row_y, (y0, y1)) in info["rails"].items():
        for ry in row_y:
            for x in (0.2, width - 0.2):
                label(c, "Metal1", net, x, ry + (y0 + y1) / 2)
    return c


def array_seams(ly, ro, rpins, info, site, ps, band, drv, pd):
    c = ly.create_cell("array_seams")
    width, h = info["width"], info["height"]
    xd = drv.dbbox().width()
    pitch = max(SITE, width)
    for col in range(SEAM_COLS):
        x = xd + pitch * col
        place(c, ro, x, 0)
        for name, places in rpins.items():
            if name == "vbp":
                continue
            for layer, px, py in places:
                if name in ("VDDA", "VSS", "VDDL"):       # the supplies: one label, on column 0's pins
                    if col == 0 and py < 0.5:
                        label(c, layer, name, x + px, py)
                else:
                    label(c, layer, f"{name}_{col}", x + px, py)
        for r in range(SEAM_ROWS):
            y = h + SITE * r
            place(c, site, x, y)
            bridge(c, band, x + SITE, x + pitch, y)
            _, xs, ys = one(ps, "sns")
            label(c, "TopMetal2", f"sns{r}{col}", x + xs, y + ys)
    for r in range(SEAM_ROWS):
        y = h + SITE * r
        place(c, drv, 0, y)
        for name in ("sel", "selb"):
            layer, px, py = one(pd, name)
            label(c, layer, f"{name}{r}", px, y + py)
        if r == 0:
            for name in ("rst", "cplb", "fon"):
                layer, px, py = one(pd, name)
                label(c, layer, name, px, y + py)
    return c


if __name__ == "__main__":
    OUT = globals().get("out", "build/gds")
    lay = new_layout()
    ro_cell, ro_info = readout(lay, OUT)
    ro_pins = pins(ro_cell)
    site_cell, site_pins = leaf(lay, "pixel_site", OUT)
    drv_cell, drv_pins = leaf(lay, "rowdrv", OUT)
    site_lines = site_band(site_cell, site_pins)
    for top in (column_macro(lay, ro_cell, ro_pins, ro_info, site_cell, site_pins, site_lines),
                array_seams(lay, ro_cell, ro_pins, ro_info, site_cell, site_pins, site_lines, drv_cell, drv_pins)):
        w, h = write_gds(top, OUT)
        print(f"wrote {OUT}/{top.name}.gds ({w:.2f} x {h:.2f} um)")
