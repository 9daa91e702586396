"""The bit-by-bit link: the driver's pad waveform through the channel, the far-end eye, and an
error-rate estimate.

Far end (model/channel.py):  v_far[n] = sum_m v_pad[m] h[n - m] DT  (an FFT convolution in
blocks, overlap-add), with v_pad from the driver's segment lookup (model/driver.py) on the grid
DT = UI / S and h the channel's impulse response from the pads' differential voltage to the far
end's (400 ns long). Pad waveforms taken on the long channel are moved to another channel by the
source-and-load ratio (move_pad_filter): the driver is a source of impedance Z_s(f) (the half's
small-signal output impedance, differential) behind which V_pad = E Z_in / (Z_s + Z_in), so

    V_pad,other = V_pad,long (Z_in,other / (Z_s + Z_in,other)) ((Z_s + Z_in,long) / Z_in,long).

Samples: bit k's pad centre is sample (k + 1) S of the synthesized record (segment k - 1 ends
there); a sampling delay D (samples) takes bit k at sample (k + 1) S + D. The eye follows the
specification's notes (rows.md, lane): at each delay, the height is the lowest one minus the
highest zero, a bit is in error when it lies on the wrong side of 0 V; the width is the longest run
of delays, within one UI, at which every bit is on its own side, times 1 / S UI; the best delay is
the middle of that run (the earlier middle, the earlier of equal runs), or the delay of largest
height when none is open.

Noise and jitter: v_noisy = v_far(t + delta_k) + n_k at the best delay, with delta the transmit
timing error of each UI boundary (ps rms, normal, seeded) and n the random noise at the sampler
(mV rms, normal, seeded). The error rate estimated at the best delay, from the noiseless samples
s_k and slopes v'_k there:

    BER = mean_k Q(|s_k| / sigma_k) for bits on their side (1 - Q for bits on the wrong side),
    sigma_k^2 = sigma_n^2 + (sigma_t v'_k)^2,

an estimate (Gaussian tails extrapolated far beyond the bits simulated), not a count.
"""
import numpy as np
from scipy import signal, special

UI = 1 / 3e9


class LinkError(RuntimeError):
    """An eye that cannot be measured (no latency found, no ones or zeros, too few bits)."""


def far_end(pad, h, dt):
    """v_far = pad convolved with h (times dt), the same length as pad."""
    return signal.oaconvolve(np.asarray(pad, float), np.asarray(h, float) * dt)[:len(pad)]


def move_pad_filter(f, z_s, z_in_from, z_in_to, nfft):
    """The frequency response (one-sided, nfft points) that moves a pad waveform taken on one
    channel (input impedance z_in_from) to another (z_in_to), for a source of impedance z_s
    (all on the grid f, DC first taken as the first point's ratio)."""
    ratio = (z_in_to / (z_s + z_in_to)) * ((z_s + z_in_from) / z_in_from)
    return np.concatenate([[ratio[0].real], ratio])[: nfft // 2 + 1]


def apply_filter(v, response, nfft_block):
    """Filter v by a one-sided frequency response given on the FFT grid of nfft_block points
    (its impulse response, which is short, by overlap-add)."""
    kernel = np.fft.irfft(response, n=nfft_block)
    kernel = np.roll(kernel, nfft_block // 2)       # centre the (two-sided) kernel
    out = signal.oaconvolve(np.asarray(v, float), kernel)
    return out[nfft_block // 2: nfft_block // 2 + len(v)]


def samples_at(v, n_bits, S, delay):
    """The samples of bits 0 .. n_bits - 1 at delay (samples after the pad centre)."""
    idx = (np.arange(n_bits) + 1) * S + delay
    if idx[-1] >= len(v) or idx[0] < 0:
        raise LinkError(f"delay {delay} puts the last bit's sample beyond the record")
    return v[idx]


def _eye_at(v, bits, S, delays, first, stop):
    sel = np.arange(first, stop)
    ones, zeros = bits[sel] == 1, bits[sel] == 0
    if not (ones.any() and zeros.any()):
        raise LinkError("the eye needs both ones and zeros")
    heights = np.empty(len(delays))
    errors = np.empty(len(delays), dtype=np.int64)
    for i, d in enumerate(delays):
        s = v[(sel + 1) * S + d]
        heights[i] = s[ones].min() - s[zeros].max()
        errors[i] = np.count_nonzero(s[ones] <= 0) + np.count_nonzero(s[zeros] >= 0)
    return heights, errors


def _widest_run(flags):
    best_start, best_len, start = 0, 0, None
    for i, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = i
        elif not flag and start is not None:
            if i - start > best_len:
                best_start, best_len = start, i - start
            start = None
    return best_start, best_len


def _centre(heights, errors):
    start, length = _widest_run(errors == 0)
    return int(np.argmax(heights)) if length == 0 else start + (length - 1) // 2


def eye(v, bits, S, first, stop=None, max_latency_ui=40):
    """The far-end eye of bits[first:stop] in the synthesized record v (module docstring).

    Returns dict: delay (samples of the best delay), height_v, width_ui, errors, bits, and the
    per-delay heights and errors over the window. The latency is the whole-UI delay at which the
    samples best carry the bits (a clear match, or LinkError).
    """
    bits = np.asarray(bits, dtype=np.int64)
    stop = len(bits) if stop is None else int(stop)
    n = stop - first
    if n < 32:
        raise LinkError(f"only {n} bits to compare")
    # first sampling point: the delay (on a coarse grid of S/8) whose signs best match the bits
    last = len(v) - (stop + 1) * S - 2
    coarse = np.arange(0, min(max_latency_ui * S, last), max(1, S // 8))
    if len(coarse) == 0:
        raise LinkError("the record is too short for the bits")
    sym = 2 * bits[first:stop] - 1
    score = np.array([np.mean(sym * np.sign(v[(np.arange(first, stop) + 1) * S + d])) for d in coarse])
    d0 = int(coarse[np.argmax(score)])
    if score.max() < 0.8:
        raise LinkError(f"no delay carries the bits (best agreement {score.max():.3f})")
    scan = np.arange(max(0, d0 - S), min(last, d0 + S))
    heights, errors = _eye_at(v, bits, S, scan, first, stop)
    centre = int(scan[_centre(heights, errors)])
    window = np.arange(centre - (S - 1) // 2, centre - (S - 1) // 2 + S)
    window = window[(window >= 0) & (window <= last)]
    heights, errors = _eye_at(v, bits, S, window, first, stop)
    best = _centre(heights, errors)
    _, run = _widest_run(errors == 0)
    return {"delay": int(window[best]), "height_v": float(heights[best]), "width_ui": run / S,
            "errors": int(errors[best]), "bits": int(n), "window": window, "heights_v": heights,
            "errors_by_delay": errors}


def ber_estimate(v, bits, S, first, delay, sigma_v, sigma_t, dt, stop=None):
    """log10 of the estimated error rate of bits[first:stop] at `delay` (module docstring), and
    its terms."""
    bits = np.asarray(bits, dtype=np.int64)
    sel = np.arange(first, len(bits) if stop is None else stop)
    if (sel[-1] + 1) * S + delay + 1 >= len(v):
        raise LinkError("the record is too short for the bits at this delay")
    idx = (sel + 1) * S + delay
    s = v[idx]
    slope = (v[idx + 1] - v[idx - 1]) / (2 * dt)
    sigma = np.sqrt(sigma_v ** 2 + (sigma_t * slope) ** 2)
    if not np.all(sigma > 0):
        raise LinkError("the stated noise and jitter are zero: no error rate to estimate")
    margin = np.where(bits[sel] == 1, s, -s)          # positive on the bit's own side
    log_p = special.log_ndtr(-margin / sigma)          # P(noise takes the sample across 0)
    log_ber = special.logsumexp(log_p) - np.log(len(sel))
    return float(log_ber / np.log(10)), {"worst_margin_v": float(margin.min()),
                                         "worst_sigma_v": float(sigma[np.argmin(margin)])}


def noisy_errors(v_jittered, bits, S, first, delay, sigma_v, rng, stop=None):
    """Errors of bits[first:stop] at `delay` of the jittered far end with the sampler's noise
    added (seeded)."""
    bits = np.asarray(bits, dtype=np.int64)
    sel = np.arange(first, len(bits) if stop is None else stop)
    if (sel[-1] + 1) * S + delay >= len(v_jittered):
        raise LinkError("the record is too short for the bits at this delay")
    s = v_jittered[(sel + 1) * S + delay] + sigma_v * rng.standard_normal(len(sel))
    return int(np.count_nonzero((s > 0) != (bits[sel] == 1)))
