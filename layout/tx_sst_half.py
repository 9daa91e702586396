"""Layout of tx_sst_half (one output of the SST driver, SKY130), drawn with klayout.db.

Usage: $PYTHON_EXE layout/tx_sst_half.py build/layout/tx_sst_half.gds build/layout/tx_sst_half.lef

It writes the GDS and the block's LEF abstract (layout/lef.py: pins on their labelled metal, all
other metal as obstruction).

What it draws (circuits/tx_sst_half.spice, device for device; 896 MOSFETs, 32 res_high_po):
  - one leg cell, tx_sst_half_leg (26 schematic devices, 93 drawn fingers), stepped 32 times
    side by side at LEG_PITCH = 9.3 um (a row of 297.6 um); every leg's res_high_po body sits in
    the same row, in the same orientation (pad head down);
  - a dummy res_high_po_1p41 at each end of that row, heads and body on vss through a p-tap
    beside it (a shorted dummy, which lvs drops), so that the end legs' resistors have a
    neighbour on both sides like the others;
  - the trim decode and en buffer: one row of devices under the array's left end (six gate sets,
    one for each code bit), every signal terminal taken up to its net's metal2 track above the
    row, the fourteen outputs taken up a routing column (metal1) at the left to their trim-gate
    buses (metal2, along the legs);
  - the buses (main(); their numbers are layout/busres.py's, which computes their resistances
    from the same numbers and the kit's technology LEF, and which this script prints):
    m and p, one metal2 track each along the legs, 1.1 um apart (every leg taps each with the
    same short stub), each doubled by a 1.0 um metal4 strip (m's under the tracks, p's above
    them, 3.7 um apart) through a via stack (two via2, a 0.9 um metal3 stub, two via3) in every
    leg and at the pin end, so that the far legs switch about as early as the near ones; the pad
    bus, a 2.0 um metal3 strip over the pad heads (each head up to it through 12 via and 9 via2
    cuts), doubled by a 10 um metal4 bar through 32 via3 cuts in every leg, its pin a metal5
    stripe at the block's middle, on the bar through 18 via4 cuts, down to the block's bottom
    edge; vss and vdd, the metal3 buses (6.0 and 5.6 um, and the 0.8 um vss strap under the
    AOI22s), each doubled by a metal4 bar (12.0, 21.5 and 3.5 um) through via3 arrays in every
    leg, their pins metal5 stripes 3.2 um wide across the whole height of the block at leg
    boundaries (vss at 0, 8, 24 and 32, vdd at 4, 12, 20 and 28), where the chip's grid meets
    them, on the bars through via4 arrays; the decode's supplies come from the metal3 straps at
    the left end, on the buses.
Leg floorplan, bottom to top: the NMOS trim units (three vertical strips of lvt fingers, gates
on poly combs, vss lines over p-taps, the sn lines between: A nt1..nt4, B nt5, C the base ntb
with the half unit nt0, one 2.5 um finger, above it), the pad bus over the res_high_po
pad heads, the output stage (data NMOS under the data PMOS, which sits in its own n-well island
tied to sp by an n-tap; the res_high_po beside them, its upper head to o by a metal2 jumper),
the post inverter and the tap select (two tri-state inverters on one NMOS and one PMOS strip,
gates m, enable, enable, p; NMOS under PMOS, the m and p buses between them), and the PMOS trim units in the vdd n-well that runs along the array (two strips: D
pt1..pt5, E the base ptb at its top with the half unit pt0, one 1.05 um finger, under it).
Block: 322.73 x 86.47 um (27 905 um2) with the decode and the supply straps; metals li and
met1 to met5.

Current-density rule used for the supplies, the pad bus and each leg's current path: at most
1 mA per um of width on met1 and met2, 2 mA per um on met3 and met4, 3 mA per um on met5, 0.15 mA
per via, via2 or via3 cut and 0.8 mA per via4 cut, about a third to a half of the kit's DC
average limits at Tj = 90 C (met1/met2 2.8 mA/um, met3/met4 6.8 mA/um, met5 10.17 mA/um, via
0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA per cut: DCCURRENTDENSITY AVERAGE in the kit's
nominal technology LEF of sky130_fd_sc_hd), for the 100 C corner and the peaks of the edges. A
half carries about 9.5 mA DC at 1.89 V, a leg about 0.3 mA (the AOI22s' strap about 0.15 mA a
leg of switching current). layout/busres.py checks every piece of the pad and supply buses
against the rule with those currents (the worst: the pad pin's via4 array, 67 % of it).

Two one-line places for planted slips: TRIM_FINGERS (the number of fingers of each trim unit,
used for drawing; the comb contacts and the strips follow it) and the line in leg_cell() that
contacts the select's p-branch input (the shared gate of xspn/xspp) under the p bus.

The kit's KLayout PCells are not used; the devices are drawn here, with the pieces of
layout/draw.py (MOSFET strips with their contacts, taps, vias), and the res_high_po with its
heads (head, slot and implant geometry read from Magic's sky130 generator, res_high_po_1p41
without guard ring, and redrawn here).
"""
import sys
from pathlib import Path

import klayout.db as pya

from draw import LAYERS, Pen, mos, polycon, stack3, tapbar, via1
from lef import write_lef
import busres

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txlane.codes import CODE_BITS  # noqa: E402  (the trim code's bits: pu0..pu5, pd0..pd5)

NLEG = 32
LEG_PITCH = 9.3
PWR_W = 5.6

# Fingers of each trim unit (each finger a device of the schematic's w and l; lvs merges them).
# pt0 / nt0 are the half-weight units (one finger each, about twice a unit's length).
TRIM_FINGERS = {"pt0": 1, "pt1": 1, "pt2": 2, "pt3": 4, "pt4": 8, "pt5": 16, "ptb": 8,
                "nt0": 1, "nt1": 1, "nt2": 2, "nt3": 4, "nt4": 8, "nt5": 16, "ntb": 7}
# Sizes of the trim units (circuits/tx_sst_half.spice): width, length.
UNIT_P, HALF_P, BASE_P = (0.71, 0.5), (0.71, 1.05), (0.65, 0.5)
UNIT_N, HALF_N, BASE_N = (0.53, 1.2), (0.53, 2.5), (0.46, 1.2)


def trim_strip(pen, w, l, groups, kind, tap_kind, tap=True):
    """Trim units in one vertical strip: gates on combs at the left (u < 0), odd S/D to the
    left line (over the tap, the supply), even S/D to the right line (the trim node).
    groups: [(net, fingers, S/D index of its comb contact)]. Returns the contacts' v by net,
    the S/D centres and the strip's length."""
    nf = sum(count for _, count, _ in groups)
    centres, gates, mu, total = mos(pen, w, l, [0.29] * (nf + 1), kind, lvt=True, ext_lo=0.58)
    pads, first = {}, 0
    for net, count, at in groups:
        g1, g2 = gates[first][0], gates[first + count - 1][1]
        vc = centres[at]
        inside = first < at <= first + count - 1 or at == first == 0 or at == first + count == nf
        if not inside or at % 2:
            raise ValueError(f"comb contact of {net} at S/D {at} is not inside its group")
        pen.box("poly", -0.58, min(g1, vc - 0.165), -0.25, max(g2, vc + 0.165))
        polycon(pen, -0.415, vc)
        via1(pen, -0.415, vc)
        pads[net] = vc
        first += count
    for i, c in enumerate(centres):
        if i % 2:
            pen.box("met1", -1.11, c - 0.115, mu[1], c + 0.115)
        else:
            pen.box("met1", mu[0], c - 0.115, w + 0.57, c + 0.115)
    pen.box("met1", -1.11, 0, -0.79, total)
    pen.box("met1", w + 0.25, 0, w + 0.57, total)
    if tap:
        tapbar(pen, -1.155, 0, -0.745, total, tap_kind)
    return pads, centres, total


def res_1p41(pen, uc, v0, length=2.5):
    """res_high_po_1p41 along v from v0: 2.08 um heads (two 0.19 x 2.0 licon slots each),
    rpm 0.2, npc 0.095 and psdm 0.11 around the poly. Returns the centres (v) of its heads."""
    head = 2.08
    top = v0 + 2 * head + length
    pen.box("poly", uc - 0.705, v0, uc + 0.705, top)
    pen.box("rpm", uc - 0.905, v0 - 0.2, uc + 0.905, top + 0.2)
    pen.box("npc", uc - 0.8, v0 - 0.095, uc + 0.8, top + 0.095)
    pen.box("psdm", uc - 0.815, v0 - 0.11, uc + 0.815, top + 0.11)
    pen.box("polyres", uc - 0.705, v0 + head, uc + 0.705, v0 + head + length)
    heads = []
    body_lo, body_hi = v0 + head, v0 + head + length
    for side in (-1, 1):
        # the licon slots, li and mcons start at the body's end; the head runs 2.08 um outwards
        edge = body_lo if side < 0 else body_hi
        far = edge + side * head
        for du in (-0.355, 0.355):
            pen.box("licon", uc + du - 0.095, edge, uc + du + 0.095, edge + side * 2.0)
        pen.box("li", uc - 0.705, edge - side * 0.08, uc + 0.705, far)
        for i in range(4):
            for j in range(6):
                pen.sq("mcon", uc - 0.54 + i * 0.36, edge + side * (0.095 + j * 0.36), 0.085)
        pen.box("met1", uc - 0.655, edge - side * 0.055, uc + 0.655, far - side * 0.03)
        heads.append(round((edge + far) / 2, 4))
    return heads


def comb_groups(names, pitch, v0, taken):
    """Each trim unit's comb contact: an even S/D inside its group (or a free strip end), the one
    nearest the group's middle whose bus keeps 0.6 um from the buses already placed."""
    groups, first = [], 0
    nf = sum(TRIM_FINGERS[n] for n in names)
    for net in names:
        count = TRIM_FINGERS[net]
        last = first + count - 1
        cands = [p for p in range(first + 1, last + 1) if p % 2 == 0]
        cands += [p for p in (0,) if first == 0] + [p for p in (nf,) if last + 1 == nf and nf % 2 == 0]
        cands.sort(key=lambda p: abs(p - (first + last + 1) / 2))
        pick = next((p for p in cands if all(abs(v0 + 0.145 + p * pitch - t) >= 0.6 for t in taken)), None)
        if pick is None:
            raise ValueError(f"no place for the comb contact of {net}")
        taken.append(round(v0 + 0.145 + pick * pitch, 4))
        groups.append((net, count, pick))
        first += count
    return groups


def clear_origin(v0, taken):
    """The lowest origin from v0 up (5 nm steps) at which a one-finger strip's comb contact
    (S/D 0, at v0 + 0.145) keeps 0.6 um from the buses already placed."""
    v = v0
    while any(abs(v + 0.145 - t) < 0.6 for t in taken):
        v = round(v + 0.005, 4)
    return v


# Leg geometry (um, leg frame; x across the leg, y up)
Y1 = 0.6                 # bottom of the NMOS trim strips
X_A, X_B, X_C = 1.3, 3.18, 5.08
Y_SNJ = (24.95, 25.35)   # the sn join above the NMOS trim strips
XR, Y_RES = 1.2, 25.7    # res_high_po centre (x) and bottom of its poly
X0 = 2.6                 # data NMOS/PMOS column (left edge of their diffusion)
Y_DN = 25.6              # data NMOS diffusion bottom (W = 3 um along y)
Y_DP = Y_DN + 3.8        # data PMOS diffusion bottom (W = 8 um along y)
Y_NW5 = 39.56            # bottom of the vdd n-well of the PMOS trim units and the select's PMOS
XI, XA = 4.3, 5.84       # post inverter and tap select (left edges of their diffusions)
YP = Y_NW5 + 0.18        # select / inverter PMOS diffusion bottom
YN_TOP = YP - 3.0        # select / inverter NMOS diffusion top
SEL_N, SEL_P = 1.40, 4.0  # the select's NMOS and PMOS strip widths (each of its four gates)
Y_C = YN_TOP + 0.65      # gate-contact row of the select and the inverter; the post track
BUS_Y = {"m": Y_C + 0.55, "p": Y_C + 1.65}   # 1.1 um apart: little m-p coupling
Y_D = 39.8               # bottom of the PMOS trim strip D
Y_VSS2 = (33.9, 34.7)    # met3 vss strap under the AOI22's NMOS
VSS_BUS = (2.5, 8.5)     # met3 vss bus over the NMOS trim units
VDD_BUS = (43.6, 43.6 + PWR_W)
LEG_TOP = 65.0


def bus_contact(pen, x, bus):
    """A gate's poly contact right under one of the m / p buses, with its via up to it."""
    polycon(pen, x, BUS_Y[bus])
    via1(pen, x, BUS_Y[bus])


def leg_cell(layout):
    """One leg, tx_sst_half_leg. Returns the cell, the trim-gate buses' y, the pad-head box and
    the post track's x range."""
    cell = layout.create_cell("tx_sst_half_leg")

    def pen(**k):
        return Pen(layout, cell, **k)

    top_pen = pen()
    buses, taken = {}, []
    # --- NMOS trim units: strips A (nt0..nt3), B (nt4, mirrored) and C (ntb) ---
    pitch_n = 1.2 + 0.29
    vss_lines, sn_lines = [X_A - 0.95, X_C - 0.95], [X_A + 0.53 + 0.41, X_C + 0.46 + 0.41]
    spans = {}
    for name, ox, mx, w, nets in (("A", X_A, False, UNIT_N[0], ["nt1", "nt2", "nt3", "nt4"]),
                                  ("B", X_B, True, UNIT_N[0], ["nt5"]), ("C", X_C, False, BASE_N[0], ["ntb"])):
        groups = comb_groups(nets, pitch_n, Y1, taken)
        pads, centres, total = trim_strip(pen(ox=ox, oy=Y1, mx=mx), w, UNIT_N[1], groups, "n", "p", tap=name == "A")
        buses.update({net: Y1 + v for net, v in pads.items()})
        spans[name] = (centres, total)
    # the NMOS half unit nt0: one finger of its own length in strip C's column above the base,
    # on C's vss line (left) and sn line (right); its lvtn and nsdm merge with C's
    y_hn = clear_origin(Y1 + spans["C"][1] + 0.3, taken)
    groups = comb_groups(["nt0"], HALF_N[1] + 0.29, y_hn, taken)
    pads, _, total = trim_strip(pen(ox=X_C, oy=y_hn), HALF_N[0], HALF_N[1], groups, "n", "p", tap=False)
    buses.update({net: y_hn + v for net, v in pads.items()})
    # one nsdm over the 0.3 um gap between the two strips' diffusions (their nsdm would be
    # 0.05 um apart, under nsdm.1's 0.38; the lvtn already overlaps)
    top_pen.box("nsdm", X_C - 0.125, Y1 + spans["C"][1], X_C + HALF_N[0] + 0.125, y_hn)
    if y_hn + total > Y1 + spans["B"][1]:
        raise ValueError("the NMOS half unit reaches above the p-tap of the B / C line")
    # the p-tap under the line that B and C share
    t_bc = max(spans["B"][1], spans["C"][1])
    tapbar(top_pen, vss_lines[1] - 0.205, Y1, vss_lines[1] + 0.205, Y1 + t_bc, "p")
    for x in sn_lines:
        top_pen.box("met1", x - 0.16, Y1, x + 0.16, Y_SNJ[1])
    top_pen.box("met1", sn_lines[0] - 0.16, Y_SNJ[0], sn_lines[1] + 0.16, Y_SNJ[1])
    # vss: stacks to the met3 bus at odd S/D of strip A (the left lines' stubs), on both lines
    for i, c in enumerate(spans["A"][0]):
        y = Y1 + c
        if i % 2 and VSS_BUS[0] + 0.3 <= y <= VSS_BUS[1] - 0.3 and c < spans["B"][1] and c < spans["C"][1]:
            for x in vss_lines:
                stack3(top_pen, x, y)
    # --- output stage: data NMOS (sn), data PMOS (sp, own n-well), res_high_po ---
    heads = res_1p41(top_pen, XR, Y_RES)
    dn = pen(ox=X0, oy=Y_DN, swap=True)
    cn, gn, mun, _ = mos(dn, 3.0, 0.15, [0.29, 0.29, 0.29], "n", lvt=True, ext_hi=0.8)
    dp = pen(ox=X0, oy=Y_DP, swap=True)
    cp, gp, mup, _ = mos(dp, 8.0, 0.15, [0.29, 0.29, 0.29], "p", ext_lo=0.8)
    x_o = X0 + cn[1]
    for c in (cn[0], cn[2]):        # sn: down to the join
        top_pen.box("met1", X0 + c - 0.115, Y_SNJ[0], X0 + c + 0.115, Y_DN + mun[1])
    # the two gates on one bar in the gap, contacted at the right
    y_bar = Y_DN + 3.4
    x_gc = X0 + 1.17 + 0.465
    top_pen.box("poly", X0 + gn[0][0], y_bar - 0.1, x_gc, y_bar + 0.1)
    polycon(top_pen, x_gc, y_bar)
    # o: one line from the data NMOS drain to the data PMOS drain, 0.36 um across the gap
    top_pen.box("met1", x_o - 0.18, Y_DN + mun[1] - 0.3, x_o + 0.18, Y_DP + mup[0] + 0.3)
    top_pen.box("met1", x_o - 0.16, Y_DN + mun[0], x_o + 0.16, Y_DP + mup[1])   # 0.32 for 0.3 mA
    # o to the res_high_po's upper head: a met2 jumper (two vias at each end)
    for x in (x_o, XR):
        for y in (31.0, 31.4):
            via1(top_pen, x, y)
        top_pen.box("met1", x - 0.16, 30.84, x + 0.16, 31.56)
    top_pen.box("met2", XR - 0.16, 30.84, x_o + 0.16, 31.56)
    # data PMOS n-well island on sp, its n-tap above the diffusion, sp to the tap
    y_tap = Y_DP + 8.0 + 0.3
    tapbar(pen(ox=X0, swap=True), y_tap, 0.0, y_tap + 0.41, 1.0, "n")
    top_pen.box("met1", X0 + 0.03, y_tap + 0.045, X0 + 1.14, y_tap + 0.365)
    nw_top = y_tap + 0.41 + 0.18
    top_pen.box("nwell", X0 - 0.18, Y_DN + 3.0 + 0.34, X0 + 1.17 + 0.18, nw_top)
    for c in (cp[0], cp[2]):
        top_pen.box("met1", X0 + c - 0.115, Y_DP + mup[0], X0 + c + 0.115, y_tap + 0.205)
    # --- PMOS trim units: strip D (pt0..pt4) and E (ptb, mirrored, top-aligned) ---
    pitch_p = 0.5 + 0.29
    d_nets = [f"pt{k}" for k in range(1, CODE_BITS)]
    d_groups = comb_groups(d_nets, pitch_p, Y_D, taken)
    pads, d_centres, d_total = trim_strip(pen(ox=X_A, oy=Y_D), UNIT_P[0], UNIT_P[1], d_groups, "p", "n")
    buses.update({net: Y_D + v for net, v in pads.items()})
    x_e = X_A + 0.71 + 0.82 + 0.65
    # the PMOS half unit pt0: one finger of its own length in strip E's column under the base
    # (mirrored like E, on E's vdd line with an n-tap under it, its sp side on D's sp line), its
    # comb's bus above the vdd stacks
    y_hp = clear_origin(VDD_BUS[1] + 0.5, taken)
    h_groups = comb_groups(["pt0"], HALF_P[1] + 0.29, y_hp, taken)
    pads, _, h_total = trim_strip(pen(ox=x_e, oy=y_hp, mx=True), HALF_P[0], HALF_P[1], h_groups, "p", "n")
    buses.update({net: y_hp + v for net, v in pads.items()})
    # E: top-aligned with D, its S/D in step with D's; above the half unit if D is too short
    e_fingers = TRIM_FINGERS["ptb"]
    e_total = 0.29 + e_fingers * pitch_p
    shift = (sum(TRIM_FINGERS[n] for n in d_nets) - e_fingers) % 2
    y_e = Y_D + d_total - e_total - shift * pitch_p
    while y_e < y_hp + h_total + 0.3:
        y_e = round(y_e + 2 * pitch_p, 4)
    if y_e + e_total > LEG_TOP - 0.3:
        raise ValueError("strip E does not fit between the PMOS half unit and the top of the leg")
    e_groups = comb_groups(["ptb"], pitch_p, y_e, taken)
    pads, e_centres, _ = trim_strip(pen(ox=x_e, oy=y_e, mx=True), BASE_P[0], BASE_P[1], e_groups, "p", "n")
    buses.update({net: y_e + v for net, v in pads.items()})
    x_sp = X_A + 0.71 + 0.41
    x_evdd = x_e + 0.95
    # sp: the shared line down to the data PMOS's n-tap, and up to E's top (D's and E's right lines)
    top_pen.box("met1", x_sp - 0.16, y_tap + 0.045, x_sp + 0.16, Y_D + 0.3)
    top_pen.box("met1", x_sp - 0.16, Y_D, x_sp + 0.16, max(Y_D + d_total, y_e + e_total))
    top_pen.box("met1", x_sp - 0.16, y_tap + 0.045, X0 + 0.6, y_tap + 0.365)
    # vdd: stacks to the met3 bus at odd S/D of D, on D's line and on E's line (taken down)
    top_pen.box("met1", x_evdd - 0.16, VDD_BUS[0] + 1.7, x_evdd + 0.16, y_e + 0.3)
    for i, c in enumerate(d_centres):
        y = Y_D + c
        if i % 2 and VDD_BUS[0] + 0.3 <= y <= VDD_BUS[1] - 0.3:
            stack3(top_pen, X_A - 0.95, y)
            if y >= VDD_BUS[0] + 1.86:
                stack3(top_pen, x_evdd, y)
    top_pen.box("nwell", -0.6, Y_NW5, LEG_PITCH + 0.6, LEG_TOP)
    # --- post inverter and the tap select: two tri-state inverters on one NMOS and one PMOS
    # strip (gates m, enable, enable, p; g in the middle), NMOS under PMOS, the m and p buses
    # between them. The outer gates (m, p) are one poly from strip to strip, contacted under
    # their bus; the enable gates are split: NMOS postb / post, PMOS post / postb. postb runs
    # in poly from the NMOS's first enable gate to the PMOS's second; post reaches the PMOS's
    # first enable gate in li from the inverter's gate.
    sdl = [0.29, 0.45, 0.75, 0.75, 0.29]
    an = pen(ox=XA, oy=YN_TOP - SEL_N, swap=True)
    can, gan, muan, _ = mos(an, SEL_N, 0.15, sdl, "n", contacted=[True, False, True, False, True])
    ap = pen(ox=XA, oy=YP, swap=True)
    cap, gap, muap, _ = mos(ap, SEL_P, 0.15, sdl, "p", contacted=[True, False, True, False, True])
    inn = pen(ox=XI, oy=YN_TOP - 0.42, swap=True)
    cin, gin, muin, _ = mos(inn, 0.42, 0.15, [0.29, 0.75], "n", ext_hi=YP - YN_TOP)
    inp = pen(ox=XI, oy=YP, swap=True)
    cip, gip, muip, _ = mos(inp, 0.84, 0.15, [0.29, 0.75], "p", ext_lo=0.0)
    xs = [XA + (g1 + g2) / 2 for g1, g2 in gan]          # gate columns: m, enable 1, enable 2, p
    x_inv_g = XI + (gin[0][0] + gin[0][1]) / 2
    y_t = YP - 0.35                                       # contact row under the PMOS strip (licon.9 + psdm.5a: 0.235 to the p diffusion)
    y_z = YN_TOP + 1.9                                    # postb's poly jog
    # poly between the strips: m and p whole; enable 1 NMOS (postb) up to the jog, across to
    # enable 2 and up into the PMOS; enable 2 NMOS (post) up to its contact; enable 1 PMOS (post)
    # down to its contact
    for x in (xs[0], xs[3]):
        top_pen.box("poly", x - 0.075, YN_TOP, x + 0.075, YP)
    top_pen.box("poly", xs[1] - 0.075, YN_TOP, xs[1] + 0.075, y_z + 0.075)
    top_pen.box("poly", xs[1] - 0.075, y_z - 0.075, xs[2] + 0.075, y_z + 0.075)
    top_pen.box("poly", xs[2] - 0.075, y_z - 0.075, xs[2] + 0.075, YP)
    top_pen.box("poly", xs[2] - 0.075, YN_TOP, xs[2] + 0.075, Y_C)
    top_pen.box("poly", xs[1] - 0.075, y_t, xs[1] + 0.075, YP)
    # the select's inputs: the m branch's gate (xsmn/xsmp) from m, the p branch's (xspn/xspp)
    # from p, each contacted right under its bus with the via there
    bus_contact(top_pen, xs[0], "m")
    bus_contact(top_pen, xs[3], "p")
    # the Y_C row: the inverter's gate and enable 2 NMOS (post, on the post track), enable 1
    # NMOS (postb, from the inverter's drains)
    for x in (x_inv_g, xs[1], xs[2]):
        polycon(top_pen, x, Y_C)
    top_pen.box("npc", x_inv_g - 0.185, Y_C - 0.185, xs[2] + 0.185, Y_C + 0.185)
    top_pen.box("npc", xs[0] - 0.185, Y_C - 0.185, xs[0] + 0.185, BUS_Y["m"] + 0.185)
    # the y_t row: post from the inverter's gate to enable 1 PMOS in li
    for x in (x_inv_g, xs[1]):
        top_pen.sq("poly", x, y_t, 0.165)
        top_pen.sq("licon", x, y_t, 0.085)
        top_pen.sq("li", x, y_t, 0.165)
    top_pen.box("npc", x_inv_g - 0.185, y_t - 0.185, xs[1] + 0.185, y_t + 0.185)
    top_pen.box("li", x_inv_g, y_t - 0.085, xs[1], y_t + 0.085)
    top_pen.box("nsdm", XI - 0.125, YN_TOP - SEL_N - 0.125, XA + 3.13 + 0.125, YN_TOP + 0.125)
    top_pen.box("psdm", XI - 0.125, YP - 0.125, XA + 3.13 + 0.125, YP + SEL_P + 0.125)
    # post: one met2 track from the inverter's gate to enable 2 NMOS (the leg's post pin)
    via1(top_pen, x_inv_g, Y_C)
    via1(top_pen, xs[2], Y_C)
    top_pen.box("met2", x_inv_g - 0.16, Y_C - 0.16, xs[2] + 0.16, Y_C + 0.16)
    # postb: the inverter's drains joined across the gap, over to enable 1 NMOS
    x_pb = XI + cin[1]
    top_pen.box("met1", x_pb - 0.115, YN_TOP - 0.42 + muin[1] - 0.1, x_pb + 0.115, YP + muip[0] + 0.1)
    top_pen.box("met1", x_pb - 0.115, Y_C - 0.115, xs[1], Y_C + 0.115)
    # g: the strips' middle S/D, one line from the data stage's gate contact up to the PMOS
    x_gn = XA + can[2]
    top_pen.box("met1", x_gc - 0.15, y_bar - 0.115, x_gn + 0.115, y_bar + 0.115)
    top_pen.box("met1", x_gn - 0.115, y_bar - 0.115, x_gn + 0.115, YP + muap[0] + 0.1)
    # vss of the inverter and the select's NMOS (S/D 0, 4): down to a p-tap under them, met3 strap
    y_vt = (Y_VSS2[0] + Y_VSS2[1]) / 2
    x_split = (XA + can[2] - 0.45, XA + can[2] + 0.45)
    for u1, u2 in ((XI + 0.12, x_split[0]), (x_split[1], XA + 3.13)):
        tapbar(pen(ox=0, oy=0, swap=True), y_vt - 0.205, u1, y_vt + 0.205, u2, "p")
    for x, ytop in ((XI + cin[0], YN_TOP - 0.42 + muin[0]), (XA + can[0], YN_TOP - SEL_N + muan[0]),
                    (XA + can[4], YN_TOP - SEL_N + muan[0])):
        top_pen.box("met1", x - 0.115, y_vt, x + 0.115, ytop + 0.1)
    for x in (XI + cin[0], XA + can[0], XA + can[4]):
        stack3(top_pen, x, y_vt)
    # vdd of the inverter and the select's PMOS (S/D 0, 4): up to stacks on the vdd bus
    y_v = YP + SEL_P + 0.3
    for x, ybot in ((XI + cip[0], YP + muip[1]), (XA + cap[0], YP + muap[1]), (XA + cap[4], YP + muap[1])):
        top_pen.box("met1", x - 0.115, ybot - 0.1, x + 0.115, y_v)
        stack3(top_pen, x, y_v)
    head_box = (XR - 0.655, heads[0] - 1.0, XR + 0.655, heads[0] + 1.0)
    return cell, buses, head_box, (x_inv_g, xs[2])


# Trim decode and en buffer (circuits/tx_sst_half.spice, device for device): one row of
# diffusions, NMOS then PMOS, tops at Y_DEC; every signal S/D and gate goes up to its net's
# metal2 track in the channel above; vss and vdd S/D go down to their rails.
# (kind, w, S/D nets (None: an uncontacted series node), gate nets)
DECODE = ([("n", 0.42, ["vss", "ptb"], ["en"]), ("n", 0.84, ["vss", "ntb"], ["ptb"])]
          + [("n", 0.84, [f"pt{k}", None, "vss"], [f"pu{k}", "en"]) for k in range(CODE_BITS)]
          + [("n", 0.84, [f"ntx{k}", None, "vss"], [f"pd{k}", "en"]) for k in range(CODE_BITS)]
          + [("n", 0.84, ["vss", f"nt{k}"], [f"ntx{k}"]) for k in range(CODE_BITS)]
          + [("p", 0.84, ["vdd", "ptb"], ["en"]), ("p", 1.68, ["vdd", "ntb"], ["ptb"])]
          + [("p", 0.84, ["vdd", f"pt{k}", "vdd"], [f"pu{k}", "en"]) for k in range(CODE_BITS)]
          + [("p", 0.84, ["vdd", f"ntx{k}", "vdd"], [f"pd{k}", "en"]) for k in range(CODE_BITS)]
          + [("p", 1.68, ["vdd", f"nt{k}"], [f"ntx{k}"]) for k in range(CODE_BITS)])
OUTPUTS = (["ptb"] + [f"pt{k}" for k in range(CODE_BITS)] + ["ntb"] + [f"nt{k}" for k in range(CODE_BITS)])
TRACKS = ([f"ntx{k}" for k in range(CODE_BITS)] + ["en"] + [f"pu{k}" for k in range(CODE_BITS)]
          + [f"pd{k}" for k in range(CODE_BITS)] + OUTPUTS)
Y_DEC = -18.5            # top of the decode's diffusions (its 33 tracks end 2.1 um under the legs)
X_DEC = -10.0            # left end of the decode row
X_RC = -17.0             # routing column: output k's line at X_RC + 0.5 k (14 lines, to -10.5)
X_VSS_STRAP = (-19.0, -17.0)
X_VDD_STRAP = (-22.0, -19.6)


def decode(pen):
    """Draws the decode row; returns each track's y and the x of every point on it."""
    y_gc = Y_DEC + 0.45
    track_y = {net: round(y_gc + 0.55 + 0.5 * i, 4) for i, net in enumerate(TRACKS)}
    points = {net: [] for net in TRACKS}
    x, last_kind, x_nw = X_DEC, "n", None
    y_vss = Y_DEC - 0.84 - 0.8           # p-tap bar / vss rail (under the NMOS)
    y_vdd = Y_DEC - 1.68 - 0.8           # n-tap bar / vdd rail (under the PMOS), lower
    x_n_end = None
    for kind, w, sd, gates in DECODE:
        if kind != last_kind:
            x_n_end = x
            x += 0.34 + 0.18 + 0.5
            x_nw = x - 0.5
        last_kind = kind
        sdl = [(0.45 if n is None else 0.29 if n in ("vss", "vdd") else 0.75) for n in sd]
        dev = Pen(pen.layout, pen.cell, ox=x, oy=Y_DEC - w, swap=True)
        centres, gl, mu, total = mos(dev, w, 0.15, sdl, kind, contacted=[n is not None for n in sd],
                                     ext_hi=0.45)
        for c, net in zip(centres, sd):
            if net is None:
                continue
            xc = x + c
            if net in ("vss", "vdd"):
                rail = y_vss if net == "vss" else y_vdd
                pen.box("met1", xc - 0.115, rail, xc + 0.115, Y_DEC - w + mu[1])
            else:
                pen.box("met1", xc - 0.115, Y_DEC - w + mu[0], xc + 0.115, track_y[net])
                via1(pen, xc, track_y[net])
                points[net].append(xc)
        for (g1, g2), net in zip(gl, gates):
            xc = x + (g1 + g2) / 2
            polycon(pen, xc, y_gc)
            pen.box("met1", xc - 0.115, y_gc, xc + 0.115, track_y[net])
            via1(pen, xc, track_y[net])
            points[net].append(xc)
        x += total + 0.4
    x_end = x
    pen.box("nsdm", X_DEC - 0.125, Y_DEC - 0.84 - 0.125, x_n_end - 0.4 + 0.125, Y_DEC + 0.125)
    pen.box("psdm", x_nw + 0.5 - 0.125, Y_DEC - 1.68 - 0.125, x_end - 0.4 + 0.125, Y_DEC + 0.125)
    pen.box("npc", X_DEC, y_gc - 0.185, x_end, y_gc + 0.185)
    # rails and taps
    tapbar(Pen(pen.layout, pen.cell, swap=True), y_vss - 0.205, X_DEC, y_vss + 0.205, x_n_end, "p")
    pen.box("met1", X_VSS_STRAP[0], y_vss - 0.16, x_n_end, y_vss + 0.16)
    tapbar(Pen(pen.layout, pen.cell, swap=True), y_vdd - 0.205, x_nw + 0.3, y_vdd + 0.205, x_end - 0.3, "n")
    pen.box("met1", X_VDD_STRAP[0], y_vdd - 0.16, x_end - 0.3, y_vdd + 0.16)
    pen.box("nwell", x_nw, y_vdd - 0.205 - 0.18 - 0.1, x_end, Y_DEC + 0.18)
    for xs, y in ((X_VSS_STRAP, y_vss), (X_VDD_STRAP, y_vdd)):
        for xv in (xs[0] + 0.5, xs[1] - 0.5):
            stack3(pen, xv, y)
    return track_y, points, (y_vss, y_vdd, x_end)


PINS = {**{net: "INPUT" for net in ["m", "p", "en"] + [f"pu{k}" for k in range(CODE_BITS)] + [f"pd{k}" for k in range(CODE_BITS)]
            + [f"post{k}" for k in range(NLEG)]}, "pad": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}


def main(path, lef_path):
    if (busres.NLEG, busres.LEG_PITCH) != (NLEG, LEG_PITCH) or any(
            abs(busres.SIG_TRACK_Y[n] - BUS_Y[n]) > 1e-6 for n in BUS_Y):
        raise ValueError("layout/busres.py's legs or m / p tracks are not the ones drawn here")
    layout = pya.Layout()
    layout.dbu = 0.001
    leg, buses, head_box, post_x = leg_cell(layout)
    top = layout.create_cell("tx_sst_half")
    for k in range(NLEG):
        top.insert(pya.DCellInstArray(leg.cell_index(), pya.DTrans(k * LEG_PITCH, 0.0)))
    pen = Pen(layout, top)
    x_right = NLEG * LEG_PITCH

    def label(net, layer, x, y):
        top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(net, x, y))

    # decode, its tracks, the routing column up to the trim-gate buses
    track_y, points, (y_vss, y_vdd, x_dec_end) = decode(pen)
    for net in TRACKS:
        xs = points[net]
        x1 = X_RC + 0.5 * OUTPUTS.index(net) if net in OUTPUTS else min(xs) - 0.5
        pen.box("met2", x1 - 0.16, track_y[net] - 0.16, max(xs) + 0.16, track_y[net] + 0.16)
        if net not in OUTPUTS and not net.startswith("ntx"):
            label(net, "met2", x1, track_y[net])
    for i, net in enumerate(OUTPUTS):
        x = X_RC + 0.5 * i
        y = buses[net]
        pen.box("met1", x - 0.115, track_y[net], x + 0.115, y)
        via1(pen, x, track_y[net])
        via1(pen, x, y)
        pen.box("met2", x - 0.16, y - 0.16, x_right - 0.3, y + 0.16)
    # m and p buses: one met2 track each along the 32 legs, doubled by a met4 strip (busres.SIG_M4)
    # through a via stack in every leg and at the pin end: two via2 on the track, a met3 stub, two
    # via3 on the strip (m's strip under its track, p's above, 2.9 um apart: little m-p coupling)
    for net in ("m", "p"):
        y = BUS_Y[net]
        pen.box("met2", busres.SIG_X0, y - 0.16, x_right - 0.3, y + 0.16)
        label(net, "met2", busres.SIG_PIN_X, y)
        y4 = busres.SIG_M4[net]
        y3 = round((y4[0] + y4[1]) / 2, 4)
        pen.box("met4", busres.SIG_X0, y4[0], busres.SIG_END_X, y4[1])
        stub_lo, stub_hi = min(y, y3) - 0.3, max(y, y3) + 0.3
        stacks = [busres.SIG_PIN_STACK_X] + [k * LEG_PITCH + busres.SIG_STACK_X[net] for k in range(NLEG)]
        half = busres.SIG_STUB_W / 2
        for xs in stacks:
            pen.box("met2", xs - 0.385, y - 0.16, xs + 0.385, y + 0.16)
            pen.box("met3", xs - half, stub_lo, xs + half, stub_hi)
            for dx in (-0.2, 0.2):
                pen.sq("via2", xs + dx, y, 0.1)
                pen.sq("via3", xs + dx, y3, 0.1)
    # pad bus (met3, 2.0 um, uniform) along the pad heads, doubled by a met4 bar (busres.PAD_M4)
    # through a via3 array in every leg; the pin: a met5 stripe at the block's middle, on the bar
    # through a via4 array, down to the block's bottom edge (placed below, with the supplies' stripes)
    hx1, hx2 = head_box[0], head_box[2]
    yc = (head_box[1] + head_box[3]) / 2
    pen.box("met3", 0.0, yc - busres.PAD_M3_HALF, x_right, yc + busres.PAD_M3_HALF)
    pen.box("met4", 0.0, busres.PAD_M4[0], x_right, busres.PAD_M4[1])
    cols, rows = busres.PAD_HEAD_VIA
    via_x = [hx1 + 0.25 + i * (hx2 - hx1 - 0.5) / (cols - 1) for i in range(cols)]
    via_y = [yc + (j - (rows - 1) / 2) * 0.4 for j in range(rows)]
    c2, r2 = busres.PAD_HEAD_VIA2
    for k in range(NLEG):
        x0 = k * LEG_PITCH
        # each leg's pad head up to the pad bus (via1 and via2 arrays), the bus up to the bar (via3)
        for xv in via_x:
            for yv in via_y:
                pen.sq("via", x0 + xv, yv, 0.075)
        pen.box("met2", x0 + hx1, head_box[1], x0 + hx2, head_box[3])
        for i in range(c2):
            for j in range(r2):
                pen.sq("via2", x0 + (hx1 + hx2) / 2 + (i - (c2 - 1) / 2) * 0.45, yc + (j - (r2 - 1) / 2) * 0.45, 0.1)
        for xv in busres.PAD_VIA3_X:
            for dy in busres.PAD_VIA3_DY:
                pen.sq("via3", x0 + xv, yc + dy, 0.1)
    # supplies: met3 straps at the left (the decode's), met3 buses along the legs, each doubled by a
    # met4 bar (busres.PWR_M4) through via3 arrays in every leg; the pins are met5 stripes across
    # the block at leg boundaries (busres.STRIPES), on the bars through via4 arrays
    pen.box("met3", X_VSS_STRAP[0], y_vss - 0.4, X_VSS_STRAP[1], Y_VSS2[1])
    pen.box("met3", X_VDD_STRAP[0], y_vdd - 0.4, X_VDD_STRAP[1], VDD_BUS[1])
    pen.box("met3", X_VSS_STRAP[0], VSS_BUS[0], x_right, VSS_BUS[1])
    pen.box("met3", X_VSS_STRAP[0], Y_VSS2[0], x_right, Y_VSS2[1])
    pen.box("met3", X_VDD_STRAP[0], VDD_BUS[0], x_right, VDD_BUS[1])
    if (busres.PWR_M3["vss"], busres.PWR_M3["vss2"], busres.PWR_M3["vdd"]) != (VSS_BUS, Y_VSS2, VDD_BUS):
        raise ValueError("layout/busres.py's supply buses are not the leg cell's")
    x4 = (-busres.STRIPE_W / 2, x_right + busres.STRIPE_W / 2)
    for bus in ("vss", "vss2", "vdd"):
        y1, y2 = busres.PWR_M4[bus]
        pen.box("met4", x4[0], y1, x4[1], y2)
        xs, ys = busres.PWR_VIA3[bus]
        for k in range(NLEG):
            for xv in xs:
                for yv in ys:
                    pen.sq("via3", k * LEG_PITCH + xv, yv, 0.1)
    # post pins
    for k in range(NLEG):
        x = k * LEG_PITCH + (post_x[0] + post_x[1]) / 2
        pen.box("met2", x - 0.3, Y_C - 0.16, x + 0.3, Y_C + 0.16)
        label(f"post{k}", "met2", x, Y_C)
    # dummy res_high_po at both ends of the row, heads tied to a p-tap beside each (vss)
    for xd in (-LEG_PITCH + XR, x_right + XR):
        heads = res_1p41(pen, xd, Y_RES)
        xt = xd + 1.6
        tapbar(pen, xt - 0.205, Y_RES, xt + 0.205, Y_RES + 6.66, "p")
        for h in heads:
            pen.box("met1", xd - 0.655, h - 0.5, xt + 0.16, h + 0.5)
    # met5 stripes: the supplies' pins across the whole height of the block (where the chip's grid
    # meets them), and the pad's pin from the pad bar down to the block's bottom edge
    box = top.dbbox()
    y_bot, y_top = box.bottom, box.top
    for net, edges in busres.STRIPES.items():
        bars = ["vss", "vss2"] if net == "vss" else ["vdd"]
        for k in edges:
            xc = k * LEG_PITCH
            pen.box("met5", xc - busres.STRIPE_W / 2, y_bot, xc + busres.STRIPE_W / 2, y_top)
            for bar in bars:
                for yv in busres.via4_rows(*busres.PWR_M4[bar]):
                    for dx in (-0.8, 0.8):
                        pen.sq("via4", xc + dx, yv, 0.4)
            label(net, "met5", xc, (y_bot + y_top) / 2)
    px1, px2 = busres.PAD_PIN_X
    pad_rows = busres.via4_rows(*busres.PAD_M4)
    pen.box("met5", px1, y_bot, px2, max(pad_rows) + 0.71)
    for yv in pad_rows:
        for i in range(busres.PAD_VIA4_COLS):
            pen.sq("via4", (px1 + px2) / 2 + (i - (busres.PAD_VIA4_COLS - 1) / 2) * 1.6, yv, 0.4)
    label("pad", "met5", (px1 + px2) / 2, (y_bot + busres.PAD_M4[0]) / 2)
    layout.write(path)
    write_lef(layout, top, lef_path, PINS)
    print("\n".join(busres.report()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tx_sst_half.py OUTPUT.gds OUTPUT.lef")
    main(sys.argv[1], sys.argv[2])
