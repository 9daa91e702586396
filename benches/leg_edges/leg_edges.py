#!/usr/bin/env python3
"""Bench `leg_edges`: the alignment of the pads' rising and falling edges of the SST driver, and
how much the unselected stream moves a leg's edge. Its figures are recorded, not gated: the bench
has no row (signoff/tx_sst_half.toml lists it with none), so nothing it prints can fail a run.
The row that these edges set is the lane's cm_tone (the common mode at the pads, at most 5 mV).

The decks (two transients per corner, PRBS7, 3 Gb/s):
- Sources as the 4:1 mux drives each predriver (benches/predrv_load/predrv_load.py, whose pieces
  this bench uses): a PWL of logic levels with 40 ps ramps into a kit sky130_fd_sc_hd__clkinv_4,
  then a copy of tx_mux4to1's output stage (the NAND4), then the predriver's input.
- The main and the post tx_predrv (the extracted layout, build/layout/tx_predrv.extracted.spice,
  the netlist the lane signs off; bench circuitry here) into the two tx_sst_half (from
  $SIGNOFF_NETLIST: the block under test, its schematic or its extracted layout) wired as
  circuits/tx_lane.spice wires them: p half m = mainy, p = postyb -> txp; n half m = mainyb,
  p = posty -> txn. 200 fF at each pad and 100 ohm between txp and txn. en high.
- Deck "lane": the post stream is the main stream one UI later, the long preset's legs on it
  (txlane.presets.LONG_POST of 32), as in the lane. Window: N_BITS bits (the whole PRBS7 period)
  after PREFIX_BITS of prefix.
- Deck "select": every leg on the main tap (post 0), the main stream 1100 repeated (every edge
  with the same history, so the same intersymbol interference), and the post stream a PRBS7
  segment (the sequence SELECT_OFFSET bits on) launched half a UI after the main stream, so that
  it holds still at every main transition; the pads then show only the main legs' edges, each
  with the unselected input (p) of every leg at a known level, read when the main predriver's y
  crosses vdd/2 (the legs' m input switching). Window: SELECT_BITS bits.
- Codes (six bits): CODES, nominal codes near 50 ohm at each corner for the leg in
  circuits/tx_sst_half.spice (its header's half_rl table), both halves alike.

Figures, all from mid-level crossings of each pad (its own (min + max) / 2 in the window) paired
with the main predriver input's crossing before it:
- deck lane: pad_dly_rise_ps and pad_dly_fall_ps (mean delay of the pads' rising and falling
  crossings, both pads), pad_dly_diff_ps = falls minus rises; pad_slope_rise_mv_ps and
  pad_slope_fall_mv_ps (mean slope over +-5 ps at those crossings) and pad_slope_ratio (rise /
  fall); cm_tone_mv, the 3 GHz line of (v(txp) + v(txn)) / 2 over the window
  (txlane.common_mode, the lane bench's code, window from half a UI before the first window
  bit's mean differential crossing), and cm_pp_mv.
- deck select: sel_dep_rise_ps and sel_dep_fall_ps, the mean delay of the main legs' pad rises
  (falls) with the leg's unselected input p at 1 minus that with p at 0, and sel_dep_ps, the
  larger of the two in magnitude (signed).

Cost (`signoff sim signoff/tx_sst_half.toml leg_edges --corner C` at b8ee55d, tx_sst_half and
tx_predrv extracted, on a shared machine): 355 / 331 / 355 CPU s at tt / ss / ff, most of it the
lane deck's 135 bits. The step (TMAX 10 ps, KLU) is predrv_load's, whose deck is this one's lane
deck with other codes; it was checked there for that bench's row edge_ps alone
(docs/convergence-driver-benches.md). The pads' figures here were not checked at a smaller step:
an open item, and a reason to read differences under about a picosecond with care.

Prints each figure as "name = number"; lines of information hold no '='. Exits non-zero with a
message when a simulation fails, a table is missing, truncated or garbled, the extracted
tx_predrv is missing, an input or pad crossing is missing, or a level of p has no edge.

Usage (by signoff): .venv/bin/python benches/leg_edges/leg_edges.py [--bits N] [--select-bits N]
(--bits and --select-bits are for design runs only; the recorded runs use the defaults.)
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))
sys.path.insert(0, str(ROOT / "benches" / "predrv_load"))

import driver_deck  # noqa: E402  (benches/deemph/driver_deck.py: pwl, pad_lines)
import predrv_load as pl  # noqa: E402  (the mux output stage, crossings, pairing, the window)
from txlane import codes as trim_codes  # noqa: E402
from txlane import common_mode, presets, prbs, spice, timegrid, wave  # noqa: E402

BENCH = "leg_edges"
UI = common_mode.UI_S
T_FIRST = 1.0e-9                 # launch of the first bit at the bench source
PREFIX_BITS = 8
N_BITS = 127                     # deck lane: one PRBS7 period in the window
SELECT_BITS = 48                 # deck select: 24 main edges, each direction at each p level
SUFFIX_BITS = 4
SELECT_OFFSET = 61               # deck select: the post stream is PRBS7 this many bits on
TMAX = 10e-12                    # largest step, as predrv_load (docs/convergence-driver-benches.md)
R_TERM = 100.0
LEGS = 32
PREDRV_NETLIST = ROOT / "build" / "layout" / "tx_predrv.extracted.spice"
# Nominal codes (pu, pd) near 50 ohm by corner for the leg as drawn (circuits/tx_sst_half.spice,
# its half_rl table).
CODES = {"tt": (20, 18), "ss": (55, 57), "ff": (7, 7)}
SLOPE_HALF_S = 5e-12
VECS = ["v(am)", "v(mainy)", "v(postyb)", "v(posty)", "v(txp)", "v(txn)"]


def figure_line(name, value, digits=3):
    return pl.figure_line(name, value, digits)


def select_post_bits(n_total, offset=SELECT_OFFSET):
    """Deck select's post stream: n_total bits of PRBS7 starting offset bits on."""
    if not 0 < offset < 127:
        raise ValueError(f"offset {offset} outside 1..126")
    seq = prbs.prbs7(127)
    return [int(seq[(offset + k) % 127]) for k in range(n_total)]


def select_main_bits(n_bits, prefix=PREFIX_BITS, suffix=SUFFIX_BITS):
    """Deck select's main stream: 1100 repeated (two UI a level), so that every main edge has the
    same history and the pads' intersymbol interference is the same at each; the PRBS7 post
    stream then sorts the edges by the unselected input's level alone. Returns (bits, index of
    the first window bit)."""
    if n_bits < 8 or prefix < 2 or suffix < 1:
        raise ValueError(f"window of {n_bits} bits, prefix {prefix}, suffix {suffix}: too short")
    return [1 if (k // 2) % 2 == 0 else 0 for k in range(prefix + n_bits + suffix)], prefix


def pad_edges(t, v, a_t, a_d, polarity, t0):
    """A pad's mid-level crossings paired with the input's crossings a_t (directions a_d):
    (output directions, delays, slopes at the crossings, crossing times). polarity: +1 when the
    pad follows the input, -1 when it is inverted. The mid level is (min + max) / 2 of v after
    t0."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    after = t > t0
    if not np.any(after):
        raise ValueError(f"the record ends before {t0:.6g} s")
    mid = 0.5 * (float(np.min(v[after])) + float(np.max(v[after])))
    p_t, p_d = pl.crossings(t, v, mid)
    dd, dl = pl.paired_delays(a_t, a_d, p_t, p_d, polarity, 2 * UI)
    tx = np.asarray(a_t) + dl
    slope = (np.interp(tx + SLOPE_HALF_S, t, v) - np.interp(tx - SLOPE_HALF_S, t, v)) / (2 * SLOPE_HALF_S)
    return polarity * dd, dl, slope, tx


def input_crossings(tb, vdd, bits, first, n_window):
    """The main predriver input's crossings of vdd/2 for the window's transitions; checks their
    count against the bits'."""
    t = tb["time"]
    t0 = T_FIRST + first * UI
    t1 = t0 + n_window * UI
    a_t, a_d = pl.crossings(t, tb["v(am)"], 0.5 * vdd)
    keep = (a_t >= t0) & (a_t < t1)
    a_t, a_d = a_t[keep], a_d[keep]
    expected = sum(1 for k in range(first, first + n_window) if bits[k] != bits[k - 1])
    if abs(len(a_t) - expected) > 1 or not len(a_t):
        raise ValueError(f"the predriver's input crosses vdd/2 {len(a_t)} times in the window "
                         f"where the bits have {expected} transitions")
    return a_t, a_d, t0


def analyse_lane(tb, vdd, bits, first, n_window):
    """Deck lane's figures (module docstring)."""
    t = tb["time"]
    a_t, a_d, t0 = input_crossings(tb, vdd, bits, first, n_window)
    rise_d, fall_d, rise_s, fall_s, diff_lag = [], [], [], [], []
    for net, pol in (("v(txp)", +1), ("v(txn)", -1)):
        out_dir, dl, slope, _ = pad_edges(t, tb[net], a_t, a_d, pol, t0)
        rise_d.append(dl[out_dir > 0])
        fall_d.append(dl[out_dir < 0])
        rise_s.append(slope[out_dir > 0])
        fall_s.append(-slope[out_dir < 0])
        diff_lag.append(dl)
    rise_d, fall_d = np.concatenate(rise_d), np.concatenate(fall_d)
    rise_s, fall_s = np.concatenate(rise_s), np.concatenate(fall_s)
    if not len(rise_d) or not len(fall_d):
        raise ValueError("the pads have no rising or no falling edge in the window")
    if np.any(rise_s <= 0) or np.any(fall_s <= 0):
        raise ValueError("a pad's slope at its crossing has the wrong sign: the record is garbled")
    vdiff = tb["v(txp)"] - tb["v(txn)"]
    d_t, d_d = pl.crossings(t, vdiff, 0.0)
    _, pdly = pl.paired_delays(a_t, a_d, d_t, d_d, +1, 2 * UI)
    cm = common_mode.common_mode_tones(t, tb["v(txp)"], tb["v(txn)"],
                                       t0 + float(np.mean(pdly)) - 0.5 * UI, n_window, UI,
                                       freqs_hz=(common_mode.TONE_HZ,))
    s_r, s_f = float(np.mean(rise_s)), float(np.mean(fall_s))
    return {
        "pad_dly_rise_ps": 1e12 * float(np.mean(rise_d)),
        "pad_dly_fall_ps": 1e12 * float(np.mean(fall_d)),
        "pad_dly_diff_ps": 1e12 * float(np.mean(fall_d) - np.mean(rise_d)),
        "pad_slope_rise_mv_ps": 1e-9 * s_r,
        "pad_slope_fall_mv_ps": 1e-9 * s_f,
        "pad_slope_ratio": s_r / s_f,
        "cm_tone_mv": cm.amplitude_mv[common_mode.TONE_HZ],
        "cm_pp_mv": cm.pp_mv,
    }


def analyse_select(tb, vdd, bits, first, n_window):
    """Deck select's figures: each pad's edges grouped by the level of its half's p input at the
    pad's crossing (txp's half has p = postyb, txn's p = posty)."""
    t = tb["time"]
    a_t, a_d, t0 = input_crossings(tb, vdd, bits, first, n_window)
    # the legs' m inputs switch when the main predriver's y crosses vdd/2: p is read there
    y_t, y_d = pl.crossings(t, tb["v(mainy)"], 0.5 * vdd)
    _, dy = pl.paired_delays(a_t, a_d, y_t, y_d, +1, UI)
    t_leg = np.asarray(a_t) + dy
    groups = {(d, lv): [] for d in (1, -1) for lv in (0, 1)}
    for net, pnet, pol in (("v(txp)", "v(postyb)", +1), ("v(txn)", "v(posty)", -1)):
        out_dir, dl, _, _ = pad_edges(t, tb[net], a_t, a_d, pol, t0)
        p_at = np.interp(t_leg, t, tb[pnet])
        if np.any(np.abs(p_at - 0.5 * vdd) < 0.3 * vdd):
            raise ValueError(f"{pnet} is between its levels when the legs' m input switches: "
                             "the post stream is not holding still at the main transitions")
        for d, lv, delay in zip(out_dir, (p_at > 0.5 * vdd).astype(int), dl):
            groups[(int(d), int(lv))].append(delay)
    for (d, lv), delays in groups.items():
        if not delays:
            raise ValueError(f"no {'rising' if d > 0 else 'falling'} pad edge with p at {lv}")
    dep = {d: float(np.mean(groups[(d, 1)]) - np.mean(groups[(d, 0)])) for d in (1, -1)}
    worst = dep[1] if abs(dep[1]) >= abs(dep[-1]) else dep[-1]
    return {"sel_dep_rise_ps": 1e12 * dep[1], "sel_dep_fall_ps": 1e12 * dep[-1],
            "sel_dep_ps": 1e12 * worst,
            "sel_edges": int(sum(len(v) for v in groups.values()))}


def deck_text(corner, kind, main_bits, post_bits, post_legs, post_delay):
    if corner.name not in CODES:
        raise ValueError(f"no codes for corner {corner.name!r} (known: {sorted(CODES)})")
    if not 0 <= post_legs <= LEGS // 2:
        raise ValueError(f"post setting {post_legs} outside 0..{LEGS // 2}")
    if not PREDRV_NETLIST.is_file():
        raise spice.BenchError(f"{PREDRV_NETLIST} does not exist: run make extract (the extracted "
                               "tx_predrv drives the halves in this bench)")
    pu, pd = CODES[corner.name]
    t_stop = T_FIRST + (len(main_bits) + 1) * UI
    lines = [f"* {BENCH} ({kind}): two tx_predrv into the two tx_sst_half and the pads, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {PREDRV_NETLIST}",
             pl.NAND4_OUT,
             "vdrv vddd 0 {vdd}", "vbench vddb 0 {vdd}",
             "vs_lo ns_lo 0 {vdd}", f"xs_lo ns_lo 0 0 vddb vddb s_lo {pl.KIT_INV}",
             "vs_hi ns_hi 0 0", f"xs_hi ns_hi 0 0 vddb vddb s_hi {pl.KIT_INV}"]
    for name, stream, delay in (("m", main_bits, 0.0), ("p", post_bits, post_delay)):
        points = [(0.0, int(stream[0]))] + [(T_FIRST + delay + k * UI, int(b)) for k, b in enumerate(stream)]
        lines += [f"vsrc{name} src{name} 0 {driver_deck.pwl(points, corner.vdd)}",
                  f"xsrc{name} src{name} 0 0 vddb vddb n0{name} {pl.KIT_SRC}",
                  f"xmux{name} n0{name} s_hi s_hi s_hi a{name} vddb 0 bench_mux_nand4"]
    levels = trim_codes.bits(pu, "pu code") + trim_codes.bits(pd, "pd code")
    codes = " ".join("s_hi" if b else "s_lo" for b in levels)
    posts = " ".join("s_hi" if leg < post_legs else "s_lo" for leg in range(LEGS))
    lines += ["xpdm am mainy mainyb vddd 0 tx_predrv",
              "xpdp ap posty postyb vddd 0 tx_predrv",
              f"xhp mainy postyb {codes} {posts} s_hi txp vddd 0 tx_sst_half",
              f"xhn mainyb posty {codes} {posts} s_hi txn vddd 0 tx_sst_half"]
    lines += driver_deck.pad_lines()
    lines += [f"rterm txp txn {R_TERM:g}", ".options klu",
              f".tran 1e-12 {timegrid.fmt(t_stop)} 0 {TMAX:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "rusage totaltime traniter tranpoints",
              f"wrdata {BENCH}_{kind}.dat " + " ".join(VECS), ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def run_deck(corner, kind, main_bits, post_bits, post_legs, post_delay):
    text, t_stop = deck_text(corner, kind, main_bits, post_bits, post_legs, post_delay)
    deck = corner.folder / f"{BENCH}_{kind}.sp"
    deck.write_text(text)
    spice.run(deck, corner.folder)
    return wave.read_table(corner.folder / f"{BENCH}_{kind}.dat", VECS, t_stop=t_stop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits", type=int, default=N_BITS, help="deck lane's window (design runs)")
    parser.add_argument("--select-bits", type=int, default=SELECT_BITS,
                        help="deck select's window (design runs)")
    args = parser.parse_args(argv)
    corner = spice.corner_from_env(devices=[pl.NAND4_OUT, PREDRV_NETLIST])
    pu, pd = CODES.get(corner.name, (None, None))
    print(f"{BENCH}: corner {corner.name}; netlist {spice.netlist_kind(corner.netlist)}; "
          f"tx_predrv extracted; codes pu {pu} pd {pd}")
    figures = {}
    bits, first = pl.window_bits(args.bits, PREFIX_BITS, SUFFIX_BITS)
    tb = run_deck(corner, "lane", bits, pl.post_bits_of(bits), presets.LONG_POST, 0.0)
    figures.update(analyse_lane(tb, corner.vdd, bits, first, args.bits))
    print(f"{BENCH}: deck lane, post {presets.LONG_POST} of {LEGS}, PRBS7, {args.bits} bits "
          f"after {first} of prefix")
    sbits, sfirst = select_main_bits(args.select_bits)
    tb = run_deck(corner, "select", sbits, select_post_bits(len(sbits)), 0, timegrid.at(0.5 * UI))
    sel = analyse_select(tb, corner.vdd, sbits, sfirst, args.select_bits)
    print(f"{BENCH}: deck select, post 0 of {LEGS}, main 1100 repeated, the post stream PRBS7 {SELECT_OFFSET} bits on "
          f"and half a UI late, {args.select_bits} bits, {sel.pop('sel_edges')} pad edges")
    figures.update(sel)
    (corner.folder / f"{BENCH}_result.json").write_text(
        json.dumps({"corner": corner.name, "figures": figures}, indent=1))
    print("\n".join(figure_line(k, v) for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
