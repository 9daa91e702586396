#!/usr/bin/env python3
"""Two finished model-bench runs side by side: their DC tables, codes, lookup and model figures.

Usage: compare_model_stages.py BEFORE AFTER [--corner tt]

BEFORE and AFTER are the --out folders of two `signoff sim signoff/tx.toml model --corner CORNER
--out FOLDER` runs (for example at two commits). Nothing is simulated: every figure is computed
from what the two runs wrote (the DC tables with their drift conditions, the power-up run, the
driver transient's record(s), the channels' AC and step outputs). A run's driver transient may be
in 1, 2 or 4 parts (model/drivertran.py part_bits); each run is read with its own count of parts.

Printed: the largest absolute and relative difference of every entry of the two runs' DC tables
(dc/tables_drift.json), the codes and whether tx_logic's words are the same, the segment lookup's
level, pad delay, edge-delay spread and window timings, the rms and largest difference of the two
lookups' segments, (when one run has the one deck and the other parts) each part's pads against
the one deck's on the segments that the lookup reads, each run's block check, the model's eye (noise and jitter zero) on the lane
bench's bits (its four segments of tx_logic's PRBS7 words, long channel, long preset) and on the
short bench's bits (short channel, short preset) as those benches measure it, and the model
bench's figures (model_stage.json). Exit status 2 when a run folder lacks a file or holds a
garbled one.
"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, channel, dctables, drivertran, link  # noqa: E402
from txlane import measure, prbs, presets, wave  # noqa: E402


class CompareError(RuntimeError):
    """A run folder that cannot be compared."""


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_stage(run, corner):
    """(stage for the model's waveforms, the transient's parts, the power-up result, folder)."""
    work = Path(run) / "spec" / "model" / corner / "model"
    if not work.is_dir():
        raise CompareError(f"{work}: no model stage of corner {corner} in {run}")
    tables = dctables.load(work / "dc" / "tables_drift.json")
    tran = work / "tran"
    found = sorted(p.name for p in tran.glob("part*") if (p / "tran.dat").is_file())
    count = len(found)
    if count not in (1, 2, 4) or found != [f"part{j}" for j in range(count)]:
        raise CompareError(f"{tran}: driver transient parts {found}, not part0 .. part(n-1) for n = 1, 2 or 4")
    parts = []
    for j, (bits, first, stop) in enumerate(drivertran.pattern_parts(count)):
        record = wave.read_table(tran / f"part{j}" / "tran.dat", drivertran.COLUMNS)
        parts.append((record, bits, first, stop))
    result_path = work / "cal_powerup" / "calloop_result.json"
    if not result_path.is_file():
        raise CompareError(f"{result_path}: no power-up run")
    result = json.loads(result_path.read_text())
    chans = {}
    for name in ("long", "short"):
        folder = work / f"channel_{name}"
        chans[name] = channel.response(channel._read(folder / "dc.dat", 5, "operating point", min_rows=1),
                                       channel._read(folder / "ac.dat", 5, "AC"),
                                       channel._read(folder / "step.dat", 2, "step"))
    small = tables["smallsignal"]
    z_s = np.interp(chans["long"]["f"], small["f"],
                    np.asarray(small["zs_diff_re"]) + 1j * np.asarray(small["zs_diff_im"]))
    vdd, temp = (float(x) for x in tables["conditions"]["corner"])
    stage = {"corner": corner, "vdd": vdd, "temp": temp, "codes_pair": bench.held_codes(result),
             "tables": tables, "replica": dctables.model_of(tables), "lookup": bench.lookup_of(parts),
             "channels": {n: {"r_dc": r["r_dc"]} for n, r in chans.items()},
             "kernels": {n: bench.channel_kernel(r, z_s, chans["long"]) for n, r in chans.items()},
             "noise_v_rms": small["noise_v_rms_diff"]}
    return stage, parts, result, work


def table_differences(a, b, path=""):
    """[(path, largest absolute, largest relative difference)] over every numeric entry."""
    if isinstance(a, dict):
        if not isinstance(b, dict) or set(a) != set(b):
            raise CompareError(f"tables differ in their entries at {path or '/'}")
        out = []
        for key in a:
            out += table_differences(a[key], b[key], f"{path}/{key}")
        return out
    x, y = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if x.shape != y.shape:
        raise CompareError(f"tables differ in shape at {path}: {x.shape} and {y.shape}")
    if x.size == 0:
        return [(path, 0.0, 0.0)]
    d = np.abs(x - y)
    return [(path, float(d.max()), float((d / np.maximum(np.abs(x), 1e-30)).max()))]


def parts_against_one_deck(parts, one):
    """Each part of a run in parts (record, bits, first, stop) against a run's one deck `one` (the
    whole pattern, pattern_bits()) on the segments that the lookup reads (bits first .. stop of
    the part, and one UI more), on a grid of UI / 64: [(part, first and stop bit in the one deck,
    pads rms and largest difference in mV)]. Bit k of part j is bit k + shift of the one deck,
    shift a multiple of 4 (the same window)."""
    record_1, bits_1, first_1, _ = one
    t1 = np.asarray(record_1["time"], float)
    v1 = np.asarray(record_1["v(txp)"]) - np.asarray(record_1["v(txn)"])
    ui = drivertran.UI
    per = drivertran.REPEATS // len(parts) * len(drivertran.CYCLE)
    out = []
    for j, (record, bits, first, stop) in enumerate(parts):
        shift = first_1 + j * per - first
        if shift % 4 or not np.array_equal(bits[first:stop], bits_1[first + shift:stop + shift]):
            raise CompareError(f"part {j}'s pattern is not the one deck's bits {first + shift} .. {stop + shift}")
        t = np.asarray(record["time"], float)
        v = np.asarray(record["v(txp)"]) - np.asarray(record["v(txn)"])
        grid = drivertran.T0 + np.arange(first * ui, (stop + 1) * ui, ui / 64)
        diff = (np.interp(grid, t, v) - np.interp(grid + shift * ui, t1, v1)) * 1e3
        out.append((j, first + shift, stop + shift, float(np.sqrt(np.mean(diff ** 2))), float(np.abs(diff).max())))
    return out


def lane_eye(stage, words, lane):
    pw, cw = lane.PREFIX_WORDS, lane.SEGMENT_WORDS
    plan = lane.plan_segments(lane.SEGMENTS, cw, pw)
    skip, n_end = 16 * pw, 16 * (pw + cw)
    segments = []
    for first, stop in plan:
        bits = prbs.bits_from_words16(words[first:stop]).astype(int)
        t, v = lane.stage_waveform(stage, bits, presets.LONG_POST)
        segments.append(measure.Segment(t, v, bits[:n_end], lane.T0, skip))
    return measure.compare_segments(segments, lane.UI)


def short_eye(stage, short):
    bits = short.sent_bits()
    t, v = bench.model_waveform(stage, bits, short.CHANNEL, presets.SHORT_POST, short.T_FIRST, noise=False)
    return short.eye_of(np.asarray(t, float), np.asarray(v, float), bits, "model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        runs = [read_stage(run, args.corner) for run in (args.before, args.after)]
        (sa, pa, ra, wa), (sb, pb, rb, wb) = runs
        diffs = table_differences(json.loads((wa / "dc" / "tables_drift.json").read_text()),
                                  json.loads((wb / "dc" / "tables_drift.json").read_text()))
        worst = max(diffs, key=lambda x: x[2])
        print(f"DC tables: {len(diffs)} entries; largest relative difference {worst[2]:.3g} "
              f"({worst[0]}, absolute {worst[1]:.3g}); largest absolute difference "
              f"{max(d[1] for d in diffs):.3g}")
        print(f"codes pu / pd: {sa['codes_pair']} and {sb['codes_pair']}; tx_logic's words "
              + ("the same" if ra["words"] == rb["words"] else "DIFFERENT"))
        print(f"driver transient parts: {len(pa)} and {len(pb)}")
        la, lb = sa["lookup"], sb["lookup"]
        print(f"lookup level {la['level']:.5f} and {lb['level']:.5f}; pad delay {la['d_pad'] * 1e12:.3f} "
              f"and {lb['d_pad'] * 1e12:.3f} ps; edge-delay spread {la['edge_delay_rms_ps']:.3f} and "
              f"{lb['edge_delay_rms_ps']:.3f} ps rms")
        for key in la["timing_ps"]:
            print(f"  window timing {key}: {la['timing_ps'][key]:.3f} and {lb['timing_ps'][key]:.3f} ps")
        seg = (np.asarray(la["seg"]) - np.asarray(lb["seg"])) * 1e3
        print(f"lookup segments: {np.sqrt(np.mean(seg ** 2)):.3f} mV rms apart, {np.abs(seg).max():.3f} mV at most")
        if len(pa) != len(pb) and 1 in (len(pa), len(pb)):
            many, one = (pa, pb[0]) if len(pb) == 1 else (pb, pa[0])
            for j, lo, hi, rms, top in parts_against_one_deck(many, one):
                print(f"pads of part {j} against the one deck's bits {lo} .. {hi}: {rms:.3f} mV rms, "
                      f"{top:.3f} mV at most")
        for name, stage, parts in (("before", sa, pa), ("after", sb, pb)):
            check = bench.block_check(stage, parts)
            print(f"block check ({name}): far end {check['far_rms_mv']:.2f} mV rms, {check['far_max_mv']:.2f} mV at most")
        lane = _module("lane_bench", ROOT / "benches" / "lane" / "lane.py")
        short = _module("short_bench", ROOT / "benches" / "short" / "short.py")
        words = [int(w) for w in ra["words"]]
        for name, stage in (("before", sa), ("after", sb)):
            eye = lane_eye(stage, words, lane)
            print(f"model on the lane bench's bits ({name}): eye {eye.eye_height_mv:.2f} mV, "
                  f"{eye.eye_width_ui:.4f} UI, {eye.bit_errors} errors")
        for name, stage in (("before", sa), ("after", sb)):
            eye = short_eye(stage, short)
            print(f"model on the short bench's bits ({name}): eye {eye.eye_height_mv:.2f} mV, "
                  f"{eye.eye_width_ui:.4f} UI, {eye.bit_errors} errors")
        fa = json.loads((wa / "model_stage.json").read_text()).get("figures")
        fb = json.loads((wb / "model_stage.json").read_text()).get("figures")
        if fa is None or fb is None or set(fa) != set(fb):
            raise CompareError("the runs' model_stage.json hold no figures, or not the same ones")
        for key in fa:
            print(f"figure {key}: {fa[key]} and {fb[key]}")
    except (CompareError, dctables.TableError, channel.ChannelError, wave.WaveformError,
            link.LinkError, bench.ModelBenchError, OSError, ValueError, KeyError) as error:
        print(f"compare_model_stages: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
