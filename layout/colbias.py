# Draws the column bias (cells/colbias.sch) with IHP's PCells into build/gds/colbias.gds, cell "colbias".
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, drop, label, new_layout, pcell, rect, ring, via1, via2, write_gds  # noqa: E402

MD_W = 20.0    # the diode MD's width (um), one finger: the follower's tail unit, as cells/colbias.sch
C1_SIDE = 25.8  # cap_cmim side (um): 1.0 pF, as cells/colbias.sch
OUT = globals().get("out", "build/gds")
H = 28.6       # the cell's height, set by R1's tap ring above the PMOS rows (the cmim's Metal5 plate is 27 um)
BUS = {"vbp": (47.6, 47.9), "VDDA": (48.5, 49.3)}   # Metal3, at the pixel site's x; VSS on Metal4 over them


def colbias(ly):
    c = ly.create_cell("colbias")
    # --- the column buses, full height, where the pixel site has them, so that they continue up the column;
    # x 40.0..42.5 stays free of Metal3 for the sites' col and fb on their way down to the ADC core
    for net, (x0, x1) in BUS.items():
        rect(c, "Metal3", x0, 0, x1, H)
        label(c, "Metal3", net, (x0 + x1) / 2, H - 0.3)
    rect(c, "Metal4", 47.3, 0, 49.3, H)
    label(c, "Metal4", "VSS", 48.9, H - 0.3)
    bx = {net: (x0 + x1) / 2 for net, (x0, x1) in BUS.items()}

    # --- C1: the 1 pF cap_cmim at the left; its top plate (TopMetal1) is vbp, its Metal5 plate VDDA, a
    # shield over the devices drawn under it
    pcell(c, "cmim", 1.2, 1.2, w=f"{C1_SIDE:g}u", l=f"{C1_SIDE:g}u")
    plate = 1.2 + C1_SIDE + 0.6                      # the Metal5 plate's right edge

    # --- the PMOS group along the bottom, under C1, in one NWell with its n-tap ring (VDDA) ----------------
    # MD lies along x, one finger, as the site draws its tail units (the same orientation as the devices it
    # mirrors): Activ from (2.1, 2.1), 1.68 high; its gate contact beyond its left end, tied there to its
    # upper strip (ibias, the diode). MR 2/0.4 beyond its right end, gate finger upright like the site's
    # power gate. Nothing else lies in these rows, so the band follows MD's width alone.
    xt, yt = 2.1, 2.1
    pcell(c, "pmosHV", xt + MD_W, yt, rot=1, w=f"{MD_W:g}u", l="1u", ng="1")
    y_nr, y_ib, y_g = yt + 0.15, yt + 1.53, yt + 0.84   # strips' and gate's centres
    xe = xt + MD_W
    rect(c, "GatPoly", xt - 0.57, y_g - 0.5, xt - 0.18, y_g + 0.5)
    rect(c, "Cont", xt - 0.5, y_g - 0.08, xt - 0.34, y_g + 0.08)
    rect(c, "Metal1", xt - 0.55, y_g - 0.08, xt + 0.1, y_ib + 0.08)     # gate to drain: the diode (ibias)
    mr = Mos(c, "pmosHV", xe + 1.2, yt, 2.0, 0.4)     # MR 2/0.4: always-on replica of the power gate
    rect(c, "Metal1", xe - 0.1, y_nr - 0.08, mr.strip(0) + 0.08, y_nr + 0.08)   # nr: MD's source to MR
    x_ring = mr.end() + 1.3
    rect(c, "Metal1", mr.strip(1) - 0.08, yt + 0.9, x_ring - 0.2, yt + 1.1)     # MR's source to the ring
    g_mr = mr.gate(0)
    pad = mr.gate_contact(c, 0, "bottom")             # MR's gate (VSS) goes down through the ring
    ring(c, 0.8, 0.8, x_ring, 5.1, "n", [g_mr])
    # NWell 0.7 past the ring: an n-tap inside ThickGateOx needs 0.62 (NW.e1)
    rect(c, "NWell", 0.1, 0.1, x_ring + 0.7, 5.8)
    rect(c, "ThickGateOx", 0.1, 0.1, x_ring + 0.7, 5.8)

    # --- R1: the rppd, upright to the right of C1 above the PMOS rows, in a p-tap ring (VSS); ibias at its
    # foot, vbp at its head. The ring's pSD keeps 0.31 from R1's EXTBlock (EXTB.c).
    xr, yr0 = plate + 2.8, 6.5                        # yr0: the ring's lower edge, 0.7 above the NWell
    yr = yr0 + 0.4 + 0.45 + 0.61                      # R1's body from yr (its pSD from yr - 0.61)
    pcell(c, "rppd", xr, yr, w="0.5u", l="19u", b="0")
    xrc = xr + 0.25
    ring(c, xr - 1.2, yr0, xr + 1.7, yr + 19.61 + 0.45 + 0.4, "p")

    # --- VSS: Metal2 tracks under the ring's bottom side and under the PMOS rows, to the Metal4 bus -------
    y_tap = yr0 + 0.2
    for x in (xr - 1.0, xr + 0.25, xr + 1.5):
        via1(c, x, y_tap)
    rect(c, "Metal2", xr - 1.2, y_tap - 0.15, 46.95, y_tap + 0.15)
    y_vss = 0.45
    rect(c, "Metal1", g_mr - 0.08, y_vss, g_mr + 0.08, pad)
    via1(c, g_mr, y_vss)
    x0, x1 = sorted((g_mr, 46.95))                    # MR's place follows MD's width
    rect(c, "Metal2", x0 - 0.2, y_vss - 0.15, x1 + 0.2, y_vss + 0.15)
    for y in (y_vss, y_tap):
        pcell(c, "via_stack", 46.95, y, b_layer="Metal2", t_layer="Metal4", vn_columns=2, vn_rows=2)

    # --- VDDA: a Metal2 track along the n-tap ring's top side, on over C1's Metal5 tab to the Metal3 bus ---
    y_vdd = 4.9
    for k in range(7):
        via1(c, 2.0 + 3.8 * k, y_vdd)
    rect(c, "Metal2", 1.8, y_vdd - 0.15, bx["VDDA"] + 0.2, y_vdd + 0.15)
    rect(c, "Metal5", plate - 0.1, y_vdd - 0.6, plate + 1.2, y_vdd + 0.6)
    pcell(c, "via_stack", plate + 0.7, y_vdd, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    via2(c, bx["VDDA"], y_vdd)

    # --- ibias: from the diode's left end on a Metal2 track through the PMOS rows, up on Metal3 over the
    # VDDA track to R1's foot, and on Metal3 to the bottom edge
    y_ib2, x_ib = 3.3, 44.0
    via1(c, xt - 0.2, y_ib2)
    rect(c, "Metal2", xt - 0.4, y_ib2 - 0.15, x_ib + 0.2, y_ib2 + 0.15)
    via2(c, xrc, y_ib2)
    rect(c, "Metal3", xrc - 0.15, y_ib2 - 0.15, xrc + 0.15, yr - 0.13)
    drop(c, xrc, yr - 0.28)
    via2(c, x_ib, y_ib2)
    rect(c, "Metal3", x_ib - 0.15, 0, x_ib + 0.15, y_ib2 + 0.15)
    label(c, "Metal3", "ibias", x_ib, 0.3)

    # --- vbp: R1's head on Metal2 to the vbp bus; C1's top plate joins it on a TopMetal1 strap and a via
    # stack down to that track, beside the p-tap ring
    y_vb, x_st = yr + 19.28, xr + 5.6
    via1(c, xrc, y_vb)
    rect(c, "Metal2", xrc - 0.2, y_vb - 0.15, bx["vbp"] + 0.2, y_vb + 0.15)
    via2(c, bx["vbp"], y_vb)
    pcell(c, "via_stack", x_st, y_vb, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    rect(c, "TopMetal1", 25.0, y_vb - 1.0, x_st + 0.82, y_vb + 1.0)
    return c


ly = new_layout()
width, height = write_gds(colbias(ly), OUT)
print(f"wrote {OUT}/colbias.gds ({width:.2f} x {height:.2f} um)")
