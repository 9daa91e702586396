#!/usr/bin/env python3
"""The model's driver transient (model/drivertran.py): its time step chosen by a convergence check.

The block transient that gives the model its pad waveforms (clock buffers, both tx_mux4to1, both
tx_predrv and both tx_sst_half into the long channel's ends) must give the figures of a run that
the error control no longer changes, by the same rule as the lane deck (docs/convergence.md): the
far-end differential v(rxp) - v(rxn) at the eye centres within FAR_TOL_MV of a run at TMAX 2.5 ps
and reltol 1e-4.

The check takes part 0 of a finished model stage at tt (the folder model/tran/part0 of a
`signoff sim signoff/tx.toml model --corner tt --out RUN` run, which holds the deck that the stage
ran, its start-up file and its record) and reruns that very deck, in folders of its own under
--out, with only its .tran step and its .options reltol changed: once as the reference and once
for each candidate, one ngspice thread each, side by side. Then, for each candidate: the far end at
the eye centre of every UI from EYE_FROM_S on (the centre is the phase of the UI, in 64 steps,
where the reference's smallest |far end| over those UIs is largest), the largest and rms
difference from the reference's, and the largest over the whole record from EYE_FROM_S on, edges
included. A candidate passes when its largest difference at the eye centres is within FAR_TOL_MV.

Usage: drivertran_convergence.py --part STAGE/model/tran/part0 --out FOLDER [--candidate
TMAX_PS[:RELTOL] ...]; the default candidate is model/drivertran.py's own TMAX and RELTOL.
Exit status: 0 when every candidate passes, 1 when one does not, 2 when a run failed or a record
is missing, truncated or garbled.
"""
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import drivertran  # noqa: E402
from txlane import spice, wave  # noqa: E402

REF = (2.5, 1e-4)
FAR_TOL_MV = 1.0
EYE_FROM_S = 5e-9        # after the channel's 3.3 ns delay and the first bits' settling
UI = drivertran.UI
_TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.M)
_OPTIONS = re.compile(r"^\.options klu\b.*$", re.M)


def deck_with(text, tmax_ps, reltol):
    """The deck's text with its largest step and, if given, its own reltol; ValueError if the
    deck lacks the .tran or .options line that drivertran.py writes."""
    if not _TRAN.search(text) or not _OPTIONS.search(text):
        raise ValueError("the deck has no '.tran STEP STOP 0 TMAX' or '.options klu' line of "
                         "model/drivertran.py")
    text = _TRAN.sub(lambda m: f".tran {m.group(1)} {m.group(2)} 0 {tmax_ps * 1e-12:.6g}", text)
    options = ".options klu" + (f" reltol={reltol:g}" if reltol is not None else "")
    return _OPTIONS.sub(options, text)


def run_one(part, out, tmax_ps, reltol):
    name = f"tmax{tmax_ps:g}ps_reltol" + ("header" if reltol is None else f"{reltol:g}")
    folder = Path(out) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(part) / ".spiceinit", folder / ".spiceinit")
    (folder / "tran.sp").write_text(deck_with((Path(part) / "tran.sp").read_text(), tmax_ps, reltol))
    log = spice.run(folder / "tran.sp", folder)
    points, seconds = log_figures(log)
    return name, folder, points, seconds


# ngspice 45's `rusage all` lines (it writes "timepoints"; an earlier pattern here read
# "time-points" and found nothing, so the runs printed "None time points")
_POINTS = re.compile(r"Transient time-?points\s*=\s*(\d+)")
_SECONDS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def log_figures(log):
    """(time points, seconds of analysis) of an ngspice log; None where the log lacks one."""
    points, seconds = _POINTS.search(log), _SECONDS.search(log)
    return int(points.group(1)) if points else None, float(seconds.group(1)) if seconds else None


def far_and_pads(folder):
    table = wave.read_table(Path(folder) / "tran.dat", drivertran.COLUMNS)
    t = np.asarray(table["time"], float)
    return t, np.asarray(table["v(rxp)"]) - np.asarray(table["v(rxn)"])


def compare(ref_folder, cand_folder):
    """(largest, rms at the eye centres, largest over the record), in mV."""
    tr, fr = far_and_pads(ref_folder)
    tc, fc = far_and_pads(cand_folder)
    stop = min(tr[-1], tc[-1]) - UI
    if stop <= EYE_FROM_S + 8 * UI:
        raise ValueError("the records are too short to compare")
    grid = EYE_FROM_S + np.arange(int((stop - EYE_FROM_S) / (UI / 64))) * (UI / 64)
    phase = np.arange(grid.size) % 64
    ref = np.interp(grid, tr, fr)
    centre = int(np.argmax([np.min(np.abs(ref[phase == k])) for k in range(64)]))
    diff = np.interp(grid, tc, fc) - ref
    at = np.abs(diff[phase == centre])
    return 1e3 * at.max(), 1e3 * np.sqrt(np.mean(at ** 2)), 1e3 * np.abs(diff).max()


def parse_setting(text):
    tmax, _, reltol = text.partition(":")
    return float(tmax), (float(reltol) if reltol else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--part", required=True, help="a finished stage's model/tran/part0 folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--candidate", action="append", default=[], metavar="TMAX_PS[:RELTOL]")
    args = parser.parse_args(argv)
    part = Path(args.part)
    for name in ("tran.sp", ".spiceinit"):
        if not (part / name).is_file():
            print(f"drivertran_convergence: {part / name} is missing", file=sys.stderr)
            return 2
    candidates = [parse_setting(c) for c in args.candidate] or [(drivertran.TMAX * 1e12, drivertran.RELTOL)]
    try:
        with ThreadPoolExecutor(max_workers=1 + len(candidates)) as pool:
            runs = list(pool.map(lambda s: run_one(part, args.out, *s), [REF, *candidates]))
        (ref_name, ref_folder, ref_points, ref_s), rest = runs[0], runs[1:]
        print(f"reference {ref_name}: {ref_points} time points, {ref_s} s of analysis")
        status = 0
        for name, folder, points, seconds in rest:
            largest, rms, record = compare(ref_folder, folder)
            ok = largest <= FAR_TOL_MV
            status = status or (0 if ok else 1)
            print(f"{name}: {points} time points, {seconds} s of analysis; far end at the eye centres "
                  f"largest {largest:.3f} mV, rms {rms:.3f} mV; over the record {record:.3f} mV: "
                  + ("passes" if ok else f"FAILS (more than {FAR_TOL_MV} mV)"))
        return status
    except (spice.BenchError, wave.WaveformError, ValueError, OSError) as error:
        print(f"drivertran_convergence: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
