"""The buses of tx_sst_half as resistor networks, computed from the geometry that
layout/tx_sst_half.py draws (its main()), so that the layout script, the tests and the benches
get the same figures from the same numbers at run time (no stored table).

Pure Python with numpy (no klayout): benches/predrv_load imports it to put the m, p and pad buses
into its deck as resistor ladders between the legs.

The kit's figures are read at run time from the kit's nominal technology LEF of
sky130_fd_sc_hd ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef):
each routing layer's `RESISTANCE RPERSQ` (ohm a square: met1 and met2 0.125, met3 and met4 0.047,
met5 0.0285) and each cut layer's `RESISTANCE` (ohm a cut: via 4.5, via2 3.41, via3 3.41,
via4 0.38). A missing file or parameter is an error, never a default.

The model: each bus is one or more rails (a strip of one metal along the legs, of one width),
each cut into nodes at the x positions where something joins it; a piece between two nodes is
Rs * length / width; a via array of n cuts is R_cut / n. Each leg's taps are lumped at one x of
the leg (its via stack or its centre): at most half a pitch of bus from where the leg's own
contacts are, which the leg cell draws. The resistance of a leg to its pin (the figure) is
nodal: every leg draws the same current (1/32 of 1 A), every pin shape is held at 0 V, and the
figure of leg k is the voltage at its tap over the 1 A that the half draws. That is what the bus
adds in series with the half's impedance (the legs are 32 parallel 1.6 kohm paths, so the pad
sees the legs' mean figure, and no leg's is above the worst). For the m and p buses, which carry
no DC, the figure is the resistance from the pin to the farthest leg's gate tap alone.
"""
import os
import re
from pathlib import Path

import numpy as np

NLEG = 32
LEG_PITCH = 9.3
X_RIGHT = NLEG * LEG_PITCH
LEG_MA = 0.3              # a leg's DC current at 1.89 V (a half: about 9.5 mA)
# Y_VSS2 (bus vss2) carries only the AOI22's and the post inverter's switching current: the data
# inverter's 22 um of gate and the AOI22's drains, about 45 fF, by 1.89 V at up to 1.5 GHz
# (1010... data): 0.13 mA a leg on average, taken as 0.15 mA.
AOI_MA = 0.15
BUS_MA = {"pad": LEG_MA, "vss": LEG_MA, "vdd": LEG_MA, "vss2": AOI_MA}

TLEF_REL = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ROUTING = ("met1", "met2", "met3", "met4", "met5")
CUTS = ("via", "via2", "via3", "via4")

# Current-density rule (tx_sst_half.py's header: a third to a half of the kit's DC average
# limits at Tj = 90 C, for the 100 C corner and the peaks of the edges): mA per um of width on a
# routing layer, mA per cut on a cut layer.
RULE_MA = {"met1": 1.0, "met2": 1.0, "met3": 2.0, "met4": 2.0, "met5": 3.0,
           "via": 0.15, "via2": 0.15, "via3": 0.15, "via4": 0.8}


class BusError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- the kit

def tlef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BusError("PDK_ROOT is not set: the kit's technology LEF gives the sheet resistances")
    path = Path(root) / TLEF_REL
    if not path.is_file():
        raise BusError(f"{path} does not exist: the kit's technology LEF gives the sheet resistances")
    return path


def parse_tlef(text):
    """{layer: ohm a square} for the routing layers, {cut: ohm a cut} for the cuts, from the text of
    a technology LEF (RESISTANCE RPERSQ inside LAYER ... END of a routing layer, RESISTANCE of a
    cut layer)."""
    found = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1", text, flags=re.M | re.S):
        body = "\n".join(line.split("#")[0] for line in body.splitlines())
        rpersq = re.search(r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body)
        rcut = re.search(r"RESISTANCE\s+([0-9.eE+-]+)\s*;", body)
        if name in ROUTING and rpersq:
            found[name] = float(rpersq.group(1))
        elif name in CUTS and rcut:
            found[name] = float(rcut.group(1))
    missing = [n for n in ROUTING + CUTS if n not in found]
    if missing:
        raise BusError(f"the technology LEF gives no resistance for {', '.join(missing)}")
    return found


def kit_resistances(path=None):
    path = Path(path) if path else tlef_path()
    return parse_tlef(path.read_text())


# ----------------------------------------------------------------------------- networks

class Network:
    """A resistor network: rails of one metal and width cut into nodes, vias between nodes.
    Each element keeps its layer and its width (um) or cuts, for the current-density check."""

    def __init__(self, kit):
        self.kit = kit
        self.elements = []          # (a, b, ohm, layer, width_um or cuts)
        self.nodes = {}

    def _node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def rail(self, name, layer, width, xs):
        """A strip of `layer`, `width` um wide, with nodes at the x positions xs (um). Returns the
        names of its nodes by x."""
        if width <= 0:
            raise BusError(f"rail {name}: width {width}")
        xs = sorted(set(round(x, 4) for x in xs))
        names = {x: f"{name}@{x:g}" for x in xs}
        for x in xs:
            self._node(names[x])
        for x1, x2 in zip(xs, xs[1:]):
            self.elements.append((names[x1], names[x2], self.kit[layer] * (x2 - x1) / width, layer, width))
        return names

    def via(self, a, b, layer, cuts):
        if cuts < 1:
            raise BusError(f"via {a}-{b}: {cuts} cuts")
        self._node(a), self._node(b)
        self.elements.append((a, b, self.kit[layer] / cuts, layer, cuts))

    def piece(self, a, b, layer, length, width):
        """One straight piece of metal between two nodes (a stub)."""
        self._node(a), self._node(b)
        self.elements.append((a, b, self.kit[layer] * length / width, layer, width))

    def solve(self, inject, grounds):
        """Node voltages (V) for currents `inject` ({node: A} into the node) with the nodes in
        `grounds` at 0 V."""
        grounds = set(grounds)
        if not grounds:
            raise BusError("a network with no pin")
        free = [n for n in self.nodes if n not in grounds]
        index = {n: i for i, n in enumerate(free)}
        g = np.zeros((len(free), len(free)))
        for a, b, ohm, _, _ in self.elements:
            y = 1.0 / ohm
            for p, q in ((a, b), (b, a)):
                if p in index:
                    g[index[p], index[p]] += y
                    if q in index:
                        g[index[p], index[q]] -= y
        rhs = np.zeros(len(free))
        for n, amps in inject.items():
            if n not in self.nodes:
                raise BusError(f"current into {n}, which is no node")
            if n in index:
                rhs[index[n]] += amps
        v = np.linalg.solve(g, rhs)
        volts = {n: float(v[index[n]]) for n in free}
        volts.update({n: 0.0 for n in grounds})
        return volts

    def currents(self, volts):
        """Each element's current (A) and its use of the current-density rule (fraction)."""
        out = []
        for a, b, ohm, layer, size in self.elements:
            amps = abs(volts[a] - volts[b]) / ohm
            out.append((a, b, layer, size, amps, amps * 1e3 / (RULE_MA[layer] * size)))
        return out


# ----------------------------------------------------------------------------- the drawn buses
# Every number below is one that tx_sst_half.py's main() draws with (it imports them from here).

LEG_X = [k * LEG_PITCH for k in range(NLEG)]
CENTRE = LEG_PITCH / 2

# m and p: the legs' metal2 tracks (BUS_Y of the leg cell), each doubled by a metal4 strip with a
# via stack (two via2, a metal3 stub, two via3) in every leg and at the pin end.
SIG_TRACK_W = 0.32                       # metal2 track width
SIG_TRACK_Y = {"m": 37.94, "p": 39.04}   # the tracks' centres (the leg cell's BUS_Y)
SIG_X0 = -9.66                           # left end of the tracks (the pins' end)
SIG_PIN_X = -9.4                         # the pins' labels (met2)
SIG_END_X = X_RIGHT - 0.3                # right end
SIG_M4 = {"m": (35.9, 36.9), "p": (40.6, 41.6)}      # metal4 strips (y)
SIG_STACK_X = {"m": 1.6, "p": 3.1}                    # stack x in each leg (leg frame)
SIG_PIN_STACK_X = -9.1                                # stack at the pin end
SIG_STUB_W = 0.9                                      # metal3 stubs: track to strip, 0.9 um wide
SIG_VIA2, SIG_VIA3 = 2, 2                             # cuts in each stack
SIG_GATE_X = 6.8                                      # the legs' gate taps on the track (leg frame, m and p alike, as drawn at this commit)

# pad: the metal3 bus over the pad heads (uniform now), a metal4 bar above it joined by a
# via3 array in each leg, and the pin: a metal5 stripe at the block's middle from the bar down to
# the block's bottom edge, on the bar through a via4 array.
PAD_M3_HALF = 1.0                        # the metal3 pad bus: head centre +-1.0 um
PAD_M4 = (18.0, 28.0)                    # the metal4 pad bar (y)
PAD_HEAD_VIA = (3, 4)                    # via1 cuts on each pad head (columns, rows)
PAD_HEAD_VIA2 = (3, 3)                   # via2 cuts on each pad head
PAD_VIA3_X = [3.0 + 0.8 * i for i in range(8)]       # via3 columns in each leg (leg frame)
PAD_VIA3_DY = (-0.6, -0.2, 0.2, 0.6)                  # via3 rows about the head centre
PAD_PIN_X = (X_RIGHT / 2 - 2.4, X_RIGHT / 2 + 2.4)   # the metal5 pin stripe
PAD_VIA4_COLS = 3
PAD_HEAD_X = 1.2                         # the pad head's centre in the leg (res_high_po, leg frame)
PAD_HEAD_W = 1.31                        # the pad head's metal2 (met1) box width

# vdd and vss: the metal3 buses (VSS_BUS, VDD_BUS, Y_VSS2 of the leg cell) each with a metal4 bar
# over it joined by via3 arrays in every leg, and metal5 stripes across the block (the pins,
# where the chip's grid meets the block) on the bars through via4 arrays.
PWR_M3 = {"vss": (2.5, 8.5), "vss2": (33.9, 34.7), "vdd": (43.6, 49.2)}
PWR_M4 = {"vss": (0.0, 12.0), "vss2": (31.0, 34.5), "vdd": (43.2, 64.7)}
PWR_M3_X0 = {"vss": -19.0, "vss2": -19.0, "vdd": -22.0}   # left ends (the decode's straps)
PWR_VIA3 = {                             # via3 cuts in each leg (x columns, y rows; leg frame)
    "vss": ([5.2 + 0.4 * i for i in range(8)], [3.2 + 0.8 * j for j in range(6)]),
    "vss2": ([0.6 + 0.4 * i for i in range(8)], [34.3]),
    "vdd": ([1.4 + 0.4 * i for i in range(6)], [44.2 + 0.8 * j for j in range(6)]),
}
STRIPE_W = 3.2
STRIPES = {"vss": [0, 8, 24, 32], "vdd": [4, 12, 20, 28]}   # at leg boundaries (x = k * pitch)
STRIPE_VIA4_COLS = 2


def via4_rows(y1, y2):
    """Rows of 0.8 um via4 cuts at a 1.6 um pitch inside a metal4 bar from y1 to y2 (0.19 um of
    metal4 around each): their centres."""
    n = int((y2 - y1 - 0.38 - 0.8) / 1.6 + 1e-6) + 1
    if n < 1:
        raise BusError(f"a metal4 bar {y2 - y1:.2f} um wide takes no via4")
    mid = (y1 + y2) / 2
    return [round(mid + (j - (n - 1) / 2) * 1.6, 4) for j in range(n)]


def signal_network(net, kit):
    """m or p: the metal2 track and the metal4 strip, the stacks between them, each leg's gate
    tap on the track. Returns (network, pin node, [gate tap node of leg k])."""
    nw = Network(kit)
    stack_x = [SIG_PIN_STACK_X] + [x + SIG_STACK_X[net] for x in LEG_X]
    gate_x = [x + SIG_GATE_X for x in LEG_X]
    m2 = nw.rail(f"{net}.m2", "met2", SIG_TRACK_W, [SIG_PIN_X] + stack_x + gate_x)
    m4 = nw.rail(f"{net}.m4", "met4", SIG_M4[net][1] - SIG_M4[net][0], stack_x)
    y_track = SIG_TRACK_Y[net]
    y_via3 = sum(SIG_M4[net]) / 2
    stub_len = abs(y_track - y_via3)
    for i, x in enumerate(stack_x):
        top, mid = f"{net}.s{i}.m3a", f"{net}.s{i}.m3b"
        nw.via(m2[round(x, 4)], top, "via2", SIG_VIA2)
        nw.piece(top, mid, "met3", stub_len, SIG_STUB_W)
        nw.via(mid, m4[round(x, 4)], "via3", SIG_VIA3)
    return nw, m2[round(SIG_PIN_X, 4)], [m2[round(x, 4)] for x in gate_x]


def pad_network(kit):
    """pad: each leg's head (via1 and via2 arrays) on the metal3 bus, the metal4 bar over it, the
    via3 arrays, the metal5 pin at the middle. Returns (network, pin nodes, [head node of leg k])."""
    nw = Network(kit)
    head_x = [x + PAD_HEAD_X for x in LEG_X]
    v3_x = [x + sum(PAD_VIA3_X) / len(PAD_VIA3_X) for x in LEG_X]
    pin_mid = sum(PAD_PIN_X) / 2
    m3 = nw.rail("pad.m3", "met3", 2 * PAD_M3_HALF, head_x + v3_x)
    m4 = nw.rail("pad.m4", "met4", PAD_M4[1] - PAD_M4[0], v3_x + [pin_mid])
    heads = []
    n_via3 = len(PAD_VIA3_X) * len(PAD_VIA3_DY)
    for k, x in enumerate(head_x):
        head, m2 = f"pad.head{k}", f"pad.h{k}.m2"
        nw.via(head, m2, "via", PAD_HEAD_VIA[0] * PAD_HEAD_VIA[1])
        nw.via(m2, m3[round(x, 4)], "via2", PAD_HEAD_VIA2[0] * PAD_HEAD_VIA2[1])
        nw.via(m3[round(v3_x[k], 4)], m4[round(v3_x[k], 4)], "via3", n_via3)
        heads.append(head)
    # the pin: the via4 array on the bar under the metal5 stripe
    cuts = PAD_VIA4_COLS * len(via4_rows(*PAD_M4))
    nw.via(m4[round(pin_mid, 4)], "pad.pin", "via4", cuts)
    return nw, ["pad.pin"], heads


def supply_network(name, kit):
    """vss (VSS_BUS), vss2 (Y_VSS2) or vdd: the metal3 bus, its metal4 bar, the via3 arrays in
    every leg, the via4 arrays under the metal5 stripes (the pins). Returns (network, pin nodes,
    [tap node of leg k])."""
    net = "vdd" if name == "vdd" else "vss"
    nw = Network(kit)
    cols, rows = PWR_VIA3[name]
    v3_x = [x + sum(cols) / len(cols) for x in LEG_X]
    tap_x = [x + CENTRE for x in LEG_X]
    stripe_x = [k * LEG_PITCH for k in STRIPES[net]]
    m3 = nw.rail(f"{name}.m3", "met3", PWR_M3[name][1] - PWR_M3[name][0],
                 [PWR_M3_X0[name]] + v3_x + tap_x + [X_RIGHT])
    m4 = nw.rail(f"{name}.m4", "met4", PWR_M4[name][1] - PWR_M4[name][0], v3_x + stripe_x)
    for x in v3_x:
        nw.via(m3[round(x, 4)], m4[round(x, 4)], "via3", len(cols) * len(rows))
    pins = []
    cuts = STRIPE_VIA4_COLS * len(via4_rows(*PWR_M4[name]))
    for i, x in enumerate(stripe_x):
        pin = f"{name}.pin{i}"
        nw.via(m4[round(x, 4)], pin, "via4", cuts)
        pins.append(pin)
    return nw, pins, [m3[round(x, 4)] for x in tap_x]


BUSES = ("pad", "vss", "vss2", "vdd")


def network(bus, kit):
    if bus == "pad":
        return pad_network(kit)
    if bus in ("vss", "vss2", "vdd"):
        return supply_network(bus, kit)
    if bus in ("m", "p"):
        return signal_network(bus, kit)
    raise BusError(f"no bus {bus!r}")


def nodal(bus, kit):
    """Each leg's nodal resistance to the pins (ohm; every leg drawing 1/32 of 1 A) and the
    worst use of the current-density rule with each leg at BUS_MA[bus]."""
    nw, pins, taps = network(bus, kit)
    share = {t: 1.0 / len(taps) for t in taps}
    volts = nw.solve(share, pins)
    per_leg = [volts[t] for t in taps]
    dc = nw.solve({t: BUS_MA[bus] * 1e-3 for t in taps}, pins)
    worst = max(nw.currents(dc), key=lambda c: c[5])
    return per_leg, worst


def signal_ends(net, kit):
    """m or p: the resistance (ohm) from the pin to each leg's gate tap alone."""
    nw, pin, taps = signal_network(net, kit)
    out = []
    for t in taps:
        v = nw.solve({t: 1.0}, [pin])
        out.append(v[t])
    return out


def series_merged(elements, keep):
    """[(a, b, ohm)] with every node that joins exactly two elements and is not in keep taken
    out, its two elements replaced by one of their sum (the same network seen from the others)."""
    elems = {i: e for i, e in enumerate(elements)}
    at = {}
    for i, (a, b, _) in elems.items():
        at.setdefault(a, set()).add(i)
        at.setdefault(b, set()).add(i)
    nxt = len(elems)
    todo = [n for n, s in at.items() if len(s) == 2 and n not in keep]
    while todo:
        n = todo.pop()
        if n in keep or len(at.get(n, ())) != 2:
            continue
        i, j = sorted(at.pop(n))
        (a1, b1, r1), (a2, b2, r2) = elems.pop(i), elems.pop(j)
        u = a1 if b1 == n else b1
        v = a2 if b2 == n else b2
        for end, old in ((u, i), (v, j)):
            at[end].discard(old)
        if u == v:              # a loop through n alone: it carries nothing
            continue
        elems[nxt] = (u, v, r1 + r2)
        at[u].add(nxt)
        at[v].add(nxt)
        todo += [u, v]
        nxt += 1
    return list(elems.values())


def ladder(net, kit):
    """The bus as the benches put it in a deck: [(node a, node b, ohm)] with the pin node
    'PIN' and each leg's tap named 'LEG{k}' (m and p: the gate tap; pad: the head), the nodes
    that only join two pieces in series merged away (series_merged: the same network)."""
    nw, pins, taps = network(net, kit)
    pins = [pins] if isinstance(pins, str) else pins
    if len(pins) != 1:
        raise BusError(f"{net}: a ladder needs one pin node, the bus has {len(pins)}")
    rename = {pins[0]: "PIN", **{t: f"LEG{k}" for k, t in enumerate(taps)}}
    elems = [(rename.get(a, a), rename.get(b, b), ohm) for a, b, ohm, _, _ in nw.elements]
    return series_merged(elems, set(rename.values()))


def report(kit=None):
    """The figures as lines of text (the layout script prints them)."""
    kit = kit or kit_resistances()
    lines = ["bus resistances (kit: RESISTANCE RPERSQ and RESISTANCE of the nominal technology LEF of "
             "sky130_fd_sc_hd; nodal, every leg 1/32 of 1 A, pins at 0 V):"]
    for bus in BUSES:
        per_leg, worst = nodal(bus, kit)
        k = int(np.argmax(per_leg))
        lines.append(f"  {bus:5s} worst leg {k:2d}: {per_leg[k]:.4f} ohm, mean {np.mean(per_leg):.4f} ohm; "
                     f"current density: worst {100 * worst[5]:.1f} % of the rule ({worst[2]}, "
                     f"{worst[4] * 1e3:.3f} mA)")
    for net in ("m", "p"):
        ends = signal_ends(net, kit)
        lines.append(f"  {net:5s} pin to leg 0 {ends[0]:.3f} ohm, to leg {NLEG - 1} {ends[-1]:.3f} ohm "
                     "(one leg's gate tap alone)")
    return lines


if __name__ == "__main__":
    print("\n".join(report()))
