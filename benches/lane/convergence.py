#!/usr/bin/env python3
"""The lane deck's convergence check: one segment at tt against a converged run (make convergence).

The lane bench's transient (benches/lane/lane.py: TMAX, the largest step, and RELTOL, the deck's
own reltol or the sign-off header's) must give the figures of a run that the error control no
longer changes. This check runs the lane bench through `signoff sim signoff/tx.toml lane --corner
tt`, each run in its own folder (--out OUT/NAME) and with one segment (LANE_SEGMENTS=1, segment 0
of the sign-off plan: 171.5 UI, 128 compared bits; in docs/convergence.md's table, taken on the
plan of four segments, segment 0 was 107.5 UI and 64 bits), once as the reference (TMAX REF_TMAX_PS,
reltol REF_RELTOL) and once for each candidate (default: the lane deck's own TMAX and RELTOL),
side by side, one ngspice thread each. The runs' model stages find the same codes and words (the
check refuses runs whose decks differ in anything but the step and the tolerance).

Then, for each candidate against the reference: the far-end differential v(rxp) - v(rxn) and the
pads' v(txp) - v(txn) sampled at the eye centre of every compared bit (the time T0 + (k +
latency + phase) UI of bit k, with the latency and best phase that the lane bench's measure,
txlane.measure.compare_segments, finds on the reference's record for the bits that its deck sends:
the same times for every run), and the largest difference of each from the reference's; beside them the
largest difference of the far end over the whole compared record (edges included). A candidate
passes when its far-end figure is within FAR_TOL_MV. Printed with each run's analysis CPU seconds
and time points (ngspice's rusage lines) and its largest resident memory (ngspice's "Maximum
ngspice program size", as the log gives it).

Usage: convergence.py run --out FOLDER [--candidate TMAX_PS[:RELTOL] ...] [--reference TMAX_PS:RELTOL]
       convergence.py compare REFERENCE_RUN CANDIDATE_RUN ... (folders that `run` made)
Exit status: 0 when every candidate passes, 1 when one does not, 2 when a run failed or a record
is missing, truncated or garbled (signoff sim itself exits non-zero on a one-segment run: the lane
rows ask for 254 bits; the check judges the run by its record and lane_result.json).
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.lane import lane  # noqa: E402
from txlane import measure, prbs, wave  # noqa: E402

REF_TMAX_PS = 2.5
REF_RELTOL = 1e-4
FAR_TOL_MV = 1.0
CORNER = "tt"
RUN_FOLDER = Path("spec", "lane", CORNER)   # the bench's folder under signoff sim's --out


class CheckError(RuntimeError):
    """A run that failed or a record that cannot be read."""


def setting_name(tmax_ps, reltol):
    return f"tmax{tmax_ps:g}ps_reltol" + ("header" if reltol is None else f"{reltol:g}")


def parse_setting(text, need_reltol=False):
    """'TMAX_PS[:RELTOL]' -> (tmax_ps, reltol or None: the sign-off header's)."""
    head, _, tail = text.partition(":")
    try:
        tmax_ps = float(head)
        reltol = float(tail) if tail else None
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: not TMAX_PS[:RELTOL]") from None
    if not tmax_ps >= 0.1 or (reltol is not None and not reltol > 0) or (need_reltol and reltol is None):
        raise argparse.ArgumentTypeError(f"{text!r}: a step of 0.1 ps or more and a positive reltol")
    return tmax_ps, reltol


def run_one(out, tmax_ps, reltol):
    """signoff sim of the lane bench at tt, one segment, into out; returns out. CheckError when the
    run left no lane_result.json (the bench did not finish)."""
    env = dict(os.environ, LANE_SEGMENTS="1", LANE_TMAX_PS=f"{tmax_ps:g}", LANE_JOBS="1")
    env.pop("LANE_RELTOL", None)
    if reltol is not None:
        env["LANE_RELTOL"] = f"{reltol:g}"
    out.parent.mkdir(parents=True, exist_ok=True)
    argv = ["signoff", "sim", "signoff/tx.toml", "lane", "--corner", CORNER, "-j", "1", "--out", str(out)]
    with open(out.with_suffix(".log"), "w") as log:
        done = subprocess.run(argv, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if not (out / RUN_FOLDER / "lane_result.json").is_file():
        raise CheckError(f"{' '.join(argv)} (exit {done.returncode}) left no lane_result.json; see "
                         f"{out.with_suffix('.log')}")
    return out


_RUSAGE = {"cpu_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
           "points": r"Transient timepoints\s*=\s*([0-9]+)",
           "accepted": r"Accepted timepoints\s*=\s*([0-9]+)",
           "rejected": r"Rejected timepoints\s*=\s*([0-9]+)"}
_SIZE = re.compile(r"Maximum ngspice program size\s*=\s*([0-9.]+)\s*([kMG]i?B)")
_UNIT = {"kB": 1e-6, "kiB": 1024 / 1e9, "MB": 1e-3, "MiB": 1024 ** 2 / 1e9, "GB": 1.0, "GiB": 1024 ** 3 / 1e9}


def read_run(run):
    """One run's record: the deck, its settings, its result and table, and its log's figures."""
    folder = Path(run) / RUN_FOLDER
    seg = folder / "segment0"
    for path in (folder / "lane_result.json", seg / "lane.sp", seg / "lane.log", seg / "lane.dat"):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    result = json.loads((folder / "lane_result.json").read_text())
    deck = (seg / "lane.sp").read_text()
    log = (seg / "lane.log").read_text(errors="replace")
    tran = re.search(r"^\.tran \S+ (\S+) 0 (\S+)$", deck, re.M)
    options = re.search(r"^\.options klu(?: reltol=(\S+))?$", deck, re.M)
    if not tran or not options:
        raise CheckError(f"{seg / 'lane.sp'}: no .tran or .options line of the lane deck")
    tstop = float(tran.group(1))
    figures = {}
    for key, pattern in _RUSAGE.items():
        match = re.search(pattern, log)
        if key in ("cpu_s", "points") and not match:
            raise CheckError(f"{seg / 'lane.log'}: no '{pattern}' line (rusage all)")
        figures[key] = float(match.group(1)) if match else None
    size = _SIZE.search(log)
    figures["size_gb"] = float(size.group(1)) * _UNIT[size.group(2)] if size else None
    table = wave.read_table(seg / "lane.dat", ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)"], t_stop=tstop)
    comparable = [line for line in deck.splitlines()
                  if not line.startswith((".tran", ".options", "*", ".include"))]
    return {"run": str(run), "tmax_s": float(tran.group(2)), "bits": deck_bits(deck),
            "reltol": float(options.group(1)) if options.group(1) else None,
            "result": result, "comparable": comparable, "table": table, **figures}


_FLOP_Q = re.compile(r"v\(xfd(\d+)\.a_891_413#\)=(\S+)")
_WORD_PWL = re.compile(r"^vd(\d+) sd\d+ 0 pwl\((.*)\)$", re.M)


def deck_bits(deck):
    """The bits that a lane deck sends, d0 first: word 0 from the flops' .ic (their Q node), words
    1.. from the levels of the flops' D sources (txlane/prbs.py order). CheckError if the deck
    does not hold all 16 of each."""
    q = {int(j): value != "0" for j, value in _FLOP_Q.findall(deck)}
    pwl = {int(j): [float(x) for x in body.split()] for j, body in _WORD_PWL.findall(deck)}
    if sorted(q) != list(range(16)) or sorted(pwl) != list(range(16)):
        raise CheckError("the deck lacks the 16 launch flops' .ic or D sources")
    # each D source: the level at 0, then two points (hold, new level) per later word
    levels = {j: [v[1]] + v[5::4] for j, v in pwl.items()}
    n_words = {len(x) for x in levels.values()}
    if len(n_words) != 1:
        raise CheckError("the D sources of the deck hold different numbers of words")
    vdd = max(max(x) for x in levels.values())
    words = [sum(1 << j for j in range(16) if q[j])]
    words += [sum(1 << j for j in range(16) if levels[j][n] > vdd / 2) for n in range(n_words.pop())]
    return prbs.bits_from_words16(words).astype(int)


def eye_centre(table, bits, result, p, n):
    """(latency_ui, best phase_ui) of the record's p - n as the lane bench measures it
    (txlane.measure.compare_segments over the prefix and compared bits)."""
    (first, stop), = [s["compared_bits"] for s in result["segments"]]
    seg = measure.Segment(table["time"], table[p] - table[n], bits[:stop], lane.T0, first)
    eye = measure.compare_segments([seg], lane.UI)
    return eye.latency_ui, eye.best_phase_ui


def compare(ref, cand):
    """The candidate's largest differences from the reference (mV) at the eye centres."""
    if ref["comparable"] != cand["comparable"]:
        raise CheckError(f"{cand['run']}: its deck differs from the reference's in more than the step "
                         "and the tolerance (other codes, words or circuit)")
    (first, stop), = [s["compared_bits"] for s in ref["result"]["segments"]]
    bits = np.arange(first, stop)
    out = {}
    for name, (p, n) in (("far", ("v(rxp)", "v(rxn)")), ("pads", ("v(txp)", "v(txn)"))):
        t_r, v_r = ref["table"]["time"], ref["table"][p] - ref["table"][n]
        t_c, v_c = cand["table"]["time"], cand["table"][p] - cand["table"][n]

        latency, phase = eye_centre(ref["table"], ref["bits"], ref["result"], p, n)
        times = lane.T0 + (bits + latency + phase) * lane.UI
        diff = np.interp(times, t_c, v_c) - np.interp(times, t_r, v_r)
        out[name] = {"latency_ui": latency, "phase_ui": phase,
                     "max_mv": 1e3 * float(np.max(np.abs(diff))),
                     "rms_mv": 1e3 * float(np.sqrt(np.mean(diff ** 2)))}
        # the whole record from the first compared bit's centre on, edges included
        grid = np.linspace(times[0] - 0.5 * lane.UI, times[-1] + 0.5 * lane.UI, 64 * len(bits))
        whole = np.interp(grid, t_c, v_c) - np.interp(grid, t_r, v_r)
        out[name]["max_record_mv"] = 1e3 * float(np.max(np.abs(whole)))
    return out


def describe(run):
    reltol = "header (1e-3)" if run["reltol"] is None else f"{run['reltol']:g}"
    size = "n/a" if run["size_gb"] is None else f"{run['size_gb']:.2f}"
    return (f"TMAX {run['tmax_s'] * 1e12:g} ps, reltol {reltol}: {run['cpu_s']:.0f} CPU s of analysis, "
            f"{run['points']:.0f} time points, largest program size {size} GB ({run['run']})")


def report(ref_run, cand_runs):
    ref = read_run(ref_run)
    print(f"reference: {describe(ref)}")
    codes = ref["result"]["codes"]
    print(f"codes pu {codes['pu']} pd {codes['pd']}, segment 0 of the sign-off plan, "
          f"bits {ref['result']['segments'][0]['compared_bits']} compared")
    passed = True
    for run in cand_runs:
        cand = read_run(run)
        figures = compare(ref, cand)
        far, pads = figures["far"], figures["pads"]
        ok = far["max_mv"] <= FAR_TOL_MV
        passed &= ok
        print(f"candidate: {describe(cand)}")
        print(f"  far end at the eye centres (latency {far['latency_ui']} UI, phase {far['phase_ui']:.3f} UI): "
              f"largest difference {far['max_mv']:.3f} mV, rms {far['rms_mv']:.3f} mV; over the record "
              f"{far['max_record_mv']:.2f} mV")
        print(f"  pads at the eye centres (latency {pads['latency_ui']} UI, phase {pads['phase_ui']:.3f} UI): "
              f"largest difference {pads['max_mv']:.3f} mV, rms {pads['rms_mv']:.3f} mV; over the record "
              f"{pads['max_record_mv']:.2f} mV")
        print(f"  {'within' if ok else 'NOT within'} {FAR_TOL_MV:g} mV at the far end's eye centres; "
              f"{cand['cpu_s'] / ref['cpu_s']:.2f} of the reference's CPU seconds, "
              f"{cand['cpu_s'] / len(range(*ref['result']['segments'][0]['compared_bits'])):.2f} CPU s "
              f"a compared bit")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    go = sub.add_parser("run", help="run the reference and the candidates, then compare")
    go.add_argument("--out", required=True, type=Path, help="a folder for the runs (emptied per run)")
    go.add_argument("--reference", type=lambda t: parse_setting(t, True), default=(REF_TMAX_PS, REF_RELTOL))
    go.add_argument("--candidate", type=parse_setting, action="append",
                    help="TMAX_PS[:RELTOL] (default: the lane deck's own TMAX and RELTOL)")
    cmp_ = sub.add_parser("compare", help="compare runs that `run` made")
    cmp_.add_argument("reference", type=Path)
    cmp_.add_argument("candidates", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.what == "compare":
            return report(args.reference, args.candidates)
        candidates = args.candidate or [(lane.TMAX * 1e12, lane.RELTOL)]
        settings = [args.reference] + candidates
        runs = [args.out.resolve() / setting_name(*s) for s in settings]
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            done = list(pool.map(lambda item: run_one(item[0], *item[1]), zip(runs, settings)))
        return report(done[0], done[1:])
    except (CheckError, wave.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"convergence: FAILED: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
