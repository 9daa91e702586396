"""Layout of tx_predrv (the inverter predriver of one 3 Gb/s stream, SKY130), drawn with klayout.db.

Usage: $PYTHON_EXE layout/tx_predrv.py build/layout/tx_predrv.gds build/layout/tx_predrv.lef

It writes the GDS and the block's LEF abstract (layout/lef.py: pins on their labelled metal, all
other metal as obstruction).

What it draws (circuits/tx_predrv.spice, device for device): two rows of columns, each column one
stage: an NMOS and a PMOS strip of the same number of fingers on shared vertical poly (an
inverter), or the always-on transmission gate (one NMOS and one PMOS finger on separate poly, the
NMOS gate tied to vdd, the PMOS gate to vss).
  - row A (bottom; NMOS under PMOS): i1 (a -> n1), i2, i3, i4 (-> y), ix1 (y -> yb);
  - row B (top, mirrored about the shared vdd rail; PMOS under NMOS): the transmission gate
    (n1 -> t1), i3b, i4b (-> yb), ix2 (yb -> y).
Inside a column: the gates are joined by a poly bar in the gap between the strips, contacted at
every other gate, with a metal1 bar along the contacts; sources run straight out to the rails on
metal1; drains are taken up to metal2 (one bar over each strip), and the two bars meet at a
metal2 join on the column's right. The next column's gate bar reaches back to that join and takes
it through a via: stage to stage, the wire is one join long. n1 is one metal2 line from i1's join
up to the transmission gate's input join, which sits right above it in row B. yb is one metal2
line from ix1's join (row A) to i4b's join (row B), which is placed right above it; y runs on
metal3 from i4's join to ix2's join, over yb.
Rails (metal1, with their tap bars under them): vss at the bottom of row A and the top of row B,
joined by a metal3 strap at the block's right end; vdd in the middle, shared by both rows' PMOS
and their n-well. Pins: a (metal2, at the bottom edge), y (metal3), yb (metal2), vdd, vss
(metal1).

Current-density rule (the same as tx_sst_half's): at most 1 mA per um of width on met1 and met2,
2 mA per um on met3 and 0.15 mA per via or via2 cut, about a third to a half of the kit's DC
average limits at Tj = 90 C (met1/met2 2.8 mA/um, met3 6.8 mA/um, via 0.29 mA, via2 0.48 mA per
cut: DCCURRENTDENSITY AVERAGE in the kit's nominal technology LEF of sky130_fd_sc_hd). Each
output charges and discharges about 430 fF (the 32 legs' select inputs, tx_sst_half's m bus with
its met4 strip, this block's own drains) by 1.89 V at most 1.5 GHz (1010...): C V f = 1.22 mA on
average, half of it through each strip of i4 or i4b, 0.61 mA. Each strip's drains take it up to
metal2 through 7 x 3 (NMOS) or 7 x 7 (PMOS) via cuts, and the joins are 0.7 um of metal2; y's
metal3 is 0.7 um, on i4's join through nine via2 cuts. The supply carries both outputs and the inner
stages, about 3.0 mA at most: the vdd rail is 3.0 um of metal1 and each vss rail 1.6 um (each
carries one row, 1.5 mA), the vss strap 2.0 um of metal3 fed by
3 x 4 stacks (12 via and 12 via2 cuts) at each rail.

The kit's KLayout PCells are not used; the devices are drawn with the pieces of layout/draw.py
(MOSFET strips with their contacts, taps, vias, poly contacts).
"""
import sys

import klayout.db as pya

from draw import LAYERS, Pen, mos, polycon, stack3, tapbar, via1, via2
from lef import write_lef

L = 0.15
SD = 0.29                 # length of a contacted S/D region
G = 1.4                   # gap between a column's NMOS and PMOS strips
JOIN = 0.45               # from a column's diffusion end to its output join's centre
NEXT = 0.5                # from a join's centre to the next column's diffusion
JOIN_W = 0.7              # width of a join (metal2)
VSS_H, VDD_H = 1.6, 3.0   # rail heights (metal1)
RAIL_GAP = 1.2            # from the widest strip to the rail's centre... (plus half the rail)

# The stages (circuits/tx_predrv.spice): name, kind, fingers, NMOS and PMOS width per finger (um),
# gate (input) net, drain (output) net. The schematic's widths are fingers x width; lvs compares
# them after merging the fingers.
ROW_A = [("i1", "inv", 2, 1.5, 3.75, "a", "n1"),
         ("i2", "inv", 2, 1.5, 3.75, "n1", "n2"),
         ("i3", "inv", 6, 1.5, 3.75, "n2", "n3"),
         ("i4", "inv", 14, 1.6, 4.2, "n3", "y"),
         ("ix1", "inv", 1, 2.0, 4.0, "y", "yb")]
ROW_B = [("tg", "tg", 1, 2.25, 6.0, "n1", "t1"),
         ("i3b", "inv", 6, 1.5, 3.25, "t1", "n3b"),
         ("i4b", "inv", 14, 1.6, 4.2, "n3b", "yb"),
         ("ix2", "inv", 1, 2.0, 4.0, "yb", "y")]


def sub(pen, y, x):
    """A pen whose origin is the point (x, y) of pen's frame (same orientation)."""
    ox, oy = pen.xy(y, x)
    return Pen(pen.layout, pen.cell, ox=ox, oy=oy, swap=True, mx=pen.mx)


def via_rows(lo, hi, pitch=0.5):
    """Centres of via1 cuts along a strip's metal1 from lo to hi (their pads inside it)."""
    lo, hi = lo + 0.16, hi - 0.16
    if hi < lo:
        return [round((lo + hi) / 2, 4)]
    n = int((hi - lo) / pitch + 1e-6) + 1
    step = (hi - lo) / (n - 1) if n > 1 else 0.0
    return [round(lo + i * step, 4) for i in range(n)]


def drains_up(pen, x0, y0, centres, mu, which, x_join):
    """Via1 on the S/D strips `which` (indices) of a strip at (x0, y0) and one metal2 bar over
    them to the join at x_join. Returns the bar's (y_lo, y_hi) and the number of cuts."""
    ys = [y0 + y for y in via_rows(mu[0], mu[1])]
    for i in which:
        for y in ys:
            via1(pen, y, x0 + centres[i])
    y_lo, y_hi = ys[0] - 0.16, ys[-1] + 0.16
    x_lo = min(x0 + centres[i] for i in which) - 0.16
    pen.box("met2", y_lo, x_lo, y_hi, x_join + JOIN_W / 2)
    return (y_lo, y_hi), len(ys) * len(which)


def column(pen, x0, stage, y_vss, y_vdd):
    """One stage at x0 in a row's frame (NMOS diffusion top at y = 0, PMOS bottom at G).
    Returns x of its output join, the join's y range, the gate bar's x range and the cut counts."""
    name, kind, nf, wn, wp, gate, drain = stage
    sdl = [SD] * (nf + 1)
    if kind == "inv":
        cn, gn, mun, total = mos(sub(pen, -wn, x0), wn, L, sdl, "n", ext_hi=G)
        cp, gp, mup, _ = mos(sub(pen, G, x0), wp, L, sdl, "p", ext_lo=0.0)
        x_join = x0 + total + JOIN
        # gates: poly bar in the gap, contacts at every other gate, metal1 bar along them
        yc = G / 2
        pen.box("poly", yc - 0.165, x0 + gn[0][0], yc + 0.165, x0 + gn[-1][1])
        xs = [x0 + (g1 + g2) / 2 for k, (g1, g2) in enumerate(gn) if k % 2 == 0]
        for x in xs:
            polycon(pen, yc, x)
        pen.box("npc", yc - 0.185, xs[0] - 0.185, yc + 0.185, xs[-1] + 0.185)
        x_in = x0 - NEXT
        pen.box("met1", yc - 0.15, x_in - 0.16, yc + 0.15, xs[-1] + 0.15)
        # sources (even S/D) to the rails, drains (odd) up to metal2 and the join
        for i in range(0, nf + 1, 2):
            pen.box("met1", y_vss, x0 + cn[i] - 0.115, -wn + mun[0] + 0.05, x0 + cn[i] + 0.115)
            pen.box("met1", G + mup[1] - 0.05, x0 + cp[i] - 0.115, y_vdd, x0 + cp[i] + 0.115)
        odd = list(range(1, nf + 1, 2))
        bn, kn = drains_up(pen, x0, -wn, cn, mun, odd, x_join)
        bp, kp = drains_up(pen, x0, G, cp, mup, odd, x_join)
        pen.box("met2", bn[0], x_join - JOIN_W / 2, bp[1], x_join + JOIN_W / 2)
        via1(pen, yc, x_in)   # this stage's input, on the previous stage's join (or a's pin)
        return {"x_join": x_join, "join_y": (bn[0], bp[1]), "x_in": x_in, "cuts": (kn, kp),
                "end": x_join + JOIN_W / 2}
    # transmission gate: one finger each, S/D 0 its input, S/D 1 its output (both take vias:
    # longer S/D regions keep their metal pads apart)
    sdl = [SD + 0.1] * 2
    cn, gn, mun, total = mos(sub(pen, -wn, x0), wn, L, sdl, "n", ext_hi=0.4)
    cp, gp, mup, _ = mos(sub(pen, G, x0), wp, L, sdl, "p", ext_lo=0.4)
    x_left = x0 - JOIN
    x_nv = x0 - 0.45 - 0.2        # NMOS gate tie (metal1 to vdd), left of the input join
    x_pv = x0 + total + 0.35      # PMOS gate tie (metal1 to vss)
    x_join = x0 + total + 0.9
    # NMOS gate: poly bar to the left, contact, metal1 up to the vdd rail
    pen.box("poly", 0.2, x_nv, 0.4, x0 + gn[0][1])
    polycon(pen, 0.3, x_nv)
    pen.box("met1", 0.15, x_nv - 0.115, y_vdd, x_nv + 0.115)
    # PMOS gate: poly bar to the right, contact, metal1 down to the vss rail
    pen.box("poly", G - 0.4, x0 + gp[0][0], G - 0.2, x_pv)
    polycon(pen, G - 0.3, x_pv)
    pen.box("met1", y_vss, x_pv - 0.115, G - 0.15, x_pv + 0.115)
    bn0, _ = drains_up(pen, x0, -wn, cn, mun, [0], x0)
    bp0, _ = drains_up(pen, x0, G, cp, mup, [0], x0)
    pen.box("met2", bn0[0], x_left - JOIN_W / 2, bn0[1], x0 + cn[0])
    pen.box("met2", bp0[0], x_left - JOIN_W / 2, bp0[1], x0 + cp[0])
    pen.box("met2", bn0[0], x_left - JOIN_W / 2, bp0[1], x_left + JOIN_W / 2)
    bn, kn = drains_up(pen, x0, -wn, cn, mun, [1], x_join)
    bp, kp = drains_up(pen, x0, G, cp, mup, [1], x_join)
    pen.box("met2", bn[0], x_join - JOIN_W / 2, bp[1], x_join + JOIN_W / 2)
    return {"x_join": x_join, "join_y": (bn[0], bp[1]), "x_in": x_left, "in_y": (bn0[0], bp0[1]),
            "cuts": (kn, kp), "end": x_join + JOIN_W / 2}


def row_geometry(stages):
    wn = max(s[3] for s in stages)
    wp = max(s[4] for s in stages)
    y_vss = -wn - RAIL_GAP - VSS_H / 2          # rail centre
    y_vdd = G + wp + RAIL_GAP + VDD_H / 2 - 0.4
    return y_vss, y_vdd


def width(stage):
    nf = stage[2]
    return SD * (nf + 1) + L * nf


def main(path, lef_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tx_predrv")

    def label(net, layer, x, y):
        top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(net, x, y))

    ya_vss, ya_vdd = row_geometry(ROW_A + ROW_B)
    # row A: global y = local y; row B: mirrored about the vdd rail's centre
    pen_a = Pen(layout, top, swap=True)
    pen_b = Pen(layout, top, oy=2 * ya_vdd, swap=True, mx=True)
    x_start = 1.0
    cols_a, x = {}, x_start
    for stage in ROW_A:
        cols_a[stage[0]] = column(pen_a, x, stage, ya_vss, ya_vdd)
        x = cols_a[stage[0]]["x_join"] + NEXT
    x_end_a = cols_a[ROW_A[-1][0]]["end"]
    # row B: the transmission gate's input join right above i1's join, i4b's join right above
    # ix1's (so that n1 and yb are straight metal2 lines)
    cols_b = {}
    x_tg = cols_a["i1"]["x_join"] + JOIN
    x_i4b = cols_a["ix1"]["x_join"] - JOIN - width(ROW_B[2])
    starts = {"tg": x_tg, "i4b": x_i4b}
    x = x_tg
    for stage in ROW_B:
        x = starts.get(stage[0], x)
        cols_b[stage[0]] = column(pen_b, x, stage, ya_vss, ya_vdd)
        x = cols_b[stage[0]]["x_join"] + NEXT
    if cols_b["i3b"]["end"] + 0.5 > x_i4b - NEXT - 0.16:
        raise ValueError("row B does not fit under row A's span: i3b runs into i4b's input")
    # i4b's input: its gate bar reaches back to i3b's join, which is further left
    yc = G / 2
    pen_b.box("met1", yc - 0.15, cols_b["i3b"]["x_join"] - 0.16, yc + 0.15, x_i4b - NEXT + 0.16)
    via1(pen_b, yc, cols_b["i3b"]["x_join"])
    x_end_b = cols_b[ROW_B[-1][0]]["end"]
    x_left, x_right = 0.0, max(x_end_a, x_end_b) + 3.0
    # n1: i1's join (row A) up to the transmission gate's input join (row B)
    x_n1 = cols_a["i1"]["x_join"]
    y_top_a = cols_a["i1"]["join_y"][1]
    y_bot_b = 2 * ya_vdd - cols_b["tg"]["in_y"][1]
    pen_a.box("met2", y_top_a - 0.1, x_n1 - JOIN_W / 2, y_bot_b + 0.1, x_n1 + JOIN_W / 2)
    # yb: ix1's join (row A) up to i4b's join (row B)
    x_yb = cols_a["ix1"]["x_join"]
    if abs(x_yb - cols_b["i4b"]["x_join"]) > 1e-6:
        raise ValueError("i4b's join is not above ix1's")
    y_bot_b = 2 * ya_vdd - cols_b["i4b"]["join_y"][1]
    pen_a.box("met2", cols_a["ix1"]["join_y"][1] - 0.1, x_yb - JOIN_W / 2, y_bot_b + 0.1,
              x_yb + JOIN_W / 2)
    label("yb", "met2", x_yb, ya_vdd)
    # y: metal3 from i4's join (row A) to ix2's join (row B), over the vdd rail
    x_y4, x_y2 = cols_a["i4"]["x_join"], cols_b["ix2"]["x_join"]
    y_a = (cols_a["i4"]["join_y"][0] + cols_a["i4"]["join_y"][1]) / 2
    y_b = 2 * ya_vdd - (cols_b["ix2"]["join_y"][0] + cols_b["ix2"]["join_y"][1]) / 2
    # nine via2 cuts at i4's join (its 1.22 mA at 0.15 mA a cut), three at ix2's; 0.7 um of met3
    for dy in [0.45 * (j - 4) for j in range(9)]:
        via2(pen_a, y_a + dy, x_y4)
    for dy in (-0.45, 0.0, 0.45):
        via2(pen_a, y_b + dy, x_y2)
    pen_a.box("met3", y_a - 2.05, x_y4 - 0.35, ya_vdd + 0.35, x_y4 + 0.35)
    pen_a.box("met3", ya_vdd - 0.35, x_y4 - 0.35, ya_vdd + 0.35, x_y2 + 0.35)
    pen_a.box("met3", ya_vdd - 0.35, x_y2 - 0.35, y_b + 0.7, x_y2 + 0.35)
    label("y", "met3", (x_y4 + x_y2) / 2, ya_vdd)
    # a: a metal2 line from i1's input via down to the bottom edge
    x_a = cols_a["i1"]["x_in"]
    y_bottom = ya_vss - VSS_H / 2
    pen_a.box("met2", y_bottom, x_a - 0.2, yc + 0.16, x_a + 0.2)
    label("a", "met2", x_a, y_bottom + 0.2)
    # rails: metal1 with tap bars; the n-well over both rows' PMOS
    y_vss_b = 2 * ya_vdd - ya_vss
    for yv in (ya_vss, y_vss_b):
        pen_a.box("met1", yv - VSS_H / 2, x_left, yv + VSS_H / 2, x_right)
        tapbar(pen_a, yv - 0.205, x_left + 0.3, yv + 0.205, x_right - 0.3, "p")
    pen_a.box("met1", ya_vdd - VDD_H / 2, x_left, ya_vdd + VDD_H / 2, x_right)
    tapbar(pen_a, ya_vdd - 0.205, x_left + 0.3, ya_vdd + 0.205, x_right - 0.3, "n")
    pen_a.box("nwell", G - 0.18, x_left - 0.2, 2 * ya_vdd - G + 0.18, x_right + 0.2)
    label("vdd", "met1", x_left + 0.5, ya_vdd)
    label("vss", "met1", x_left + 0.5, ya_vss)
    # vss strap: metal3 at the right end, 3 x 4 stacks on each vss rail
    x_s = (x_right - 2.4, x_right - 0.4)
    pen_a.box("met3", ya_vss - VSS_H / 2, x_s[0], y_vss_b + VSS_H / 2, x_s[1])
    for yv in (ya_vss, y_vss_b):
        for dy in (-0.45, 0.0, 0.45):
            for k in range(4):
                stack3(pen_a, yv + dy, x_s[0] + 0.325 + 0.45 * k)
        pen_a.box("met2", yv - 0.635, x_s[0] + 0.14, yv + 0.635, x_s[0] + 0.325 + 1.35 + 0.185)
    layout.write(path)
    pins = {"a": "INPUT", "y": "OUTPUT", "yb": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
    write_lef(layout, top, lef_path, pins)
    return cols_a, cols_b


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tx_predrv.py OUTPUT.gds OUTPUT.lef")
    main(sys.argv[1], sys.argv[2])
