#!/usr/bin/env python3
"""The datasheet's plots, drawn from the folders of finished bench runs (read only).

    python scripts/plot_datasheet.py training   MODEL_DIR OUT.png --run TEXT
    python scripts/plot_datasheet.py model-eyes MODEL_DIR OUT_DIR --work DIR --run TEXT
    python scripts/plot_datasheet.py short      SHORT_DIR OUT.png --work DIR --run TEXT
    python scripts/plot_datasheet.py lane       LANE_DIR  OUT.png --run TEXT

MODEL_DIR, SHORT_DIR, LANE_DIR: the run folders of the benches model, short and lane at one corner
($SIGNOFF_DIR of the run, e.g. build/signoff/tx/spec/model/tt); each must be complete (its command
log holds the bench's figures and its result file is there). TEXT names the run the folder comes
from and what the transistors were (it goes into every plot's title). Nothing is written into a
run folder: what the model stage needs is copied into --work first.

What each draws:
- training: tx_logic's codes from the release of the reset until cal_done and a little beyond, in
  the model bench's power-up run (MODEL_DIR/model/cal_powerup/calloop_result.json: tx_logic in
  Icarus, closed around the model's replica and comparator, model/calloop.py): the replica's codes
  (rpu, rpd: the searches) and the driver's codes (pu, pd) against word clocks, cal_done marked.
  The driver's codes move toward the held codes one step every four word clocks (tx_logic's
  tx_slew), from where each side's search settles; cal_done rises once both have arrived. The
  trace has a record at each change, so each of the driver's steps is a record of its own; a
  trace in which a driver code moves by more than one step between records is refused. Model and
  RTL; no transistor is simulated.
- model-eyes: the model's far-end eyes, PRBS31 (LINK_SKIP bits left out, then MILLION bits, as the
  model bench's million-bit runs) through each channel with its preset, noise and jitter zero
  (eye_model_long_CORNER.png, eye_model_short_CORNER.png, as density plots), and the model's error
  rate estimate against sampling phase across the UI on the long channel with the noise and jitter
  that the model states (bathtub_long_CORNER.png: model/link.py ber_estimate at each delay of one
  sample, 1/32 UI). The stage is model/bench.py load_stage() on a copy of MODEL_DIR/model (the
  DC tables, the power-up run and the block transient of the run; the channels' AC and step runs
  are repeated, in --work). The eye height and width and the error rate at the best delay must
  equal the model bench's own figures of that run (model_stage.json), or the plots are refused.
- short: the far-end eye of the transistor driver through the short channel with the short preset
  (SHORT_DIR/short.dat, the bits of benches/short/short.py sent_bits(), measured by its eye_of()),
  beside the model's eye for the same bits (model/bench.py model_waveform() on load_stage() of a
  copy of SHORT_DIR/model). The figures must equal the bench's own (short_result.json).
- lane: the far-end eye of the transistor lane's segments, by benches/lane/lane.py eye_plot(), from
  the segment records (LANE_DIR/segmentS/lane.dat), the words of the run's power-up capture
  (LANE_DIR/model/cal_powerup/calloop_result.json) and its segment plan (lane_result.json). The
  figures must equal the bench's own (lane_result.json).

Bad input (a missing or incomplete folder, a garbled record, figures that differ from the run's)
prints 'plot_datasheet: FAILED: reason' and exits 1.
"""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txlane.codes import CODE_MAX  # noqa: E402  (codes are 0..CODE_MAX, six bits)

UI = 1 / 3e9
DPI = 100
# Figures compared with the run's own: the same code on the same records gives the same numbers;
# a JSON round trip and printing keep them to better than this.
SAME_MV = 0.01
SAME_UI = 1e-6
SAME_LOG10 = 1e-6
# The training plot runs this much beyond cal_done (fraction of cal_done's word clock, at least
# TRAINING_TAIL_MIN word clocks).
TRAINING_TAIL = 0.15
TRAINING_TAIL_MIN = 10
# The bathtub's lowest log10 error rate shown (the estimate runs to -6000 and beyond at the centre).
BATHTUB_FLOOR = -40


class PlotError(RuntimeError):
    """A run folder lacks what a plot needs, or holds something other than it should."""


# ------------------------------------------------------------------ run folders
def _read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing ({what})")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: garbled ({what}): {error}") from None


def bench_folder(path, bench, result_name, figures):
    """The run folder of a finished bench: it exists, its command.log holds every one of the
    bench's figures (`name = value` lines) and its result file is there. Returns (folder,
    result dict, {figure: value})."""
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder (bench {bench})")
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{folder}: no command.log: the {bench} bench has not finished there")
    printed = parse_figures(log.read_text(errors="replace"))
    missing = [name for name in figures if name not in printed]
    if missing:
        raise PlotError(f"{log}: the {bench} bench's figures {', '.join(missing)} are not printed: "
                        "the run is not complete")
    return folder, _read_json(folder / result_name, f"the {bench} bench's result"), printed


def parse_figures(text):
    """{name: float} of the `name = value` lines of a bench's output."""
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and name.strip().isidentifier():
            try:
                out[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return out


EXTRACTED_MARK = "* tx_sst_half, extracted by the project"
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by the project")


def transistors_of(folder):
    """What the run simulated for the blocks, from the cells netlist that signoff wrote into
    the run folder (cells.spice): the schematic, with each cell extracted from its layout whose
    subcircuit the netlist heads with '* CELL, extracted by the project' (anywhere in the file:
    the drawn cells follow each other in it)."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing (the run's cells netlist)")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.startswith(".subckt tx_sst_half ") for line in lines):
        raise PlotError(f"{path}: holds no tx_sst_half")
    drawn = [m.group(1) for m in (EXTRACTED_LINE.match(line) for line in lines) if m]
    if not drawn:
        return "schematic"
    if len(drawn) == 1:
        return f"schematic with {drawn[0]} extracted from its layout (capacitance only)"
    return (f"schematic with {', '.join(drawn[:-1])} and {drawn[-1]} extracted from their "
            "layouts (capacitance only)")


def corner_of(folder):
    """The corner's name: the run folder's own name (SIGNOFF_DIR is .../BENCH/CORNER)."""
    return Path(folder).resolve().name


def copy_stage(model_dir, work):
    """Copy what model/bench.py load_stage() reads from a finished model stage's folder into
    work (which is emptied first); return (work, vdd, temp) with the stage's supply and
    temperature from its model_stage.json."""
    model_dir = Path(model_dir)
    from model import drivertran
    needed = (["dc/tables.json", "cal_powerup/calloop_result.json", "model_stage.json"]
              + [f"tran/part{j}/tran.dat" for j in range(drivertran.PARTS)])
    missing = [name for name in needed if not (model_dir / name).is_file()]
    if missing:
        raise PlotError(f"{model_dir}: the model stage's folder lacks {', '.join(missing)}: "
                        "no stage can be rebuilt from it")
    summary = _read_json(model_dir / "model_stage.json", "the model stage's summary")
    for key in ("vdd", "temp", "codes_pair"):
        if key not in summary:
            raise PlotError(f"{model_dir / 'model_stage.json'}: no {key}")
    work = Path(work).resolve()          # txlane.spice.run() runs ngspice inside the folder
    if work.exists():
        shutil.rmtree(work)
    for name in needed:
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(model_dir / name, work / name)
    return work, float(summary["vdd"]), float(summary["temp"]), summary


def rebuilt_stage(model_dir, work, corner):
    """model/bench.py load_stage() on a copy of the folder; its codes must be the run's."""
    from model import bench as model_bench

    copy, vdd, temp, summary = copy_stage(model_dir, work)
    stage = model_bench.load_stage(copy, corner, vdd, temp)
    if [int(c) for c in stage["codes_pair"]] != [int(c) for c in summary["codes_pair"]]:
        raise PlotError(f"{model_dir}: the rebuilt stage's codes {stage['codes_pair']} are not the "
                        f"run's {summary['codes_pair']}")
    return stage, summary


def same(label, ours, theirs, tol):
    if theirs is None or not np.isfinite(float(theirs)) or abs(float(ours) - float(theirs)) > tol:
        raise PlotError(f"{label}: drawn {ours!r}, the run's own figure {theirs!r}: the plot would "
                        "not show that run")


def wrap(text, width_in, fontsize):
    """Text broken into lines that fit a figure width_in inches wide at fontsize points (each
    line of the text wrapped on its own)."""
    import textwrap

    chars = int(width_in * 72 / (0.56 * fontsize))
    return "\n".join(textwrap.fill(line, chars) for line in text.split("\n"))


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


# ------------------------------------------------------------------ training
def training_series(result):
    """From a calloop result: (w, codes, cal_done, spans). w and each code series (pu, pd, rpu,
    rpd) are step functions (a value holds from its word clock on), w[0] = 0 the release;
    spans: [(w_from, w_to, cal_pd)] of the search intervals (cal_search high); cal_done: the
    word clock of its first rise. The driver's codes (pu, pd) must change by one step at a time
    (tx_logic moves them one step every CODE_STEP_WCLK word clocks, a record at each change)."""
    for key in ("trace", "flags", "word_clocks"):
        if key not in result:
            raise PlotError(f"the power-up run holds no {key}")
    done = result["flags"].get("cal_done")
    if done is None:
        raise PlotError("cal_done never rose in the power-up run")
    for bad in ("cal_timeout", "cal_unreachable"):
        if result["flags"].get(bad) is not None:
            raise PlotError(f"{bad} rose at word clock {result['flags'][bad]} in the power-up run")
    trace = result["trace"]
    names = ("pu", "pd", "rpu", "rpd")
    try:
        w = np.array([int(r["wclk"]) for r in trace])
        codes = {n: np.array([int(r[n]) for r in trace]) for n in names}
        cal_pd = np.array([int(r["cal_pd"]) for r in trace])
        search = np.array([int(r["search"]) for r in trace])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"the power-up trace is garbled: {error!r}") from None
    if len(w) == 0 or w[0] != 0 or np.any(np.diff(w) < 0):
        raise PlotError("the power-up trace does not start at the release (word clock 0) "
                        "and run forward")
    for n, c in codes.items():
        if np.any((c < 0) | (c > CODE_MAX)):
            raise PlotError(f"the power-up trace holds a {n} code outside 0..{CODE_MAX}")
    for n in ("pu", "pd"):
        jumps = np.flatnonzero(np.abs(np.diff(codes[n])) > 1)
        if len(jumps):
            i = int(jumps[0]) + 1
            raise PlotError(f"the driver's {n} moves {codes[n][i - 1]} -> {codes[n][i]} at word clock "
                            f"{w[i]}: more than one step between records (tx_logic moves it one "
                            "step at a time)")
    spans = []
    for i in range(len(w)):
        if search[i]:
            end = w[i + 1] if i + 1 < len(w) else int(result["word_clocks"])
            if spans and spans[-1][1] == w[i] and spans[-1][2] == cal_pd[i]:
                spans[-1] = (spans[-1][0], end, spans[-1][2])
            elif end > w[i]:
                spans.append((int(w[i]), int(end), int(cal_pd[i])))
    return w, codes, int(done), spans


def codes_at(w, codes, wclk):
    """The codes holding at word clock wclk (the last record at or before it)."""
    i = int(np.searchsorted(w, wclk, side="right")) - 1
    if i < 0:
        raise PlotError(f"no trace record at or before word clock {wclk}")
    return {n: int(c[i]) for n, c in codes.items()}


def plot_training(model_dir, out, run):
    folder, result, _ = bench_folder(model_dir, "model", "model_result.json", ["long_ber_log10"])
    corner = corner_of(folder)
    source = transistors_of(folder)
    cal = _read_json(folder / "model" / "cal_powerup" / "calloop_result.json", "the power-up run")
    w, codes, done, spans = training_series(cal)
    at_done = codes_at(w, codes, done)
    held = result.get("codes", {})
    if (held.get("pu"), held.get("pd")) != (at_done["pu"], at_done["pd"]) and \
            (held.get("pu"), held.get("pd")) != (cal["final"]["pu"], cal["final"]["pd"]):
        raise PlotError(f"model_result.json's codes {held.get('pu')}/{held.get('pd')} are neither the "
                        "trace's at cal_done nor its final ones")
    period = float(cal["word_period_ns"])
    end = done + max(TRAINING_TAIL_MIN, int(round(TRAINING_TAIL * done)))

    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(8, 4.2), dpi=DPI)
    for a, b, pd in spans:
        if a < end:
            ax.axvspan(a, min(b, end), color="tab:blue" if pd else "tab:red", alpha=0.08, lw=0)
    ws = np.append(w, end)
    for name, color, style, width, alpha, label in (
            ("pu", "tab:red", "-", 3.5, 0.45, "driver pull-up (pu)"),
            ("pd", "tab:blue", "-", 3.5, 0.45, "driver pull-down (pd)"),
            ("rpu", "tab:red", "--", 1.0, 1.0, "replica pull-up (rpu)"),
            ("rpd", "tab:blue", "--", 1.0, 1.0, "replica pull-down (rpd)")):
        ax.step(ws, np.append(codes[name], codes[name][-1]), where="post", color=color, ls=style,
                lw=width, alpha=alpha, label=label)
    ax.axvline(done, color="k", lw=1.0)
    ax.annotate(f"cal_done, word clock {done}\n({done * period / 1e3:.2f} us after the release)\n"
                f"pu {at_done['pu']}  pd {at_done['pd']}", xy=(done, CODE_MAX), xytext=(-6, 0),
                textcoords="offset points", ha="right", va="top", fontsize=8)
    ax.set_xlim(0, end)
    ax.set_ylim(-0.5, CODE_MAX + 1)
    ax.set_xlabel(f"word clocks from the release of the reset (one word clock {period:.3f} ns)")
    ax.set_ylabel(f"code (0..{CODE_MAX})")
    ax.legend(fontsize=8, loc="lower left")
    ax.text(0.99, 0.02, "shaded: search of the pull-up (red) or pull-down (blue) replica side",
            transform=ax.transAxes, ha="right", va="bottom", fontsize=7, color="0.3")
    ax.set_title(wrap(f"power-up calibration at corner {corner}: tx_logic (Icarus) on the model's "
                      f"replica and comparator\n{run}, model bench (model tables from the {source})",
                      8, 8), fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"training: {out}: corner {corner}; cal_done at word clock {done} "
          f"({done * period / 1e3:.3f} us); codes at cal_done pu {at_done['pu']} pd {at_done['pd']} "
          f"rpu {at_done['rpu']} rpd {at_done['rpd']}; final pu {cal['final']['pu']} pd "
          f"{cal['final']['pd']}")


# ------------------------------------------------------------------ model eyes and bathtub
def eye_density(v, first, stop, S, delay, v_edges, oversample=4, chunk=20000):
    """2-D histogram of the far-end record v over two UI around the delay: for bits first..stop-1
    the samples v[(k + 1) S + delay + j / oversample] for j / oversample in -S..S (linear
    interpolation between samples). Returns (phase edges in UI, counts[phase, voltage])."""
    offsets = np.arange(-S * oversample, S * oversample + 1) / oversample
    counts = np.zeros((len(offsets), len(v_edges) - 1))
    base_lo = np.floor(offsets).astype(np.int64)
    frac = offsets - base_lo
    for a in range(first, stop, chunk):
        k = np.arange(a, min(stop, a + chunk))
        idx = (k[:, None] + 1) * S + delay + base_lo[None, :]
        if idx.min() < 0 or idx.max() + 1 >= len(v):
            raise PlotError("the record is too short for the eye's two UI")
        val = v[idx] * (1 - frac) + v[idx + 1] * frac
        for j in range(len(offsets)):
            counts[j] += np.histogram(val[:, j], bins=v_edges)[0]
    step = 1 / (S * oversample)
    phase_edges = np.append(offsets / S - step / 2, offsets[-1] / S + step / 2)
    return phase_edges, counts


def model_channel_run(stage, channel_name, post):
    """The model bench's million-bit run's noiseless far end and eye, as model/bench.py
    million_bits() takes them: (bits, v, first, stop, eye)."""
    from model import bench as model_bench, link
    from txlane import prbs

    bits = prbs.prbs31(model_bench.LINK_SKIP + model_bench.MILLION + 64).astype(np.int64)
    first, stop = model_bench.LINK_SKIP, model_bench.LINK_SKIP + model_bench.MILLION
    _, v = model_bench.far_waveform(stage, bits, channel_name, post)
    eye = link.eye(v, bits, model_bench.S, first, stop)
    return bits, v, first, stop, eye


def eye_levels(v, bits, first, stop, S, delay):
    """(lowest one, highest zero) of bits first..stop-1 sampled at the delay."""
    sel = np.arange(first, stop)
    s = v[(sel + 1) * S + delay]
    return float(s[bits[sel] == 1].min()), float(s[bits[sel] == 0].max())


def draw_model_eye(v, bits, first, stop, eye, S, out, title):
    plt = _pyplot()
    peak = float(np.max(np.abs(v[(first + 1) * S:(stop + 1) * S])))
    v_edges = np.linspace(-1.1 * peak, 1.1 * peak, 241)
    phase_edges, counts = eye_density(v, first, stop, S, eye["delay"], v_edges)
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=DPI)
    shown = np.where(counts > 0, np.log10(np.maximum(counts, 1)), np.nan)
    mesh = ax.pcolormesh(phase_edges, 1e3 * v_edges, shown.T, cmap="viridis", shading="flat",
                         rasterized=True)
    cbar = fig.colorbar(mesh, ax=ax)
    cbar.set_label("log10 (bits through the cell)", fontsize=8)
    low_one, high_zero = eye_levels(v, bits, first, stop, S, eye["delay"])
    ax.plot([0, 0], [1e3 * high_zero, 1e3 * low_one], color="k", lw=1.2)
    ax.text(0.01, 0, " eye height\n at the best delay", fontsize=7, va="center")
    ax.set_xlabel("time from the best sampling delay (UI)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(wrap(title, 5.0, 8), fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def bathtub(v, bits, first, stop, eye, S, sigma_v, sigma_t, dt, reach=0.75):
    """log10 of the estimated error rate (model/link.py ber_estimate) at every delay of one
    sample within reach UI of the best delay: (phase in UI from the best delay, log10 BER)."""
    from model import link

    offsets = np.arange(-int(round(reach * S)), int(round(reach * S)) + 1)
    log_ber = np.array([link.ber_estimate(v, bits, S, first, eye["delay"] + d, sigma_v, sigma_t, dt,
                                          stop)[0] for d in offsets])
    return offsets / S, log_ber


def open_width(phase, log_ber, level):
    """Width (UI) of the run of phases around 0 at which log10 BER lies below level, counting one
    sample each; 0 when the best delay itself does not."""
    i0 = int(np.argmin(np.abs(phase)))
    if not log_ber[i0] < level:
        return 0.0
    lo, hi = i0, i0
    while lo > 0 and log_ber[lo - 1] < level:
        lo -= 1
    while hi < len(log_ber) - 1 and log_ber[hi + 1] < level:
        hi += 1
    step = phase[1] - phase[0]
    return (hi - lo + 1) * step


def draw_bathtub(phase, log_ber, centre, sigma_v, sigma_t, out, title):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=DPI)
    ax.plot(phase, log_ber, marker=".", color="tab:red")
    for level, style in ((-12, "--"),):
        ax.axhline(level, color="k", lw=0.8, ls=style)
        width = open_width(phase, log_ber, level)
        ax.text(phase[0], level, f" BER 1e{level}: open over {width:.3f} UI", va="bottom",
                fontsize=8)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("sampling phase from the best delay (UI; one sample = 1/32 UI)")
    ax.set_ylabel("log10 estimated error rate")
    ax.set_ylim(BATHTUB_FLOOR, 1)
    ax.text(0.5, 0.04, f"off scale below {BATHTUB_FLOOR}; at the best delay: log10 BER = {centre:.4g}\n"
            f"stated noise {sigma_v * 1e3:.3g} mV rms at the sampler (differential)\n"
            f"stated jitter {sigma_t * 1e12:.2f} ps rms on the transmit edges",
            transform=ax.transAxes, ha="center", va="bottom", fontsize=8,
            bbox={"facecolor": "w", "edgecolor": "0.7"})
    ax.set_title(wrap(title, 6.0, 8), fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_model_eyes(model_dir, out_dir, work, run):
    from model import bench as model_bench, channel
    from txlane import presets

    folder, _, printed = bench_folder(model_dir, "model", "model_result.json",
                                      ["long_ber_log10", "short_eye_height_mv"])
    corner = corner_of(folder)
    source = transistors_of(folder)
    stage, summary = rebuilt_stage(folder / "model", work, corner)
    runs = summary.get("runs")
    if not runs or "long" not in runs or "short" not in runs:
        raise PlotError(f"{folder / 'model' / 'model_stage.json'}: no million-bit runs "
                        "(not a full model stage)")
    S = model_bench.S
    out_dir = Path(out_dir)
    sigma_v, sigma_t = float(stage["noise_v_rms"]), float(model_bench.JITTER_S_RMS)
    for name, post in (("long", presets.LONG_POST), ("short", presets.SHORT_POST)):
        bits, v, first, stop, eye = model_channel_run(stage, name, post)
        theirs = runs[name]
        same(f"{name} eye height (mV)", eye["height_v"] * 1e3, theirs.get("eye_height_mv"), SAME_MV)
        same(f"{name} eye width (UI)", eye["width_ui"], theirs.get("eye_width_ui"), SAME_UI)
        path = out_dir / f"eye_model_{name}_{corner}.png"
        draw_model_eye(v, bits, first, stop, eye, S, path,
                       f"model far-end eye, {name} channel, post {post}/32, corner {corner}: "
                       f"PRBS31, {stop - first} bits after {first}, noise and jitter zero\n"
                       f"height {eye['height_v'] * 1e3:.1f} mV, width {eye['width_ui']:.3f} UI, "
                       f"{eye['errors']} errors; {run}, model bench (model tables and block "
                       f"transient from the {source})")
        print(f"model-eyes: {path}: {name} channel, post {post}: eye height "
              f"{eye['height_v'] * 1e3:.2f} mV, width {eye['width_ui']:.4f} UI, {eye['errors']} "
              f"errors over {stop - first} bits")
        if name == "long":
            phase, log_ber = bathtub(v, bits, first, stop, eye, S, sigma_v, sigma_t, channel.DT)
            centre = float(log_ber[int(np.argmin(np.abs(phase)))])
            same("long log10 BER at the best delay", centre, theirs.get("ber_log10"), SAME_LOG10)
            same("long log10 BER at the best delay (printed)", float(f"{centre:.4g}"),
                 printed["long_ber_log10"], SAME_LOG10)
            path = out_dir / f"bathtub_long_{corner}.png"
            draw_bathtub(phase, log_ber, centre, sigma_v, sigma_t, path,
                         f"model error-rate estimate against sampling phase, long channel, post "
                         f"{post}/32, corner {corner}\nPRBS31, {stop - first} bits, Gaussian tails "
                         f"(model/link.py ber_estimate; an estimate, not a count)\n{run}, model "
                         f"bench (model tables and block transient from the {source})")
            print(f"model-eyes: {path}: log10 BER at the best delay {centre:.4g}; open at 1e-12 "
                  f"over {open_width(phase, log_ber, -12):.3f} UI; noise {sigma_v * 1e3:.4f} mV rms, "
                  f"jitter {sigma_t * 1e12:.2f} ps rms")
        del v


# ------------------------------------------------------------------ short
def _bench_module(path, name):
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def eye_traces(ax, t, v, t_first, result, color):
    """Each compared bit's far end over two UI around the best delay (as lane.py eye_plot)."""
    delay = result.latency_ui + result.best_phase_ui
    grid = np.linspace(-1, 1, 121)
    for first, stop in result.compared:
        for k in range(first, stop):
            times = t_first + (k + delay + grid) * UI
            if times[0] < t[0] or times[-1] > t[-1]:
                continue
            ax.plot(grid, 1e3 * np.interp(times, t, v), color=color, alpha=0.2, lw=0.7)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the best sampling phase (UI)")


def plot_short(short_dir, out, work, run):
    from model import bench as model_bench
    from txlane import wave

    folder, result, _ = bench_folder(short_dir, "short", "short_result.json",
                                     ["model_height_error_pct", "model_width_error_pct"])
    corner = corner_of(folder)
    source = transistors_of(folder)
    short = _bench_module(ROOT / "benches" / "short" / "short.py", "short_bench")
    bits = short.sent_bits()
    post = int(result["post"])
    if post != short.presets.SHORT_POST or int(result["bits_sent"]) != len(bits):
        raise PlotError(f"{folder / 'short_result.json'}: post {post} and {result['bits_sent']} bits "
                        f"sent, not the bench's {short.presets.SHORT_POST} and {len(bits)}")
    tstop = short.T_FIRST + len(bits) * UI
    table = wave.read_table(folder / "short.dat", ["v(rxp)", "v(rxn)"], t_stop=tstop)
    t_tr, v_tr = table["time"], table["v(rxp)"] - table["v(rxn)"]
    tr = short.eye_of(t_tr, v_tr, bits, "transistors")
    same("transistors' eye height (mV)", tr.eye_height_mv, result["transistors"]["eye_height_mv"], SAME_MV)
    same("transistors' eye width (UI)", tr.eye_width_ui, result["transistors"]["eye_width_ui"], SAME_UI)

    panels = [("transistors", t_tr, v_tr, tr, "tab:blue")]
    note = ""
    try:
        stage, _ = rebuilt_stage(folder / "model", work, corner)
    except PlotError as error:
        note = f"model not drawn: {error}"
        print(f"short: {note}", file=sys.stderr)
    else:
        if [int(c) for c in stage["codes_pair"]] != [int(result["codes"]["pu"]), int(result["codes"]["pd"])]:
            raise PlotError("the rebuilt model stage's codes are not the short bench's")
        t_m, v_m = model_bench.model_waveform(stage, bits, short.CHANNEL, post, short.T_FIRST, noise=False)
        t_m, v_m = np.asarray(t_m, float), np.asarray(v_m, float)
        mo = short.eye_of(t_m, v_m, bits, "model")
        same("model's eye height (mV)", mo.eye_height_mv, result["model"]["eye_height_mv"], SAME_MV)
        same("model's eye width (UI)", mo.eye_width_ui, result["model"]["eye_width_ui"], SAME_UI)
        panels.append(("model (noise and jitter zero)", t_m, v_m, mo, "tab:green"))

    plt = _pyplot()
    fig, axes = plt.subplots(1, len(panels), figsize=(4.6 * len(panels), 4), dpi=DPI, sharey=True,
                             squeeze=False)
    for ax, (label, t, v, res, color) in zip(axes[0], panels):
        eye_traces(ax, t, v, short.T_FIRST, res, color)
        ax.set_title(f"{label}: height {res.eye_height_mv:.0f} mV, width {res.eye_width_ui:.2f} UI, "
                     f"{res.bit_errors} errors", fontsize=8)
        print(f"short: {label}: eye height {res.eye_height_mv:.2f} mV, width {res.eye_width_ui:.4f} UI, "
              f"{res.bit_errors} errors over {res.bits_compared} bits")
    axes[0][0].set_ylabel("far-end differential (mV)")
    fig.suptitle(wrap(f"far-end eye, short channel, post {post}/32, corner {corner}, {tr.bits_compared} "
                      f"PRBS7 bits, codes pu {result['codes']['pu']} pd {result['codes']['pd']}\n{run}, "
                      f"short bench: transistors ({source}) and the model built from them"
                      + (f"\n{note}" if note else ""), 4.6 * len(panels), 8), fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"short: {out}")


# ------------------------------------------------------------------ lane
def plot_lane(lane_dir, out, run):
    from txlane import measure, prbs

    lane = _bench_module(ROOT / "benches" / "lane" / "lane.py", "lane_bench")
    folder, result, _ = bench_folder(lane_dir, "lane", "lane_result.json",
                                     ["eye_height_mv", "eye_width_ui", "bits_compared"])
    corner = corner_of(folder)
    source = transistors_of(folder)
    if result.get("behavioural"):
        raise PlotError(f"{folder}: a bring-up run with behavioural stand-ins {result['behavioural']}")
    segs = result.get("segments")
    if not segs:
        raise PlotError(f"{folder / 'lane_result.json'}: no segments")
    pw = lane.PREFIX_WORDS
    spans = [tuple(int(x) for x in s["words"]) for s in segs]
    cw = spans[0][1] - spans[0][0] - pw - 1
    plan = lane.plan_segments(len(spans), cw, pw)
    if plan != spans:
        raise PlotError(f"{folder / 'lane_result.json'}: segments {spans} are not a plan of "
                        f"{len(spans)} segments of {cw} words with a prefix of {pw}")
    cal = _read_json(folder / "model" / "cal_powerup" / "calloop_result.json", "the power-up run")
    try:
        words = lane.logic_words(cal, lane.words_needed(len(plan), cw, pw))
    except (ValueError, lane.spice.BenchError) as error:
        raise PlotError(f"the run's captured words: {error}") from None
    skip, n_end = 16 * pw, 16 * (pw + cw)
    tstop = lane.segment_tstop(n_end)
    far = []
    for s, (first, stop) in enumerate(plan):
        table = lane.read_segment(folder / f"segment{s}", tstop)
        bits = prbs.bits_from_words16(words[first:stop]).astype(int)
        far.append(measure.Segment(table["time"], table["v(rxp)"] - table["v(rxn)"], bits[:n_end],
                                   lane.T0, skip))
    eye = measure.compare_segments(far, UI)
    same("eye height (mV)", eye.eye_height_mv, result["eye_height_mv"], SAME_MV)
    same("eye width (UI)", eye.eye_width_ui, result["eye_width_ui"], SAME_UI)
    same("bits compared", eye.bits_compared, result["bits_compared"], 0)
    post = int(result["post"])
    lane.eye_plot(far, eye, out,
                  title=wrap(f"far-end eye, long channel, post {post}/32, corner {corner}, "
                             f"{eye.bits_compared} bits in {len(plan)} segments, codes pu "
                             f"{result['codes']['pu']} pd {result['codes']['pd']}\n{run}, lane bench: "
                             f"transistor lane ({source})", 9, 9))
    print(f"lane: {out}: eye height {eye.eye_height_mv:.2f} mV, width {eye.eye_width_ui:.4f} UI, "
          f"{eye.bit_errors} errors over {eye.bits_compared} bits")


# ------------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="plot", required=True)
    p = sub.add_parser("training")
    p.add_argument("folder")
    p.add_argument("out")
    p = sub.add_parser("model-eyes")
    p.add_argument("folder")
    p.add_argument("out_dir")
    p.add_argument("--work", required=True)
    p = sub.add_parser("short")
    p.add_argument("folder")
    p.add_argument("out")
    p.add_argument("--work", required=True)
    p = sub.add_parser("lane")
    p.add_argument("folder")
    p.add_argument("out")
    for p in sub.choices.values():
        p.add_argument("--run", required=True, help="the run the folder comes from, for the titles")
    args = parser.parse_args(argv)
    if not args.run.strip():
        raise PlotError("--run must name the run")
    if args.plot == "training":
        plot_training(args.folder, args.out, args.run)
    elif args.plot == "model-eyes":
        if not Path(args.out_dir).is_dir():
            raise PlotError(f"{args.out_dir}: no such folder")
        plot_model_eyes(args.folder, args.out_dir, args.work, args.run)
    elif args.plot == "short":
        plot_short(args.folder, args.out, args.work, args.run)
    else:
        plot_lane(args.folder, args.out, args.run)
    return 0


if __name__ == "__main__":
    from txlane.wave import WaveformError

    try:
        sys.exit(main())
    except (PlotError, WaveformError, ValueError, OSError, KeyError, RuntimeError) as error:
        print(f"plot_datasheet: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
