"""Figures measured on simulated waveforms, as the specification's notes on each row define them.

Far-end bits and eye (lane rows), energy per bit, single-ended output impedance (replica rows) and
post-cursor de-emphasis (deemph rows). Times in seconds, voltages in volts, currents in amperes,
unless a name says otherwise (_mv, _ui, _pj_per_bit, _db).
"""

from dataclasses import dataclass

import numpy as np

# align(): a latency is a clear match when at least 90 % of the bits agree with it (score 0.8 on
# the +-1 scale) and every other latency scores at least 0.25 lower; latencies with fewer than
# ALIGN_MIN_BITS bits overlapping are not considered. (Near a crossing, or with the polarity
# swapped, a PRBS7 pattern can agree with some latency on 75 % of its bits.)
ALIGN_MIN_SCORE = 0.8
ALIGN_MIN_LEAD = 0.25
ALIGN_MIN_BITS = 32
# The latency search range (UI). It stays below PRBS7's period of 127 so that a repeated PRBS7
# pattern has one latency in range.
MAX_LATENCY_UI = 100

# deemph_summary(): the top of the de-emphasis range that the step row covers.
DEEMPH_TOP_DB = 6.0


def sample(t, v, times):
    """v(times) by linear interpolation between the record's points (t strictly increasing).

    Raises ValueError if any of the times lies outside the record [t[0], t[-1]].
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"need matching 1-D t and v of 2 points or more, got {t.shape}, {v.shape}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("record time does not increase strictly")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling times [{times.min():.6g}, {times.max():.6g}] s fall outside "
                         f"the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.interp(times, t, v)


def latency_scores(sent_bits, rx_samples, max_latency=MAX_LATENCY_UI):
    """Agreement of the received samples with the sent bits at each latency L = 0..max_latency.

    score[L] = mean over k of (2 sent_bits[k] - 1) * sign(rx_samples[k + L]), over the k for which
    both exist: +1 when every sign agrees, near 0 for an unrelated latency. nan where fewer than
    ALIGN_MIN_BITS bits overlap.
    """
    symbols = 2.0 * _bits(sent_bits) - 1.0
    signs = np.sign(np.asarray(rx_samples, dtype=float))
    scores = np.full(max_latency + 1, np.nan)
    for latency in range(max_latency + 1):
        overlap = min(len(symbols), len(signs) - latency)
        if overlap >= ALIGN_MIN_BITS:
            scores[latency] = np.mean(symbols[:overlap] * signs[latency:latency + overlap])
    return scores


def align(sent_bits, rx_samples, max_latency=MAX_LATENCY_UI):
    """The integer latency L (UI) at which rx_samples[k + L] best carries sent_bits[k].

    rx_samples are far-end samples taken one per UI at one phase, rx_samples[m] in UI m, UI 0 being
    the one in which sent bit 0 was launched. The latency is the one of highest latency_scores();
    it must be a clear match (ALIGN_MIN_SCORE, ALIGN_MIN_LEAD), or ValueError is raised.
    """
    scores = latency_scores(sent_bits, rx_samples, max_latency)
    if np.all(np.isnan(scores)):
        raise ValueError(f"fewer than {ALIGN_MIN_BITS} samples overlap the sent bits at any latency")
    best = int(np.nanargmax(scores))
    others = np.delete(scores, best)
    runner_up = np.nanmax(others) if np.any(~np.isnan(others)) else -1.0
    if scores[best] < ALIGN_MIN_SCORE or scores[best] - runner_up < ALIGN_MIN_LEAD:
        raise ValueError(f"no clear latency: best {best} UI scores {scores[best]:.3f}, "
                         f"the next best {runner_up:.3f}")
    return best


@dataclass(frozen=True)
class EyeResult:
    """Far-end comparison of compare_bits(); per-phase arrays are indexed by phase p = 0..n-1."""

    bits_compared: int
    bit_errors: int             # at the best phase
    eye_height_mv: float        # at the best phase
    eye_width_ui: float
    best_phase_ui: float        # p / n_phases of the best delay
    latency_ui: int             # the best delay's UI: bit k is sampled in far-end UI k + latency
    phases_ui: np.ndarray       # p / n_phases
    heights_mv: np.ndarray      # eye height at each phase (a bathtub)
    errors: np.ndarray          # compared bits off their side of 0 V at each phase
    latencies_ui: np.ndarray    # the latency each phase belongs to (differs across a wrap)


def compare_bits(t, vdiff, sent_bits, t_first, ui, skip_bits, n_phases=64,
                 max_latency_ui=MAX_LATENCY_UI):
    """Compare the far-end differential waveform with the bits sent, and measure its eye.

    Sent bit k is launched at the driver at t_first + k ui. A sampling point is a delay of
    J / n_phases UI after launch: bit k is sampled at t_first + (k + J / n_phases) ui, which lies in
    far-end UI k + latency at phase p, with latency = J // n_phases and p = J % n_phases. Working in
    delays rather than phases makes the bit each phase belongs to explicit, so an eye that wraps
    across the UI boundary is one span.

    Steps:
    1. At each phase, the latency that best matches (latency_scores()); the phase and latency of
       the highest score, checked with align(), give a first sampling point.
    2. Over the two UI of delays centred on that point, find the eye centre (below); the window
       of n_phases delays (one UI) centred on it is the set of phases measured.
    3. Compared bits: bits k >= skip_bits of sent_bits whose samples at every phase of the window
       lie inside the record.
    At each delay of the window:
      - a bit is on its own side when a one samples above 0 V and a zero below 0 V; errors counts
        the compared bits that are not;
      - height = lowest sample of the ones minus highest sample of the zeros (negative when closed).
    Figures:
      - eye_width_ui: the longest run of adjacent delays at which every compared bit is on its own
        side, times 1 / n_phases UI (each phase standing for 1 / n_phases UI);
      - best phase: the middle of that run (the earlier of two middle delays when the run is even,
        the earlier run of two equally long); if no delay is open, the delay of largest height;
      - bit_errors, eye_height_mv: errors and height at the best phase;
      - best_phase_ui = p / n_phases and latency_ui of the best delay, as defined above;
      - bits_compared: the number of compared bits.
    Raises ValueError when the latency is not clear, or no ones or no zeros are compared.
    """
    sent = _bits(sent_bits)
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    n = int(n_phases)
    if n < 2 or not ui > 0 or not 0 <= skip_bits < len(sent):
        raise ValueError(f"bad arguments: n_phases {n_phases}, ui {ui}, skip_bits {skip_bits} "
                         f"of {len(sent)} bits")

    # 1. First sampling point: the phase and latency that best match.
    def samples_at_phase(p):
        last_ui = int(np.floor((t[-1] - t_first) / ui - p / n))
        return sample(t, vdiff, t_first + (np.arange(skip_bits, last_ui + 1) + p / n) * ui)

    scores = [latency_scores(sent[skip_bits:], samples_at_phase(p), max_latency_ui)
              for p in range(n)]
    best_scores = [np.nanmax(s) if np.any(~np.isnan(s)) else -np.inf for s in scores]
    p_first = int(np.argmax(best_scores))
    latency_first = align(sent[skip_bits:], samples_at_phase(p_first), max_latency_ui)
    j_first = latency_first * n + p_first

    # 2. The eye centre over two UI of delays around it, then the one-UI window centred there.
    scan = np.arange(j_first - n, j_first + n)
    bits = _bits_inside(t, len(sent), skip_bits, t_first, ui, scan / n)
    heights, errors = _eye_at_delays(t, vdiff, sent, bits, t_first, ui, scan / n)
    centre = scan[_eye_centre(heights, errors)]
    window = np.arange(centre - (n - 1) // 2, centre - (n - 1) // 2 + n)  # holds a run of <= n

    # 3. The compared bits and the eye over the window.
    bits = _bits_inside(t, len(sent), skip_bits, t_first, ui, window / n)
    heights, errors = _eye_at_delays(t, vdiff, sent, bits, t_first, ui, window / n)
    best = _eye_centre(heights, errors)
    _, run_length = _widest_run(errors == 0)

    order = np.argsort(window % n)  # window delays in phase order 0..n-1
    return EyeResult(
        bits_compared=len(bits),
        bit_errors=int(errors[best]),
        eye_height_mv=float(heights[best] * 1e3),
        eye_width_ui=run_length / n,
        best_phase_ui=(window[best] % n) / n,
        latency_ui=int(window[best] // n),
        phases_ui=np.arange(n) / n,
        heights_mv=heights[order] * 1e3,
        errors=errors[order],
        latencies_ui=window[order] // n,
    )


def _bits(sent_bits):
    """sent_bits as an integer array, checked to hold only 0 and 1."""
    bits = np.asarray(sent_bits).astype(int)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("sent bits must be a flat sequence of 0 and 1")
    return bits


def _bits_inside(t, n_sent, skip_bits, t_first, ui, delays_ui):
    """Indices k >= skip_bits of the sent bits whose samples at all the delays lie in the record."""
    k = np.arange(skip_bits, n_sent)
    inside = ((t_first + (k + delays_ui.min()) * ui >= t[0])
              & (t_first + (k + delays_ui.max()) * ui <= t[-1]))
    return k[inside]


def _eye_at_delays(t, vdiff, sent, bits, t_first, ui, delays_ui):
    """Eye height (V) and count of bits off their side of 0 V, at each delay, over the given bits."""
    values = sent[bits]
    if not (np.any(values == 1) and np.any(values == 0)):
        raise ValueError(f"{len(bits)} compared bits: the eye needs both ones and zeros")
    v = sample(t, vdiff, t_first + (bits[None, :] + delays_ui[:, None]) * ui)
    ones, zeros = v[:, values == 1], v[:, values == 0]
    heights = ones.min(axis=1) - zeros.max(axis=1)
    errors = np.sum(ones <= 0, axis=1) + np.sum(zeros >= 0, axis=1)
    return heights, errors


def _eye_centre(heights, errors):
    """Index of the middle of the widest open run of delays, or of the largest height if none."""
    start, length = _widest_run(errors == 0)
    if length == 0:
        return int(np.argmax(heights))
    return start + (length - 1) // 2


def _widest_run(flags):
    """(start, length) of the first longest run of True in flags; length 0 if there is none."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def mean_power(t, i, vdd, t0, t1, *, convention):
    """Mean power drawn from a supply over [t0, t1]: (1 / (t1 - t0)) * integral of vdd * i_drawn dt.

    The integral is the trapezoidal rule over the record's points inside [t0, t1] and the two
    ends, where vdd * i_drawn is interpolated linearly.
    vdd: the supply voltage, a number or an array on t.
    convention (no default) says which way i is counted:
      "ngspice_branch": i is ngspice's i(Vsupply), the current through the source from its + node
        to its - node, negative while the source delivers current: i_drawn = -i;
      "drawn": i is the current the circuit draws from the supply: i_drawn = i.
    Raises ValueError if [t0, t1] is empty or outside the record.
    """
    if convention == "ngspice_branch":
        sign = -1.0
    elif convention == "drawn":
        sign = 1.0
    else:
        raise ValueError(f"convention must be 'ngspice_branch' or 'drawn', got {convention!r}")
    t = np.asarray(t, dtype=float)
    power = sign * np.asarray(vdd, dtype=float) * np.asarray(i, dtype=float)
    power = np.broadcast_to(power, t.shape)
    if not t1 > t0:
        raise ValueError(f"empty interval [{t0}, {t1}]")
    inner = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inner], [t1]])
    values = np.concatenate([sample(t, power, [t0]), power[inner], sample(t, power, [t1])])
    return float(np.trapezoid(values, times) / (t1 - t0))


def energy_pj_per_bit(t, i_supply, vdd, t0, t1, bitrate=3e9, *, convention):
    """Energy per bit in pJ: mean_power(t, i_supply, vdd, t0, t1) / bitrate * 1e12.

    [t0, t1] should span the compared bits; convention as for mean_power(). Raises ValueError when
    the mean power drawn is not positive (a supply that draws nothing, or a wrong convention).
    """
    power = mean_power(t, i_supply, vdd, t0, t1, convention=convention)
    if not power > 0:
        raise ValueError(f"mean power drawn is {power:.6g} W: not positive; check the convention")
    return power / bitrate * 1e12


def zout_pu(vdd, v_pad, i_pad):
    """Pull-up output impedance driving high: (vdd - v_pad) / i_pad.

    i_pad: the current flowing out of the pad into the load (positive when driving high).
    Raises ValueError unless the result is a positive finite resistance.
    """
    return _positive_ohms((vdd - v_pad) / i_pad if i_pad else np.inf, "pull-up")


def zout_pd(v_pad, i_pad):
    """Pull-down output impedance driving low: v_pad / i_pad.

    i_pad: the current flowing from the load into the pad (positive when driving low).
    Raises ValueError unless the result is a positive finite resistance.
    """
    return _positive_ohms(v_pad / i_pad if i_pad else np.inf, "pull-down")


def _positive_ohms(value, what):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{what} impedance {value} ohm is not a positive resistance: "
                         "check the current direction")
    return float(value)


def deemph_db(v_first, v_steady):
    """Post-cursor de-emphasis: 20 log10(v_first / v_steady).

    v_first: the differential level at the centre of the first bit after a transition; v_steady:
    at the centre of the fourth identical bit. Both of one sign (either polarity of transition).
    """
    ratio = v_first / v_steady if v_steady else np.inf
    if not (np.isfinite(ratio) and ratio > 0):
        raise ValueError(f"levels {v_first} and {v_steady} V give no de-emphasis ratio")
    return float(20.0 * np.log10(ratio))


def deemph_summary(levels_db):
    """(deemph_min_db, deemph_max_db, deemph_step_max_db) of de-emphasis levels by setting.

    levels_db[k]: the de-emphasis at post setting k = 0, 1, ..., in dB.
      - deemph_min_db: the level at the lowest setting, k = 0;
      - deemph_max_db: the level at the highest setting, the last k;
      - deemph_step_max_db: the largest |levels_db[k + 1] - levels_db[k]| between adjacent
        settings from k = 0 to the first setting at or above DEEMPH_TOP_DB (6 dB), that setting
        included. If no setting reaches 6 dB the step is taken over all settings (and
        deemph_max_db then misses its 6 dB minimum); if k = 0 already does, there is no step
        and it is 0 (deemph_min_db then misses its maximum).
    """
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise ValueError(f"need two or more finite levels, got {levels_db!r}")
    reached = np.flatnonzero(levels >= DEEMPH_TOP_DB)
    top = reached[0] if len(reached) else len(levels) - 1
    steps = np.abs(np.diff(levels[:top + 1]))
    step_max = float(steps.max()) if len(steps) else 0.0
    return float(levels[0]), float(levels[-1]), step_max
