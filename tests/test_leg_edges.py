"""Tests of the leg_edges bench's measurement code (benches/leg_edges/leg_edges.py) on made-up
records with known edges: the pads' rising and falling delays and slopes, the unselected input's
pull on the main legs' edges, the select deck's streams, and the refusal of bad input. No
simulation runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "leg_edges"))

import leg_edges as le  # noqa: E402
from txlane import prbs  # noqa: E402

VDD = 1.8
UI = le.UI


def ramp_wave(t, times, dirs, v_lo, v_hi, t_edge, start=None):
    """Linear ramps of t_edge (0-100 %) centred on times, directions dirs (+1 / -1)."""
    first = start if start is not None else (v_lo if dirs[0] > 0 else v_hi)
    v = np.full_like(t, first)
    for tc, d in zip(times, dirs):
        a, b = (v_lo, v_hi) if d > 0 else (v_hi, v_lo)
        x = np.clip((t - (tc - t_edge / 2)) / t_edge, 0.0, 1.0)
        v = np.where(t >= tc - t_edge / 2, a + (b - a) * x, v)
    return v


def transitions(bits, first, t_first, delay=0.0):
    times, dirs = [], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            times.append(t_first + k * UI + delay)
            dirs.append(1 if bits[k] else -1)
    return times, dirs


def record(bits, first, d_rise, d_fall, e_rise, e_fall, p_bits=None, dep=0.0):
    """A record of the deck's vectors: the input am follows bits, mainy 50 ps later, txp rises
    d_rise and falls d_fall after am (ramps of e_rise / e_fall, 0.4 V to 1.4 V), txn the
    opposite; with p_bits (launched half a UI late), every pad edge is dep later when its half's p
    input (txp: postyb, txn: posty) is high at the main transition."""
    t = np.arange(0.0, le.T_FIRST + (len(bits) + 2) * UI, 0.5e-12)
    a_times, a_dirs = transitions(bits, first, le.T_FIRST, 20e-12)
    start = VDD if bits[0] else 0.0
    tb = {"time": t, "v(am)": ramp_wave(t, a_times, a_dirs, 0.0, VDD, 40e-12, start)}
    tb["v(mainy)"] = ramp_wave(t, [x + 50e-12 for x in a_times], a_dirs, 0.0, VDD, 40e-12, start)
    p_bits = p_bits if p_bits is not None else [0] * len(bits)
    p_times, p_dirs = transitions(p_bits, first, le.T_FIRST + 0.5 * UI, 20e-12)
    p_start = VDD if p_bits[0] else 0.0
    tb["v(posty)"] = ramp_wave(t, p_times, p_dirs, 0.0, VDD, 40e-12, p_start) if p_times \
        else np.full_like(t, p_start)
    tb["v(postyb)"] = VDD - tb["v(posty)"]
    for net, pnet, sign in (("v(txp)", "v(postyb)", 1), ("v(txn)", "v(posty)", -1)):
        times, dirs, edges = [], [], []
        for ta, da in zip(a_times, a_dirs):
            d = sign * da
            late = dep if np.interp(ta + 50e-12, t, tb[pnet]) > VDD / 2 else 0.0
            times.append(ta + (d_rise if d > 0 else d_fall) + late)
            dirs.append(d)
            edges.append(e_rise if d > 0 else e_fall)
        lo, hi = 0.4, 1.4
        v = np.full_like(t, hi if (sign > 0) == bool(bits[0]) else lo)
        for tc, d, e in zip(times, dirs, edges):
            a, b = (lo, hi) if d > 0 else (hi, lo)
            x = np.clip((t - (tc - e / 2)) / e, 0.0, 1.0)
            v = np.where(t >= tc - e / 2, a + (b - a) * x, v)
        tb[net] = v
    return tb


def test_lane_figures_of_known_edges():
    bits, first = le.pl.window_bits(40, 8, 4)
    tb = record(bits, first, d_rise=300e-12, d_fall=310e-12, e_rise=100e-12, e_fall=125e-12)
    fig = le.analyse_lane(tb, VDD, bits, first, 40)
    assert fig["pad_dly_rise_ps"] == pytest.approx(300.0, abs=0.5)
    assert fig["pad_dly_fall_ps"] == pytest.approx(310.0, abs=0.5)
    assert fig["pad_dly_diff_ps"] == pytest.approx(10.0, abs=0.5)
    assert fig["pad_slope_rise_mv_ps"] == pytest.approx(10.0, rel=1e-3)     # 1 V in 100 ps
    assert fig["pad_slope_fall_mv_ps"] == pytest.approx(8.0, rel=1e-3)
    assert fig["pad_slope_ratio"] == pytest.approx(1.25, rel=1e-3)
    assert fig["cm_tone_mv"] > 1.0                # unequal edges leave a 3 GHz line


def test_matched_edges_leave_no_tone():
    bits, first = le.pl.window_bits(40, 8, 4)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12)
    fig = le.analyse_lane(tb, VDD, bits, first, 40)
    assert abs(fig["pad_dly_diff_ps"]) < 0.5
    assert fig["pad_slope_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert fig["cm_tone_mv"] < 0.05


def test_select_figures_sort_edges_by_the_unselected_level():
    bits, first = le.select_main_bits(48)
    p_bits = le.select_post_bits(len(bits))
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12, p_bits=p_bits, dep=7e-12)
    fig = le.analyse_select(tb, VDD, bits, first, 48)
    assert fig["sel_dep_rise_ps"] == pytest.approx(7.0, abs=0.3)
    assert fig["sel_dep_fall_ps"] == pytest.approx(7.0, abs=0.3)
    assert fig["sel_dep_ps"] == pytest.approx(7.0, abs=0.3)


def test_select_streams():
    bits, first = le.select_main_bits(16, prefix=8, suffix=4)
    assert first == 8 and len(bits) == 28
    assert bits[:8] == [1, 1, 0, 0, 1, 1, 0, 0]
    seq = prbs.prbs7(127)
    post = le.select_post_bits(130)
    assert post[:5] == [int(b) for b in seq[le.SELECT_OFFSET:le.SELECT_OFFSET + 5]]
    assert post[127 - le.SELECT_OFFSET] == int(seq[0])       # it wraps round the period
    with pytest.raises(ValueError):
        le.select_post_bits(10, offset=0)
    with pytest.raises(ValueError):
        le.select_main_bits(4)


def test_a_level_of_p_without_edges_is_refused():
    bits, first = le.select_main_bits(48)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12, p_bits=[0] * len(bits))
    tb["v(postyb)"] = tb["v(posty)"]              # both halves' p held low
    with pytest.raises(ValueError, match="with p at 1"):
        le.analyse_select(tb, VDD, bits, first, 48)


def test_a_p_input_moving_at_the_main_transition_is_refused():
    bits, first = le.select_main_bits(48)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12, p_bits=le.select_post_bits(len(bits)))
    tb["v(posty)"] = np.full_like(tb["time"], VDD / 2)
    with pytest.raises(ValueError, match="between its levels"):
        le.analyse_select(tb, VDD, bits, first, 48)


def test_a_missing_pad_edge_is_refused():
    bits, first = le.pl.window_bits(40, 8, 4)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12)
    tb["v(txn)"] = np.full_like(tb["time"], 0.9) + 1e-3 * np.sin(tb["time"] * 1e9)
    with pytest.raises(ValueError):
        le.analyse_lane(tb, VDD, bits, first, 40)


def test_a_truncated_record_is_refused():
    bits, first = le.pl.window_bits(40, 8, 4)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12)
    cut = len(tb["time"]) // 2
    tb = {k: v[:cut] for k, v in tb.items()}
    with pytest.raises(ValueError):
        le.analyse_lane(tb, VDD, bits, first, 40)


def test_input_crossings_must_match_the_bits():
    bits, first = le.pl.window_bits(40, 8, 4)
    tb = record(bits, first, 300e-12, 300e-12, 100e-12, 100e-12)
    tb["v(am)"] = np.zeros_like(tb["time"])
    with pytest.raises(ValueError, match="crosses vdd/2"):
        le.analyse_lane(tb, VDD, bits, first, 40)


def test_an_unknown_corner_is_refused():
    class Corner:
        name = "sf"
    with pytest.raises(ValueError, match="no codes"):
        le.deck_text(Corner(), "lane", [0, 1], [0, 1], 0, 0.0)
