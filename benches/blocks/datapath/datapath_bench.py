#!/usr/bin/env python3
"""Block bench of the lane's data path: where the edges of each quarter-rate window move.

What it builds (schematic, ngspice, one corner per call; the deck goes into --workdir):
  * the lane top itself (circuits/tx_lane.spice, instance xlane), so that every block has the
    lane's neighbours: four 750 MHz phases (PULSE, 40 ps edges) through
    sky130_fd_sc_hd__clkinv_4 into the four tx_clkbuf; tx_div4 on c0/c0b; tx_mux16to4; two
    tx_mux4to1 (main on m0..m3, post on p0..p3); two tx_predrv; two tx_sst_half (p half: m = main
    y, p = post yb; n half: m = main yb, p = post y), extracted from their layout
    (build/layout/tx_sst_half.extracted.spice, make extract: the drawn m/p columns load the
    predrivers); the lane's route loads and the clock nets' dummy loads (tx_clkdummy); tx_replica
    with its comparator clock held low (it holds static codes during data) and the 422 ohm
    external resistor; ld into one kit sky130_fd_sc_hd__inv_2 (the logic's clock buffer, as the
    lane bench); the long channel (benches/channels/long.spice, 200 fF of pad at each end) and
    the 100 ohm far-end termination;
  * data as the lane bench's first version sent it: PRBS7 as 16-bit words, each bit a PWL
    through sky130_fd_sc_hd__inv_2, changing half-way between the mux's load edges (the
    divider's power-up state set by .ic, the lines that tx_div4 documents);
  * static levels (codes, post setting, en) from two kit inverters; the tx_ cells on their own
    supplies (vddc clocks, vdds serializer, vddd driver), the kit cells on the bench supply.

What it prints (`name = value`, times in ps):
  * for each probed net of the path (mux outputs ms/ps, predriver outputs, the gate of one main
    leg and one post leg in each half, txp, txn, the near-end and far-end differential signals):
    every crossing of its middle level is tied to the bit boundary that it carries (the latency
    and polarity that make every crossing a transition of the sent bits); then per net
      delay_rise, delay_fall = mean delay after the launch of the bit, of the crossings where the
                 bit rises and where it falls (the bits' terms, whatever the net's polarity),
      dcd      = delay_rise - delay_fall (duty-cycle distortion; positive: the rises are late),
      w<i>_mean, w<i>_rms, w<i>_rms_rf, w<i>_dcd = mean (from the net's mean) and rms delay of the crossings that start
                 window i (bit n with n mod 4 = i, the post path one UI later), rms_rf with the
                 rising and falling means of that window taken out (the spread that is not
                 duty-cycle distortion),
      glitches = crossings tied to no transition (extra crossings of a net that glitches);
  * for each quarter-rate stream pair (m_i, and its post copy p_(i+1)), which tx_mux4to1 needs
    stable while phase c_i is high: the smallest setup margin (c_i rising minus the last change
    before it) and hold margin (first change after c_i falls minus that fall), in ps;
  * the far-end eye of the compared bits (txlane.measure.compare_bits, as the lane bench);
  * the clock phases at the buffers' outputs: c<k>_rise_ps, c<k>_fall_ps = mean rising and
    falling vdd/2 crossing of phase k against its ideal time (k UI after phase 0's mean), and
    c0_lag_ps = phase 0's rising crossings minus the mean of the other three phases' (each less
    its k UI): positive when phase 0 comes late; c<k>_high_ps, the mean high time.

Usage: datapath_bench.py CORNER [--words N] [--pu CODE] [--pd CODE] [--post K] [--workdir DIR]
       [--header FILE] [--netlist FILE ...]
  CORNER is tt, ss or ff (header build/hdr/CORNER.spice from `make headers`); the codes are six
  bits, 0..63 (txlane/codes.py; a code outside 0..63 exits 2 with an error), and default to the
  five-bit codes the sign-off run's lane found at that corner (tt 10/8, ss 25/25, ff 3/2)
  doubled, as old code k is about new code 2k (tt 20/16, ss 50/50, ff 6/4); the post
  setting to the long preset (txlane/presets.py); the runs in README.md used --post 8.
  --netlist replaces the cells' files (default circuits/<cell>.spice, and tx_sst_half's
  extracted layout) for a trial of a change; --lane FILE likewise replaces the lane top
  (circuits/tx_lane.spice by default).
Exit status: 0 when the run finishes and the far end carries every compared bit, 1 when the
simulation fails or a waveform is short or garbled, 2 on bit errors or a net that cannot be tied
to the bits.
"""
import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from txlane import codes as trim_codes  # noqa: E402
from txlane import measure, prbs, presets, timegrid, wave  # noqa: E402
from benches.blocks import kitpaths  # noqa: E402  (the kit's standard cells under $PDK_ROOT)
from benches.lane.lane import lane_ports  # noqa: E402  (the lane bench's reader of the lane top's ports)

VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
# The sign-off run's five-bit codes (tt 10/8, ss 25/25, ff 3/2), doubled onto the six-bit codes.
CODES = {"tt": (20, 16), "ss": (50, 50), "ff": (6, 4)}
CELLS = ["tx_clkbuf", "tx_div4", "tx_mux16to4", "tx_mux4to1", "tx_predrv", "tx_replica", "tx_clkdummy"]
EXTRACTED = ROOT / "build" / "layout" / "tx_sst_half.extracted.spice"
LANE = ROOT / "circuits" / "tx_lane.spice"
REXT_OHM = 422.0     # the external precision resistor, as the lane bench
# Every source time on one grid (txlane/timegrid.py: 1/9 ps ticks, printed with 17 digits), as
# the lane bench: edges that coincide by design are the same time in the deck.
UI = timegrid.ui(1)
T_CK = timegrid.ui(4)
T_WORD = timegrid.ui(16)
T0 = timegrid.at(1.0e-9)  # first rising edge of phase 0 at the clock buffer's input (as the lane)
EDGE = timegrid.at(40e-12)
TMAX = 20e-12        # largest time step, as the lane bench (the error control sets smaller ones at edges)
SKIP_WORDS = 2

# Probed nets: (vector, label, post path?)  The post path carries bit n in window n + 1.
# Leg gate nets: g inside the schematic's leg subcircuit, xleg<k>_g in the extracted layout.
NETS = [
    ("v(xlane.ms)", "mux_main", False), ("v(xlane.ps)", "mux_post", True),
    ("v(xlane.mainy)", "pre_main_y", False), ("v(xlane.mainyb)", "pre_main_yb", False),
    ("v(xlane.posty)", "pre_post_y", True), ("v(xlane.postyb)", "pre_post_yb", True),
    ("v(xlane.xhp.xleg31{g})", "gate_p_main", False), ("v(xlane.xhn.xleg31{g})", "gate_n_main", False),
    ("v(xlane.xhp.xleg0{g})", "gate_p_post", True),
    ("v(txp)", "txp", False), ("v(txn)", "txn", False),
]
POST_GATE = "v(xlane.xhp.xleg0{g})"
STREAMS = [f"v(xlane.{s}{i})" for s in "mp" for i in range(4)]
PHASES = ["v(xlane.c0)", "v(xlane.c90)", "v(xlane.c180)", "v(xlane.c270)"]
SUPPLIES = ["i(vclk)", "i(vser)", "i(vdrv)"]


def bits_of(code):
    """The six bits of a trim code, bit 0 (the half unit) first (txlane/codes.py)."""
    return trim_codes.bits(code)


def pwl(levels, t_change, vdd):
    points = [(0.0, levels[0] * vdd)]
    for level, t in zip(levels[1:], t_change[1:]):
        points += [(t, points[-1][1]), (t + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{timegrid.fmt(t)} {v:.4f}" for t, v in points) + ")"


def gate_suffix(files):
    """'_g' when tx_sst_half comes from its extracted layout (flat leg nets), '.g' otherwise."""
    for f in files:
        text = Path(f).read_text()
        if ".subckt tx_sst_half " in text:
            return "_g" if "xleg31_g" in text else ".g"
    raise ValueError("no file defines tx_sst_half")


def make_deck(corner, header, files, pu, pd, post, words, datfile, lane=LANE):
    vdd = VDD[corner]
    g = gate_suffix(files)
    L = [f"* data-path block bench (datapath_bench.py), corner {corner}", f".include {header}",
         f".include {kitpaths.stdcells()}"]
    L += [f".include {f}" for f in files] + [f".include {lane}"]
    L += [f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
          f".include {ROOT / 'benches' / 'channels' / 'term.spice'}",
          "vclk vddc 0 {vdd}", "vser vdds 0 {vdd}", "vdrv vddd 0 {vdd}", "vrep vddr 0 {vdd}",
          "vbench vddb 0 {vdd}"]
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        f = timegrid.fmt
        L += [f"v{name} s{name} 0 pulse({{vdd}} 0 {f(T0 + k * UI)} {f(EDGE)} {f(EDGE)} "
              f"{f(T_CK / 2 - EDGE)} {f(T_CK)})",
              f"xi{name} s{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__clkinv_4"]
    bits = prbs.prbs7(16 * words)
    t_change = [0.0] + [T0 + n * T_WORD - T_CK for n in range(1, words)]
    for j in range(16):
        levels = [1 - int(bits[16 * n + j]) for n in range(words)]
        L += [f"vdd{j} dd{j} 0 {pwl(levels, t_change, vdd)}",
              f"xid{j} dd{j} 0 0 vddb vddb d{j} sky130_fd_sc_hd__inv_2"]
    L += [".ic v(xlane.xdiv.q1)={vdd} v(xlane.xdiv.q1n)=0 v(xlane.xdiv.q2)=0 v(xlane.xdiv.q2n)={vdd}",
          ".ic v(xlane.xdiv.m1)={vdd} v(xlane.xdiv.m1n)=0 v(xlane.xdiv.m2)={vdd} v(xlane.xdiv.m2n)=0",
          "vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vddb vddb s_lo sky130_fd_sc_hd__inv_2",
          "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vddb vddb s_hi sky130_fd_sc_hd__inv_2"]
    nets = {f"pu{i}": lv for i, lv in enumerate(bits_of(pu))}
    nets |= {f"pd{i}": lv for i, lv in enumerate(bits_of(pd))}
    nets |= {f"rpu{i}": lv for i, lv in enumerate(bits_of(pu))}
    nets |= {f"rpd{i}": lv for i, lv in enumerate(bits_of(pd))}
    nets |= {f"post{i}": int(i < post) for i in range(32)}
    nets |= {"en": 1, "rep_en": 0, "cal_pd": 0, "cmp_clk": 0}  # the replica asleep, as in the lane deck
    nets = {port: ("s_hi" if level else "s_lo") for port, level in nets.items()}
    nets |= {port: port for port in [f"d{i}" for i in range(16)] + [
        "ph0", "ph90", "ph180", "ph270", "rext", "cmp_out", "ld", "txp", "txn",
        "vddc", "vdds", "vddd", "vddr"]}
    nets["vss"] = "0"
    ports = lane_ports(lane)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ValueError(f"tx_lane has ports the data-path bench does not know: {unknown}")
    L += ["xlane " + " ".join(nets[port] for port in ports) + " tx_lane",
          f"rext rext 0 {REXT_OHM}",
          "xild ld 0 0 vddb vddb ldn sky130_fd_sc_hd__inv_2",
          "xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term"]
    tstop = timegrid.at(T0 + (words + 1) * T_WORD + 4e-9)
    vecs = ["v(rxp)", "v(rxn)"] + [n[0].format(g=g) for n in NETS] + STREAMS + PHASES + SUPPLIES
    L += [".options klu", f".tran 5p {timegrid.fmt(tstop)} 0 {TMAX:.1e}", ".save " + " ".join(vecs),
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
          "run", "rusage all", f"wrdata {datfile} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n", bits, tstop, vecs


def crossings(t, v, lvl):
    """Crossing times of lvl (linear interpolation) and their directions (+1 rising, -1 falling)."""
    s = v - lvl
    idx = np.where(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    return tc, np.where(s[idx + 1] > s[idx], 1, -1)


def tie_to_bits(tc, dirs, bits, t_first, ui, skip_bits, max_latency=40):
    """Tie each crossing to the bit boundary it carries.

    A crossing at x = (tc - t_first) / ui UI lies near boundary b = round(x - phi), phi the
    circular mean of the crossings' fractional positions. The latency L and polarity s are the
    ones under which the most crossings are transitions of the sent bits (bits[b - L] differs from
    bits[b - L - 1] and the crossing's direction is s (2 bits[b - L] - 1)). Returns (n, up, delay,
    glitches, L, s) for the tied crossings with n >= skip_bits: bit index n = b - L, up = True
    where the bit rises (0 to 1, whatever the net's own polarity), the delay tc - (t_first + n ui)
    after the launch of bit n; and the count of crossings tied to no transition.
    """
    bits = np.asarray(bits, dtype=int)
    tc = np.asarray(tc)
    x = (tc - t_first) / ui
    phi = np.angle(np.mean(np.exp(2j * np.pi * x))) / (2 * np.pi)
    b = np.round(x - phi).astype(int)
    best = None
    for lat in range(max_latency + 1):
        n = b - lat
        ok_range = (n >= 1) & (n < len(bits))
        for s in (1, -1):
            ok = np.zeros(len(n), bool)
            nn = n[ok_range]
            ok[ok_range] = (bits[nn] != bits[nn - 1]) & (dirs[ok_range] == s * (2 * bits[nn] - 1))
            score = ok.sum()
            if best is None or score > best[0]:
                best = (score, lat, s, ok)
    score, lat, s, ok = best
    n = b - lat
    keep = ok & (n >= skip_bits)
    inside = (n >= skip_bits) & (n < len(bits))
    glitches = int(np.sum(inside & ~ok))
    up = (dirs[keep] * s) > 0
    return n[keep], up, tc[keep] - (t_first + n[keep] * ui), glitches, lat, s


def edge_stats(label, n, up, delay, post):
    """Delays, duty-cycle distortion and the per-window means and spreads of one net, in ps.

    Every figure is in the bits' terms: 'rise' is a bit going from 0 to 1, whatever the net's
    polarity. dcd = mean delay of rises minus that of falls (positive: the rises are late).
    """
    ps = 1e12
    F = {}
    F[f"{label}_edges"] = len(delay)
    F[f"{label}_delay_rise_ps"] = delay[up].mean() * ps
    F[f"{label}_delay_fall_ps"] = delay[~up].mean() * ps
    F[f"{label}_dcd_ps"] = (delay[up].mean() - delay[~up].mean()) * ps
    F[f"{label}_rms_ps"] = delay.std() * ps
    win = (n + (1 if post else 0)) % 4
    for w in range(4):
        sel = win == w
        tw, uw = delay[sel], up[sel]
        if uw.sum() < 2 or (~uw).sum() < 2:
            for k in ("mean", "rms", "rms_rf", "dcd"):
                F[f"{label}_w{w}_{k}_ps"] = float("nan")
            continue
        resid = tw.copy()
        resid[uw] -= tw[uw].mean()
        resid[~uw] -= tw[~uw].mean()
        F[f"{label}_w{w}_mean_ps"] = (tw.mean() - delay.mean()) * ps
        F[f"{label}_w{w}_rms_ps"] = tw.std() * ps
        F[f"{label}_w{w}_rms_rf_ps"] = np.sqrt(np.mean(resid ** 2)) * ps
        F[f"{label}_w{w}_dcd_ps"] = (tw[uw].mean() - tw[~uw].mean()) * ps
    return F


def stream_margins(t, W, vdd, t_from):
    """Setup and hold margins of each stream pair (m_i, p_(i+1)) around the high phase of c_i."""
    F = {}
    for i in range(4):
        c = W[PHASES[i]]
        cx, cd = crossings(t, c, vdd / 2)
        rise, fall = cx[cd > 0], cx[cd < 0]
        for name in (f"v(xlane.m{i})", f"v(xlane.p{(i + 1) % 4})"):
            sx, _ = crossings(t, W[name], vdd / 2)
            sx = sx[sx > t_from]
            setup, hold = [], []
            for r in rise[rise > t_from]:
                f_after = fall[fall > r]
                if not len(f_after):
                    continue
                f = f_after[0]
                inside = sx[(sx > r) & (sx < f)]
                if len(inside):
                    setup.append(-(inside[0] - r))   # a change inside the high phase: negative
                    continue
                before, after = sx[sx < r], sx[sx > f]
                if len(before):
                    setup.append(r - before[-1])
                if len(after):
                    hold.append(after[0] - f)
            key = name[len("v(xlane."):-1]
            F[f"{key}_setup_min_ps"] = min(setup) * 1e12 if setup else float("nan")
            F[f"{key}_hold_min_ps"] = min(hold) * 1e12 if hold else float("nan")
            F[f"{key}_hold_mean_ps"] = np.mean(hold) * 1e12 if hold else float("nan")
    return F


def phase_figures(t, W, vdd, t_from):
    """Each phase's mean rising and falling crossing against its ideal time, phase 0's lag and
    the high times, in ps (module docstring)."""
    F, rise_off = {}, []
    period = T_CK
    for k, name in enumerate(PHASES):
        cx, cd = crossings(t, W[name], vdd / 2)
        keep = cx > t_from
        rise, fall = cx[keep & (cd > 0)], cx[keep & (cd < 0)]
        if len(rise) < 4 or len(fall) < 4:
            raise ValueError(f"{name}: too few clock edges after {t_from:.3e} s")
        r = np.mean((rise - T0 - k * UI) % period)
        f = np.mean((fall - T0 - k * UI) % period)
        rise_off.append(r)
        high = [fall[fall > x][0] - x for x in rise if np.any(fall > x)]
        F[f"c{90 * k}_rise_ps"], F[f"c{90 * k}_fall_ps"] = r * 1e12, f * 1e12
        F[f"c{90 * k}_high_ps"] = np.mean(high) * 1e12
    F["c0_lag_ps"] = (rise_off[0] - np.mean(rise_off[1:])) * 1e12
    return F


def analyse(datfile, vecs, bits, corner, tstop, post_setting):
    vdd = VDD[corner]
    W = wave.read_table(datfile, vecs, t_stop=tstop)
    t = W["time"]
    skip = SKIP_WORDS * 16
    F = {}
    bad = []
    g = "_g" if f"v(xlane.xhp.xleg0_g)" in vecs else ".g"
    # leg 0 is on the post tap only when the post setting is at least 1
    nets = [(vec.format(g=g), label, post, vdd / 2) for vec, label, post in NETS
            if not (vec == POST_GATE and post_setting == 0)]
    # single-ended pads and differential signals cross their own middle level
    for vec, label, post, _ in list(nets):
        if vec in ("v(txp)", "v(txn)"):
            nets.remove((vec, label, post, vdd / 2))
            v = W[vec]
            m = t > T0 + skip * UI
            nets.append((vec, label, post, 0.5 * (v[m].max() + v[m].min())))
    series = {vec: W[vec] for vec, *_ in nets}
    series["near"] = W["v(txp)"] - W["v(txn)"]
    series["far"] = W["v(rxp)"] - W["v(rxn)"]
    nets += [("near", "near_diff", False, 0.0), ("far", "far_diff", False, 0.0)]
    for vec, label, post, lvl in nets:
        tc, dirs = crossings(t, series[vec], lvl)
        n, up, delay, glitches, lat, s = tie_to_bits(tc, dirs, bits, T0, UI, skip)
        if up.sum() < 8 or (~up).sum() < 8:
            bad.append(f"{label}: only {len(delay)} crossings tied to the bits")
            continue
        F.update(edge_stats(label, n, up, delay, post))
        F[f"{label}_glitches"] = glitches
        F[f"{label}_latency_ui"] = lat
        F[f"{label}_polarity"] = s
    F.update(stream_margins(t, W, vdd, T0 + 2 * T_WORD))
    F.update(phase_figures(t, W, vdd, T0 + 2 * T_WORD))
    res = measure.compare_bits(t, series["far"], bits, t_first=T0, ui=UI, skip_bits=skip)
    F.update(bits_compared=res.bits_compared, bit_errors=res.bit_errors,
             eye_height_mv=res.eye_height_mv, eye_width_ui=res.eye_width_ui)
    t_a = T0 + (skip + res.latency_ui) * UI
    t_b = t_a + res.bits_compared * UI
    for name in SUPPLIES:
        F[f"energy_{name[2:-1]}_pj_per_bit"] = measure.energy_pj_per_bit(
            t, W[name], vdd, t_a, t_b, bitrate=3e9, convention="ngspice_branch")
    return F, bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--words", type=int, default=12)
    ap.add_argument("--pu", type=int, default=None)
    ap.add_argument("--pd", type=int, default=None)
    ap.add_argument("--post", type=int, default=presets.LONG_POST)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--header", default=None)
    ap.add_argument("--netlist", nargs="*", default=None,
                    help="cell files to include instead of circuits/<cell>.spice")
    ap.add_argument("--lane", default=None, help="lane top to include instead of circuits/tx_lane.spice")
    ap.add_argument("--analyse", action="store_true",
                    help="analyse the waveform already in --workdir (same arguments) without simulating")
    a = ap.parse_args(argv)
    if a.words < SKIP_WORDS + 4:
        ap.error(f"--words must be at least {SKIP_WORDS + 4}")
    pu, pd = CODES[a.corner]
    pu = pu if a.pu is None else a.pu
    pd = pd if a.pd is None else a.pd
    for name, code in (("pu", pu), ("pd", pd)):
        try:
            trim_codes.check(code, f"--{name} code")
        except trim_codes.CodeError as error:
            ap.error(str(error))
    if not 0 <= a.post <= 15:
        ap.error(f"--post must be 0..15, got {a.post}")
    header = Path(a.header or ROOT / "build" / "hdr" / f"{a.corner}.spice")
    files = [Path(f).resolve() for f in a.netlist] if a.netlist else \
        [ROOT / "circuits" / f"{c}.spice" for c in CELLS] + [EXTRACTED]
    lane = Path(a.lane).resolve() if a.lane else LANE
    for f in [header, lane] + files:
        if not f.is_file():
            print(f"datapath_bench: {f} not found (make headers writes the headers, make extract "
                  f"the extracted tx_sst_half)", file=sys.stderr)
            return 1
    wd = Path(a.workdir or tempfile.mkdtemp(prefix="datapath_"))
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    dat = f"datapath_{a.corner}.dat"
    try:
        deck, bits, tstop, vecs = make_deck(a.corner, header, files, pu, pd, a.post, a.words, dat, lane)
    except kitpaths.KitPathError as err:
        print(f"datapath_bench: {err}", file=sys.stderr)
        return 1
    path = wd / f"datapath_{a.corner}.sp"
    path.write_text(deck)
    log = wd / f"datapath_{a.corner}.log"
    if not a.analyse:
        (wd / dat).unlink(missing_ok=True)
        r = subprocess.run(["ngspice", "-b", path.name], cwd=wd, capture_output=True, text=True)
        log.write_text(r.stdout + r.stderr)
        if r.returncode != 0 or "Error" in r.stdout + r.stderr or not (wd / dat).exists():
            print(f"datapath_bench: simulation failed, see {log}", file=sys.stderr)
            return 1
    try:
        F, bad = analyse(wd / dat, vecs, bits, a.corner, tstop, a.post)
    except (wave.WaveformError, ValueError) as err:
        print(f"datapath_bench: {err}", file=sys.stderr)
        return 1
    print(f"corner = {a.corner}")
    print(f"codes_pu_pd = {pu} {pd}")
    print(f"post = {a.post}")
    for k, v in F.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    (wd / f"datapath_{a.corner}.json").write_text(json.dumps(F, indent=1, default=float))
    for b in bad:
        print(f"FAIL: {b}")
    if bad or F["bit_errors"]:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
