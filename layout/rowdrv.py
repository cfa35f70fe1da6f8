# Draws the row driver (cells/rowdrv.sch) on the 50 um row pitch into build/gds/rowdrv.gds, cell "rowdrv".
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, label, new_layout, rect, via1, via2, write_gds  # noqa: E402

OUT = globals().get("out", "build/gds")
W, H = 10.0, 50.0   # the cell: one row pitch tall, its right edge on the first pixel site's left edge
PITCH = 0.6         # Metal2 track pitch: 0.3 wide, 0.3 apart
EDGE = 0.7          # a row's Activ edge to its channel's nearest track (gate pads reach 0.55 past the Activ)
BACK = 0.6          # a row's clean Activ edge to the nearest track of the channel behind it

# The pixel site's row lines (layout/tile.py), Metal2 across the whole width: the rails continue the site's,
# the outputs leave at the right edge onto the site's lines of the same name; sel and selb enter at the left.
RAILS = {"VDDA": (0.6, 1.2), "VSS": (1.8, 2.4)}
OUTS = {"selb_k": (3.6, 4.0), "rst_k": (5.2, 5.6), "cplb_k": (6.8, 7.2)}
PINS = {"sel": (4.4, 4.8), "selb": (6.0, 6.4)}
BUSES = ("VSS", "VDDA", "rst", "cplb", "fon")   # Metal3 through the full height: drivers stacked in y join them

# Four rows of one-finger hv devices, sizes as cells/rowdrv.sch. Each device's three terminals (s0, gate, s1)
# go the same way, to the channel on one side of its row, so that no channel is reached from both sides:
#   C0, N1 (down to C0), C1, N2 (down to C1), the well's edge, P1 (up to C2), C2, P2 (up to C3), C3.
# Metal3 columns join a net's tracks in different channels and carry the buses, pins and outputs.
ROWS = [
    ("n", "d", [("tap", "VSS"), ("MC2", 0.5, 0.45, ("VSS", "fon", "nx")), ("MC1", 1.0, 0.45, ("nx", "sel", "selb_k")),
                ("MA1", 0.5, 0.45, ("VSS", "rst", "rn")), ("MA2", 0.5, 0.45, ("rn", "selb", "VSS"))]),
    ("n", "d", [("tap", "VSS"), ("MA5", 0.5, 0.45, ("VSS", "rn", "rst_k")), ("MB1", 0.5, 0.45, ("VSS", "cplb", "cn")),
                ("MB2", 0.5, 0.45, ("cn", "selb", "VSS")), ("MB5", 0.5, 0.45, ("VSS", "cn", "cplb_k"))]),
    ("p", "u", [("tap", "VDDA"), ("MC3", 1.0, 0.4, ("VDDA", "sel", "selb_k")), ("MC4", 0.5, 0.4, ("selb_k", "fon", "VDDA")),
                ("MA3", 1.0, 0.4, ("VDDA", "selb", "ra")), ("MA4", 1.0, 0.4, ("ra", "rst", "rn"))]),
    ("p", "u", [("tap", "VDDA"), ("MA6", 1.0, 0.4, ("VDDA", "rn", "rst_k")), ("MB3", 1.0, 0.4, ("VDDA", "selb", "ca")),
                ("MB4", 1.0, 0.4, ("ca", "cplb", "cn")), ("MB6", 1.0, 0.4, ("VDDA", "cn", "cplb_k"))]),
]
X_TAP, X_DEV, DEV_PITCH = 0.8, 1.9, 1.8   # the tap's Activ (NW.e1: the well 0.62 round it, 0.18 inside the cell), devices 0.7 past it
# Metal3 columns, left to right. The full-height buses lie two columns apart, with short jumpers between
# them, since 32 rows of bus make the shared lines: side by side at 0.5 um, rst and fon coupled 4.2 fF a row.
COLUMNS = ["VSS", "sel", "rst", "selb", "rn", "fon", "cn", "cplb", "selb_k", "VDDA", "rst_k", "cplb_k"]
COL_X = {net: 0.55 + 0.8 * k for k, net in enumerate(COLUMNS)}
COL_W = {"VSS": 0.4, "VDDA": 0.4}           # the supplies a little wider; every other column 0.3


def terminals(row):
    """(net, x) of each terminal of a row, and its elements placed: (name, x, w, l, nets) or ('tap', x, net)."""
    kind, _, elements = row
    terms, placed = [], []
    x = X_DEV
    for e in elements:
        if e[0] == "tap":
            placed.append(("tap", X_TAP, e[1]))
            terms.append((e[1], X_TAP + 0.2))
            continue
        name, w, l, nets = e
        xs = (x + 0.15, x + 0.34 + l / 2, x + 0.53 + l)
        terms += list(zip(nets, xs))
        placed.append((name, x, w, l, nets))
        x += DEV_PITCH
    return terms, placed


def pack(spans):
    """Left-edge packing of the channel's nets onto tracks: drawn ranges 0.3 apart on one track."""
    tracks = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        for t in tracks:
            if all(lo > h + 0.3 or hi < l - 0.3 for l, h in (spans[m] for m in t)):
                t.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def rowdrv(ly):
    c = ly.create_cell("rowdrv")
    rows = [terminals(r) for r in ROWS]
    # row k reaches channel k: N1 down to C0, N2 down to C1, P1 up to C2, P2 up to C3
    spans = [dict() for _ in range(4)]
    for r, (terms, _) in enumerate(rows):
        for net, x in terms:
            s = spans[r].setdefault(net, [x, x])
            s[0], s[1] = min(s[0], x), max(s[1], x)
    for ch in spans:   # every net with a column reaches it on its track
        for net, s in ch.items():
            if net in COL_X:
                s[0], s[1] = min(s[0], COL_X[net]), max(s[1], COL_X[net])
    drawn = [{n: (lo - 0.2, hi + 0.2) for n, (lo, hi) in ch.items()} for ch in spans]
    tracks = [pack(d) for d in drawn]
    # heights, bottom up: C0, N1, C1, N2, the well's edge, P1, C2, P2, C3
    ty = [dict() for _ in range(4)]

    def channel(k, y):   # places channel k's tracks from y; returns its top track
        for t, nets in enumerate(tracks[k]):
            for n in nets:
                ty[k][n] = y + PITCH * t
        return y + PITCH * (len(tracks[k]) - 1)

    def height(r):       # a row's height: its tallest device or its tap
        return max([e[2] for e in rows[r][1] if e[0] != "tap"] + [0.8])

    row_y = [channel(0, 7.9) + EDGE]                             # C0 0.55 over cplb_k's line; N1 over it
    row_y.append(channel(1, row_y[0] + height(0) + BACK) + EDGE)  # C1 behind N1, reached by N2 above it
    row_y.append(row_y[1] + height(1) + 0.62 + 0.62 + 0.4)        # NW.d1 from N2, NW.c1 round P1, and room
    row_y.append(channel(2, row_y[2] + height(2) + EDGE) + BACK)  # C2, reached by P1; P2 over it
    channel(3, row_y[3] + height(3) + EDGE)                       # C3, reached by P2
    top = max(ty[3].values())
    assert top < H - 1.0, top

    # --- the devices and taps --------------------------------------------------------------------------
    def reach(k, net, x, y_from):
        t = ty[k][net]
        rect(c, "Metal1", x - 0.08, min(y_from, t), x + 0.08, max(y_from, t))
        via1(c, x, t)

    for r, ((kind, d, _), (_, placed)) in enumerate(zip(ROWS, rows)):
        k, y = r, row_y[r]
        devs = [e for e in placed if e[0] != "tap"]
        hmax = max(e[2] for e in devs)
        for e in placed:
            if e[0] == "tap":
                _, x, net = e
                ht = max(hmax, 0.8)
                rect(c, "Activ", x, y, x + 0.4, y + ht)
                if kind == "n":
                    rect(c, "pSD", x - 0.1, y - 0.1, x + 0.5, y + ht + 0.1)
                rect(c, "Metal1", x + 0.07, y, x + 0.33, y + ht)
                n_cont = int((ht - 0.16 - 0.24) / 0.36) + 1
                for i in range(n_cont):
                    cy = y + 0.2 + 0.08 + i * 0.36
                    rect(c, "Cont", x + 0.12, cy - 0.08, x + 0.28, cy + 0.08)
                reach(k, net, x + 0.2, y + ht if d == "u" else y)
                continue
            name, x, w, l, nets = e
            m = Mos(c, "nmosHV" if kind == "n" else "pmosHV", x, y, w, l)
            for i, (net, tx) in enumerate(zip(nets, (m.strip(0), m.gate(0), m.strip(1)))):
                if i == 1:
                    edge = m.gate_contact(c, 0, "top" if d == "u" else "bottom")
                else:
                    edge = y + w if d == "u" else y
                reach(k, net, tx, edge)
        x0, x1 = devs[0][1], devs[-1][1] + devs[-1][3] + 0.68
        if kind == "p":   # one pSD over the row's PMOS (not its tap)
            rect(c, "pSD", x0 - 0.18, y - 0.4, x1 + 0.18, y + hmax + 0.4)
    # one NWell over both PMOS rows and C2 between them
    ht2 = height(3)
    rect(c, "NWell", X_TAP - 0.62, row_y[2] - 0.62, W - 0.7, row_y[3] + ht2 + 0.62)
    rect(c, "ThickGateOx", 0.2, row_y[0] - 1.2, W - 0.3, row_y[3] + ht2 + 1.2)

    # --- tracks, rails, lines and columns --------------------------------------------------------------
    for k in range(4):
        for net, (lo, hi) in drawn[k].items():
            rect(c, "Metal2", lo, ty[k][net] - 0.15, hi, ty[k][net] + 0.15)
    for net, (y0, y1) in RAILS.items():
        rect(c, "Metal2", 0, y0, W, y1)
        label(c, "Metal2", net, 0.1, (y0 + y1) / 2)
    for net, (y0, y1) in OUTS.items():
        rect(c, "Metal2", COL_X[net] - 0.2, y0, W, y1)
        label(c, "Metal2", net, W - 0.1, (y0 + y1) / 2)
    for net, (y0, y1) in PINS.items():
        rect(c, "Metal2", 0, y0, COL_X[net] + 0.2, y1)
        label(c, "Metal2", net, 0.1, (y0 + y1) / 2)
    for net, x in COL_X.items():
        ys = [ty[k][net] for k in range(4) if net in ty[k]]
        if net in RAILS:   # two vias side by side onto the rail
            for dx in (-0.25, 0.25):
                via2(c, x + dx, sum(RAILS[net]) / 2)
        for yv in ys:
            via2(c, x, yv)
        if net in OUTS:
            ys.append(sum(OUTS[net]) / 2)
            via2(c, x, ys[-1])
        if net in PINS:
            ys.append(sum(PINS[net]) / 2)
            via2(c, x, ys[-1])
        hw = COL_W.get(net, 0.3) / 2
        if net in BUSES:
            rect(c, "Metal3", x - hw, 0, x + hw, H)
            label(c, "Metal3", net, x, H / 2)
        else:
            rect(c, "Metal3", x - hw, min(ys) - 0.15, x + hw, max(ys) + 0.15)
    return c


ly = new_layout()
width, height = write_gds(rowdrv(ly), OUT)
print(f"wrote {OUT}/rowdrv.gds ({width:g} x {height:g} um)")
