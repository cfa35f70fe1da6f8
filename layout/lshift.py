# The level shifter (cells/lshift.sch): two rows of one-finger devices, most lying along x, a channel between.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, label, new_layout, pcell, rect, via1, write_gds  # noqa: E402

OUT = globals().get("out", "build/gds")
W, H = 23.3, 7.71          # the cell (at most 24 wide: two side by side in a 50 um slice); rails edge to edge
WELL_EDGE = 0.9            # the wells keep this far from the left and right edges: half of NW.b1 (1.8)
YN = 0.8                   # NMOS Activ bottom, 0.2 over the VSS rail
NTOP = YN + 1.13           # the NMOS row's top (a 0.45 um gate lying along x)
TRACK = {"in": NTOP + 0.5, "inb": NTOP + 1.1, "nb": NTOP + 1.7, "na": NTOP + 2.3}   # Metal2, 0.6 pitch
YPT = NTOP + 3.88          # PMOS Activ top: the lowest PMOS Activ 0.5 over the last track
RAIL = {"VSS": (0.0, 0.6), "VDDA": (YPT + 0.35, YPT + 0.95), "VDDL": (YPT + 1.3, YPT + 1.9)}   # Metal1
X_IN = 3.38                # the input's Metal2 from the bottom edge up to its track

ly = new_layout()
c = ly.create_cell("lshift")
vias = {}                  # track -> x of the vias on it


def reach(net, x, y_from):
    """Metal1 from a terminal's edge to its net's track; one via for terminals of a net < 0.45 apart."""
    ty = TRACK[net]
    rect(c, "Metal1", x - 0.08, min(y_from, ty), x + 0.08, max(y_from, ty))
    near = [v for v in vias.setdefault(net, []) if abs(v - x) < 0.45]
    if near:
        rect(c, "Metal1", min(x, near[0]) - 0.08, ty - 0.145, max(x, near[0]) + 0.08, ty + 0.145)
        return
    vias[net].append(x)
    via1(c, x, ty)
    if abs(ty - y_from) < 0.3:   # a pad next to its via: Metal1 of the least area (M1.d, 0.09)
        rect(c, "Metal1", x - 0.105, ty - 0.225, x + 0.105, ty + 0.225)


def to_rail(net, x0, x1, y_from):
    """Metal1 from a terminal (x0..x1 wide) to a rail."""
    y0, y1 = RAIL[net]
    rect(c, "Metal1", x0, min(y_from, y1), x1, max(y_from, y0))


def tie(x, y0, y1, kind):
    """A substrate ('p') or well ('n') tie: Activ 0.4 wide, a column of contacts, Metal1 over it."""
    rect(c, "Activ", x, y0, x + 0.4, y1)
    if kind == "p":
        rect(c, "pSD", x - 0.1, y0 - 0.1, x + 0.5, y1 + 0.1)
    rect(c, "Metal1", x + 0.07, y0, x + 0.33, y1)
    n = int((y1 - y0 - 0.24) / 0.36) + 1
    for k in range(n):
        cy = y0 + 0.2 + k * 0.36
        rect(c, "Cont", x + 0.12, cy - 0.08, x + 0.28, cy + 0.08)


class Lying:
    """One hv MOS PCell turned a quarter, its gate along x: Activ x0..x0+w, y0..y0+l+0.68; the bottom strip,
    the top strip and the gate's contact beyond the Activ's left or right end (a Metal1 pad 0.42 out)."""

    def __init__(self, kind, x0, y0, w, l, side="left"):
        self.x0, self.y0, self.w, self.l = x0, y0, w, l
        pcell(c, kind, x0 + w, y0, rot=1, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        self.bottom, self.top = y0 + 0.15, y0 + l + 0.53          # strips' centres (Metal1 0.16 tall)
        gy = y0 + 0.34 + l / 2
        e, s = (x0, -1) if side == "left" else (x0 + w, 1)
        rect(c, "GatPoly", e + s * 0.18, y0 + 0.34, e + s * 0.57, y0 + 0.34 + l)
        rect(c, "Cont", e + s * 0.34, gy - 0.08, e + s * 0.5, gy + 0.08)
        rect(c, "Metal1", e + s * 0.29, gy - 0.13, e + s * 0.55, gy + 0.13)
        self.gx, self.gy = e + s * 0.42, gy


# --- NMOS row, Activ from YN; sources to the VSS rail, gates and drains up to the channel ----------------
# Every device one finger, so that the extraction holds one device a device.
mi1 = Mos(c, "nmosHV", 2.0, YN, 1.0, 0.45)          # MI1, upright: its gate's pad reaches the in track
to_rail("VSS", mi1.strip(0) - 0.08, mi1.strip(0) + 0.08, YN)
reach("in", mi1.gate(0), mi1.gate_contact(c, 0, "top"))
reach("inb", mi1.strip(1), YN + 1.0)                # under MI2's drain: one via for both
# (name, x0, w, gate net, drain net, x of the drain's way up)
# Lying devices 0.93 apart: a gate's pad poly (0.57 out) 0.18 from the next one's poly (0.18 out).
lying_n = [("MN1", 3.8, 4.0, "in", "nb", 7.5), ("MN2", 8.73, 4.0, "inb", "na", 10.05),
           ("MO1", 13.66, 2.0, "nb", "out", 14.5), ("MO3", 16.59, 2.0, "na", "outb", 18.2)]
for name, x0, w, g, d, xd in lying_n:
    m = Lying("nmosHV", x0, YN, w, 0.45)
    to_rail("VSS", x0, x0 + w, m.bottom)
    reach(g, m.gx, m.gy)
    if d in TRACK:
        reach(d, xd, m.top)
    else:   # out, outb: straight up to the PMOS drain over it
        rect(c, "Metal1", xd - 0.08, m.top, xd + 0.08, YPT - 1.08 + 0.15)
# substrate ties in the row (their pSD 0.4 from any NFET gate, pSD.j1), down to the VSS rail
for x in (1.0, 19.3, 22.2):
    tie(x, YN, NTOP, "p")
    to_rail("VSS", x + 0.07, x + 0.33, YN)

# --- PMOS row, Activ tops at YPT; sources up to their rails, gates and drains down to the channel ---------
mi2 = Lying("pmosHV", 2.37, YPT - 1.08, 2.0, 0.4, "right")   # MI2 on VDDL; its pSD reaches 0.4 past its ends
reach("in", mi2.gx, mi2.gy)
reach("inb", mi1.strip(1), mi2.bottom)
for x0 in (8.02, 10.41):                            # MP1, MP2 upright (0.5 tall)
    m = Mos(c, "pmosHV", x0, YPT - 0.5, 0.5, 1.5)
    g, d = ("nb", "na") if x0 < 10 else ("na", "nb")
    to_rail("VDDA", m.strip(0) - 0.08, m.strip(0) + 0.08, YPT)
    reach(g, m.gate(0), m.gate_contact(c, 0, "bottom"))
    reach(d, m.strip(1), YPT - 0.5)
for x0, g, d, xd in ((12.84, "nb", "out", 14.5), (17.77, "na", "outb", 18.2)):   # MO2, MO4
    m = Lying("pmosHV", x0, YPT - 1.08, 4.0, 0.4, "right")
    to_rail("VDDA", x0, x0 + 4.0, m.top)
    reach(g, m.gx, m.gy)
    via1(c, xd, m.bottom)                          # the output: Metal2 up to the top edge, labelled there
    rect(c, "Metal2", xd - 0.15, m.bottom - 0.2, xd + 0.15, H)
    label(c, "Metal2", d, xd, H - 0.2)
# one pSD over MO2 and MO4 (their own end 0.13 apart, under pSD.b's 0.31)
rect(c, "pSD", 16.84, YPT - 1.08 - 0.18, 17.77, YPT + 0.18)

# MI2's well tie left of it, joined to MI2's source (its top strip); up to the VDDL rail on a Metal2 jumper
# over the VDDA rail
tie(1.52, YPT - 1.08, YPT, "n")
rect(c, "Metal1", 1.59, YPT - 0.3, 2.44, YPT)
via1(c, 2.0, YPT - 0.15)
rect(c, "Metal2", 1.85, YPT - 0.35, 2.15, RAIL["VDDL"][1])
via1(c, 2.0, sum(RAIL["VDDL"]) / 2)
rect(c, "NWell", WELL_EDGE, YPT - 1.08 - 0.62, 2.37 + 2.0 + 0.62, YPT + 0.62)
# the VDDA well's tie at its left end, straight up to its rail; the well 1.8 from MI2's
tie(7.41, YPT - 1.08, YPT, "n")
to_rail("VDDA", 7.48, 7.74, YPT)
rect(c, "NWell", 2.37 + 2.0 + 0.62 + 1.8, YPT - 1.08 - 0.62, 17.77 + 4.0 + 0.62, YPT + 0.62)

# --- tracks, rails, pins --------------------------------------------------------------------------------
for net, xs in vias.items():
    xs = xs + ([X_IN] if net == "in" else [])
    ty = TRACK[net]
    rect(c, "Metal2", min(xs) - 0.2, ty - 0.15, max(xs) + 0.2, ty + 0.15)
rect(c, "Metal2", X_IN - 0.15, 0, X_IN + 0.15, TRACK["in"])
for net, (y0, y1) in RAIL.items():
    rect(c, "Metal1", 0, y0, W, y1)
    label(c, "Metal1", net, 0.3, (y0 + y1) / 2)
label(c, "Metal2", "in", X_IN, 0.2)
rect(c, "ThickGateOx", 0, 0, W, H)

write_gds(c, OUT)
