#!/usr/bin/env python3
"""The near-end window figures of a finished lane bench run, as the data-path bench gives them.

Usage: lane_windows.py RUN_FOLDER
  RUN_FOLDER is the lane bench's folder of one corner (for `signoff sim signoff/tx.toml lane
  --corner ss`: build/signoff/tx.sim.lane/spec/lane/ss), holding segment<k>/lane.sp and
  segment<k>/lane.dat of each segment and lane_result.json.

For each segment it reads the words that its deck sends (the PWL sources vd0..vd15 give words 1
onwards at their change times; word 0, held in the launch flops by .ic, is not read and its bits
are set to those of word 1, which only the skipped bits carry), the near-end differential
v(txp) - v(txn), and ties each zero crossing to the bit boundary it carries (the data-path bench's
tie_to_bits: the latency and polarity under which the most crossings are transitions of the sent
bits). Over the bits that the lane bench compares (from lane_result.json's skipped bits on) it
prints, over all segments together, the data-path bench's near_diff figures: dcd (mean delay of
rising bits less that of falling ones) and, per quarter-rate window i (bit n with n mod 4 = i),
the mean, rms, rms_rf and dcd, in ps (datapath_bench.edge_stats).
Exit status: 0 when every segment was read and tied, 1 on a missing or garbled file.
Run on the lane bench's run at ss with the 3 Gb/s path's blocks extracted (its figures are in
docs/datasheet.md); no pytest case.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import datapath_bench as dp  # noqa: E402
from txlane import prbs, wave  # noqa: E402

UI = 1 / 3e9
T0 = 1.0e-9
T_WORD = 16 * UI
PWL = re.compile(r"^vd(\d+) sd\d+ 0 pwl\((.*)\)\s*$")


def deck_words(deck):
    """Words 1.. of a segment deck, from its 16 PWL sources (level 1 = vdd, at each change)."""
    points = {}
    for line in Path(deck).read_text().splitlines():
        m = PWL.match(line)
        if m:
            v = [float(x) for x in m[2].split()]
            points[int(m[1])] = (np.array(v[0::2]), np.array(v[1::2]))
    if sorted(points) != list(range(16)):
        raise ValueError(f"{deck}: not the 16 word sources vd0..vd15")
    t, _ = points[0]
    vdd = max(max(p[1]) for p in points.values())
    n_words = int(round((t[-1] - T0) / T_WORD)) + 1 if len(t) > 1 else 1
    times = [0.0] + [T0 + n * T_WORD + 50e-12 for n in range(1, n_words)]
    words = []
    for tc in times:
        w = 0
        for j in range(16):
            tj, vj = points[j]
            if np.interp(tc, tj, vj) > vdd / 2:
                w |= 1 << j
        words.append(w)
    return words


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 1
    folder = Path(argv[0])
    try:
        result = json.loads((folder / "lane_result.json").read_text())
        segments = result["segments"]
        all_n, all_up, all_d = [], [], []
        for k, seg in enumerate(segments):
            sdir = folder / f"segment{k}"
            words = deck_words(sdir / "lane.sp")
            words = [words[0]] + words           # word 1 stands in for word 0 (skipped bits only)
            bits = prbs.bits_from_words16(words).astype(int)
            table = wave.read_table(sdir / "lane.dat", ["v(txp)", "v(txn)"])
            near = table["v(txp)"] - table["v(txn)"]
            tc, dirs = dp.crossings(table["time"], near, 0.0)
            skip = int(seg["skipped_bits"])
            n, up, delay, glitches, lat, pol = dp.tie_to_bits(tc, dirs, bits, T0, UI, skip)
            stop = int(seg["compared_bits"][1])
            keep = n < stop
            print(f"segment{k}: {keep.sum()} crossings tied (bits {skip}..{stop - 1}), latency {lat} UI, "
                  f"polarity {pol}, {glitches} untied")
            all_n.append(n[keep])
            all_up.append(up[keep])
            all_d.append(delay[keep])
    except (OSError, KeyError, ValueError, json.JSONDecodeError, wave.WaveformError) as err:
        print(f"lane_windows: {err}", file=sys.stderr)
        return 1
    F = dp.edge_stats("near_diff", np.concatenate(all_n), np.concatenate(all_up),
                      np.concatenate(all_d), False)
    for key, value in F.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
