"""Tests of txlane.measure with synthetic signals whose figures are known in closed form.

Two synthetic far-end waveforms, both made from PRBS7:
- exponential: the NRZ symbols a_k = +-1 through a first-order low-pass of time constant tau,
  times an amplitude A, delayed by D. Bit k arrives at D + k UI starting from s_k (the output at
  the start of the bit, over A); at x into the bit the output is A (a_k + (s_k - a_k) e^(-x/tau)),
  and s_(k+1) = a_k + (s_k - a_k) e^(-UI/tau). So the eye height at x and the zero crossings of
  each transition, tau ln(1 + |s_k|) into the bit, are known exactly.
- ramp: straight-line edges of rise time tr between flat levels, one level per bit, with no
  intersymbol interference: the eye is open from one crossing to the next, and a level or an edge
  can be moved bit by bit.
The record points fall on the sampling grid (UI / 64) for the exponential waveform, so that linear
interpolation is exact there; the ramp waveform is linear between its points.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from txlane.measure import (Segment, align, compare_bits, compare_segments, deemph_db,
                            deemph_summary, energy_pj_per_bit, latency_scores, mean_power,
                            phase_times, sample, zout_ohm)
from txlane.prbs import prbs7
from txlane.wave import WaveformError, read_op, read_table

CASES = Path(__file__).parent / "cases"

UI = 1.0 / 3e9
N = 64            # sampling phases per UI
TAU = UI / 2      # exponential time constant
AMP = 0.2         # V: far-end symbol amplitude (+-0.2 V, a 400 mV differential swing)
SKIP = 20         # bits of settling left out
N_SENT = 380      # bits compared against
DRIVE = prbs7(420)  # bits driven: more than are sent, so that every sent bit has a full UI


# ------------------------------------------------------------------ synthetic waveforms

def exponential_states(bits):
    """s_k of the module docstring for each bit (the line idles at -1 before bit 0)."""
    r = math.exp(-UI / TAU)
    states = [-1.0]
    for bit in bits:
        a = 2.0 * bit - 1.0
        states.append(a + (states[-1] - a) * r)
    return np.array(states)


def exponential_wave(bits, delay, n_ui):
    """(t, v): the exponential waveform on a grid of UI / N from 0 for n_ui UI."""
    t = np.arange(n_ui * N + 1) * (UI / N)
    states = exponential_states(bits)
    u = (t - delay) / UI
    k = np.floor(u).astype(int)
    assert k.max() < len(bits), "the record must end before the driven bits run out"
    kk = np.clip(k, 0, None)
    a = 2.0 * np.asarray(bits)[kk] - 1.0
    v = a + (states[kk] - a) * np.exp(-(u - k) * UI / TAU)
    return t, AMP * np.where(k < 0, -1.0, v)


def exponential_eye(bits, compared):
    """Continuous eye of the exponential waveform over the compared bits (in bit-local time x):
    open over (x_open, UI + x_close); height(x) for x in [0, UI)."""
    states = exponential_states(bits)
    a = 2.0 * np.asarray(bits, dtype=float) - 1.0
    # Latest crossing into a compared bit, earliest crossing out of one (into the next bit).
    x_open = TAU * math.log(1.0 + max(-a[k] * states[k] for k in compared))
    x_close = TAU * math.log(1.0 + min(a[k] * states[k + 1] for k in compared
                                       if bits[k + 1] != bits[k]))
    s_one_min = min(states[k] for k in compared if bits[k] == 1)
    s_zero_max = max(states[k] for k in compared if bits[k] == 0)

    def height(x):
        assert 0 <= x < UI
        return AMP * (2.0 + (s_one_min - s_zero_max - 2.0) * math.exp(-x / TAU))

    return x_open, x_close, height


def ramp_wave(levels, delay, t_end, tr=0.1 * UI, edge_shift=None, glitch=None):
    """(t, v): level[k] (V) flat through bit k, straight edges of tr starting at delay + k UI
    (+ edge_shift[k]), idle at -AMP before bit 0. glitch = (k, offset, width): a triangular dip of
    bit k's level to its negative, starting `offset` into the bit."""
    shift = np.zeros(len(levels)) if edge_shift is None else edge_shift
    times, values = [0.0], [-AMP]
    previous = -AMP
    for k, level in enumerate(levels):
        start = delay + k * UI + shift[k]
        times += [start, start + tr]
        values += [previous, level]
        if glitch is not None and glitch[0] == k:
            _, offset, width = glitch
            g = delay + k * UI + offset
            times += [g, g + width / 2, g + width]
            values += [level, -level, level]
        previous = level
    t, v = np.array(times), np.array(values)
    assert np.all(np.diff(t) > 0) and t[-1] > t_end
    inside = t < t_end
    return np.append(t[inside], t_end), np.append(v[inside], np.interp(t_end, t, v))


def levels_of(bits, amplitude=AMP):
    return np.where(np.asarray(bits) == 1, amplitude, -amplitude).astype(float)


def grid_delays(lo, hi, delay):
    """Sampling delay indices J (delay J UI / N after launch) whose bit-local time J UI / N - delay
    lies strictly inside (lo, hi)."""
    first = math.floor((lo + delay) / UI * N) + 1
    last = math.ceil((hi + delay) / UI * N) - 1
    return first, last


# ------------------------------------------------------------------ sample and align

def test_sample_interpolates_linearly_and_is_exact_at_points():
    t, v = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, -2.0])
    assert list(sample(t, v, [0.0, 0.5, 1.0, 2.0, 3.0])) == [0.0, 1.0, 2.0, 0.0, -2.0]


@pytest.mark.parametrize("time", [-1e-12, 3.0 + 1e-9])
def test_sample_outside_the_record_fails(time):
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], [1.0, time])


@pytest.mark.parametrize("latency", [0, 5, 63])
def test_align_finds_a_known_latency(latency):
    sent = prbs7(300)
    rx = np.concatenate([np.ones(latency), 2.0 * sent - 1.0, -np.ones(10)]) * 0.1
    assert align(sent, rx) == latency


def test_align_tolerates_a_few_wrong_samples():
    sent = prbs7(300)
    rx = np.concatenate([np.zeros(9), 2.0 * sent - 1.0])
    rx[9 + np.arange(0, 300, 20)] *= -1  # one sample in twenty of the wrong sign
    assert align(sent, rx) == 9


def test_align_refuses_a_poor_match():
    sent = prbs7(300)
    rx = np.concatenate([np.zeros(9), 2.0 * sent - 1.0])
    rx[9 + np.arange(0, 300, 4)] *= -1  # one sample in four of the wrong sign: 75 % agree
    with pytest.raises(ValueError, match="no clear latency"):
        align(sent, rx)


@pytest.mark.parametrize("rx", [np.ones(320), np.random.default_rng(7).normal(size=320)],
                         ids=["constant", "unrelated"])
def test_align_without_a_clear_match_fails(rx):
    with pytest.raises(ValueError, match="no clear latency"):
        align(prbs7(300), rx)


def test_align_refuses_a_latency_ambiguous_by_the_prbs7_period():
    sent = prbs7(400)
    rx = np.concatenate([np.zeros(3), 2.0 * sent - 1.0])
    assert align(sent, rx) == 3
    with pytest.raises(ValueError, match="no clear latency"):
        align(sent, rx, max_latency=140)  # 3 and 3 + 127 both match


# ------------------------------------------------------------------ compare_bits: exponential eye

def expected_exponential(delay):
    """Closed-form figures of the exponential eye at a channel delay (compared: SKIP..N_SENT-1)."""
    compared = range(SKIP, N_SENT)
    x_open, x_close, height = exponential_eye(DRIVE, compared)
    first, last = grid_delays(x_open, UI + x_close, delay)
    best = first + (last - first) // 2
    return {
        "bits_compared": N_SENT - SKIP,
        "bit_errors": 0,
        "eye_width_ui": (last - first + 1) / N,
        "best_phase_ui": (best % N) / N,
        "latency_ui": best // N,
        "eye_height_mv": height(best * UI / N - delay) * 1e3,
        "open_span": (first, last),
    }


# Delays (UI) chosen so the open span sits inside one UI, or wraps across the UI boundary.
DELAYS_UI = [0.0, 0.3, 0.67, 2.75, 3.3, 7.05]


@pytest.mark.parametrize("delay_ui", DELAYS_UI)
def test_exponential_eye_matches_closed_form(delay_ui):
    delay = delay_ui * UI
    t, v = exponential_wave(DRIVE, delay, N_SENT + 12)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    expected = expected_exponential(delay)
    assert expected["eye_height_mv"] > 0 and expected["eye_width_ui"] < 1
    assert result.bits_compared == expected["bits_compared"]
    assert result.bit_errors == 0
    assert result.eye_width_ui == expected["eye_width_ui"]
    assert result.best_phase_ui == expected["best_phase_ui"]
    assert result.latency_ui == expected["latency_ui"]
    assert result.eye_height_mv == pytest.approx(expected["eye_height_mv"], rel=1e-9)
    best = int(round(result.best_phase_ui * N))
    assert result.heights_mv[best] == result.eye_height_mv
    assert result.errors[best] == 0


def test_eye_open_span_wrapping_the_ui_boundary_is_one_span():
    """At 2.75 UI the open span runs across a UI boundary; the width must not split there."""
    first, last = expected_exponential(2.75 * UI)["open_span"]
    assert first // N != last // N, "the chosen delay must make the span wrap"
    delay = 2.75 * UI
    t, v = exponential_wave(DRIVE, delay, N_SENT + 12)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert result.eye_width_ui == (last - first + 1) / N
    # The phases before the boundary belong to one latency, those after it to the next.
    open_phases = np.flatnonzero(result.errors == 0)
    assert set(result.latencies_ui[open_phases]) == {first // N, last // N}


def test_eye_open_span_inside_one_ui():
    """At 0.67 UI the open span lies within one UI: every open phase has the same latency."""
    first, last = expected_exponential(0.67 * UI)["open_span"]
    assert first // N == last // N, "the chosen delay must keep the span inside one UI"
    t, v = exponential_wave(DRIVE, 0.67 * UI, N_SENT + 12)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert result.eye_width_ui == (last - first + 1) / N
    assert set(result.latencies_ui[result.errors == 0]) == {first // N}


def test_eye_widths_agree_at_every_delay():
    """The eye is the same whatever the channel delay: only the phase and latency move."""
    widths = set()
    for delay_ui in DELAYS_UI:
        t, v = exponential_wave(DRIVE, delay_ui * UI, N_SENT + 12)
        widths.add(compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N).eye_width_ui)
    assert max(widths) - min(widths) <= 1 / N  # only the grid differs


def test_known_divider_eye_matches_figures_worked_by_hand():
    """A driver of open-circuit levels +-0.6 V, 50 ohm when high and 500 ohm when low, into a
    100 ohm load: a one arrives at 0.6 * 100 / 150 = 0.4 V, a zero at -0.6 * 100 / 600 = -0.1 V.
    Straight edges of 0.3 UI start at each bit boundary (RAMP_DELAY = 2.37 UI after launch):
      - a rising edge (-0.1 to 0.4 V) crosses 0 V at 0.3 * 0.1 / 0.5 = 0.06 UI into its bit,
        a falling edge (0.4 to -0.1 V) at 0.3 * 0.4 / 0.5 = 0.24 UI;
      - every bit lies on its own side from the latest crossing into a bit to the earliest out
        of it: bit-local time 0.24 < x < 1.06 UI, so delays J / 64 of 2.61 < J / 64 < 3.43 UI,
        J = 168 .. 219: 52 delays, a width of 52 / 64 = 0.8125 UI;
      - the best delay is the middle, J = 168 + 51 // 2 = 193: latency 3 UI, phase 1 / 64, at
        x = 193 / 64 - 2.37 = 0.6456 UI, past the edges, so the height is 0.4 + 0.1 = 500 mV.
    (An eye taken from one side only would give 400 or 100 mV, a width without the edges 1 UI.)
    """
    r_load = 100.0
    one = 0.6 * r_load / (50.0 + r_load)
    zero = -0.6 * r_load / (500.0 + r_load)
    assert (one, zero) == (pytest.approx(0.4, rel=1e-15), pytest.approx(-0.1, rel=1e-15))
    levels = np.where(DRIVE == 1, one, zero).astype(float)
    t, v = ramp_wave(levels, RAMP_DELAY, (N_SENT + 6) * UI, tr=0.3 * UI)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert result.eye_height_mv == pytest.approx(500.0, rel=1e-12)
    assert result.eye_width_ui == 52 / 64
    assert (result.latency_ui, result.best_phase_ui) == (3, 1 / 64)
    assert result.bit_errors == 0
    assert result.bits_compared == N_SENT - SKIP
    # Bathtub: open at J = 168 .. 219, i.e. phases 40 .. 63 (latency 2) and 0 .. 27 (latency 3).
    open_phases = np.flatnonzero(result.errors == 0)
    assert list(open_phases) == list(range(0, 28)) + list(range(40, 64))
    assert set(result.latencies_ui[:28]) == {3} and set(result.latencies_ui[40:]) == {2}


def test_delay_by_whole_ui_adds_that_latency():
    t, v = exponential_wave(DRIVE, 0.3 * UI, N_SENT + 12)
    base = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    t, v = exponential_wave(DRIVE, 7.3 * UI, N_SENT + 20)
    late = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert late.latency_ui == base.latency_ui + 7
    assert late.best_phase_ui == base.best_phase_ui
    assert late.eye_width_ui == base.eye_width_ui
    assert late.eye_height_mv == pytest.approx(base.eye_height_mv, rel=1e-9)


def test_inverted_waveform_fails():
    """A swapped sign (p and n exchanged) matches no latency."""
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    with pytest.raises(ValueError, match="no clear latency"):
        compare_bits(t, -v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)


@pytest.mark.parametrize("where", ["first compared bit", "middle", "last compared bit"])
def test_a_nan_in_the_waveform_fails(where):
    """A nan sample is no level: before, a nan compared as on its own side and made the eye nan."""
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    index = {"first compared bit": (SKIP + 3) * N, "middle": len(v) // 2,
             "last compared bit": (N_SENT + 3) * N}[where]
    v = v.copy()
    v[index] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)


def test_an_infinite_time_fails():
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    t = t.copy()
    t[-1] = np.inf
    with pytest.raises(ValueError, match="not a finite number"):
        compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)


@pytest.mark.parametrize("bad", [0.5, np.nan, 2, -1])
def test_sent_bits_other_than_0_and_1_fail(bad):
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    sent = DRIVE[:N_SENT].astype(float)
    sent[100] = bad
    with pytest.raises(ValueError, match="0 and 1"):
        compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)


def test_sample_and_latency_scores_refuse_a_nan():
    with pytest.raises(ValueError, match="not a finite number"):
        sample([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], [0.5])
    with pytest.raises(ValueError, match="not a finite number"):
        sample([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [np.nan])
    rx = 2.0 * prbs7(300) - 1.0
    rx[150] = np.nan
    with pytest.raises(ValueError, match="finite"):
        latency_scores(prbs7(300), rx)


@pytest.mark.parametrize("skip", [-1, N_SENT, 2.5])
def test_bad_skip_fails(skip):
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    with pytest.raises(ValueError, match="skip"):
        compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, skip, n_phases=N)


# ------------------------------------------------------------------ compare_bits: ramp waveforms

RAMP_DELAY = 2.37 * UI


def test_clean_ramp_eye_is_one_ui_wide():
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, (N_SENT + 6) * UI)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert result.eye_width_ui == 1.0
    assert result.bit_errors == 0
    assert result.eye_height_mv == pytest.approx(2 * AMP * 1e3, rel=1e-12)
    # The open span runs from the crossing at delay + tr / 2 for one UI; its middle is the best.
    first, _ = grid_delays(0.05 * UI, 1.05 * UI, RAMP_DELAY)
    best = first + (N - 1) // 2
    assert (result.latency_ui, result.best_phase_ui) == (best // N, (best % N) / N)


@pytest.mark.parametrize("sent_bit", [1, 0], ids=["one sent as zero", "zero sent as one"])
def test_one_flipped_bit_gives_exactly_one_error(sent_bit):
    sent = DRIVE[:N_SENT]
    other = 1 - sent_bit
    k = next(k for k in range(200, 300) if list(sent[k - 1:k + 2]) == [other, sent_bit, other])
    driven = DRIVE.copy()
    driven[k] = other  # the waveform carries the other bit, between two of its own kind
    t, v = ramp_wave(levels_of(driven), RAMP_DELAY, (N_SENT + 6) * UI)
    result = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    assert result.bit_errors == 1
    assert result.eye_width_ui == 0.0
    # No phase is open; the best is one of largest height: the flipped bit flat at the level of
    # the others of its kind, so the height is 0.
    assert result.eye_height_mv == pytest.approx(0.0, abs=1e-9)


def test_late_edge_narrows_the_width_by_its_delay():
    sent = DRIVE[:N_SENT]
    k = next(k for k in range(150, 300) if sent[k] != sent[k - 1])
    shift = np.zeros(len(DRIVE))
    shift[k] = 10 * UI / N  # one edge 10 phases late
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, (N_SENT + 6) * UI)
    on_time = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, (N_SENT + 6) * UI, edge_shift=shift)
    late = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    assert on_time.eye_width_ui == 1.0
    assert late.eye_width_ui == 1.0 - 10 / N
    assert late.bit_errors == 0


@pytest.mark.parametrize("place", ["lowest one first", "highest zero first"])
def test_unequal_worst_cases_in_both_orders(place):
    sent = DRIVE[:N_SENT]
    compared = np.arange(SKIP, N_SENT)
    first_one = compared[sent[compared] == 1][0]
    last_one = compared[sent[compared] == 1][-1]
    first_zero = compared[sent[compared] == 0][0]
    last_zero = compared[sent[compared] == 0][-1]
    levels = levels_of(DRIVE)
    low_one, high_zero = 0.6 * AMP, -0.5 * AMP
    if place == "lowest one first":
        levels[first_one], levels[last_zero] = low_one, high_zero
    else:
        levels[last_one], levels[first_zero] = low_one, high_zero
    t, v = ramp_wave(levels, RAMP_DELAY, (N_SENT + 6) * UI)
    result = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    assert result.eye_height_mv == pytest.approx((low_one - high_zero) * 1e3, rel=1e-12)
    assert result.bit_errors == 0


@pytest.mark.parametrize("offset_ui, wider", [(0.3, "later"), (0.7, "earlier")])
def test_widest_of_two_open_spans_whichever_comes_first(offset_ui, wider):
    """A dip through 0 V inside one bit splits the eye in two; the wider part is the width."""
    sent = DRIVE[:N_SENT]
    k = next(k for k in range(200, 300) if sent[k] == 1)
    width = 0.1 * UI
    glitch = (k, offset_ui * UI, width)
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, (N_SENT + 6) * UI, glitch=glitch)
    result = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    # Open spans (bit-local time): from the crossing at tr / 2 to the dip's first crossing, and
    # from its second crossing to the next crossing at UI + tr / 2.
    early = grid_delays(0.05 * UI, offset_ui * UI + width / 4, RAMP_DELAY)
    late = grid_delays(offset_ui * UI + 3 * width / 4, 1.05 * UI, RAMP_DELAY)
    spans = {"earlier": early, "later": late}
    first, last = spans[wider]
    other = spans["later" if wider == "earlier" else "earlier"]
    assert last - first > other[1] - other[0]
    assert result.eye_width_ui == (last - first + 1) / N
    best = first + (last - first) // 2
    assert (result.latency_ui, result.best_phase_ui) == (best // N, (best % N) / N)


def test_two_equally_wide_open_spans_give_the_earlier():
    sent = DRIVE[:N_SENT]
    k = next(k for k in range(200, 300) if sent[k] == 1)
    offset, width = 0.495 * UI, 0.1 * UI
    early = grid_delays(0.05 * UI, offset + width / 4, RAMP_DELAY)
    late = grid_delays(offset + 3 * width / 4, 1.05 * UI, RAMP_DELAY)
    assert early[1] - early[0] == late[1] - late[0], "the dip must split the eye evenly"
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, (N_SENT + 6) * UI, glitch=(k, offset, width))
    result = compare_bits(t, v, sent, 0.0, UI, SKIP, n_phases=N)
    best = early[0] + (early[1] - early[0]) // 2
    assert result.eye_width_ui == (early[1] - early[0] + 1) / N
    assert (result.latency_ui, result.best_phase_ui) == (best // N, (best % N) / N)


def test_bits_compared_stop_at_the_end_of_the_record():
    """Only the bits whose whole far-end UI (the 64 phases measured) lies in the record count."""
    t_end = 300.4 * UI
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, t_end)
    result = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    first, _ = grid_delays(0.05 * UI, 1.05 * UI, RAMP_DELAY)  # the window: first .. first + 63
    last_bit = math.floor(t_end / UI - (first + N - 1) / N)
    assert result.bits_compared == last_bit - SKIP + 1


@pytest.mark.parametrize("end_ui", [104.5, 168.5, 200.0, 137.25])
def test_phase_times_stay_inside_a_record_that_ends_at_a_phase_point(end_ui):
    """A record ending at a phase point, on it or a few doubles either side of it: every phase's
    times lie inside the record, and none inside it is left out (the next UI's lies past it)."""
    t_first = 1e-9
    end = t_first + end_ui * UI
    for shift in range(-3, 4):
        t_last = end
        for _ in range(abs(shift)):
            t_last = np.nextafter(t_last, np.inf if shift > 0 else 0.0)
        for p in range(N):
            times = phase_times(t_first, t_last, UI, 5, p, N)
            assert times[0] == t_first + (5 + p / N) * UI
            assert np.all(np.diff(times) > 0) and times.max() <= t_last
            assert t_first + (5 + len(times) + p / N) * UI > t_last
            sample([0.0, t_last], [0.0, 1.0], times)   # inside: no error


def test_no_bits_inside_the_record_fails():
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, 40 * UI)
    with pytest.raises(ValueError):
        compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, 60, n_phases=N)


# ------------------------------------------------------------------ compare_segments

PREFIX = 20  # settling prefix of a later segment, taken from the sequence


def exponential_segments(cuts, delay, extra_delay=None):
    """The sequence DRIVE[:N_SENT] cut at the given bits: segment 0 sends bits 0..cut0-1 and skips
    SKIP; each later segment starts PREFIX bits before its cut, skips those, and sends up to the
    next cut. Each is its own transient from t = 0 (the line idle at -1, its bits launched from
    t_first = 0), the driven bits going on past its last sent bit as the sequence does.
    extra_delay: {segment index: added channel delay}."""
    extra_delay = extra_delay or {}
    bounds = [0] + list(cuts) + [N_SENT]
    segments = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        first = 0 if index == 0 else start - PREFIX
        skip = SKIP if index == 0 else PREFIX
        t, v = exponential_wave(DRIVE[first:], delay + extra_delay.get(index, 0.0),
                                stop - first + 12)
        segments.append(Segment(t, v, DRIVE[first:stop], 0.0, skip))
    return segments


@pytest.mark.parametrize("delay_ui", [3.3, 2.75])
@pytest.mark.parametrize("cuts", [(200,), (120, 260)], ids=["two segments", "three segments"])
def test_sequence_cut_in_segments_gives_the_figures_of_the_whole(cuts, delay_ui):
    delay = delay_ui * UI
    t, v = exponential_wave(DRIVE, delay, N_SENT + 12)
    whole = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    cut = compare_segments(exponential_segments(cuts, delay), UI, n_phases=N)
    expected = expected_exponential(delay)  # the closed form, as for the whole record
    assert cut.bits_compared == whole.bits_compared == N_SENT - SKIP
    assert cut.bit_errors == whole.bit_errors == 0
    assert cut.eye_width_ui == whole.eye_width_ui == expected["eye_width_ui"]
    assert cut.best_phase_ui == whole.best_phase_ui == expected["best_phase_ui"]
    assert cut.latency_ui == whole.latency_ui == expected["latency_ui"]
    assert cut.eye_height_mv == pytest.approx(expected["eye_height_mv"], rel=1e-9)
    assert np.allclose(cut.heights_mv, whole.heights_mv, rtol=1e-9, atol=1e-9)
    assert np.array_equal(cut.errors, whole.errors)
    bounds = [0] + list(cuts) + [N_SENT]
    assert cut.compared == tuple([(SKIP, bounds[1])] + [(PREFIX, stop - start + PREFIX)
                                                       for start, stop in zip(bounds[1:-1],
                                                                              bounds[2:])])
    assert whole.compared == ((SKIP, N_SENT),)


@pytest.mark.parametrize("late, extra_ui", [(1, 1.0), (0, 1.0), (1, -1.0), (1, 3.0)],
                         ids=["second 1 UI late", "first 1 UI late", "second 1 UI early",
                              "second 3 UI late"])
def test_segment_with_a_different_latency_fails(late, extra_ui):
    segments = exponential_segments((200,), 3.3 * UI, extra_delay={late: extra_ui * UI})
    with pytest.raises(ValueError, match="segment 1: .*do not share one latency"):
        compare_segments(segments, UI, n_phases=N)


def test_segment_shifted_by_less_than_a_quarter_ui_is_one_eye():
    """A segment 5 phases late narrows the common eye by those 5 phases and is not refused."""
    segments = exponential_segments((200,), 3.3 * UI, extra_delay={1: 5 * UI / N})
    alone = compare_segments(segments[:1], UI, n_phases=N)
    both = compare_segments(segments, UI, n_phases=N)
    assert both.eye_width_ui == alone.eye_width_ui - 5 / N


def ramp_segments(levels, cut, edge_shift):
    """DRIVE[:N_SENT] as two ramp-waveform segments cut at bit `cut` (segment 1 from cut - PREFIX);
    levels and edge shifts are indexed by the whole sequence's bits."""
    segments = []
    for first, stop, skip in ((0, cut, SKIP), (cut - PREFIX, N_SENT, PREFIX)):
        t, v = ramp_wave(levels[first:], RAMP_DELAY, (stop - first + 6) * UI,
                         edge_shift=edge_shift[first:])
        segments.append(Segment(t, v, DRIVE[first:stop], 0.0, skip))
    return segments


@pytest.mark.parametrize("order", ["late edge in segment 0", "late edge in segment 1"])
def test_one_best_phase_common_to_segments_narrowed_on_either_side(order):
    """One segment has an edge 10 phases late (its eye opens later), the other an edge 10 phases
    early (its eye closes sooner): each alone is 54 phases wide, the union 44, centred between."""
    cut = 200
    sent = DRIVE[:N_SENT]
    late_bit = next(k for k in range(60, 180) if sent[k] != sent[k - 1])
    early_bit = next(k for k in range(240, 360) if sent[k] != sent[k - 1])
    if order == "late edge in segment 1":
        late_bit, early_bit = early_bit, late_bit
    shift = np.zeros(len(DRIVE))
    shift[late_bit], shift[early_bit] = 10 * UI / N, -10 * UI / N
    segments = ramp_segments(levels_of(DRIVE), cut, shift)
    result = compare_segments(segments, UI, n_phases=N)
    # Open in bit-local time from 0.05 UI + 10 phases to 1.05 UI - 10 phases (crossings at tr / 2).
    first, last = grid_delays(0.05 * UI + 10 * UI / N, 1.05 * UI - 10 * UI / N, RAMP_DELAY)
    assert last - first + 1 == 44
    assert result.eye_width_ui == 44 / N
    best = first + (last - first) // 2
    assert (result.latency_ui, result.best_phase_ui) == (best // N, (best % N) / N)
    assert result.bit_errors == 0
    for alone in segments:
        assert compare_segments([alone], UI, n_phases=N).eye_width_ui == 54 / N


@pytest.mark.parametrize("place", ["lowest one in segment 0", "lowest one in segment 1"])
def test_union_height_takes_worst_cases_from_different_segments_in_both_orders(place):
    cut = 200
    sent = DRIVE[:N_SENT]
    in_0 = [k for k in range(SKIP, cut)]
    in_1 = [k for k in range(cut, N_SENT)]
    one_0 = next(k for k in in_0 if sent[k] == 1)
    zero_0 = next(k for k in in_0 if sent[k] == 0)
    one_1 = next(k for k in in_1 if sent[k] == 1)
    zero_1 = next(k for k in in_1 if sent[k] == 0)
    levels = levels_of(DRIVE)
    low_one, high_zero = 0.6 * AMP, -0.5 * AMP
    if place == "lowest one in segment 0":
        levels[one_0], levels[zero_1] = low_one, high_zero
    else:
        levels[one_1], levels[zero_0] = low_one, high_zero
    result = compare_segments(ramp_segments(levels, cut, np.zeros(len(DRIVE))), UI, n_phases=N)
    assert result.eye_height_mv == pytest.approx((low_one - high_zero) * 1e3, rel=1e-12)
    assert result.bit_errors == 0
    assert result.bits_compared == N_SENT - SKIP


def test_errors_of_the_segments_add_up():
    """A one between two zeros sent as a zero in each segment: two errors in all, and the height
    at the best phase (the first of largest height, flat levels) is 0: the flipped ones sit at
    the zeros' level."""
    cut = 200
    sent = DRIVE[:N_SENT]
    driven = DRIVE.copy()
    for lo, hi in ((SKIP + 10, cut), (cut + 10, N_SENT)):
        k = next(k for k in range(lo, hi) if list(sent[k - 1:k + 2]) == [0, 1, 0])
        driven[k] = 0
    result = compare_segments(ramp_segments(levels_of(driven), cut, np.zeros(len(DRIVE))), UI,
                              n_phases=N)
    assert result.bit_errors == 2
    assert result.eye_width_ui == 0.0
    assert result.eye_height_mv == pytest.approx(0.0, abs=1e-9)
    one_segment = compare_segments(ramp_segments(levels_of(driven), cut,
                                                 np.zeros(len(DRIVE)))[:1], UI, n_phases=N)
    assert one_segment.bit_errors == 1


def test_garbled_segment_fails_and_is_named():
    segments = exponential_segments((200,), 3.3 * UI)
    bad = segments[1]
    v = bad.vdiff.copy()
    v[len(v) // 3] = np.nan
    segments[1] = Segment(bad.t, v, bad.sent_bits, bad.t_first, bad.skip_bits)
    with pytest.raises(ValueError, match="segment 1: .*not a finite number"):
        compare_segments(segments, UI, n_phases=N)


def test_segment_whose_record_ends_before_its_bits_fails():
    segments = exponential_segments((200,), 3.3 * UI)
    bad = segments[1]
    keep = bad.t <= 40 * UI  # too short for its own alignment after its 20 skipped bits
    segments[1] = Segment(bad.t[keep], bad.vdiff[keep], bad.sent_bits, bad.t_first, bad.skip_bits)
    with pytest.raises(ValueError, match="segment 1: "):
        compare_segments(segments, UI, n_phases=N)


def test_no_segments_fail():
    with pytest.raises(ValueError, match="no segments"):
        compare_segments([], UI)


# ------------------------------------------------------------------ energy

@pytest.mark.parametrize("convention, sign", [("ngspice_branch", -1.0), ("drawn", 1.0)])
def test_energy_of_a_known_resistor(convention, sign):
    """vdd across R draws vdd^2 / R: 1.8 V across 100 ohm is 32.4 mW, 10.8 pJ a bit at 3 Gb/s."""
    vdd, r = 1.8, 100.0
    t = np.linspace(0.0, 100e-9, 1001)
    i = sign * np.full_like(t, vdd / r)
    assert mean_power(t, i, vdd, 10e-9, 90e-9, convention=convention) == pytest.approx(
        vdd**2 / r, rel=1e-12)
    assert energy_pj_per_bit(t, i, vdd, 10e-9, 90e-9, convention=convention) == pytest.approx(
        10.8, rel=1e-12)
    assert energy_pj_per_bit(t, i, vdd, 10e-9, 90e-9, bitrate=1.5e9,
                             convention=convention) == pytest.approx(21.6, rel=1e-12)


def test_mean_power_over_part_of_a_ramp():
    """i = a t drawn: the mean over [t0, t1] is vdd a (t0 + t1) / 2, ends between record points."""
    t = np.linspace(0.0, 10e-9, 11)
    a = 1e6  # A/s
    power = mean_power(t, a * t, 1.8, 2.5e-9, 7.25e-9, convention="drawn")
    assert power == pytest.approx(1.8 * a * (2.5e-9 + 7.25e-9) / 2, rel=1e-12)


def test_mean_power_with_a_supply_waveform():
    t = np.array([0.0, 1e-9, 2e-9])
    vdd = np.array([1.0, 2.0, 2.0])
    i = np.array([1.0, 1.0, 1.0])
    # integral of vdd: 1.5 over the first ns, 2 over the second: mean 1.75 W.
    assert mean_power(t, i, vdd, 0.0, 2e-9, convention="drawn") == pytest.approx(1.75, rel=1e-12)


def test_energy_with_the_wrong_convention_fails():
    t = np.linspace(0.0, 10e-9, 11)
    i = np.full_like(t, -0.018)  # ngspice's branch current of a supply delivering 18 mA
    with pytest.raises(ValueError, match="not positive"):
        energy_pj_per_bit(t, i, 1.8, 0.0, 10e-9, convention="drawn")


@pytest.mark.parametrize("kwargs", [{"convention": "source"}, {}])
def test_mean_power_needs_a_known_convention(kwargs):
    with pytest.raises((ValueError, TypeError)):
        mean_power([0.0, 1.0], [1.0, 1.0], 1.8, 0.0, 1.0, **kwargs)


def test_mean_power_outside_the_record_fails():
    with pytest.raises(ValueError, match="outside"):
        mean_power([0.0, 1.0], [1.0, 1.0], 1.8, 0.0, 1.5, convention="drawn")


# ------------------------------------------------------------------ output impedance

def driven_pad(vdd, r_source, r_load, high):
    """Pad voltage and signed current out of the pad, of a source of r_source to vdd (high) or
    vss into r_load to vdd/2."""
    v_from = vdd if high else 0.0
    i_out = (v_from - vdd / 2) / (r_source + r_load)  # out of the pad when positive
    return v_from - i_out * r_source, i_out


@pytest.mark.parametrize("r_source", [50.0, 45.0, 57.5])
def test_zout_of_a_known_divider(r_source):
    vdd = 1.8
    v_pad, i_out = driven_pad(vdd, r_source, 50.0, high=True)
    assert i_out > 0
    assert zout_ohm(vdd, v_pad, i_out, driving="high") == pytest.approx(r_source, rel=1e-12)
    v_pad, i_out = driven_pad(vdd, r_source, 50.0, high=False)
    assert i_out < 0
    assert zout_ohm(vdd, v_pad, i_out, driving="low") == pytest.approx(r_source, rel=1e-12)


def test_zout_50_ohm_into_50_ohm_is_exactly_50():
    # 50 ohm to 1.8 V into 50 ohm to 0.9 V: 9 mA out, pad at 1.35 V; driving low, 9 mA in, 0.45 V.
    assert zout_ohm(1.8, 1.35, 0.009, driving="high") == pytest.approx(50.0, rel=1e-12)
    assert zout_ohm(1.8, 0.45, -0.009, driving="low") == pytest.approx(50.0, rel=1e-12)


def test_zout_of_unequal_sides_in_both_orders():
    """A 40 ohm pull-up with a 60 ohm pull-down, and the reverse: each side gives its own."""
    for r_pu, r_pd in ((40.0, 60.0), (60.0, 40.0)):
        v_high, i_high = driven_pad(1.8, r_pu, 50.0, high=True)
        v_low, i_low = driven_pad(1.8, r_pd, 50.0, high=False)
        assert zout_ohm(1.8, v_high, i_high, driving="high") == pytest.approx(r_pu, rel=1e-12)
        assert zout_ohm(1.8, v_low, i_low, driving="low") == pytest.approx(r_pd, rel=1e-12)


@pytest.mark.parametrize("args, driving", [
    ((1.8, 1.35, -0.009), "high"),           # current of the wrong sign
    ((1.8, 0.45, 0.009), "low"),             # current of the wrong sign
    ((1.8, 1.35, 0.0), "high"),              # no current
    ((1.8, 1.9, 0.009), "high"),             # pad above vdd
    ((1.8, -0.1, -0.009), "low"),            # pad below ground
    ((1.8, 0.45, -0.009), "high"),           # the low state taken as high
    ((1.8, 1.35, 0.009), "low"),             # the high state taken as low
    ((1.8, float("nan"), 0.009), "high"),
    ((1.8, 1.35, float("nan")), "high"),
    ((1.8, 1.35, 0.009), "pu"),              # no such state
], ids=["high reversed", "low reversed", "no current", "pad above vdd", "pad below ground",
        "low as high", "high as low", "nan pad", "nan current", "unknown state"])
def test_zout_with_a_wrong_sign_or_bad_input_fails(args, driving):
    with pytest.raises(ValueError):
        zout_ohm(*args, driving=driving)


def test_zout_needs_the_driving_state():
    with pytest.raises(TypeError):
        zout_ohm(1.8, 1.35, 0.009)


ZOUT_CASE = CASES / "zout_divider.txt"
ZOUT_COLUMNS = ["v(vdd)", "v(padh)", "i(vtermh)", "v(padl)", "i(vterml)"]


def test_zout_of_ngspice_resistive_drivers():
    """The ngspice output of tests/cases/zout_divider.cir, through read_table and zout_ohm as a
    bench runs them: the 57.5 ohm pull-up and the 45 ohm pull-down, each from its own state, with
    i(vterm) passed unchanged as i_out."""
    table = read_table(ZOUT_CASE, ZOUT_COLUMNS, t_stop=100e-12)
    last = {name: table[name][-1] for name in ZOUT_COLUMNS}
    assert last["i(vtermh)"] > 0 > last["i(vterml)"]  # the sign that i(vterm) has in such a deck
    z_pu = zout_ohm(last["v(vdd)"], last["v(padh)"], last["i(vtermh)"], driving="high")
    z_pd = zout_ohm(last["v(vdd)"], last["v(padl)"], last["i(vterml)"], driving="low")
    assert z_pu == pytest.approx(57.5, rel=1e-9)
    assert z_pd == pytest.approx(45.0, rel=1e-9)


def test_zout_of_ngspice_operating_points():
    """The same drivers from an `op` (tests/cases/zout_op.cir) through read_op and zout_ohm."""
    op = read_op(CASES / "zout_op.txt", ZOUT_COLUMNS)
    assert zout_ohm(op["v(vdd)"], op["v(padh)"], op["i(vtermh)"], driving="high") == \
        pytest.approx(57.5, rel=1e-9)
    assert zout_ohm(op["v(vdd)"], op["v(padl)"], op["i(vterml)"], driving="low") == \
        pytest.approx(45.0, rel=1e-9)
    with pytest.raises(ValueError):  # the sides swapped: each state read as the other
        zout_ohm(op["v(vdd)"], op["v(padl)"], op["i(vterml)"], driving="high")


@pytest.mark.parametrize("cut", ["mid-number", "mid-row"])
def test_zout_from_a_truncated_ngspice_table_fails(tmp_path, cut):
    text = ZOUT_CASE.read_text()
    last_line = text[:-1].rsplit("\n", 1)[1]
    keep = len(text) - 1 - len(last_line) + (len(last_line) // 2 if cut == "mid-row" else
                                              last_line.rindex("e-03") - 3)
    path = tmp_path / "zout_cut.txt"
    path.write_text(text[:keep])
    with pytest.raises(WaveformError, match="truncated"):
        read_table(path, ZOUT_COLUMNS, t_stop=100e-12)


# ------------------------------------------------------------------ de-emphasis

def test_deemph_db_known_ratios():
    assert deemph_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert deemph_db(-0.4, -0.2) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert deemph_db(0.3, 0.3) == 0.0
    assert deemph_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), rel=1e-12)


@pytest.mark.parametrize("levels", [(0.3, -0.2), (0.3, 0.0)])
def test_deemph_db_without_a_ratio_fails(levels):
    with pytest.raises(ValueError):
        deemph_db(*levels)


def test_deemph_summary_of_the_ideal_post_tap():
    """k legs of 32 on the post tap: -20 log10(1 - 2k/32); 6 dB first reached at k = 8."""
    levels = [-20 * math.log10(1 - 2 * k / 32) for k in range(11)]
    low, high, step = deemph_summary(levels)
    assert low == 0.0
    assert high == pytest.approx(levels[10], rel=1e-12)
    assert step == pytest.approx(levels[8] - levels[7], rel=1e-12)  # k = 9, 10 steps left out


@pytest.mark.parametrize("levels, step", [
    ([0.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.1], 1.5),   # largest step first
    ([0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 6.1], 1.6),   # largest step last
    ([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 9.0], 1.0),                  # 9 dB step after 6 dB
    ([0.0, 1.0, 1.3, 1.6, 0.2], 1.4),                                  # no 6 dB: all, |step|
])
def test_deemph_step_found_wherever_it_is(levels, step):
    low, high, step_max = deemph_summary(levels)
    assert step_max == pytest.approx(step, rel=1e-12)
    assert (low, high) == (levels[0], levels[-1])


@pytest.mark.parametrize("levels", [[0.0], [0.0, float("nan")], [], [[0.0, 1.0]],
                                    [0.0, float("inf")]])
def test_deemph_summary_of_bad_levels_fails(levels):
    with pytest.raises(ValueError):
        deemph_summary(levels)


@pytest.mark.parametrize("levels", [[6.0, 6.5, 7.0], [6.2, 1.0, 2.0], [6.0, 0.0]])
def test_deemph_summary_with_setting_0_already_at_6_db_fails(levels):
    """With k = 0 at or above 6 dB there is no step from 0 to 6 dB: no step of 0 is given."""
    with pytest.raises(ValueError, match="no step"):
        deemph_summary(levels)


def test_deemph_summary_just_below_6_db_at_setting_0_judges_the_step():
    low, high, step = deemph_summary([5.9, 6.4])
    assert (low, high) == (5.9, 6.4)
    assert step == pytest.approx(0.5, rel=1e-12)
