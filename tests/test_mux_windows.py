"""The mux_windows bench's measure (benches/mux_windows/mux_windows.py, window_figures) on
synthetic waveforms of y: a known delay for each window's rising and falling crossings gives
that window's figure, also beyond one UI; a missing or extra crossing, a crossing the wrong way
or delays half a UI apart are refused. And the bench's deck: each stream changes at its launching phase's edge plus the launch
delay, and an unknown corner is refused."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mux_windows"))

import mux_windows as mw  # noqa: E402
from txlane import spice  # noqa: E402

VDD = 1.8
CYCLES = 40
FIRST, LAST = 8, 4 * (CYCLES - 1)


def waveform(bits, rise_s, fall_s, edge_s=30e-12, step_s=1e-12):
    """y for the bits with linear edges of edge_s whose middles come rise_s[w] / fall_s[w]
    after the ideal time of a rising / falling change in window w."""
    t = np.arange(0.0, mw.T0_S + len(bits) * mw.UI_S + 1e-9, step_s)
    y = np.full_like(t, VDD if bits[0] else 0.0)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        t_mid = mw.T0_S + n * mw.UI_S + mw.EDGE_S / 2 + (rise_s if bits[n] else fall_s)[n % 4]
        ramp = np.clip((t - t_mid) / edge_s + 0.5, 0.0, 1.0)
        y = np.where(t >= t_mid - edge_s / 2, VDD * ramp if bits[n] else VDD * (1 - ramp), y)
    return t, y


def test_each_window_gets_its_rise_minus_fall():
    bits = mw.bit_stream(CYCLES)
    rise = [150e-12, 152e-12, 149e-12, 151e-12]
    fall = [155e-12, 150e-12, 149e-12, 157e-12]
    t, y = waveform(bits, rise, fall)
    got = mw.window_figures(t, y, VDD, bits, FIRST, LAST)
    for w in range(4):
        assert got[f"window{w}_dcd_ps"] == pytest.approx((rise[w] - fall[w]) * 1e12, abs=0.05)
    assert got["window_dcd_ps"] == pytest.approx(6.0, abs=0.05)
    assert got["bit_errors"] == 0
    assert got["crossings"] == sum(bits[n] != bits[n - 1] for n in range(FIRST, LAST))


def test_an_extra_crossing_is_refused():
    bits = mw.bit_stream(CYCLES)
    t, y = waveform(bits, [150e-12] * 4, [150e-12] * 4)
    n = next(k for k in range(FIRST + 1, LAST) if bits[k] == bits[k - 1] == 1)
    mid = mw.T0_S + n * mw.UI_S + 200e-12
    y = np.where(np.abs(t - mid) < 20e-12, 0.0, y)        # a glitch through vdd/2
    with pytest.raises(ValueError, match="crossings"):
        mw.window_figures(t, y, VDD, bits, FIRST, LAST)


def test_a_delay_beyond_one_ui_is_measured():
    bits = mw.bit_stream(CYCLES)
    t, y = waveform(bits, [410e-12, 412e-12, 409e-12, 411e-12], [405e-12] * 4)
    got = mw.window_figures(t, y, VDD, bits, FIRST, LAST)
    assert [round(got[f"window{w}_dcd_ps"], 1) for w in range(4)] == [5.0, 7.0, 4.0, 6.0]


def test_delays_half_a_ui_apart_are_refused():
    bits = mw.bit_stream(CYCLES)
    t, y = waveform(bits, [100e-12] * 4, [280e-12] * 4)
    with pytest.raises(ValueError, match="half a UI or more|crossings|crosses"):
        mw.window_figures(t, y, VDD, bits, FIRST, LAST)


def test_streams_change_at_their_launching_edge():
    delay = 160e-12
    for stream, phase in mw.LAUNCH_PHASE.items():
        times = mw.launch_times(stream, 4, delay)
        for j, t in enumerate(times):
            window = mw.T0_S + j * mw.T_S + stream * mw.UI_S
            edge = t - delay - mw.EDGE_S / 2
            # the launching phase's rising edge, before the window, within one period
            assert round((edge - mw.T0_S - phase * mw.UI_S) / mw.T_S, 9) % 1 == 0
            assert 0 < window - edge <= mw.T_S
    # a0 and a2 change when their phase falls (two UI after it rose), a1 and a3 one UI before
    # their phase rises
    lead = {s: mw.T0_S + s * mw.UI_S - (mw.launch_times(s, 2, 0.0)[1] - mw.T_S - mw.EDGE_S / 2)
            for s in range(4)}
    assert [round(lead[s] / mw.UI_S, 6) for s in range(4)] == [2.0, 1.0, 2.0, 1.0]


def test_an_unknown_corner_is_refused(tmp_path):
    corner = spice.Corner(tmp_path / "h", tmp_path / "n", tmp_path, "nokit", 1.8, 27.0)
    with pytest.raises(ValueError, match="no launch delay"):
        mw.deck_text(corner, tmp_path / "p", mw.bit_stream(4), 4)
