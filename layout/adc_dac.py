import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_cmp import GEOM as GEOM_CMP, tgate  # noqa: E402
from draw import Mos, label, pcell, rect, um, via1, via2  # noqa: E402

WTP = 1.0      # the top switch's PMOS width (um), as MTP in cells/sardac.sch
P = 3.3        # unit pitch: Metal5 plates (MIM + 0.6 a side, 3.0 um) 0.3 apart, TopMetal1 straps 1.66 apart
U = 1.8        # cap_cmim side, as in cells/sardac.sch
N = 10         # units a side, dummies included
CORE = [       # core rows, bottom (0) to top (7); 'd' is the terminating unit
    "55555555", "55555555", "44444444", "22103333", "3333d122", "44444444", "55555555", "55555555"]
BITS = ["5", "4", "3", "2", "1", "0", "d"]
# the map is point-symmetric and has each bit's count (Array.bottom_plates draws its rows 3 and 4 as here)
assert all(CORE[i][j] == CORE[7 - i][7 - j] or {CORE[i][j], CORE[7 - i][7 - j]} == {"0", "d"}
           for i in range(8) for j in range(8))
assert [sum(r.count(b) for r in CORE) for b in BITS] == [32, 16, 8, 4, 2, 1, 1]


def bp(b):
    return "bpd" if b == "d" else f"bp{b}"


# --- vias (um, centred at x, y), with landing pads of at least the least area --------------------------
def via(c, k, x, y):
    """Via<k> (0.19) from Metal<k> to Metal<k+1>, with a 0.4 um pad on each (k 2..4)."""
    rect(c, f"Via{k}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (k, k + 1):
        rect(c, f"Metal{metal}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def v2(c, x, y):
    via(c, 2, x, y)


def v3(c, x, y):
    via(c, 3, x, y)


def v4(c, x, y):
    via(c, 4, x, y)


def stack(c, x, y, lo, hi):
    """Vias from Metal<lo> up to Metal<hi> at one point (lo 1..4, hi 2..5)."""
    for k in range(lo, hi):
        if k == 1:
            via1(c, x, y)
            rect(c, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            (v2, v3, v4)[k - 2](c, x, y)


class Array:
    """The 10 x 10 units. x1, y1: the MIM of the core's lower-left unit (1, 1); the dummy ring stands DR
    farther out than the core's pitch; the top plate leaves over column jx."""

    def __init__(self, c, x1, y1, jx):
        self.c, self.x1, self.y1, self.jx = c, x1, y1, jx

    def _at(self, o, k):
        return o + (k - 1) * P + (-DR if k == 0 else DR if k == N - 1 else 0)

    def ux(self, j):
        return self._at(self.x1, j)

    def uy(self, i):
        return self._at(self.y1, i)

    def cx(self, j):
        return self.ux(j) + U / 2

    def cy(self, i):
        return self.uy(i) + U / 2

    def draw(self):
        c = self.c
        for i in range(1, N - 1):
            for j in range(1, N - 1):
                pcell(c, "cmim", self.ux(j), self.uy(i), w=f"{U:g}u", l=f"{U:g}u")
        self.dummies()
        self.top_plate()
        self.units()
        self.shield()

    def ring(self):
        """The ring's positions (i, j)."""
        return [(i, j) for i in range(N) for j in range(N) if i in (0, N - 1) or j in (0, N - 1)]

    # --- the dummy ring ---------------------------------------------------------------------------------------
    def dummies(self):
        """Each dummy a MIM of the units' size on the ring's Metal5 (VSS), its Vmim 0.36 in from its outer
        edge(s); over the Vmims a VSS TopMetal1 band 1.64 wide along the ring's outer side, down to the ring's
        Metal5 through TopVia1s in the gaps between dummies. The band stays 1.64 um from the top plate, which
        can so run on 0.9 um past the core's units on every side (the same as over a neighbour)."""
        c = self.c
        lo, hi = self.ux(0) - 0.6, self.ux(N - 1) + U + 0.6
        blo, bhi = self.uy(0) - 0.6, self.uy(N - 1) + U + 0.6
        for (a, b, cc, d) in ((lo, blo, hi, blo + 3.0), (lo, bhi - 3.0, hi, bhi),
                              (lo, blo, lo + 3.0, bhi), (hi - 3.0, blo, hi, bhi)):
            rect(c, "Metal5", a, b, cc, d)
        vmim = c.layout().layer(129, 0)
        for i, j in self.ring():
            x, y = self.ux(j), self.uy(i)
            rect(c, "MIM", x, y, x + U, y + U)
            vx = x + 0.36 + 0.21 if j == 0 else x + U - 0.36 - 0.21 if j == N - 1 else x + U / 2
            vy = y + 0.36 + 0.21 if i == 0 else y + U - 0.36 - 0.21 if i == N - 1 else y + U / 2
            c.shapes(vmim).insert(pya.Box(um(vx - 0.21), um(vy - 0.21), um(vx + 0.21), um(vy + 0.21)))
        # the VSS bands (TopMetal1) around the ring
        e = 0.36 + 0.42 + 0.42            # a band's inner edge: this far in from the dummies' outer edge
        w = 1.64
        L, R = self.ux(0) + e - w, self.ux(N - 1) + U - e + w
        B, T = self.uy(0) + e - w, self.uy(N - 1) + U - e + w
        self.band_bottom = B
        bands = [(L, B, L + w, T), (R - w, B, R, T), (L, T - w, R, T), (L, B, R, B + w)]
        for band in bands:
            rect(c, "TopMetal1", *band)
        # TopVia1 down to the ring's Metal5 in the gaps between dummies, on each band's centre line
        def via(x, y):
            rect(c, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        for k in range(N - 1):
            gy = (self.uy(k) + U + self.uy(k + 1)) / 2
            gx = (self.ux(k) + U + self.ux(k + 1)) / 2
            via(L + w / 2, gy)
            via(R - w / 2, gy)
            via(gx, T - w / 2)
            via(gx, B + w / 2)

    # --- the top plate: one TopMetal1 sheet over the core, 0.9 um past its units' MIMs ----------------------
    def top_plate(self):
        r = TOP_REACH
        rect(self.c, "TopMetal1", self.ux(1) - r, self.uy(1) - r, self.ux(N - 2) + U + r, self.uy(N - 2) + U + r)

    def top_exit(self):
        """The top plate's way out: a TopVia2 on the sheet over unit (1, jx), TopMetal2 2 um wide down over
        the dummy (0, jx) and the VSS band to a TopMetal1 pad 1.64 under the band, and there TopVia1 and a
        stack down to Metal3; returns its centre."""
        c = self.c
        xv, yv = self.cx(self.jx), self.band_bottom - 1.64 - 0.95
        for y in (self.cy(1), yv):
            rect(c, "TopVia2", xv - 0.45, y - 0.45, xv + 0.45, y + 0.45)
        rect(c, "TopMetal2", xv - 1.0, yv - 1.0, xv + 1.0, self.cy(1) + 1.0)
        rect(c, "TopMetal1", xv - 0.95, yv - 0.95, xv + 0.95, yv + 0.95)
        rect(c, "TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
        rect(c, "Metal5", xv - 0.35, yv - 0.35, xv + 0.35, yv + 0.35)
        v4(c, xv, yv)
        v3(c, xv, yv)
        return xv, yv

    # --- each unit's bottom plate: the same drop under every unit -------------------------------------------
    def units(self):
        """Under every active unit: Via4 2 x 2 at its centre, a Metal4 pad 1.0 square, a Via3 at the centre
        and its Metal3 pad; nothing else of the unit's net on Metal4 or Metal5."""
        c = self.c
        for i in range(1, 9):
            for j in range(1, 9):
                x, y = self.cx(j), self.cy(i)
                for dx in (-0.3, 0.3):
                    for dy in (-0.3, 0.3):
                        v4(c, x + dx, y + dy)
                rect(c, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                v3(c, x, y)

    def gap(self, k, u):
        """The centre and width of the Metal5 gap between positions k - 1 and k (u = self.ux or self.uy)."""
        a, b = u(k - 1) + U + 0.6, u(k) - 0.6
        return (a + b) / 2, b - a

    def shield(self):
        """VSS Metal4 under every gap between plates (the core's and the ring's), 0.2 under the plates on
        either side, joined to the ring's Metal5 by Via4 at both ends: from the top plate, each bottom
        plate's own Metal5 hides its drop and the shield hides the gaps, so the joins below (Metal3, Metal2)
        are out of its sight."""
        c = self.c
        lo, hi = self.ux(0), self.ux(N - 1) + U
        blo, bhi = self.uy(0), self.uy(N - 1) + U
        for k in range(1, N):
            g, w = self.gap(k, self.ux)
            rect(c, "Metal4", g - w / 2 - 0.2, blo, g + w / 2 + 0.2, bhi)
            for y in (blo + 0.5, bhi - 0.5):
                v4(c, g, y)
            g, w = self.gap(k, self.uy)
            rect(c, "Metal4", lo, g - w / 2 - 0.2, hi, g + w / 2 + 0.2)
            for x in (lo + 0.5, hi - 0.5):
                v4(c, x, g)

    def tracks(self):
        """Each bit's Metal3 tracks under the core: {net: [(y, x of its rightmost unit)]}. A row of one bit
        is joined through its units' Metal3 pads; in the two mixed rows each bit has a track of its own, at
        an offset from the units' centres (stubs on Metal3 from the pads), all running to the left."""
        c = self.c
        out = {}
        offsets = {4: {"2": 0.0, "1": 0.55, "0": 1.1, "3": -0.55},   # core rows 3 and 4 (array rows 4, 5)
                   5: {"3": 0.0, "d": 0.55, "1": 1.1, "2": -0.55}}
        for i in range(1, 9):
            row = CORE[i - 1]
            for b in sorted(set(row)):
                cols = [j + 1 for j, u in enumerate(row) if u == b]
                off = offsets[i][b] if len(set(row)) > 1 else 0.0
                ty = self.cy(i) + off
                for j in cols:
                    if off:
                        rect(c, "Metal3", self.cx(j) - 0.1, min(ty, self.cy(i)), self.cx(j) + 0.1, max(ty, self.cy(i)))
                out.setdefault(bp(b), []).append((ty, self.cx(max(cols))))
        return out


# --- the driver strip -----------------------------------------------------------------------------------
# x of the strip's vertical Metal3 lines and devices (um)
X_VSS, X_VIN = 0.6, 1.4
XN = 2.0                   # NMOS: MSN, MEN, MDN, Activ from XN, XN + 1.7, XN + 3.4 (L 0.45: 1.13 wide)
XB = [7.1 + 0.65 * k for k in range(6)]   # bb5 .. bb0
XP = 10.9                  # PMOS: MDP, MEP, MSP, Activ from XP, XP + 1.7, XP + 3.4 (L 0.4: 1.08 wide)
X_VDD = 16.6
NW = (XP - 0.62, XP + 3.4 + 1.08 + 0.62)  # the strip's NWell, one for all slices
LN, LP = 0.45, 0.4         # hv NMOS and PMOS lengths, as in cells/sardac.sch
X_SAMP, X_EN = XN + 0.34 + LN / 2, XN + 1.7 + 0.34 + LN / 2          # gate lines: MSN (samp), MEN (en)
X_ENB, X_SAMPB = XP + 1.7 + 0.34 + LP / 2, XP + 3.4 + 0.34 + LP / 2  # MEP (enb), MSP (sampb)
# each slice's MS, MD and ME widths (um), as in cells/sardac.sch: bit 5 and 4 drive 32 and 16 units
SLICE_W = {"5": 2.0, "4": 1.0, "3": 0.5, "2": 0.5, "1": 0.5, "0": 0.5, "d": 0.5}
XR_CELL = 50.0             # the cell's right edge: adc_core's 50 um pitch
JX = 7                     # the array column whose strap takes the top plate down (over the comparator's inn)
DR = 0.44                  # the dummy ring's extra distance from the core: room for the top plate's reach
TOP_REACH = 0.9            # the top plate past the core's MIMs: 0.6 of Metal5 and 0.3 of gap, as over a neighbour
X1 = 20.6                  # MIM of the core's unit (1, 1): the ring's Metal5 to 49.84, column JX's centre at 41.3
X_UP = 17.25               # each slice's bp track up to Metal3, right of the VDDA line
X_BUS0, X_BUS_PITCH = 17.85, 0.47                  # the bit lines (Metal2) under the left dummy column
BUS_ORDER = ["bpd", "bp0", "bp1", "bp2", "bp3", "bp4", "bp5"]
X_TS, X_TB, X_VCM = 11.0, 11.7, 12.4              # tsamp, tsampb and vcm down to the bottom edge (Metal3)


def hline(c, layer, x0, x1, y, w=0.3):
    rect(c, layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vline(c, layer, x, y0, y1, w=0.3):
    rect(c, layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def tap(c, x0, x1, y, kind):
    """A tap strip 0.3 high from y, Activ x0..x1, Metal1 over it, contacts every 0.4 um."""
    rect(c, "Activ", x0, y, x1, y + 0.3)
    if kind == "p":
        rect(c, "pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.4)
    rect(c, "Metal1", x0, y + 0.02, x1, y + 0.28)
    n = int((x1 - x0 - 0.38) / 0.4) + 1
    for k in range(n):
        xc = x0 + 0.23 + k * 0.4
        rect(c, "Cont", xc - 0.08, y + 0.07, xc + 0.08, y + 0.23)


def gpad(c, x, y):
    """A gate's via pad: Metal1 0.21 x 0.45 (the least Metal1 area, 0.09) around a Via1 at x, y."""
    rect(c, "Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    via1(c, x, y)


def v2t(c, x, y):
    """Via2 onto a Metal2 track 0.3 wide (no pad of its own on Metal2), with a Metal3 pad."""
    rect(c, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(c, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def slice_(c, b, y):
    """One bit's slice from y (its tap strips); returns (height, y of its bp track)."""
    w = SLICE_W[b]
    ab = y + 1.15                       # Activ bottom: gate pads below it, tap strips below them
    yg = ab - 0.42                      # the gate pads' via height
    t1, t2, t3 = ab + w + 0.4, ab + w + 0.95, ab + w + 1.5   # Metal2: pd/pu, bp, vin
    tap(c, XN - 0.1, XN + 4.63, y, "p")
    rect(c, "Metal1", X_VSS - 0.1, y + 0.02, XN, y + 0.28)
    stack(c, X_VSS, y + 0.15, 1, 3)
    tap(c, XP, XP + 4.48, y, "n")
    rect(c, "Metal1", XP + 4.48, y + 0.02, X_VDD + 0.1, y + 0.28)
    stack(c, X_VDD, y + 0.15, 1, 3)

    def up(x, ty):                      # a source/drain strip from Activ's top to a Metal2 track
        rect(c, "Metal1", x - 0.08, ab + w, x + 0.08, ty)
        via1(c, x, ty)

    def down(x):                        # a source strip down to the tap strip
        rect(c, "Metal1", x - 0.08, y + 0.1, x + 0.08, ab)

    bpx = []
    if b == "d":
        # the terminating unit: its TG and one NMOS (gate en) that holds bpd at VSS while converting
        msn = Mos(c, "nmosHV", XN, ab, w, LN)
        mdn = Mos(c, "nmosHV", XN + 1.7, ab, w, LN)
        msp = Mos(c, "pmosHV", XP + 3.4, ab, w, LP)
        for m, xl in ((msn, X_SAMP), (mdn, X_EN), (msp, X_SAMPB)):
            m.gate_contact(c, 0, "bottom")
            gpad(c, xl, yg)
            stack(c, xl, yg, 1, 3)
        up(msn.strip(0), t3)
        up(msn.strip(1), t2)
        down(mdn.strip(0))
        up(mdn.strip(1), t2)
        up(msp.strip(0), t2)
        up(msp.strip(1), t3)
        bpx = [msn.strip(1), mdn.strip(1), msp.strip(0)]
        vin = [msn.strip(0), msp.strip(1)]
    else:
        msn = Mos(c, "nmosHV", XN, ab, w, LN)          # MSN: bp to vin while samp
        men = Mos(c, "nmosHV", XN + 1.7, ab, w, LN)    # MEN: pd to VSS while en
        mdn = Mos(c, "nmosHV", XN + 3.4, ab, w, LN)    # MDN: bp to pd when bb is high
        mdp = Mos(c, "pmosHV", XP, ab, w, LP)          # MDP: bp to pu when bb is low
        mep = Mos(c, "pmosHV", XP + 1.7, ab, w, LP)    # MEP: pu to VDDA while enb is low
        msp = Mos(c, "pmosHV", XP + 3.4, ab, w, LP)    # MSP: bp to vin while sampb is low
        for m, xl in ((msn, X_SAMP), (men, X_EN), (mep, X_ENB), (msp, X_SAMPB)):
            m.gate_contact(c, 0, "bottom")
            gpad(c, xl, yg)
            stack(c, xl, yg, 1, 3)
        # bb: MDN's and MDP's gates on one Metal2 stub across the bb lines, a Via2 on its own
        for m in (mdn, mdp):
            m.gate_contact(c, 0, "bottom")
            gpad(c, m.gate(0), yg)
        hline(c, "Metal2", mdn.gate(0) - 0.2, mdp.gate(0) + 0.2, yg)
        v2(c, XB[BITS.index(b)], yg)
        up(msn.strip(0), t3)
        up(msn.strip(1), t2)
        down(men.strip(0))
        up(men.strip(1), t1)
        up(mdn.strip(0), t1)
        up(mdn.strip(1), t2)
        up(mdp.strip(0), t2)
        up(mdp.strip(1), t1)
        up(mep.strip(0), t1)
        down(mep.strip(1))
        up(msp.strip(0), t2)
        up(msp.strip(1), t3)
        hline(c, "Metal2", men.strip(1) - 0.2, mdn.strip(0) + 0.2, t1)   # pd
        hline(c, "Metal2", mdp.strip(1) - 0.2, mep.strip(0) + 0.2, t1)   # pu
        bpx = [msn.strip(1), mdn.strip(1), mdp.strip(0), msp.strip(0)]
        vin = [msn.strip(0), msp.strip(1)]
    hline(c, "Metal2", X_VIN - 0.2, max(vin) + 0.2, t3)                   # vin
    v2(c, X_VIN, t3)
    hline(c, "Metal2", min(bpx) - 0.2, X_VDD + 0.6, t2)                    # bp, on to the bus
    rect(c, "pSD", XP - 0.18, ab - 0.4, XP + 3.4 + 1.26, ab + w + 0.4)  # one implant over the PMOS
    return 3.0 + w, t2


# --- the break-before-make logic above the slices ----------------------------------------------------------
# One NMOS row under one PMOS row, each column a pair on one gate (like a standard cell): the NOR3 MR1..MR3
# (en = NOR(samp, sbn, sd)), MI4 (enb), MI2 and MI3 (the delay line, L 4 um), MI1 (sbn). Columns stand
# where the strip's lines come up: MR1's gate on the samp line, MI4's on the en line, MI1's on the sampb
# line. Gates join their pair on Metal1 through the gate channel between the rows, where Metal2 tracks
# carry samp, en, enb, sbn, sd and sd1; each inverter's two drains join on Metal1 across the channel.
LOGIC = [  # name, N x, N w, P w, L (N, P), the gate's net, drain nets (N, P)
    ("MR1", XN, 0.5, 1.0, (LN, LP), "samp", ("en", "r1")),
    ("MI4", XN + 1.7, 1.0, 2.0, (LN, LP), "en", ("enb", "enb")),
    ("MR2", XN + 3.4, 0.5, 1.0, (LN, LP), "sbn", ("en", "r2")),
    ("MR3", XN + 5.1, 0.5, 1.0, (LN, LP), "sd", ("en", "en")),
    ("MI2", XN + 6.8, 0.3, 0.3, (4.0, 4.0), "samp", ("sd1", "sd1")),
    ("MI1", X_SAMPB - 0.34 - LN / 2, 0.5, 0.5, (LN, LP), "sampb", ("sbn", "sbn")),
    ("MI3", 16.0, 0.3, 0.3, (4.0, 4.0), "sd1", ("sd", "sd"))]
CH = {"samp": 0, "en": 1, "enb": 2, "sbn": 3, "sd": 4, "sd1": 0}  # gate channel track of each net


def logic(c, y):
    """The logic from y (its substrate tap) up; returns its top."""
    yb1 = y + 0.75                      # Metal2 under the NMOS row: en (MR1N, MR2N to MR3N)
    yn = y + 1.25                       # NMOS Activ bottom
    yc = yn + 1.0 + 0.95                # gate channel's lowest track
    yp = yc + 4 * 0.55 + 0.9            # PMOS Activ bottom
    yt1 = yp + 2.0 + 0.4                # Metal2 over the PMOS row: r1, r2
    ynt = yt1 + 0.55                    # well tap
    x1 = LOGIC[-1][1] + 4.68 + 0.1
    tap(c, XN - 0.1, x1, y, "p")
    rect(c, "Metal1", X_VSS - 0.1, y + 0.02, XN, y + 0.28)
    stack(c, X_VSS, y + 0.15, 1, 3)
    tap(c, XN - 0.1, x1, ynt, "n")                     # it reaches past the VDDA line
    stack(c, X_VDD, ynt + 0.15, 1, 3)
    rect(c, "NWell", XN - 0.72, yp - 0.62, x1 + 0.62, ynt + 0.3 + 0.62)
    ych = lambda net: yc + 0.55 * CH[net]
    spans = {}                          # channel net -> xs on its track

    def on(net, x):
        spans.setdefault(net, []).append(x)

    b1 = []
    t1 = {"r1": [], "r2": []}
    for name, xn, wn, wp, (ln, lp), gnet, (dn, dp) in LOGIC:
        xp = xn + (ln - lp) / 2
        mn = Mos(c, "nmosHV", xn, yn, wn, ln)
        mp = Mos(c, "pmosHV", xp, yp, wp, lp)
        g = mn.gate(0)
        # the gate: pads at the NMOS's top and the PMOS's bottom, joined on Metal1
        mn.gate_contact(c, 0, "top")
        mp.gate_contact(c, 0, "bottom")
        rect(c, "Metal1", g - 0.08, yn + wn + 0.29, g + 0.08, yp - 0.29)
        if gnet == "sampb":
            stack(c, g, yn + wn + 0.42, 1, 3)             # the sampb line ends on MI1's gate
        else:
            via1(c, g, ych(gnet))
            on(gnet, g)
        # sources: NMOS down to the substrate tap, PMOS up to the well tap
        rect(c, "Metal1", mn.strip(0) - 0.08, y + 0.1, mn.strip(0) + 0.08, yn)
        if name in ("MR2", "MR3"):                       # series PMOS: r1, r2 on the track above
            rect(c, "Metal1", mp.strip(0) - 0.08, yp + wp, mp.strip(0) + 0.08, yt1)
            via1(c, mp.strip(0), yt1)
            t1["r1" if name == "MR2" else "r2"].append(mp.strip(0))
        else:
            rect(c, "Metal1", mp.strip(0) - 0.08, yp + wp, mp.strip(0) + 0.08, ynt + 0.2)
        dxn, dxp = mn.strip(1), mp.strip(1)
        if dn == dp:                                      # an inverter (or MR3): its drains joined
            rect(c, "Metal1", min(dxn, dxp) - 0.08, yn + wn, max(dxn, dxp) + 0.08, yp)
            if dn in CH:
                via1(c, dxn, ych(dn))
                on(dn, dxn)
        if dn == "en":
            rect(c, "Metal1", dxn - 0.08, yb1, dxn + 0.08, yn)
            via1(c, dxn, yb1)
            b1.append(dxn)
        if dp in ("r1", "r2") and dn != dp:
            rect(c, "Metal1", dxp - 0.08, yp + wp, dxp + 0.08, yt1)
            via1(c, dxp, yt1)
            t1[dp].append(dxp)
    hline(c, "Metal2", min(b1) - 0.2, max(b1) + 0.2, yb1)
    for net, xs in t1.items():
        hline(c, "Metal2", min(xs) - 0.2, max(xs) + 0.2, yt1)
    # the lines from the strip: samp and en end on their gates' tracks, enb on its track
    for net, xl in (("samp", X_SAMP), ("en", X_EN), ("enb", X_ENB)):
        v2t(c, xl, ych(net))
        on(net, xl)
    for net, xs in spans.items():
        hline(c, "Metal2", min(xs) - 0.2, max(xs) + 0.2, ych(net))
    rect(c, "pSD", LOGIC[0][1] - 0.18, yp - 0.4, x1 + 0.08, yp + 2.4)   # one implant over the PMOS row
    top = ynt + 0.3 + 0.62
    return top


GEOM = {}      # the DAC's figures that adc.py places by: lines at the bottom edge and the top


def dac(ly):
    """The DAC in the cell "adc_dac" (origin at its lower left); its pins are labels, the other lines that
    adc.py continues are in GEOM["adc_dac"]."""
    c = ly.create_cell("adc_dac")
    sw = tgate(ly, "adc_sw", 0.5, WTP, labels=False, gates_out=True)   # MTN 0.5/0.45, MTP WTP/0.4: top to vcm
    swg = GEOM_CMP["adc_sw"]
    swb = swg["block"]
    y_sw = 3.5                                            # the switch's lower edge
    ya_min = y_sw + swg["height"] + 0.3                   # the ring's Metal5 from here up
    y1 = lambda ya: ya + 0.6 + P + DR                     # the core's lower MIM edge over the ring's edge ya
    # the strip's slices from YS; the core's top track at most 1.39 over where it would be with the ring's
    # edge at YS (the bit lines under the left dummies stay under the logic's Metal2), YS chosen so that no
    # bit track comes within 0.55 of a slice's bp line on Metal3 (searched in 10 nm steps)
    xs_t = {b: X_BUS0 + X_BUS_PITCH * k for k, b in enumerate(BUS_ORDER)}   # the bit lines (Metal2)
    yA, YS = round(ya_min, 3), None
    for k in range(300):
        ys = round(yA + DR - 1.39 + 0.01 * k, 3)
        t2 = slice_heights(ys)
        rows = track_rows(y1(yA))
        if all(abs(ty - y) >= 0.55 for ty in t2.values() for tys in rows.values() for y in tys):
            YS = ys
            break
    if YS is None:
        raise RuntimeError("no height for the strip that keeps the bit tracks off the slices' lines")
    arr = Array(c, X1, y1(yA), JX)
    arr.draw()
    xt, yl = arr.top_exit()
    tracks = arr.tracks()

    # --- the strip: slices from YS, bit 5 at the bottom; the logic above ---------------------------------------
    y = YS
    t2 = {}
    for b in BITS:
        h, t2[b] = slice_(c, b, y)
        y += h
    nw_top = y - 1.85 - 0.5 + 0.62              # over the top slice's PMOS (w 0.5) by 0.62
    rect(c, "NWell", NW[0], YS - 0.62, NW[1], nw_top)
    y_logic = y + 0.1
    top = logic(c, y_logic)
    rect(c, "ThickGateOx", XN - 1.0, YS - 0.4, 21.2, top)

    # --- the bit lines: one Metal2 line a bottom-plate net under the left dummy column; the slice's bp track
    # (Metal2) up to Metal3 at X_UP and on to it; the bit's tracks under the core (Metal3) on to it -----------
    for b in BITS:
        net = bp(b)
        xl = xs_t[net]
        ys = [t2[b]]
        hline(c, "Metal2", X_VDD + 0.4, X_UP + 0.1, t2[b])
        via2(c, X_UP, t2[b])
        rect(c, "Metal3", X_UP, t2[b] - 0.1, xl, t2[b] + 0.1)
        via2(c, xl, t2[b])
        for ty, xr in tracks[net]:
            ys.append(ty)
            rect(c, "Metal3", xl - 0.15, ty - 0.1, xr + 0.1, ty + 0.1)
            via2(c, xl, ty)
        vline(c, "Metal2", xl, min(ys) - 0.15, max(ys) + 0.15, w=0.2)
    if max(ty for tr in tracks.values() for ty, _ in tr) + 0.15 > y_logic + 3.2 - 0.15 - 0.21:
        raise RuntimeError("a bit line reaches the logic's Metal2")

    # --- the strip's lines (Metal3) ----------------------------------------------------------------------------
    y_first_g = YS + 1.15 - 0.42
    ytop_logic_ch = lambda net: y_logic + 1.25 + 1.0 + 0.95 + 0.55 * CH[net]
    vline(c, "Metal3", X_VSS, 0.3, top, w=0.4)
    vline(c, "Metal3", X_VDD, 0.3, top, w=0.4)
    t3_5 = YS + 1.15 + SLICE_W["5"] + 1.5
    vline(c, "Metal3", X_VIN, t3_5 - 0.2, top)
    vline(c, "Metal3", X_SAMP, 0, ytop_logic_ch("samp") + 0.2)
    vline(c, "Metal3", X_EN, y_first_g - 0.2, ytop_logic_ch("en") + 0.2)
    vline(c, "Metal3", X_ENB, y_first_g - 0.2, ytop_logic_ch("enb") + 0.2)
    sampb_top = y_logic + 1.25 + 0.5 + 0.42
    vline(c, "Metal3", X_SAMPB, 0, sampb_top + 0.2)
    yb = YS
    for b in BITS[:-1]:
        vline(c, "Metal3", XB[BITS.index(b)], 0, yb + 1.15 - 0.42 + 0.2)
        yb += 3.0 + SLICE_W[b]

    # --- the top-plate switch, right of the top line: a (top) at its left edge, b (vcm) at its right -------------
    xs = xt + 1.6
    c.insert(pya.DCellInstArray(sw.cell_index(), pya.DTrans(xs, y_sw)))
    ya_sw = y_sw + swb.track_of[1]["a"]
    hline(c, "Metal2", xt - 0.15, xs + 0.3, ya_sw)
    via2(c, xt, ya_sw)
    x_b = xs + swg["width"] + 0.4                         # vcm up from the row of lines to b
    yb_sw = y_sw + swb.track_of[1]["b"]
    hline(c, "Metal2", xs + swg["width"] - 0.3, x_b + 0.15, yb_sw)
    via2(c, x_b, yb_sw)
    # the lines under the straps (Metal2): vcm, tsamp, tsampb, to their pins' lines at the left
    y_vcm, y_ts, y_tb = 0.75, 1.45, 2.15
    vline(c, "Metal3", x_b, y_vcm - 0.15, yb_sw + 0.15)
    via2(c, x_b, y_vcm)
    for name, x_pin, yh, x_from in (("vcm", X_VCM, y_vcm, x_b), ("tsamp", X_TS, y_ts, xs + 0.5),
                                    ("tsampb", X_TB, y_tb, xs + 3.6)):
        hline(c, "Metal2", x_pin - 0.15, x_from + 0.15, yh)
        via2(c, x_pin, yh)
        vline(c, "Metal3", x_pin, 0, yh + 0.15)
        label(c, "Metal3", name, x_pin, 0.15)
        if name != "vcm":
            vline(c, "Metal3", x_from, yh - 0.15, y_sw + 0.2)
            via2(c, x_from, yh)
    # top down to the bottom edge, vcm (to the comparator's inp) 2 um left of it, VSS lines beside both
    vline(c, "Metal3", xt, 0, yl)
    vline(c, "Metal3", xt - 2.0, 0, y_vcm + 0.15)
    via2(c, xt - 2.0, y_vcm)
    for xv in (xt - 3.0, xt - 1.0, xt + 1.0):
        vline(c, "Metal3", xv, 0, yA - 0.4)
        v3(c, xv, 2.6)
    # the switch's rails: VSS left to the line beside top, VDDA right and down to its strap
    yv_sw = y_sw + swb.track_of[0]["VSS"]
    hline(c, "Metal2", xt + 0.85, xs + 0.3, yv_sw)
    via2(c, xt + 1.0, yv_sw)
    yd_sw = y_sw + swb.track_of[2]["VDDA"]
    x_vd = x_b + 0.7
    hline(c, "Metal2", xs + swg["width"] - 0.3, x_vd + 0.15, yd_sw)
    via2(c, x_vd, yd_sw)
    vline(c, "Metal3", x_vd, 0.9, yd_sw + 0.15)
    v3(c, x_vd, 0.9)

    # --- supplies: VDDA and VSS straps (Metal4) along the bottom, the full width ---------------------------------
    rect(c, "Metal4", 0, 0.3, XR_CELL, 1.5)
    rect(c, "Metal4", 0, 2.0, XR_CELL, 3.2)
    v3(c, X_VSS, 2.6)
    v3(c, X_VDD, 0.9)
    # the shield (and with it the ring) down to the VSS strap on Metal4 from three of its lines
    for j in (1, 3, 5):
        g, w = arr.gap(j, arr.ux)
        rect(c, "Metal4", g - w / 2 - 0.2, 2.0, g + w / 2 + 0.2, arr.uy(0) + 0.5)

    # pins and lines for adc.py
    label(c, "Metal3", "vin", X_VIN, top - 0.15)
    label(c, "Metal3", "samp", X_SAMP, 0.15)
    label(c, "Metal3", "sampb", X_SAMPB, 0.15)
    for k, b in enumerate(BITS[:-1]):
        label(c, "Metal3", f"bb{b}", XB[k], 0.15)
    label(c, "Metal3", "top", xt, 0.15)
    label(c, "Metal4", "VDDA", 0.5, 0.9)
    label(c, "Metal4", "VSS", 0.5, 2.6)
    GEOM["adc_dac"] = {"top": (xt, 0.0), "inp": (xt - 2.0, 0.0), "vss": [xt - 3.0, xt - 1.0, xt + 1.0],
                       "x_vss": X_VSS, "x_vdd": X_VDD, "height": top, "strap_vdda": 0.9, "strap_vss": 2.6,
                       "yA": yA, "YS": YS}
    return c


def slice_heights(ys):
    """The bp track's height of each slice when the slices start at ys (as slice_ draws them)."""
    out, y = {}, ys
    for b in BITS:
        w = SLICE_W[b]
        out[b] = y + 1.15 + w + 0.95
        y += 3.0 + w
    return out


def track_rows(y1):
    """{net: [y of its tracks]} for an array whose core's lower MIM edge is at y1 (as Array.tracks)."""
    offsets = {4: {"2": 0.0, "1": 0.55, "0": 1.1, "3": -0.55}, 5: {"3": 0.0, "d": 0.55, "1": 1.1, "2": -0.55}}
    out = {}
    for i in range(1, 9):
        row = CORE[i - 1]
        for b in sorted(set(row)):
            off = offsets[i][b] if len(set(row)) > 1 else 0.0
            out.setdefault(bp(b), []).append(y1 + (i - 1) * P + U / 2 + off)
    return out
