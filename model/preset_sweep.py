"""The de-emphasis preset sweep on the model: for each post setting 0..15, the far-end eye of a
long PRBS31 sequence through each channel (noise and jitter zero), from a finished model stage.

    python -m model.preset_sweep STAGE_FOLDER CORNER [--bits N] [--channel long|short|both]

STAGE_FOLDER: the model folder of a `signoff sim signoff/tx.toml modeldev --corner CORNER` run
(build/signoff/tx.sim.modeldev/spec/modeldev/CORNER/model), whose DC tables, power-up codes and
block transient the sweep reuses (model/bench.py load_stage). Prints one line a setting and
channel: setting, de-emphasis (nominal, dB), eye height (mV), eye width (UI), noiseless errors.
"""
import argparse
import sys
import time

import numpy as np

from model import bench, link
from txlane import presets, prbs
from txlane.spice import BenchError

CORNERS = {"tt": (1.8, 27.0), "ss": (1.71, 100.0), "ff": (1.89, 0.0)}


def sweep(stage, channel_name, settings, n_bits):
    """[(k, height_mv, width_ui, errors)] of PRBS31 (n_bits after bench.LINK_SKIP) at each k."""
    bits = prbs.prbs31(bench.LINK_SKIP + n_bits + 64).astype(np.int64)
    out = []
    for k in settings:
        _, far = bench.far_waveform(stage, bits, channel_name, k)
        eye = link.eye(far, bits, bench.S, bench.LINK_SKIP, bench.LINK_SKIP + n_bits)
        out.append((k, eye["height_v"] * 1e3, eye["width_ui"], eye["errors"]))
    return out


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--bits", type=int, default=bench.MILLION)
    parser.add_argument("--channel", choices=("long", "short", "both"), default="both")
    args = parser.parse_args(argv)
    vdd, temp = CORNERS[args.corner]
    start = time.time()
    stage = bench.load_stage(args.folder, args.corner, vdd, temp)
    print(f"preset sweep: corner {args.corner}, codes {stage['codes_pair']}, PRBS31, "
          f"{args.bits} bits after {bench.LINK_SKIP}, noise and jitter zero")
    for name in (("long", "short") if args.channel == "both" else (args.channel,)):
        for k, h, w, e in sweep(stage, name, range(16), args.bits):
            print(f"{name} {k:2d} {presets.deemphasis_db(k):5.2f} dB  {h:8.1f} mV  {w:.4f} UI  "
                  f"{e} errors")
    print(f"preset sweep: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, link.LinkError, ValueError, RuntimeError) as error:
        print(f"preset sweep: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
