# The 6-bit capacitive DAC of the SAR ADC (cells/sardac.sch) as one layout cell, "adc_dac", drawn with
# IHP's PCells: dac(ly) draws it in the layout ly and returns it.
#
# Floorplan (um, origin at the lower left):
#   left    the driver strip: one slice a bit, bit 5 at the bottom, then 4 .. 0 and the terminating unit d;
#           each slice holds the bit's sampling TG (bp to vin) and its tri-state driver (MEP MDP MDN MEN),
#           NMOS at the left, PMOS in one NWell at the right, the bb lines between them. Above the slices
#           the break-before-make logic (MI1..MI4, MR1..MR3) that makes en and enb from samp and sampb.
#           Vertical Metal3 lines carry samp, sampb, en, enb, vin and the six bb from the bottom edge.
#   middle  the bottom-plate bus: one vertical Metal3 line a bottom-plate net, between strip and array;
#           the slices reach it on Metal2, the array's exits on Metal4 (over the other lines) or, for the
#           two Metal3 tracks, on Metal2 under them.
#   array   10 x 10 cap_cmim units of 1.8 x 1.8 um at a pitch of 3.3 um: the 64 active units in the 8 x 8
#           core, a ring of 36 dummies around it (both plates on VSS). Core rows, bottom to top:
#               7  5 5 5 5 5 5 5 5
#               6  5 5 5 5 5 5 5 5
#               5  4 4 4 4 4 4 4 4
#               4  3 3 3 3 d 1 2 2
#               3  2 2 1 0 3 3 3 3
#               2  4 4 4 4 4 4 4 4
#               1  5 5 5 5 5 5 5 5
#               0  5 5 5 5 5 5 5 5
#           Each bit is point-symmetric about the core's centre (bit 0 and d the two units next to it), so
#           each bit's centroid is the centre. Each unit's Metal5 bottom plate drops on Via4 to Metal4
#           under itself; a bit's units join on Metal4 under its own plates, and where a group is cut off
#           from the left edge by other bits, on one track in the 0.3 um gap between two rows of plates
#           (Metal4 or, stacked under it, Metal3). Every bottom-plate net leaves the array at the left,
#           under the dummies' Metal5 (VSS).
#           The top plate is a TopMetal1 grid over the 64 units (straps 1.64 wide along every core row and
#           column); it leaves on the right only, at array row 7, from a TopVia2 (the two grid holes beside
#           it filled) on TopMetal2 over one dummy, and comes down to Metal3 at the top-plate switch
#           MTN/MTP beside the array.
#   pins    samp, sampb, bb5..bb0, vin and b5..b0 (unused inside: short stubs) on Metal3 at the bottom
#           edge, tsamp and tsampb on Metal2 there; top and vcm on Metal3 at the right edge, VSS lines on
#           Metal3 beside them; VDDA and VSS on Metal4 straps along the bottom, the full width.
#
# Checked so far: the kit's KLayout DRC decks (zero violations) and LVS against cells/sardac.sch's netlist
# (match; the 36 dummies drop out as shorted devices), both on this cell alone, and its Magic extraction.
# The extracted cell has not been simulated here.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, label, pcell, rect, via1  # noqa: E402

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


def tv1(c, x, y):
    """TopVia1 0.42 with Metal5 0.1 and TopMetal1 0.42 around it (TopMetal1 at its least width, 1.64)."""
    rect(c, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(c, "Metal5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    rect(c, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def tv2(c, x, y):
    """TopVia2 0.9 with 0.5 of TopMetal1 and TopMetal2 around it."""
    rect(c, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    rect(c, "TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    rect(c, "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def stack(c, x, y, lo, hi):
    """Vias from Metal<lo> up to Metal<hi> at one point (lo 1..4, hi 2..5)."""
    for k in range(lo, hi):
        if k == 1:
            via1(c, x, y)
            rect(c, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            (v2, v3, v4)[k - 2](c, x, y)


class Array:
    """The 10 x 10 units; x0, y0 is the MIM of the lower-left dummy."""

    def __init__(self, c, x0, y0):
        self.c, self.x0, self.y0 = c, x0, y0
        self.exits = {}     # net -> list of (layer, y, width) where its wires leave the array's left side
        self.left = x0 - 0.6            # Metal5 edge of the dummy column at the left

    def ux(self, j):
        return self.x0 + j * P

    def uy(self, i):
        return self.y0 + i * P

    def draw(self):
        c = self.c
        for i in range(N):
            for j in range(N):
                pcell(c, "cmim", self.ux(j), self.uy(i), w=f"{U:g}u", l=f"{U:g}u")
        self.dummies()
        self.top_grid()
        self.bottom_plates()

    # --- the dummy ring: Metal5 plates merged into one ring (VSS), a TopMetal1 pad on each dummy ----------
    def dummies(self):
        c, x0, y0 = self.c, self.x0, self.y0
        lo, hi = x0 - 0.6, x0 + 9 * P + U + 0.6
        blo, bhi = y0 - 0.6, y0 + 9 * P + U + 0.6
        for (a, b, cc, d) in ((lo, blo, hi, blo + 3.0), (lo, bhi - 3.0, hi, bhi),
                              (lo, blo, lo + 3.0, bhi), (hi - 3.0, blo, hi, bhi)):
            rect(c, "Metal5", a, b, cc, d)
        # TopMetal1: one pad a dummy, 1.64 wide, over its Vmim (0.42 around it) but pushed to the ring's
        # outer side, and on past the MIM's outer edge to a TopVia1 on the dummy's own Metal5 (grown by
        # 0.1 there): no TopMetal1 runs along the core, and each pad faces the top-plate grid over no more
        # than its own 1.64 um.
        for i in range(N):
            for j in range(N):
                if 1 <= i <= 8 and 1 <= j <= 8:
                    continue
                x, y = self.ux(j), self.uy(i)
                xa, xb = (x - 0.98, x + 1.53) if j == 0 else (x + 0.27, x + 2.78) if j == N - 1 else (x + 0.08, x + 1.72)
                ya, yb = (y - 0.98, y + 1.53) if i == 0 else (y + 0.27, y + 2.78) if i == N - 1 else (y + 0.08, y + 1.72)
                if j in (0, N - 1) and i not in (0, N - 1):
                    ya, yb = y + 0.08, y + 1.72
                if i in (0, N - 1) and j not in (0, N - 1):
                    xa, xb = x + 0.08, x + 1.72
                rect(c, "TopMetal1", xa, ya, xb, yb)
                # the TopVia1 beyond the MIM's outer edge (left/right column: in x; top/bottom row: in y)
                if j in (0, N - 1):
                    xv, yv = (x - 0.35, y + 0.9) if j == 0 else (x + U + 0.35, y + 0.9)
                    if i == 0:
                        yv = y + 0.9
                else:
                    xv, yv = (x + 0.9, y - 0.35) if i == 0 else (x + 0.9, y + U + 0.35)
                rect(c, "TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
                rect(c, "Metal5", xv - 0.31, yv - 0.31, xv + 0.31, yv + 0.31)

    # --- the top plate: TopMetal1 grid over the core ------------------------------------------------------
    def top_grid(self):
        c = self.c
        a, b = self.ux(1) + 0.08, self.ux(8) + 1.72
        for k in range(1, 9):
            rect(c, "TopMetal1", a, self.uy(k) + 0.08, b, self.uy(k) + 1.72)
            rect(c, "TopMetal1", self.ux(k) + 0.08, self.uy(1) + 0.08, self.ux(k) + 1.72, self.uy(8) + 1.72)

    def top_exit(self, i):
        """The top plate's way out at array row i: two grid holes filled beside unit (i, 8), a TopVia2 on
        it, TopMetal2 over the dummy (i, 9) to a TopVia2 outside; returns the outer via's centre."""
        c = self.c
        # the holes between columns 7 and 8 above and below row i, filled
        rect(c, "TopMetal1", self.ux(7) + 0.08, self.uy(i - 1) + 0.08, self.ux(8) + 1.72, self.uy(i + 1) + 1.72)
        xv, yv = self.ux(8) + 0.77, self.uy(i) + 0.9
        tv2(c, xv, yv)
        xo = self.ux(9) + 2.78 + 1.64 + 0.95   # 1.64 from the dummy pads beside it
        tv2(c, xo, yv)
        rect(c, "TopMetal2", xv - 1.0, yv - 1.0, xo + 1.0, yv + 1.0)
        return xo, yv

    # --- bottom plates --------------------------------------------------------------------------------------
    def bottom_plates(self):
        """Join each bit's plates on Metal4 (tracks as the comment at the top says) and record its exits."""
        c = self.c
        # Via4 under every active plate: 2 x 2 at its centre, on a Metal4 pad
        for i in range(1, 9):
            for j in range(1, 9):
                cx, cy = self.ux(j) + 0.9, self.uy(i) + 0.9
                for dx in (-0.3, 0.3):
                    for dy in (-0.3, 0.3):
                        v4(c, cx + dx, cy + dy)
        X = self.ux
        Y = self.uy
        # full rows of one bit: a Metal4 sheet under the plates of the block, and its exit to the left
        # (through under the dummy column at the left, to the bus)
        gap_in = 0.26        # inset of Metal4 under a plate from a gap that holds a Metal4 track
        blocks = [("5", 1, 2), ("4", 3, 3), ("4", 6, 6), ("5", 7, 8)]
        for b, i0, i1 in blocks:
            ya, yb = Y(i0) - 0.6, Y(i1) + 2.4
            if i0 == 3 or i0 == 6:  # b4 rows border gaps with tracks (row 3: gap 3-4; row 6: gap 5-6)
                ya, yb = (ya, yb - gap_in) if i0 == 3 else (ya + gap_in, yb)
            rect(c, "Metal4", X(1) - 0.6, ya + 0.1, X(8) + 2.4, yb - 0.1)
            ym = (Y(i0) + Y(i1)) / 2 + 0.9
            self.exit(bp(b), "Metal4", ym, 1.0)
        # the centre rows (array rows 4 and 5, core rows 3 and 4); gaps: g34 between array rows 3 and 4,
        # g45 between 4 and 5 (the centre), g56 between 5 and 6.
        g34, g45, g56 = Y(4) - 0.75, Y(5) - 0.75, Y(6) - 0.75
        # row 4: b2 (cols 1, 2) joined under itself, out at the left
        rect(c, "Metal4", X(1) - 0.6, Y(4) - 0.6 + gap_in, X(2) + 2.4 - 0.1, Y(4) + 2.4 - gap_in)
        self.exit("bp2", "Metal4", Y(4) + 0.9, 1.0)
        # row 5: b3 (cols 1..4) joined under itself, out at the left
        rect(c, "Metal4", X(1) - 0.6, Y(5) - 0.6 + gap_in, X(4) + 2.4 - 0.1, Y(5) + 2.4 - gap_in)
        self.exit("bp3", "Metal4", Y(5) + 0.9, 1.0)
        # row 4, cols 5..8 (b3): Metal4 under them, down into g34, a Metal4 track there to the left
        rect(c, "Metal4", X(5) - 0.5, Y(4) - 0.6 + gap_in, X(8) + 2.4 - 0.1, Y(4) + 2.4 - gap_in)
        self.track("bp3", "Metal4", g34, [(X(5) + 0.9, Y(4) + 0.9)])
        # row 4, col 3 (b1) and row 5, col 6 (b1): a Metal4 track in g45
        self.pad4(3, 4, gap_in)
        self.pad4(6, 5, gap_in)
        self.track("bp1", "Metal4", g45, [(X(3) + 0.9, Y(4) + 0.9), (X(6) + 0.9, Y(5) + 0.9)])
        # row 4, col 4 (b0): Metal3 track in g45, under the b1 track
        self.pad4(4, 4, gap_in)
        self.track("bp0", "Metal3", g45, [(X(4) + 0.9, Y(4) + 0.9)])
        # row 5, col 5 (d): Metal4 track in g56
        self.pad4(5, 5, gap_in)
        self.track("bpd", "Metal4", g56, [(X(5) + 0.9, Y(5) + 0.9)])
        # row 5, cols 7, 8 (b2): Metal3 track in g56, under the d track
        rect(c, "Metal4", X(7) - 0.5, Y(5) - 0.6 + gap_in, X(8) + 2.4 - 0.1, Y(5) + 2.4 - gap_in)
        self.track("bp2", "Metal3", g56, [(X(7) + 0.9, Y(5) + 0.9)])

    def pad4(self, j, i, gap_in):
        x, y = self.ux(j), self.uy(i)
        rect(self.c, "Metal4", x - 0.5, y - 0.6 + gap_in, x + 2.3, y + 2.4 - gap_in)

    def track(self, net, layer, ty, units):
        """A track 0.2 wide at ty, from the rightmost of the units (x, y of their centres) to the array's
        left side. A Metal4 track is reached by Metal4 stubs from the units' pads; a Metal3 track by a
        Via3 at the unit's centre and a Metal3 stub under its own plate."""
        c = self.c
        for x, y in units:
            if layer == "Metal3":
                v3(c, x, y)
            rect(c, layer, x - 0.1, min(y, ty), x + 0.1, max(y, ty))
        rect(c, layer, self.left - 0.5, ty - 0.1, max(x for x, _ in units) + 0.1, ty + 0.1)
        self.exits.setdefault(net, []).append((layer, ty, 0.2))

    def exit(self, net, layer, y, w):
        rect(self.c, layer, self.left - 0.5, y - w / 2, self.ux(1), y + w / 2)
        self.exits.setdefault(net, []).append((layer, y, w))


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


# --- the top-plate switch and the right edge ---------------------------------------------------------------
def switch(c, xo, yv, x_r):
    """MTN below and MTP above the top wire (Metal3 at yv) beside the array; vcm on Metal3 at yv - 2,
    VSS on Metal3 at yv + 1.1, yv - 1 and yv - 3 (beside both); tsamp, tsampb on Metal2 lines from the
    bottom edge, at the far side of the devices from the top wire's via; VSS and VDDA on Metal4 lines
    from the bottom straps. Returns the lines' x."""
    xd = xo + 2.0                              # the devices' Activ from xd
    mtn = Mos(c, "nmosHV", xd, yv - 3.6, 0.5, LN)    # MTN 0.5/0.45: top to vcm while tsamp
    mtp = Mos(c, "pmosHV", xd + 0.025, yv + 1.2, WTP, LP)   # MTP WTP/0.4: while tsampb is low
    ytp = yv + 1.2 + WTP                       # MTP's Activ top
    x_ts, x_tb = xd + 2.3, xd + 3.1            # tsamp, tsampb (Metal2)
    x_vs, x_vd = x_r - 1.5, x_r - 0.5          # VSS, VDDA (Metal4)
    s0, s1 = mtn.strip(0), mtn.strip(1)
    p0, p1 = mtp.strip(0), mtp.strip(1)
    # top: both s0 strips to a stack at yv; vcm: both s1 strips joined, a stack at yv - 2
    rect(c, "Metal1", s0 - 0.08, yv - 3.1, s0 + 0.08, yv)
    rect(c, "Metal1", p0 - 0.08, yv, p0 + 0.08, yv + 1.2)
    rect(c, "Metal1", min(s0, p0) - 0.08, yv - 0.15, max(s0, p0) + 0.08, yv + 0.15)
    stack(c, s0, yv, 1, 3)
    rect(c, "Metal1", s1 - 0.08, yv - 3.1, max(s1, p1) + 0.08, yv - 2.9)
    rect(c, "Metal1", s1 - 0.08, yv - 3.1, s1 + 0.08, yv - 2.0)
    rect(c, "Metal1", p1 - 0.08, yv - 2.0, p1 + 0.08, yv + 1.2)
    rect(c, "Metal1", min(s1, p1) - 0.08, yv - 2.15, max(s1, p1) + 0.08, yv - 1.85)
    stack(c, p1, yv - 2.0, 1, 3)
    hline(c, "Metal3", p1, x_r, yv - 2.0)                               # vcm to the right edge
    # gates: MTN's at its bottom to tsamp, MTP's at its top to tsampb
    mtn.gate_contact(c, 0, "bottom")
    gpad(c, mtn.gate(0), yv - 3.6 - 0.42)
    hline(c, "Metal2", mtn.gate(0) - 0.2, x_ts + 0.15, yv - 3.6 - 0.42)
    mtp.gate_contact(c, 0, "top")
    gpad(c, mtp.gate(0), ytp + 0.42)
    hline(c, "Metal2", mtp.gate(0) - 0.2, x_tb + 0.15, ytp + 0.42)
    vline(c, "Metal2", x_ts, 0, yv - 3.6 - 0.42 + 0.15)
    vline(c, "Metal2", x_tb, 0, ytp + 0.42 + 0.15)
    # taps: substrate under MTN, well over MTP, to the VSS and VDDA lines
    yps, ynt = yv - 3.6 - 1.15, ytp + 0.9
    tap(c, xd - 0.1, xd + 1.23, yps, "p")
    rect(c, "Metal1", xd + 1.23, yps + 0.02, x_vs + 0.2, yps + 0.28)
    stack(c, x_vs, yps + 0.15, 1, 4)
    tap(c, xd - 0.1, xd + 1.23, ynt, "n")
    rect(c, "Metal1", xd + 1.23, ynt + 0.02, x_vd + 0.2, ynt + 0.28)
    stack(c, x_vd, ynt + 0.15, 1, 4)
    rect(c, "NWell", xd - 0.72, yv + 1.2 - 0.62, xd + 1.85, ynt + 0.92)
    rect(c, "ThickGateOx", xd - 0.9, yps - 0.4, xd + 2.0, ynt + 1.0)
    # VSS beside top and vcm on Metal3, to the VSS line
    for ys in (yv + 1.1, yv - 1.0, yv - 3.0):
        hline(c, "Metal3", x_ts + 0.8 if ys != yv + 1.1 else x_tb + 0.6, x_r, ys)
        v3(c, x_vs, ys)
    return x_ts, x_tb, x_vs, x_vd


def dac(ly):
    c = ly.create_cell("adc_dac")
    x0, y0 = 23.5, 4.6
    arr = Array(c, x0, y0)
    arr.draw()
    xo, yv = arr.top_exit(7)
    # the top plate down from the outer TopVia2 to Metal3: TopVia1, Via4, Via3
    rect(c, "TopVia1", xo - 0.21, yv - 0.21, xo + 0.21, yv + 0.21)
    rect(c, "Metal5", xo - 0.4, yv - 0.4, xo + 0.4, yv + 0.4)
    v4(c, xo, yv)
    v3(c, xo, yv)
    x_r = xo + 7.5                              # the cell's right edge
    x_ts, x_tb, x_vs, x_vd = switch(c, xo, yv, x_r)
    hline(c, "Metal3", xo, x_r, yv)             # top to the right edge

    # the strip: slices from y 4.0, bit 5 at the bottom
    y = 4.0
    t2 = {}
    for b in BITS:
        h, t2[b] = slice_(c, b, y)
        y += h
    nw_top = y - 1.85 - 0.5 + 0.62              # over the top slice's PMOS (w 0.5) by 0.62
    rect(c, "NWell", NW[0], 4.0 - 0.62, NW[1], nw_top)
    y_logic = y + 0.1
    top = logic(c, y_logic)
    rect(c, "ThickGateOx", XN - 1.0, 3.6, 21.2, top)

    # the bottom-plate bus: one Metal3 line a net between strip and array
    xbus = {"d": 17.4, "0": 18.1, "1": 18.8, "2": 19.5, "3": 20.2, "4": 20.9, "5": 21.6}
    edge = arr.left - 0.5
    for b in BITS:
        net, xl = bp(b), xbus[b]
        ys = [t2[b]]
        hline(c, "Metal2", X_VDD + 0.4, xl + 0.2, t2[b])
        v2(c, xl, t2[b])
        for layer, ye, w in arr.exits[net]:
            ys.append(ye)
            if layer == "Metal4":
                hline(c, "Metal4", xl - 0.2, edge + 0.1, ye, w)
                v3(c, xl, ye)
            else:                               # Metal3 exit: under the other lines on Metal2
                v2(c, edge + 0.1, ye)
                hline(c, "Metal2", xl - 0.2, edge + 0.3, ye)
                v2(c, xl, ye)
        vline(c, "Metal3", xl, min(ys) - 0.2, max(ys) + 0.2)

    # the strip's lines (Metal3)
    y_first_g = 4.0 + 1.15 - 0.42
    ytop_logic_ch = lambda net: y_logic + 1.25 + 1.0 + 0.95 + 0.55 * CH[net]
    vline(c, "Metal3", X_VSS, 0.3, y_logic + 0.3, w=0.4)
    vline(c, "Metal3", X_VDD, 0.3, top - 0.62, w=0.4)
    vline(c, "Metal3", X_VIN, 0, t2["d"] + 0.55 + 0.2)
    vline(c, "Metal3", X_SAMP, 0, ytop_logic_ch("samp") + 0.2)
    vline(c, "Metal3", X_EN, y_first_g - 0.2, ytop_logic_ch("en") + 0.2)
    vline(c, "Metal3", X_ENB, y_first_g - 0.2, ytop_logic_ch("enb") + 0.2)
    sampb_top = y_logic + 1.25 + 0.5 + 0.42
    vline(c, "Metal3", X_SAMPB, 0, sampb_top + 0.2)
    yb = 4.0
    for b in BITS[:-1]:
        vline(c, "Metal3", XB[BITS.index(b)], 0, yb + 1.15 - 0.42 + 0.2)
        yb += 3.0 + SLICE_W[b]

    # supplies: VDDA and VSS straps (Metal4) along the bottom, the full width
    rect(c, "Metal4", 0, 0.3, x_r, 1.5)
    rect(c, "Metal4", 0, 2.0, x_r, 3.2)
    v3(c, X_VSS, 2.6)
    v3(c, X_VDD, 0.9)
    vline(c, "Metal4", x_vs, 2.0, yv + 1.3, w=0.6)
    # VDDA to the switch: under the VSS strap on Metal3, then up on Metal4
    v3(c, x_vd, 0.9)
    vline(c, "Metal3", x_vd, 0.9, 3.9)
    v3(c, x_vd, 3.9)
    vline(c, "Metal4", x_vd, 3.7, yv + 1.2 + WTP + 0.9 + 0.35, w=0.6)
    # the dummy ring's Metal5 to the VSS strap: Via4 under the bottom row, Metal4 down
    for j in (0, 3, 6, 9):
        xj = arr.ux(j) + 0.9
        for dx in (-0.3, 0.3):
            v4(c, xj + dx, y0 + 0.9)
        rect(c, "Metal4", xj - 0.5, 2.0, xj + 0.5, y0 + 1.1)

    # pins
    label(c, "Metal3", "vin", X_VIN, 0.15)
    label(c, "Metal3", "samp", X_SAMP, 0.15)
    label(c, "Metal3", "sampb", X_SAMPB, 0.15)
    for k, b in enumerate(BITS[:-1]):
        label(c, "Metal3", f"bb{b}", XB[k], 0.15)
    # b5 .. b0: not used inside (each driver needs only bb); short Metal3 pins at the bottom edge
    for k in range(6):
        xk = 17.4 + 0.7 * k
        vline(c, "Metal3", xk, 0, 1.0)
        label(c, "Metal3", f"b{5 - k}", xk, 0.15)
    label(c, "Metal2", "tsamp", x_ts, 0.15)
    label(c, "Metal2", "tsampb", x_tb, 0.15)
    label(c, "Metal3", "top", x_r - 0.2, yv)
    label(c, "Metal3", "vcm", x_r - 0.2, yv - 2.0)
    label(c, "Metal4", "VDDA", 0.5, 0.9)
    label(c, "Metal4", "VSS", 0.5, 2.6)
    return c
