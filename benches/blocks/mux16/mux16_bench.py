#!/usr/bin/env python3
"""Block bench of tx_div4 + tx_mux16to4 (ngspice, one corner per call).

What it builds (deck written to the run folder):
  * corner header (build/hdr/<corner>.spice), circuits/tx_div4.spice, circuits/tx_mux16to4.spice,
    the kit standard-cell netlist;
  * clock: a 750 MHz PULSE (50 ps edges) through sky130_fd_sc_hd__clkinv_4, then a ck path
    (always-on TG + inverter) and a ckb path (two inverters) with a weak cross-coupled inverter pair,
    all kit devices on the bench supply; 60 fF on each of ck and ckb stands for the rest of the
    tx_clkbuf load (the two tx_mux4to1);
  * d0..d15: PWL (50 ps edges) through sky130_fd_sc_hd__inv_2 each (bench supply), 10 fF of wire each,
    PRBS7 (x^7 + x^6 + 1, seed all ones) as 16-bit words, bit 0 first in time, each word launched
    as the logic launches it: on the FALLING ld edge half an ld period before the rising edge whose
    load takes it, changing --logic-delay-ns (1.0 ns by default, a nominal flop clock-to-q plus
    clock tree) after that falling edge (printed as d_change_after_ld_fall_ps);
  * loads: each m/p output drives two tx_clkdummy (circuits/tx_clkdummy.spice: the gates of one
    drawn tx_mux4to1 NAND3 clock input, n 2.5 / p 2 um, 5.3 fF at tt; two, 10.6 fF, stand for the
    drawn mux's data input, 6.8 to 8.4 fF extracted, with some over; the 20 fF of route is inside
    tx_mux16to4; the runs recorded in the README and tx_mux16to4's header used one tx_clkdummy of
    its first size, n 4.5 / p 4 um, 9.9 fF at ss); ld drives one
    sky130_fd_sc_hd__inv_2 (the logic's clock buffer, as the lane bench gives it) besides
    tx_mux16to4 (ld's 20 fF of route is inside tx_div4);
  * the power-up state of tx_div4 by .ic (no uic); separate supplies for tx_mux16to4, tx_div4 and the
    bench, and 0 V ammeters in the ck/ckb pins of both blocks (clock load = charge per rising edge / vdd).

What it checks and prints: ld phase (first rise on the expected ck edge), ld period and duty,
ld clock-to-out, ck/ckb skew, m/p clock-to-out (failing above 200 ps for m1, m3, p0, p2, which change one UI
before their windows; m0, m2, p1, p3 change as their windows close and a later output is their margin),
every m_i and p_i sampled in the middle of windows i and i+1 of every 750 MHz cycle against the PRBS7
bits, the stability slack around windows i..i+1 (failing below 50 ps), energy per bit of each block
(16 bits per ld period), and the clock load in fF.

Usage: python3 mux16_bench.py CORNER [--words N] [--state Q1Q2] [--run DIR] [--short] [--logic-delay-ns NS]
       [--circuits DIR]
  --state picks the tx_div4 power-up state (10, 00, 01, 11: ld rises on ck edge 0, 1, 2, 3);
  --short runs only the ld phase check (4 ld periods, no words compared).
Exit code 0 only when every check passes.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
sys.path.insert(0, REPO)
from benches.blocks import kitpaths  # noqa: E402  (the kit's standard cells under $PDK_ROOT)
from benches.blocks.gridtimes import nearest_s, s as grid_s  # noqa: E402  (source times on the one grid)

T = 4.0 / 3.0 * 1e-9   # ck period
UI = T / 4.0
TD = 0.2e-9            # PULSE delay
TEDGE = 50e-12         # bench source edges
CIRCUITS = os.path.join(REPO, "circuits")   # --circuits replaces it (trials of a change)


def set_circuits(folder):
    global CIRCUITS
    CIRCUITS = os.path.abspath(folder)


LAUNCH = {"tt": 0.58e-9, "ss": 0.68e-9, "ff": 0.50e-9, "tt_mm": 0.58e-9}


def prbs7(n):
    """PRBS7, x^7 + x^6 + 1, seed all ones; returns n bits."""
    reg = 0x7F
    out = []
    for _ in range(n):
        b = ((reg >> 6) ^ (reg >> 5)) & 1
        out.append((reg >> 6) & 1)
        reg = ((reg << 1) | b) & 0x7F
    return out


# power-up states of tx_div4 (ck low at t = 0): (Q1, Q2) -> first ck edge (0-based) on which ld rises
STATES = {"10": 0, "00": 1, "01": 2, "11": 3}


def ic_lines(state):
    """The .ic lines that set tx_div4's power-up state (Q1,Q2) with ck low at t = 0."""
    q1, q2 = int(state[0]), int(state[1])
    m1 = 1 - q2          # master 1 follows d1 = NOT Q2 while ck is low
    m2 = q1              # master 2 follows d2 = Q1
    v = lambda b: "{vdd}" if b else "0"
    return [
        ".ic v(xdiv.q1)=%s v(xdiv.q1n)=%s v(xdiv.q2)=%s v(xdiv.q2n)=%s" % (v(q1), v(1 - q1), v(q2), v(1 - q2)),
        ".ic v(xdiv.m1)=%s v(xdiv.m1n)=%s v(xdiv.m2)=%s v(xdiv.m2n)=%s" % (v(m1), v(1 - m1), v(m2), v(1 - m2)),
    ]


def fet(name, d, g, s, b, kind, w):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return "X%s %s %s %s %s sky130_fd_pr__%s w=%g l=0.15 ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (
        name, d, g, s, b, kind, w, ad, ad, pd, pd)


def build_deck(corner, words, state, rundir, tstop, bits, logic_delay):
    e_ld = STATES[state]                     # ck edge on which ld first rises
    L = []
    L.append("* tx_div4 + tx_mux16to4 block bench, corner %s (generated by mux16_bench.py)" % corner)
    L.append(".include %s" % os.path.join(REPO, "build", "hdr", corner + ".spice"))
    L.append(".include %s" % os.path.join(CIRCUITS, "tx_div4.spice"))
    L.append(".include %s" % os.path.join(CIRCUITS, "tx_mux16to4.spice"))
    L.append(".include %s" % os.path.join(CIRCUITS, "tx_clkdummy.spice"))
    L.append(".include %s" % kitpaths.stdcells())
    L.append("Vmux vddm 0 {vdd}")
    L.append("Vdiv vddd 0 {vdd}")
    L.append("Vbench vb 0 {vdd}")
    # ---- clock generator
    L.append("Vclk pin 0 PULSE(0 {vdd} %s)" % " ".join(grid_s(x) for x in (TD, TEDGE, TEDGE, T / 2 - TEDGE, T)))
    L.append("Xci pin 0 0 vb vb n1 sky130_fd_sc_hd__clkinv_4")
    # pre-driver n1 -> n0 (kit devices), then ck path: two inverters; ckb path: always-on TG + inverter
    L.append(fet("i0n", "n0", "n1", "0", "0", "nfet_01v8", 4.0))
    L.append(fet("i0p", "n0", "n1", "vb", "vb", "pfet_01v8", 9.0))
    L.append(fet("tgn", "n0", "vb", "n0t", "0", "nfet_01v8", 4.0))
    L.append(fet("tgp", "n0", "0", "n0t", "vb", "pfet_01v8", 8.0))
    L.append(fet("ian", "ckbd", "n0t", "0", "0", "nfet_01v8", 9.0))
    L.append(fet("iap", "ckbd", "n0t", "vb", "vb", "pfet_01v8", 21.0))
    L.append(fet("ibn", "n2", "n0", "0", "0", "nfet_01v8", 4.0))
    L.append(fet("ibp", "n2", "n0", "vb", "vb", "pfet_01v8", 12.0))
    L.append(fet("icn", "ckd", "n2", "0", "0", "nfet_01v8", 9.0))
    L.append(fet("icp", "ckd", "n2", "vb", "vb", "pfet_01v8", 21.0))
    L.append(fet("x1n", "ckbd", "ckd", "0", "0", "nfet_01v8", 1.2))
    L.append(fet("x1p", "ckbd", "ckd", "vb", "vb", "pfet_01v8", 2.8))
    L.append(fet("x2n", "ckd", "ckbd", "0", "0", "nfet_01v8", 1.2))
    L.append(fet("x2p", "ckd", "ckbd", "vb", "vb", "pfet_01v8", 2.8))
    L.append("Cckx ckd 0 60f")
    L.append("Cckbx ckbd 0 60f")
    # ammeters into the clock pins of each block
    L.append("Vamck_m ckd ck_m 0")
    L.append("Vamckb_m ckbd ckb_m 0")
    L.append("Vamck_d ckd ck_d 0")
    L.append("Vamckb_d ckbd ckb_d 0")
    # ---- blocks
    L.append("xdiv ck_d ckb_d ld ldb vddd 0 tx_div4")
    dn = " ".join("d%d" % i for i in range(16))
    L.append("xmux %s ld ldb ck_m ckb_m m0 m1 m2 m3 p0 p1 p2 p3 vddm 0 tx_mux16to4" % dn)
    # ---- loads
    for n in ["m0", "m1", "m2", "m3", "p0", "p1", "p2", "p3"]:
        L.append("Xl%s %s vb 0 tx_clkdummy" % (n, n))
        L.append("Xl%sb %s vb 0 tx_clkdummy" % (n, n))
    L.append("Xlg ld 0 0 vb vb ldn sky130_fd_sc_hd__inv_2")
    # ---- data: word w (bits 16w..16w+15) from t = 0 (w = 0) or from the ld edge that launches it
    # word w is loaded on ck edge e_ld + 4w + 1, the first after ld rises on edge e_ld + 4w; the
    # logic launches it on the falling ld edge before, on ck edge e_ld + 4w - 2. LAUNCH[corner] is
    # the nominal PULSE edge to ld edge delay plus 300 ps (clock path ~50-90 ps, ld clock-to-out
    # ~110-270 ps, inv_2 ~30 ps), so the PWL starts logic_delay after the falling ld edge.
    t_launch = [TD + TEDGE / 2 + (e_ld + 4 * w - 2) * T + LAUNCH[corner] - 300e-12 + logic_delay
                for w in range(words + 1)]
    for i in range(16):
        pts = [(0.0, bits[i])]
        for w in range(1, words + 1):
            pts.append((t_launch[w], bits[16 * w + i]))
        # PWL drives the inverter input, so it carries the complement
        s = []
        prev = None
        for (t, b) in pts:
            vin = 0 if b else 1
            if prev is None:
                s.append("0 %s" % ("{vdd}" if vin else "0"))
            else:
                if vin != prev:
                    # the launch time adds a delay given in ns (--logic-delay-ns): nearest tick
                    s.append("%s %s" % (nearest_s(t), "{vdd}" if prev else "0"))
                    s.append("%s %s" % (nearest_s(t + TEDGE), "{vdd}" if vin else "0"))
            prev = vin
        L.append("Vd%d din%d 0 PWL(%s)" % (i, i, " ".join(s)))
        L.append("Xdi%d din%d 0 0 vb vb d%d sky130_fd_sc_hd__inv_2" % (i, i, i))
        L.append("Cdw%d d%d 0 10f" % (i, i))
    L.extend(ic_lines(state))
    vecs = ["v(ck_m)", "v(ckb_m)", "v(ld)", "v(ldb)"] + ["v(m%d)" % i for i in range(4)] + \
           ["v(p%d)" % i for i in range(4)] + ["i(Vmux)", "i(Vdiv)", "i(Vamck_m)", "i(Vamckb_m)",
                                               "i(Vamck_d)", "i(Vamckb_d)", "v(d0)", "v(xmux.sel)"]
    L.append(".control")
    L.append("set num_threads=1")
    L.append("set wr_singlescale")
    L.append("option noinit")
    L.append("tran 1p %s 0 5p" % nearest_s(tstop))
    L.append("wrdata %s %s" % (os.path.join(rundir, "wave.dat"), " ".join(vecs)))
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return L, vecs


def crossings(t, v, lvl, rising):
    """Times where v crosses lvl (rising or falling), linearly interpolated."""
    a = v - lvl
    if rising:
        idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0]
    else:
        idx = np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def all_crossings(t, v, lvl):
    r = crossings(t, v, lvl, True)
    f = crossings(t, v, lvl, False)
    return np.sort(np.concatenate([r, f])), r, f


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=["tt", "ss", "ff", "tt_mm"])
    ap.add_argument("--words", type=int, default=10)
    ap.add_argument("--state", default="10", choices=sorted(STATES))
    ap.add_argument("--run", default=None)
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--circuits", default=CIRCUITS, help="folder of the cell files (default circuits/)")
    ap.add_argument("--logic-delay-ns", type=float, default=1.0,
                    help="data change after the falling ld edge that launches the word (nominal)")
    a = ap.parse_args()
    set_circuits(a.circuits)
    # the run folder: --run, else a new temporary folder (under $TMPDIR)
    rundir = a.run or tempfile.mkdtemp(prefix="mux16_%s_" % (a.corner + ("_s" + a.state if a.state != "10" else "")
                                                             + ("_short" if a.short else "")))
    os.makedirs(rundir, exist_ok=True)
    vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "tt_mm": 1.8}[a.corner]
    e_ld = STATES[a.state]
    words = 1 if a.short else a.words
    bits = prbs7(16 * (words + 2))
    # word w is loaded on ck edge e_ld + 4w + 1; its cycles start on edges e_ld + 4w + 2 .. + 5
    n_edges = e_ld + 4 * words + 7 if not a.short else e_ld + 6
    tstop = TD + n_edges * T
    deck, vecs = build_deck(a.corner, words, a.state, rundir, tstop, bits, a.logic_delay_ns * 1e-9)
    dpath = os.path.join(rundir, "bench.sp")
    with open(dpath, "w") as f:
        f.write("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", dpath], capture_output=True, text=True, cwd=rundir)
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(os.path.join(rundir, "wave.dat")):
        print("simulation failed, see", os.path.join(rundir, "ngspice.log"))
        return 2
    dat = np.loadtxt(os.path.join(rundir, "wave.dat"), skiprows=1)
    t = dat[:, 0]
    W = {name: dat[:, k + 1] for k, name in enumerate(vecs)}
    half = vdd / 2
    fails = []
    res = {}

    ck_r = crossings(t, W["v(ck_m)"], half, True)
    ck_f = crossings(t, W["v(ck_m)"], half, False)
    ckb_r = crossings(t, W["v(ckb_m)"], half, True)
    ckb_f = crossings(t, W["v(ckb_m)"], half, False)
    # skew ck rising vs ckb falling (and the reverse)
    sk = []
    for tr in ck_r:
        j = np.argmin(np.abs(ckb_f - tr))
        sk.append(ckb_f[j] - tr)
    for tr in ckb_r:
        j = np.argmin(np.abs(ck_f - tr))
        sk.append(ck_f[j] - tr)
    res["ck_ckb_skew_ps_maxabs"] = 1e12 * np.max(np.abs(sk))
    # ck 20-80 % edge time
    def edge_time(v, rising):
        lo = crossings(t, v, 0.2 * vdd, rising)
        hi = crossings(t, v, 0.8 * vdd, rising)
        n = min(len(lo), len(hi))
        d = (hi[:n] - lo[:n]) if rising else (lo[:n] - hi[:n])
        d = d[(d > 0) & (d < 0.3e-9)]
        return 1e12 * np.mean(d) if len(d) else float("nan")
    res["ck_rise_20_80_ps"] = edge_time(W["v(ck_m)"], True)
    res["ck_fall_20_80_ps"] = edge_time(W["v(ck_m)"], False)

    # ---- ld phase, period, duty, clock-to-out
    ld_r = crossings(t, W["v(ld)"], half, True)
    ld_f = crossings(t, W["v(ld)"], half, False)
    if len(ld_r) < 2:
        fails.append("ld does not toggle")
        print("\n".join(fails))
        return 1
    first = ld_r[0]
    # the ck edge before it
    prev_edges = ck_r[ck_r < first]
    e_first = len(prev_edges) - 1
    res["ld_first_rise_on_ck_edge"] = e_first
    if e_first != e_ld:
        fails.append("ld phase: first rise after ck edge %d, expected %d" % (e_first, e_ld))
    per = np.diff(ld_r)
    res["ld_period_ns"] = 1e9 * np.mean(per)
    if np.max(np.abs(per - 4 * T)) > 5e-12:
        fails.append("ld period not 4 ck periods")
    highs = [f - r_ for r_ in ld_r for f in ld_f[ld_f > r_][:1]]
    res["ld_duty_pct"] = 100 * np.mean(highs) / (4 * T)
    def c2q(edges, outs):
        d = []
        for to in outs:
            pe = edges[edges < to]
            if len(pe):
                d.append(to - pe[-1])
        return np.array(d)
    dl = np.concatenate([c2q(ck_r, ld_r), c2q(ck_r, ld_f)])
    ldb_all, _, _ = all_crossings(t, W["v(ldb)"], half)
    dlb = c2q(ck_r, ldb_all)
    res["ld_c2q_ps_min"], res["ld_c2q_ps_max"] = 1e12 * dl.min(), 1e12 * dl.max()
    res["ldb_c2q_ps_min"], res["ldb_c2q_ps_max"] = 1e12 * dlb.min(), 1e12 * dlb.max()

    if not a.short:
        # ---- data launch: d0 changes relative to the falling ld edge before it
        d0x, _, _ = all_crossings(t, W["v(d0)"], half)
        gaps = [x - ld_f[ld_f < x][-1] for x in d0x if np.any(ld_f < x)]
        if gaps:
            res["d_change_after_ld_fall_ps"] = 1e12 * np.mean(gaps)
        # ---- window checks
        clk_of = {0: ckb_r, 1: ck_r, 2: ck_r, 3: ckb_r}  # m_i retimed on
        errs = 0
        checked = 0
        slack_setup = {}
        slack_hold = {}
        c2o = {}
        for kind in ("m", "p"):
            for i in range(4):
                name = "v(%s%d)" % (kind, i)
                v = W[name]
                xs, xr, xf = all_crossings(t, v, half)
                # clock-to-out: m_i from its clock; p_i is the copy of m_(i-1)
                src = i if kind == "m" else (i - 1) % 4
                dd = c2q(clk_of[src], xs)
                c2o["%s%d" % (kind, i)] = (1e12 * dd.min(), 1e12 * dd.max()) if len(dd) else (np.nan, np.nan)
                ss_, hh_ = [], []
                for w in range(words):
                    for k in range(4):
                        e = e_ld + 4 * w + 2 + k
                        if e >= len(ck_r):
                            continue
                        tn = ck_r[e]
                        s = 16 * w + 4 * k + i - (1 if kind == "p" else 0)
                        if s < 0:
                            continue
                        exp = bits[s]
                        # m_i is used in window i (main) and i+1 (its post copy p_(i+1));
                        # p_i is used in window i (post) and is a copy of m_(i-1): stable in i-1, i
                        wins = (i, i + 1) if kind == "m" else (i - 1, i)
                        for win in wins:
                            ts = tn + (win + 0.5) * UI
                            got = np.interp(ts, t, v) > half
                            checked += 1
                            if int(got) != exp:
                                errs += 1
                                if errs <= 20:
                                    fails.append("%s%d word %d k %d window %d: got %d expected %d (t=%.3f ns)"
                                                 % (kind, i, w, k, win, got, exp, ts * 1e9))
                        t0w, t1w = tn + wins[0] * UI, tn + (wins[1] + 1) * UI
                        bef = xs[xs < t0w]
                        aft = xs[xs > t1w]
                        inside = xs[(xs >= t0w) & (xs <= t1w)]
                        if len(inside):
                            fails.append("%s%d transition inside windows %d..%d at %.3f ns" %
                                         (kind, i, wins[0], wins[1], inside[0] * 1e9))
                        if len(bef) and t0w - bef[-1] < 2 * UI:
                            ss_.append(t0w - bef[-1])
                        if len(aft) and aft[0] - t1w < 2 * UI:
                            hh_.append(aft[0] - t1w)
                slack_setup["%s%d" % (kind, i)] = 1e12 * min(ss_) if ss_ else np.nan
                slack_hold["%s%d" % (kind, i)] = 1e12 * min(hh_) if hh_ else np.nan
        res["window_samples_checked"] = checked
        res["window_sample_errors"] = errs
        if checked < 8 * 16 * 2 * 2 * 0.9:
            fails.append("too few samples checked")
        for kname in sorted(c2o):
            res["c2o_%s_ps_min_max" % kname] = "%.1f %.1f" % c2o[kname]
            res["slack_%s_before_ps" % kname] = "%.1f" % slack_setup[kname]
            res["slack_%s_after_ps" % kname] = "%.1f" % slack_hold[kname]
        allc2o = [x for v_ in c2o.values() for x in v_]
        res["c2o_all_ps_max"] = max(allc2o)
        res["c2o_all_ps_min"] = min(allc2o)
        # m1, m3 (and their copies p2, p0) change one UI before their windows: their clock-to-out
        # from the pins is their setup; m0, m2 (p1, p3) change as their windows close, so a later
        # output is their hold margin and is not bounded here (tx_mux16to4's header)
        setup_limited = ["m1", "m3", "p2", "p0"]
        c2o_setup = max(c2o[k][1] for k in setup_limited)
        res["c2o_m1_m3_p0_p2_ps_max"] = c2o_setup
        if c2o_setup > 200:
            fails.append("clock-to-out of m1/m3/p0/p2 above 200 ps")
        slack_min = min(min(slack_setup.values()), min(slack_hold.values()))
        res["slack_min_ps"] = slack_min
        # 50 ps: well beyond what tx_mux4to1's NAND3 needs to open or close on its clock inputs,
        # which sit above the data input in the stack (a few tens of ps)
        if not slack_min >= 50:
            fails.append("a stream changes less than 50 ps from its windows")
        # ---- energy: over whole ld periods from the second word on
        e0 = e_ld + 4 + 1
        e1 = e0 + 4 * (words - 2)
        if e1 < len(ck_r):
            t0, t1 = ck_r[e0], ck_r[e1]
            m = (t >= t0) & (t <= t1)
            nbits = 16 * (e1 - e0) / 4
            for blk, src in (("mux16to4", "i(Vmux)"), ("div4", "i(Vdiv)")):
                q = -np.trapezoid(W[src][m], t[m])
                res["energy_%s_pj_per_bit" % blk] = 1e12 * q * vdd / nbits
                res["power_%s_uw" % blk] = 1e6 * q * vdd / (t1 - t0)
            res["energy_bits_counted"] = int(nbits)
        # ---- clock load: charge into each pin over each rising edge of that pin / vdd
        for pin, cr in (("Vamck_m", ck_r), ("Vamckb_m", ckb_r), ("Vamck_d", ck_r), ("Vamckb_d", ckb_r)):
            qs = []
            for tr in cr[2:-2]:
                m = (t >= tr - 0.25e-9) & (t <= tr + 0.35e-9)
                qs.append(np.trapezoid(W["i(%s)" % pin][m], t[m]))
            res["clock_load_%s_fF" % pin[3:]] = 1e15 * np.mean(qs) / vdd
        # first window carrying d0: cycle e_ld + 2 (load on e_ld + 1)
        res["latency_load_edge_to_d0_window_ps"] = 1e12 * (ck_r[e_ld + 2] - ck_r[e_ld + 1])

    for k_ in res:
        v_ = res[k_]
        print("%s = %s" % (k_, ("%.2f" % v_) if isinstance(v_, float) else v_))
    if fails:
        print("FAIL:")
        print("\n".join(fails))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
