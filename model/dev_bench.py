#!/usr/bin/env python3
"""Trial bench `modeldev` (design only, no row): runs the model stage of model/bench.py at the
corner that the sign-off tool sets up, through its $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
$SIGNOFF_DIR, and prints the model.* figures and the stage's own checks as lines without '='.
--quick: the stage without the drift and million-bit runs (full = False)."""
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from txlane import spice  # noqa: E402


def main(argv):
    full = "--quick" not in argv
    corner = spice.corner_from_env()
    start = time.time()
    stage = bench.model_stage(corner, corner.folder / "model", full=full)
    codes = stage["codes"]
    print(f"modeldev: corner {corner.name}: codes pu {codes['pu']} pd {codes['pd']} (settled "
          f"{codes['settled']}), zout {codes['zout_pu_ohm']:.2f} / {codes['zout_pd_ohm']:.2f} ohm")
    print(f"modeldev: driver lookup: pad delay {stage['lookup']['d_pad'] * 1e12:.1f} ps, edge "
          f"delay spread {stage['lookup']['edge_delay_rms_ps']:.2f} ps rms; block check "
          f"{json.dumps(stage['block_check'])}")
    print(f"modeldev: noise {stage['noise_v_rms'] * 1e3:.4f} mV rms, jitter "
          f"{stage['jitter_s_rms'] * 1e12:.2f} ps rms; wall {time.time() - start:.0f} s")
    if full:
        for name, value in stage["figures"].items():
            print(f"modeldev: {name} {value}")
        for name, run in stage["runs"].items():
            print(f"modeldev: run {name}: {json.dumps(run, default=float)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # every failure exits non-zero with its reason
        print(f"modeldev: FAILED: {type(error).__name__}: {error}", file=sys.stderr)
        raise
