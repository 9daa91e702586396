#!/usr/bin/env python3
"""Benches `model` and `lane`: one script, two command benches (--bench model | --bench lane).

Both start with the model stage at this corner (model/bench.py model_stage): block simulations
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the model its tables and step responses, and
tx_logic (cocotb on Icarus, model/calloop.py) calibrates on the model.

bench model (model_stage with full = True: the drift runs and the million-bit runs as well) prints
the model.* figures of the specification's notes, section "model".

bench lane (the stage with full = False: DC tables at the corner's own condition alone) goes on to
the whole transistor lane at this corner, with the codes that tx_logic found on the model and
PRBS7 words from tx_logic's generator (the words that the harness captured from the first data
word after the model stage's LINK.send write, PRBS7 from its first bit), the long preset, pads
and the long channel, and then to the comparison with the model on the same
bits, channel, preset and codes. The segments need only the codes and words (model/bench.py
stage_codes), so they start as soon as those are known, and the rest of the stage (the channels
and the block transient, model/bench.py stage_rest, which only the comparison needs) runs in a
thread beside them; the stage's own decks (the corner's DC decks, then the transient's two
parts) run side by side as model/decks.py allows, apart from the segments' JOBS.

The lane deck (one per segment, see below)
- Four 750 MHz phases, phase k rising at T0 + k UI, each from a PULSE through a kit clkinv_4; every
  source time (phases, the flops' data, the comparator clock) on one 1/9 ps grid, printed in full
  (txlane/timegrid.py), so that edges that coincide by design are the same time in the deck.
- Words: tx_logic launches d0..d15 on the falling edge of ld. So does the bench: 16 kit flops
  (sky130_fd_sc_hd__dfxtp_1, the logic's own flop type) clocked by the lane's ld through one kit
  inv_2 drive d0..d15, so the launch comes from the lane's own ld with a real flop's clock-to-q.
  Each flop's D comes from a PWL that changes at a rising ld edge, two ck periods from the
  falling edge that samples it. The divider's power-up state (the .ic lines that tx_div4
  documents) makes ld rise on the first rising c0 edge; tx_mux16to4 loads word 0 on the second
  (about T0 + T_CK), which the flops hold from t = 0 (.ic on their four storage nodes); word
  n + 1 is launched on ld's falling edge n and loaded one word period after word n. The flops
  add 16 x 24 transistors to the deck's 3 300 or so (the lane top has 2 849), about 12 % more time
  a segment, in place of 16 inv_2 driven from PWL sources at times fixed from ld's expected timing.
- The static levels (codes, post setting, cal_pd) hang on two kit inverters, one a level. The
  replica is asleep, as tx_logic keeps it between the drift watchdog's checks: rep_en and cmp_clk
  low (tx_cal raises cmp_clk only in a decision), so vddr carries the sleeping replica's leakage.
  The checks' energy comes from a short deck of this run (below, "The replica's checks").
- en comes from its own kit inverter and is high from the operating point on, so the driver is
  on and its trim and base gate nets (each carrying the trim gates of all 32 legs from a small
  decode gate or the en buffer, about 3 pF for the weight-16 units' gate net, nt4 when this was
  taken at five-bit codes and nt5 now) sit at their DC levels from t = 0. Raised with the data,
  they would take about 27 ns at ss to come within 4 % of those levels, longer than a segment's
  prefix (docs/failures/lane-driver-turn-on.md; taken at five-bit codes).
- The channel starts at rest. The operating point holds the pads and the far end at the common
  mode, vdd / 2 (.ic, which binds the operating point only): no current flows along the lines,
  and at t = 0 the channel is at 0 V differential, the state that a long balanced sequence
  leaves behind, while the driver is already on. Started from an operating point in which the
  driver had driven one level since minus infinity, the long channel's slow tail (8 % of a step
  is still to come 16 UI after it arrives, 5 % after 32 UI; benches/lane/settling.py) would shift
  the first compared bits by tens of mV. settling.py checks this start on the channel alone with
  an ideal 50 ohm source and the long preset: see its docstring for the figures.
- Before word 0 reaches it (about 13 UI from t = 0) the driver sends what the serializer holds
  from the operating point; in a design run of segment 0 at ss that was about 6 UI low, then 7 UI
  high, ending 16 UI before the first compared bit.
- The check of the start (turn_on): over each segment's first compared word the trim and base
  gate nets of both halves that turn their units on at the lane's codes must sit within
  TURN_ON_TOL of vdd of their mean over all the compared bits; otherwise the bench fails.
- The long channel and the 100 ohm far-end termination. The tx_ cells have their own supplies
  (vclk -> vddc clocks, vser -> vdds serializer, vdrv -> vddd driver, vrep -> vddr replica), whose
  currents give the energy per bit; the kit cells run from vbench, the channel from nothing.

Segments. The lane costs about 10 CPU s a compared bit (one thread), so the PRBS is sent as
SEGMENTS independent transients run in parallel (one run folder and one ngspice thread each, at
most JOBS at a time). Segment s sends words s * CW .. (s + 1) * CW + PREFIX_WORDS of the captured sequence:
PREFIX_WORDS words of settling prefix (pipeline and channel: the words before its compared bits in
the sequence, so that these follow the same bits as in the whole sequence), CW compared words, and
one more word whose bits arrive after the last compared bit (its first bits still reach the last
compared ones through the channel's precursor). txlane.measure.compare_segments gives one eye at
one best phase over the union of the compared bits.

Cost (docs/convergence.md): in two segments of 128 compared bits (the plan now), `LANE_JOBS=1
signoff sim signoff/tx.toml lane --corner tt` at 20df0c7 (schematic cells, the four drawn blocks
extracted, on the shared 8-core machine): a segment is 171.5 UI, 8 570 time points, 371 and 400 s
of analysis and 623 MB; the bench took 1 051 s of CPU. Segment 0's deck beside the 64-bit plan's
segment 0 (of the clean-clone run at 316dfd5), one thread each: 398.3 against 256.7 CPU s, 3.11
against 4.01 CPU s a compared bit, 797 against 1 027 CPU s a corner. In four segments of 64 bits,
the plan before, `LANE_JOBS=4 signoff sim signoff/tx.toml lane --corner tt` at 655af40: a segment
was 107.5 UI, 5 376 time points at TMAX 7.5 ps, 1 225 to 1 256 s of analysis and 540 MB with the
run's own reduced kit model file (txlane/kitmodels.py); the bench took 1 459 s wall and 3 040 s
of CPU. Segment 0's deck rerun beside e130a86's (six-digit source times, TMAX 20 ps, the kit's
whole model file), one thread each: 640.6 against 792.8 s of analysis (10.0 against 12.4 CPU s a
compared bit), 5 376 against 6 529 time points, 0.55 against 2.35 GB.

The energy (row energy, energy_stretch): each supply's charge over the window of the compared bits
(below), per compared bit. The replica (vddr) sleeps in the lane deck, as tx_logic keeps it
between the drift watchdog's checks; its checks are a short deck of this run (replica_check:
benches/replica/wake.py check_energy, tx_replica at the lane's codes from its sleeping operating
point, WAKE_WAIT word clocks of wake-up and the ten decisions of a passing check), whose energy is
added at its duty, one check every WATCH_PERIOD word clocks of drive plus the check's own 50,
32 bits a word clock (the parameters read from rtl/tx_logic.sv). Scratch estimate at tt (the
check deck alone, replica_check on the tt header and netlist of a replica bench run, before this
bench ran it): 3759 pJ a check, 0.209 pJ/bit, against 1.31 pJ/bit for the replica always on at
e130a86; the check deck costs about 40 CPU s, beside the segments.

The common mode at the pads (row cm_tone; txlane.common_mode): for each segment, (v(txp) +
v(txn)) / 2 over its compared bits as they leave the driver (the window of the energy figure:
16 x SEGMENT_WORDS UI from half a UI before the near-end eye's best phase of the first compared
bit), read in consecutive windows of TONE_WORDS words (64 UI), each resampled uniformly, its mean
removed; its peak DFT amplitude at 3 GHz, the largest over the windows of every segment, is
cm_tone_mv (TONE_WORDS gives why: read over a whole segment of 128 bits the row would be easier). Beside it, with no row: the largest over the segments of the peak-to-peak
(cm_pp_mv) and of the amplitudes at 1.5 GHz (cm_1g5_mv) and 6 GHz (cm_6g_mv).

Prints, as the specification's notes define them: bench model: the model.* figures; bench lane:
bits_compared, bit_errors, eye_height_mv, eye_width_ui, energy_pj_per_bit, cm_tone_mv (and
cm_pp_mv, cm_1g5_mv, cm_6g_mv, no row), model_height_error_pct, model_width_error_pct; and lines
of information that hold no '=' sign. Writes $SIGNOFF_DIR/model_result.json or lane_result.json.
"""
import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txlane import codes as trim_codes  # noqa: E402
from txlane import common_mode, measure, prbs, presets, spice, timegrid, wave  # noqa: E402

# Every time of a source is on one grid (txlane/timegrid.py: 1/9 ps ticks, printed with 17
# digits), so that corners that coincide by design (one phase's fall and the next one's rise, a
# data change and the clock edge it waits for, a comparator clock edge and a phase edge) are the
# same number in the deck: printed with six digits they were 0.3 to 10 fs apart, and ngspice
# restarted its step at each pair (62 % of the steps under 1 ps; docs/failures/
# lane-source-times-rounded.md).
UI = timegrid.ui(1)
T_CK = timegrid.ui(4)    # 750 MHz phases
T_WORD = timegrid.ui(16)  # 187.5 MHz words
T0 = timegrid.at(1.0e-9)  # first rising edge of phase 0 at the clock buffer's input
EDGE = timegrid.at(40e-12)  # bench source edges
# The time step and the error tolerance of the lane deck: chosen by the convergence check on one
# segment at tt against a run at TMAX 2.5 ps and reltol 1e-4 (docs/convergence.md, make
# convergence): the far end at the eye centres within 1 mV of it. With the source times in full
# (and the header's reltol 1e-3) 10 ps gave 0.95 mV there, 7.5 ps 0.61 mV and 5 ps 0.25 mV, the
# error about as the square of the step: 7.5 ps keeps 0.39 mV of the limit in hand at 0.69 of the
# 5 ps run's time points. At 20 ps, with the times in six digits, the deck was 4.3 mV off.
TMAX = 7.5e-12           # largest time step; the error control sets smaller ones at the edges
RELTOL = None            # None: signoff/tx.toml's global reltol (1e-3); else the deck's own .options
PREFIX_WORDS = 1         # settling prefix of every segment (16 bits; settling.py gives why)
# Two segments of eight compared words: 256 bits compared (the rows ask for 254, two PRBS7
# periods). A segment's record costs its compared bits plus 43.5 UI of start, prefix and latency
# (T0, 3 UI; the prefix word, 16 UI; LATENCY_MAX_UI and the half UI of the window after the last
# compared bit, 24.5 UI; segment_tstop()), whatever its length: two segments of 128 bits are
# 2 x 171.5 = 343 UI a corner where four of 64 were 4 x 107.5 = 430 UI, about 20 % less CPU a
# corner for the same 256 bits (docs/convergence.md, "The lane in two segments of 128 bits"). The
# six segments of a sign-off run's three corners go in one wave in txlane/spice.py's LANE_POOL, as
# the twelve of 64 bits did (docs/failures/ci-time-lane-waves.md). settling.py, on the channel
# alone: two segments of 128 bits give the eye of four of 64 within 0.8 mV (the more open), at
# the same width.
SEGMENT_WORDS = 8        # compared words a segment: 128 bits
SEGMENTS = 2             # 256 bits compared
JOBS = 2                 # segments run at once, one ngspice thread each (LANE_JOBS, --jobs)
# cm_tone is read over windows of TONE_WORDS compared words (64 UI), two to a segment of 128 bits,
# the largest over all the windows: the compared bits of a segment of the four-segment plan. On a
# bin of both lengths the DFT coefficient of 128 UI is the mean of its two halves' (each window's
# own mean removed, which has no part at 3 GHz), so its amplitude is never above the larger half's:
# read over whole segments of 128 bits the row would be easier than on the plan of 64 (3.175
# against 3.495 mV at tt, docs/convergence.md), and the windows keep it as strict.
TONE_WORDS = 4
# The record of a segment runs to the far-end sample of its last compared bit: its launch time
# plus at most LATENCY_MAX_UI (the lane's latency is the load edge, one ck period to the first
# window, the 4:1 mux, predriver and leg, and the channel's 3.3 ns), plus the half UI of the
# measuring window. A lane slower than that compares fewer bits, and the bench fails.
LATENCY_MAX_UI = 24
REXT_OHM = 422.0         # the external precision resistor (README: why 422 ohm)
CHANNEL = "long"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
CELLS = ["tx_clkbuf", "tx_div4", "tx_mux16to4", "tx_mux4to1", "tx_predrv", "tx_sst_half", "tx_replica"]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# Storage nodes of the kit flop (its netlist's names): master a_466_413# = NOT D and
# a_634_159# = D, slave a_891_413# = Q and a_1059_315# = NOT Q. Setting all four holds a value.
FLOP_NODES = {"a_466_413#": 0, "a_634_159#": 1, "a_891_413#": 1, "a_1059_315#": 0}
# The driver's turn-on: the trim and base gate nets of both tx_sst_half (each shared by the 32
# legs and driven by the half's en buffer or a trim-decode gate) that turn their units on at the
# lane's codes: ptb and ntb always, pt_k where bit k of the pu code is 1 (pt_k = NAND(pu_k, en)),
# nt_k where bit k of the pd code is 1 (nt_k = AND(pd_k, en)). The others hold their units off
# whatever en does. A segment's compared bits count only if every conducting net sits, over the
# first compared word, within TURN_ON_TOL of vdd of its mean over all the compared bits: else the
# bits were sent by a driver still turning on, and the bench fails (turn_on()). Means, since every
# data edge kicks these nets through the trim devices' gate capacitance (by up to 3 % of vdd at ss)
# and they recover over nanoseconds: their mean over one word moves with the data by up to about
# 1.3 % of vdd from one word to another at ss, and by less against the mean over all the compared
# bits. A net that holds its units off moves so too (by 0.93 % of vdd on xhn.pt0 at ss in one
# segment, taken at five-bit codes, when pt0 was the weight-1 unit's net), but an off unit stays
# off a few tens of mV from its rail. These figures were all taken at five-bit codes (old code k
# is about new code 2k); the nets are now ptb, pt0..pt5, ntb, nt0..nt5 (bit 0 the half unit).
HALVES = ("xhp", "xhn")
TRIM_NETS = ("ptb", *trim_codes.ports("pt"), "ntb", *trim_codes.ports("nt"))
TRIM_VECTORS = [f"v(xlane.{half}.{net})" for half in HALVES for net in TRIM_NETS]
TURN_ON_TOL = 0.01


def conducting_vectors(codes):
    """The TRIM_VECTORS whose nets turn their units on at these codes ({"pu": .., "pd": ..})."""
    pu, pd = bits_of(codes["pu"]), bits_of(codes["pd"])
    nets = {"ptb", "ntb"} | {f"pt{k}" for k, b in enumerate(pu) if b} | {f"nt{k}" for k, b in enumerate(pd) if b}
    return [f"v(xlane.{half}.{net})" for half in HALVES for net in TRIM_NETS if net in nets]


SUPPLIES = {"i(vclk)": "vddc clocks (4 tx_clkbuf, tx_div4)",
            "i(vser)": "vdds serializer (tx_mux16to4, 2 tx_mux4to1)",
            "i(vdrv)": "vddd driver (2 tx_predrv, 2 tx_sst_half)",
            "i(vrep)": "vddr replica (tx_replica)"}
# The model bench's figures (the specification's notes, section "model"), in that order.
MODEL_FIGURES = ("supply_restore_clocks", "supply_code_span", "temp_restore_clocks",
                 "temp_code_span", "long_bits", "long_errors", "short_bits", "short_errors",
                 "long_ber_log10", "short_ber_log10", "short_eye_height_mv",
                 "gen1_long_bits", "gen1_long_errors", "gen1_eye_height_mv", "gen1_eye_width_ui")
MODEL_INTEGER_FIGURES = {"supply_restore_clocks", "supply_code_span", "temp_restore_clocks",
                         "temp_code_span", "long_bits", "long_errors", "short_bits", "short_errors",
                         "gen1_long_bits", "gen1_long_errors"}
# The lane bench's figures with rows (printed by bench_lane, in that order) and those beside them
# (no row); scripts/sweep_table.py tables them.
LANE_FIGURES = ("bits_compared", "bit_errors", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                "cm_tone_mv", "model_height_error_pct", "model_width_error_pct")
LANE_INTEGER_FIGURES = {"bits_compared", "bit_errors"}
LANE_EXTRA_FIGURES = ("cm_pp_mv", "cm_1g5_mv", "cm_6g_mv")


# ---------------------------------------------------------------- the words and the segments
def prbs7_bits_of_words(words):
    """The bits of tx_logic's captured words (d0 first), checked to be PRBS7.

    Every bit from the eighth on must obey b[k] = b[k-7] XOR b[k-6] (x^7 + x^6 + 1, txlane.prbs),
    and the bits must not all be zero; otherwise ValueError names the first bit that breaks it.
    """
    words = list(words)
    if len(words) < 1:
        raise ValueError("no words captured")
    bits = prbs.bits_from_words16(words).astype(int)
    if not bits.any():
        raise ValueError("the captured words are all zero: not PRBS7")
    bad = np.flatnonzero(bits[7:] != (bits[:-7] ^ bits[1:-6]))
    if bad.size:
        k = int(bad[0]) + 7
        raise ValueError(f"captured bit {k} (word {k // 16}, d{k % 16}) breaks the PRBS7 recurrence "
                         "b[k] = b[k-7] XOR b[k-6]")
    return bits


def plan_segments(n_segments, compared_words, prefix_words):
    """Word ranges of the segments: a list of (first, stop) word indices into the captured words.

    Segment s sends words s * compared_words .. (s + 1) * compared_words + prefix_words, i.e.
    prefix_words of prefix, compared_words compared and one word after them. The segments'
    compared words are consecutive and disjoint: words prefix_words .. prefix_words +
    n_segments * compared_words - 1 of the sequence.
    """
    if n_segments < 1 or compared_words < 1 or prefix_words < 0:
        raise ValueError(f"bad segment plan: {n_segments} segments of {compared_words} words, "
                         f"prefix {prefix_words}")
    return [(s * compared_words, (s + 1) * compared_words + prefix_words + 1)
            for s in range(n_segments)]


def words_needed(n_segments, compared_words, prefix_words):
    return n_segments * compared_words + prefix_words + 1


# ---------------------------------------------------------------- the deck
def bits_of(code):
    """[bit 0, ..., bit 5] of a trim code (txlane/codes.py; CodeError, a ValueError, outside 0..63)."""
    return trim_codes.bits(code)


def pwl(levels, t_change, vdd):
    """A PWL of logic levels, each held from its change time, with EDGE-long ramps; every time on
    the deck's time grid (txlane/timegrid.py, OffGridError off it) and printed in full."""
    points = [(0.0, levels[0] * vdd)]
    for level, t in zip(levels[1:], t_change[1:]):
        points += [(t, points[-1][1]), (t + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{timegrid.fmt(t)} {v:.4f}" for t, v in points) + ")"


def pulse(v1, v2, delay, period, high):
    """A PULSE from v1 to v2 (deck text, '{vdd}' or a number) at delay, EDGE-long edges, v2 held
    `high` from the end of its first edge to the start of its second, repeated every period:
    every time on the deck's time grid and printed in full, so that an edge that coincides with
    another source's by design is the same time in the deck."""
    edge = timegrid.fmt(EDGE)
    return (f"pulse({v1} {v2} {timegrid.fmt(delay)} {edge} {edge} {timegrid.fmt(high - EDGE)} "
            f"{timegrid.fmt(period)})")


def segment_tstop(n_compared_bits_end):
    """Stop time of a segment whose last compared bit is bit n_compared_bits_end - 1."""
    return T0 + (n_compared_bits_end - 1 + LATENCY_MAX_UI + 1.5) * UI


def lane_deck(corner, codes, post, words, n_compared_end, behavioural=(), tmax=None, reltol=None):
    """The text of one segment's lane deck, the bits it sends (in order) and its stop time.

    words: the segment's 16-bit words, d0 first in time; word 0 is held by the flops from t = 0,
    word n + 1 launched on ld's falling edge n. n_compared_end: bits 0 .. n_compared_end - 1 are
    the prefix and the compared bits; the record ends after the last of them arrives. tmax (s)
    and reltol: the transient's largest step and the deck's own reltol (defaults TMAX and RELTOL;
    a reltol of None leaves the sign-off header's).
    """
    tmax = TMAX if tmax is None else tmax
    reltol = RELTOL if reltol is None else reltol
    vdd = corner.vdd
    words = [int(w) for w in words]
    bits = prbs.bits_from_words16(words).astype(int)
    lines = [f"* lane: the transistor lane at corner {corner.name}, one segment of {len(words)} words",
             f".include {corner.header}"]
    # Behavioural stand-ins come first: ngspice keeps the first definition of a subcircuit.
    lines += [f".include {BEHAVIOURAL / (cell + '.spice')}" for cell in behavioural]
    lines += [f".include {corner.netlist}", f".include {ROOT / 'circuits' / 'tx_lane.spice'}",
              f".include {ROOT / 'benches' / 'channels' / (CHANNEL + '.spice')}",
              f".include {ROOT / 'benches' / 'channels' / 'term.spice'}",
              "vclk vddc 0 {vdd}", "vser vdds 0 {vdd}", "vdrv vddd 0 {vdd}", "vrep vddr 0 {vdd}",
              "vbench vddb 0 {vdd}"]
    # Four phases: phase k rises at T0 + k UI at the clock buffer's input. The kit inverter
    # inverts, so its source falls then.
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        lines += [f"v{name} s{name} 0 {pulse('{vdd}', 0, T0 + k * UI, T_CK, T_CK / 2)}",
                  f"xi{name} s{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__clkinv_4"]
    # Divider power-up state (Q1, Q2) = (1, 0): ld rises on the first rising c0 edge.
    lines += [".ic v(xlane.xdiv.q1)={vdd} v(xlane.xdiv.q1n)=0 v(xlane.xdiv.q2)=0 v(xlane.xdiv.q2n)={vdd}",
              ".ic v(xlane.xdiv.m1)={vdd} v(xlane.xdiv.m1n)=0 v(xlane.xdiv.m2)={vdd} v(xlane.xdiv.m2n)=0"]
    # The operating point pins the pads and the far end at the common mode, vdd / 2: the channel
    # starts at rest (0 V differential) with the driver on; the pins go at t = 0.
    lines += [".ic v(txp)={vdd/2} v(txn)={vdd/2} v(rxp)={vdd/2} v(rxn)={vdd/2}"]
    # Launch: flops clocked on ld's falling edge (ldn = NOT ld, one kit inverter, as the logic's
    # clock buffer would be). Word n + 1 goes to D at the rising ld edge n, about T0 + n T_WORD,
    # half a word period from the falling edge n that launches it.
    lines += ["xild ld 0 0 vddb vddb ldn sky130_fd_sc_hd__inv_2"]
    if len(words) < 3:
        raise ValueError(f"a segment sends at least 3 words, got {len(words)}")
    t_change = [0.0] + [T0 + n * T_WORD for n in range(1, len(words) - 1)]
    for j in range(16):
        levels = [(w >> j) & 1 for w in words[1:]]
        lines += [f"vd{j} sd{j} 0 {pwl(levels, t_change, vdd)}",
                  f"xfd{j} ldn sd{j} 0 0 vddb vddb d{j} {FLOP}"]
        q = (words[0] >> j) & 1
        values = {node: (q if is_q else 1 - q) for node, is_q in FLOP_NODES.items()}
        lines.append(".ic " + " ".join(f"v(xfd{j}.{node})={'{vdd}' if value else '0'}"
                                       for node, value in values.items()))
    # Static levels: every static net at 1 hangs on one kit inverter whose input is low, every net
    # at 0 on another (they carry no current once settled, so one driver a level serves).
    static = {f"pu{i}": b for i, b in enumerate(bits_of(codes["pu"]))}
    static |= {f"pd{i}": b for i, b in enumerate(bits_of(codes["pd"]))}
    static |= {f"post{i}": int(i < post) for i in range(32)}
    static |= {"cal_pd": 0, "rep_en": 0, "cmp_clk": 0}   # the replica asleep between checks
    lines += ["vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vddb vddb s_lo sky130_fd_sc_hd__inv_2",
              "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vddb vddb s_hi sky130_fd_sc_hd__inv_2",
              "ven sen 0 0",
              "xien sen 0 0 vddb vddb en sky130_fd_sc_hd__inv_2"]
    nets = {port: ("s_hi" if value else "s_lo") for port, value in static.items()}
    nets |= {port: port for port in [f"d{i}" for i in range(16)] + [
        "ph0", "ph90", "ph180", "ph270", "en", "rext", "cmp_out", "ld", "txp", "txn",
        "vddc", "vdds", "vddd", "vddr"]}
    nets["vss"] = "0"
    # The replica's own codes, where the lane top has them: in the data phase, with no search or
    # probe running, tx_logic drives them with the held codes.
    nets |= {"r" + port: nets[port] for port in trim_codes.ports("pu") + trim_codes.ports("pd")}
    ports = lane_ports()
    check_code_ports(ports)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise spice.BenchError(f"tx_lane has ports the lane deck does not know: {unknown}")
    tstop = segment_tstop(n_compared_end)
    vectors = "v(rxp) v(rxn) v(txp) v(txn) v(ld) v(d0) " + " ".join(SUPPLIES) + " " + " ".join(TRIM_VECTORS)
    lines += ["xlane " + " ".join(nets[port] for port in ports) + " tx_lane", f"rext rext 0 {REXT_OHM}",
              f"xch txp txn rxp rxn chan_{CHANNEL}", "xterm rxp rxn chan_term",
              ".options klu" + ("" if reltol is None else f" reltol={reltol:g}"),
              f".tran 10p {timegrid.fmt(tstop)} 0 {tmax:.6g}",
              f".save {vectors}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
              "rusage all",
              f"wrdata lane.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits, tstop


def lane_ports(path=ROOT / "circuits" / "tx_lane.spice"):
    """The port names of the lane top, in order, from its .subckt line and its continuations."""
    ports, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tx_lane"]:
            ports, inside = words[2:], True
        elif inside and words[:1] == ["+"]:
            ports += words[1:]
        elif inside:
            break
    if not ports:
        raise spice.BenchError(f"{path} has no .subckt tx_lane line")
    return ports


def check_code_ports(ports):
    """The lane top's code ports must be the six bits of each code, in order (txlane/codes.py):
    pu0..pu5, pd0..pd5 (the driver's), rpu0..rpu5, rpd0..rpd5 (the replica's); else BenchError."""
    for side in ("pu", "pd", "rpu", "rpd"):
        have = [port for port in ports if re.fullmatch(rf"{side}\d+", port)]
        if have != trim_codes.ports(side):
            raise spice.BenchError(f"tx_lane's {side} code ports are {have}, not the "
                                   f"{trim_codes.CODE_BITS} bits {trim_codes.ports(side)}")


def check_netlist(netlist):
    """The sign-off netlist must hold the kit flop with the storage nodes that the .ic lines set."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{FLOP}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spice.BenchError(f"{netlist} has no {FLOP}: list it in the bench's cells")
    missing = [node for node in FLOP_NODES if node not in match.group(0)]
    if missing:
        raise spice.BenchError(f"{FLOP} in {netlist} lacks the storage nodes {missing} that the "
                               "deck's .ic lines set")


# ---------------------------------------------------------------- running and reading segments
_CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)
_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*([0-9]+)", re.M)
_SIZE_MB = re.compile(r"^\s*Maximum ngspice program size\s*=\s*([0-9.]+)\s*MB", re.M)


def run_figure(log, pattern):
    """A figure of ngspice's `rusage all` lines in a log, or None if the log lacks it
    (information only)."""
    match = pattern.search(log)
    return float(match.group(1)) if match else None


# A whole-lane ngspice run held about 2.3 GB (resident, seen in the sign-off run); nine at once (three
# corners of three segments) with the other benches exhausted the machine's 23 GB, and the kernel
# killed segments (docs/failures/lane-segments-memory.md). So a segment runs only while it holds one
# of the LANE_SLOTS slots of txlane/spice.py's LANE_POOL: lock files shared by every lane bench on
# the machine, the sign-off run's corners and its faults' copies alike, beside the driver and DC
# pools (their sizes and budget are at LANE_POOL: with the run's own reduced kit model file a
# segment holds 0.65 GB, of 128 compared bits as of 64, and the six segments of a sign-off run
# fit at once, in half of the slots).
LANE_SLOTS = spice.LANE_POOL[1]
SLOT_DIR = None          # None: the pool's folder under txlane/spice.py slot_root()


def lane_slot():
    """Hold one of the LANE_SLOTS machine-wide slots for one segment's ngspice run (spice.machine_slot)."""
    return spice.machine_slot(spice.LANE_POOL[0], LANE_SLOTS, SLOT_DIR)


def run_segments(decks, jobs):
    """Run each (folder, deck text) in its own folder, at most `jobs` at once and each only while it
    holds a machine-wide slot (lane_slot()); return the logs.

    Every run is waited for; then the first failure, if any, is raised.
    """
    def one(item):
        folder, text = item
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("lane.*"):
            old.unlink()
        (folder / "lane.sp").write_text(text)
        with lane_slot():
            start = time.time()
            log = spice.run(folder / "lane.sp", folder)
            return log, time.time() - start

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futures = [pool.submit(one, item) for item in decks]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except Exception as error:  # noqa: BLE001 (kept, raised after the others finish)
                outcomes.append(error)
    for outcome in outcomes:
        if isinstance(outcome, Exception):
            raise outcome
    return outcomes


def analysis_seconds(log):
    """ngspice's 'Total analysis time' from `rusage all`, or None if the log lacks it."""
    match = _CPU.search(log)
    return float(match.group(1)) if match else None


def read_segment(folder, tstop):
    names = ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "v(ld)", "v(d0)"] + list(SUPPLIES) + TRIM_VECTORS
    return wave.read_table(folder / "lane.dat", names, t_stop=tstop)


def launch_delays(t, ld, d0, vdd):
    """Delays (s) from each falling ld edge to the next d0 change before the following ld fall.

    Information only: it shows where the flops launch the words relative to ld.
    """
    def crossings(v, rising):
        above = v > vdd / 2
        index = np.flatnonzero(above[1:] != above[:-1]) + 1
        out = []
        for i in index:
            if above[i] == rising:
                f = (vdd / 2 - v[i - 1]) / (v[i] - v[i - 1])
                out.append(t[i - 1] + f * (t[i] - t[i - 1]))
        return np.array(out)

    falls = crossings(ld, rising=False)
    changes = np.sort(np.concatenate([crossings(d0, True), crossings(d0, False)]))
    delays = []
    for a, b in zip(falls, list(falls[1:]) + [np.inf]):
        after = changes[(changes > a) & (changes < b)]
        if after.size:
            delays.append(after[0] - a)
    return np.array(delays)


def turn_on(table, t_first, t_end, vdd, vectors, tol=TURN_ON_TOL, span=T_WORD):
    """How far the driver had turned on at the first compared bit: for each of `vectors` (the
    conducting trim and base gate nets, conducting_vectors()), its mean over [t_first, t_first +
    span] (the first compared word as it leaves the driver) and over [t_first, t_end] (all the
    compared bits), and the difference as a fraction of vdd. Returns (rows, settled): rows = [(vector, v_first, v_all, fraction)], worst
    first; settled = every |fraction| <= tol. ValueError if a window is outside the record or a
    vector is missing."""
    t = np.asarray(table["time"], dtype=float)
    if not (t[0] <= t_first and t_first + span <= t_end <= t[-1]):
        raise ValueError(f"turn-on windows from {t_first:.4e} to {t_end:.4e} s are not inside the "
                         f"record ({t[0]:.4e} to {t[-1]:.4e} s)")

    def mean(v, a, b):
        grid = np.linspace(a, b, 1 + int(np.ceil(64 * (b - a) / UI)))
        return float(np.mean(np.interp(grid, t, v)))

    if not vectors:
        raise ValueError("no gate nets to check")
    rows = []
    for name in vectors:
        if name not in table:
            raise ValueError(f"the record has no {name}")
        v = np.asarray(table[name], dtype=float)
        first, whole = mean(v, t_first, t_first + span), mean(v, t_first, t_end)
        rows.append((name, first, whole, (first - whole) / vdd))
    rows.sort(key=lambda row: -abs(row[3]))
    return rows, all(abs(row[3]) <= tol for row in rows)


# ---------------------------------------------------------------- figures
def error_pct(model, transistors, what):
    """|model - transistors| / transistors x 100; ValueError unless transistors is positive."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise ValueError(f"{what}: model {model!r} or transistors {transistors!r} is not finite")
    if not transistors > 0:
        raise ValueError(f"{what}: the transistor lane's figure {transistors!r} is not positive "
                         "(a closed eye): no agreement can be taken")
    return abs(model - transistors) / transistors * 100.0


# The sleeping replica's supply (vddr) in the lane deck: its mean power over a window is its
# leakage (about 0.09 uW at tt) plus the net charge that the data's coupling moves through its
# capacitances, tens of nW of either sign (at tt in the clean-clone run at 97dd179: -86 nW over
# one segment's window, +19 to +83 nW over the last 70 % of each segment's record). Its figure is
# taken as measured, sign and all; it must stay within ASLEEP_MAX_W of zero (1/200 of the 2.17 mA
# at 1.8 V that the replica draws awake while deciding), or the replica is not asleep and the
# bench fails. Every other supply must draw a positive mean power.
ASLEEP_SUPPLIES = ("i(vrep)",)
ASLEEP_MAX_W = 20e-6


def energy_by_supply(records, windows, vdd):
    """Energy per bit (pJ) of each supply over the compared bits of every segment.

    records: one wave table per segment; windows: per segment (t_a, t_b, bits), the interval over
    which its compared bits leave the driver and their count. The result for each supply is the
    sum over segments of its energy over its interval, over the sum of the compared bits. A
    supply of ASLEEP_SUPPLIES is taken with its sign, within ASLEEP_MAX_W of zero (see above).
    """
    total_bits = sum(bits for _, _, bits in windows)
    if total_bits <= 0:
        raise ValueError("no compared bits to take the energy over")
    out = {}
    for name in SUPPLIES:
        pj = 0.0
        for table, (t_a, t_b, bits) in zip(records, windows):
            if name in ASLEEP_SUPPLIES:
                power = measure.mean_power(table["time"], table[name], vdd, t_a, t_b,
                                           convention="ngspice_branch")
                if not abs(power) <= ASLEEP_MAX_W:
                    raise ValueError(f"{name}: mean power {power:.6g} W over a window, more than "
                                     f"{ASLEEP_MAX_W:g} W from zero: the replica is not asleep")
                per_bit = power * UI * 1e12
            else:
                per_bit = measure.energy_pj_per_bit(table["time"], table[name], vdd, t_a, t_b,
                                                    bitrate=1 / UI, convention="ngspice_branch")
            pj += per_bit * (t_b - t_a) / UI
        out[name] = pj / total_bits
    return out


# ---------------------------------------------------------------- the replica's checks
# tx_logic keeps the replica asleep (rep_en = 0) between the drift watchdog's checks and wakes it
# WAKE_WAIT word clocks before each (rtl/tx_cal.sv). The lane deck runs the replica asleep; one
# check, awake and deciding, is a short deck of this run (benches/replica/wake.py check_energy:
# tx_replica at the lane's codes with kit-buffer sources, from its sleeping operating point),
# whose energy is added at its duty: one check every WATCH_PERIOD word clocks of drive plus the
# check itself. The check counted is one that passes, the watchdog's usual one: each side's h-1
# probe takes HOLD_DECISIONS weak answers and its h+1 probe one strong answer, five word clocks a
# decision. A failed check (a search after drift) is longer and rare, and is not counted.
LOGIC_TOP = ROOT / "rtl" / "tx_logic.sv"
CHECK_PARAMETERS = ("WAKE_WAIT", "WATCH_PERIOD", "HOLD_DECISIONS")
BITS_PER_WORD_CLOCK = 32        # 3 Gb/s over the 93.75 MHz word clock
DECISION_WCLK = 5               # word clocks a decision (tx_cal's handshake)


def logic_parameters(path=LOGIC_TOP, names=CHECK_PARAMETERS):
    """{name: default} of tx_logic's parameters named; a missing or unreadable one is a BenchError."""
    text = Path(path).read_text()
    out = {}
    for name in names:
        found = re.findall(rf"^\s*parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*,?", text, re.M)
        if len(found) != 1:
            raise spice.BenchError(f"{path}: parameter {name} found {len(found)} times, not once")
        out[name] = int(found[0])
    return out


def check_duty(params):
    """The checks' timing in word clocks: {"decisions_side", "awake_wclk", "cycle_wclk"}."""
    side = params["HOLD_DECISIONS"] + 1
    check = 2 * side * DECISION_WCLK
    return {"decisions_side": side, "awake_wclk": params["WAKE_WAIT"] + check,
            "cycle_wclk": params["WATCH_PERIOD"] + check}


def check_energy_per_bit(check_pj, duty):
    """One check's energy (pJ) spread over the bits of its cycle (pJ/bit)."""
    if not (isinstance(check_pj, (int, float)) and np.isfinite(check_pj) and check_pj > 0):
        raise ValueError(f"a check's energy {check_pj!r} pJ is not a positive number")
    if duty["cycle_wclk"] <= 0 or duty["awake_wclk"] > duty["cycle_wclk"]:
        raise ValueError(f"the checks' timing {duty} is not possible")
    return check_pj / (duty["cycle_wclk"] * BITS_PER_WORD_CLOCK)


def replica_check(corner, codes, folder):
    """One check's energy on transistors at the lane's codes, in this run's folder."""
    from benches.replica import wake
    params = logic_parameters()
    duty = check_duty(params)
    try:
        e = wake.check_energy(corner.header, corner.netlist, folder, codes["pu"], codes["pd"],
                              params["WAKE_WAIT"], duty["decisions_side"], duty["decisions_side"])
    except wake.WakeError as error:
        raise spice.BenchError(f"the replica's check deck: {error}") from None
    if e["awake_wclk"] != duty["awake_wclk"]:
        raise spice.BenchError(f"the check deck was awake {e['awake_wclk']} word clocks, not "
                               f"{duty['awake_wclk']}")
    return {"check_pj": e["check_pj"], "awake_ma": e["awake_ma"], **duty, **params}


def print_model_figures(figures):
    """Print the model.* figures in the notes' order; every one must be there and finite."""
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the model stage gave no figure {', '.join(missing)}")
    for name in MODEL_FIGURES:
        value = figures[name]
        if value is None or not np.isfinite(float(value)):
            raise ValueError(f"the model stage's figure {name} is {value!r}, not a finite number")
        if name in MODEL_INTEGER_FIGURES:
            if float(value) != int(value):
                raise ValueError(f"the model stage's figure {name} is {value!r}, not a count")
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.4g}")


# ---------------------------------------------------------------- the two benches
def model_stage(corner, full):
    from model import bench as model_bench  # the model stage (model/bench.py)

    return model_bench.model_stage(corner, corner.folder / "model", full=full)


def bench_model(corner):
    stage = model_stage(corner, full=True)
    figures, codes = stage["figures"], stage["codes"]
    print(f"model: corner {corner.name}; block simulations through the sign-off header and netlist; "
          f"tx_logic on the model settles at pu {codes['pu']} pd {codes['pd']}")
    print_model_figures(figures)
    (corner.folder / "model_result.json").write_text(json.dumps(
        {"corner": corner.name, "codes": codes, "figures": figures}, indent=1, default=float))
    return 0


def logic_words(stage, n_words):
    """n_words PRBS7 words of tx_logic's generator, as the harness captured them from the first data
    word after the LINK.send write (stage: the model stage, or codes_on_model's answer; both hold
    "words")."""
    words = stage.get("words")
    if words is None:
        raise spice.BenchError("the model stage returned no words captured from tx_logic")
    words = [int(w) for w in words]
    if len(words) < n_words:
        raise spice.BenchError(f"the model stage captured {len(words)} words of tx_logic, the "
                               f"lane needs {n_words}")
    prbs7_bits_of_words(words[:n_words])
    return words[:n_words]


def bench_lane(corner, args, behavioural):
    post = args.post
    presets.deemphasis_db(post)   # rejects a setting outside 0..15
    n_seg, cw, pw = args.segments, args.segment_words, PREFIX_WORDS
    plan = plan_segments(n_seg, cw, pw)
    if not behavioural:
        check_netlist(corner.netlist)

    # The model stage's codes and words first; the rest of the stage (the channels and the block
    # transient, which only the comparison at the end needs) runs beside the segments.
    from model import bench as model_bench

    first = model_bench.stage_codes(corner, corner.folder / "model", full=False)
    codes = {side: trim_codes.check(first["codes"][side], f"the model stage's {side} code")
             for side in ("pu", "pd")}
    words = logic_words(first["codes"], words_needed(n_seg, cw, pw))
    print(f"lane: corner {corner.name}; codes pu {codes['pu']} pd {codes['pd']} from tx_logic "
          f"calibrating on the model at this corner; {len(words)} PRBS7 words from tx_logic's "
          f"generator, captured from the first data word after LINK.send; post setting {post} of 32")

    tmax, reltol = args.tmax, args.reltol
    print(f"lane: transient TMAX {tmax * 1e12:g} ps, reltol "
          + ("of the sign-off header" if reltol is None else f"{reltol:g} (the lane deck's own .options)"))
    decks = segment_decks(corner, codes, post, words, plan, cw, pw, behavioural, tmax, reltol)
    with ThreadPoolExecutor(max_workers=1) as pool:
        rest = pool.submit(model_bench.stage_rest, first)
        # the replica's check deck (small) after the stage, in the same thread
        check = pool.submit(replica_check, corner, codes, corner.folder / "replica_check")
        start = time.time()
        # a failed segment is raised once the stage's thread has ended (the pool waits for it)
        outcomes = run_segments([(folder, deck) for folder, deck, _ in decks], args.jobs)
        wall = time.time() - start
        stage = rest.result()
        check = check.result()
    tables = [read_segment(folder, tstop) for folder, _, tstop in decks]
    print(f"lane: {n_seg} segments in {wall:.0f} s wall, {args.jobs} at a time")
    return report(corner, stage, codes, words, plan, cw, pw, post, tables,
                  [w for _, w in outcomes], [analysis_seconds(log) for log, _ in outcomes],
                  behavioural, args.plot, transient={"tmax_s": tmax, "reltol": reltol,
                                                     "logs": [log for log, _ in outcomes]},
                  check=check)


def segment_decks(corner, codes, post, words, plan, cw, pw, behavioural=(), tmax=None, reltol=None):
    """(folder, deck text, stop time) of each segment of the plan."""
    out = []
    for s, (first, stop) in enumerate(plan):
        deck, _, tstop = lane_deck(corner, codes, post, words[first:stop], 16 * (pw + cw), behavioural,
                                   tmax, reltol)
        out.append((corner.folder / f"segment{s}", deck, tstop))
    return out


def tone_windows(t_start, cw):
    """The windows (start time, UI) in which a segment of cw compared words, its first compared
    bit leaving the driver at t_start, is read for cm_tone: consecutive windows of TONE_WORDS words
    (the whole segment when it is shorter); when cw is not a whole number of them, one more window
    of the same length ends where the segment's compared bits end, overlapping the one before it,
    so that every compared bit is read at the same resolution."""
    if cw < 1:
        raise spice.BenchError(f"a segment of {cw} compared words has no common mode to read")
    tw = min(cw, TONE_WORDS)
    starts = [16 * k * tw for k in range(cw // tw)]
    if cw % tw:
        starts.append(16 * (cw - tw))
    return [(t_start + s * UI, 16 * tw) for s in starts]


def report(corner, stage, codes, words, plan, cw, pw, post, tables, walls, cpu, behavioural, plot,
           transient=None, *, check):
    """Measure the segments' records, print the figures and write lane_result.json. transient:
    {tmax_s, reltol, logs} of the segments' runs, recorded with the figures (None in tests);
    check: replica_check()'s one check of the replica, added to vddr at its duty."""
    transient = transient or {"tmax_s": TMAX, "reltol": RELTOL, "logs": []}
    points = [run_figure(log, _POINTS) for log in transient["logs"]]
    sizes = [run_figure(log, _SIZE_MB) for log in transient["logs"]]
    skip, n_end = 16 * pw, 16 * (pw + cw)
    sent = [prbs.bits_from_words16(words[first:stop]).astype(int) for first, stop in plan]
    far = [measure.Segment(tb["time"], tb["v(rxp)"] - tb["v(rxn)"], bits[:n_end], T0, skip)
           for tb, bits in zip(tables, sent)]
    near = [measure.Segment(tb["time"], tb["v(txp)"] - tb["v(txn)"], bits[:n_end], T0, skip)
            for tb, bits in zip(tables, sent)]
    result = measure.compare_segments(far, UI)
    driver = measure.compare_segments(near, UI)
    for s, (first, stop) in enumerate(result.compared):
        if (first, stop) != (skip, n_end):
            raise spice.BenchError(f"segment {s} compared bits {first}..{stop - 1}, not "
                                   f"{skip}..{n_end - 1}: its record ends too early "
                                   f"(latency over LATENCY_MAX_UI = {LATENCY_MAX_UI} UI?)")
    # Energy over the interval in which each segment's compared bits leave the driver.
    t_a = T0 + (skip + driver.latency_ui + driver.best_phase_ui - 0.5) * UI
    windows = [(t_a, t_a + 16 * cw * UI, 16 * cw) for _ in tables]
    # The driver must be on and settled before the first compared bit leaves it.
    turned_on = [turn_on(tb, t_a, t_a + 16 * cw * UI, corner.vdd, conducting_vectors(codes))
                 for tb in tables]
    per_supply = energy_by_supply(tables, windows, corner.vdd)
    asleep_pj = per_supply["i(vrep)"]
    checks_pj = check_energy_per_bit(check["check_pj"], check)
    per_supply["i(vrep)"] = asleep_pj + checks_pj
    energy = sum(per_supply.values())
    # The common mode at the pads over the same windows (row cm_tone), each segment's read in
    # windows of TONE_WORDS words (tone_windows).
    cm = [common_mode.common_mode_tones(tb["time"], tb["v(txp)"], tb["v(txn)"], a, bits, UI)
          for tb, (t_seg, _, _) in zip(tables, windows) for a, bits in tone_windows(t_seg, cw)]
    cm_worst = {f: common_mode.largest(cm, f) for f in (common_mode.TONE_HZ,) + common_mode.INFO_HZ}
    cm_pp = max(tone.pp_mv for tone in cm)
    delays = launch_delays(tables[0]["time"], tables[0]["v(ld)"], tables[0]["v(d0)"], corner.vdd)

    for s, ((first, stop), (a, b)) in enumerate(zip(plan, result.compared)):
        print(f"lane: segment {s}: words {first}..{stop - 1} of the sequence; {skip} bits skipped "
              f"(pipeline and channel settling: the prefix word, sent into a channel that starts "
              f"at rest), bits {a}..{b - 1} compared, then one more word sent; {walls[s]:.0f} s wall"
              + (f", {cpu[s]:.0f} s of analysis" if s < len(cpu) and cpu[s] is not None else "")
              + (f", {points[s]:.0f} time points" if s < len(points) and points[s] is not None else "")
              + (f", largest ngspice program size {sizes[s]:.0f} MB" if s < len(sizes) and sizes[s] is not None else ""))
    for s, (rows, settled) in enumerate(turned_on):
        name, first, last, frac = rows[0]
        print(f"lane: segment {s}: driver turn-on over the first compared word: worst conducting gate net "
              f"{name.removeprefix('v(xlane.').removesuffix(')')} at {first:.3f} V against "
              f"{last:.3f} V over all the compared bits ({100 * frac:+.2f} % of vdd; within "
              f"{100 * TURN_ON_TOL:g} % required): {'settled' if settled else 'NOT SETTLED'}")
    if delays.size:
        print(f"lane: d0 changes {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps after "
              f"ld falls ({FLOP} clocked through sky130_fd_sc_hd__inv_2)")
    print(f"lane: far-end latency {result.latency_ui} UI, best phase {result.best_phase_ui:.3f} UI; "
          f"energy over the compared bits as they leave the driver (latency {driver.latency_ui} UI)")
    for name, pj in per_supply.items():
        print(f"lane: energy from {SUPPLIES[name]}: {pj:.3f} pJ/bit, {100 * pj / energy:.1f} % of the total")
    print(f"lane: replica: {asleep_pj:.4f} pJ/bit asleep (the lane deck) + {checks_pj:.4f} pJ/bit of "
          f"its checks: {check['check_pj']:.1f} pJ a check (this run's check deck, awake "
          f"{check['awake_wclk']} word clocks: WAKE_WAIT {check['WAKE_WAIT']} and "
          f"{2 * check['decisions_side']} decisions, {check['awake_ma']:.3f} mA while deciding) "
          f"once every {check['cycle_wclk']} word clocks ({check['cycle_wclk'] * BITS_PER_WORD_CLOCK} bits)")
    per_segment = len(tone_windows(0.0, cw))
    for s, tone in enumerate(cm):
        print(f"lane: segment {s // per_segment}, window {s % per_segment}: common mode at the pads "
              f"over {tone.n_ui} compared UI from "
              f"{tone.t_start * 1e9:.4f} ns: mean {tone.mean_v:.4f} V, {tone.pp_mv:.2f} mV "
              f"peak-to-peak; " + ", ".join(f"{a:.3f} mV at {f / 1e9:g} GHz"
                                           for f, a in sorted(tone.amplitude_mv.items()))
              + " (peak amplitudes)")
    if behavioural:
        print("lane: BEHAVIOURAL stand-ins for " + ", ".join(behavioural) + " (bring-up only)")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"cm_tone_mv = {cm_worst[common_mode.TONE_HZ][1]:.3f}")
    print(f"cm_pp_mv = {cm_pp:.2f}")
    print(f"cm_1g5_mv = {cm_worst[1.5e9][1]:.3f}")
    print(f"cm_6g_mv = {cm_worst[6e9][1]:.3f}")
    sys.stdout.flush()

    # The model on the same bits (each segment's whole sent sequence), channel, preset and
    # codes, noise and jitter zero, measured by the same code.
    model_segments = []
    for bits in sent:
        t_m, v_m = stage_waveform(stage, bits, post)
        model_segments.append(measure.Segment(t_m, v_m, bits[:n_end], T0, skip))
    model_eye = measure.compare_segments(model_segments, UI)
    height_err = error_pct(model_eye.eye_height_mv, result.eye_height_mv, "eye height")
    width_err = error_pct(model_eye.eye_width_ui, result.eye_width_ui, "eye width")
    print(f"lane: model on the same bits, noise and jitter zero: eye height "
          f"{model_eye.eye_height_mv:.2f} mV, eye width {model_eye.eye_width_ui:.4f} UI, "
          f"{model_eye.bit_errors} errors, latency {model_eye.latency_ui} UI")
    print(f"model_height_error_pct = {height_err:.2f}")
    print(f"model_width_error_pct = {width_err:.2f}")

    summary = {
        "corner": corner.name, "codes": codes, "codes_from": "tx_logic on the model (model/bench.py)",
        "words_from": "tx_logic's PRBS7 generator, captured from the first data word after LINK.send (model/calloop.py)",
        "post": post, "segments": [{"words": [first, stop], "skipped_bits": skip,
                                    "compared_bits": [int(a), int(b)], "wall_s": w, "analysis_s": c}
                                   for (first, stop), (a, b), w, c
                                   in zip(plan, result.compared, walls, cpu)],
        "latency_ui": result.latency_ui, "best_phase_ui": result.best_phase_ui,
        "driver_latency_ui": driver.latency_ui, "driver_best_phase_ui": driver.best_phase_ui,
        "behavioural": list(behavioural),
        "tmax_s": transient["tmax_s"], "reltol": transient["reltol"],
        "time_points": points, "max_program_size_mb": sizes,
        "bits_compared": result.bits_compared, "bit_errors": result.bit_errors,
        "eye_height_mv": result.eye_height_mv, "eye_width_ui": result.eye_width_ui,
        "energy_pj_per_bit": energy, "energy_pj_per_bit_by_supply": per_supply,
        "replica_energy": {"asleep_pj_per_bit": asleep_pj, "checks_pj_per_bit": checks_pj,
                           "check": check},
        "cm_tone_mv": cm_worst[common_mode.TONE_HZ][1], "cm_pp_mv": cm_pp,
        "cm_1g5_mv": cm_worst[1.5e9][1], "cm_6g_mv": cm_worst[6e9][1],
        "common_mode": [{"t_start_s": tone.t_start, "n_ui": tone.n_ui, "mean_v": tone.mean_v,
                         "pp_mv": tone.pp_mv,
                         "amplitude_mv": {f"{f:g}": a for f, a in tone.amplitude_mv.items()}}
                        for tone in cm],
        "model_eye_height_mv": model_eye.eye_height_mv, "model_eye_width_ui": model_eye.eye_width_ui,
        "model_height_error_pct": height_err, "model_width_error_pct": width_err,
        "launch_delay_ps": [float(d * 1e12) for d in delays],
        "turn_on": [{"settled": settled, "tolerance_of_vdd": TURN_ON_TOL,
                     "nets": [{"net": n, "v_first_word": a, "v_compared": b, "of_vdd": f}
                              for n, a, b, f in rows]}
                    for rows, settled in turned_on]}
    (corner.folder / "lane_result.json").write_text(json.dumps(summary, indent=1))
    if plot:
        eye_plot(far, result, plot,
                 title=f"far-end eye, long channel, post {post}/32, corner {corner.name}, "
                       f"{result.bits_compared} bits in {len(plan)} segments (transistor lane, "
                       f"{spice.netlist_kind(corner.netlist)})")
    unsettled = [s for s, (_, settled) in enumerate(turned_on) if not settled]
    if unsettled:
        raise spice.BenchError(f"segment(s) {unsettled}: the driver had not turned on at the first "
                               f"compared bit (a conducting trim or base gate net more than "
                               f"{100 * TURN_ON_TOL:g} % of vdd, over the first compared word, from "
                               "its mean over all the compared bits): "
                               "the figures above were sent by a driver still turning on")
    return 0


def stage_waveform(stage, bits, post):
    from model import bench as model_bench

    t, v = model_bench.model_waveform(stage, bits, CHANNEL, post, T0, noise=False)
    return np.asarray(t, dtype=float), np.asarray(v, dtype=float)


def eye_plot(segments, result, path, title):
    """The far-end eye of every segment's compared bits over two UI around the best delay, and
    the eye height at each sampling phase beside it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax, scan) = plt.subplots(1, 2, figsize=(9, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    delay = result.latency_ui + result.best_phase_ui
    grid = np.linspace(-1, 1, 121)
    for seg, (first, stop) in zip(segments, result.compared):
        for k in range(first, stop):
            times = seg.t_first + (k + delay + grid) * UI
            if times[0] < seg.t[0] or times[-1] > seg.t[-1]:
                continue
            ax.plot(grid, 1e3 * np.interp(times, seg.t, seg.vdiff), color="tab:blue", alpha=0.15, lw=0.7)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the best sampling phase (UI)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(f"height {result.eye_height_mv:.0f} mV, width {result.eye_width_ui:.2f} UI, "
                 f"{result.bit_errors} errors", fontsize=9)
    scan.plot(result.phases_ui, result.heights_mv, marker=".", color="tab:red")
    scan.axhline(0, color="k", lw=0.6)
    scan.set_xlabel("sampling phase (UI)")
    scan.set_ylabel("eye height (mV)")
    scan.set_title("eye height at each phase", fontsize=9)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def number_from_env(name, kind, low, env=os.environ):
    """$name as a kind (int or float) of at least `low`, or None where it is unset; BenchError if
    it is set to anything else."""
    text = env.get(name)
    if text is None:
        return None
    try:
        value = kind(text)
    except ValueError:
        value = None
    if value is None or not value >= low or not np.isfinite(value):
        raise spice.BenchError(f"{name} = {text!r}: not a {kind.__name__} of at least {low:g}")
    return value


def settings_from_env(env=os.environ):
    """The design-time settings that a run through signoff sim may take from the environment
    (make convergence sets them; a sign-off run leaves them unset): LANE_SEGMENTS (segments),
    LANE_TMAX_PS (the transient's largest step, ps) and LANE_RELTOL (the lane deck's own reltol).
    Returns {segments, tmax (s), reltol}, the bench's defaults where unset."""
    segments = number_from_env("LANE_SEGMENTS", int, 1, env)
    tmax_ps = number_from_env("LANE_TMAX_PS", float, 0.1, env)
    reltol = number_from_env("LANE_RELTOL", float, 1e-6, env)
    return {"segments": SEGMENTS if segments is None else segments,
            "tmax": TMAX if tmax_ps is None else tmax_ps * 1e-12,
            "reltol": RELTOL if reltol is None else reltol}


def jobs_from_env(env=os.environ):
    """Segments run at once: $LANE_JOBS (a whole number of 1 or more) where it is set, else JOBS.
    A machine shared with other work may ask for fewer; the figures do not depend on it."""
    text = env.get("LANE_JOBS")
    if text is None:
        return JOBS
    if not text.strip().isdigit() or int(text) < 1:
        raise spice.BenchError(f"LANE_JOBS = {text!r}: not a whole number of 1 or more")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", required=True, choices=["model", "lane"],
                        help="model: the model stage and its figures; lane: the transistor lane too")
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by "
                        "bench-only behavioural models (bring-up only; never in a signed-off run)")
    parser.add_argument("--plot", default=os.environ.get("LANE_PLOT"),
                        help="write the far-end eye plot here (make lane sets LANE_PLOT)")
    settings = settings_from_env()
    parser.add_argument("--segments", type=int, default=settings["segments"],
                        help="segments (default $LANE_SEGMENTS, else SEGMENTS)")
    parser.add_argument("--tmax-ps", type=float, default=settings["tmax"] * 1e12,
                        help="the transient's largest step, ps (default $LANE_TMAX_PS, else TMAX)")
    parser.add_argument("--reltol", type=float, default=settings["reltol"],
                        help="the lane deck's own reltol (default $LANE_RELTOL, else RELTOL: "
                             "the sign-off header's)")
    parser.add_argument("--segment-words", type=int, default=SEGMENT_WORDS,
                        help="compared words a segment")
    parser.add_argument("--jobs", type=int, default=jobs_from_env(),
                        help="segments run at once (default $LANE_JOBS, else JOBS)")
    parser.add_argument("--post", type=int, default=presets.LONG_POST,
                        help="post setting for design sweeps (a sign-off run uses the long preset)")
    args = parser.parse_args(argv)
    if not args.tmax_ps >= 0.1 or (args.reltol is not None and not args.reltol > 0) or args.segments < 1:
        raise spice.BenchError(f"--tmax-ps {args.tmax_ps}, --reltol {args.reltol}, --segments "
                               f"{args.segments}: a step of 0.1 ps or more, a positive reltol and "
                               "one segment or more are needed")
    args.tmax = args.tmax_ps * 1e-12
    behavioural = [c for c in args.behavioural.split(",") if c]
    unknown = sorted(set(behavioural) - set(CELLS))
    if unknown:
        raise spice.BenchError(f"unknown cell(s) for --behavioural: {', '.join(unknown)}")
    corner = spice.corner_from_env()
    start = time.time()
    if args.bench == "model":
        status = bench_model(corner)
    else:
        status = bench_lane(corner, args, behavioural)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.bench}: {time.time() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s "
          "CPU of its simulations")
    return status


if __name__ == "__main__":
    spice.bench_main("lane", main)
