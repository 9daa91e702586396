"""Drawn primitives of the project's klayout.db layout scripts (SKY130): the layer table, the
5 nm grid, a pen that draws boxes in a local (rotated or mirrored) frame, and the devices' pieces
that every drawn block is made of: contacts and vias, tap bars, and a MOSFET strip with its
source/drain contacts. Each block's script (layout/tx_*.py) places its own devices and draws its
own wires with these; nothing here places or routes.

Rules these pieces keep (the kit's, met first in the drawn tx_sst_half): licon 0.17 square, li
enclosing licon by 0.08 on two sides, contact pitch 0.34 to 0.36, 0.12 of tap around each contact,
mcon spacing 0.19, a met1 pad of at least 0.083 um2 (m1.6), vias 0.15 (via) and 0.2 (via2) square
with their metals' enclosures.
"""
import klayout.db as pya

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5), "met5.label": (72, 5),
}

def snap(value):
    """To the 5 nm manufacturing grid."""
    return round(round(value / 0.005) * 0.005, 4)


class Pen:
    """Draws boxes in a local frame: u across, v along; mx mirrors u, swap exchanges x and y."""

    def __init__(self, layout, cell, ox=0.0, oy=0.0, swap=False, mx=False):
        self.layout, self.cell, self.ox, self.oy, self.swap, self.mx = layout, cell, ox, oy, swap, mx

    def xy(self, u, v):
        u = -u if self.mx else u
        x, y = (v, u) if self.swap else (u, v)
        return self.ox + x, self.oy + y

    def box(self, layer, u1, v1, u2, v2):
        u1, v1, u2, v2 = (snap(a) for a in (u1, v1, u2, v2))
        x1, y1 = self.xy(u1, v1)
        x2, y2 = self.xy(u2, v2)
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, u, v, half):
        u, v = snap(u), snap(v)
        self.box(layer, u - half, v - half, u + half, v + half)


def via1(pen, u, v):
    pen.sq("met1", u, v, 0.16)
    pen.sq("via", u, v, 0.075)
    pen.sq("met2", u, v, 0.16)


def via2(pen, u, v):
    pen.sq("met2", u, v, 0.185)
    pen.sq("via2", u, v, 0.1)
    pen.sq("met3", u, v, 0.25)


def stack3(pen, u, v):
    """met1 to met3 at one point."""
    via1(pen, u, v)
    via2(pen, u, v)


def mcon_m1(pen, u, v):
    pen.sq("mcon", u, v, 0.085)
    pen.sq("met1", u, v, 0.15)


def polycon(pen, u, v):
    """Poly pad with its licon, npc, li and met1."""
    pen.sq("poly", u, v, 0.165)
    pen.sq("licon", u, v, 0.085)
    pen.sq("npc", u, v, 0.185)
    pen.sq("li", u, v, 0.165)
    mcon_m1(pen, u, v)


def row_of(count_span, pitch, size):
    """Number of cuts of `size` at `pitch` that fit in count_span."""
    return int((count_span - size) / pitch + 1e-6) + 1


def tapbar(pen, u1, v1, u2, v2, kind):
    """A tap bar along v (u1..u2 is its 0.41 um width) with licons, li, mcons and met1."""
    pen.box("tap", u1, v1, u2, v2)
    pen.box("psdm" if kind == "p" else "nsdm", u1 - 0.125, v1 - 0.125, u2 + 0.125, v2 + 0.125)
    uc = round((u1 + u2) / 2, 4)
    n = row_of(v2 - v1 - 0.24, 0.34, 0.17)
    start = snap((v1 + v2) / 2 - (n - 1) * 0.34 / 2)
    for i in range(n):
        pen.sq("licon", uc, start + i * 0.34, 0.085)
    pen.box("li", uc - 0.085, start - 0.165, uc + 0.085, start + (n - 1) * 0.34 + 0.165)
    lilen = (n - 1) * 0.34 + 0.33
    m = row_of(lilen, 0.36, 0.17)
    mstart = snap((v1 + v2) / 2 - (m - 1) * 0.36 / 2)
    for i in range(m):
        pen.sq("mcon", uc, mstart + i * 0.36, 0.085)
    pen.box("met1", uc - 0.16, mstart - 0.145, uc + 0.16, mstart + (m - 1) * 0.36 + 0.145)


def mos(pen, w, l, sdl, kind, lvt=False, contacted=None, ext_lo=0.13, ext_hi=0.13):
    """A MOSFET strip: diffusion u in [0, w], S/D regions of lengths sdl along v, gates of
    length l between them, poly from -ext_lo to w + ext_hi. Contacted S/D regions get licons
    across w, li, mcons and a met1 strip. Returns (S/D centres, gate (v1, v2), met1 u range)."""
    contacted = contacted or [True] * len(sdl)
    v, centres, gates = 0.0, [], []
    for i, length in enumerate(sdl):
        centres.append(round(v + length / 2, 4))
        v += length
        if i < len(sdl) - 1:
            gates.append((round(v, 4), round(v + l, 4)))
            v += l
    total = round(v, 4)
    pen.box("diff", 0, 0, w, total)
    pen.box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, w + 0.125, total + 0.125)
    if lvt:
        pen.box("lvtn", -0.18, -0.18, w + 0.18, total + 0.18)
    for g1, g2 in gates:
        pen.box("poly", -ext_lo, g1, w + ext_hi, g2)
    n = row_of(w - 0.12, 0.34, 0.17)
    lstart = snap(w / 2 - (n - 1) * 0.34 / 2)
    lilen = max((n - 1) * 0.34 + 0.33, 0.36)
    m = row_of(lilen, 0.36, 0.17)
    mstart = snap(w / 2 - (m - 1) * 0.36 / 2)
    mu = (round(mstart - 0.145, 4), round(mstart + (m - 1) * 0.36 + 0.145, 4))
    for c, yes in zip(centres, contacted):
        if not yes:
            continue
        for i in range(n):
            pen.sq("licon", lstart + i * 0.34, c, 0.085)
        pen.box("li", w / 2 - lilen / 2, c - 0.085, w / 2 + lilen / 2, c + 0.085)
        for i in range(m):
            pen.sq("mcon", mstart + i * 0.36, c, 0.085)
        pen.box("met1", mu[0], c - 0.115, mu[1], c + 0.115)
    return centres, gates, mu, total
