#!/usr/bin/env python3
"""Bench `predrv_load`: the edges of one tx_predrv into the legs it drives (row predrv_edge), and
the common mode at the pads of the driver alone (a proxy of the lane's row cm_tone, no row here).

The deck (one transient per corner, PRBS7):
- Sources as the 4:1 mux drives the predriver. Each stream (main, post) is a PWL of logic levels
  with EDGE-long ramps into a kit sky130_fd_sc_hd__clkinv_4, whose output drives one input of a
  copy of the drawn tx_mux4to1's output stage, the NAND4 (four stacks of four 2.7 um NMOS, each
  input once next to the output; four 7.6 um PMOS, nf = 2: circuits/tx_mux4to1.spice's XN4_* and
  XP4_*), its other three inputs held high, with the drawn mux's extracted wire on its output
  (the sum of the capacitors on y in build/layout/tx_mux4to1.extracted.spice, 15.8 fF at this
  commit, read at run time and lumped on the predriver's input): the predriver's input a sees
  the mux's own pull-up (one 7.6 um PMOS) and pull-down (the four stacks in parallel), its drain
  and wire capacitance, with real edges. The stage is bench circuitry (device for device the
  mux's), not the block under test.
- The main tx_predrv (xpdm, from $SIGNOFF_NETLIST: its schematic or its extracted layout) and the
  post tx_predrv (xpdp, the same cell) into two tx_sst_half wired as circuits/tx_lane.spice wires
  them: p half m = mainy, p = postyb -> txp; n half m = mainyb, p = posty -> txn. The post
  stream is the main stream one UI later (the post-cursor tap), with the long preset's legs on
  it (txlane.presets.LONG_POST of 32), as in the lane.
- tx_sst_half is its extracted layout, build/layout/tx_sst_half.extracted.spice (make extract;
  the netlist the lane signs off; capacitance only), with its m, p and pad buses put back as the
  drawn resistor networks between the legs (half_with_buses: each bus's pieces and vias from
  layout/busres.py, computed at run time from the drawn geometry and the kit's technology LEF,
  series nodes merged; each leg's devices and leg-local capacitances on its own tap, the
  capacitances to the shared nets spread over the taps), written into the run folder as
  tx_sst_half_buses.spice: the bench fails if the extraction is missing.
- Codes (six bits, 0..63, txlane/codes.py): the codes nearest 50 ohm of benches/half_rl's DC
  sweep (circuits/tx_sst_half.spice's header: pull-up / pull-down 20 / 18 at tt, 55 / 57 at ss,
  7 / 7 at ff), which calibration aims at (CODES). en high from the operating point.
- Pads: 200 fF of pad and ESD capacitance at each (the channel models' value) and a 100 ohm
  differential termination between txp and txn (bench elements, the driver's load, not IP).
- The tx_ cells run from vddd (source vdrv), the bench's cells (kit cells, NAND4 copies) from
  vddb (vbench); static levels hang on two kit inv_2 (s_hi, s_lo).

Figures (window: the N_BITS bits after PREFIX_BITS bits of prefix; PRBS7 is periodic in 127 bits,
so a window of 127 UI holds the whole sequence once):
- edge_ps (row predrv_edge): the slower of the four means of the 20-80 % transition times of the
  main predriver's outputs: y rising, y falling, yb rising, yb falling (levels 0.2 and 0.8 vdd,
  every edge whose mid crossing falls in the window); beside it the four means.
- near_far_ps (no limit; the bus's aim is 3 ps): the far leg's (leg 31's) gate tap against the
  near leg's (leg 0's, at the pins' end), t(far crosses vdd/2) - t(near crosses vdd/2) at each
  transition of the window on each half's m and p buses (near_far_hp_m_ps, _hp_p_, _hn_m_,
  _hn_p_: their means); near_far_ps the largest of those means, near_far_max_ps the largest
  single one; far_m_rise_ps and far_m_fall_ps the far leg's 20-80 % edges on the p half's m.
- skew_ps (no limit): y-to-yb skew, t(y crosses vdd/2) - t(yb crosses vdd/2) at each data
  transition of the window; skew_rise_ps over the rising-data transitions (y rising, yb
  falling), skew_fall_ps over the falling ones, skew_ps the mean over all of them.
- cm_tone_mv (the lane's cm_tone measured on this deck; no row in this configuration): the peak
  DFT amplitude at 3 GHz of (v(txp) + v(txn)) / 2 over a window of N_BITS UI starting half a UI
  before the mean differential crossing of the first window bit, computed by
  txlane.common_mode.common_mode_tones (the lane bench's code); beside it cm_pp_mv, cm_6g_mv and
  (for an even window only, where 1.5 GHz is a bin) cm_1g5_mv, and the mean delay of the pads' rising and falling crossings of their middle level
  after the input's crossing (pad_dly_rise_ps, pad_dly_fall_ps; both pads), and pad_dly_diff_ps,
  the falling minus the rising: at every transition one pad rises and the other falls, so a
  difference puts a common-mode glitch of the same sign at every transition, which makes the
  3 GHz line; and the pads' mean slope at those crossings, rising and falling
  (pad_slope_rise_mv_ps, pad_slope_fall_mv_ps, over +-5 ps): unequal slopes put a doublet of
  the same sign at every transition, which no timing of the predriver's edges cancels.

Prints each figure as "name = number"; lines of information hold no '='. Exits non-zero with a
message when a simulation fails, a table is missing, truncated or garbled, the extracted
tx_sst_half is missing, or an edge or transition is missing from the window.

Usage (by signoff): .venv/bin/python benches/predrv_load/predrv_load.py [--bits N] [--post K]
(--bits and --post are for design runs only; the sign-off bench runs the defaults.)
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))
sys.path.insert(0, str(ROOT / "layout"))

import busres  # noqa: E402  (layout/busres.py: the drawn buses' resistances)
import driver_deck  # noqa: E402  (benches/deemph/driver_deck.py: PAD_F, pwl)
from txlane import codes as trim_codes  # noqa: E402
from txlane import common_mode, presets, prbs, spice, timegrid, wave  # noqa: E402

BENCH = "predrv_load"
UI = common_mode.UI_S
EDGE = driver_deck.EDGE          # 40 ps bench source edges
T_FIRST = 1.0e-9                 # launch of the first bit at the bench source
PREFIX_BITS = 8                  # the last bits of the sequence, sent before the window
N_BITS = 127                     # one PRBS7 period in the window
SUFFIX_BITS = 4                  # bits after the window (the pads' latency)
TMAX = 10e-12                    # largest time step (1/33 of a UI)
R_TERM = 100.0                   # differential termination (ohm)
LEGS = 32
HALF_NETLIST = ROOT / "build" / "layout" / "tx_sst_half.extracted.spice"
# The driver's codes (pu, pd), by corner: the six-bit codes nearest 50 ohm of benches/half_rl's DC
# sweep of the 64 codes (circuits/tx_sst_half.spice's header: tt 20 / 18, ss 55 / 57, ff 7 / 7).
CODES = {"tt": (20, 18), "ss": (55, 57), "ff": (7, 7)}
KIT_INV, KIT_SRC = "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_4"
LO, HI = 0.2, 0.8                # transition-time levels, fractions of vdd
SLOPE_HALF_S = 5e-12             # the pads' slope at a crossing: over +-5 ps

# tx_mux4to1's output stage (y = NAND4(n0..n3)), device for device as circuits/tx_mux4to1.spice
# draws it (XN4_*, XP4_*: NMOS 2.7 um, four in series, four stacks; PMOS 7.6 um, nf = 2): input n0
# is driven, n1..n3 are held high. The pull-down of every stack holds n0 once, so a falling output
# is pulled by all four stacks as in the mux.
NAND4_OUT = """.subckt bench_mux_nand4 n0 n1 n2 n3 y vdd vss
xn00 y n0 q01 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn01 q01 n1 q02 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn02 q02 n2 q03 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn03 q03 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn10 y n1 q11 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn11 q11 n2 q12 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn12 q12 n3 q13 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn13 q13 n0 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn20 y n2 q21 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn21 q21 n3 q22 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn22 q22 n0 q23 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn23 q23 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn30 y n3 q31 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn31 q31 n0 q32 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn32 q32 n1 q33 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn33 q33 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp0 y n0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
xp1 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
xp2 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
xp3 y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
.ends bench_mux_nand4"""

VECS = ["v(am)", "v(mainy)", "v(mainyb)", "v(txp)", "v(txn)"]
HALF_CELL = "tx_sst_half_buses"
MUX_NETLIST = ROOT / "build" / "layout" / "tx_mux4to1.extracted.spice"
# the near (0) and far (31) legs' gate taps on each half's m and p buses (the pins at leg 0's end)
NEAR, FAR = 0, LEGS - 1
PROBES = {f"{half}_{bus}": (f"v(x{half}.{bus}b_leg{NEAR})", f"v(x{half}.{bus}b_leg{FAR})")
          for half in ("hp", "hn") for bus in ("m", "p")}
VECS += [v for pair in PROBES.values() for v in pair]
BUS_NETS = ("m", "p", "pad")
_LEG_NET = re.compile(r"^(?:xleg(\d+)_|post(\d+)$)")
SPREAD_F = 1e-15         # a bus's capacitance to a shared net from this total up is spread over the legs


def _node(bus, name):
    """A ladder node's name in the deck: the bus's prefix and the name with only [a-z0-9_]."""
    return f"{bus}b_" + re.sub(r"[^a-z0-9]", "_", name.lower())


def half_with_buses(text, kit):
    """The extracted tx_sst_half (capacitance only, one node for each of m, p and pad) with those
    three buses put back as the drawn resistor networks (layout/busres.py, from the drawn geometry
    and the kit's sheet and via resistances): every device terminal on m, p or pad goes to its
    own leg's tap (the leg named by the device's other nets), every capacitor from a bus to a
    net of one leg (its inner nets, its post pin) goes to that leg's tap, and a bus's capacitance
    to a net shared by all legs is spread evenly over the 32 taps when it adds up to SPREAD_F or
    more, and put whole on the middle leg's tap when less (the bus's capacitances under 1 fF
    each: 1.7 fF in all on m, under 0.4 fF on p and pad in the extraction of this layout). The
    subcircuit keeps tx_sst_half's ports and is named HALF_CELL. Raises ValueError when a line
    cannot be placed."""
    lines = text.splitlines()
    try:
        start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt tx_sst_half "))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise ValueError("the extracted netlist has no complete .subckt tx_sst_half") from None
    ports = lines[start].split()[2:]
    if any(b not in ports for b in BUS_NETS):
        raise ValueError("the extracted tx_sst_half lacks a port m, p or pad")
    body, shared = [], {}
    for line in lines[start + 1:end]:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        kind = f[0][0].lower()
        if kind == "x":
            nets = [t for t in f[1:] if "=" not in t][:-1]
        elif kind == "c":
            nets = f[1:3]
        else:
            raise ValueError(f"an element of the extracted tx_sst_half that is neither X nor C: {line}")
        on_bus = [n for n in nets if n in BUS_NETS]
        if not on_bus:
            body.append(line)
            continue
        legs = {int(m.group(1) or m.group(2)) for n in nets if (m := _LEG_NET.match(n))}
        if len(legs) > 1:
            raise ValueError(f"an element between two legs on a bus: {line}")
        if kind == "x":
            if len(legs) != 1:
                raise ValueError(f"a device on a bus with no leg's net: {line}")
            k = legs.pop()
            f = [f[0]] + [_node(t, f"leg{k}") if t in BUS_NETS else t for t in f[1:]]
            body.append(" ".join(f))
        elif legs:
            k = legs.pop()
            body.append(" ".join([f[0]] + [_node(t, f"leg{k}") if t in BUS_NETS else t for t in f[1:3]] + f[3:]))
        else:
            a, b = sorted(nets)
            shared[(a, b)] = shared.get((a, b), 0.0) + float(f[3])
    for (a, b), farads in sorted(shared.items()):
        for k in (range(LEGS) if farads >= SPREAD_F else [LEGS // 2]):
            na = _node(a, f"leg{k}") if a in BUS_NETS else a
            nb = _node(b, f"leg{k}") if b in BUS_NETS else b
            share = farads / LEGS if farads >= SPREAD_F else farads
            body.append(f"cbus_{a}_{b}_{k} {na} {nb} {share:.6g}")
    for bus in BUS_NETS:
        for i, (a, b, ohm) in enumerate(busres.ladder(bus, kit)):
            na = bus if a == "PIN" else _node(bus, a)
            nb = bus if b == "PIN" else _node(bus, b)
            body.append(f"rbus_{bus}_{i} {na} {nb} {ohm:.6g}")
    return "\n".join([f".subckt {HALF_CELL} " + " ".join(ports)] + body + [f".ends {HALF_CELL}"])


def check_extractions():
    """BenchError unless both extracted netlists that the deck is built from exist."""
    for path, what in ((HALF_NETLIST, "tx_sst_half's extracted layout is this bench's load"),
                       (MUX_NETLIST, "tx_mux4to1's extracted wire loads the predriver's input")):
        if not path.is_file():
            raise spice.BenchError(f"{path} does not exist: run make extract ({what})")


def mux_wire_farads(text):
    """tx_mux4to1's extracted wire capacitance on its output y (the sum of every capacitor on y)."""
    total, found = 0.0, False
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0].lower() == "c" and "y" in f[1:3]:
            total += float(f[3])
            found = True
    if not found:
        raise ValueError("the extracted tx_mux4to1 has no capacitor on y")
    return total


# ----------------------------------------------------------------------------- pure functions

def window_bits(n_bits=N_BITS, prefix=PREFIX_BITS, suffix=SUFFIX_BITS):
    """The main stream's bits: the PRBS7 window of n_bits, preceded by the prefix bits that come
    before it in the periodic sequence and followed by suffix bits. Returns (bits, index of the
    first window bit)."""
    if n_bits < 8 or prefix < 2 or suffix < 1:
        raise ValueError(f"window of {n_bits} bits, prefix {prefix}, suffix {suffix}: too short")
    seq = prbs.prbs7(127)
    total = prefix + n_bits + suffix
    start = (-prefix) % 127
    bits = [int(seq[(start + k) % 127]) for k in range(total)]
    return bits, prefix


def post_bits_of(main_bits):
    """The post stream: the main stream one UI later (its first bit repeats the main's first)."""
    return [int(main_bits[0])] + [int(b) for b in main_bits[:-1]]


def crossings(t, v, level):
    """(times, directions) of the crossings of level by v (linear interpolation), direction +1
    rising and -1 falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    idx = np.flatnonzero(above[1:] != above[:-1])
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    dirs = np.where(above[idx + 1], 1, -1)
    return times, dirs


def transition_times(t, v, vdd, t0, t1):
    """Mean 20-80 % transition times (s) of v's rising and falling edges whose mid crossing lies
    in [t0, t1): (rise_mean, fall_mean, n_rise, n_fall). Each edge is the last crossing of the
    start level before its mid crossing and the first of the end level after it. Raises
    ValueError when an edge lacks either crossing or a direction has no edge."""
    mids, dirs = crossings(t, v, 0.5 * vdd)
    lo_t, lo_d = crossings(t, v, LO * vdd)
    hi_t, hi_d = crossings(t, v, HI * vdd)
    rise, fall = [], []
    for tm, d in zip(mids, dirs):
        if not t0 <= tm < t1:
            continue
        start_t, start_d = (lo_t, lo_d) if d > 0 else (hi_t, hi_d)
        end_t, end_d = (hi_t, hi_d) if d > 0 else (lo_t, lo_d)
        before = start_t[(start_t <= tm) & (start_d == d)]
        after = end_t[(end_t >= tm) & (end_d == d)]
        if not len(before) or not len(after):
            raise ValueError(f"an edge at {tm:.6g} s lacks its {LO:.0%} or {HI:.0%} crossing")
        (rise if d > 0 else fall).append(after[0] - before[-1])
    if not rise or not fall:
        raise ValueError(f"no rising or no falling edge in [{t0:.6g}, {t1:.6g}) s")
    return float(np.mean(rise)), float(np.mean(fall)), len(rise), len(fall)


def paired_delays(t_in, d_in, t_out, d_out, polarity, max_delay):
    """For each input crossing, the first output crossing of direction polarity * d_in within
    max_delay after it: (input directions, delays) of the pairs found. Raises ValueError when an
    input crossing has none."""
    dirs, delays = [], []
    for ti, di in zip(t_in, d_in):
        want = polarity * di
        cand = t_out[(t_out >= ti) & (t_out <= ti + max_delay) & (d_out == want)]
        if not len(cand):
            raise ValueError(f"no output crossing within {max_delay:.3g} s of the input's at "
                             f"{ti:.6g} s")
        dirs.append(int(di))
        delays.append(float(cand[0] - ti))
    return np.array(dirs), np.array(delays)


INFO_NAMES = {common_mode.INFO_HZ[0]: "cm_1g5_mv", common_mode.INFO_HZ[1]: "cm_6g_mv"}


def tone_freqs(n_window):
    """The row's 3 GHz and those of the information frequencies (1.5 and 6 GHz) that are bins of
    a window of n_window UI: 1.5 GHz is a bin only of an even window (the whole PRBS7 period,
    127 UI, is odd, so its 1.5 GHz figure is left out)."""
    freqs = [common_mode.TONE_HZ]
    for f in common_mode.INFO_HZ:
        cycles = f * n_window * UI
        if abs(cycles - round(cycles)) <= common_mode.BIN_TOLERANCE:
            freqs.append(f)
    return tuple(freqs)


def figure_line(name, value, digits=3):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is {value!r}, not a finite number")
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.{digits}f}"


# ----------------------------------------------------------------------------- the deck

def deck_text(corner, bits, post, n_window, first, half_path, mux_wire, tmax=TMAX, reltol=None):
    if corner.name not in CODES:
        raise ValueError(f"no codes for corner {corner.name!r} (known: {sorted(CODES)})")
    if not 0 <= post <= LEGS // 2:
        raise ValueError(f"post setting {post} outside 0..{LEGS // 2}")
    pu, pd = CODES[corner.name]
    vdd = corner.vdd
    t_stop = T_FIRST + (len(bits) + 1) * UI
    lines = [f"* {BENCH}: tx_predrv into two extracted tx_sst_half and the pads, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {half_path}",
             NAND4_OUT,
             "vdrv vddd 0 {vdd}", "vbench vddb 0 {vdd}",
             "vs_lo ns_lo 0 {vdd}", f"xs_lo ns_lo 0 0 vddb vddb s_lo {KIT_INV}",
             "vs_hi ns_hi 0 0", f"xs_hi ns_hi 0 0 vddb vddb s_hi {KIT_INV}"]
    for name, stream in (("m", bits), ("p", post_bits_of(bits))):
        # PWL level = bit; the clkinv_4 and the NAND4 each invert
        points = [(0.0, int(stream[0]))] + [(T_FIRST + k * UI, int(b)) for k, b in enumerate(stream)]
        lines += [f"vsrc{name} src{name} 0 {driver_deck.pwl(points, vdd)}",
                  f"xsrc{name} src{name} 0 0 vddb vddb n0{name} {KIT_SRC}",
                  f"xmux{name} n0{name} s_hi s_hi s_hi a{name} vddb 0 bench_mux_nand4",
                  # the drawn mux's own wire on its output (extracted, lumped)
                  f"cmuxw{name} a{name} 0 {mux_wire:.6g}"]
    levels = trim_codes.bits(pu, "pu code") + trim_codes.bits(pd, "pd code")
    codes = " ".join("s_hi" if b else "s_lo" for b in levels)
    posts = " ".join("s_hi" if leg < post else "s_lo" for leg in range(LEGS))
    lines += ["xpdm am mainy mainyb vddd 0 tx_predrv",
              "xpdp ap posty postyb vddd 0 tx_predrv",
              f"xhp mainy postyb {codes} {posts} s_hi txp vddd 0 {HALF_CELL}",
              f"xhn mainyb posty {codes} {posts} s_hi txn vddd 0 {HALF_CELL}"]
    lines += driver_deck.pad_lines()
    # KLU: on the ss deck the same 5 353 time points and 17 848 iterations as ngspice's own
    # sparse solver, every saved node within 5e-11 V of it, in 426 s against 797 s (both run at
    # once on this machine); it sets the drawn blocks' stage of the sign-off run.
    lines += [f"rterm txp txn {R_TERM:g}",
              ".options klu" + ("" if reltol is None else f" reltol={reltol:g}"),
              f".tran 1e-12 {timegrid.fmt(t_stop)} 0 {tmax:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "rusage totaltime traniter tranpoints", f"wrdata {BENCH}.dat " + " ".join(VECS), ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


# ----------------------------------------------------------------------------- the bench

def analyse(tb, vdd, bits, first, n_window):
    t = tb["time"]
    t0 = T_FIRST + first * UI             # launch of the first window bit
    t1 = t0 + n_window * UI
    # predriver input: its crossings in the window and the data transitions they carry
    a_t, a_d = crossings(t, tb["v(am)"], 0.5 * vdd)
    keep = (a_t >= t0) & (a_t < t1 + UI)
    a_t, a_d = a_t[keep], a_d[keep]
    expected = sum(1 for k in range(first, first + n_window) if bits[k] != bits[k - 1])
    n_in = int(np.sum(a_t < t1 + 0.5 * UI))
    if abs(n_in - expected) > 1:
        raise ValueError(f"the predriver's input crosses vdd/2 {n_in} times in the window where "
                         f"the bits have {expected} transitions")
    y_t, y_d = crossings(t, tb["v(mainy)"], 0.5 * vdd)
    yb_t, yb_d = crossings(t, tb["v(mainyb)"], 0.5 * vdd)
    dirs, dy = paired_delays(a_t, a_d, y_t, y_d, +1, UI)
    _, dyb = paired_delays(a_t, a_d, yb_t, yb_d, -1, UI)
    skew = dy - dyb                       # t_y - t_yb at each transition
    up = dirs > 0
    # edges of y and yb whose mid crossing falls in the window shifted by the predriver's delay
    lag = float(np.mean(dy))
    edges = {}
    for net, key in (("y", "v(mainy)"), ("yb", "v(mainyb)")):
        edges[net] = transition_times(t, tb[key], vdd, t0 + lag, t1 + lag)
    # pads: differential crossings after the input's, rising (txp up) and falling
    vdiff = tb["v(txp)"] - tb["v(txn)"]
    d_t, d_d = crossings(t, vdiff, 0.0)
    pdirs, pdly = paired_delays(a_t, a_d, d_t, d_d, +1, 2 * UI)
    pad_lag = float(np.mean(pdly))
    pads = {}
    for net, key in (("txp", "v(txp)"), ("txn", "v(txn)")):
        lo, hi = float(np.min(tb[key][t > t0])), float(np.max(tb[key][t > t0]))
        mid = 0.5 * (lo + hi)
        p_t, p_d = crossings(t, tb[key], mid)
        pol = +1 if net == "txp" else -1
        dd, dl = paired_delays(a_t, a_d, p_t, p_d, pol, 2 * UI)
        out_dir = pol * dd
        # the slope at each mid crossing, over +-SLOPE_HALF_S
        tx = a_t + dl
        slope = (np.interp(tx + SLOPE_HALF_S, t, tb[key]) - np.interp(tx - SLOPE_HALF_S, t, tb[key])) \
            / (2 * SLOPE_HALF_S)
        pads[net] = {"rise_dly": dl[out_dir > 0], "fall_dly": dl[out_dir < 0],
                     "rise_slope": slope[out_dir > 0], "fall_slope": -slope[out_dir < 0]}
    # the common mode over a window of n_window UI from half a UI before the first window bit's
    # mean differential crossing (the lane's window: half a UI before the eye's centre would be
    # the same UI grid, shifted by half a UI; the amplitude of a whole PRBS7 period does not
    # depend on where the window starts)
    cm = common_mode.common_mode_tones(t, tb["v(txp)"], tb["v(txn)"], t0 + pad_lag - 0.5 * UI,
                                       n_window, UI, freqs_hz=tone_freqs(n_window))
    # the far leg's gate against the near leg's on each bus: crossings of vdd/2, and the far
    # leg's 20-80 % edges
    near_far = {}
    for name, (near, far) in PROBES.items():
        n_t, n_d = crossings(t, tb[near], 0.5 * vdd)
        f_t, f_d = crossings(t, tb[far], 0.5 * vdd)
        keep = (n_t >= t0) & (n_t < t1)
        _, lag_nf = paired_delays(n_t[keep], n_d[keep], f_t, f_d, +1, 0.5 * UI)
        near_far[name] = lag_nf
    far_edges = transition_times(t, tb[PROBES["hp_m"][1]], vdd, t0 + lag, t1 + lag)
    rise_dly = np.concatenate([pads[n]["rise_dly"] for n in pads])
    fall_dly = np.concatenate([pads[n]["fall_dly"] for n in pads])
    figures = {
        "edge_ps": 1e12 * max(edges["y"][0], edges["y"][1], edges["yb"][0], edges["yb"][1]),
        "y_rise_ps": 1e12 * edges["y"][0], "y_fall_ps": 1e12 * edges["y"][1],
        "yb_rise_ps": 1e12 * edges["yb"][0], "yb_fall_ps": 1e12 * edges["yb"][1],
        "skew_ps": 1e12 * float(np.mean(skew)),
        "skew_rise_ps": 1e12 * float(np.mean(skew[up])),
        "skew_fall_ps": 1e12 * float(np.mean(skew[~up])),
        "delay_y_ps": 1e12 * lag, "delay_yb_ps": 1e12 * float(np.mean(dyb)),
        "cm_tone_mv": cm.amplitude_mv[common_mode.TONE_HZ],
        "cm_pp_mv": cm.pp_mv,
        **{INFO_NAMES[f]: cm.amplitude_mv[f] for f in cm.amplitude_mv if f in INFO_NAMES},
        "near_far_ps": 1e12 * max(float(np.mean(v)) for v in near_far.values()),
        "near_far_max_ps": 1e12 * max(float(np.max(v)) for v in near_far.values()),
        **{f"near_far_{name}_ps": 1e12 * float(np.mean(v)) for name, v in near_far.items()},
        "far_m_rise_ps": 1e12 * far_edges[0], "far_m_fall_ps": 1e12 * far_edges[1],
        "pad_dly_rise_ps": 1e12 * float(np.mean(rise_dly)),
        "pad_dly_fall_ps": 1e12 * float(np.mean(fall_dly)),
        "pad_dly_diff_ps": 1e12 * float(np.mean(fall_dly) - np.mean(rise_dly)),
        "pad_slope_rise_mv_ps": 1e-9 * float(np.mean(np.concatenate([pads[n]["rise_slope"] for n in pads]))),
        "pad_slope_fall_mv_ps": 1e-9 * float(np.mean(np.concatenate([pads[n]["fall_slope"] for n in pads]))),
    }
    info = {"edges": {n: {"rise_s": e[0], "fall_s": e[1], "n_rise": e[2], "n_fall": e[3]}
                      for n, e in edges.items()},
            "transitions": int(len(skew)), "cm_window_start_s": cm.t_start, "cm_mean_v": cm.mean_v}
    return figures, info


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits", type=int, default=N_BITS, help="window bits (design runs)")
    parser.add_argument("--post", type=int, default=presets.LONG_POST, help="legs on the post tap")
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step (s), for "
                        "accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=None, help="the deck's own reltol "
                        "(default: the sign-off header's), for accuracy checks")
    args = parser.parse_args(argv)
    check_extractions()
    kit = busres.kit_resistances()
    half_text = half_with_buses(HALF_NETLIST.read_text(), kit)
    mux_wire = mux_wire_farads(MUX_NETLIST.read_text())
    # the bench's own kit FETs keep their bins
    corner = spice.corner_from_env(devices=[NAND4_OUT, half_text])
    half_path = corner.folder / f"{HALF_CELL}.spice"
    half_path.write_text(half_text + "\n")
    bits, first = window_bits(args.bits)
    text, t_stop = deck_text(corner, bits, args.post, args.bits, first, half_path, mux_wire,
                             args.tmax, args.reltol)
    deck = corner.folder / f"{BENCH}.sp"
    deck.write_text(text)
    pu, pd = CODES[corner.name]
    ends = {bus: busres.signal_ends(bus, kit) for bus in ("m", "p")}
    print(f"{BENCH}: corner {corner.name}; netlist {spice.netlist_kind(corner.netlist)}, "
          f"tx_sst_half extracted ({HALF_NETLIST.name}) with its m, p and pad buses as the drawn "
          f"resistor networks (layout/busres.py: pin to leg {NEAR} / leg {FAR} "
          f"m {ends['m'][NEAR]:.2f} / {ends['m'][FAR]:.2f} ohm, p {ends['p'][NEAR]:.2f} / "
          f"{ends['p'][FAR]:.2f} ohm); mux output wire {mux_wire * 1e15:.2f} fF (extracted); codes "
          f"pu {pu} pd {pd}; post {args.post} of {LEGS}; PRBS7, {args.bits} bits in the window after "
          f"{first} of prefix")
    spice.run(deck, corner.folder)
    tb = wave.read_table(corner.folder / f"{BENCH}.dat", VECS, t_stop=t_stop)
    figures, info = analyse(tb, corner.vdd, bits, first, args.bits)
    print(f"{BENCH}: {info['transitions']} data transitions; edges of y and yb (20-80 %): "
          f"y {figures['y_rise_ps']:.2f} / {figures['y_fall_ps']:.2f} ps, yb "
          f"{figures['yb_rise_ps']:.2f} / {figures['yb_fall_ps']:.2f} ps (rise / fall)")
    (corner.folder / f"{BENCH}_result.json").write_text(
        json.dumps({"corner": corner.name, "figures": figures, "info": info}, indent=1))
    print("\n".join(figure_line(k, v) for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
