# Draws the pixel site and the 2x2 tile of the sensor array with IHP's PCells, and writes
# build/gds/pixel_site.gds and build/gds/tile.gds (the folder is the `out` variable, -rd out=...).
# Run by `make layout`: klayout -zz -r layout/tile.py, with KLAYOUT_PATH at the kit's klayout folder.
#
# pixel_site, one 50 x 50 um pitch (um, origin at the lower left):
#   y 0..10   the gap between plate rows: row lines rst, cplb, selb and the VDDA/VSS rails (Metal2,
#             left to right, so that sites abut into a row); only gate stubs (Metal1) cross to them.
#   x 40..50  the gap between plate columns: column buses col, fb, vbp, VDDA, VSS (Metal3, bottom to top).
#   x 0..40, y 10..50: the sense plate (TopMetal2, net sns) over everything below it:
#     G1  NMOS, substrate-tap ring: the pixel's MN2 (cpl to VSS), MN1 (reset), the follower's MN3.
#     G2  PMOS in one well, well-tap ring: the pixel's MP1, the follower's input pair with dummies
#         (D A B B A D), its two tail units and its power gate MPG.
#     G3  NMOS, substrate-tap ring: the follower's mirror with dummies (D A B B A D).
#     Cs  cap_cmim; its Metal5 bottom plate (net cpl) is the coupling plate, the MIM plus its enclosure
#         and one via tab; its top plate joins the sense plate through a TopVia2.
#   Devices' terminals go up (G1, G2) or down (G3) on Metal1 to Metal2 tracks of their group's channel;
#   Metal3 crosses between channels and carries the buses.
import os
import pya

CS_SIDE = float(os.environ.get("CS_SIDE", "3.32"))  # cap_cmim side (um), sized for k = Cs/(Cs+Cp) = 0.49
OUT = globals().get("out", "build/gds")

L_ = {name: (num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("Metal1", 8, 0), ("pSD", 14, 0), ("NWell", 31, 0),
    ("ThickGateOx", 44, 0), ("Via1", 19, 0), ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0),
    ("TopVia2", 133, 0), ("TopMetal2", 134, 0),
    ("TopMetal2.slit", 134, 24), ("Metal2.text", 10, 25), ("Metal3.text", 30, 25), ("TopMetal2.text", 134, 25)]}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def um(v):
    return int(round(v * 1000))


def layer(name):
    return ly.layer(*L_[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(cell, name, text, x, y):
    cell.shapes(layer(name + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def pcell(cell, kind, x, y, **params):
    """One IHP PCell, its origin at (x, y)."""
    sub = ly.create_cell(kind, "SG13_dev", {k: str(v) if isinstance(v, str) else v for k, v in params.items()})
    if sub is None:
        raise RuntimeError(f"no PCell {kind}")
    cell.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(um(x), um(y))))
    return sub


def via1(cell, x, y):
    """Metal1 to Metal2 at (x, y): Via1 0.19, Metal1 pad 0.21 x 0.29 (enclosure 0.01 and 0.05)."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    """Metal2 to Metal3 at (x, y), on a track and a bus or jumper at least 0.3 wide."""
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Mos:
    """One hv MOS PCell: Activ from (x, y), gate fingers vertical, terminals as Metal1 strips."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.x, self.y, self.w, self.l, self.ng = x, y, w / ng, l, ng
        pcell(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    def strip(self, k):  # x of source/drain strip k = 0..ng
        return self.x + 0.15 + k * (self.l + 0.38)

    def gate(self, k):  # x of gate finger k's centre
        return self.x + 0.34 + self.l / 2 + k * (self.l + 0.38)

    def end(self):  # right edge of Activ
        return self.x + self.ng * (self.l + 0.38) + 0.3

    def gate_contact(self, cell, k, side):
        """Poly on past the gate's end, a contact and a Metal1 pad; returns the pad's outer edge."""
        g, x0, x1 = self.gate(k), self.gate(k) - self.l / 2, self.gate(k) + self.l / 2
        sign, edge = (1, self.y + self.w) if side == "top" else (-1, self.y)
        rect(cell, "GatPoly", x0, edge + sign * 0.18, x1, edge + sign * 0.57)
        rect(cell, "Cont", g - 0.08, edge + sign * 0.34, g + 0.08, edge + sign * 0.50)
        rect(cell, "Metal1", g - 0.08, edge + sign * 0.29, g + 0.08, edge + sign * 0.55)
        return edge + sign * 0.55


class Channel:
    """Metal2 tracks (one a net) that the terminals of a group reach on Metal1."""

    def __init__(self, cell, tracks):
        self.cell, self.y, self.xs = cell, tracks, {net: [] for net in tracks}

    def reach(self, net, x, y_from):
        ty = self.y[net]
        rect(self.cell, "Metal1", x - 0.08, y_from, x + 0.08, ty)
        via1(self.cell, x, ty)
        self.xs[net].append(x)

    def tap(self, net, x):  # a via to a ring's Metal1 side lying under the track
        via1(self.cell, x, self.y[net])
        self.xs[net].append(x)

    def to_bus(self, net, x):
        via2(self.cell, x, self.y[net])
        self.xs[net].append(x)

    def to_metal3(self, net, x):
        via2(self.cell, x, self.y[net])
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                rect(self.cell, "Metal2", min(xs) - 0.2, self.y[net] - 0.15, max(xs) + 0.2, self.y[net] + 0.15)


def ring(cell, x0, y0, x1, y1, kind, openings=()):
    """A tap ring 0.4 wide, Activ outer edge (x0, y0, x1, y1); kind 'p' (substrate) or 'n' (well).
    Metal1 and contacts leave out each opening on the bottom side, where a gate stub crosses."""
    w = 0.4
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for s in sides:
        rect(cell, "Activ", *s)
        if kind == "p":
            rect(cell, "pSD", s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
    cuts = sorted(openings)
    edges = [x0] + [v for c in cuts for v in (c - 0.35, c + 0.35)] + [x1]
    metal = [(edges[i], y0, edges[i + 1], y0 + w) for i in range(0, len(edges), 2) if edges[i + 1] - edges[i] > 0.4]
    metal += sides[1:]
    for m in metal:
        rect(cell, "Metal1", *m)
    points = []
    for (a, b, c, d) in metal:
        if c - a > d - b:  # horizontal
            n = int((c - a - 0.16 - 0.08) / 0.5) + 1
            points += [(a + 0.2 + i * 0.5, (b + d) / 2) for i in range(n) if a + 0.2 + i * 0.5 + 0.08 <= c - 0.12]
        else:
            n = int((d - b - 0.16 - 0.08) / 0.5) + 1
            points += [((a + c) / 2, b + 0.2 + i * 0.5) for i in range(n) if b + 0.2 + i * 0.5 + 0.08 <= d - 0.12]
    kept = []
    for p in points:
        if all(abs(p[0] - q[0]) >= 0.36 or abs(p[1] - q[1]) >= 0.36 for q in kept):
            kept.append(p)
    for (x, y) in kept:
        rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def pixel_site():
    c = ly.create_cell("pixel_site")
    # --- the gap between plate rows: rails and row lines, Metal2 across the whole pitch -----------------
    rows = {"VDDA": (0.6, 1.2), "VSS": (1.8, 2.4), "selb": (3.6, 4.0), "rst": (5.2, 5.6), "cplb": (6.8, 7.2)}
    for net, (y0, y1) in rows.items():
        rect(c, "Metal2", 0, y0, 50, y1)
    for net in ("rst", "cplb", "selb"):
        label(c, "Metal2", net, 0.5, sum(rows[net]) / 2)
    # --- the column buses, Metal3 from bottom to top --------------------------------------------------
    buses = {"col": (41.0, 41.6), "fb": (42.2, 42.8), "vbp": (43.4, 44.0), "VDDA": (44.8, 46.3), "VSS": (47.2, 48.7)}
    bx = {net: (a + b) / 2 for net, (a, b) in buses.items()}
    for net, (x0, x1) in buses.items():
        rect(c, "Metal3", x0, 0, x1, 50)
        label(c, "Metal3", net, (x0 + x1) / 2, 49.5)
    for net in ("VDDA", "VSS"):
        for dx in (-0.3, 0.3):
            via2(c, bx[net] + dx, sum(rows[net]) / 2)

    def stub(x, y_from, net):  # a gate stub from its pad down to its row line
        y = sum(rows[net]) / 2
        rect(c, "Metal1", x - 0.08, y, x + 0.08, y_from)
        via1(c, x, y)

    # --- band 1: G1 (NMOS) and G2's lower row (PMOS), Activ from y 10.8, terminals up to channel 1 ------
    # sns is the channel's lowest track, with no track below it and a free slot above it, so that its
    # wiring is short (the pair's gates reach it within 0.6 um) and its neighbours few
    yd = 10.8
    ch1 = Channel(c, {"sns": 14.9, "tail": 15.8, "out": 16.4, "nd": 17.0, "cpl": 17.6, "np": 18.2,
                      "fb": 18.8, "VDDA": 20.0, "VSS": 20.6})
    hv_n, hv_p = "nmosHV", "pmosHV"
    # G1: the pixel's MN2 (coupling plate to VSS), the follower's MN3 (mirror gate to VSS), the pixel's
    # MN1 (reset), nearest the follower's input pair
    mn2 = Mos(c, hv_n, 1.8, yd, 0.5, 0.45)   # the pixel's MN2 0.5/0.45
    mn3 = Mos(c, hv_n, 3.6, yd, 0.3, 0.45)   # the follower's MN3 0.3/0.45
    mn1 = Mos(c, hv_n, 5.4, yd, 0.3, 0.45)   # the pixel's MN1 0.3/0.45, drain on sns
    for dev, gate_net, drain in ((mn2, "cplb", "cpl"), (mn3, "selb", "nd"), (mn1, "rst", "sns")):
        ch1.reach("VSS", dev.strip(0), yd + dev.w)
        ch1.reach(drain, dev.strip(1), yd + dev.w)
        stub(dev.gate(0), dev.gate_contact(c, 0, "bottom"), gate_net)
    ring(c, 0.5, 9.4, 7.83, 21.6, "p", [d.gate(0) for d in (mn2, mn3, mn1)])
    ch1.tap("VSS", 7.63)
    # G2, lower row: the input pair D A B B A D (3/0.5 pieces), the pixel's MP1, the power gate MPG
    for name, x in (("D1", 11.0), ("A1", 12.68), ("B1", 14.36), ("B2", 16.04), ("A2", 17.72), ("D2", 19.4)):
        dev = Mos(c, hv_p, x, yd, 3.0, 0.5)   # halves of the follower's MP1/MP2 6/0.5, and dummies
        gate_net, drain = {"D": ("VDDA", "VDDA"), "A": ("sns", "nd"), "B": ("fb", "out")}[name[0]]
        ch1.reach("VDDA" if name[0] == "D" else "tail", dev.strip(0), yd + 3.0)
        ch1.reach(drain, dev.strip(1), yd + 3.0)
        ch1.reach(gate_net, dev.gate(0), dev.gate_contact(c, 0, "top"))
    rect(c, "pSD", 11.0 - 0.18, yd - 0.4, dev.end() + 0.18, yd + 3.4)  # one implant over the six pieces
    mp1 = Mos(c, hv_p, 21.3, yd, 1.0, 0.4)    # the pixel's MP1 1/0.4: cpl to VDDA
    ch1.reach("VDDA", mp1.strip(0), yd + 1.0)
    ch1.reach("cpl", mp1.strip(1), yd + 1.0)
    stub(mp1.gate(0), mp1.gate_contact(c, 0, "bottom"), "cplb")
    mpg = Mos(c, hv_p, 23.1, yd, 4.0, 0.4, ng=2)  # power gate MPG 4/0.4, two fingers of 2 um
    for k, net in enumerate(("VDDA", "np", "VDDA")):
        ch1.reach(net, mpg.strip(k), yd + 2.0)
    pads = [mpg.gate_contact(c, k, "bottom") for k in range(2)]
    rect(c, "Metal1", mpg.gate(0) - 0.08, pads[0], mpg.gate(1) + 0.08, pads[0] + 0.26)
    stub(mpg.gate(0), pads[0], "selb")
    # G2, upper row: the tail units MT1, MT2 20/1, four fingers of 5 um each, terminals up to channel 2
    ch2 = Channel(c, {"np": 27.3, "tail": 27.9, "vbp": 28.5})
    for x in (11.0, 17.6):
        dev = Mos(c, hv_p, x, 21.2, 20.0, 1.0, ng=4)
        for k, net in enumerate(("np", "tail", "np", "tail", "np")):
            ch2.reach(net, dev.strip(k), 26.2)
        for k in range(4):
            ch2.reach("vbp", dev.gate(k), dev.gate_contact(c, k, "top"))
    ring(c, 9.7, 9.4, 26.26, 29.6, "n", [mp1.gate(0), mpg.gate(0)])
    rect(c, "NWell", 9.0, 8.7, 26.96, 30.3)
    ch1.tap("VDDA", 9.9)
    ch1.tap("VDDA", 26.06)
    for net in ("out", "fb", "VDDA", "VSS"):
        ch1.to_bus(net, bx["col" if net == "out" else net])
    ch2.to_bus("vbp", bx["vbp"])

    # --- band 2: G3, the mirror D A B B A D (4/4 pieces), terminals down to channel 3 ------------------
    y3 = 34.5
    ch3 = Channel(c, {"VSS": 32.3, "nd": 32.9, "out": 33.5})
    for name, x in (("D1", 1.8), ("A1", 7.18), ("B1", 12.56), ("B2", 17.94), ("A2", 23.32), ("D2", 28.7)):
        dev = Mos(c, hv_n, x, y3, 4.0, 4.0)   # halves of the follower's MN1/MN2 8/4, and dummies
        gate_net, drain = {"D": ("VSS", "VSS"), "A": ("nd", "nd"), "B": ("nd", "out")}[name[0]]
        ch3.reach("VSS", dev.strip(0), y3)
        ch3.reach(drain, dev.strip(1), y3)
        ch3.reach(gate_net, dev.gate(0), dev.gate_contact(c, 0, "bottom"))
    ring(c, 0.5, 31.2, 34.68, 39.8, "p")
    ch3.tap("VSS", 34.48)
    ch3.to_bus("VSS", bx["VSS"])
    ch3.to_bus("out", bx["col"])
    # Metal3 jumpers between the channels: tail and np (G2's rows), nd (G2 to the mirror)
    for net, x, upper in (("tail", 13.5, ch2), ("np", 24.6, ch2), ("nd", 20.1, ch3)):
        ch1.to_metal3(net, x)
        upper.to_metal3(net, x)
        rect(c, "Metal3", x - 0.15, ch1.y[net], x + 0.15, upper.y[net])
    rect(c, "ThickGateOx", 0.1, 8.2, 36.2, 40.2)

    # --- Cs and the plates -----------------------------------------------------------------------------
    # coupling plate: via stack from the cpl track up to Metal5, which the cmim's bottom plate overlaps
    xc, xm, ym = 2.6, 2.0, 18.1
    ch1.to_metal3("cpl", xc)
    pcell(c, "via_stack", xc, ch1.y["cpl"], b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    pcell(c, "cmim", xm, ym, w=f"{CS_SIDE:g}u", l=f"{CS_SIDE:g}u")
    # the cmim's top plate (TopMetal1) joins the sense plate through one TopVia2 at its centre
    cx, cy = xm + CS_SIDE / 2, ym + CS_SIDE / 2
    rect(c, "TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
    # sense node: via stack from the sns track up to the sense plate
    xs = 8.4
    ch1.to_metal3("sns", xs)
    pcell(c, "via_stack", xs, ch1.y["sns"], b_layer="Metal3", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
    rect(c, "TopMetal2", 0, 10, 40, 50)
    # TopMetal2 wider than 30 um needs a slit (Slt.c); one of the least size (2.8 um) at the centre, clear
    # of the MIM and of every TopVia2
    rect(c, "TopMetal2.slit", 18.6, 28.6, 21.4, 31.4)
    for ch in (ch1, ch2, ch3):
        ch.draw()
    label(c, "TopMetal2", "sns", 10, 40)
    return c


def tile(site):
    t = ly.create_cell("tile")
    for r in range(2):
        for col in range(2):
            t.insert(pya.CellInstArray(site.cell_index(), pya.Trans(um(50 * col), um(50 * r))))
            label(t, "TopMetal2", f"sns{r}{col}", 50 * col + 10, 50 * r + 40)
    for col in range(2):
        for net, x in (("col", 41.3), ("fb", 42.5), ("vbp", 43.7)):
            label(t, "Metal3", f"{net}{col}", 50 * col + x, 49.5)
    for r in range(2):
        for net, y in (("selb", 3.8), ("rst", 5.4), ("cplb", 7.0)):
            label(t, "Metal2", f"{net}{r}", 0.5, 50 * r + y)
    label(t, "Metal3", "VDDA", 45.55, 49.5)
    label(t, "Metal3", "VSS", 47.95, 49.5)
    return t


site = pixel_site()
top = tile(site)
os.makedirs(OUT, exist_ok=True)
for cell in (site, top):
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(cell.cell_index())
    ly.write(os.path.join(OUT, cell.name + ".gds"), opts)
print(f"wrote {OUT}/pixel_site.gds and {OUT}/tile.gds (cap_cmim {CS_SIDE:g} x {CS_SIDE:g} um)")
