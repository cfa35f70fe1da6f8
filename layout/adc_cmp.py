import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, label, pcell, rect, um, via1, via2  # noqa: E402

PITCH = 0.6      # Metal2 track pitch: 0.3 wide, 0.3 apart
EDGE = 0.7       # a row's Activ edge to the nearest track's centre (gate pads reach 0.55 past the Activ)
GEOM = {}        # each cell's figures for the driver: size, axis, the Block (tracks and heights)
CLEAR = 0.37     # a terminal from above and one from below closer than this in x must not cross (a via pad
                 # beside a Metal1 line: 0.105 + 0.08 + 0.18 Metal1 space)


class Dev:
    """One single-finger hv MOS of a row: Activ's left edge at x, nets (s0, gate, s1), each going 'u' or 'd'."""

    def __init__(self, kind, x, w, l, nets, dirs, well="VDDA"):
        self.kind, self.x, self.w, self.l, self.nets, self.dirs, self.well = kind, x, w, l, nets, dirs, well

    def width(self):
        return self.l + 0.68

    def xs(self):  # x of s0, gate, s1
        return (self.x + 0.15, self.x + 0.34 + self.l / 2, self.x + 0.53 + self.l)

    def mirror(self, swap):
        """The same device mirrored about x = 0: s0 and s1 exchange places, nets as swap maps them."""
        n, d = [swap.get(v, v) for v in self.nets], self.dirs
        return Dev(self.kind, -self.x - self.width(), self.w, self.l, (n[2], n[1], n[0]), d[2] + d[1] + d[0], self.well)


class Tap:
    """A substrate ('p') or well ('n') tie 0.4 x 0.8 in a row, its Metal1 going 'u' or 'd' to its net."""

    def __init__(self, kind, x, net, dirs):
        self.kind, self.x, self.net, self.dirs, self.w = kind, x, net, dirs, 0.8

    def mirror(self, swap):
        return Tap(self.kind, -self.x - 0.4, self.net, self.dirs)


SIDES = {"gp": "gn", "inp": "inn", "x1": "x2", "o1": "o2"}
SIDES.update({v: k for k, v in SIDES.items()})


def sym(*elements, swap=None):
    """The elements and their mirror images about x = 0 (nets of one side mapped to the other's by swap)."""
    return list(elements) + [e.mirror(swap or {}) for e in elements]


class Block:
    """Rows of devices (bottom to top) and the channels between them (channel k lies under row k)."""

    def __init__(self, cell, rows, columns=(), extend=(), symmetric=None, order=None, pairs=None):
        self.cell, self.rows = cell, rows
        self.n_ch = len(rows) + 1
        # terminals: channel -> (net, x, side), side "b" for one that comes from the row below, "a" from above
        self.terms = [[] for _ in range(self.n_ch)]
        for r, (kind, elements) in enumerate(rows):
            for e in elements:
                if isinstance(e, Tap):
                    self.terms[r + (e.dirs == "u")].append((e.net, e.x + 0.2, "b" if e.dirs == "u" else "a"))
                    continue
                for net, x, d in zip(e.nets, e.xs(), e.dirs):
                    self.terms[r + (d == "u")].append((net, x, "b" if d == "u" else "a"))
        # columns (net, x, lo, hi): channels lo..hi, lo = -1 from the bottom edge, hi = n_ch to the top
        self.columns = list(columns)
        self.spans = [dict() for _ in range(self.n_ch)]
        for c in range(self.n_ch):
            for net, x, _ in self.terms[c]:
                self._add(c, net, x)
        for net, x, lo, hi in self.columns:
            for c in range(max(lo, 0), min(hi, self.n_ch - 1) + 1):
                if net in self.spans[c]:
                    self._add(c, net, x)
        for net, c, x in extend:        # a track drawn on to x (a pin at an edge)
            self._add(c, net, x)
        self.symmetric = symmetric or {}   # channel -> nets whose tracks are drawn symmetric about x = 0
        for c in range(self.n_ch):
            for net in self.spans[c]:
                if net in self.symmetric.get(c, ()):
                    lo, hi = self.spans[c][net]
                    a = max(-lo, hi)
                    self.spans[c][net] = [-a, a]
        for c, pairs in (pairs or {}).items():   # channel -> (a, b): a and b drawn over the same x range
            for a, b in pairs:
                lo = min(self.spans[c][a][0], self.spans[c][b][0])
                hi = max(self.spans[c][a][1], self.spans[c][b][1])
                self.spans[c][a], self.spans[c][b] = [lo, hi], [lo, hi]
        self.order = order or {}
        self.tracks = [self._assign(c) for c in range(self.n_ch)]

    def _add(self, c, net, x):
        s = self.spans[c].setdefault(net, [x, x])
        s[0], s[1] = min(s[0], x), max(s[1], x)

    def _assign(self, c):
        """Constrained left edge: a net reached from below at x goes under one reached from above near x."""
        below = {n: set() for n in self.spans[c]}   # net -> nets that must lie under it
        for n1, x1, s1 in self.terms[c]:
            for n2, x2, s2 in self.terms[c]:
                if s1 == "b" and s2 == "a" and n1 != n2 and abs(x1 - x2) < CLEAR:
                    below[n2].add(n1)
        tracks, placed = [], set()
        # the preferred order first, bottom up: each entry a track of its own (a net, or a tuple of nets)
        for group in self.order.get(c, []):
            group = [group] if isinstance(group, str) else list(group)
            for n in group:
                if not below[n] <= placed:
                    raise RuntimeError(f"channel {c}: {n} must lie over {sorted(below[n] - placed)}")
            tracks.append(group)
            placed |= set(group)
        # then each net, those under it first, on the lowest track over them where it is 0.3 clear of the
        # others as drawn, and under any placed net that must lie over it
        where = {n: k for k, t in enumerate(tracks) for n in t}
        left = set(self.spans[c]) - placed
        while left:
            ready = sorted((n for n in left if below[n] <= placed), key=lambda n: self.spans[c][n][0])
            if not ready:
                raise RuntimeError(f"channel {c}: crossing terminals {sorted(left)}")
            n = ready[0]
            k0 = max((where[m] + 1 for m in below[n]), default=0)
            k1 = min((where[m] for m in where if n in below[m]), default=len(tracks) + 1)
            lo, hi = self._drawn(c, n)
            for k in range(k0, k1):
                if k == len(tracks):
                    tracks.append([])
                if all(lo > h + 0.3 or hi < l - 0.3 for l, h in (self._drawn(c, m) for m in tracks[k])):
                    break
            else:
                raise RuntimeError(f"channel {c}: no track for {n}")
            tracks[k].append(n)
            where[n] = k
            placed.add(n)
            left.discard(n)
        return tracks

    def _drawn(self, c, net):
        """The x range of a net's track as drawn: 0.2 past its end vias, at least 0.6 long."""
        lo, hi = self.spans[c][net]
        return min(lo, hi - 0.2) - 0.2, max(hi, lo + 0.2) + 0.2

    def place(self, y0=0.6):
        """Heights of the channels and rows from y0 up; returns the top."""
        y = y0
        self.ch_y, self.row_y = [], []
        for c in range(self.n_ch):
            n = max(len(self.tracks[c]), 1)
            self.ch_y.append([y + PITCH / 2 + PITCH * k for k in range(n)])
            y += PITCH * n
            if c < len(self.rows):
                y += EDGE
                self.row_y.append(y)
                hmax = max(e.w for e in self.rows[c][1])
                y += hmax + EDGE
        self.top = y + 0.3
        self.track_of = [{n: self.ch_y[c][k] for k, t in enumerate(self.tracks[c]) for n in t}
                         for c in range(self.n_ch)]
        return self.top

    def draw(self):
        cell = self.cell
        self.vias = {}
        for r, (kind, elements) in enumerate(self.rows):
            y = self.row_y[r]
            for e in elements:
                if isinstance(e, Tap):
                    self._tap(e, r, y)
                else:
                    self._dev(e, r, y)
            self._implants(kind, elements, y)
        for c in range(self.n_ch):
            for net in self.spans[c]:
                ty = self.track_of[c][net]
                lo, hi = self._drawn(c, net)
                rect(cell, "Metal2", lo, ty - 0.15, hi, ty + 0.15)
        for net, x, lo, hi in self.columns:
            ys = [self.track_of[c][net] for c in range(max(lo, 0), min(hi, self.n_ch - 1) + 1)
                  if net in self.track_of[c]]
            for ty in ys:
                via2(cell, x, ty)
            # from the bottom edge or the lowest track, to the top edge, the highest track, or (a net with no
            # track in its last channel, such as a shield) that channel's top
            y_lo = 0 if lo < 0 else min(ys) - 0.15
            if hi >= self.n_ch:
                y_hi = self.top
            elif net in self.track_of[hi]:
                y_hi = max(ys) + 0.15
            else:
                y_hi = self.ch_y[hi][-1] + PITCH / 2
            rect(cell, "Metal3", x - 0.15, y_lo, x + 0.15, y_hi)

    def _reach(self, net, x, r, d, y_from):
        c = r + (d == "u")
        ty = self.track_of[c][net]
        rect(self.cell, "Metal1", x - 0.08, min(y_from, ty), x + 0.08, max(y_from, ty))
        # one via for terminals of a net that meet its track less than 0.45 apart (from above and below)
        near = [v for v in self.vias.setdefault((c, net), []) if abs(v - x) < 0.45]
        if near:
            rect(self.cell, "Metal1", min(x, near[0]) - 0.08, ty - 0.145, max(x, near[0]) + 0.08, ty + 0.145)
            return
        self.vias[(c, net)].append(x)
        via1(self.cell, x, ty)

    def _dev(self, e, r, y):
        m = Mos(self.cell, "nmosHV" if e.kind == "n" else "pmosHV", e.x, y, e.w, e.l)
        xs = e.xs()
        for k, (net, x, d) in enumerate(zip(e.nets, xs, e.dirs)):
            if k == 1:
                edge = m.gate_contact(self.cell, 0, "top" if d == "u" else "bottom")
            else:
                edge = y + e.w if d == "u" else y
            self._reach(net, x, r, d, edge)

    def _tap(self, e, r, y):
        c = self.cell
        rect(c, "Activ", e.x, y, e.x + 0.4, y + e.w)
        if e.kind == "p":
            rect(c, "pSD", e.x - 0.1, y - 0.1, e.x + 0.5, y + e.w + 0.1)
        rect(c, "Metal1", e.x + 0.07, y, e.x + 0.33, y + e.w)
        for k in range(2):
            cy = y + 0.2 + 0.4 * k
            rect(c, "Cont", e.x + 0.12, cy - 0.08, e.x + 0.28, cy + 0.08)
        self._reach(e.net, e.x + 0.2, r, e.dirs, y + e.w if e.dirs == "u" else y)

    def _implants(self, kind, elements, y):
        if kind != "p":
            return
        # one pSD over each run of PMOS between ties; one NWell over each run of one well's net
        devs = sorted(elements, key=lambda e: e.x)
        run = []
        for e in devs + [None]:
            if isinstance(e, Dev):
                run.append(e)
                continue
            if run:
                rect(self.cell, "pSD", run[0].x - 0.18, y - 0.4, run[-1].x + run[-1].width() + 0.18,
                     y + max(d.w for d in run) + 0.4)
            run = []
        groups = []
        for e in devs:
            well = e.well if isinstance(e, Dev) else e.net
            x1 = e.x + (e.width() if isinstance(e, Dev) else 0.4)
            if groups and groups[-1][0] == well:
                groups[-1][2] = x1
            else:
                groups.append([well, e.x, x1])
        hmax = max(e.w for e in elements)
        for well, x0, x1 in groups:
            rect(self.cell, "NWell", x0 - 0.62, y - 0.62, x1 + 0.62, y + hmax + 0.62)


def _cap(cell, xm, ym, side, x_stack, vss_x, vss_y):
    """A cap_cmim with its MIM's lower left at (xm, ym); its top plate (TopMetal1) out to a via stack down to
    Metal3 at x_stack; its Metal5 bottom plate down to Metal3 (VSS) at (vss_x, vss_y)."""
    pcell(cell, "cmim", xm, ym, w=f"{side:g}u", l=f"{side:g}u")
    cy = ym + side / 2
    pcell(cell, "via_stack", x_stack, cy, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    x0, x1 = (xm + side / 2, x_stack) if x_stack > xm else (x_stack, xm + side / 2)
    rect(cell, "TopMetal1", x0, cy - 0.82, x1, cy + 0.82)
    pcell(cell, "via_stack", vss_x, vss_y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    return cy


def comparator(ly):
    local = ly.create_cell("adc_cmp_frame")
    N, P = "n", "p"
    # --- rows, own frame (x = 0 the axis); sizes as cells/comparator.sch ---------------------------------
    # R1 NMOS and R2 PMOS: the isolation gates (each N under its P, source on inn | inp next to the axis,
    # drain on gn | gp), then the switch control and the clock chain, each N under its P so that shared nets
    # meet in C1; the logic starts 1.2 um past gp's column, the SR latch 2.5 um past x1's.
    # (their gates leave away from C1: swon down into C0, swonb up into C2, so that no gate line runs beside
    # the inputs' strips, and the top plate's way in meets swon and swonb only where it crosses C0)
    r1 = sym(Dev(N, 0.85, 0.5, 0.45, ("inp", "swon", "gp"), "udu"), swap=SIDES) + [Tap("p", -0.2, "VSS", "d")]
    r2 = sym(Dev(P, 0.85, 0.5, 0.4, ("inp", "swonb", "gp"), "dud"), swap=SIDES) + [Tap("n", -0.2, "VDDA", "u")]
    logic = [  # x, (N w l nets dirs), (P w l nets dirs)
        (7.2, (0.5, 0.45, ("VSS", "swon", "swonb"), "duu"), (1.0, 0.4, ("VDDA", "swon", "swonb"), "udd")),  # MI5
        (9.0, (0.5, 0.45, ("swon", "cke", "VSS"), "uud"), (1.0, 0.4, ("swon", "cke", "r1"), "ddd")),      # MRN2/MRP2
        (10.8, (0.5, 0.45, ("VSS", "clk", "swon"), "duu"), (1.0, 0.4, ("r1", "clk", "VDDA"), "ddu")),     # MRN1/MRP1
        (12.6, (1.0, 0.45, ("VSS", "c3", "cke"), "duu"), (2.0, 0.4, ("VDDA", "c3", "cke"), "udd")),          # MI4
        (14.4, (0.3, 1.0, ("VSS", "c2", "c3"), "duu"), (0.3, 1.0, ("VDDA", "c2", "c3"), "udd")),             # MI3
        (16.7, (0.3, 1.0, ("VSS", "c1", "c2"), "duu"), (0.3, 1.0, ("VDDA", "c1", "c2"), "udd")),             # MI2
        (19.0, (0.3, 1.0, ("VSS", "clk", "c1"), "duu"), (0.3, 1.0, ("VDDA", "clk", "c1"), "udd")),           # MI1
    ]
    for x, n, p in logic:
        r1.append(Dev(N, x, *n))
        r2.append(Dev(P, x, *p))
    r1.append(Tap("p", 21.3, "VSS", "d"))
    r2.append(Tap("n", 21.3, "VDDA", "u"))
    # R3: the tail on the axis, ties either side
    r3 = [Dev(N, -0.565, 1.0, 0.45, ("cs", "cke", "VSS"), "udd")] + sym(Tap("p", 1.8, "VSS", "d"))
    # R4: D A B | B A D, 1/1 pieces at a 2.3 um pitch; A = M1 (drain x1 inward), B = M2 (drain x2 outward),
    # so that x1's strips face x2's; sources on cs; the dummies' terminals all on VSS
    r4 = sym(Dev(N, 1.15 - 0.84, 1.0, 1.0, ("cs", "gn", "x2"), "ddu"),
             Dev(N, 3.45 - 0.84, 1.0, 1.0, ("x1", "gp", "cs"), "udd"),
             Dev(N, 5.75 - 0.84, 1.0, 1.0, ("VSS", "VSS", "VSS"), "ddd"),
             Tap("p", 7.2, "VSS", "d"))
    # R5: the NMOS latch M3 (x1 | o1, gate o2) and its mirror M4; the SR latch's NMOS and MNO
    r5 = sym(Dev(N, 1.2, 1.0, 0.45, ("x1", "o2", "o1"), "duu"), swap=SIDES) + [Tap("p", -0.2, "VSS", "d")]
    # R6: M5 (VDDA | o1, gate o2), M7 (o1 | VDDA, gate cke), M9 (VDDA | x1, gate cke) and their mirrors
    # (M5 at 1.25: its drain over M3's drain, its gate 0.39 from M3's drain, clear of it)
    r6 = sym(Dev(P, 1.25, 1.0, 0.4, ("VDDA", "o2", "o1"), "udd"), Dev(P, 3.0, 0.5, 0.4, ("o1", "cke", "VDDA"), "duu"),
             Dev(P, 4.8, 0.5, 0.4, ("VDDA", "cke", "x1"), "uud"), swap=SIDES) + [Tap("n", -0.2, "VDDA", "u")]
    sr = [  # x, N, P: the SR latch (MN1a/MP1a, MN1b/MP1b, MN2b/MP2b, MN2a/MP2a)
        (8.2, (1.0, 0.45, ("VSS", "o1", "n1"), "duu"), (0.5, 0.4, ("VDDA", "o1", "q"), "udd")),
        (10.0, (1.0, 0.45, ("n1", "qb", "q"), "uuu"), (0.5, 0.4, ("q", "qb", "VDDA"), "ddu")),
        (11.8, (1.0, 0.45, ("qb", "q", "n2"), "uuu"), (0.5, 0.4, ("VDDA", "q", "qb"), "udd")),
        (13.6, (1.0, 0.45, ("n2", "o2", "VSS"), "uud"), (0.5, 0.4, ("qb", "o2", "VDDA"), "ddu")),
    ]
    for x, n, p in sr:
        r5.append(Dev(N, x, *n))
        r6.append(Dev(P, x, *p))
    r6.append(Tap("n", 15.4, "VDDA", "u"))
    # the output inverter on VDDL: MPO in a well of its own, 2.7 um from the VDDA well
    r5 += [Dev(N, 19.0, 1.0, 0.45, ("VSS", "qb", "out"), "duu"), Tap("p", 20.8, "VSS", "d")]
    r6 += [Dev(P, 19.0, 2.0, 0.4, ("VDDL", "qb", "out"), "udd", well="VDDL"), Tap("n", 20.8, "VDDL", "u")]
    rows = [(N, r1), (P, r2), (N, r3), (N, r4), (N, r5), (P, r6)]

    XL, XR = -9.4, 23.6
    power = [("VSS", -8.5), ("VDDA", -9.1), ("VSS", 22.1), ("VDDA", 22.7), ("VDDL", 23.3)]
    columns = [(net, x, -1, 7) for net, x in power]
    # inn and inp 2 um apart (as the DAC's top and vcm), VSS beside each on both sides
    columns += [("inn", -1.0, -1, 1), ("inp", 1.0, -1, 1)]
    columns += [("VSS", x, -1, 1) for x in (-2.0, 0.0, 2.0)]
    columns += [("gn", -5.95, 1, 3), ("gp", 5.95, 1, 3)]
    columns += [("x2", -5.73, 4, 5), ("x1", 5.73, 4, 5)]
    columns += [("cke", 16.2, 1, 6)]
    columns += [("VSS", -2.7, 2, 2), ("VSS", 2.7, 2, 2)]                    # the caps' bottom plates
    # C3 holds gp, cs and gn between VSS tracks, C4 x1 and x2, C5 o1 and o2 (drawn over the same x range).
    # "VSS:b" .. "VSS:e" are further VSS tracks, joined at the power columns.
    shields = [("VSS:b", 3), ("VSS:c", 4), ("VSS:d", 5), ("VSS:e", 5)]
    columns += [(sh, x, c, c) for sh, c in shields for net, x in power if net == "VSS"]
    extend = [("clk", 1, XR - 0.2), ("out", 5, XR - 0.2)]
    extend += [(sh, c, x) for sh, c in shields for net, x in power if net == "VSS"]
    # swon and swonb run beside gn's track in C1 as they run beside gp's (to x = 6.6 on the right for the
    # logic); cke to the tail crosses under gn's column as it crosses under gp's
    extend += [("swon", 1, -6.6), ("swonb", 1, -6.6), ("cke", 2, -7.5)]
    # the isolation gates' swon (C0) and swonb (C2) tracks, over the same x range as in C1, joined to C1 by
    # a column each past gp's and past gn's (gn and gp see the same)
    columns += [("swon", 6.6, 0, 1), ("swonb", 7.0, 1, 2), ("swon", -6.6, 0, 1), ("swonb", -7.0, 1, 2)]
    extend += [("swon", 0, -6.6), ("swon", 0, 6.6), ("swonb", 2, -7.0), ("swonb", 2, 7.0)]
    # o1 and o2 run on to the left past x2's column, as they run past x1's on the way to the SR latch
    extend += [("o1", 5, -6.3)]
    b = Block(local, rows, columns, extend, symmetric={3: ("gp", "gn", "cs"), 4: ("x1", "x2")},
              order={1: ["swon", "swonb", ("gn", "gp"), ("inn", "inp")], 3: ["VSS:b", "gp", "cs", "gn", "VSS"],
                     4: ["VSS:c", "x1", "x2", "VSS"], 5: ["VSS:d", "o1", "o2", "VSS:e", ("x1", "x2")]},
              pairs={5: [("o1", "o2")]})
    top = b.place()
    b.draw()
    # the hold capacitors over R2..R3, mirrored about the axis; MIM 3.6 x 3.6 from x 0.9 (Metal5 0.3 .. 5.1)
    ycap = b.track_of[2]["VSS"] - 1.8
    for s in (1, -1):
        xm = 0.9 if s > 0 else -4.5
        _cap(local, xm, ycap, 3.6, 5.95 * s, 2.7 * s, b.track_of[2]["VSS"])
    # R2's well carried on to the left under gn's column, as it lies under gp's on the right
    h2 = max(e.w for e in r2)
    rect(local, "NWell", -7.6, b.row_y[1] - 0.62, -2.0, b.row_y[1] + h2 + 0.62)
    rect(local, "ThickGateOx", XL + 0.3, b.row_y[0] - 1.0, XR - 0.3, b.row_y[5] + 3.0)
    # labels in the own frame: inputs at the bottom edge, clk and out at the right edge, power on its columns
    label(local, "Metal3", "inn", -1.0, 0.2)
    label(local, "Metal3", "inp", 1.0, 0.2)
    label(local, "Metal2", "clk", XR - 0.1, b.track_of[1]["clk"])
    label(local, "Metal2", "out", XR - 0.1, b.track_of[5]["out"])
    for net, x in power:
        label(local, "Metal3", net, x, top / 2)
    # --- into the cell, a quarter turn clockwise: own (x, y) -> cell (y, XR - x) ---------------------------
    cell = ly.create_cell("adc_cmp")
    cell.insert(pya.CellInstArray(local.cell_index(), pya.Trans(3, False, 0, um(XR))))
    cell.flatten(1, True)
    GEOM["adc_cmp"] = {"axis_y": XR, "width": top, "height": XR - XL, "block": b}
    return cell


def colmux(ly):
    """The column mux (cells/colmux.sch): MN1 1/0.45 under MP1 3/0.4, see tgate."""
    return tgate(ly, "adc_mux", 1.0, 3.0)


def tgate(ly, name, wn, wp, labels=True, gates_out=False):
    """A transmission gate: an NMOS wn/0.45 under a PMOS wp/0.4 between a (left edge) and b (right edge); the
    gates en (NMOS) and enb (PMOS) leave at the bottom edge on Metal3; VSS (bottom) and VDDA (top) Metal2 rails
    across. The mux is one (colmux), the DAC's top-plate switch another (labels=False: its nets are named
    where it is placed). gates_out: the gates leave away from the a and b tracks (NMOS down, PMOS up), so
    that no gate line runs beside a's strips (the top-plate switch: its top gains no kick from its gates'
    lines besides the devices' own)."""
    cell = ly.create_cell(name)
    N, P = "n", "p"
    r1 = [Dev(N, 1.0, wn, 0.45, ("a", "en", "b"), "udu" if gates_out else "uuu"), Tap("p", 2.8, "VSS", "d")]
    r2 = [Dev(P, 1.0, wp, 0.4, ("a", "enb", "b"), "dud" if gates_out else "ddd"), Tap("n", 2.8, "VDDA", "u")]
    XL, XR = 0.0, 4.2
    columns = [("en", 0.5, -1, 0 if gates_out else 1), ("enb", 3.6, -1, 2 if gates_out else 1)]
    extend = [("a", 1, XL + 0.2), ("b", 1, XR - 0.2), ("VSS", 0, XL + 0.2), ("VSS", 0, XR - 0.2),
              ("VDDA", 2, XL + 0.2), ("VDDA", 2, XR - 0.2)]
    b = Block(cell, [(N, r1), (P, r2)], columns, extend)
    top = b.place(y0=0.5)
    b.draw()
    rect(cell, "ThickGateOx", 0.2, b.row_y[0] - 1.0, XR - 0.2, b.row_y[1] + wp + 0.7)
    if labels:
        for net, c, x in (("a", 1, 0.1), ("b", 1, XR - 0.1), ("VSS", 0, 0.1), ("VDDA", 2, 0.1)):
            label(cell, "Metal2", net, x, b.track_of[c][net])
        label(cell, "Metal3", "en", 0.5, 0.2)
        label(cell, "Metal3", "enb", 3.6, 0.2)
    GEOM[name] = {"width": XR, "height": top, "block": b}
    return cell
