"""Tests of the clkbuf_load bench's pure functions (benches/clkbuf_load/clkbuf_load.py): crossings
at a level, whole periods, the duty error, the delays' pairing, an edge's charge, the figures from
a table of known waveforms, the deck's loads, and the refusal of bad input. No simulation runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "clkbuf_load"))

import clkbuf_load as cb  # noqa: E402

T = cb.PERIOD_S


def trapezoid(t, t_rise, t_high, edge, vdd=1.8, period=T):
    """A periodic trapezoid: rising (0 to vdd over `edge`) at t_rise + k period, its 50 % high
    time t_high."""
    phase = np.mod(t - t_rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - t_high) / edge, 0, 1)
    return vdd * (up - down)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert cb.crossings(t, v, 1.5, "rise") == pytest.approx([1.5])
    assert cb.crossings(t, v, 1.5, "fall") == pytest.approx([2.5])


def test_crossings_refuse_bad_input():
    with pytest.raises(ValueError):
        cb.crossings([0, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(ValueError):
        cb.crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        cb.crossings([0, 1, 2], [0, 1, 2], 0.5, "up")


def test_duty_error_of_a_known_trapezoid():
    t = np.linspace(0, 14 * T, 140001)
    high = T / 2 - 6e-12                       # 6 ps short: |t_high - t_low| / 2 = 6 ps
    v = trapezoid(t, 200e-12, high, 40e-12)
    periods = cb.periods_after(cb.crossings(t, v, 0.9, "rise"), cb.crossings(t, v, 0.9, "fall"),
                               3 * T, 8)
    assert len(periods) == 8
    assert cb.duty_error(periods) == pytest.approx(6e-12, abs=0.01e-12)


def test_periods_after_needs_enough_crossings_and_alternation():
    with pytest.raises(ValueError, match="rising crossings"):
        cb.periods_after([1.0, 2.0], [1.5], 0.0, 2)
    with pytest.raises(ValueError, match="alternate"):
        cb.periods_after([1.0, 2.0, 3.0], [1.5, 1.6, 2.5], 0.0, 2)
    with pytest.raises(ValueError):
        cb.duty_error([])


def test_next_after_pairs_each_event_with_the_next_crossing():
    assert cb.next_after([1.0, 3.0, 5.0], [0.5, 2.9]).tolist() == [1.0, 3.0]
    with pytest.raises(ValueError):
        cb.next_after([1.0], [2.0])


def test_edge_charge_of_a_constant_current():
    t = np.linspace(0, 10, 101)
    i = np.full_like(t, 2.0)
    assert cb.edge_charge(t, i, [1.0, 3.0], 2.5) == pytest.approx([5.0, 5.0])
    with pytest.raises(ValueError):
        cb.edge_charge(t, i, [9.0], 2.0)


def test_figures_from_known_waveforms():
    """y 150 ps after a, its high 4 ps short of half a period (duty error 4 ps); yb falls 2 ps
    after y rises and rises 4 ps after y falls; each clock pair of the blocks a trapezoid and its
    complement, the complement 3 ps late (overlap at the rising edge, underlap at the falling)."""
    vdd = 1.8
    t = np.linspace(0, cb.T_STOP_S, 200001)
    t_a = 200e-12
    a = trapezoid(t, t_a, T / 2, 40e-12)
    y = trapezoid(t, t_a + 150e-12, T / 2 - 4e-12, 50e-12)
    yb = vdd - trapezoid(t, t_a + 152e-12, T / 2 - 2e-12, 50e-12)
    table = {"time": t, "v(a)": a, "v(c0)": y, "v(c0b)": yb, "i(vdut)": np.full_like(t, -1e-3),
             "i(vin)": np.zeros_like(t), "v(cr)": np.clip(t / 80e-12, 0, 1) * vdd,
             "i(vcr)": -np.where((t > 0) & (t < 80e-12), 30e-15 * vdd / 80e-12, 0.0)}
    for _, v_true, v_comp in cb.OVERLAP_PAIRS:
        table[v_true] = trapezoid(t, t_a + 300e-12, T / 2, 40e-12)
        table[v_comp] = vdd - trapezoid(t, t_a + 303e-12, T / 2, 40e-12)
    got = cb.figures_from(table, vdd)
    assert got["duty_err_ps"] == pytest.approx(4.0, abs=0.02)
    assert got["duty_signed_ps"] == pytest.approx(-4.0, abs=0.02)
    assert got["duty_err_a_ps"] == pytest.approx(0.0, abs=0.02)
    assert got["edge_a_ps"] == pytest.approx(0.6 * 40.0, abs=0.1)
    assert got["delay_rise_ps"] == pytest.approx(150.0, abs=0.05)
    assert got["delay_fall_ps"] == pytest.approx(146.0, abs=0.05)
    assert got["skew_rise_ps"] == pytest.approx(2.0, abs=0.05)
    assert got["skew_fall_ps"] == pytest.approx(4.0, abs=0.05)
    assert got["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert got["route_cap_ff"] == pytest.approx(30.0, rel=2e-2)
    for group, _, _ in cb.OVERLAP_PAIRS:
        assert got[f"overlap_{group}_ps"] == pytest.approx(3.0, abs=0.1)
        assert got[f"underlap_{group}_ps"] == pytest.approx(3.0, abs=0.1)


def test_overlap_times_of_a_clean_pair_and_bad_input():
    t = np.linspace(0, 10 * T, 100001)
    clk = trapezoid(t, 100e-12, T / 2, 40e-12)
    assert cb.overlap_times(t, clk, 1.8 - clk, 0.9, 2 * T, 8 * T) == pytest.approx((0.0, 0.0), abs=0.06e-12)
    late = 1.8 - trapezoid(t, 105e-12, T / 2, 40e-12)
    over, under = cb.overlap_times(t, clk, late, 0.9, 2 * T, 8 * T)
    assert over == pytest.approx(5e-12, abs=0.1e-12) and under == pytest.approx(5e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        cb.overlap_times(t, clk, late[:-1], 0.9, 0, T)
    with pytest.raises(ValueError):
        cb.overlap_times(t, clk, np.full_like(t, np.nan), 0.9, 0, T)


def test_calibration_cancels_a_known_duty_error():
    """a high 2 ps short of half a period (signed duty error -2 ps): the correction lengthens the
    pulse's high time by 2 ps, on the source grid."""
    from txlane import timegrid
    t = np.linspace(0, (cb.SETTLE_PERIODS + cb.CAL_PERIODS + 1.2) * T, 100001)
    a = trapezoid(t, 200e-12, T / 2 - 2e-12, 40e-12)
    corr = cb.calibration_correction({"time": t, "v(a)": a}, 1.8)
    assert corr == pytest.approx(2e-12, abs=0.12e-12)
    timegrid.ticks(corr)


def test_figure_line_refuses_what_is_not_a_number():
    assert cb.figure_line("duty_err_ps", 1.2345) == "duty_err_ps = 1.234" or \
        cb.figure_line("duty_err_ps", 1.2345) == "duty_err_ps = 1.235"
    for bad in (float("nan"), float("inf"), "1", True):
        with pytest.raises(ValueError):
            cb.figure_line("x", bad)


def _corner(tmp_path):
    from txlane import spice
    return spice.Corner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "nokit", 1.8, 27)


def test_deck_loads_each_clock_net_as_the_lane_top_does(tmp_path):
    """The lane top's blocks, routes and dummies are in the deck: both tx_mux4to1, tx_div4 and
    tx_mux16to4 on c0/c0b as the lane wires them, one route capacitor on each of the eight clock
    nets, and each net's dummies as tx_clkdummy's devices with m = the lane's count."""
    from txlane import lanetop
    text = cb.deck_text(_corner(tmp_path), tmp_path / "mux.spice")
    lines = text.splitlines()
    lane = lanetop.lane_cards()
    for model in cb.LANE_BLOCKS:
        assert sum(1 for l in lines if l.split()[-1] == model) == \
            sum(1 for w in lane if [x for x in w if "=" not in x][-1] == model)
    counts = {}
    for net, words in lanetop.clock_load_cards(rename={"vss": "0", "vdds": "vdds"}):
        if "tx_clkdummy" in words:
            counts[net] = counts.get(net, 0) + 1
    for net in lanetop.CLOCK_NETS:
        caps = [l for l in lines if cb.MIM in l and l.split()[1] == net]
        assert len(caps) == 1
        dummies = [l for l in lines if l.split()[0].startswith("XN_" + net + "_")
                   or l.split()[0].startswith("XP_" + net + "_")]
        if counts.get(net):
            assert len(dummies) == 2 and all(l.endswith(f"m={counts[net]}") for l in dummies)
        else:
            assert not dummies
    assert "xdut a c0 c0b vddc 0 tx_clkbuf" in lines
    assert any(l.startswith("xdiv c0 c0b ld ldb vddv 0 ") for l in lines)
    assert any(l.startswith("xrs0 ") and cb.SOURCE_RES in l for l in lines)
    assert not any("clkinv" in l for l in lines)


def test_a_lane_top_without_its_blocks_is_refused(tmp_path):
    from txlane import lanetop, spice
    text = lanetop.LANE_TOP.read_text()
    lane = tmp_path / "tx_lane.spice"
    lane.write_text("\n".join(l for l in text.splitlines() if not l.startswith("xdiv ")) + "\n")
    with pytest.raises(spice.BenchError):
        cb.lane_load_lines(lane)


def test_the_phases_pulses_are_on_the_grid(tmp_path):
    # every PULSE time is a whole number of 1/9 ps ticks printed at 17 digits; uncorrected, phase
    # 0's return (delay + edge + width) is phase 180's delay as the same double
    from txlane import timegrid
    corner = _corner(tmp_path)
    for corr in (0.0, 1e-12 / 9 * 7):
        text = cb.deck_text(corner, tmp_path / "mux.spice", width_corr_s=corr)
        pulses = [line for line in text.splitlines() if line.startswith("vp")]
        assert len(pulses) == 4
        for line in pulses:
            args = line.split("pulse(")[1].rstrip(")").split()
            for value in args[2:]:
                timegrid.ticks(float(value))
        d0 = float(pulses[0].split("pulse(")[1].split()[2])
        edge, width = float(pulses[0].split()[6]), float(pulses[0].split()[8])
        d180 = float(pulses[2].split("pulse(")[1].split()[2])
        assert timegrid.ticks(d0 + edge + width) == timegrid.ticks(d180) + timegrid.ticks(corr)
    assert ".tran" in text and "reltol" not in text
    assert ".options reltol=0.0001" in cb.deck_text(corner, tmp_path / "m.spice", reltol=1e-4)
    cal, _ = cb.calibration_deck_text(corner, ["xc", "c0", "vss", cb.MIM, "w=4.32", "l=4.32"])
    assert "xdut a c0 c0b vddc 0 tx_clkbuf" in cal.splitlines()
