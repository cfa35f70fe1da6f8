# Drawing helpers shared by the layout scripts (tile.py, adc.py, rowdrv.py, lshift.py, colbias.py): the
# kit's layers, boxes and labels in um, IHP's PCells one at a time, vias, one hv MOS with its terminals,
# Metal2 channels and tap rings, and the writing of a drawn cell.
# Every function takes the cell it draws in; the layout is that cell's.
import os

import pya


# the kit's layers (GDS layer, datatype) that the drawings use; NAME.text is a port's label on NAME
L_ = {name: (num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("Metal1", 8, 0), ("pSD", 14, 0), ("NWell", 31, 0),
    ("ThickGateOx", 44, 0), ("Via1", 19, 0), ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0),
    ("Via3", 49, 0), ("Metal4", 50, 0), ("Via4", 66, 0), ("Metal5", 67, 0), ("MIM", 36, 0), ("Vmim", 129, 0),
    ("TopVia1", 125, 0), ("TopMetal1", 126, 0), ("TopVia2", 133, 0), ("TopMetal2", 134, 0),
    ("TopMetal2.slit", 134, 24),
    ("Metal1.text", 8, 25), ("Metal2.text", 10, 25), ("Metal3.text", 30, 25), ("Metal4.text", 50, 25),
    ("Metal5.text", 67, 25), ("TopMetal1.text", 126, 25), ("TopMetal2.text", 134, 25)]}

def um(v):
    return int(round(v * 1000))


def new_layout():
    """A layout in the kit's technology (so that IHP's PCells are found), 1 nm database unit."""
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def write_gds(cell, folder):
    """Writes the cell, with the cells under it, to folder/NAME.gds; returns its width and height in um."""
    os.makedirs(folder, exist_ok=True)
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(cell.cell_index())
    cell.layout().write(os.path.join(folder, cell.name + ".gds"), opts)
    box = cell.dbbox()
    return box.width(), box.height()


def layer(cell, name):
    return cell.layout().layer(*L_[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell, name)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(cell, name, text, x, y):
    cell.shapes(layer(cell, name + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def pcell(cell, kind, x, y, rot=0, **params):
    """One IHP PCell, its origin at (x, y), turned by rot quarter turns anticlockwise."""
    sub = cell.layout().create_cell(kind, "SG13_dev", {k: str(v) if isinstance(v, str) else v for k, v in params.items()})
    if sub is None:
        raise RuntimeError(f"no PCell {kind}")
    cell.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(rot, False, um(x), um(y))))
    return sub


def via1(cell, x, y):
    """Metal1 to Metal2 at (x, y): Via1 0.19, Metal1 pad 0.21 x 0.29 (enclosure 0.01 and 0.05)."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    """Metal2 to Metal3 at (x, y), on a track and a bus or jumper at least 0.3 wide."""
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def drop(cell, x, y):
    """Metal3 down to Metal1 at (x, y): Via2 over Via1 on a Metal2 pad of its least area."""
    via1(cell, x, y)
    rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(cell, x, y)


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
