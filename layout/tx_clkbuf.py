"""Layout of tx_clkbuf (buffer of one 750 MHz clock phase, y and yb; SKY130), drawn with klayout.db.

Usage: $PYTHON_EXE layout/tx_clkbuf.py build/layout/tx_clkbuf.gds build/layout/tx_clkbuf.lef

It writes the GDS and the block's LEF abstract (layout/lef.py: pins on their labelled metal, all
other metal as obstruction).

What it draws (circuits/tx_clkbuf.spice, device for device; 20 MOSFETs in 76 fingers): one row of
columns, each column one inverter (or the transmission gate), its NMOS under its PMOS on shared
vertical poly; the p-tap and vss rail along the bottom, the n-tap and vdd rail along the top.
The y path (T, XM2, A1, XO2, A2) is drawn left of the middle, the yb path (B0, XM1, B1, XO1, B2)
its mirror image right of it: every column of one path has its twin at the same distance from the
middle with the same number of fingers, the same contacts and the same wires, so that the two
outputs and the two middle nodes see the same drawn load. The middle pair differs: T (a
transmission gate, its NMOS gate on vdd and its PMOS gate on vss, each taken to its rail on
metal3; n 1.05 / p 2.1 um) against B0 (an inverter from a; n 0.84 / p 2 um); both have one finger
of the same length. And A2's PMOS fingers are 2.775 um wide against B2's 3.75 um (22.2 against
30 um in all: y's duty offset, circuits/tx_clkbuf.spice).
Column floorplan, bottom to top: vss rail (metal1 over the p-tap), the NMOS fingers (tops aligned
at y = 0), a 0.9 um gap in which a poly bar joins the column's gates and a li bar takes them to a
contact at the column's outer side, the PMOS fingers (bottoms aligned at the n-well's inner edge),
the vdd rail (metal1 over the n-tap). Each source strip runs down (NMOS) or up (PMOS) to its rail
on metal1; each drain strip runs from the NMOS across the gap to the PMOS on metal1. Signals run
on seven metal2 tracks over the PMOS, one net each, from bottom to top ta, ma, y, a, yb, mb, tb,
an order symmetric about a: y's neighbours (ma, a) mirror yb's (a, mb), ma's (ta, y) mirror mb's
(yb, tb). A drain reaches its track by a via on its strip, a gate by a metal1 line up the channel
beside its column; every drain strip and every gate channel (but T's) runs up to the same height
(STUB_TOP) whatever its track, so that twins carry equal stubs. Ports: a, y, yb on their metal2
tracks; vdd, vss on their metal1 rails.

Current density (the rule of the drawn tx_sst_half: at most 1 mA per um on metal1 and metal2,
0.15 mA a via; about a third of the kit's DC average limits at 90 C): the block draws up to about
0.97 mA on average (1.84 mW at ff, benches/clkbuf_load), so each rail is 1.2 um of metal1, enough
when the lane feeds it from one end; each output charges about 125 fF (its load and this wiring)
at 750 MHz, 2 C vdd f = about 0.35 mA of average current through its driver, so the y and yb
tracks are 0.5 um wide and A2 / B2 reach them through one via on each of their four drain strips
(0.6 mA by the rule); each of A2's five source strips carries a fifth of it.

One place for a planted slip: the list VIA_DRAINS below, the drain strips that take a via to
their output track (every drain strip of every column).

The kit's KLayout PCells are not used; the devices are drawn here with the pieces of
layout/draw.py (MOSFET strips with their contacts, taps, vias).
"""
import sys

import klayout.db as pya

from draw import LAYERS, Pen, mcon_m1, mos, polycon, stack3, tapbar, via1
from lef import write_lef

L = 0.15
SD = 0.29                # source/drain region length between gates
YP = 0.9                 # bottom of the PMOS diffusions (NMOS tops at 0)
Y_GATE = 0.45            # centre of the gate bars in the gap
GAP_X = 1.1              # diffusion to diffusion between neighbouring columns
MID_GAP = 1.1            # between the two middle columns (T and B0)
Y_VSS, Y_VDD = -2.4, 6.05          # rail centres (tap bars under them)
RAIL_W = 1.2
Y_NWELL_TOP = 6.5
TRACK_Y = {"ta": 1.2, "ma": 1.8, "y": 2.45, "a": 3.1, "yb": 3.75, "mb": 4.4, "tb": 5.0}
# every drain strip and gate channel but T's runs up to here, whatever its track: equal stubs
STUB_TOP = 5.16
TRACK_W = {"y": 0.5, "yb": 0.5}    # others 0.32 (a via pad)
Y_TN_GATE = -1.45        # T's NMOS gate contact (under its diffusion)
Y_TP_GATE = 5.0          # T's PMOS gate contact (over its diffusion)

# Columns of each path from the middle outwards: (name, NMOS w, PMOS w, fingers, gate net, drain
# net). The yb path's twin follows it (same sizes); circuits/tx_clkbuf.spice gives the sizes.
Y_PATH = [("T", 1.05, 2.1, 1, None, "ta"), ("XM2", 1.5, 3.5, 2, "mb", "ma"),
          ("A1", 6.08, 13.92, 4, "ta", "ma"), ("XO2", 4.0, 10.0, 4, "yb", "y"),
          ("A2", 8.24, 22.2, 8, "ma", "y")]
YB_PATH = [("B0", 0.84, 2.0, 1, "a", "tb"), ("XM1", 1.5, 3.5, 2, "ma", "mb"),
           ("B1", 6.08, 13.92, 4, "tb", "mb"), ("XO1", 4.0, 10.0, 4, "y", "yb"),
           ("B2", 8.24, 30.0, 8, "mb", "yb")]

# The drain strips that take a via to their output track: (column, drain index from the middle).
VIA_DRAINS = [(name, k) for name, _, _, nf, _, _ in Y_PATH + YB_PATH for k in range((nf + 1) // 2)]

PINS = {"a": "INPUT", "y": "OUTPUT", "yb": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}


def sd_nets(nf, drain, source, inner_first):
    """Nets of the S/D regions from the middle outwards: one finger drain then source, more
    fingers source, drain, source, ... (sources at both ends)."""
    if nf == 1:
        return [drain, source]
    return [source if i % 2 == 0 else drain for i in range(nf + 1)]


class Tracks:
    """The points that each metal2 track must reach, drawn at the end."""

    def __init__(self):
        self.points = {}

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)


def column(layout, cell, x_inner, side, spec, tracks):
    """One column: the NMOS and PMOS strips, drains bridged, sources to the rails, the gate bar
    and its contact at the outer side, a via from each drain strip (VIA_DRAINS) to its track and
    from the gate contact up the channel to its track. side -1: left of the middle, +1: right.
    Returns the column's outer diffusion edge (x)."""
    name, wn, wp, nf, gate, drain = spec
    total = (nf + 1) * SD + nf * L
    x0 = x_inner if side > 0 else x_inner - total
    pen = Pen(layout, cell)
    sdl = [SD] * (nf + 1)
    special = name == "T"
    wfn, wfp = wn / nf, wp / nf                       # finger widths
    # shared gates: the NMOS poly runs up across the gap to the PMOS; T's two gates are apart,
    # each run out to its own contact (under the NMOS, over the PMOS)
    n_ext = (-Y_TN_GATE + 0.165 - wfn, 0.13) if special else (0.13, YP)
    p_ext = (0.13, Y_TP_GATE + 0.165 - YP - wfp) if special else (0.0, 0.13)
    cn, gn, mun, _ = mos(Pen(layout, cell, ox=x0, oy=-wfn, swap=True), wfn, L, sdl, "n",
                         ext_lo=n_ext[0], ext_hi=n_ext[1])
    cp, gp, mup, _ = mos(Pen(layout, cell, ox=x0, oy=YP, swap=True), wfp, L, sdl, "p",
                         ext_lo=p_ext[0], ext_hi=p_ext[1])
    if special:
        nets = ["a", "ta"]                            # from the middle outwards
    else:
        nets = sd_nets(nf, drain, "s", True)
    # S/D index 0 is at x0: from the middle outwards on the right, inwards on the left
    order = list(range(nf + 1)) if side > 0 else list(reversed(range(nf + 1)))
    drains_seen = 0
    for k, i in enumerate(order):
        net = nets[k]
        x = x0 + cn[i]
        n_lo, n_hi = -wfn + mun[0], -wfn + mun[1]
        p_lo, p_hi = YP + mup[0], YP + mup[1]
        if net == "s":
            pen.box("met1", x - 0.115, Y_VSS, x + 0.115, n_hi)
            pen.box("met1", x - 0.115, p_lo, x + 0.115, Y_VDD)
            continue
        top = TRACK_Y[net] + 0.16 if special else max(p_hi, STUB_TOP)
        pen.box("met1", x - 0.115, n_lo, x + 0.115, top)
        if special or (name, drains_seen) in VIA_DRAINS:
            via1(pen, x, TRACK_Y[net])
            tracks.add(net, x)
        drains_seen += 1
    x_outer = x0 + total if side > 0 else x0
    if special:
        # T: NMOS gate to vdd (contact under it, outer side), PMOS gate to vss (over it, middle
        # side), each up or down to its rail on metal3
        xg = x0 + (gn[0][0] + gn[0][1]) / 2
        x_n, x_p = xg + 0.5 * side, xg - 0.5 * side
        for xc, yc in ((x_n, Y_TN_GATE), (x_p, Y_TP_GATE)):
            pen.box("poly", min(xc, xg - 0.075), yc - 0.165, max(xc, xg + 0.075), yc + 0.165)
            polycon(pen, xc, yc)
            stack3(pen, xc, yc)
        stack3(pen, x_n, Y_VDD)
        stack3(pen, x_p, Y_VSS)
        pen.box("met3", x_n - 0.25, Y_TN_GATE, x_n + 0.25, Y_VDD)
        pen.box("met3", x_p - 0.25, Y_VSS, x_p + 0.25, Y_TP_GATE)
        return x_outer
    # gate bar: poly across the gates, a licon on each, li out to the channel contact
    xs = [x0 + (g1 + g2) / 2 for g1, g2 in gn]
    pen.box("poly", min(xs) - 0.165, Y_GATE - 0.165, max(xs) + 0.165, Y_GATE + 0.165)
    pen.box("npc", min(xs) - 0.185, Y_GATE - 0.185, max(xs) + 0.185, Y_GATE + 0.185)
    for xg in xs:
        pen.sq("licon", xg, Y_GATE, 0.085)
    x_ch = x_outer + side * GAP_X / 2
    pen.box("li", min(min(xs), x_ch) - 0.165, Y_GATE - 0.165, max(max(xs), x_ch) + 0.165,
            Y_GATE + 0.165)
    mcon_m1(pen, x_ch, Y_GATE)
    y_t = TRACK_Y[gate]
    pen.box("met1", x_ch - 0.115, Y_GATE, x_ch + 0.115, STUB_TOP)
    via1(pen, x_ch, y_t)
    tracks.add(gate, x_ch)
    return x_outer


def main(path, lef_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tx_clkbuf")
    pen = Pen(layout, top)
    tracks = Tracks()
    edges = []
    for side, specs in ((-1, Y_PATH), (1, YB_PATH)):
        x = side * MID_GAP / 2
        for spec in specs:
            x = column(layout, top, x, side, spec, tracks)
            x += side * GAP_X
        edges.append(x - side * GAP_X)
    x_lo, x_hi = edges[0] - GAP_X, edges[1] + GAP_X
    # rails and taps along the whole row; the n-well over every PMOS
    for yc, kind in ((Y_VSS, "p"), (Y_VDD, "n")):
        tapbar(Pen(layout, top, swap=True), yc - 0.205, x_lo + 0.3, yc + 0.205, x_hi - 0.3, kind)
        pen.box("met1", x_lo, yc - RAIL_W / 2, x_hi, yc + RAIL_W / 2)
    pen.box("nwell", x_lo, YP - 0.18, x_hi, Y_NWELL_TOP)
    # metal2 tracks
    for net, xs in tracks.points.items():
        half = TRACK_W.get(net, 0.32) / 2
        y = TRACK_Y[net]
        pen.box("met2", min(xs) - 0.16, y - half, max(xs) + 0.16, y + half)

    def label(net, layer, x, y):
        top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(net, x, y))

    for net in ("a", "y", "yb"):
        xs = tracks.points[net]
        label(net, "met2", (min(xs) + max(xs)) / 2, TRACK_Y[net])
    label("vss", "met1", 0.0, Y_VSS)
    label("vdd", "met1", 0.0, Y_VDD)
    layout.write(path)
    write_lef(layout, top, lef_path, PINS)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tx_clkbuf.py OUTPUT.gds OUTPUT.lef")
    main(sys.argv[1], sys.argv[2])
