"""The model stage at one corner: block simulations, tx_logic on the model, the drift runs and the
million-bit runs; the figures of the specification's notes, section "model".

    codes_on_model(corner, workdir, drift=False, checks=False) -> {"pu", "pd", "words", "flags", ...}
    model_stage(corner, workdir, full) -> {"figures" (full only), "codes", "words", and what
        model_waveform() needs}
    model_waveform(stage, bits, channel, post, t_first, noise=False) -> (t, vdiff)

corner: txlane.spice.corner_from_env() (header, netlist, folder, name, vdd, temp). Every block
simulation goes through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each deck its own
ngspice process with one thread, side by side as model/decks.py allows (its jobs() at once).
Nothing here prints: the caller prints the figures. Every failure raises.

Steps:
1. DC tables of the driver half and the replica at the corner (model/dctables.py), the channels'
   responses (model/channel.py) and the driver's small-signal output impedance and pad noise
   (model/dctables.py, smallsignal). Every figure but the drift runs' is taken at the corner's own
   supply and temperature, where the drift conditions weigh exactly 0 (model/dctables.py,
   corner_model), so the codes come from the corner's own condition alone, in every bench;
   codes_on_model() alone (the deemph and rl benches) also leaves out the off-diagonal pdn
   levels, which only the stage's pdn_check() reads. For the full stage (the drift runs), the
   tables at the drift conditions (dctables.add_drift) are taken beside step 3, their decks
   asking for slots once the transient's parts hold theirs (model/decks.py).
2. tx_logic on the model (model/calloop.py, corner_comparator on the corner's tables, at the
   corner's supply and temperature): the codes at power-up (held codes when cal_done has risen)
   and PRBS7 words.
3. The block transient of the driver at those codes (model/drivertran.py, one deck)
   and its segment lookup (model/driver.py).
4. (full) the drift runs, once the drift conditions' tables are there (table_comparator): a 5 %
   supply step up and one down, a 1 ms ramp 0 -> 100 C and one 100 -> 0 C, each with tx_logic on
   the model, and their figures (model/drift.py); the million-bit runs: PRBS31 through each
   channel with its preset and the stated noise and jitter (model/link.py).
"""
import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import calloop, channel, dctables, drift, driver, drivertran, link, replica
from txlane import presets, prbs

UI = 1 / 3e9
S = driver.SAMPLES_PER_UI
DT = channel.DT            # model_waveform's argument `channel` hides the module there
REXT_OHM = replica.REXT_OHM
# The comparator of the model bench: the stated offset (one sigma, positive) and noise, one seed.
COMPARATOR_OFFSET_V = replica.OFFSET_SIGMA_V
COMPARATOR_NOISE_V = replica.NOISE_RMS_V
COMPARATOR_SEED = 1
# The link's stated random noise at the sampler and random jitter of the transmit edges: see
# docs/model.md (noise: the driver's thermal noise at the pads from smallsignal(), differential,
# taken unattenuated to the far end; jitter: the clock phases' source, outside the IP, and the
# buffers, an assumption).
JITTER_S_RMS = 1.0e-12
LINK_SEED = 31
MILLION = 1_000_000
LINK_SKIP = 1500            # bits left out at the start: the channel's 400 ns memory, from idle
POWER_UP_WCLK = 1500
CAPTURE_WORDS = 200
# LINK.send = 1 written at this word clock, after cal_done (the bring-up ends within about 720
# word clocks even when both searches time out); the words are captured from the first data word,
# the PRBS7 generator's first word.
POWER_UP_SEND_WCLK = 1000
SUPPLY_STEP_AT = 2000       # word clocks after the release
SUPPLY_RUN = 8000
RAMP_AT = 2000
RAMP_NS = 1.0e6             # 1 ms
RAMP_HOLD_WCLK = 8000
TEMP_ENDS = (0.0, 100.0)


class ModelBenchError(RuntimeError):
    """A step of the model stage failed."""


def _parallel(jobs):
    """Run up to two callables at once; return their results in order; re-raise the first error."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [f.result() for f in futures]


# ------------------------------------------------------------------ tables and the comparator
def block_tables(corner, workdir, drift=True, checks=True):
    """DC tables and small-signal figures at the corner, simulated in this run's workdir and
    read again from there by the later steps of the same run (the stage's first call simulates
    them; a run folder starts empty): with drift, at the corner and its drift conditions;
    without, at the corner's own condition alone; with checks, with the off-diagonal pdn levels
    that pdn_check() needs. Tables of this run that hold more than asked for serve too."""
    workdir = Path(workdir)
    path = workdir / "dc" / "tables.json"
    if path.is_file():
        tables = dctables.load(path)
        if not (drift and dctables.corner_only(tables)) and not (checks and not tables["pdn_check"]):
            return tables, path
    tables = dctables.simulate(str(corner.header), str(corner.netlist), corner.vdd, corner.temp,
                               workdir / "dc", drift=drift, checks=checks)
    dctables.save(tables, path)
    return tables, path


def comparator_spec(tables_path, vdd, temp, corner_only=False):
    """tx_logic's comparator on the tables' file: model/dctables.py's table_comparator (the five
    conditions), or for corner-only tables its corner_comparator (the corner's supply and
    temperature alone)."""
    factory = "model.dctables:corner_comparator" if corner_only else "model.dctables:table_comparator"
    return {"factory": factory,
            "args": {"tables": str(tables_path), "rext_ohm": REXT_OHM, "offset_v": COMPARATOR_OFFSET_V,
                     "noise_v": COMPARATOR_NOISE_V, "seed": COMPARATOR_SEED, "vdd": vdd, "temp": temp}}


def held_codes(result):
    """The driver's codes at the end of a run (the harness's final pu, pd), once cal_done rose
    without a time-out or an unreachable reference."""
    flags = result["flags"]
    if flags.get("cal_done") is None:
        raise ModelBenchError("tx_logic did not finish calibrating on the model (no cal_done)")
    for bad in ("cal_timeout", "cal_unreachable"):
        if flags.get(bad) is not None:
            raise ModelBenchError(f"tx_logic raised {bad} at word clock {flags[bad]} on the model")
    return int(result["final"]["pu"]), int(result["final"]["pd"])


def codes_on_model(corner, workdir, drift=False, checks=False):
    """Power-up calibration of tx_logic on the model at the corner: codes and PRBS7 words. Every
    figure here is at the corner's own supply and temperature, so the DC tables are simulated
    there alone and without pdn_check's levels unless drift and checks ask for them (or the
    folder already holds them: the stage's tables)."""
    workdir = Path(workdir)
    tables, path = block_tables(corner, workdir, drift=drift, checks=checks)
    result = calloop.run(workdir / "cal_powerup",
                         comparator_spec(path, corner.vdd, corner.temp, dctables.corner_only(tables)),
                         {"word_clocks": POWER_UP_WCLK, "capture_words": CAPTURE_WORDS,
                          "registers": [[6, 1, POWER_UP_SEND_WCLK]], "capture_from": "send"})
    pu, pd = held_codes(result)
    model = dctables.model_of(tables)
    zpu, zpd = model.zout(pu, pd, corner.vdd, corner.temp)
    return {"pu": pu, "pd": pd, "zout_pu_ohm": zpu, "zout_pd_ohm": zpd,
            "settled": model.settled_codes(corner.vdd, corner.temp, REXT_OHM, COMPARATOR_OFFSET_V),
            "words": [int(w) for w in result["words"]], "flags": result["flags"],
            "tables": str(path), "reset_release_ns": result["reset_release_ns"],
            "word_period_ns": result["word_period_ns"]}


# ------------------------------------------------------------------ drift runs
def _t_of(wclk, release_ns, period_ns):
    return release_ns + (np.asarray(wclk, float) + 0.5) * period_ns


def supply_run(corner, workdir, path, model, direction, release_ns, period_ns):
    v0 = corner.vdd
    v1 = v0 * (1 + direction * dctables.SUPPLY_STEP)
    t_step = release_ns + SUPPLY_STEP_AT * period_ns
    profile = [[0.0, v0], [t_step, v0], [t_step + 1.0, v1]]
    name = "up" if direction > 0 else "down"
    result = calloop.run(workdir / f"drift_supply_{name}", comparator_spec(path, profile, corner.temp),
                         {"word_clocks": SUPPLY_STEP_AT + SUPPLY_RUN})
    held_codes(result)
    restore, span, restored = drift.supply_restore(result["trace"], result["word_clocks"], SUPPLY_STEP_AT,
                                                   lambda pu, pd: model.zout(pu, pd, v1, corner.temp),
                                                   with_flag=True)
    if not restored:
        print(f"model: supply step {name}: NOT restored by the end of the run; the count is the "
              f"whole {restore} word clocks after the step (a lower bound)", file=sys.stderr)
    return {"supply_restore_clocks": restore, "supply_code_span": span}, result, profile, corner.temp


class TempTracker:
    """settled(w, pu) and zout(w, pu, pd) along a temperature profile, fast: the settled codes as
    step functions of temperature (each change found by bisection to 1 mC), zout interpolated on
    a 1 C grid for each pair of codes met. The settled pull-up is a fresh calibration's; the
    settled pull-down is calibration's against the held pull-up pu (model/drift.py)."""

    def __init__(self, model, vdd, profile, release_ns, period_ns, offset_v):
        self.model, self.vdd, self.offset_v = model, vdd, offset_v
        pts = np.asarray(profile, float)
        self.temp_of = lambda w: np.interp(_t_of(w, release_ns, period_ns), pts[:, 0], pts[:, 1])
        self.lo, self.hi = float(pts[:, 1].min()), float(pts[:, 1].max())
        self.grid = np.linspace(self.lo, self.hi, int(round(self.hi - self.lo)) + 1)
        self.pu_steps = self._steps(lambda t: self.model.settled_codes(vdd, t, REXT_OHM, offset_v)[0])
        self.pd_steps = {}
        self._z = {}

    def _pd_at(self, pu, t):
        ref = self.model.ref(self.vdd, t)
        above = np.flatnonzero(self.model.v_pdn_all(pu, self.vdd, t) + self.offset_v > ref)
        return int(above.max()) if above.size else 0

    def _steps(self, f):
        """(bounds, values) of the step function f(t) over the profile's temperatures."""
        values = [f(t) for t in self.grid]
        bounds, out = [], [values[0]]
        for t0, t1, c0, c1 in zip(self.grid, self.grid[1:], values, values[1:]):
            while c0 != c1:
                a, b = t0, t1
                while b - a > 1e-3:
                    m = 0.5 * (a + b)
                    if f(m) == c0:
                        a = m
                    else:
                        b = m
                bounds.append(b)
                c0 = f(b)
                out.append(c0)
                t0 = b
        return np.array(bounds), np.array(out)

    def settled(self, w, pu):
        t = self.temp_of(w)
        if pu not in self.pd_steps:
            self.pd_steps[pu] = self._steps(lambda tt: self._pd_at(pu, tt))
        pb, pv = self.pu_steps
        db, dv = self.pd_steps[pu]
        return pv[np.searchsorted(pb, t, side="right")], dv[np.searchsorted(db, t, side="right")]

    def zout(self, w, pu, pd):
        if (pu, pd) not in self._z:
            self._z[(pu, pd)] = np.array([self.model.zout(pu, pd, self.vdd, t) for t in self.grid])
        z = self._z[(pu, pd)]
        t = self.temp_of(w)
        return np.interp(t, self.grid, z[:, 0]), np.interp(t, self.grid, z[:, 1])


def temp_run(corner, workdir, path, model, start, stop, release_ns, period_ns):
    t_a = release_ns + RAMP_AT * period_ns
    profile = [[0.0, start], [t_a, start], [t_a + RAMP_NS, stop]]
    ramp_wclk = int(round(RAMP_NS / period_ns))
    name = "up" if stop > start else "down"
    result = calloop.run(workdir / f"drift_temp_{name}", comparator_spec(path, corner.vdd, profile),
                         {"word_clocks": RAMP_AT + ramp_wclk + RAMP_HOLD_WCLK})
    held_codes(result)
    tracker = TempTracker(model, corner.vdd, profile, result["reset_release_ns"],
                          result["word_period_ns"], COMPARATOR_OFFSET_V)
    longest, span = drift.temp_restore(result["trace"], result["word_clocks"], RAMP_AT,
                                       RAMP_AT + ramp_wclk, tracker.settled, tracker.zout)
    return {"temp_restore_clocks": longest, "temp_code_span": span}, result, corner.vdd, profile


def drift_runs(corner, workdir, path, model, release_ns, period_ns):
    """The four drift runs, two at a time; the worst of each pair."""
    workdir = Path(workdir)
    up, down = _parallel([
        lambda: supply_run(corner, workdir, path, model, +1, release_ns, period_ns),
        lambda: supply_run(corner, workdir, path, model, -1, release_ns, period_ns)])
    rise, fall = _parallel([
        lambda: temp_run(corner, workdir, path, model, TEMP_ENDS[0], TEMP_ENDS[1], release_ns, period_ns),
        lambda: temp_run(corner, workdir, path, model, TEMP_ENDS[1], TEMP_ENDS[0], release_ns, period_ns)])
    figures = drift.worst(up[0], down[0]) | drift.worst(rise[0], fall[0])
    runs = {"supply_up": up, "supply_down": down, "temp_up": rise, "temp_down": fall}
    return figures, runs


# ------------------------------------------------------------------ the link
def tap_weights(model, codes, vdd, temp, post, r_dc):
    """(alpha, beta) of model/driver.py at the codes and post setting, on a DC load r_dc."""
    presets.deemphasis_db(post)                      # refuses a setting outside 0..15
    r = driver.steady_ratio(model, vdd, temp, codes, post, r_dc)
    return (1 + r) / 2, (1 - r) / 2


def channel_kernel(resp, z_s, long_resp):
    """The channel's impulse response for pad waveforms taken on the long channel (model/link.py):
    H times the source-and-load ratio from the long channel's input impedance to this one's."""
    if resp is long_resp:
        return resp["h"]
    ratio = link.move_pad_filter(resp["f"], z_s, long_resp["z_in"], resp["z_in"], channel.NFFT)
    spectrum = np.concatenate([[resp["h0"]], resp["H"]]) * ratio
    return np.fft.irfft(spectrum, n=channel.NFFT) / channel.DT


def far_waveform(stage, bits, channel_name, post, jitter=None):
    """(t_start, v_far) for bits launched at 0, k UI (model/driver.py's synthesis, idle start)."""
    alpha, beta = tap_weights(stage["replica"], stage["codes_pair"], stage["vdd"], stage["temp"],
                              post, stage["channels"][channel_name]["r_dc"])
    t_start, pad = driver.synthesize(stage["lookup"], bits, alpha, beta, idle_start=True, jitter=jitter)
    far = link.far_end(pad, stage["kernels"][channel_name], channel.DT)
    return t_start, far


def model_waveform(stage, bits, channel, post, t_first, noise=False):
    """Far-end differential waveform of the model for these bits, bit k launched at
    t_first + k UI, the driver off (0 V differential) before bit 0, as the lane's segments start.
    The record runs to 60 UI after the last bit. noise: the stated jitter and noise (seeded)."""
    if channel not in stage["kernels"]:
        raise ModelBenchError(f"unknown channel {channel!r}")
    bits = np.asarray(bits).astype(np.int64)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)) or len(bits) < 2:
        raise ModelBenchError("bits must be a flat sequence of 0 and 1")
    tail = np.full(60, bits[-1])
    sent = np.concatenate([bits, tail])
    rng = np.random.default_rng(LINK_SEED)
    jitter = JITTER_S_RMS * rng.standard_normal(len(sent)) if noise else None
    t_start, far = far_waveform(stage, sent, channel, post, jitter)
    if noise:
        far = far + stage["noise_v_rms"] * rng.standard_normal(len(far))
    t = t_first + t_start + np.arange(len(far)) * DT
    return t, far


def million_bits(stage, channel_name, post, n_bits=MILLION):
    """PRBS31 bit by bit through a channel: the noiseless eye, the errors with the stated noise and
    jitter (seeded) at the best delay, and the estimated error rate there."""
    bits = prbs.prbs31(LINK_SKIP + n_bits + 64).astype(np.int64)
    first, stop = LINK_SKIP, LINK_SKIP + n_bits
    _, clean = far_waveform(stage, bits, channel_name, post)
    eye = link.eye(clean, bits, S, first, stop)
    rng = np.random.default_rng(LINK_SEED)
    jitter = JITTER_S_RMS * rng.standard_normal(len(bits))
    _, jittered = far_waveform(stage, bits, channel_name, post, jitter)
    errors = link.noisy_errors(jittered, bits, S, first, eye["delay"], stage["noise_v_rms"], rng, stop)
    ber, terms = link.ber_estimate(clean, bits, S, first, eye["delay"], stage["noise_v_rms"],
                                   JITTER_S_RMS, channel.DT, stop)
    return {"bits": n_bits, "errors": errors, "ber_log10": ber, "eye_height_mv": eye["height_v"] * 1e3,
            "eye_width_ui": eye["width_ui"], "noiseless_errors": eye["errors"], **terms}


# ------------------------------------------------------------------ the stage
def model_stage(corner, workdir, full):
    """The whole stage: stage_codes() and then stage_rest()."""
    return stage_rest(stage_codes(corner, workdir, full))


def drift_tables(corner, workdir, tables):
    """The corner's tables with its drift conditions added (dctables.add_drift), saved beside
    the corner's as dc/tables_drift.json: (tables, path)."""
    workdir = Path(workdir)
    full = dctables.add_drift(tables, str(corner.header), str(corner.netlist), corner.vdd,
                              corner.temp, workdir / "dc")
    path = workdir / "dc" / "tables_drift.json"
    dctables.save(full, path)
    return full, path


def stage_codes(corner, workdir, full):
    """Steps 1 and 2 of the stage, all that tx_logic's codes and words need: the DC tables at the
    corner's own condition, the pdn check and codes_on_model() (the drift conditions' tables,
    when full, come in stage_rest()). The result goes to stage_rest(); its "codes" holds the
    codes and words, so that a bench can start the transistor runs at those codes while
    stage_rest() runs (benches/lane/lane.py, short.py)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tables, path = block_tables(corner, workdir, drift=False, checks=True)
    model = dctables.model_of(tables)
    pdn_check(model, tables, corner)
    codes = codes_on_model(corner, workdir, drift=False, checks=True)
    return {"corner": corner, "workdir": workdir, "full": full, "tables": tables, "path": path,
            "model": model, "codes": codes}


def stage_rest(first):
    """Steps 3 and 4 of the stage after stage_codes(): the channels, the block transient at the
    codes and (full) the drift runs and million-bit runs; returns the stage."""
    corner, workdir, full = first["corner"], first["workdir"], first["full"]
    tables, path, model, codes = first["tables"], first["path"], first["model"], first["codes"]
    chans = {}
    for name in ("long", "short"):
        resp = channel.simulate(name, workdir)
        if resp["step_check"]["max_rel_diff"] > 0.02:
            raise ModelBenchError(f"{name} channel: AC and step transient differ by "
                                  f"{resp['step_check']['max_rel_diff']:.1%} of the step")
        chans[name] = resp
    small = tables["smallsignal"]
    pair = (codes["pu"], codes["pd"])

    queued = threading.Event()          # the transient's parts hold their places in the queue

    def transient():
        try:
            parts = drivertran.simulate(str(corner.header), str(corner.netlist), corner.vdd,
                                        pair[0], pair[1], workdir / "tran", queued=queued)
        finally:
            queued.set()
        return lookup_of(parts), parts

    jobs = [transient]
    full_tables = {}
    if full:
        def drift_job():
            # the drift conditions' decks ask for slots after the transient's parts
            queued.wait()
            full_tables["tables"], full_tables["path"] = drift_tables(corner, workdir, tables)
            return drift_runs(corner, workdir, full_tables["path"],
                              dctables.model_of(full_tables["tables"]),
                              codes["reset_release_ns"], codes["word_period_ns"])
        jobs.append(drift_job)
    out = _parallel(jobs)
    lookup, parts = out[0]
    if full:
        # the stage's tables and model: the corner's and its drift conditions'
        tables, path = full_tables["tables"], full_tables["path"]
        model = dctables.model_of(tables)
    z_s = np.interp(chans["long"]["f"], small["f"], np.asarray(small["zs_diff_re"]) + 1j * np.asarray(small["zs_diff_im"]))
    kernels = {name: channel_kernel(resp, z_s, chans["long"]) for name, resp in chans.items()}
    stage = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "codes": codes,
             "codes_pair": pair, "words": codes["words"], "tables": tables, "replica": model,
             "lookup": lookup,
             "channels": {n: {"r_dc": r["r_dc"], "h0": r["h0"], "step_check": r["step_check"]}
                          for n, r in chans.items()},
             "kernels": kernels, "noise_v_rms": small["noise_v_rms_diff"],
             "jitter_s_rms": JITTER_S_RMS}
    stage["block_check"] = block_check(stage, parts)
    if full:
        figures, runs = out[1]
        long_run = million_bits(stage, "long", presets.LONG_POST)
        short_run = million_bits(stage, "short", presets.SHORT_POST)
        figures.update({"long_bits": long_run["bits"], "long_errors": long_run["errors"],
                        "short_bits": short_run["bits"], "short_errors": short_run["errors"],
                        "long_ber_log10": long_run["ber_log10"], "short_ber_log10": short_run["ber_log10"],
                        "short_eye_height_mv": short_run["eye_height_mv"]})
        stage["figures"] = figures
        stage["runs"] = {"long": long_run, "short": short_run,
                         "drift": {k: v[0] for k, v in runs.items()}}
        # 1.5 Gb/s (model/gen1.py): PRBS31, each bit twice through this 3 Gb/s lane's model, the
        # long channel, the Gen1 preset, the stated noise and jitter: the four model.gen1_* figures
        from model import gen1
        stage["runs"]["gen1"] = gen1.run(stage, presets.GEN1_POST)
        figures.update(gen1.figures(stage["runs"]["gen1"]))
        stage["drift_traces"] = {"corner": corner.name, "runs": {
            k: {"trace": v[1]["trace"], "word_clocks": v[1]["word_clocks"],
                "reset_release_ns": v[1]["reset_release_ns"], "word_period_ns": v[1]["word_period_ns"],
                "vdd": v[2], "temp": v[3]} for k, v in runs.items()}}
    summary = {k: stage[k] for k in ("corner", "vdd", "temp", "codes_pair", "channels", "noise_v_rms",
                                     "jitter_s_rms", "block_check")}
    summary["lookup"] = {k: lookup[k] for k in ("d_pad", "timing_ps", "edge_delay_rms_ps", "level")}
    if full:
        summary["figures"] = stage["figures"]
        summary["runs"] = stage["runs"]
        (workdir / "drift_traces.json").write_text(json.dumps(stage["drift_traces"]))
    (workdir / "model_stage.json").write_text(json.dumps(summary, indent=1, default=_json))
    return stage


def pdn_check(model, tables, corner):
    """The pull-down pair's level computed from the curves (model/replica.py) against the level
    simulated at the off-diagonal codes of the DC tables: each must be off by less than
    1 mV + 5 % of its distance from ref, so that no decision of the comparator changes."""
    ref = model.ref(corner.vdd, corner.temp)
    if not tables["pdn_check"]:
        raise ModelBenchError("the DC tables hold no off-diagonal pdn levels to check "
                              "(simulated with checks=False)")
    worst = 0.0
    for pu, pd, v in tables["pdn_check"]:
        err = abs(model.v_pdn(pu, pd, corner.vdd, corner.temp) - v)
        if err > 1e-3 + 0.05 * abs(v - ref):
            raise ModelBenchError(f"pdn at codes ({pu}, {pd}): model {err * 1e3:.2f} mV off the "
                                  f"simulated {v:.4f} V (ref {ref:.4f} V)")
        worst = max(worst, err)
    return worst


def load_stage(workdir, name, vdd, temp):
    """A stage rebuilt from the folder of a finished model_stage run (its DC tables at the
    corner, power-up run and block transient's parts), for design runs on the model such as the
    preset sweep: no block simulation is repeated, the channels' AC runs are (they are cheap)."""
    workdir = Path(workdir)
    tables = dctables.load(workdir / "dc" / "tables.json")
    result = json.loads((workdir / "cal_powerup" / "calloop_result.json").read_text())
    pair = held_codes(result)
    lookup = lookup_of(drivertran.read_parts(workdir / "tran"))
    chans = {n: channel.simulate(n, workdir) for n in ("long", "short")}
    small = tables["smallsignal"]
    z_s = np.interp(chans["long"]["f"], small["f"], np.asarray(small["zs_diff_re"]) + 1j * np.asarray(small["zs_diff_im"]))
    return {"corner": name, "vdd": vdd, "temp": temp, "codes_pair": pair, "tables": tables,
            "replica": dctables.model_of(tables), "lookup": lookup,
            "channels": {n: {"r_dc": r["r_dc"], "h0": r["h0"], "step_check": r["step_check"]}
                         for n, r in chans.items()},
            "kernels": {n: channel_kernel(r, z_s, chans["long"]) for n, r in chans.items()},
            "noise_v_rms": small["noise_v_rms_diff"], "jitter_s_rms": JITTER_S_RMS}


def lookup_of(parts):
    """The driver's segment lookup (model/driver.py) of the block transient's parts, each
    (record, bits, first, stop) as model/drivertran.py's simulate() returns them."""
    return driver.build_lookup_parts([(rec["time"], rec["v(txp)"] - rec["v(txn)"], bits, first, stop)
                                      for rec, bits, first, stop in parts], drivertran.T0)


def block_check(stage, parts):
    """The model against the block transient's own far end on the bits it sent (long channel, no
    post), each part (record, bits, first, stop) on its own: rms and largest difference over the
    parts after each one's first 14 UI. The model starts from the block's initial level held from
    minus infinity, as the block's operating point does, and sends the lead bits as the block's
    pads did: the first of them leave the serializer as it stood at the operating point, not as
    the part's bits say (each lead bit is the sign of the pads at its centre)."""
    errors = []
    d_pad = stage["lookup"]["d_pad"]
    for record, bits, first, _ in parts:
        t = record["time"]
        far_block = record["v(rxp)"] - record["v(rxn)"]
        pads = record["v(txp)"] - record["v(txn)"]
        hold = 1500
        sent_bits = np.array(bits, dtype=np.int64)
        centres = drivertran.T0 + (np.arange(first) + 0.5) * UI + d_pad
        sent_bits[:first] = (np.interp(centres, t, pads) > 0).astype(np.int64)
        held = 1 if pads[0] > 0 else 0
        sent = np.concatenate([np.full(hold, held), sent_bits, np.full(20, bits[-1])])
        t_start, pad = driver.synthesize(stage["lookup"], sent, 1.0, 0.0, idle_start=False)
        far = link.far_end(pad, stage["kernels"]["long"], channel.DT)
        tt = drivertran.T0 - hold * UI + t_start + np.arange(len(far)) * channel.DT
        sel = (tt > drivertran.T0 + 14 * UI) & (tt < t[-1])
        errors.append(far[sel] - np.interp(tt[sel], t, far_block))
    err = np.concatenate(errors)
    return {"far_rms_mv": float(np.sqrt(np.mean(err ** 2)) * 1e3),
            "far_max_mv": float(np.max(np.abs(err)) * 1e3)}


def _json(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    raise TypeError(f"not JSON: {type(x)}")
