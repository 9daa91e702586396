"""Shared helpers for the channel models in benches/channels/.

Used by benches/channels/fit.py (plot and figures) and tests/test_channels.py:
- ngspice decks for an AC run and a single-bit transient of a channel between 50 ohm
  single-ended ports (100 ohm differential), and a runner that checks ngspice's exit;
- readers of the wrdata files those decks write (they raise ChannelDataError on a missing,
  empty or garbled file);
- the pulse response from an FFT of the sampled S21 (scikit-rf) and its comparison with the
  ngspice transient.

Conventions: each of inp and inn is driven by its own source through 50 ohm, with EMFs +e and -e,
so the incident differential wave is e; each of outp and outn is loaded by 50 ohm to ground.
Then Sdd21 = (v(outp) - v(outn)) / e, and it equals the single-ended S21 of one line because
the two lines are identical and uncoupled.
"""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import numpy as np

Z0 = 50.0                 # single-ended reference impedance (100 ohm differential)
UI = 1.0 / 3.0e9          # 333.33 ps
EDGE = 20e-12             # 0-100 % rise and fall of the bench pulse
PULSE_DELAY = 100e-12     # start of the pulse's rising edge
AC_DF = 10e6              # AC grid: 10 MHz to 40 GHz in 10 MHz steps (uniform, for the FFT)
AC_FSTOP = 40e9
AC_POINTS = int(round(AC_FSTOP / AC_DF))   # 4000 points, the first at AC_DF


class ChannelDataError(ValueError):
    """An ngspice output file is missing, empty or not what the deck should have written."""


# ----------------------------------------------------------------------------- decks and runner

def _bench_head(channel_file: Path, subckt: str, title: str) -> str:
    return (f"* {title}\n"
            f".include {Path(channel_file).resolve()}\n"
            f"X1 inp inn outp outn {subckt}\n"
            f"RSP sp inp {Z0:g}\n"
            f"RSN sn inn {Z0:g}\n"
            f"RLP outp 0 {Z0:g}\n"
            f"RLN outn 0 {Z0:g}\n")


def ac_deck(channel_file: Path, subckt: str, outfile: Path) -> str:
    """AC deck: Sdd21 sampled from AC_DF to AC_FSTOP in AC_DF steps, written by wrdata."""
    return (_bench_head(channel_file, subckt, f"AC of {subckt}: Sdd21 between 50 ohm ports")
            + "VSP sp 0 dc 0 ac 1\n"
            + "VSN sn 0 dc 0 ac 1 180\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + f"ac lin {AC_POINTS} {AC_DF:g} {AC_FSTOP:g}\n"
            + "let sdd21 = v(outp) - v(outn)\n"
            + f"wrdata {Path(outfile).resolve()} sdd21\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def tran_deck(channel_file: Path, subckt: str, outfile: Path, tstop: float,
              tstep: float = 1e-12) -> str:
    """Transient deck: one bit (UI wide at 50 %, EDGE edges) of +-1 V EMF behind 50 ohm each.

    The incident differential wave is 1 V, so v(outp) - v(outn) is the pulse response of Sdd21.
    """
    pw = UI - EDGE   # flat top; 50 % to 50 % width is then exactly one UI
    pulse = f"{PULSE_DELAY:g} {EDGE:g} {EDGE:g} {pw:.6g} 1"
    return (_bench_head(channel_file, subckt, f"single-bit pulse through {subckt}")
            + f"VSP sp 0 pulse(0 1 {pulse})\n"
            + f"VSN sn 0 pulse(0 -1 {pulse})\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + f"tran {tstep:g} {tstop:g} 0 {tstep:g}\n"
            + "let vdiff = v(outp) - v(outn)\n"
            + f"wrdata {Path(outfile).resolve()} vdiff\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def run_ngspice(deck: str, workdir: Path, name: str) -> Path:
    """Write DECK to WORKDIR/NAME.cir, run ngspice in batch, raise on a failed run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    log = workdir / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", str(cir)], stdout=fh, stderr=subprocess.STDOUT,
                              cwd=workdir, env=env, timeout=300)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if ln.lower().lstrip().startswith(("error", "fatal"))]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {cir} (exit {proc.returncode}); see {log}")
    return log


# ----------------------------------------------------------------------------- readers

def _read_wrdata(path: Path, scale: str, ncols: int) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ChannelDataError(f"{path}: empty file")
    head = lines[0].split()
    if not head or head[0] != scale or len(head) != ncols:
        raise ChannelDataError(f"{path}: header {lines[0]!r} is not a wrdata header over {scale}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != ncols:
            raise ChannelDataError(f"{path}:{n}: {len(parts)} columns, expected {ncols}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise ChannelDataError(f"{path}:{n}: not a number ({exc})") from None
    if len(rows) < 2:
        raise ChannelDataError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ChannelDataError(f"{path}: {scale} does not increase")
    return data


def read_ac(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and complex Sdd21 from the AC deck's wrdata file."""
    d = _read_wrdata(path, "frequency", 3)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def read_tran(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time (s) and v(outp) - v(outn) (V) from the transient deck's wrdata file."""
    d = _read_wrdata(path, "time", 2)
    return d[:, 0], d[:, 1]


def check_ac_grid(f: np.ndarray) -> None:
    """The FFT needs the uniform grid that ac_deck asks for."""
    if len(f) != AC_POINTS or abs(f[0] - AC_DF) > 1.0 or np.max(np.abs(np.diff(f) - AC_DF)) > 10.0:
        raise ChannelDataError("AC data is not on the uniform 10 MHz grid to 40 GHz")


def loss_db_at(f: np.ndarray, s21: np.ndarray, f0: float) -> float:
    """Insertion loss (positive dB) at f0, interpolated in dB between AC points."""
    return float(-np.interp(f0, f, 20 * np.log10(np.abs(s21))))


# ----------------------------------------------------------------------------- pulse from the FFT

def bench_pulse(t: np.ndarray) -> np.ndarray:
    """The transient deck's incident differential pulse (1 V, trapezoid), at times t."""
    t0 = PULSE_DELAY
    t1 = t0 + EDGE
    t2 = t1 + (UI - EDGE)
    t3 = t2 + EDGE
    return np.interp(t, [t0, t1, t2, t3], [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def fft_pulse_response(f: np.ndarray, s21: np.ndarray, tstop: float,
                       dt: float = 1e-12) -> tuple[np.ndarray, np.ndarray]:
    """Pulse response from the sampled S21: scikit-rf extrapolates it to DC and gives the
    impulse response (no window, zero padding to reach a time step near dt); that impulse
    response is convolved with bench_pulse. Returns times 0..tstop and volts."""
    import skrf
    from scipy.signal import fftconvolve

    check_ac_grid(f)
    freq = skrf.Frequency.from_f(f, unit="Hz")
    ntw = skrf.Network(frequency=freq, s=s21.reshape(-1, 1, 1), z0=Z0, name="sdd21")
    ntw = ntw.extrapolate_to_dc(kind="linear")
    df = ntw.f[1] - ntw.f[0]
    m = len(ntw.f)
    n_wanted = int(np.ceil(1.0 / (df * dt)))
    pad = max(0, (n_wanted + 1) // 2 - m)
    t_ir, ir = ntw.impulse_response(window=None, pad=pad)
    ir = np.real(ir)
    step = t_ir[1] - t_ir[0]
    tp = np.arange(0.0, PULSE_DELAY + UI + 2 * EDGE + 2 * step, step)
    y = fftconvolve(ir, bench_pulse(tp))        # y[i] at t_ir[0] + i * step
    ty = t_ir[0] + step * np.arange(len(y))
    keep = (ty >= 0.0) & (ty <= tstop + step)
    return ty[keep], y[keep]


def compare_pulses(t_sp: np.ndarray, v_sp: np.ndarray, t_fft: np.ndarray, v_fft: np.ndarray,
                   dt: float = 0.25e-12) -> dict:
    """Peak amplitude, peak time and the whole waveform of two pulse responses.

    Both are resampled on a common grid of step dt over the span they share; the peak is
    refined by a parabola through the three samples around the maximum."""
    t0 = max(t_sp[0], t_fft[0])
    t1 = min(t_sp[-1], t_fft[-1])
    t = np.arange(t0, t1, dt)
    a = np.interp(t, t_sp, v_sp)
    b = np.interp(t, t_fft, v_fft)

    def peak(v):
        i = int(np.argmax(v))
        if 0 < i < len(v) - 1:
            y0, y1, y2 = v[i - 1], v[i], v[i + 1]
            den = y0 - 2 * y1 + y2
            x = 0.5 * (y0 - y2) / den if den != 0 else 0.0
            return y1 - 0.25 * (y0 - y2) * x, t[i] + x * dt
        return v[i], t[i]

    pa, ta = peak(a)
    pb, tb = peak(b)
    return {
        "peak_spice": float(pa), "peak_fft": float(pb),
        "peak_rel_err": float((pa - pb) / pb),
        "tpeak_spice": float(ta), "tpeak_fft": float(tb),
        "tpeak_diff": float(ta - tb),
        "max_abs_diff_rel_peak": float(np.max(np.abs(a - b)) / pb),
        "rms_diff_rel_peak": float(np.sqrt(np.mean((a - b) ** 2)) / pb),
    }


# ----------------------------------------------------------------------------- one channel, end to end

def simulate_channel(channel_file: Path, subckt: str, workdir: Path, tstop: float) -> dict:
    """AC and single-bit transient of one channel in ngspice, plus the FFT pulse from the AC."""
    workdir = Path(workdir)
    ac_out = workdir / f"{subckt}_ac.dat"
    tr_out = workdir / f"{subckt}_tran.dat"
    run_ngspice(ac_deck(channel_file, subckt, ac_out), workdir, f"{subckt}_ac")
    f, s21 = read_ac(ac_out)
    run_ngspice(tran_deck(channel_file, subckt, tr_out, tstop), workdir, f"{subckt}_tran")
    t_sp, v_sp = read_tran(tr_out)
    t_fft, v_fft = fft_pulse_response(f, s21, tstop)
    cmp = compare_pulses(t_sp, v_sp, t_fft, v_fft)
    return {"f": f, "s21": s21, "t_spice": t_sp, "v_spice": v_sp,
            "t_fft": t_fft, "v_fft": v_fft, "compare": cmp}
