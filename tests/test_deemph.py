"""Tests of txlane.deemph: the settings pattern, and the de-emphasis measured on synthetic
waveforms whose levels are known in closed form.

The waveforms are those of an ideal SST driver: each half is 32 equal legs of 32 x 50 ohm between
vdd and ground, a leg on the main tap driving the bit, a leg on the post tap the inverted
previous bit (the n half the complement of each leg), into 100 ohm differential. With h legs of
the p half high, the halves are 50 ohm Thevenin sources of vdd h / 32 and vdd (32 - h) / 32, so
vdiff = (vdd h / 32 - vdd (32 - h) / 32) * 100 / 200 = vdd (2 h - 32) / 64:
  - the first bit after a transition has every leg on its side: |vdiff| = vdd / 2 = 0.9 V;
  - a steady bit has 32 - k legs one way and k the other: |vdiff| = 0.9 (1 - 2k/32) V;
so setting k gives -20 log10(1 - 2k/32) dB. Edges are straight ramps of 0.2 UI from each bit
boundary (sampled exactly: the record is piecewise linear), or a one-pole response.
"""

import math

import numpy as np
import pytest

from txlane.deemph import DeemphPattern, levels_from_wave, pattern
from txlane.presets import deemphasis_db

UI = 1.0 / 3e9
VDD = 1.8
T_FIRST = 1e-9
TR = 0.2 * UI


# ------------------------------------------------------------------ synthetic waveforms

def settings_by_bit(pat, change_at="switch_bit"):
    """The setting in force at each bit at the pad: block k's from its change bit on."""
    settings = np.zeros(len(pat.bits), dtype=int)
    for block in pat.blocks[1:]:
        at = {"switch_bit": block.switch_bit, "earliest": block.change_from,
              "latest": block.change_until - 1}[change_at]
        settings[at:] = block.setting
    return settings


def sst_levels(bits, settings, swapped_tap=False):
    """vdiff of each bit (module docstring); swapped_tap: the post tap takes the previous bit
    itself instead of its inverse (the wiring slip that makes the first bit the smaller)."""
    b = np.asarray(bits, dtype=int)
    previous = np.concatenate([[b[0]], b[:-1]])
    post = previous if swapped_tap else 1 - previous
    h_p = (32 - settings) * b + settings * post
    return VDD * (2 * h_p - 32) / 64


def ramp_wave(levels, delay_ui, t_end, edge_shift_ui=None, tr=TR):
    """(t, v): bit i at levels[i] from a ramp of tr (TR unless given) that starts at
    t_first + (i + delay) UI (+ edge_shift_ui[i] UI), levels[0] before; a straight line to t_end."""
    shift = np.zeros(len(levels)) if edge_shift_ui is None else edge_shift_ui
    times, values = [0.0], [levels[0]]
    for i in range(1, len(levels)):
        start = T_FIRST + (i + delay_ui + shift[i]) * UI
        times += [start, start + tr]
        values += [levels[i - 1], levels[i]]
    times.append(T_FIRST + (len(levels) + delay_ui + 1) * UI)
    values.append(levels[-1])
    t, v = np.array(times), np.array(values)
    assert np.all(np.diff(t) > 0)
    inside = t < t_end
    return np.append(t[inside], t_end), np.append(v[inside], np.interp(t_end, t, v))


def one_pole_wave(levels, delay_ui, tau, points_per_ui=512):
    """(t, v, starts): a one-pole response of time constant tau to the target levels[i] through
    bit i (from t_first + (i + delay) UI), settled at levels[0] before, on a grid of
    UI / points_per_ui; starts[i] is the output at the start of bit i."""
    n = len(levels)
    t = T_FIRST + (np.arange((n + int(delay_ui) + 2) * points_per_ui + 1) / points_per_ui
                   - 1.0) * UI
    starts = np.empty(n)  # the output at the start of each bit
    starts[0] = levels[0]
    for i in range(1, n):
        starts[i] = levels[i - 1] + (starts[i - 1] - levels[i - 1]) * math.exp(-UI / tau)
    u = (t - T_FIRST) / UI - delay_ui
    k = np.clip(np.floor(u).astype(int), 0, n - 1)
    x = np.clip(u - k, 0.0, None) * UI
    v = levels[k] + (starts[k] - levels[k]) * np.exp(-x / tau)
    return t, np.where(u < 0, levels[0], v), starts


def nominal_db(top):
    return np.array([deemphasis_db(k) for k in range(top + 1)])


# ------------------------------------------------------------------ the pattern

def test_pattern_layout_worked_by_hand():
    """top 2, runs of 5, one repeat, settle 8: 8 lead zeros, 5 zeros, 5 ones, 5 zeros; then for
    each later setting 8 settle zeros, 5 zeros, 5 ones, 5 zeros."""
    pat = pattern(2, run_bits=5, repeats=1, settle_bits=8)
    block = [0] * 13 + [1] * 5 + [0] * 5
    assert list(pat.bits) == block * 3
    assert pat.top == 2
    b0, b1, b2 = pat.blocks
    assert b0 == (0, 0, 0, 8, 4, ((13, 1), (18, 0)), 23)
    # Block 1: settle zeros 23..30; the previous block's last measured bit is 18 + 3 = 21.
    assert b1 == (1, 23, 22, 31, 26, ((36, 1), (41, 0)), 46)
    assert b2 == (2, 46, 45, 54, 49, ((59, 1), (64, 0)), 69)


def test_pattern_with_repeats_lead_and_word_padding():
    pat = pattern(1, run_bits=4, repeats=2, settle_bits=3, lead_bits=20, multiple=16)
    b0, b1 = pat.blocks
    assert b0.runs == ((24, 1), (28, 0), (32, 1), (36, 0))
    assert (b0.change_from, b0.change_until, b0.stop) == (0, 20, 40)
    assert b1.runs == ((47, 1), (51, 0), (55, 1), (59, 0))
    assert (b1.start, b1.change_from, b1.change_until, b1.stop) == (40, 40, 43, 63)
    assert len(pat.bits) == 64 and not np.any(pat.bits[63:])


@pytest.mark.parametrize("kwargs", [
    {"top": 0}, {"top": 16}, {"top": 2.0}, {"top": 3, "run_bits": 3}, {"top": 3, "repeats": 0},
    {"top": 3, "settle_bits": 0}, {"top": 3, "lead_bits": 0}, {"top": 3, "multiple": 0},
])
def test_pattern_refuses_bad_arguments(kwargs):
    with pytest.raises(ValueError):
        pattern(**kwargs)


# ------------------------------------------------------------------ levels on the ideal driver

@pytest.mark.parametrize("delay_ui", [0.37, 23.6])
def test_ideal_sst_divider_gives_the_nominal_deemphasis(delay_ui):
    top = 15
    pat = pattern(top)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    t, v = ramp_wave(levels, delay_ui, T_FIRST + (len(pat.bits) + delay_ui + 1) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    nominal = nominal_db(top)
    assert [lv.setting for lv in result.levels] == list(range(top + 1))
    for k, lv in enumerate(result.levels):
        assert lv.v_first_rising == pytest.approx(0.9, rel=1e-12)
        assert lv.v_first_falling == pytest.approx(-0.9, rel=1e-12)
        assert lv.v_steady_rising == pytest.approx(0.9 * (1 - 2 * k / 32), rel=1e-12)
        assert lv.v_steady_falling == pytest.approx(-0.9 * (1 - 2 * k / 32), rel=1e-12)
        assert lv.db_rising == pytest.approx(nominal[k], rel=1e-12, abs=1e-12)
        assert lv.db_falling == pytest.approx(nominal[k], rel=1e-12, abs=1e-12)
    assert np.allclose(result.levels_db, nominal, rtol=1e-12, atol=1e-12)
    # Summary: 0 dB at k = 0; 24.08 dB at k = 15; 6 dB first reached at k = 8 (6.02 dB), so the
    # step is the largest of k = 0..8, the last one, 6.02 - 5.11 = 0.91 dB.
    assert result.deemph_min_db == pytest.approx(0.0, abs=1e-12)
    assert result.deemph_max_db == pytest.approx(-20 * math.log10(2 / 32), rel=1e-12)
    assert result.deemph_step_max_db == pytest.approx(nominal[8] - nominal[7], rel=1e-12)
    # Crossings: each ramp crosses 0 V part of TR in, so the mean delay lies within TR of delay.
    assert delay_ui < result.delay_ui < delay_ui + 0.2


@pytest.mark.parametrize("change_at", ["earliest", "latest"])
def test_setting_change_anywhere_in_its_span_gives_the_same_levels(change_at):
    pat = pattern(10)
    levels = sst_levels(pat.bits, settings_by_bit(pat, change_at))
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    assert np.allclose(result.levels_db, nominal_db(10), rtol=1e-12, atol=1e-12)


def test_setting_changed_before_its_span_is_seen():
    """The change for setting 1 two bits before change_from moves the previous block's last
    v_steady to setting 1's steady level: setting 0's falling runs read setting 1's 0.56 dB."""
    pat = pattern(3)
    settings = settings_by_bit(pat)
    settings[pat.blocks[1].change_from - 2:pat.blocks[1].switch_bit] = 1
    t, v = ramp_wave(sst_levels(pat.bits, settings), 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    assert result.levels[0].db_rising == pytest.approx(0.0, abs=1e-12)
    assert result.levels[0].db_falling == pytest.approx(deemphasis_db(1), rel=1e-12)


def test_one_pole_edges_match_the_closed_form():
    """Through a one-pole of tau = UI / 8, from a settled level y0 to the target L1 of the first
    bit: y(x) = L1 + (y0 - L1) e^(-x / tau) crosses 0 V at x_c = tau ln(1 - y0 / L1), so
    v_first = y(x_c + UI / 2) = L1 (1 - e^(-UI / (2 tau))) = L1 (1 - e^-4); v_steady is the
    recursion's value 3.5 UI after the crossing."""
    tau = UI / 8
    top = 12
    pat = pattern(top)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    delay = 2.3
    t, v, starts = one_pole_wave(levels, delay, tau)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    for block, lv in zip(pat.blocks, result.levels):
        for run in block.runs:
            f = run.first
            l1, y0 = levels[f], starts[f]
            x_c = tau * math.log(1 - y0 / l1)
            v_first = l1 * (1 - math.exp(-UI / (2 * tau)))
            x4 = x_c + 0.5 * UI  # into bit f + 3
            v_steady = levels[f + 3] + (starts[f + 3] - levels[f + 3]) * math.exp(-x4 / tau)
            got = (lv.v_first_rising, lv.v_steady_rising) if run.level else \
                (lv.v_first_falling, lv.v_steady_falling)
            assert got[0] == pytest.approx(v_first, rel=2e-5)
            assert got[1] == pytest.approx(v_steady, rel=2e-5)
        expected = 20 * math.log10(1 - math.exp(-4)) + deemphasis_db(block.setting)
        assert lv.db == pytest.approx(expected, abs=2e-4)
    assert result.deemph_min_db == pytest.approx(20 * math.log10(1 - math.exp(-4)), abs=2e-4)


# ------------------------------------------------------------------ swapped edges and signs

def test_swapped_post_tap_gives_the_negative_deemphasis():
    """The post tap on the previous bit itself: the first bit is the smaller, -20 log10 of the
    inverse; no setting reaches 6 dB, so the step is taken over all settings."""
    top = 8
    pat = pattern(top)
    levels = sst_levels(pat.bits, settings_by_bit(pat), swapped_tap=True)
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    assert np.allclose(result.levels_db, -nominal_db(top), rtol=1e-12, atol=1e-12)
    assert result.deemph_max_db == pytest.approx(-deemphasis_db(top), rel=1e-12)
    assert result.deemph_step_max_db == pytest.approx(deemphasis_db(8) - deemphasis_db(7),
                                                      rel=1e-12)


def test_inverted_waveform_fails():
    """p and n exchanged: every crossing has the wrong direction."""
    pat = pattern(4)
    t, v = ramp_wave(sst_levels(pat.bits, settings_by_bit(pat)), 3.3,
                     T_FIRST + (len(pat.bits) + 5) * UI)
    with pytest.raises(ValueError, match="no delay"):
        levels_from_wave(t, -v, pat, T_FIRST, UI)


@pytest.mark.parametrize("shift_ui, fails", [(0.15, False), (0.3, True)])
def test_a_late_edge_moves_its_own_samples_or_fails_past_a_quarter_ui(shift_ui, fails):
    pat = pattern(4)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    shift = np.zeros(len(pat.bits))
    shift[pat.blocks[2].runs[0].first] = shift_ui
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI, edge_shift_ui=shift)
    if fails:
        with pytest.raises(ValueError, match="common delay"):
            levels_from_wave(t, v, pat, T_FIRST, UI)
    else:
        result = levels_from_wave(t, v, pat, T_FIRST, UI)
        assert np.allclose(result.levels_db, nominal_db(4), rtol=1e-12, atol=1e-12)


# ------------------------------------------------------------------ worst cases and means

@pytest.mark.parametrize("boosted", ["rising", "falling"])
def test_unequal_polarities_in_both_orders_give_their_mean(boosted):
    """One polarity's first bits 0.5 dB higher than nominal, the other's 0.5 dB lower: each
    polarity reads its own, and the setting's figure is their mean, the nominal."""
    top = 9
    pat = pattern(top)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    up, down = 10 ** (0.5 / 20), 10 ** (-0.5 / 20)
    for block in pat.blocks:
        for run in block.runs:
            rising = run.level == 1
            levels[run.first] *= up if rising == (boosted == "rising") else down
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    nominal = nominal_db(top)
    sign = 1 if boosted == "rising" else -1
    for k, lv in enumerate(result.levels):
        assert lv.db_rising == pytest.approx(nominal[k] + sign * 0.5, abs=1e-12)
        assert lv.db_falling == pytest.approx(nominal[k] - sign * 0.5, abs=1e-12)
        assert lv.db == pytest.approx(nominal[k], abs=1e-12)


def test_repeated_runs_are_averaged():
    """Two rising runs a setting whose steady levels are 5 % high and 5 % low: the mean level."""
    pat = pattern(3, repeats=2)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    for block in pat.blocks:
        first, second = [run for run in block.runs if run.level == 1]
        levels[first.first + 1:first.first + 5] *= 1.05
        levels[second.first + 1:second.first + 5] *= 0.95
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    for k, lv in enumerate(result.levels):
        assert lv.v_steady_rising == pytest.approx(0.9 * (1 - 2 * k / 32), rel=1e-12)
        assert lv.db == pytest.approx(deemphasis_db(k), abs=1e-12)


def test_setting_0_at_6_db_cannot_be_judged():
    pat = pattern(3)
    settings = settings_by_bit(pat) + 8  # every setting 8 legs too many: k = 0 reads 6.02 dB
    t, v = ramp_wave(sst_levels(pat.bits, settings), 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    with pytest.raises(ValueError, match="no step"):
        levels_from_wave(t, v, pat, T_FIRST, UI)


# ------------------------------------------------------------------ bad input

def good_wave(top=4):
    pat = pattern(top)
    t, v = ramp_wave(sst_levels(pat.bits, settings_by_bit(pat)), 3.3,
                     T_FIRST + (len(pat.bits) + 5) * UI)
    return pat, t, v


def test_good_wave_is_accepted():
    pat, t, v = good_wave()
    levels_from_wave(t, v, pat, T_FIRST, UI)


@pytest.mark.parametrize("end_bits", [-1.0, -30.0])
def test_truncated_record_fails(end_bits):
    """Ending half a UI before the last run's fourth bit is sampled, or whole blocks early."""
    pat, t, v = good_wave()
    last = pat.blocks[-1].runs[-1].first
    t_end = T_FIRST + (last + 3.3 + 3.5 + end_bits * 0.5 if end_bits == -1.0 else
                       last + end_bits) * UI
    keep = t < t_end
    with pytest.raises(ValueError, match="truncated|no delay"):
        levels_from_wave(t[keep], v[keep], pat, T_FIRST, UI)


def test_a_nan_fails():
    pat, t, v = good_wave()
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        levels_from_wave(t, v, pat, T_FIRST, UI)


def test_a_missing_edge_fails():
    """One rising run sent as zeros: its two transitions are missing."""
    pat = pattern(4)
    bits = pat.bits.copy()
    run = pat.blocks[2].runs[0]
    bits[run.first:run.first + 5] = 0
    t, v = ramp_wave(sst_levels(bits, settings_by_bit(pat)), 3.3,
                     T_FIRST + (len(bits) + 5) * UI)
    with pytest.raises(ValueError, match="no delay"):
        levels_from_wave(t, v, pat, T_FIRST, UI)


def test_an_extra_crossing_fails():
    """A bit inside a run of ones at the zero level: two crossings where the pattern has none."""
    pat = pattern(4)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    run = pat.blocks[1].runs[0]
    levels[run.first + 2] = -levels[run.first + 2]
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI)
    with pytest.raises(ValueError, match="no delay"):
        levels_from_wave(t, v, pat, T_FIRST, UI)


def test_delay_beyond_the_search_fails():
    pat = pattern(4)
    t, v = ramp_wave(sst_levels(pat.bits, settings_by_bit(pat)), 23.6,
                     T_FIRST + (len(pat.bits) + 25) * UI)
    levels_from_wave(t, v, pat, T_FIRST, UI, max_delay_ui=30)
    with pytest.raises(ValueError, match="no delay"):
        levels_from_wave(t, v, pat, T_FIRST, UI, max_delay_ui=20)


def test_a_pattern_whose_runs_are_not_runs_fails():
    """A pattern edited so that a run starts one bit late (inside the ones): refused."""
    pat, t, v = good_wave()
    blocks = list(pat.blocks)
    block = blocks[3]
    run = block.runs[0]
    blocks[3] = block._replace(runs=((run.first + 1, 1),) + block.runs[1:])
    bad = DeemphPattern(pat.bits, tuple(blocks), pat.run_bits, pat.repeats, pat.settle_bits,
                        pat.lead_bits)
    with pytest.raises(ValueError, match="does not start a run"):
        levels_from_wave(t, v, bad, T_FIRST, UI)


def test_a_pattern_measuring_one_polarity_fails():
    pat, t, v = good_wave()
    blocks = list(pat.blocks)
    blocks[2] = blocks[2]._replace(runs=blocks[2].runs[:1])
    bad = DeemphPattern(pat.bits, tuple(blocks), pat.run_bits, pat.repeats, pat.settle_bits,
                        pat.lead_bits)
    with pytest.raises(ValueError, match="both polarities"):
        levels_from_wave(t, v, bad, T_FIRST, UI)


def test_a_pattern_of_another_kind_fails():
    _, t, v = good_wave()
    with pytest.raises(ValueError, match="DeemphPattern"):
        levels_from_wave(t, v, [0, 1, 1, 1, 1], T_FIRST, UI)


def test_slow_edges_at_the_top_setting_move_the_zero_crossings_but_not_the_edges():
    """Edges of 0.99 UI (a straight ramp between the levels): at setting 15 the steady level is 1/16
    of the first bit's, so a transition from it crosses 0 V about 0.44 UI earlier in its ramp than
    one at setting 0, 0.261 UI from the mean delay of all the 0 V crossings (a spread check on the
    0 V crossings refuses it); the edges themselves keep one timing, which the spread check takes
    at their mid-level, so the run is measured."""
    pat = pattern(15)
    levels = sst_levels(pat.bits, settings_by_bit(pat))
    slow = 0.99 * UI
    shift = np.zeros(len(pat.bits))
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI, shift, tr=slow)
    result = levels_from_wave(t, v, pat, T_FIRST, UI)
    assert len(result.levels_db) == 16
    # one edge 0.35 UI late at the top setting (ramps of 0.6 UI, so that none overlaps the next
    # bit's) still fails
    shift[pat.blocks[15].runs[0].first] = 0.35
    t, v = ramp_wave(levels, 3.3, T_FIRST + (len(pat.bits) + 5) * UI, shift, tr=0.6 * UI)
    with pytest.raises(ValueError, match="common delay"):
        levels_from_wave(t, v, pat, T_FIRST, UI)

