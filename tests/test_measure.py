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

import numpy as np
import pytest

from txlane.measure import (align, compare_bits, deemph_db, deemph_summary, energy_pj_per_bit,
                            mean_power, sample, zout_pd, zout_pu)
from txlane.prbs import prbs7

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


def test_known_divider_scales_the_height_exactly():
    t, v = exponential_wave(DRIVE, 3.3 * UI, N_SENT + 12)
    full = compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    ratio = 50.0 / (50.0 + 85.0)
    divided = compare_bits(t, v * ratio, DRIVE[:N_SENT], 0.0, UI, SKIP, n_phases=N)
    assert divided.eye_height_mv == pytest.approx(full.eye_height_mv * ratio, rel=1e-12)
    assert np.allclose(divided.heights_mv, full.heights_mv * ratio, rtol=1e-12, atol=0)
    assert divided.eye_width_ui == full.eye_width_ui
    assert divided.best_phase_ui == full.best_phase_ui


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


def test_no_bits_inside_the_record_fails():
    t, v = ramp_wave(levels_of(DRIVE), RAMP_DELAY, 40 * UI)
    with pytest.raises(ValueError):
        compare_bits(t, v, DRIVE[:N_SENT], 0.0, UI, 60, n_phases=N)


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
    """Pad voltage and current of a source of r_source to vdd (high) or vss into r_load to vdd/2."""
    v_from = vdd if high else 0.0
    i = (v_from - vdd / 2) / (r_source + r_load)  # out of the pad when positive
    v_pad = v_from - i * r_source
    return v_pad, abs(i)


@pytest.mark.parametrize("r_source", [50.0, 45.0, 57.5])
def test_zout_of_a_known_divider(r_source):
    vdd = 1.8
    v_pad, i_pad = driven_pad(vdd, r_source, 50.0, high=True)
    assert zout_pu(vdd, v_pad, i_pad) == pytest.approx(r_source, rel=1e-12)
    v_pad, i_pad = driven_pad(vdd, r_source, 50.0, high=False)
    assert zout_pd(v_pad, i_pad) == pytest.approx(r_source, rel=1e-12)


def test_zout_50_ohm_into_50_ohm_is_exactly_50():
    # 50 ohm to 1.8 V into 50 ohm to 0.9 V: 9 mA, pad at 1.35 V; driving low, pad at 0.45 V.
    assert zout_pu(1.8, 1.35, 0.009) == pytest.approx(50.0, rel=1e-12)
    assert zout_pd(0.45, 0.009) == pytest.approx(50.0, rel=1e-12)


@pytest.mark.parametrize("call", [lambda: zout_pu(1.8, 1.35, -0.009), lambda: zout_pd(0.45, -0.009),
                                  lambda: zout_pu(1.8, 1.35, 0.0), lambda: zout_pu(1.8, 1.9, 0.009)],
                         ids=["pu reversed current", "pd reversed current", "no current",
                              "pad above vdd"])
def test_zout_with_a_wrong_sign_fails(call):
    with pytest.raises(ValueError):
        call()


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


@pytest.mark.parametrize("levels", [[0.0], [0.0, float("nan")], []])
def test_deemph_summary_of_bad_levels_fails(levels):
    with pytest.raises(ValueError):
        deemph_summary(levels)
