#!/usr/bin/env python3
"""Plot of the comparator's inputs around the change of side in the replica bench's continuous
transient (benches/replica/continuous.py): inp - inn against the operating point of the decision
after the change, from the change (cmp_clk's fall, where tx_logic applies the new codes and
cal_pd) to that decision's edge two word clocks later; and the StrongARM's reset time after each
cmp_clk fall. Writes docs/plots/replica_settling.png (a generated file; this script makes it).

    .venv/bin/python benches/replica/plot_settling.py RUN_FOLDER [OUT.png]

RUN_FOLDER is a replica bench run's folder ($SIGNOFF_DIR: replica_result.json and
continuous/continuous.dat). Prints the reset times and the error at fractions of the window.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.replica import comparator as cmp  # noqa: E402
from benches.replica import continuous as cont  # noqa: E402
from txlane import wave  # noqa: E402

COLUMNS = ["v(cmp_clk)", "v(xrep.outm)", "v(xrep.outp)", "v(xrep.inp)", "v(xrep.inn)"]
RESET_FRACTION = 0.9      # both StrongARM outputs back above this fraction of vdd: reset


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "docs" / "plots" / "replica_settling.png"
    result_file, data = run / "replica_result.json", run / "continuous" / "continuous.dat"
    for f in (result_file, data):
        if not f.is_file():
            raise SystemExit(f"plot_settling: no {f}")
    res = json.loads(result_file.read_text())
    try:
        c = res["continuous"]
        decisions, ops, t0 = c["decisions"], c["ops"], c["t0_ns"]
        corner = res["corner"]
    except KeyError as error:
        raise SystemExit(f"plot_settling: {result_file} lacks {error}") from None
    w = wave.read_table(data, COLUMNS)
    t = w["time"]
    vdd = float(np.max(w["v(cmp_clk)"]))
    # Reset times: from each cmp_clk fall (pin through vdd/2) to both outputs above 0.9 vdd.
    clk = w["v(cmp_clk)"]
    falls = [cmp.first_crossing(t, -clk, -vdd / 2, d["edge_s"]) for d in decisions]
    resets = []
    for tf in falls:
        if tf is None:
            continue
        both = np.minimum(w["v(xrep.outm)"], w["v(xrep.outp)"])
        tr = cmp.first_crossing(t, both, RESET_FRACTION * vdd, tf)
        if tr is not None:
            resets.append((tr - tf) * 1e12)
    if len(resets) != len(decisions):
        raise SystemExit(f"plot_settling: {len(resets)} resets found for {len(decisions)} "
                         f"decisions")
    print(f"plot_settling: {corner}: StrongARM reset (both outputs above {RESET_FRACTION:g} vdd) "
          f"{min(resets):.0f} to {max(resets):.0f} ps after cmp_clk's fall")
    changes = [k for k in range(1, len(decisions))
               if decisions[k]["cal_pd"] != decisions[k - 1]["cal_pd"]]
    if not changes:
        raise SystemExit("plot_settling: the search has no change of side")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for k in changes:
        op = ops[k + 1]
        ref = op["v(xrep.inp)"] - op["v(xrep.inn)"]
        t_change = falls[k - 1]
        t_edge = decisions[k]["edge_s"]
        sel = (t >= t_change) & (t <= t_edge)
        err = (w["v(xrep.inp)"][sel] - w["v(xrep.inn)"][sel] - ref) * 1e3
        for ax in axes:
            ax.plot((t[sel] - t_change) * 1e9, err,
                    label=f"decision {k + 1} (cal_pd {decisions[k - 1]['cal_pd']} to "
                          f"{decisions[k]['cal_pd']})")
        at_edge = (np.interp(t_edge, t, w["v(xrep.inp)"]) - np.interp(t_edge, t, w["v(xrep.inn)"])
                   - ref) * 1e3
        print(f"plot_settling: {corner}: decision {k + 1}: {at_edge:+.3f} mV at its edge, "
              f"{(t_edge - t_change) * 1e9:.2f} ns after the change")
    for ax in axes:
        ax.axhline(0.0, color="k", lw=0.5)
        for lim in (-1.0, 1.0):
            ax.axhline(lim, color="r", lw=0.5, ls="--")
        ax.set_xlabel("time after the change of side (ns)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("inp - inn, minus operating point (mV)")
    axes[0].set_title("whole window", fontsize=8)
    axes[1].set_xlim(10.0, None)
    axes[1].set_ylim(-2.0, 1.0)
    axes[1].set_title("last half (dashed: +-1 mV)", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    fig.suptitle(f"tx_replica (schematic), change of side to the decision's edge, {corner}; "
                 f"replica bench, continuous transient", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_settling: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
