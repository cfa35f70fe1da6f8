# Draws the pixel site and the 2x2 tile of the sensor array with IHP's PCells, and writes
# build/gds/pixel_site.gds and build/gds/tile.gds (the folder is the `out` variable, -rd out=...).
# Run by `make layout`: klayout -zz -r layout/tile.py, with KLAYOUT_PATH at the kit's klayout folder.
#
# pixel_site, one 50 x 50 um pitch (um, origin at the lower left):
#   y 0..10   the gap between plate rows: row lines rst, cplb, selb and the VDDA/VSS rails (Metal2,
#             left to right, so that sites abut into a row); only gate stubs (Metal1) cross to them.
#   x 40..50  the gap between plate columns: the column buses, bottom to top: col and fb (Metal3) next to
#             the plate, vbp (Metal3), VDDA (Metal3) under VSS (Metal4) at the far side.
#   x 0..40, y 10..50: the sense plate (TopMetal2, net sns) over everything below it, which keeps to
#   its right half, next to the column buses:
#     G1  NMOS, substrate-tap ring: the pixel's MN2 (cpl to VSS), MN1 (reset), the follower's MN3.
#     G2  PMOS in one well: the pixel's MP1, the power gate MPG, the follower's input pair with
#         dummies (D A B A D, B with a shared drain) next to the buses, in a well-tap ring; above them,
#         in a wider ring joined to it, the two tail units lying along x, one 20 um finger each.
#     G3  NMOS, substrate-tap ring: the follower's mirror in two cross-coupled rows (D B A over D A B),
#         the two rows' dummies one finger across both.
#   Magic extracts each gate region as a device of its own (a PCell of two fingers gives two), so every
#   device is one finger where its matching allows: the site extracts as 18 MOS, which the column's
#   benches simulate in each of their 32 rows.
#     Cs  cap_cmim; its Metal5 bottom plate (net cpl) is the coupling plate, the MIM plus its enclosure
#         and one via tab; its top plate joins the sense plate through a TopVia2.
#   Devices' terminals go up or down on Metal1 to Metal2 tracks of their group's channel; Metal3 crosses
#   between channels and carries the buses. col and fb reach their buses on short tracks that no inner
#   node of the follower runs beside; the sense node has no track at all.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Channel, Mos, drop, label, new_layout, pcell, rect, ring, um, via1, via2, write_gds  # noqa: E402

CS_SIDE = 3.32  # cap_cmim side (um), sized for k = Cs/(Cs+Cp) = 0.49; the same as cells/pixel.sch's cmim
OUT = globals().get("out", "build/gds")

ly = new_layout()


def pixel_site():
    c = ly.create_cell("pixel_site")
    # --- the gap between plate rows: rails and row lines, Metal2 across the whole pitch -----------------
    rows = {"VDDA": (0.6, 1.2), "VSS": (1.8, 2.4), "selb": (3.6, 4.0), "rst": (5.2, 5.6), "cplb": (6.8, 7.2)}
    for net, (y0, y1) in rows.items():
        rect(c, "Metal2", 0, y0, 50, y1)
    for net in ("rst", "cplb", "selb"):
        label(c, "Metal2", net, 0.5, sum(rows[net]) / 2)
    # --- the column buses, from bottom to top -------------------------------------------------------------
    # col and fb side by side next to the plate, where the follower's tracks reach them soonest (they are
    # one net in the column, so their coupling costs nothing); the rails at the far side, 6 um away:
    # VDDA on Metal3 under VSS on Metal4 (a supply decoupling cap for free), vbp beside them under VSS.
    # A wire's fringe that no neighbour takes goes to the substrate, so only length and width count.
    buses = {"col": (40.6, 41.0), "fb": (41.25, 41.65), "vbp": (47.6, 47.9), "VDDA": (48.5, 49.3)}
    bx = {net: (a + b) / 2 for net, (a, b) in buses.items()}
    for net, (x0, x1) in buses.items():
        rect(c, "Metal3", x0, 0, x1, 50)
        label(c, "Metal3", net, (x0 + x1) / 2, 49.5)
    rect(c, "Metal4", 47.3, 0, 49.3, 50)
    label(c, "Metal4", "VSS", 48.9, 49.5)
    for dx in (-0.3, 0.3):
        via2(c, bx["VDDA"] + dx, sum(rows["VDDA"]) / 2)
    # VSS: down to the VSS row line through a via stack beside vbp
    yv = sum(rows["VSS"]) / 2
    pcell(c, "via_stack", 46.95, yv, b_layer="Metal2", t_layer="Metal4", vn_columns=2, vn_rows=2)

    def stub(x, y_from, net):  # a gate stub from its pad down to its row line
        y = sum(rows[net]) / 2
        rect(c, "Metal1", x - 0.08, y, x + 0.08, y_from)
        via1(c, x, y)

    def sns_stack(x, y):  # the sense node from Metal1 up to the plate (2 x 2 vias: each pad has its least area)
        pcell(c, "via_stack", x, y, b_layer="Metal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2)

    # --- band 1: G1 (NMOS), G2's lower row (PMOS), Activ from y 10.8 -------------------------------------
    # The follower's input pair is at the right, next to the column buses, so that col and fb reach them
    # in 13 um. Tracks of different nets share a height where their spans do not meet. nd runs on a
    # track of its own under the pair (A's drains go down), so that it crosses neither sns nor col/fb;
    # sns has no track: each A gate, and MN1's drain, goes straight up to the plate.
    yd = 10.8
    ch1 = Channel(c, {"VSS": 14.9, "VDDA": 14.9, "np": 15.6, "tail": 15.6, "cpl": 16.3, "out": 17.0, "fb": 17.6})
    chb = Channel(c, {"nd": 10.15})
    hv_n, hv_p = "nmosHV", "pmosHV"
    # G1: the pixel's MN2 (coupling plate to VSS) and MN1 (reset), the follower's MN3 (mirror gate to VSS),
    # nearest the follower
    g1 = 12.92
    mn2 = Mos(c, hv_n, g1 + 1.3, yd, 0.5, 0.45)   # the pixel's MN2 0.5/0.45
    mn1 = Mos(c, hv_n, g1 + 3.1, yd, 0.3, 0.45)   # the pixel's MN1 0.3/0.45, drain on sns
    mn3 = Mos(c, hv_n, g1 + 4.9, yd, 0.3, 0.45)   # the follower's MN3 0.3/0.45, drain on nd
    for dev, gate_net in ((mn2, "cplb"), (mn1, "rst"), (mn3, "selb")):
        ch1.reach("VSS", dev.strip(0), yd + dev.w)
        stub(dev.gate(0), dev.gate_contact(c, 0, "bottom"), gate_net)
    ch1.reach("cpl", mn2.strip(1), yd + mn2.w)
    xs = mn1.strip(1) + 0.07
    rect(c, "Metal1", mn1.strip(1) - 0.08, yd + mn1.w, mn1.strip(1) + 0.08, 11.7)
    sns_stack(xs, 11.9)
    chb.reach("nd", mn3.strip(1), yd)
    ring(c, g1, 9.4, g1 + 7.33, 17.6, "p", [d.gate(0) for d in (mn2, mn1, mn3)])
    ch1.tap("VSS", g1 + 7.13)
    # the G1 ring to the VSS row line
    rect(c, "Metal1", g1 + 0.5, sum(rows["VSS"]) / 2, g1 + 0.66, 9.6)
    via1(c, g1 + 0.58, sum(rows["VSS"]) / 2)
    # G2, lower row: the pixel's MP1, the power gate MPG, then the input pair D A B B A D (3/0.5 pieces)
    g2 = 22.12
    mp1 = Mos(c, hv_p, g2 + 1.3, yd, 1.0, 0.4)    # the pixel's MP1 1/0.4: cpl to VDDA
    ch1.reach("VDDA", mp1.strip(0), yd + 1.0)
    ch1.reach("cpl", mp1.strip(1), yd + 1.0)
    stub(mp1.gate(0), mp1.gate_contact(c, 0, "bottom"), "cplb")
    mpg = Mos(c, hv_p, g2 + 3.1, yd, 4.0, 0.4)    # power gate MPG 4/0.4, one finger: one device to simulate
    for k, net in enumerate(("VDDA", "np")):
        ch1.reach(net, mpg.strip(k), yd + 4.0)
    stub(mpg.gate(0), mpg.gate_contact(c, 0, "bottom"), "selb")
    # the pair D A B A D: B is the follower's MP2, one PCell of two 3 um fingers round a shared drain (half
    # the drain area on col; two devices in the extraction), A and D are 3/0.5 pieces, the halves of MP1
    # and dummies
    pair = {}
    for name, x, w, ng in (("D1", 28.92, 3.0, 1), ("A1", 30.6, 3.0, 1), ("B", 32.28, 6.0, 2),
                           ("A2", 34.84, 3.0, 1), ("D2", 36.52, 3.0, 1)):
        pair[name] = Mos(c, hv_p, x, yd, w, 0.5, ng=ng)
    rect(c, "pSD", 28.92 - 0.18, yd - 0.4, pair["D2"].end() + 0.18, yd + 3.4)  # one implant over them all
    top = yd + 3.0
    d1, d2, b = pair["D1"], pair["D2"], pair["B"]
    for x in (d1.strip(0), d1.strip(1)):
        ch1.reach("VDDA", x, top)
    ch1.reach("VDDA", d1.gate(0), d1.gate_contact(c, 0, "top"))
    # D2: its terminals and gate on a Metal1 bar to the ring's right side (VDDA)
    gp = d2.gate_contact(c, 0, "top")
    for x in (d2.strip(0), d2.strip(1)):
        rect(c, "Metal1", x - 0.08, top, x + 0.08, gp + 0.3)
    rect(c, "Metal1", d2.strip(0) - 0.08, gp - 0.05, 38.7, gp + 0.3)
    for dev in (pair["A1"], pair["A2"]):
        # A: source up to tail, sns gate straight up to the plate, nd drain down to its own track
        ch1.reach("tail", dev.strip(0), top)
        gp = dev.gate_contact(c, 0, "top")
        xs = dev.strip(0) + 0.84   # midway between its source and the next device's
        sns_stack(xs, gp - 0.26 + 0.31)
        rect(c, "Metal1", dev.gate(0) - 0.08, gp - 0.26, xs, gp)
        chb.reach("nd", dev.strip(1), yd)
    for k in (0, 2):
        ch1.reach("tail", b.strip(k), top)
    ch1.reach("out", b.strip(1), top)
    for k in (0, 1):
        ch1.reach("fb", b.gate(k), b.gate_contact(c, k, "top"))
    ring(c, g2, 9.4, 39.0, 19.2, "n", [mp1.gate(0), mpg.gate(0)])
    ch1.tap("VDDA", g2 + 0.2)
    # G2, upper row: the tail units MT1 and MT2 20/1, each one finger of 20 um so that each is one device
    # to simulate: one PCell of two fingers turned a quarter, lying along x, np on its outer strips and
    # tail on the strip they share (half the tail's junction). Its well ring is wider than the lower row's
    # (which keeps clear of G1) and is joined to it at the right.
    xt, yt = 17.5, 20.9                           # Activ's lower left; the strips run x 17.5..37.5
    pcell(c, hv_p, xt + 20.0, yt, rot=1, w="40u", l="1u", ng="2")
    strip_y = [yt + 0.15 + k * 1.38 for k in range(3)]   # np, tail, np
    gate_y = [yt + 0.84 + k * 1.38 for k in range(2)]
    for gy in gate_y:   # the gates' contacts beyond the right end, joined by a Metal1 bar to vbp
        rect(c, "GatPoly", xt + 20.18, gy - 0.5, xt + 20.57, gy + 0.5)
        rect(c, "Cont", xt + 20.34, gy - 0.08, xt + 20.5, gy + 0.08)
    rect(c, "Metal1", xt + 20.29, gate_y[0] - 0.08, xt + 20.55, gate_y[1] + 0.08)
    via1(c, xt + 20.42, strip_y[1])
    rect(c, "Metal2", xt + 20.22, strip_y[1] - 0.15, bx["vbp"] + 0.2, strip_y[1] + 0.15)
    via2(c, bx["vbp"], strip_y[1])
    ring(c, 16.0, 19.6, 39.0, 25.3, "n")
    rect(c, "Metal1", 38.6, 19.2, 39.0, 19.6)     # the two rings' right sides joined
    rect(c, "NWell", g2 - 0.7, 8.7, 39.7, 19.9)
    rect(c, "NWell", 15.3, 18.9, 39.7, 26.0)
    # the G2 rings to the VDDA bus, above the out and fb tracks
    via1(c, 38.8, 24.0)
    rect(c, "Metal2", 38.6, 23.85, bx["VDDA"] + 0.2, 24.15)
    via2(c, bx["VDDA"], 24.0)
    for net in ("out", "fb"):
        ch1.to_bus(net, bx["col" if net == "out" else net])

    # --- band 2: G3, the mirror in two rows of 4/4 pieces, cross-coupled (row b: D B A over row a: D A B),
    # right-aligned so that both out drains are near the column bus; row a's terminals go down to
    # channel 3, row b's up to channel 4. The band sits as low as G2's well allows (its ring 1.2 um from
    # the NWell), which keeps nd's jumper from under the pair short.
    y3a, y3b = 30.5, 36.0
    ch3 = Channel(c, {"VSS": 28.3, "nd": 28.9, "out": 29.5})
    ch4 = Channel(c, {"nd": 41.1, "VSS": 41.7, "out": 42.6})
    # The two rows' dummies at the left end are one device: a single 9.5/4 finger across both rows and
    # the 1.5 um between them, so that each row's end piece has a dummy's poly and Activ beside it over
    # its whole width, and the extraction one device fewer to simulate.
    dmy = Mos(c, hv_n, 22.26, y3a, y3b + 4.0 - y3a, 4.0)
    ch3.reach("VSS", dmy.strip(0), y3a)
    ch3.reach("VSS", dmy.strip(1), y3a)
    ch3.reach("VSS", dmy.gate(0), dmy.gate_contact(c, 0, "bottom"))
    for x in (dmy.strip(0), dmy.strip(1)):
        ch4.reach("VSS", x, y3b + 4.0)
    ch4.reach("VSS", dmy.gate(0), dmy.gate_contact(c, 0, "top"))
    for y3, ch, order, side in ((y3a, ch3, "DAB", "bottom"), (y3b, ch4, "DBA", "top")):
        for k, kind in enumerate(order):
            if kind == "D":
                continue
            dev = Mos(c, hv_n, 22.26 + 5.38 * k, y3, 4.0, 4.0)   # halves of the follower's MN1/MN2 8/4
            gate_net, drain = {"D": ("VSS", "VSS"), "A": ("nd", "nd"), "B": ("nd", "out")}[kind]
            edge = y3 if side == "bottom" else y3 + 4.0
            ch.reach("VSS", dev.strip(0), edge)
            ch.reach(drain, dev.strip(1), edge)
            ch.reach(gate_net, dev.gate(0), dev.gate_contact(c, 0, side))
    ring(c, 20.96, 27.2, 39.0, 43.7, "p")
    for ch in (ch3, ch4):
        ch.tap("VSS", 21.16)
        ch.to_bus("out", bx["col"])
    # Metal3 jumpers: VSS (G1 to G3), nd (under the pair, G3's rows a and b)
    for net, x, lower, uppers in (("VSS", 20.6, ch1, [ch3]), ("nd", 28.4, chb, [ch3, ch4])):
        lower.to_metal3(net, x)
        for upper in uppers:
            upper.to_metal3(net, x)
        hw = 0.1 if net == "nd" else 0.15   # nd at Metal3's least width: 35 um under the plate
        rect(c, "Metal3", x - hw, lower.y[net], x + hw, uppers[-1].y[net])
    # and np and tail, from channel 1 up onto the tail units' strips
    for net, x, ys in (("np", 24.86, [strip_y[0], strip_y[2]]), ("tail", 29.63, [strip_y[1]])):
        ch1.to_metal3(net, x)
        for y in ys:
            drop(c, x, y)
        rect(c, "Metal3", x - 0.15, ch1.y[net], x + 0.15, max(ys))
    rect(c, "ThickGateOx", g1 - 0.4, 8.2, 40.2, 48.1)

    # --- Cs and the plates -----------------------------------------------------------------------------
    # coupling plate: via stack from the cpl track up to Metal5, which the cmim's bottom plate overlaps
    xc, xm, ym = g1 + 2.1, g1 + 1.5, ch1.y["cpl"] + 0.5
    ch1.to_metal3("cpl", xc)
    pcell(c, "via_stack", xc, ch1.y["cpl"], b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    pcell(c, "cmim", xm, ym, w=f"{CS_SIDE:g}u", l=f"{CS_SIDE:g}u")
    # the cmim's top plate (TopMetal1) joins the sense plate through one TopVia2 at its centre
    cx, cy = xm + CS_SIDE / 2, ym + CS_SIDE / 2
    rect(c, "TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
    rect(c, "TopMetal2", 0, 10, 40, 50)
    # TopMetal2 wider than 30 um needs a slit (Slt.c); one of the least size (2.8 um) at the centre, clear
    # of the MIM and of every TopVia2
    rect(c, "TopMetal2.slit", 18.6, 28.6, 21.4, 31.4)
    for ch in (ch1, chb, ch3, ch4):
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
        for net, x in (("col", 40.8), ("fb", 41.45), ("vbp", 47.75)):
            label(t, "Metal3", f"{net}{col}", 50 * col + x, 49.5)
    for r in range(2):
        for net, y in (("selb", 3.8), ("rst", 5.4), ("cplb", 7.0)):
            label(t, "Metal2", f"{net}{r}", 0.5, 50 * r + y)
    label(t, "Metal3", "VDDA", 48.9, 49.5)
    label(t, "Metal4", "VSS", 48.9, 49.5)
    return t


site = pixel_site()
top = tile(site)
for cell in (site, top):
    write_gds(cell, OUT)
print(f"wrote {OUT}/pixel_site.gds and {OUT}/tile.gds (cap_cmim {CS_SIDE:g} x {CS_SIDE:g} um)")
