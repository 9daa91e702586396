"""Layout of tx_mux4to1 (the 4:1 mux on the four 750 MHz phases, SKY130), drawn with klayout.db.

Usage: $PYTHON_EXE layout/tx_mux4to1.py build/layout/tx_mux4to1.gds build/layout/tx_mux4to1.lef

It writes the GDS and the block's LEF abstract (layout/lef.py: pins on their labelled metal, all
other metal as obstruction).

What it draws (circuits/tx_mux4to1.spice, device for device; 46 MOSFETs): four window slices,
cells tx_mux4to1_w0..w3 placed at SLICE um steps, and the yb inverter at the right.
Slice i holds window i's NAND3 (A: three series NMOS under three parallel PMOS, on three shared
poly columns, gates c_(i-1), c_i, a_i from n_i down), the NAND4's stack i (B: four series NMOS,
gates n_i, n_(i+1), n_(i+2), n_(i+3) from y down) and the NAND4's PMOS on n_i (C: two fingers).
Every slice is the same drawing (slice_cell); only the track that each gate contact takes its
via to differs.
Floorplan, bottom to top: the vss rail over its p-tap; the NMOS row (A's and B's NMOS, tops
aligned), with the y track over it (metal2, the four stacks' drains); the channel: a vss shield,
the tracks n0..n3 (B's gates are contacted under them), a shield, the four clock tracks c0, c90,
c180, c270 (A's gates contacted under them), a shield and the a_i pads (metal3); the PMOS row
in the n-well (C and A's PMOS, bottoms aligned) with the second y track over it (the four PMOS
drains); the vdd rail over its n-tap. The two y tracks are joined by one metal2 line at the
right, beyond the yb inverter, where the y pin is. The shields are strapped to the vss rail at
the right end.
Clock wire: each phase is one metal2 track of the same length across the four slices, between
two tracks that are still when it switches (a shield or a phase a UI away; the phases that
switch together, c0 with c180 and c90 with c270, are not neighbours), and reaches two gates (c_i
is the middle NMOS gate of window i and the top one of window i+1): one contact on row 1 (the
first column of window i+1) and one on row 2 (the second column of window i), each on a metal1
riser spanning all four clock tracks with its via at its own; every A column's poly is the same
length. So each phase pin carries the same wire (extracted: 8.67 to 8.75 fF) and every window's
clock gates see the same contact and poly. Likewise each n_i reaches one B column of each
position (one in each slice) on the same length of track (10.94 to 10.97 fF).
Metals: li and metal1 in the devices and risers, metal2 for every track, metal3 only for the
a_i pads. Poly: an A column runs about 7 um from the NMOS row to the PMOS row (about 2.2 kohm
end to end at the kit's nominal 48 ohm per square, carried by no extraction here: parasitics
are capacitance only); it is contacted under the clock tracks, 3.75 to 4.3 um from the NMOS and
2.7 to 3.25 um from the PMOS, the same for every window.
"""
import sys

import klayout.db as pya

from draw import LAYERS, Pen, mos, polycon, stack3, tapbar, via1
from lef import write_lef

# Device sizes (um), as in circuits/tx_mux4to1.spice
WN3, WP3 = 2.5, 2.0          # NAND3 NMOS (three in series), PMOS (three in parallel)
WN4, WP4, NF4 = 2.7, 7.6, 2  # NAND4 NMOS (four stacks of four), PMOS (total width, fingers)
WNI, WPI = 0.42, 1.0         # the yb inverter
L = 0.15
SD = 0.32                    # every S/D region's length along the row (gate pitch 0.47)

SLICE = 5.0                  # slice pitch (um)
NWIN = 4
# channel (y, um; the NMOS row's diffusion tops at 0)
JOG = (0.07, 0.30)           # the n_i jog above the NMOS row
Y_N = [0.8, 1.35, 1.9, 2.45]             # tracks n0..n3
Y_C = {"c0": 3.5, "c90": 4.0, "c180": 4.5, "c270": 5.0}
Y_S = [0.25, 3.0, 5.5]       # vss shields: under n0, and outside c0 and c270
Y_A = 6.1                    # a_i pads (met1 to met3)
# A's gate contacts under the clock tracks: columns 0 and 2 on row 1, column 1 on row 2
ROW1, ROW2 = 3.75, 4.3
YP = 7.0                     # bottom of the PMOS row's diffusions
Y_YLO = -0.6                 # y over the NMOS row (the four stacks' drains)
Y_YHI = YP + 1.0             # y over the PMOS row (the four PMOS drains)
X_TRACK = (-1.0, NWIN * SLICE - 0.45)
X_STRAP = NWIN * SLICE - 0.25   # the shields' strap down to the vss rail (metal1)
# slice frame (x, um, from the slice's origin)
X_YL = -0.4                  # B's y line
X_NL = 2.45                  # the n_i line
X_A = 2.75                   # A's diffusions
X_INV = NWIN * SLICE         # the yb inverter's diffusions
Y_INVG = 2.0                 # its gate contact
Y_YB = 4.0                   # the yb pin's pad
X_YJ = X_INV + 1.4           # the metal2 line that joins the two y tracks
PHASES = ["c0", "c90", "c180", "c270"]
RAIL_H = 0.8                 # vdd and vss rails (met1)


def sdl(n):
    return [SD] * n


def slice_cell(layout, i):
    """Window i's slice: the same drawing for every i except for the tracks its vias reach."""
    cell = layout.create_cell(f"tx_mux4to1_w{i}")
    top = Pen(layout, cell)
    c_self, c_prev = PHASES[i], PHASES[(i - 1) % NWIN]
    # --- A: the NAND3, NMOS [n, s_a, s_b, vss] under PMOS [n, vdd, n, vdd] on three columns
    an = Pen(layout, cell, ox=X_A, oy=-WN3, swap=True)
    can, gan, muan, tot_a = mos(an, WN3, L, sdl(4), "n", contacted=[True, False, False, True],
                                ext_hi=YP)
    ap = Pen(layout, cell, ox=X_A, oy=YP, swap=True)
    cap, gap, muap, _ = mos(ap, WP3, L, sdl(4), "p", ext_lo=0.0)
    xg = [X_A + (g1 + g2) / 2 for g1, g2 in gan]
    # n_i: A_n's S/D 0 up to the jog, over to the n_i line; A_p's S/D 0 and 2 down to its bar
    x0n = X_A + can[0]
    top.box("met1", x0n - 0.115, -WN3 + muan[1] - 0.1, x0n + 0.115, JOG[1])
    top.box("met1", X_NL - 0.115, JOG[0], x0n + 0.115, JOG[1])
    bar = (YP - 0.45, YP - 0.22)
    for k in (0, 2):
        x = X_A + cap[k]
        top.box("met1", x - 0.115, bar[0], x + 0.115, YP + muap[0] + 0.1)
    top.box("met1", X_NL - 0.115, bar[0], X_A + cap[2] + 0.115, bar[1])
    top.box("met1", X_NL - 0.115, JOG[0], X_NL + 0.115, bar[1])
    via1(top, X_NL, Y_N[i])
    # A's gates: c_(i-1) on column 0 (next to n_i), c_i on column 1, a_i on column 2, contacted
    # under the clock tracks; the clock risers are alike, each with its via at its own phase
    lo, hi = min(Y_C.values()) - 0.16, max(Y_C.values()) + 0.16
    for col, row, net in ((0, ROW1, c_prev), (1, ROW2, c_self)):
        polycon(top, xg[col], row)
        top.box("met1", xg[col] - 0.115, lo, xg[col] + 0.115, hi)
        via1(top, xg[col], Y_C[net])
    polycon(top, xg[2], ROW1)
    top.box("met1", xg[2] - 0.115, ROW1, xg[2] + 0.115, Y_A)
    stack3(top, xg[2], Y_A)
    top.box("npc", xg[0] - 0.185, ROW1 - 0.185, xg[2] + 0.185, ROW2 + 0.185)
    # vss of A_n (S/D 3) down to the rail; vdd of A_p (S/D 1, 3) up to the rail
    y_vss, y_vdd = rails_y()
    x = X_A + can[3]
    top.box("met1", x - 0.115, y_vss, x + 0.115, -WN3 + muan[0] + 0.1)
    for k in (1, 3):
        x = X_A + cap[k]
        top.box("met1", x - 0.115, YP + muap[1] - 0.1, x + 0.115, y_vdd)
    # --- B: the NAND4 stack i, NMOS [y, q1, q2, q3, vss], gates n_i .. n_(i+3)
    bn = Pen(layout, cell, ox=0.0, oy=-WN4, swap=True)
    cbn, gbn, mubn, _ = mos(bn, WN4, L, sdl(5), "n", contacted=[True, False, False, False, True],
                            ext_hi=Y_N[-1] + 0.165)
    for j, (g1, g2) in enumerate(gbn):
        x = (g1 + g2) / 2
        y = Y_N[(i + j) % NWIN]
        polycon(top, x, y)
        via1(top, x, y)
    top.box("npc", (gbn[0][0] + gbn[0][1]) / 2 - 0.185, Y_N[0] - 0.185,
            (gbn[-1][0] + gbn[-1][1]) / 2 + 0.185, Y_N[-1] + 0.185)
    # y: B's S/D 0 up to the y track over the NMOS row
    via1(top, cbn[0], Y_YLO)
    # vss of B (S/D 4) down to the rail
    x = cbn[4]
    top.box("met1", x - 0.115, y_vss, x + 0.115, -WN4 + mubn[0] + 0.1)
    # --- C: the NAND4 PMOS on n_i, NF4 fingers [vdd, y, vdd, ...]
    cp = Pen(layout, cell, ox=0.0, oy=YP, swap=True)
    ccp, gcp, mucp, _ = mos(cp, WP4 / NF4, L, sdl(NF4 + 1), "p", ext_lo=0.55)
    y_bar = YP - 0.45
    top.box("poly", (gcp[0][0]), y_bar - 0.1, X_NL, y_bar + 0.1)
    polycon(top, X_NL, y_bar)
    for k, c in enumerate(ccp):
        if k % 2:     # y: up to the y track over the PMOS row
            via1(top, c, Y_YHI)
        else:         # vdd: up to the rail
            top.box("met1", c - 0.115, YP + mucp[1] - 0.1, c + 0.115, y_vdd)
    return cell


def rails_y():
    """Centres (y) of the vss and vdd rails and their taps."""
    # the tap 0.3 um and the 0.8 um rail 0.25 um from the row (a device's met1 strip can end
    # 0.055 um outside its diffusion)
    y_vss = -max(WN3, WN4, WNI) - 0.50 - 0.205
    y_vdd = YP + max(WP3, WP4 / NF4, WPI) + 0.50 + 0.205
    return y_vss, y_vdd


def inverter(layout, cell):
    """yb = NOT y: NMOS [vss, yb] under PMOS [vdd, yb] on one column, gate contacted on the y
    track. Returns the x of the yb line."""
    top = Pen(layout, cell)
    lens = [SD, 0.7]
    n = Pen(layout, cell, ox=X_INV, oy=-WNI, swap=True)
    cn, gn, mun, _ = mos(n, WNI, L, lens, "n", ext_hi=YP)
    p = Pen(layout, cell, ox=X_INV, oy=YP, swap=True)
    cpp, gp, mup, _ = mos(p, WPI, L, lens, "p", ext_lo=0.0)
    xg = X_INV + (gn[0][0] + gn[0][1]) / 2
    polycon(top, xg, Y_INVG)
    via1(top, xg, Y_INVG)
    y_vss, y_vdd = rails_y()
    top.box("met1", X_INV + cn[0] - 0.115, y_vss, X_INV + cn[0] + 0.115, -WNI + mun[0] + 0.1)
    top.box("met1", X_INV + cpp[0] - 0.115, YP + mup[1] - 0.1, X_INV + cpp[0] + 0.115, y_vdd)
    x_yb = X_INV + cn[1]
    top.box("met1", x_yb - 0.115, -WNI + mun[0], x_yb + 0.115, YP + mup[1])
    return x_yb, xg


PINS = {**{f"a{i}": "INPUT" for i in range(NWIN)}, **{c: "INPUT" for c in PHASES},
        "y": "OUTPUT", "yb": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}


def main(path, lef_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tx_mux4to1")
    for i in range(NWIN):
        cell = slice_cell(layout, i)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(i * SLICE, 0.0)))
    pen = Pen(layout, top)

    def label(net, layer, x, y):
        top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(net, x, y))

    x_yb, x_ig = inverter(layout, top)
    # tracks: n0..n3 and the four phases across the slices, y on to the inverter
    for y in Y_N:
        pen.box("met2", X_TRACK[0] + 0.6, y - 0.16, X_TRACK[1], y + 0.16)
    for net, y in Y_C.items():
        pen.box("met2", X_TRACK[0], y - 0.16, X_TRACK[1], y + 0.16)
        label(net, "met2", X_TRACK[0] + 0.2, y)
    # the shields: metal2 over the same length, strapped at the right to the vss rail
    y_vss, y_vdd = rails_y()
    for y in Y_S:
        pen.box("met2", X_TRACK[0], y - 0.16, X_STRAP + 0.16, y + 0.16)
        via1(pen, X_STRAP, y)
    pen.box("met1", X_STRAP - 0.115, y_vss, X_STRAP + 0.115, Y_S[-1])
    for y in (Y_YLO, Y_YHI):
        pen.box("met2", X_YL, y - 0.16, X_YJ + 0.16, y + 0.16)
    pen.box("met2", X_YJ - 0.16, Y_YLO, X_YJ + 0.16, Y_YHI)
    pen.box("met2", x_ig, Y_INVG - 0.16, X_YJ, Y_INVG + 0.16)
    label("y", "met2", X_YJ, (Y_YLO + Y_YHI) / 2)
    # a_i pads
    for i in range(NWIN):
        x = i * SLICE + X_A + 3 * SD + 2.5 * L
        label(f"a{i}", "met3", x, Y_A)
    # yb: a met2 pad on its line
    via1(pen, x_yb, Y_YB)
    pen.box("met2", x_yb - 0.16, Y_YB - 0.3, x_yb + 0.16, Y_YB + 0.3)
    label("yb", "met2", x_yb, Y_YB)
    # rails over their taps, n-well over the PMOS row
    x1, x2 = X_TRACK[0], X_YJ + 0.5
    tapbar(Pen(layout, top, swap=True), y_vss - 0.205, x1 + 0.2, y_vss + 0.205, x2 - 0.2, "p")
    tapbar(Pen(layout, top, swap=True), y_vdd - 0.205, x1 + 0.2, y_vdd + 0.205, x2 - 0.2, "n")
    pen.box("met1", x1, y_vss - RAIL_H / 2, x2, y_vss + RAIL_H / 2)
    pen.box("met1", x1, y_vdd - RAIL_H / 2, x2, y_vdd + RAIL_H / 2)
    # one implant over each row, so that the slices' implants do not leave narrow gaps
    pen.box("nsdm", x1 + 0.2, -max(WN3, WN4, WNI) - 0.125, x2 - 0.2, 0.125)
    pen.box("psdm", x1 + 0.2, YP - 0.125, x2 - 0.2, YP + max(WP3, WP4 / NF4, WPI) + 0.125)
    pen.box("nwell", x1 - 0.2, YP - 0.18 - 0.1, x2 + 0.2, y_vdd + 0.205 + 0.18 + 0.1)
    label("vss", "met1", x1 + 0.3, y_vss)
    label("vdd", "met1", x1 + 0.3, y_vdd)
    layout.write(path)
    write_lef(layout, top, lef_path, PINS)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tx_mux4to1.py OUTPUT.gds OUTPUT.lef")
    main(sys.argv[1], sys.argv[2])
