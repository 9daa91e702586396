#!/usr/bin/env python3
"""How a lane segment must start: the long channel's memory, on the channel alone.

A design check of the lane bench's method, not a figure of the IP: an ideal 50 ohm source per
line (40 ps edges) with the long preset's two taps (main (32 - k) / 32, post k / 32 of the
swing, k = presets.LONG_POST) stands in for the driver, into benches/channels/long.spice and the
100 ohm far-end termination. It runs
1. the step response: how much of a step is still to come N UI after it arrives;
2. PRBS7 sent whole (REFERENCE_SKIP bits of settling, then SEGMENTS x CW bits compared) against
   the same bits sent as independent segments with a prefix of P bits, for two starts:
   "held": the source at a zero's level from minus infinity (a lane deck whose driver drives
   one level through its operating point), and "idle": the source at 0 V differential until the
   prefix starts (a lane deck whose channel starts at rest: the lane bench's operating point
   holds the pads and the far end at the common mode), and prints the eye over the union of
   the segments' compared bits (txlane.measure.compare_segments) beside the whole run's.

Usage: python benches/lane/settling.py --workdir DIR [--segments N --cw BITS] (DIR a run folder
outside the repository; the default plan is the lane bench's, SEGMENTS of CW bits). Every source
time is on the lane bench's time grid (txlane/timegrid.py), printed in full.
`python benches/lane/settling.py --workdir DIR --segments 4 --cw 64` (ngspice 45, the long preset
of txlane/presets.py; 17 s of CPU) gave, with its source times on the grid as with the six digits
that it printed before:
step: 18.9 % still to come 4 UI after the 50 % point, 8.2 % after 16, 5.0 % after 32, 2.9 % after 64;
whole sequence 394.5 mV, 0.859 UI (256 bits compared); with a prefix of 16 bits and 4 segments of
64 bits, held 396.7 mV, 0.828 UI, idle 397.0 mV, 0.875 UI; prefix 32: held 397.2 mV, 0.828 UI,
idle 397.4 mV, 0.875 UI. With `--segments 3 --cw 96` (an earlier plan, 288 bits): whole 394.5 mV,
0.859 UI; prefix 16 held 390.2 mV, 0.828 UI, idle 397.1 mV, 0.875 UI; prefix 32 held 392.0 mV,
idle 397.5 mV. So the lane's segments start idle, with a 16-bit prefix; four segments of 64 bits
give the eye of three of 96 within 0.1 mV, both 2.5 mV above the whole sequence's.
The lane bench's plan now, `python benches/lane/settling.py --workdir DIR` (two segments of 128
bits), run at 20df0c7 one after the other with `--segments 4 --cw 64`, which gave the same
figures as above (about 9 s of CPU each): whole sequence 394.5 mV, 0.859 UI; prefix 16 held
390.2 mV, 0.828 UI, idle 397.8 mV, 0.875 UI; prefix 32 held 391.7 mV, 0.828 UI, idle 398.1 mV,
0.875 UI. So two segments of 128 bits, idle with a 16-bit prefix, give the eye of four of 64
within 0.8 mV (397.8 against 397.0 mV, the same 0.875 UI), 3.3 mV above the whole sequence's
where four of 64 are 2.5 mV above it: on the channel alone the eye of the segments is the more
open by 0.8 mV.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.lane import lane  # noqa: E402  (the segment plan checked here)
from txlane import measure, presets, prbs, timegrid, wave  # noqa: E402

UI = lane.UI           # the lane bench's UI, first bit time and edges, on its time grid
T0 = lane.T0
EDGE = lane.EDGE
SWING = 1.8            # open-circuit differential peak of the stand-in source, V (vdd: +-vdd / 2 loaded)
REFERENCE_SKIP = 128   # settling bits of the whole run
SEGMENTS, CW = lane.SEGMENTS, 16 * lane.SEGMENT_WORDS   # the lane bench's plan (--segments, --cw)
PREFIXES = (16, 32)
STEP_UI = (4, 16, 32, 64)


def run(folder, name, levels, tstop):
    """Far-end differential of the channel driven by the differential PWL `levels` (t, v)."""
    pos = " ".join(f"{timegrid.fmt(t)} {v / 2:.5f}" for t, v in levels)
    neg = " ".join(f"{timegrid.fmt(t)} {-v / 2:.5f}" for t, v in levels)
    deck = "\n".join([
        f"* settling check {name}: ideal 50 ohm source into the long channel",
        f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
        f".include {ROOT / 'benches' / 'channels' / 'term.spice'}",
        f"vp sp 0 pwl({pos})", f"vn sn 0 pwl({neg})", "rp sp txp 50", "rn sn txn 50",
        "xch txp txn rxp rxn chan_long", "xt rxp rxn chan_term",
        f".tran 2p {timegrid.fmt(tstop)} 0 5p", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "set numdgt=15", "run", f"wrdata {name}.dat v(rxp) v(rxn)", ".endc",
        ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"ngspice failed on {name}.sp: {done.stdout[-500:]}{done.stderr[-500:]}")
    table = wave.read_table(folder / f"{name}.dat", ["v(rxp)", "v(rxn)"], t_stop=tstop)
    return table["time"], table["v(rxp)"] - table["v(rxn)"]


def source_levels(bits, post, start):
    """PWL of the two-tap source: start level before T0 ('held': a zero's steady level,
    'idle': 0 V), then bit k from T0 + k UI."""
    b = 2.0 * np.asarray(bits, dtype=float) - 1.0
    first_prev = -1.0 if start == "held" else 0.0
    prev = np.concatenate([[first_prev], b[:-1]])
    level = ((32 - post) * b - post * prev) / 32 * SWING
    v0 = (32 - 2 * post) / 32 * SWING * first_prev
    points = [(0.0, v0)]
    for k, v in enumerate(level):
        t = timegrid.at(T0 + k * UI)     # bit k from T0 + k UI, on the grid (no running sum)
        points += [(t, points[-1][1]), (t + EDGE, v)]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", required=True, type=Path)
    parser.add_argument("--segments", type=int, default=SEGMENTS, help="segments (default SEGMENTS)")
    parser.add_argument("--cw", type=int, default=CW, help="compared bits a segment (default CW)")
    args = parser.parse_args(argv)
    n_segments, cw = args.segments, args.cw
    if n_segments < 1 or cw < 1:
        parser.error(f"--segments {n_segments} --cw {cw}: each must be 1 or more")
    folder = args.workdir
    folder.mkdir(parents=True, exist_ok=True)
    post = presets.LONG_POST

    t, v = run(folder, "step", [(0.0, -SWING), (T0, -SWING), (T0 + EDGE, SWING)], 60e-9)
    s = (v - v[0]) / (v[-1] - v[0])
    t50 = t[np.argmax(s > 0.5)]
    print("step: still to come after the 50 % point: " + ", ".join(
        f"{100 * (1 - np.interp(t50 + n * UI, t, s)):.1f} % at {n} UI" for n in STEP_UI))

    bits = prbs.prbs7(REFERENCE_SKIP + n_segments * cw + 16)
    n_ref = REFERENCE_SKIP + n_segments * cw
    t, v = run(folder, "whole", source_levels(bits, post, "held"), T0 + (len(bits) + 14) * UI)
    whole = measure.compare_bits(t, v, bits[:n_ref], T0, UI, REFERENCE_SKIP)
    print(f"whole sequence ({REFERENCE_SKIP} bits skipped, {whole.bits_compared} compared): "
          f"{whole.eye_height_mv:.1f} mV, {whole.eye_width_ui:.3f} UI")
    for prefix in PREFIXES:
        for start in ("held", "idle"):
            segments = []
            for k in range(n_segments):
                first = REFERENCE_SKIP + k * cw - prefix
                sent = bits[first:first + prefix + cw + 16]
                ts, vs = run(folder, f"p{prefix}_{start}_{k}", source_levels(sent, post, start),
                             T0 + (len(sent) + 14) * UI)
                segments.append(measure.Segment(ts, vs, sent[:prefix + cw], T0, prefix))
            eye = measure.compare_segments(segments, UI)
            print(f"prefix {prefix} bits, start {start}: {n_segments} segments, {eye.bits_compared} "
                  f"bits: {eye.eye_height_mv:.1f} mV, {eye.eye_width_ui:.3f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
