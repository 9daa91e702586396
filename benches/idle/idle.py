#!/usr/bin/env python3
"""Bench `idle`: electrical idle and the edges of an out-of-band burst on transistors.

The driver as the lane wires it (two tx_predrv, two tx_sst_half: benches/deemph/driver_deck.py)
at the codes of tx_logic on the model at this corner, into the long channel (benches/channels/
long.spice, chan_long, with the 200 fF pads at both ends) and the 100 ohm far-end termination
(chan_term). The streams are a COMWAKE as tx_logic sends it: tx_logic (cocotb on Icarus,
model/calloop.py) calibrates on the model at this corner (the DC tables of the driver half and the replica through
the sign-off header and netlist, model/bench.py) and, once calibrated, is asked for a COMWAKE
(register OOB, written at the word clock where model/bench.py's power-up run ends, the link left
in electrical idle); the harness captures the d halves and the post thermometer launched with
each (its result's "words" and "posts"). The codes are the driver's held codes at the end of that
run. tx_logic runs with its own parameters; IDLE_POST_DELAY_LD is read from the RTL
(txlane.pipeline.rtl_idle_post_delay_ld). The bursts' post setting is the one the capture holds
in its first burst, whatever it is (no setting is assumed); the capture is checked to be a
COMWAKE (txlane.idle.oob_spans: six bursts of doubled ALIGN of 320 UI, gaps of 320 UI of zero
halves, post 16 of 32 in idle and one setting throughout the bursts, IDLE_POST_DELAY_LD halves
after their data) before it is sent.

Latencies, measured in this run: before its main transient the bench runs the latency deck of
benches/idle/latency.py (the transistor lane from tx_logic's pins to the legs, at this corner and
these codes, in the subfolder `latency` of the run folder) and takes from it the post pins'
placement and two checks (txlane/pipeline.py), each of which fails the bench:
- the delay rule: the RTL's IDLE_POST_DELAY_LD must be the smallest whole number of ld periods
  whose post change reaches a post leg's gate no earlier than the first constant bit reaches a
  main leg's gate (pipeline.check_rule; worst of rising and falling edges);
- the logic bench's count: every first bit reaches a main leg's gate in UI D_TO_LEGS_D_UI from
  the logic bench's sampling instant, as the serializer's construction gives
  (pipeline.check_logic_counts).

The record: the last A_HALVES halves of the second burst, the gap after it, and the first
B_HALVES halves of the third burst (the end of one burst with the gap after it and the end of a
gap with the burst after it). The main stream is the data (bit k at the bench source from
T_FIRST + k UI), the post stream the data one UI later (tx_mux16to4's post copies), each from a
PWL through a kit inverter into its predriver. Post legs that hold one value over the record hang
on the static level inverters; each leg whose post bit changes has its own PWL and kit inverter.
The post pins change where the lane would change them against the data: the post value launched
with a half reaches the post pins txlane.pipeline.post_pin_after_m_ns(latencies) after that half's
first bit reaches the legs' m input (the post launch less the data's latency to the legs, from
this run's latency deck). Two delays of this bench's own sources at this
corner come from a short probe run first (probe_deck: the same driver and channel): the bench
source to m (a kit inverter and the predriver), and each changing post pin's kit inverter (rising
and falling). The record is checked against the plan (check_timing): the main predriver's output
against the bits, and every post pin against its planned time, each within ALIGN_TOL_NS.
Source times are on the 1/9 ps grid of txlane/timegrid.py, printed at 17 digits; the post pins'
PWL times, placed from measured delays, are taken to the nearest tick (snap()).

Start: the driver is on from the operating point (en on a static level) and the channel at rest
(the operating point holds the pads and the far end at the common mode, vdd / 2, as the lane
bench does); SETTLE_HALVES of burst are sent before any figure's span.

Figures (txlane/idle.py, the specification's notes, section "idle"): idle_diff_mv, entry_ns,
cm_step_mv, burst_diff_mv; and, without '=', the driver supply's current in idle (vddd: both
tx_predrv and both tx_sst_half), its mean over the gap's window, and in the burst.

The latency deck is the whole lane: the bench's cells (signoff/tx.toml) must hold every cell of
latency.LANE_CELLS, or the bench stops with an error that names the missing ones.

Cost and convergence (`signoff sim signoff/tx.toml idle --corner C`): signoff/tx.toml's entry and
docs/convergence-driver-benches.md. --tmax, --reltol and --latency-tmax change the decks' largest
steps and reltol, for those checks only (the run prints what it used).
Exits non-zero when a simulation fails, the stream is not a COMWAKE, a waveform is missing,
truncated or garbled, the record's timing is not the lane's, the RTL's delay breaks the rule or
the data's latency is not the construction's at this corner.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))   # driver_deck.py
sys.path.insert(0, str(ROOT / "benches" / "idle"))     # latency.py

import driver_deck  # noqa: E402
import latency  # noqa: E402
from txlane import idle, measure, pipeline, spice, timegrid, wave  # noqa: E402

UI = 1 / 3e9
T_FIRST = 1.0e-9
TMAX = 50e-12                 # largest time step, with the decks' own RELTOL; the error control sets
                              # smaller ones at edges (docs/convergence-driver-benches.md)
A_HALVES = 6                  # halves of the burst before the gap in the record
SETTLE_HALVES = 2             # of which the first two settle (no figure is taken over them)
B_HALVES = 8                  # halves of the burst after the gap in the record
TAIL_UI = 6                   # the record runs this long past the last bit's launch
BURST_INDEX = 1               # the record holds the end of the second burst (0-based)
# The probe run also steps the post legs that change in the record once up (at PROBE_POST_UP)
# and down (PROBE_POST_DOWN), to time their kit inverters: each post pin's PWL is placed that
# delay (rising or falling pin) before the pin is to cross vdd/2.
PROBE_POST_UP, PROBE_POST_DOWN = T_FIRST + 3e-9, T_FIRST + 5e-9
ALIGN_TOL_NS = 0.02           # the record's timing against the plan (check_timing)
RELTOL = 1e-5                 # the probe's and the record's own reltol: at the header's 1e-3, cm_step_mv
                              # was 0.28 mV (23 %) from a run at 12.5 ps and 1e-4; at 1e-4 its
                              # error is the error control's, 0.047 mV (11 %) from a run at 12.5 ps
                              # and 1e-5 at 73bf06a, where 1 % is allowed; at 1e-5 (TMAX 50 ps) every
                              # figure is within the criterion of that run (cm_step_mv 0.001 mV,
                              # idle_diff_mv 0.007 mV), at about 2.1 times the record's CPU
                              # (docs/convergence-driver-benches.md, "Again at 73bf06a")
PROBE_BITS = [0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0]   # 1.5 Gb/s-like
OOB_REGISTER, COMWAKE_WRITE = 7, 0x2
BENCH = "idle"


def logic_comwake(corner, workdir):
    """Codes, halves and posts of tx_logic sending a COMWAKE after calibrating on the model at
    this corner. Raises if the harness or the logic lacks what it needs."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model import bench as model_bench
    from model import calloop, dctables
    workdir = Path(workdir).resolve()
    tables, path = model_bench.block_tables(corner, workdir, drift=False, checks=False)
    request_wclk = model_bench.POWER_UP_WCLK      # after the power-up run's length (codes_on_model's)
    halves_needed = 8 + 6 * (idle.BURST_UI + idle.GAP_UI["comwake"]) // idle.HALF_BITS + 8
    scenario = {"word_clocks": request_wclk + halves_needed // 2 + 16,
                "registers": [[OOB_REGISTER, COMWAKE_WRITE, request_wclk]],
                "capture_words": halves_needed, "capture_from": request_wclk}
    result = calloop.run(workdir / "comwake", model_bench.comparator_spec(
        path.resolve(), corner.vdd, corner.temp, dctables.corner_only(tables)), scenario)
    pu, pd = model_bench.held_codes(result)
    if result["flags"].get("oob_busy") is None:
        raise spice.BenchError("tx_logic never raised oob_busy: the COMWAKE request was not taken")
    if "posts" not in result or len(result["posts"]) != len(result["words"]):
        raise spice.BenchError("the calloop harness captured no post value with each d half")
    source = (f"tx_logic on the model at corner {corner.name}: cal_done at word clock "
              f"{result['flags']['cal_done']}, COMWAKE requested at word clock {request_wclk}, "
              f"oob_busy from {result['flags']['oob_busy']} (model/calloop.py)")
    return pu, pd, [int(w) for w in result["words"]], [int(p) for p in result["posts"]], source


def window(spans, halves):
    """(first, stop, gap_first, gap_stop) halves of the record around burst BURST_INDEX."""
    bursts = [s for s in spans if s.kind == "burst"]
    if len(bursts) < BURST_INDEX + 2:
        raise ValueError(f"{len(bursts)} bursts captured; the record needs bursts {BURST_INDEX} "
                         f"and {BURST_INDEX + 1}")
    a, b = bursts[BURST_INDEX], bursts[BURST_INDEX + 1]
    first, stop = a.stop - A_HALVES, b.first + B_HALVES
    if first < a.first or stop > b.stop:
        raise ValueError("the record's window does not fit in the two bursts")
    return first, stop, a.stop, b.first


def snap(t):
    """A time placed from measured delays (s), taken to the nearest tick of the source grid
    (1/9 ps; txlane/timegrid.py), far below ALIGN_TOL_NS."""
    return timegrid.at(round(t * timegrid.TICKS_PER_SECOND) / timegrid.TICKS_PER_SECOND)


def tran_lines(tstop, tmax, reltol):
    """The analysis lines: .options (klu, and the deck's own reltol when given) and .tran."""
    return [".options klu" + ("" if reltol is None else f" reltol={reltol:g}"),
            f".tran 10p {timegrid.fmt(tstop)} 0 {tmax:.6g}"]


def post_steps(posts, lead_s, pin_delay=(0.0, 0.0)):
    """{leg: [(t, level), ...]} for the legs whose post bit changes over the record, and the set
    of legs held at 1 throughout. posts[n]: the thermometer launched with half n of the record,
    at its post pins lead_s after the half's first bit leaves the bench source (negative: the
    post pins lead the data, which takes an ld period longer). pin_delay: (falling, rising) delay
    of a pin's kit inverter from its PWL, which is placed that much earlier. The pins hold
    posts[0] from t = 0; a change whose time falls before the start refuses the record."""
    legs = range(idle.LEGS)
    steady_on = {leg for leg in legs if all((p >> leg) & 1 for p in posts)}
    changing = [leg for leg in legs if len({(p >> leg) & 1 for p in posts}) > 1]
    steps = {}
    for leg in changing:
        points = [(0.0, (posts[0] >> leg) & 1)]
        for n, p in enumerate(posts[1:], start=1):
            level = (p >> leg) & 1
            if level != points[-1][1]:
                t_pin = snap(T_FIRST + n * idle.HALF_BITS * UI + lead_s - pin_delay[level])
                if t_pin <= driver_deck.EDGE:
                    raise ValueError(f"post leg {leg} changes at {t_pin * 1e9:.3f} ns, before the "
                                     "record starts: begin the record earlier")
                points.append((t_pin, level))
        steps[leg] = points
    return steps, steady_on


def probe_deck(corner, pu, pd, post, legs, tmax=TMAX, reltol=RELTOL):
    """A short run of the same driver and channel: PROBE_BITS with legs 0..post-1 on the post
    tap, to measure the bench source's delay to the legs' m input at this corner, and the legs
    `legs` (those that change in the record) stepped onto the post tap and back, to time their
    kit inverters."""
    bits = list(PROBE_BITS)
    steps = {leg: [(0.0, 0), (PROBE_POST_UP, 1), (PROBE_POST_DOWN, 0)] for leg in legs}
    lines = [f"* idle: source-to-m probe at corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
             f".include {ROOT / 'benches' / 'channels' / 'term.spice'}"]
    lines += driver_deck.driver_lines(corner.vdd, pu, pd, bits, [bits[0]] + bits[:-1], T_FIRST,
                                      UI, post=post, post_steps=steps)
    lines += ["xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term",
              ".ic v(txp)={vdd/2} v(txn)={vdd/2} v(rxp)={vdd/2} v(rxn)={vdd/2}"]
    tstop = max(T_FIRST + (len(bits) + 2) * UI, PROBE_POST_DOWN + 1e-9)
    vectors = ["v(mainy)"] + [f"v(post{leg})" for leg in legs]
    lines += tran_lines(tstop, tmax, reltol) + [".save " + " ".join(vectors),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "wrdata probe.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop, vectors


def pin_delays(table, legs, vdd):
    """(falling, rising) delay (s) of the post pins of `legs` in the probe run, from their PWL
    steps to vdd/2; each leg must cross once each way, and the legs must agree within 5 ps."""
    t = table["time"]
    up, down = [], []
    for leg in legs:
        zc = crossings(t, table[f"v(post{leg})"], vdd / 2)
        if zc.size != 2:
            raise spice.BenchError(f"post{leg} crosses vdd/2 {zc.size} times in the probe run, "
                                   "where it is stepped up and down once")
        up.append(zc[0] - PROBE_POST_UP)
        down.append(zc[1] - PROBE_POST_DOWN)
    for what, d in (("rising", up), ("falling", down)):
        if max(d) - min(d) > 5e-12:
            raise spice.BenchError(f"the post pins' {what} delays spread over "
                                   f"{(max(d) - min(d)) * 1e12:.1f} ps in the probe run")
    return float(np.mean(down)), float(np.mean(up))


def source_to_m(t, mainy, bits, vdd, first_bit=1):
    """(mean, min, max) delay (s) from the bench source's bit boundaries to the main predriver's y
    crossing vdd/2, over the data's transitions from bit first_bit on. The streams here change at
    most every second UI (1.5 Gb/s bits, runs of two in PROBE_BITS) and the delay is under a UI
    (a kit inverter and the predriver), so each transition has exactly one crossing in the 1.5 UI
    after its boundary; BenchError otherwise."""
    zc = crossings(t, mainy, vdd / 2)
    delays = []
    for k in range(max(first_bit, 1), len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        b = T_FIRST + k * UI
        near = zc[(zc > b) & (zc < b + 1.5 * UI)]
        if near.size != 1:
            raise spice.BenchError(f"the main predriver's output: {near.size} crossings in the 1.5 "
                                   f"UI after the boundary of bit {k}, where one is expected")
        delays.append(near[0] - b)
    if not delays:
        raise spice.BenchError("no data transition to time the main predriver's output on")
    return float(np.mean(delays)), float(np.min(delays)), float(np.max(delays))


def deck_text(corner, pu, pd, bits, prev_bit, posts, lead_s, pin_delay, tmax=TMAX,
              reltol=RELTOL):
    """The record's deck: bits (the data, from T_FIRST), prev_bit (the data bit before the record,
    the post stream's first), posts (one a half), lead_s (post_steps())."""
    main_bits = [int(b) for b in bits]
    post_bits = [int(prev_bit)] + main_bits[:-1]          # the main stream one UI later
    steps, steady_on = post_steps(posts, lead_s, pin_delay)
    if steady_on != set(range(len(steady_on))):
        raise ValueError(f"the legs held on the post tap {sorted(steady_on)} are not legs 0..k-1")
    lines = [f"* idle: COMWAKE burst end, gap and burst start at corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
             f".include {ROOT / 'benches' / 'channels' / 'term.spice'}"]
    lines += driver_deck.driver_lines(corner.vdd, pu, pd, main_bits, post_bits, T_FIRST, UI,
                                      post=len(steady_on), post_steps=steps)
    lines += ["xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term",
              # the channel at rest at the operating point (the pins go at t = 0)
              ".ic v(txp)={vdd/2} v(txn)={vdd/2} v(rxp)={vdd/2} v(rxn)={vdd/2}"]
    vectors = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(mainy)", "i(vdrv)"]
    vectors += [f"v(post{leg})" for leg in sorted(steps)]
    tstop = T_FIRST + (len(main_bits) + TAIL_UI) * UI
    lines += tran_lines(tstop, tmax, reltol) + [".save " + " ".join(vectors),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "rusage all", "wrdata idle.dat " + " ".join(vectors), ".endc",
              ".end"]
    return "\n".join(lines) + "\n", tstop, vectors, steps


def crossings(t, v, level):
    above = v > level
    i = np.flatnonzero(above[1:] != above[:-1])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def check_timing(table, bits, steps, vdd, first_bit, planned_to_m, pin_delay):
    """The record's timing against its plan: the main predriver's y after the data's transitions
    (from bit first_bit on) within ALIGN_TOL_NS of the probe's delay planned_to_m (s), and every
    changing post pin crossing vdd/2 within ALIGN_TOL_NS of its planned time (its PWL's time plus
    the probe's pin_delay).
    (Rising and falling data differ by about 50 ps at tt, the kit inverter's and predriver's
    asymmetry; the means are compared.)
    Returns (mean delay to m, s; largest post pin error, s); BenchError when either is off."""
    t = table["time"]
    mean, _, _ = source_to_m(t, table["v(mainy)"], bits, vdd, first_bit)
    if abs(mean - planned_to_m) > ALIGN_TOL_NS * 1e-9:
        raise spice.BenchError(f"bench source to the legs' m input {mean * 1e9:.3f} ns (mean over "
                               f"the record), the probe gave {planned_to_m * 1e9:.3f} ns: off by "
                               f"more than {ALIGN_TOL_NS} ns")
    post_err = 0.0
    for leg, points in steps.items():
        planned = np.array([tp + pin_delay[level] for tp, level in points[1:]])
        got = crossings(t, table[f"v(post{leg})"], vdd / 2)
        if got.size != planned.size:
            raise spice.BenchError(f"post{leg} crosses vdd/2 {got.size} times where its plan "
                                   f"changes it {planned.size} times")
        post_err = max(post_err, float(np.max(np.abs(got - planned))))
    if post_err > ALIGN_TOL_NS * 1e-9:
        raise spice.BenchError(f"a post pin changes {post_err * 1e9:.3f} ns from its planned time "
                               f"(tolerance {ALIGN_TOL_NS} ns)")
    return mean, post_err


def latencies_here(corner, pu, pd, tmax, reltol):
    """This run's latency deck (benches/idle/latency.py) and the two checks that fail the bench:
    the RTL's delay against the rule, the data's count against the construction. Returns a dict
    for the plan."""
    delay_ld = pipeline.IDLE_POST_DELAY_LD       # the RTL's (txlane.pipeline.rtl_idle_post_delay_ld)
    lat, edges, cpu, points = latency.run(corner, {"pu": pu, "pd": pd}, tmax=tmax, reltol=reltol)
    offsets = {n: pipeline.post_gate_offset_ui(lat, n) for n in range(0, 3)}
    d_sample = pipeline.d_from_sample_ui(lat)
    out = {"latency_ns": {k: list(getattr(lat, k)) for k in
                          ("d_launch", "d_to_legs", "m_to_gate", "post_launch", "post_pin_to_gate")},
           "ld_period_ns": edges["ld_period_ns"], "latency_tmax": tmax,
           "latency_analysis_s": cpu, "latency_points": points,
           "post_gate_offset_ui": offsets, "rule_delay_ld": None, "rtl_delay_ld": delay_ld,
           "d_from_sample_ui": d_sample, "post_from_sample_ui": pipeline.post_from_sample_ui(lat),
           "post_pin_after_m_s": pipeline.post_pin_after_m_ns(lat) * 1e-9}
    (corner.folder / latency.FOLDER / "latency_result.json").write_text(json.dumps(out, indent=1))
    print(f"idle: latency deck (the transistor lane, {len(latency.HALVES)} halves, TMAX "
          f"{tmax:.3g} s, analysis {cpu} s, {points} time points): d to legs "
          + ", ".join(f"{x:.4f}" for x in lat.d_to_legs) + " ns; m to gate "
          + ", ".join(f"{x:.4f}" for x in lat.m_to_gate) + " ns; post launch "
          + ", ".join(f"{x:.4f}" for x in lat.post_launch) + " ns; post pin to gate "
          + ", ".join(f"{x:.4f}" for x in lat.post_pin_to_gate) + " ns (rising, falling)")
    print("idle: post change at a post leg's gate against the first constant bit at a main leg's "
          "gate (worst edges), launched N ld periods after its half: "
          + "; ".join(f"N = {n}: {off:+.3f} UI" for n, off in offsets.items()))
    print("idle: first bit at a main leg's gate from the logic bench's sampling instant "
          + ", ".join(f"{x:.3f}" for x in d_sample) + f" UI (the construction: UI "
          f"{pipeline.D_TO_LEGS_D_UI}); post at the gate from it "
          + ", ".join(f"{x:.3f}" for x in out["post_from_sample_ui"]) + " UI")
    out["rule_delay_ld"] = pipeline.post_delay_ld(lat)
    try:
        out["residue_ui"] = pipeline.check_rule(lat, delay_ld)
        pipeline.check_logic_counts(lat)
    except ValueError as error:
        raise spice.BenchError(str(error)) from None
    print(f"idle: the RTL's IDLE_POST_DELAY_LD = {delay_ld} is the rule's delay at "
          f"{corner.name}: the post change lands {out['residue_ui']:+.3f} UI after the first "
          f"constant bit; the data's bit starts in UI {pipeline.D_TO_LEGS_D_UI} "
          f"(POST_AFTER_D_LD = {pipeline.POST_AFTER_D_LD})")
    return out


def prepare_and_run(corner, tmax, reltol=RELTOL, latency_tmax=latency.TMAX):
    """Codes, streams, the latency deck, the probe run and the record's run; returns the plan
    (what analyse() needs, also written to plan.json in the run folder)."""
    delay_halves = pipeline.IDLE_POST_DELAY_LD     # one ld period is one half on d
    pu, pd, halves, posts, source = logic_comwake(corner, corner.folder / "codes")
    first_burst = next((n for n, h in enumerate(halves) if h), None)
    if first_burst is None or first_burst + delay_halves >= len(posts):
        raise ValueError("the capture holds no burst")
    # the setting that the logic sends in its bursts, read from the capture (oob_spans holds
    # every burst half to it)
    burst_post = idle.setting_of(posts[first_burst + delay_halves])
    (corner.folder / "capture.json").write_text(json.dumps({"halves": halves, "posts": posts}))
    spans = idle.oob_spans(halves, posts, burst_post, delay_halves)
    first, stop, gap_first, gap_stop = window(spans, halves)
    bits_all = idle.bits_of_halves(halves)
    bits = bits_all[16 * first:16 * stop]
    lat = latencies_here(corner, pu, pd, latency_tmax, None)   # the header's reltol (checked: the document)
    # The bench source's delay to the legs' m input at this corner (a short probe run), then the
    # post pins placed against the data as the lane has them (this run's latencies).
    record_posts = posts[first:stop]
    legs = [leg for leg in range(idle.LEGS) if len({(p >> leg) & 1 for p in record_posts}) > 1]
    text, tstop, probe_vectors = probe_deck(corner, pu, pd, burst_post, legs, tmax, reltol)
    (corner.folder / "probe.sp").write_text(text)
    spice.run_in_pool(corner.folder / "probe.sp", corner.folder, spice.DRIVER_POOL)
    probe = wave.read_table(corner.folder / "probe.dat", probe_vectors, t_stop=tstop)
    to_m = source_to_m(probe["time"], probe["v(mainy)"], np.array(PROBE_BITS), corner.vdd)
    pin = pin_delays(probe, legs, corner.vdd)
    post_after_m = lat["post_pin_after_m_s"]
    text, tstop, vectors, steps = deck_text(corner, pu, pd, bits, bits_all[16 * first - 1],
                                            record_posts, to_m[0] + post_after_m, pin, tmax,
                                            reltol)
    plan = {"corner": corner.name, "vdd": corner.vdd, "netlist": spice.netlist_kind(corner.netlist),
            "codes": {"pu": pu, "pd": pd, "source": source}, "stream": "logic",
            "burst_post": burst_post, "post_delay_ld": delay_halves, "tmax": tmax,
            "reltol": reltol, "record_halves": [first, stop], "gap_halves": [gap_first, gap_stop],
            "bits": [int(b) for b in bits], "t_first": T_FIRST, "ui": UI, "tstop": tstop,
            "vectors": vectors, "steps": {str(k): v for k, v in steps.items()},
            "probe_to_m_s": list(to_m), "pin_delay_s": list(pin),
            "post_pin_after_m_s": post_after_m, "latency": lat}
    (corner.folder / "plan.json").write_text(json.dumps(plan, indent=1))
    deck = corner.folder / "idle.sp"
    deck.write_text(text)
    spice.run_in_pool(deck, corner.folder, spice.DRIVER_POOL)
    return plan


def analyse(folder, plan):
    """The figures from the record in folder (idle.dat, idle.log) and the plan; prints them and
    writes idle_result.json."""
    bits = np.array(plan["bits"], dtype=int)
    steps = {int(k): [tuple(p) for p in v] for k, v in plan["steps"].items()}
    vdd = plan["vdd"]
    first, stop = plan["record_halves"]
    gap_first, gap_stop = plan["gap_halves"]
    table = wave.read_table(folder / "idle.dat", plan["vectors"], t_stop=plan["tstop"])
    t = table["time"]
    settle = 16 * SETTLE_HALVES
    to_m, to_m_low, to_m_high = plan["probe_to_m_s"]
    bench_to_m, post_err = check_timing(table, bits, steps, vdd, settle, to_m,
                                        tuple(plan["pin_delay_s"]))
    vdiff = table["v(txp)"] - table["v(txn)"]
    g0, g1 = 16 * (gap_first - first), 16 * (gap_stop - first)
    delay_a = idle.pad_delay(t, vdiff, bits, T_FIRST, UI, settle, g0)
    delay_b = idle.pad_delay(t, vdiff, bits, T_FIRST, UI, g1 + 4, len(bits) - idle.MAX_PAD_DELAY_UI)
    delay = 0.5 * (delay_a + delay_b)
    fig = idle.idle_figures(t, table["v(txp)"], table["v(txn)"], bits, T_FIRST, UI, g0, g1, delay)
    # mean current drawn: mean_power at a supply of 1 V (ngspice's branch current is negative
    # while the source delivers)
    i_idle = measure.mean_power(t, table["i(vdrv)"], 1.0, *fig.gap_window,
                                convention="ngspice_branch")
    i_burst = measure.mean_power(t, table["i(vdrv)"], 1.0, *fig.burst_window,
                                 convention="ngspice_branch")
    log = (folder / "idle.log").read_text()
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    stream_note = ("COMWAKE captured from tx_logic's simulation" if plan["stream"] == "logic" else
                   "COMWAKE NOT from tx_logic: " + plan["stream"])
    c = plan["codes"]
    print(f"idle: corner {plan['corner']}; codes pu {c['pu']} pd {c['pd']} ({c['source']}); "
          f"{stream_note}; burst post {plan['burst_post']} of 32, idle post 16 of 32, post "
          f"override {plan['post_delay_ld']} ld periods after the data; netlist {plan['netlist']}")
    print(f"idle: record: halves {first}..{stop - 1} of the sequence ({len(bits)} UI): burst "
          f"{BURST_INDEX} from half {first} ({SETTLE_HALVES} settling), gap halves {gap_first}.."
          f"{gap_stop - 1}, burst {BURST_INDEX + 1} to half {stop - 1}; TMAX {plan['tmax']:.3g} s, "
          f"reltol {plan.get('reltol') or 'of the sign-off header'}")
    print(f"idle: bench source to the legs' m input {bench_to_m * 1e9:.3f} ns over the record "
          f"(probe: {to_m * 1e9:.3f} ns, {to_m_low * 1e9:.3f} to {to_m_high * 1e9:.3f}); each "
          f"half's post at the post pins {plan['post_pin_after_m_s'] * 1e9:+.3f} ns from the "
          f"half's first bit at m (this run's latency deck), within {post_err * 1e12:.0f} ps")
    print(f"idle: pad delay {delay_a * 1e9:.3f} ns (burst before the gap) / {delay_b * 1e9:.3f} ns "
          f"(burst after it); gap window {fig.gap_window[0] * 1e9:.3f} to "
          f"{fig.gap_window[1] * 1e9:.3f} ns; {fig.burst_bits_compared} burst bits compared")
    print(f"idle: common mode {fig.cm_gap_v * 1e3:.2f} mV in idle, {fig.cm_burst_v * 1e3:.2f} mV "
          f"over the burst's compared bits")
    if not fig.entry_settled:
        print("idle: the differential was still above 25 mV at the end of the gap's window: "
              "entry_ns is the window's length, a lower bound")
    print(f"idle: driver supply (vddd, both tx_predrv and both tx_sst_half) current: "
          f"{i_idle * 1e3:.2f} mA in idle, {i_burst * 1e3:.2f} mA over the burst's compared bits")
    print(f"idle: transient analysis {cpu.group(1) if cpu else 'not reported'} s, "
          f"{points.group(1) if points else 'unreported'} time points")
    result = dict(plan)
    result.update({
        "gap_ui": [g0, g1], "pad_delay_s": [delay_a, delay_b], "bench_to_m_s": bench_to_m,
        "post_pin_error_s": post_err,
        "figures": {"idle_diff_mv": fig.idle_diff_mv, "entry_ns": fig.entry_ns,
                    "cm_step_mv": fig.cm_step_mv, "burst_diff_mv": fig.burst_diff_mv},
        "entry_settled": fig.entry_settled, "cm_gap_v": fig.cm_gap_v,
        "cm_burst_v": fig.cm_burst_v, "gap_window_s": list(fig.gap_window),
        "burst_window_s": list(fig.burst_window), "idle_current_a": i_idle,
        "burst_current_a": i_burst, "analysis_s": float(cpu.group(1)) if cpu else None})
    (folder / "idle_result.json").write_text(json.dumps(result, indent=1))
    print(f"idle_diff_mv = {fig.idle_diff_mv:.3f}")
    print(f"entry_ns = {fig.entry_ns:.4f}")
    print(f"cm_step_mv = {fig.cm_step_mv:.3f}")
    print(f"burst_diff_mv = {fig.burst_diff_mv:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step (s), for "
                        "accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="the probe's and the "
                        "record's own reltol, for accuracy checks (the latency deck keeps the "
                        "header's)")
    parser.add_argument("--latency-tmax", type=float, default=latency.TMAX, help="the latency "
                        "deck's largest time step (s), for accuracy checks")
    parser.add_argument("--analyse", type=Path, help="measure an earlier run's folder again "
                        "(its plan.json and idle.dat; no simulation, no sign-off environment)")
    args = parser.parse_args(argv)
    if args.analyse is not None:
        return analyse(args.analyse, json.loads((args.analyse / "plan.json").read_text()))
    corner = spice.corner_from_env()
    start = time.time()
    plan = prepare_and_run(corner, args.tmax, args.reltol, args.latency_tmax)
    status = analyse(corner.folder, plan)
    print(f"idle: {time.time() - start:.0f} s wall for the whole bench")
    return status


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
