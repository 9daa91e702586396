"""The channels as the model sees them: from the differential voltage at the pads to the
differential voltage at the far end, with the 100 ohm termination, from the same netlists the
lane uses (benches/channels/long.spice, short.spice, term.spice).

The channel and its termination are linear and the two lines identical, so for pad voltages
v_p(t), v_n(t) the far-end difference is

    v_far(t) = (h * (v_p - v_n))(t),     H(f) = V_far,diff(f) / V_pad,diff(f),

whatever drives the pads (the common mode reaches the difference only through the lines'
asymmetry, which the netlists do not have). H is taken from an ngspice AC run with the pads held
by two antiphase voltage sources (the driver's own impedance is then out of the figure; the pad
capacitors at the near end only load the source), on a uniform grid from DF to FMAX, with the DC
point from an operating point; the impulse response h on a grid of DT is its inverse FFT. It is
checked against a step transient of the same deck (the ngspice step against the running sum of h).

The channels' input impedance Z_in(f) = V_pad,diff / I_pad,diff from the same run serves to move
pad waveforms taken on one channel to another (model/link.py).
"""
import subprocess
from pathlib import Path

import numpy as np

from txlane import spice
from txlane.timegrid import fmt

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = ROOT / "benches" / "channels"
NETLISTS = {"long": ("long.spice", "chan_long"), "short": ("short.spice", "chan_short")}
UI = 1 / 3e9
SAMPLES_PER_UI = 32
DT = UI / SAMPLES_PER_UI
DF = 2.5e6                         # AC grid step: a period of 400 ns for the inverse FFT
NFFT = int(round(1 / (DF * DT)))   # 38400 points of DT
FMAX = (NFFT // 2) * DF            # 48 GHz, the Nyquist frequency of DT
STEP_TSTOP = 20e-9
STEP_RISE = 20e-12
STEP_START = 100e-12


class ChannelError(RuntimeError):
    """A channel simulation failed, or its output is missing or does not check."""


def _deck(channel, body, control):
    fname, sub = NETLISTS[channel]
    return "\n".join([f"* model channel response: {sub} with chan_term, pads held by sources",
                      f".include {CHANNELS / fname}", f".include {CHANNELS / 'term.spice'}",
                      f"xch inp inn outp outn {sub}", "xterm outp outn chan_term"] + body
                     + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                        "set numdgt=15"] + control + ["quit", ".endc", ".end"]) + "\n"


def ac_deck(channel):
    npts = int(round(FMAX / DF))
    return _deck(channel, ["vp inp 0 dc 0.5 ac 0.5", "vn inn 0 dc -0.5 ac 0.5 180"],
                 ["op", "wrdata dc.dat v(outp) v(outn) i(vp) i(vn)",
                  f"ac lin {npts} {DF:g} {FMAX:g}",
                  "let hdiff = v(outp) - v(outn)", "let idiff = (i(vn) - i(vp)) / 2",
                  "wrdata ac.dat hdiff idiff"])


def step_deck(channel):
    corners = f"0 0 {fmt(STEP_START)} 0 {fmt(STEP_START + STEP_RISE)}"
    return _deck(channel, [f"vp inp 0 pwl({corners} 0.5)", f"vn inn 0 pwl({corners} -0.5)"],
                 [f"tran 1p {fmt(STEP_TSTOP)} 0 2p", "let hdiff = v(outp) - v(outn)",
                  "wrdata step.dat hdiff"])


def _run(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.run(deck, folder)


def _read(path, ncols, what, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no {what} output")
    lines = path.read_text().splitlines()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as error:
        raise ChannelError(f"{path}: garbled ({error})") from None
    if data.ndim != 2 or data.shape[1] != ncols or len(data) < min_rows or not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: {what} output is not {ncols} columns of numbers")
    return data


def simulate(channel, folder):
    """Run the AC and step decks of a channel in folder; return its response (see response())."""
    if channel not in NETLISTS:
        raise ChannelError(f"unknown channel {channel!r}")
    folder = Path(folder) / f"channel_{channel}"
    _run(ac_deck(channel), folder, "ac")
    _run(step_deck(channel), folder, "step")
    dc = _read(folder / "dc.dat", 5, "operating point", min_rows=1)
    ac = _read(folder / "ac.dat", 5, "AC")
    step = _read(folder / "step.dat", 2, "step")
    return response(dc, ac, step)


def response(dc, ac, step):
    """H(f), Z_in(f), h(t) and the step check from the parsed outputs.

    dc: [index, v(outp), v(outn), i(vp), i(vn)] of the operating point (pads at +-0.5 V);
    ac: [f, re H, im H, re I, im I] (wrdata writes complex vectors as pairs; I the differential
    current into the pads for 1 V across them); step: [t, v_far,diff] for a 1 V step of STEP_RISE.
    """
    f = ac[:, 0]
    if not (np.allclose(np.diff(f), DF, rtol=1e-6) and abs(f[0] - DF) < 1e-3):
        raise ChannelError("AC grid is not the uniform DF grid from DF")
    if len(f) != NFFT // 2:
        raise ChannelError(f"AC grid has {len(f)} points, not {NFFT // 2}")
    h_ac = ac[:, 1] + 1j * ac[:, 2]
    i_ac = ac[:, 3] + 1j * ac[:, 4]
    h0 = float(dc[0, 1] - dc[0, 2])                      # 1 V across the pads at DC
    if not 0.3 < h0 <= 1.0:
        raise ChannelError(f"DC transfer {h0} is not a passive channel's")
    spectrum = np.concatenate([[h0], h_ac])
    # impulse response on DT: irfft of the one-sided spectrum; h[n] DT is the response in [n DT)
    h = np.fft.irfft(spectrum, n=NFFT) / DT
    z_in = 1.0 / i_ac
    t_step, v_step = step[:, 0], step[:, 1]
    check = step_check(h, t_step, v_step)
    r_dc = 1.0 / float(-dc[0, 3])                         # 1 V across, current into the p pad
    if not 50 < r_dc < 200:
        raise ChannelError(f"DC load {r_dc} ohm is not a 100 ohm termination's")
    return {"f": f, "H": h_ac, "h0": h0, "z_in": z_in, "h": h, "dt": DT, "step_check": check,
            "r_dc": r_dc}


def step_from_impulse(h, t):
    """The response to the deck's step (0 to 1 V over STEP_RISE from STEP_START) from h.

    The unit step response at n DT is the trapezoidal integral of h over [0, n DT]; the ramp's
    response is that averaged over the STEP_RISE before (trapezoidal weights)."""
    n = np.arange(len(h))
    s = (np.cumsum(h) - 0.5 * (h + h[0])) * DT
    k = int(round(STEP_RISE / DT))
    w = np.ones(k + 1)
    w[0] = w[-1] = 0.5
    ramp = np.convolve(s, w / k)[:len(s)]
    return np.interp(t - STEP_START, n * DT, ramp, left=0.0)


def step_check(h, t, v):
    """Largest difference between the ngspice step and the step from h, relative to its final
    value, over the step transient; and the times at which each crosses half its final value."""
    model = step_from_impulse(h, t)
    final = v[-1]
    err = float(np.max(np.abs(model - v)) / abs(final))
    half = lambda y: float(t[np.argmax(y >= 0.5 * final)])
    return {"max_rel_diff": err, "t50_spice": half(v), "t50_fft": half(model), "final_spice": float(final),
            "final_fft": float(model[-1])}


def channel_arrays(resp):
    """The parts of a response that the link needs, as plain arrays."""
    return {"h": resp["h"], "dt": resp["dt"], "f": resp["f"], "H": resp["H"], "z_in": resp["z_in"],
            "h0": resp["h0"]}
