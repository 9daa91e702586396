#!/usr/bin/env python3
"""Trial bench `modeldev` (design only, not a sign-off bench): keeps a copy of the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST under $MODEL_DEV_DIR/<corner>/ for the model's block
simulations while they are developed, then runs model/bench.py's block stage if asked."""
import os
import shutil
import sys
from pathlib import Path


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    out = Path(os.environ.get("MODEL_DEV_DIR", "/work/runs/model/hdr")) / corner
    out.mkdir(parents=True, exist_ok=True)
    for key, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "netlist.spice")):
        src = Path(os.environ[key])
        if not src.is_file():
            print(f"modeldev: {key} = {src} does not exist", file=sys.stderr)
            return 1
        shutil.copy(src, out / name)
    for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        print(f"modeldev: {key} {os.environ.get(key)}")
    print(f"modeldev: copied header and netlist to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
