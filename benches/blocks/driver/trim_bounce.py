#!/usr/bin/env python3
"""Transient of the driver: how far the trim and base gate nets of tx_sst_half move with the data.

Design bench (schematic, ngspice, one corner per call; the deck goes into --run):
  * two tx_predrv and two tx_sst_half wired as in the lane (p half: m = main y, p = post yb ->
    txp; n half: m = main yb, p = post y -> txn), the long channel (benches/channels/long.spice,
    200 fF of pad at each end) and the 100 ohm far-end termination;
  * data: PRBS7 at 3 Gb/s, bit k launched at T0 + k UI; the post stream is the main stream one UI
    later. Each stream is a PWL (40 ps edges) through sky130_fd_sc_hd__inv_2 and a kit inverter
    of Wn 1 / Wp 2 um (about the strength of the tx_mux4to1 output stage) into the predriver;
  * codes pu / pd, six bits 0..63 (txlane/codes.py; a code outside 0..63 exits 2 with an error;
    default: the sign-off run's five-bit codes tt 10/8, ss 25/25, ff 3/2 doubled, as old code k is
    about new code 2k: tt 20/16, ss 50/50, ff 6/4) and the post setting
    (default: the long preset, txlane/presets.py; the runs in README.md used --post 8) as static
    levels from two kit inverters; the tx_ cells on their own supply;
  * --stiff adds a 1 nF bench capacitor from each trim and base gate net (ptb, pt0..5, ntb,
    nt0..5 of both halves) to ground: the reference in which those nets cannot move. It is a
    diagnostic of the bench, not a circuit.
What it prints (`name = value`; millivolts, picoseconds):
  * for each gate net of the p half (and the n half's worst): its level after the first 10 ns,
    the largest excursion from that level's median and the peak-to-peak, and the same for the
    trim nodes sp / sn of one main leg;
  * the near-end (txp - txn) and far-end differential signals sampled at the centre of every bit
    after the first 32 (txlane.measure.compare_bits for the far end: eye height and width;
    near end: height at the best phase of one UI);
  * with --compare FILE (the .npz waveform file of another run of the same bits), the largest
    and rms difference of the near-end and far-end samples between the two runs, both sampled at
    the bit centres of this run.
Usage: python3 trim_bounce.py CORNER [--pu CODE] [--pd CODE] [--post K] [--bits N] [--stiff]
       [--half FILE] [--run DIR] [--compare FILE]
Exit status 0 when the run finishes, 1 when the simulation fails or a waveform is bad.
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

VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
# The sign-off run's five-bit codes (tt 10/8, ss 25/25, ff 3/2), doubled onto the six-bit codes.
CODES = {"tt": (20, 16), "ss": (50, 50), "ff": (6, 4)}
UI = timegrid.ui(1)      # source times on the one grid (txlane/timegrid.py), printed in full
T0 = timegrid.at(1.0e-9)
EDGE = timegrid.at(40e-12)
SKIP = 32
GATES = ["ptb", *trim_codes.ports("pt"), "ntb", *trim_codes.ports("nt")]


def pwl(bits, t_first, vdd):
    """PWL of the bits (the inv_2 and the inverter after it restore them), bit k from t_first + k UI."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t_first + k * UI - EDGE / 2
            pts += [(t, bits[k - 1] * vdd), (t + EDGE, bits[k] * vdd)]
    return "pwl(" + " ".join(f"{timegrid.fmt(t)} {v:.4f}" for t, v in pts) + ")"


def fet(name, d, g, s, b, kind, w):
    a, p = w * 0.29, 2 * (w + 0.29)
    return f"x{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w} l=0.15 ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def make_deck(corner, header, half, pu, pd, post, bits, stiff, datfile):
    vdd = VDD[corner]
    L = [f"* trim and base gate nets of tx_sst_half in a transient (trim_bounce.py), corner {corner}",
         f".include {header}", f".include {kitpaths.stdcells()}",
         f".include {ROOT / 'circuits' / 'tx_predrv.spice'}", f".include {half}",
         f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
         f".include {ROOT / 'benches' / 'channels' / 'term.spice'}",
         "vdrv vddd 0 {vdd}", "vbench vb 0 {vdd}"]
    post_bits = [bits[0]] + list(bits[:-1])
    for name, b in (("m", bits), ("p", post_bits)):
        L += [f"vs{name} s{name} 0 {pwl(b, T0, vdd)}",
              f"xs{name}1 s{name} 0 0 vb vb s{name}b sky130_fd_sc_hd__inv_2",
              fet(f"s{name}2n", f"a{name}", f"s{name}b", "0", "0", "nfet_01v8", 1),
              fet(f"s{name}2p", f"a{name}", f"s{name}b", "vb", "vb", "pfet_01v8", 2)]
    L += ["vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vb vb s_lo sky130_fd_sc_hd__inv_2",
          "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vb vb s_hi sky130_fd_sc_hd__inv_2"]
    lv = lambda b: "s_hi" if b else "s_lo"  # noqa: E731
    codes = " ".join(lv(b) for b in trim_codes.bits(pu, "pu code") + trim_codes.bits(pd, "pd code"))
    posts = " ".join(lv(i < post) for i in range(32))
    L += ["xpdm am mainy mainyb vddd 0 tx_predrv", "xpdp ap posty postyb vddd 0 tx_predrv",
          f"xhp mainy postyb {codes} {posts} s_hi txp vddd 0 tx_sst_half",
          f"xhn mainyb posty {codes} {posts} s_hi txn vddd 0 tx_sst_half",
          "xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term"]
    if stiff:
        for h in ("xhp", "xhn"):
            for g in GATES:
                L.append(f"cstiff_{h}_{g} {h}.{g} 0 1n")
    tstop = T0 + (len(bits) + 30) * UI
    vecs = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)"] + [f"v(xhp.{g})" for g in GATES] + \
        [f"v(xhn.{g})" for g in GATES] + ["v(xhp.xleg31.sp)", "v(xhp.xleg31.sn)", "i(vdrv)"]
    L += [".options klu", f".tran 5p {timegrid.fmt(tstop)} 0 10p", ".save " + " ".join(vecs), ".control",
          "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
          f"wrdata {datfile} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, tstop


def near_samples(t, v, bits, skip):
    """Near-end samples at the best phase: the phase (of 32 over one UI, latency up to 3 UI) at
    which the lowest one minus the highest zero is largest; returns (height, delay, samples)."""
    best = None
    k = np.arange(skip, len(bits))
    ones = np.asarray(bits)[k] == 1
    for lat in range(0, 4):
        for p in range(32):
            d = (lat + p / 32) * UI
            ts = T0 + k * UI + d
            if ts[-1] > t[-1]:
                continue
            s = np.interp(ts, t, v)
            h = s[ones].min() - s[~ones].max()
            if best is None or h > best[0]:
                best = (h, d, s)
    return best


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--pu", type=int)
    ap.add_argument("--pd", type=int)
    ap.add_argument("--post", type=int, default=presets.LONG_POST)
    ap.add_argument("--bits", type=int, default=160)
    ap.add_argument("--stiff", action="store_true")
    ap.add_argument("--half", default=str(ROOT / "circuits" / "tx_sst_half.spice"))
    ap.add_argument("--run", default=None)
    ap.add_argument("--compare", default=None)
    a = ap.parse_args()
    pu = CODES[a.corner][0] if a.pu is None else a.pu
    pd = CODES[a.corner][1] if a.pd is None else a.pd
    try:
        trim_codes.check(pu, "--pu code")
        trim_codes.check(pd, "--pd code")
    except trim_codes.CodeError as error:
        ap.error(str(error))
    vdd = VDD[a.corner]
    header = ROOT / "build" / "hdr" / f"{a.corner}.spice"
    if not header.is_file():
        print(f"trim_bounce: {header} not found (make headers)", file=sys.stderr)
        return 1
    run = Path(a.run or tempfile.mkdtemp(prefix="trim_bounce_"))
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    bits = [int(b) for b in prbs.prbs7(a.bits)]
    dat = f"trim_{a.corner}.dat"
    deck, vecs, tstop = make_deck(a.corner, header, Path(a.half).resolve(), pu, pd, a.post, bits, a.stiff, dat)
    (run / f"trim_{a.corner}.sp").write_text(deck)
    (run / dat).unlink(missing_ok=True)
    r = subprocess.run(["ngspice", "-b", f"trim_{a.corner}.sp"], cwd=run, capture_output=True, text=True)
    (run / f"trim_{a.corner}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not (run / dat).exists():
        print(f"trim_bounce: simulation failed, see {run}", file=sys.stderr)
        return 1
    try:
        W = wave.read_table(run / dat, vecs, t_stop=tstop)
    except wave.WaveformError as err:
        print(f"trim_bounce: {err}", file=sys.stderr)
        return 1
    t = W["time"]
    m = t > T0 + 10e-9
    F = {"corner": a.corner, "codes_pu_pd": f"{pu} {pd}", "post": a.post, "stiff": a.stiff}
    worst = {}
    for h in ("xhp", "xhn"):
        for g in GATES + (["xleg31.sp", "xleg31.sn"] if h == "xhp" else []):
            v = W[f"v({h}.{g})"][m]
            med = np.median(v)
            exc = np.max(np.abs(v - med))
            key = f"{h}.{g}"
            F[f"{key}_level_mv"] = med * 1e3
            F[f"{key}_excursion_mv"] = exc * 1e3
            F[f"{key}_pp_mv"] = np.ptp(v) * 1e3
            worst[key] = exc
    near = W["v(txp)"] - W["v(txn)"]
    far = W["v(rxp)"] - W["v(rxn)"]
    h_near, d_near, s_near = near_samples(t, near, bits, SKIP)
    res = measure.compare_bits(t, far, bits, t_first=T0, ui=UI, skip_bits=SKIP)
    k = np.arange(SKIP, SKIP + res.bits_compared)
    F.update(near_height_mv=h_near * 1e3, near_delay_ps=d_near * 1e12, far_bits=res.bits_compared,
             far_errors=res.bit_errors, far_height_mv=res.eye_height_mv, far_width_ui=res.eye_width_ui,
             far_delay_ui=res.latency_ui + res.best_phase_ui)
    F["energy_pj_per_bit"] = measure.energy_pj_per_bit(t, W["i(vdrv)"], vdd, T0 + SKIP * UI,
                                                       T0 + len(bits) * UI, bitrate=3e9,
                                                       convention="ngspice_branch")
    (run / f"trim_{a.corner}.json").write_text(json.dumps(F, indent=1, default=float))
    np.savez(run / f"trim_{a.corner}.npz", t=t, near=near, far=far, bits=bits)
    for key, v in F.items():
        print(f"{key} = {v:.3f}" if isinstance(v, float) else f"{key} = {v}")
    top = max(worst, key=worst.get)
    print(f"largest_excursion = {top} {worst[top] * 1e3:.1f} mV")
    if a.compare:
        # the other run's waveforms, both sampled at the centres this run found (same bits)
        o = np.load(a.compare)
        if list(o["bits"]) != bits:
            print("trim_bounce: --compare file holds other bits", file=sys.stderr)
            return 1
        kn = np.arange(SKIP, len(bits))
        tn = T0 + kn * UI + d_near
        dn = np.interp(tn, o["t"], o["near"]) - np.interp(tn, t, near)
        tf = T0 + (k + res.latency_ui + res.best_phase_ui) * UI
        df = np.interp(tf, o["t"], o["far"]) - np.interp(tf, t, far)
        print(f"compare_file = {a.compare}")
        print(f"compare_near_sample_max_abs_diff_mv = {np.max(np.abs(dn)) * 1e3:.3f}")
        print(f"compare_near_sample_rms_diff_mv = {np.sqrt(np.mean(dn ** 2)) * 1e3:.3f}")
        print(f"compare_far_sample_max_abs_diff_mv = {np.max(np.abs(df)) * 1e3:.3f}")
        print(f"compare_far_sample_rms_diff_mv = {np.sqrt(np.mean(df ** 2)) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
