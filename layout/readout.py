import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import label, new_layout, rect, write_gds  # noqa: E402

PITCH = 50.0       # the pixel pitch: the readout's width (adc_core's, if it were wider)
W = 0.3            # a routed line's width; lines of different nets sit at least one TRACK apart
TRACK = 0.6
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LAYER_NAME = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 134: "TopMetal2"}
LAYERS = {name: (num, 0) for num, name in LAYER_NAME.items()}
XA = 0.7           # the left shifter column's origin; the right one abuts it
TOP_CH = 3.6       # colbias's bottom edge to adc_core's top edge: three levels of turns
# the ten shifters, five rows from the bottom, (left, right); each drives (out, outb) onto adc_core's pins
ROWS = [("col_en", "cclk"), ("tsamp", "samp"), ("b0", "b1"), ("b2", "b3"), ("b4", "b5")]
DRIVES = {"tsamp": ("tsamp", "tsampb"), "samp": ("samp", "sampb"), "cclk": ("cclk", None),
          "col_en": ("en", "enb"), **{f"b{i}": (f"b{i}", f"bb{i}") for i in range(6)}}


_LEAVES = {}


def leaf(ly, name, folder):
    """(cell, its labels as pins() gives them): a leaf copied into ly once, its labels taken out."""
    key = (id(ly), name)
    if key not in _LEAVES:
        cell = load(ly, name, folder)
        _LEAVES[key] = (cell, pins(cell))
    return _LEAVES[key]


def load(ly, name, folder):
    """The top cell of folder/NAME.gds copied into ly as cell NAME (its subcells renamed where they clash)."""
    src = pya.Layout()
    src.read(os.path.join(folder, name + ".gds"))
    (top,) = [c for c in src.top_cells() if c.name == name]
    cell = ly.create_cell(name)
    cell.copy_tree(top)
    return cell


def pins(cell):
    """{name: [(layer name, x, y), ...]} of the labels in the cell (its own um); every label in the cell and
    under it is then taken out, so that a net is named only by the cell that routes it."""
    ly = cell.layout()
    found = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(li).each():
            if shape.is_text():
                t = shape.text
                found.setdefault(t.string, []).append((LAYER_NAME[info.layer], t.x * ly.dbu, t.y * ly.dbu))
        for ci in cell.called_cells() + [cell.cell_index()]:
            ly.cell(ci).shapes(li).clear()
    return found


def one(found, name):
    if name not in found:
        raise RuntimeError(f"no label {name}")
    if len(found[name]) != 1:
        raise RuntimeError(f"label {name} {len(found[name])} times")
    return found[name][0]


def piece(cell, name, x, y):
    """The merged shape on layer NAME (of the cell and under it) that holds (x, y), as a pya.Region."""
    ly = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name])))
    region.merge()
    p = pya.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu)))
    for poly in region.each():
        if poly.inside(p):
            return pya.Region(poly)
    raise RuntimeError(f"{cell.name}: nothing on {name} at ({x:g}, {y:g})")


def under(cell, name, x, y):
    """The largest box drawn on layer NAME (in the cell or under it) that holds (x, y): a rail or bus as
    drawn, not all that it joins."""
    ly = cell.layout()
    boxes = []
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[name]))
    while not it.at_end():
        if it.shape().is_box():
            b = it.shape().box.transformed(it.trans()).to_dtype(ly.dbu)
            if b.left <= x <= b.right and b.bottom <= y <= b.top:
                boxes.append(b)
        it.next()
    if not boxes:
        raise RuntimeError(f"{cell.name}: no box on {name} at ({x:g}, {y:g})")
    return max(boxes, key=lambda b: b.area())


def vline(c, layer, x, y0, y1, w=W):
    rect(c, layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def hline(c, layer, x0, x1, y, w=W):
    rect(c, layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def via(c, x, y, lo, hi):
    """Vias from metal lo up to metal hi (names) at one point, each on 0.4 um pads (the metals' least area)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b):
        rect(c, f"Via{k + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for k in range(a, b + 1):
        rect(c, METALS[k], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def jog(c, x0, x1, y):
    """A Metal2 track from x0 to x1 at y, a via up to Metal3 at each end (a Metal3 line meets it there)."""
    hline(c, "Metal2", min(x0, x1) - 0.2, max(x0, x1) + 0.2, y)
    for x in (x0, x1):
        via(c, x, y, "Metal2", "Metal3")


class Slots:
    """Free x of the Metal3 runs over the shifters and through the channel, TRACK apart."""

    def __init__(self, x0, x1, reserved):
        self.free = [round(x0 + k * TRACK, 3) for k in range(int((x1 - x0) / TRACK) + 1)]
        self.taken = list(reserved)

    def ok(self, x):
        return all(abs(x - t) > TRACK - 1e-6 for t in self.taken)

    def take(self, prefer=None, avoid=()):
        """prefer if it is free, else the lowest free x at least a TRACK from prefer (a jog's two vias)."""
        if prefer is not None and self.ok(prefer) and self.free[0] <= prefer <= self.free[-1] and \
                all(abs(prefer - a) > TRACK - 1e-6 for a in avoid):
            self.taken.append(prefer)
            return prefer
        avoid = list(avoid) + ([prefer] if prefer is not None else [])
        for x in self.free:
            if self.ok(x) and all(abs(x - a) > TRACK - 1e-6 for a in avoid):
                self.taken.append(x)
                return x
        raise RuntimeError("no free x left for a Metal3 run")


def readout(ly, folder):
    """Draws the readout cell in ly from the leaves in folder; returns the cell and what column.py needs."""
    c = ly.create_cell("readout")
    (cb, pb), (core, pc), (ls, pl), (site, ps) = (leaf(ly, n, folder) for n in ("colbias", "adc_core", "lshift",
                                                                                "pixel_site"))
    cw, ch = core.dbbox().width(), core.dbbox().height()
    lw, lh = ls.dbbox().width(), ls.dbbox().height()
    width = max(PITCH, round(cw, 3))
    xb = XA + lw                                   # the right shifter column's origin
    x_vddl = xb + 0.3                              # VDDL's Metal3 run, in the shifters' Metal2-free seam

    # --- adc_core's pins: col on its top edge, the others on its bottom edge, VDDA/VSS on straps ----------
    for n, ps_ in pc.items():
        if len(ps_) != 1:
            raise RuntimeError(f"adc_core label {n} {len(ps_)} times")
    bottom = {n: (layer, x) for n, ((layer, x, y),) in pc.items() if y < 0.5 and n not in ("VDDA", "VSS")}
    _, col_x, col_y = one(pc, "col")
    if col_y < ch - 0.5:
        raise RuntimeError(f"adc_core's col at ({col_x:g}, {col_y:g}) is not on its top edge")
    # the trunks at the right of the shifters, under colbias's buses: VDDA Metal3 beside VSS Metal4
    bv, bs = under(cb, *one(pb, "VDDA")), under(cb, *one(pb, "VSS"))
    tv = (bv.left, bv.right)
    ts = (bs.left, bv.left - 0.3)
    xs_vss, xs_vdda = (ts[0] + ts[1]) / 2, (tv[0] + tv[1]) / 2
    if max(x for _, x in bottom.values()) > ts[0] - 0.5:
        raise RuntimeError("a pin of adc_core's bottom edge lies over the supply trunks")
    # the Metal5 trunks over adc_core, left of its Metal5: VSS (1 wide), ibias (0.4), VDDA (1), 1.3 apart,
    # where VSS and VDDA each find their Metal4 under them
    m5 = pya.Region(core.begin_shapes_rec(ly.layer(*LAYERS["Metal5"])))
    free = (m5.bbox().left * ly.dbu if not m5.is_empty() else cw) - 0.6
    strap = {net: piece(core, one(pc, net)[0], *one(pc, net)[1:]) for net in ("VDDA", "VSS")}
    x_vs = 1.1
    while True:
        x_ib, x_va = x_vs + 1.3, x_vs + 2.6
        if x_va + 0.5 > free:
            raise RuntimeError("adc_core leaves no room left of its Metal5 for the supply trunks")
        drops = {"VSS": contacts(strap["VSS"], x_vs, ly), "VDDA": contacts(strap["VDDA"], x_va, ly)}
        if all(drops.values()):
            break
        x_vs = round(x_vs + 0.1, 3)

    # --- the shifter block, from the bottom edge up -------------------------------------------------------
    rails = {}
    for net in ("VSS", "VDDA", "VDDL"):
        b = under(ls, *one(pl, net))
        rails[net] = (b.bottom, b.top)
    _, xin, _ = one(pl, "in")
    _, xout, _ = one(pl, "out")
    _, xoutb, _ = one(pl, "outb")
    stubs = [x0 + d for x0 in (XA, xb) for d in (xin, xout, xoutb)]
    core_x = {n: x for n, (layer, x) in bottom.items()}
    slots = Slots(0.6, ts[0] - 0.5, stubs + [x_vddl])

    # each output's riser: adc_core's own pin x when it is free, else a slot (a channel track then joins them)
    nets = {}                                      # net -> row, x_pin, dir, x_run, y_jog, y_track
    for r, pair in enumerate(ROWS):
        for x0, name in zip((XA, xb), pair):
            nets["in:" + name] = {"row": r, "x_pin": x0 + xin, "dir": "down"}
            for d, pin in zip((xout, xoutb), DRIVES[name]):
                if pin is None:
                    continue
                if pin not in bottom:
                    raise RuntimeError(f"adc_core has no pin {pin} on its bottom edge")
                nets[pin] = {"row": r, "x_pin": x0 + d, "dir": "up"}
    others = [p for p in core_x if p not in nets and p != "VDDL"]
    for pin in [n for n, v in nets.items() if v["dir"] == "up"] + others:
        nets.setdefault(pin, {"row": None, "dir": "through"})
        nets[pin]["x_run"] = slots.take(prefer=core_x[pin], avoid=[x for p, x in core_x.items() if p != pin])
    nets["VDDL"] = {"row": None, "dir": "through", "x_run": x_vddl}
    # ibias: a run of its own right of its trunk, from the channel down
    nets["ibias"] = {"row": None, "dir": "ibias",
                     "x_run": slots.take(avoid=list(core_x.values()) + [x for x in slots.free if x < x_ib + 0.8])}
    for name in [n for n, v in nets.items() if v["dir"] == "down"]:
        v = nets[name]
        v["x_run"] = v["x_pin"] if v["row"] == 0 else slots.take()

    # the gaps: gap k lies under row k (k = 0..4) and gap 5 over row 4; each holds its jogs, TRACK apart
    jogs = {k: [] for k in range(len(ROWS) + 1)}
    for name, v in nets.items():
        if v["dir"] == "up":
            jogs[v["row"] + 1].append(name)
        elif v["dir"] == "down" and v["row"] > 0:
            jogs[v["row"]].append(name)
    y = 0.0
    row_y = []
    for k in range(len(ROWS) + 1):
        for i, name in enumerate(sorted(jogs[k], key=lambda n: nets[n]["x_pin"])):
            nets[name]["y_jog"] = y + TRACK * (i + 1)
        y += TRACK * (len(jogs[k]) + 1)
        if k < len(ROWS):
            row_y.append(y)
            y += lh
    y_block = y                                    # the shifter block's top

    # the channel under adc_core: a track for each net whose run is not under its pin; the trunks' turns
    tracked = sorted((n for n in core_x if abs(nets[n]["x_run"] - core_x[n]) > 1e-6), key=lambda n: core_x[n])
    for i, name in enumerate(tracked):
        nets[name]["y_track"] = y_block + 0.75 + TRACK * i
    yc = y_block + max(0.75 + TRACK * max(len(tracked) - 1, 0) + 1.65, 3.8)
    b_va, b_ib, b_vs = yc - 0.9, yc - 1.9, yc - 2.9
    ycb = yc + ch + TOP_CH                         # colbias's bottom edge
    t_vs, t_ib, t_va = ycb - 0.7, ycb - 1.7, ycb - 2.7
    height = ycb + cb.dbbox().top

    # --- the cells ------------------------------------------------------------------------------------
    c.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(0, yc)))
    c.insert(pya.DCellInstArray(cb.cell_index(), pya.DTrans(0, ycb)))
    for r, ry in enumerate(row_y):
        for x0 in (XA, xb):
            c.insert(pya.DCellInstArray(ls.cell_index(), pya.DTrans(x0, ry)))
        for net, (y0, y1) in rails.items():       # rails from edge to edge: the readout-to-readout seam
            rect(c, "Metal1", 0, ry + y0, width, ry + y1)

    # --- shifters' pins to their runs ------------------------------------------------------------------
    for name, v in nets.items():
        if v["dir"] == "up":
            ry = row_y[v["row"]]
            via(c, v["x_pin"], ry + lh - 0.2, "Metal2", "Metal3")
            vline(c, "Metal3", v["x_pin"], ry + lh - 0.2, v["y_jog"])
            jog(c, v["x_pin"], v["x_run"], v["y_jog"])
            vline(c, "Metal3", v["x_run"], v["y_jog"], v.get("y_track", yc))
        elif v["dir"] == "down":
            ry = row_y[v["row"]]
            via(c, v["x_pin"], ry + 0.2, "Metal2", "Metal3")
            if v["row"] == 0:
                vline(c, "Metal3", v["x_pin"], 0, ry + 0.2)
            else:
                vline(c, "Metal3", v["x_pin"], v["y_jog"], ry + 0.2)
                jog(c, v["x_pin"], v["x_run"], v["y_jog"])
                vline(c, "Metal3", v["x_run"], 0, v["y_jog"])
            label(c, "Metal3", name[3:], v["x_run"], 0.15)
        elif v["dir"] == "through":                # cmp, vcm, VDDL: from adc_core down to the bottom edge
            vline(c, "Metal3", v["x_run"], 0, v.get("y_track", yc))
            label(c, "Metal3", name, v["x_run"], 0.15)
    # adc_core's bottom pins: down to their track (or straight into the run under them); a Metal2 pin steps
    # up to Metal3 under the edge, 0.6 lower than a Metal2 neighbour's step
    low, last = False, None
    for name, x in sorted(core_x.items(), key=lambda p: p[1]):
        if bottom[name][0] == "Metal2":
            low = last is not None and x - last < 0.8 and not low
            last, dy = x, (0.85 if low else 0.25)
            vline(c, "Metal2", x, yc - dy - 0.2, yc + 0.1)
            via(c, x, yc - dy, "Metal2", "Metal3")
            top_m3 = yc - dy
        else:
            top_m3 = yc + 0.1
        y_end = nets[name].get("y_track")
        if y_end is None:
            vline(c, "Metal3", x, nets[name].get("y_jog", 0), top_m3)
        else:
            vline(c, "Metal3", x, y_end, top_m3)
            jog(c, x, nets[name]["x_run"], y_end)
    # VDDL onto every row's VDDL rail, in the shifter columns' seam
    for ry in row_y:
        via(c, x_vddl, ry + sum(rails["VDDL"]) / 2, "Metal1", "Metal3")

    # --- the supplies and ibias ---------------------------------------------------------------------------
    # the shifters' trunks, from the bottom edge up to the channel, a via stack onto every row's rails
    rect(c, "Metal3", tv[0], 0, tv[1], b_va + 0.3)
    rect(c, "Metal4", ts[0], 0, ts[1], b_vs + 0.3)
    for ry in row_y:
        via(c, xs_vss, ry + sum(rails["VSS"]) / 2, "Metal1", "Metal4")
        via(c, xs_vdda, ry + sum(rails["VDDA"]) / 2, "Metal1", "Metal3")
    # the Metal5 trunks over adc_core, from the top channel to the channel
    rect(c, "Metal5", x_vs - 0.5, b_vs - 0.3, x_vs + 0.5, t_vs + 0.3)
    rect(c, "Metal5", x_va - 0.5, b_va - 0.3, x_va + 0.5, t_va + 0.3)
    rect(c, "Metal5", x_ib - 0.2, b_ib - 0.2, x_ib + 0.2, t_ib + 0.2)
    for net, x in (("VSS", x_vs), ("VDDA", x_va)):
        for yy in drops[net]:
            via(c, x, yc + yy, one(pc, net)[0], "Metal5")
    # the channel: each trunk turns right on Metal5 and steps down onto its own
    hline(c, "Metal5", x_va - 0.5, xs_vdda + 0.2, b_va, 0.6)
    via(c, xs_vdda, b_va, "Metal3", "Metal5")
    hline(c, "Metal5", x_vs - 0.5, xs_vss + 0.2, b_vs, 0.6)
    via(c, xs_vss, b_vs, "Metal4", "Metal5")
    x_s = nets["ibias"]["x_run"]
    hline(c, "Metal5", x_ib - 0.2, x_s + 0.2, b_ib, 0.4)
    via(c, x_s, b_ib, "Metal3", "Metal5")
    vline(c, "Metal3", x_s, 0, b_ib)
    label(c, "Metal3", "ibias", x_s, 0.15)
    # the top channel: colbias's VSS bus left on Metal4, its VDDA bus down and left on Metal5, ibias on Metal2
    rect(c, "Metal4", bs.left, t_vs - 0.4, bs.right, ycb + 0.1)
    rect(c, "Metal4", x_vs - 0.5, t_vs - 0.4, bs.right, t_vs + 0.4)
    via(c, x_vs, t_vs, "Metal4", "Metal5")
    rect(c, "Metal3", bv.left, t_va - 0.3, bv.right, ycb + 0.1)
    via(c, xs_vdda, t_va, "Metal3", "Metal5")
    hline(c, "Metal5", x_va - 0.5, xs_vdda + 0.2, t_va, 0.6)
    _, xi, _ = one(pb, "ibias")
    vline(c, "Metal3", xi, t_ib, ycb + 0.3)
    jog(c, x_ib, xi, t_ib)
    via(c, x_ib, t_ib, "Metal2", "Metal5")
    # col and fb: through colbias's free lane, joined, and down into adc_core's col
    bus = {n: under(site, *one(ps, n)) for n in ("col", "fb")}
    for n, b in bus.items():
        rect(c, "Metal3", b.left, ycb - 1.0, b.right, height)
    rect(c, "Metal3", bus["col"].left, ycb - 1.0, bus["fb"].right, ycb - 0.4)
    if not bus["col"].left <= col_x <= bus["fb"].right:
        raise RuntimeError(f"adc_core's col at x {col_x:g} is not under the sites' col and fb buses")
    vline(c, "Metal3", col_x, yc + ch - 0.1, ycb - 0.4)
    xcol = (bus["col"].left + bus["col"].right) / 2

    # --- labels: the ports at the edges, adc_core's probes inside -------------------------------------
    label(c, "Metal3", "col", xcol, ycb - 0.7)
    label(c, "Metal3", "vbp", one(pb, "vbp")[1], height - 0.3)
    label(c, "Metal3", "VDDA", xs_vdda, 0.15)
    label(c, "Metal4", "VSS", xs_vss, 0.15)
    for name in ("adc_in", "top") + (() if "vcm" in bottom else ("vcm",)):
        layer, x, y = one(pc, name)
        label(c, layer, name, x, yc + y)
    layer, x, y = one(pc, "tsamp")       # the sampling switch's gate, where a bench finds the sampling instant
    label(c, layer, "tsamp_h", x, yc + y + 0.3)
    return c, {"width": width, "height": height, "rails": {n: (row_y, r) for n, r in rails.items()},
               "nets": nets}


def contacts(region, x, ly):
    """y of via places (adc_core's own um) where the piece of metal holds a 0.6 um square at x; none if
    it holds none."""
    dbu = ly.dbu
    strip = region & pya.Region(pya.Box(int((x - 0.3) / dbu), -10**8, int((x + 0.3) / dbu), 10**8))
    ys = []
    for poly in strip.each():
        b = poly.bbox().to_dtype(dbu)
        if poly.is_box() and b.width() > 0.6 - 1e-6 and b.height() >= 0.6:
            ys += _along(b.bottom, b.top)
    return ys[:4]


def _along(y0, y1):
    """Via places along a strap from y0 to y1, 0.8 apart (one at its middle if it is short)."""
    ys = [y0 + 0.3 + 0.8 * i for i in range(int((y1 - y0 - 0.6) / 0.8) + 1)]
    return ys if ys else [(y0 + y1) / 2]


if __name__ == "__main__":
    OUT = globals().get("out", "build/gds")
    lay = new_layout()
    cell, info = readout(lay, OUT)
    w, h = write_gds(cell, OUT)
    print(f"wrote {OUT}/readout.gds ({w:.2f} x {h:.2f} um)")
