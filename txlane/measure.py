"""Figures measured on simulated waveforms, as the specification's notes on each row define them.

Far-end bits and eye (lane rows), over one record or over several segments of one sequence,
energy per bit, single-ended output impedance (replica rows) and post-cursor de-emphasis levels
(deemph rows; txlane.deemph takes them from a waveform; txlane.rl gives the return loss). Times
in seconds, voltages in volts, currents in amperes, unless a name says otherwise (_mv, _ui,
_pj_per_bit, _db).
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

    Raises ValueError if any of the times lies outside the record [t[0], t[-1]], or if the record
    or the times hold a value that is not a finite number (a nan is never taken as a level).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"need matching 1-D t and v of 2 points or more, got {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not a finite number (nan or inf)")
    if not np.all(np.isfinite(times)):
        raise ValueError("a sampling time is not a finite number")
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
    ALIGN_MIN_BITS bits overlap. Raises ValueError when a sample is not a finite number.
    """
    symbols = 2.0 * _bits(sent_bits) - 1.0
    rx = np.asarray(rx_samples, dtype=float)
    if rx.ndim != 1 or not np.all(np.isfinite(rx)):
        raise ValueError("received samples must be a flat sequence of finite numbers (no nan)")
    signs = np.sign(rx)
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
    """Far-end comparison of compare_bits() or compare_segments(); per-phase arrays are indexed by
    phase p = 0..n-1."""

    bits_compared: int          # over every segment
    bit_errors: int             # at the best phase
    eye_height_mv: float        # at the best phase
    eye_width_ui: float
    best_phase_ui: float        # p / n_phases of the best delay
    latency_ui: int             # the best delay's UI: bit k is sampled in far-end UI k + latency
    phases_ui: np.ndarray       # p / n_phases
    heights_mv: np.ndarray      # eye height at each phase (a bathtub)
    errors: np.ndarray          # compared bits off their side of 0 V at each phase
    latencies_ui: np.ndarray    # the latency each phase belongs to (differs across a wrap)
    compared: tuple = ()        # per segment (first, stop): its sent bits first..stop-1 compared


@dataclass(frozen=True, eq=False)
class Segment:
    """One transient of a sequence sent as several independent transients.

    t, vdiff: the segment's far-end record (s, V), its time counted from its own start;
    sent_bits: the bits this transient sends, its settling prefix first (taken from the sequence,
    so that its compared bits follow the same bits as in the whole sequence); sent bit k is launched
    at t_first + k UI of this record; skip_bits: the leading bits left out (at least the prefix).
    """

    t: np.ndarray
    vdiff: np.ndarray
    sent_bits: np.ndarray
    t_first: float
    skip_bits: int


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
      - bits_compared: the number of compared bits; compared: ((first, stop),), the compared bits
        being first..stop-1.
    This is compare_segments() with one segment.
    Raises ValueError when the latency is not clear, no ones or no zeros are compared, or the
    record holds a value that is not a finite number.
    """
    return compare_segments([Segment(t, vdiff, sent_bits, t_first, skip_bits)], ui, n_phases,
                            max_latency_ui)


# compare_segments(): segments whose eye centres lie further apart than this (UI) do not share one
# latency and clock timing. (Segments of one sequence through one lane differ by a few phases.)
SEGMENT_MAX_SKEW_UI = 0.25


def compare_segments(segments, ui, n_phases=64, max_latency_ui=MAX_LATENCY_UI):
    """The eye of one sequence sent as several independent transients (Segment), at one phase.

    Each segment is its own record with its own sent bits, t_first and skip_bits, and the same
    clock timing relative to its own start, so one sampling delay J / n_phases UI after launch
    (as in compare_bits()) serves every segment: bit k of a segment is sampled at its own
    t_first + (k + J / n_phases) ui.

    Steps:
    1. For each segment, its first sampling point (step 1 of compare_bits(), on its own bits) and
       its eye centre over the two UI of delays around it (step 2 of compare_bits(), on its own
       bits). The segments must agree: a centre more than SEGMENT_MAX_SKEW_UI from the first
       segment's means a different latency or clock timing, and is refused.
    2. From the first segment's first sampling point, steps 2 and 3 of compare_bits() over the
       union of the segments' bits: at each delay, errors is the sum over the segments of their
       compared bits off their own side of 0 V, and height is the lowest sample of the ones of
       every segment minus the highest sample of the zeros of every segment.
    Figures, as for compare_bits(), over that union at the one best phase common to all segments:
    bits_compared is the sum of the segments' compared bits; bit_errors, eye_height_mv,
    eye_width_ui, best_phase_ui and latency_ui as defined there; compared gives, for each segment
    in order, (first, stop): its sent bits first..stop-1 compared.
    Each segment needs at least ALIGN_MIN_BITS bits after its skip for its own alignment.
    Raises ValueError when a segment is malformed (its record not finite, not increasing, or its
    skip not inside its bits), a segment's latency is not clear, the segments disagree on their
    latency, a segment has no compared bit, or the union lacks ones or zeros.
    """
    n = int(n_phases)
    if n < 2 or not ui > 0:
        raise ValueError(f"bad arguments: n_phases {n_phases}, ui {ui}")
    segments = list(segments)
    if not segments:
        raise ValueError("no segments to compare")
    many = len(segments) > 1
    segs = [_checked_segment(seg, f"segment {index}: " if many else "")
            for index, seg in enumerate(segments)]

    # 1. Each segment's first sampling point; with several, their eye centres must agree.
    firsts = [_first_delay(seg, ui, n, max_latency_ui) for seg in segs]
    if many:
        centres = []
        for seg, j_first in zip(segs, firsts):
            scan = np.arange(j_first - n, j_first + n)
            heights, errors, _ = _union_eye([seg], ui, scan / n)
            centres.append(scan[_eye_centre(heights, errors)])
        for seg, centre in zip(segs[1:], centres[1:]):
            skew_ui = (centre - centres[0]) / n
            if abs(skew_ui) > SEGMENT_MAX_SKEW_UI:
                raise ValueError(f"{seg.label}its eye centre lies {skew_ui:+.3f} UI from segment "
                                 "0's: the segments do not share one latency and clock timing")

    # 2. The eye centre of the union over two UI of delays around the first segment's point,
    # then the one-UI window centred there.
    j_first = firsts[0]
    scan = np.arange(j_first - n, j_first + n)
    heights, errors, _ = _union_eye(segs, ui, scan / n)
    centre = scan[_eye_centre(heights, errors)]
    window = np.arange(centre - (n - 1) // 2, centre - (n - 1) // 2 + n)  # holds a run of <= n

    # 3. The compared bits and the eye over the window.
    heights, errors, compared = _union_eye(segs, ui, window / n)
    best = _eye_centre(heights, errors)
    _, run_length = _widest_run(errors == 0)

    order = np.argsort(window % n)  # window delays in phase order 0..n-1
    return EyeResult(
        bits_compared=sum(stop - first for first, stop in compared),
        bit_errors=int(errors[best]),
        eye_height_mv=float(heights[best] * 1e3),
        eye_width_ui=run_length / n,
        best_phase_ui=(window[best] % n) / n,
        latency_ui=int(window[best] // n),
        phases_ui=np.arange(n) / n,
        heights_mv=heights[order] * 1e3,
        errors=errors[order],
        latencies_ui=window[order] // n,
        compared=compared,
    )


@dataclass(frozen=True, eq=False)
class _Checked:
    """A segment's arrays, checked; label prefixes its error messages."""

    t: np.ndarray
    v: np.ndarray
    sent: np.ndarray
    t_first: float
    skip: int
    label: str


def _checked_segment(seg, label):
    """The segment's record and bits as checked arrays, or ValueError naming what is wrong."""
    t = np.asarray(seg.t, dtype=float)
    v = np.asarray(seg.vdiff, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"{label}need matching 1-D t and vdiff of 2 points or more, "
                         f"got {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{label}the record holds a value that is not a finite number (nan or "
                         "inf)")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{label}record time does not increase strictly")
    try:
        sent = _bits(seg.sent_bits)
    except ValueError as error:
        raise ValueError(f"{label}{error}") from None
    skip = seg.skip_bits
    if int(skip) != skip or not 0 <= skip < len(sent):
        raise ValueError(f"{label}bad skip_bits {skip} of {len(sent)} bits")
    if not np.isfinite(seg.t_first):
        raise ValueError(f"{label}t_first {seg.t_first!r} is not a finite time")
    return _Checked(t, v, sent, float(seg.t_first), int(skip), label)


def phase_times(t_first, t_last, ui, skip, p, n):
    """The sampling times t_first + (k + p / n) ui, k = skip, skip + 1, ..., of every UI whose
    time lies inside a record that ends at t_last.

    The last k is taken from the times themselves, computed by the same expression as the times
    sampled: floor((t_last - t_first) / ui - p / n) alone can round up by one where the record
    ends at a phase point (a record that stops one double short of T0 + 168.5 UI at phase 32 of
    64), and its time then lies a hair past the record's end, which sample() refuses.
    """
    last_ui = int(np.floor((t_last - t_first) / ui - p / n)) + 1  # one more than the estimate
    times = t_first + (np.arange(skip, last_ui + 1) + p / n) * ui
    return times[times <= t_last]


def _first_delay(seg, ui, n, max_latency_ui):
    """Step 1 of compare_bits(): the delay index J of the phase and latency that best match."""
    def samples_at_phase(p):
        return sample(seg.t, seg.v, phase_times(seg.t_first, seg.t[-1], ui, seg.skip, p, n))

    sent = seg.sent[seg.skip:]
    scores = [latency_scores(sent, samples_at_phase(p), max_latency_ui) for p in range(n)]
    best_scores = [np.nanmax(s) if np.any(~np.isnan(s)) else -np.inf for s in scores]
    p_first = int(np.argmax(best_scores))
    try:
        latency_first = align(sent, samples_at_phase(p_first), max_latency_ui)
    except ValueError as error:
        raise ValueError(f"{seg.label}{error}") from None
    return latency_first * n + p_first


def _bits(sent_bits):
    """sent_bits as an integer array, checked to hold only 0 and 1."""
    bits = np.asarray(sent_bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):  # checked before any cast: 0.5
        raise ValueError("sent bits must be a flat sequence of 0 and 1")  # or nan is no bit
    return bits.astype(int)


def _bits_inside(t, n_sent, skip_bits, t_first, ui, delays_ui):
    """Indices k >= skip_bits of the sent bits whose samples at all the delays lie in the record."""
    k = np.arange(skip_bits, n_sent)
    inside = ((t_first + (k + delays_ui.min()) * ui >= t[0])
              & (t_first + (k + delays_ui.max()) * ui <= t[-1]))
    return k[inside]


def _union_eye(segs, ui, delays_ui):
    """Eye height (V) and count of bits off their side of 0 V at each delay, over the compared bits
    of every segment, and each segment's compared bits as (first, stop)."""
    ones_min = np.full(len(delays_ui), np.inf)
    zeros_max = np.full(len(delays_ui), -np.inf)
    errors = np.zeros(len(delays_ui), dtype=int)
    compared, n_ones, n_zeros = [], 0, 0
    for seg in segs:
        bits = _bits_inside(seg.t, len(seg.sent), seg.skip, seg.t_first, ui, delays_ui)
        if len(bits) == 0:
            raise ValueError(f"{seg.label}no bit after the {seg.skip} skipped has its samples at "
                             "every delay measured inside the record")
        values = seg.sent[bits]
        v = sample(seg.t, seg.v, seg.t_first + (bits[None, :] + delays_ui[:, None]) * ui)
        ones, zeros = v[:, values == 1], v[:, values == 0]
        if ones.shape[1]:
            ones_min = np.minimum(ones_min, ones.min(axis=1))
        if zeros.shape[1]:
            zeros_max = np.maximum(zeros_max, zeros.max(axis=1))
        errors += np.sum(ones <= 0, axis=1) + np.sum(zeros >= 0, axis=1)
        n_ones, n_zeros = n_ones + ones.shape[1], n_zeros + zeros.shape[1]
        compared.append((int(bits[0]), int(bits[-1]) + 1))
    if not (n_ones and n_zeros):
        raise ValueError(f"{n_ones + n_zeros} compared bits: the eye needs both ones and zeros")
    return ones_min - zeros_max, errors, tuple(compared)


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


def zout_ohm(vdd, v_pad, i_out, *, driving):
    """Single-ended output impedance of the driver at its operating point (ohm).

    Definition (the replica rows): driving high, the pull-up carries the pad current across
    vdd - v_pad: zout_pu_ohm = (vdd - v_pad) / i_pad; driving low, the pull-down carries it across
    v_pad: zout_pd_ohm = v_pad / i_pad, i_pad being the magnitude of the pad current.
    vdd: the driver's supply (V); v_pad: the pad voltage (V); i_out: the signed current flowing
    out of the pad into the load (A), positive while driving high into a load at vdd / 2 and
    negative while driving low (so i_pad = i_out driving high, -i_out driving low). In a deck
    with the load `rload pad term R` and `vterm term 0 {vdd/2}`, ngspice's i(vterm) is i_out.
    driving (no default): "high" or "low".
    Raises ValueError on another driving, a value that is not a finite number, or a result that
    is not a positive finite resistance (a current of the wrong sign, no current, a pad beyond
    the rail).
    """
    values = np.array([vdd, v_pad, i_out], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError(f"vdd {vdd!r}, v_pad {v_pad!r}, i_out {i_out!r}: need three finite "
                         "numbers")
    if driving == "high":
        drop, current, side = vdd - v_pad, i_out, "pull-up"
    elif driving == "low":
        drop, current, side = v_pad, -i_out, "pull-down"
    else:
        raise ValueError(f"driving must be 'high' or 'low', got {driving!r}")
    value = drop / current if current else np.inf
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{side} impedance {value} ohm (drop {drop:.6g} V, pad current "
                         f"{current:.6g} A) is not a positive resistance: check the current "
                         "direction and the driving state")
    return float(value)


def deemph_db(v_first, v_steady):
    """Post-cursor de-emphasis: 20 log10(v_first / v_steady).

    v_first: the differential level at the centre of the first bit after a transition; v_steady:
    at the centre of the fourth identical bit. Both of one sign (either polarity of transition).
    Raises ValueError when the two give no positive finite ratio (opposite signs, a zero, a nan).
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
        deemph_max_db then misses its 6 dB minimum).
    Raises ValueError on fewer than two settings, a level that is not a finite number, or
    k = 0 already at or above 6 dB: then no step from 0 to 6 dB can be judged.
    """
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise ValueError(f"need two or more finite levels, got {levels_db!r}")
    if levels[0] >= DEEMPH_TOP_DB:
        raise ValueError(f"setting 0 is already at {levels[0]:.4g} dB, at or above "
                         f"{DEEMPH_TOP_DB} dB: there is no step from 0 to {DEEMPH_TOP_DB} dB "
                         "to judge")
    reached = np.flatnonzero(levels >= DEEMPH_TOP_DB)
    top = reached[0] if len(reached) else len(levels) - 1
    steps = np.abs(np.diff(levels[:top + 1]))
    return float(levels[0]), float(levels[-1]), float(steps.max())
