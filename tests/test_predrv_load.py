"""Tests of the predrv_load bench's pure functions (benches/predrv_load/predrv_load.py): the PRBS7
window and the post stream, crossings and 20-80 % transition times of ramps, the pairing of
output crossings with the input's, the frequencies asked of txlane.common_mode, the analysis of a
made-up record with known edges, skews and common mode, and the refusal of bad input. No
simulation runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "predrv_load"))

import predrv_load as pl  # noqa: E402
import busres  # noqa: E402  (layout/busres.py, on the path through predrv_load)
from txlane import codes, common_mode, prbs, spice  # noqa: E402

VDD = 1.8
UI = pl.UI


def ramp_wave(t, times, dirs, v_lo, v_hi, t_edge):
    """A logic waveform with linear ramps of t_edge (0-100 %) centred on times, dirs +1 / -1."""
    v = np.full_like(t, v_lo if dirs[0] > 0 else v_hi)
    for tc, d in zip(times, dirs):
        a, b = (v_lo, v_hi) if d > 0 else (v_hi, v_lo)
        x = np.clip((t - (tc - t_edge / 2)) / t_edge, 0.0, 1.0)
        v = np.where(t >= tc - t_edge / 2, a + (b - a) * x, v)
    return v


def test_window_bits_is_prbs7_with_its_prefix_and_suffix():
    bits, first = pl.window_bits(127, prefix=8, suffix=4)
    seq = prbs.prbs7(127)
    assert first == 8 and len(bits) == 139
    assert bits[first:first + 127] == [int(b) for b in seq]
    assert bits[:first] == [int(b) for b in seq[-8:]]      # the bits before it in the sequence
    assert bits[first + 127:] == [int(b) for b in seq[:4]]


def test_window_bits_refuses_too_short_a_window():
    with pytest.raises(ValueError):
        pl.window_bits(4)


def test_post_stream_is_the_main_stream_one_ui_later():
    assert pl.post_bits_of([1, 0, 0, 1, 1]) == [1, 1, 0, 0, 1]


def test_crossings_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = ramp_wave(t, [0.3e-9, 0.7e-9], [1, -1], 0.0, VDD, 100e-12)
    times, dirs = pl.crossings(t, v, VDD / 2)
    assert times == pytest.approx([0.3e-9, 0.7e-9], abs=1e-14)
    assert list(dirs) == [1, -1]


def test_transition_times_of_known_ramps():
    t = np.linspace(0, 2e-9, 20001)
    times = [0.3e-9, 0.7e-9, 1.1e-9, 1.5e-9]
    # rising ramps of 100 ps, falling of 50 ps (0-100 %): 20-80 % are 60 and 30 ps
    v = ramp_wave(t, times[:1], [1], 0, VDD, 100e-12)
    v = np.where(t > 0.5e-9, ramp_wave(t, [0.7e-9], [-1], 0, VDD, 50e-12), v)
    v = np.where(t > 0.9e-9, ramp_wave(t, [1.1e-9], [1], 0, VDD, 100e-12), v)
    v = np.where(t > 1.3e-9, ramp_wave(t, [1.5e-9], [-1], 0, VDD, 50e-12), v)
    rise, fall, n_rise, n_fall = pl.transition_times(t, v, VDD, 0.0, 2e-9)
    assert (n_rise, n_fall) == (2, 2)
    assert rise == pytest.approx(60e-12, rel=1e-3)
    assert fall == pytest.approx(30e-12, rel=1e-3)


def test_transition_times_refuses_a_window_without_both_directions():
    t = np.linspace(0, 1e-9, 1001)
    v = ramp_wave(t, [0.5e-9], [1], 0, VDD, 100e-12)
    with pytest.raises(ValueError):
        pl.transition_times(t, v, VDD, 0.0, 1e-9)


def test_transition_times_refuses_an_edge_that_does_not_reach_80_percent():
    t = np.linspace(0, 1e-9, 1001)
    v = ramp_wave(t, [0.3e-9, 0.7e-9], [1, -1], 0, 0.7 * VDD, 100e-12)
    with pytest.raises(ValueError):
        pl.transition_times(t, v, VDD, 0.0, 1e-9)


def test_paired_delays_and_refusal():
    t_in, d_in = np.array([1e-9, 2e-9]), np.array([1, -1])
    t_out, d_out = np.array([1.2e-9, 2.25e-9]), np.array([-1, 1])
    dirs, delays = pl.paired_delays(t_in, d_in, t_out, d_out, -1, UI)
    assert list(dirs) == [1, -1]
    assert delays == pytest.approx([0.2e-9, 0.25e-9])
    with pytest.raises(ValueError):
        pl.paired_delays(t_in, d_in, t_out, d_out, +1, UI)     # no crossing of that direction


def test_tone_freqs_leave_out_1g5_in_an_odd_window():
    assert pl.tone_freqs(127) == (common_mode.TONE_HZ, 6e9)
    assert pl.tone_freqs(40) == (common_mode.TONE_HZ, 1.5e9, 6e9)


def test_figure_line_refuses_nan():
    assert pl.figure_line("edge_ps", 61.23456) == "edge_ps = 61.235"
    with pytest.raises(ValueError):
        pl.figure_line("edge_ps", float("nan"))


def made_up_record(bits, first, skew_s, pad_fall_late_s):
    """A record with the bench's vectors: am follows the bits (launch at T_FIRST + k UI, 40 ps
    ramps), y follows am 200 ps later with 60 ps ramps, yb is its complement skew_s later, the
    pads follow 350 ps after am (txp up, txn down at a rising bit) with their falls
    pad_fall_late_s later than their rises, 0.6 to 1.2 V."""
    t = np.arange(0, pl.T_FIRST + (len(bits) + 1) * UI, 1e-12)
    times, dirs = [], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            times.append(pl.T_FIRST + k * UI)
            dirs.append(1 if bits[k] else -1)
    times, dirs = np.array(times), np.array(dirs)
    start = 1 if bits[0] else -1

    def wave(shift, edge, lo, hi, pol=1, late_fall=0.0):
        d = pol * dirs
        tc = times + shift + np.where(d < 0, late_fall, 0.0)
        v = np.full_like(t, hi if pol * start > 0 else lo)
        for c, s in zip(tc, d):
            a, b = (lo, hi) if s > 0 else (hi, lo)
            x = np.clip((t - (c - edge / 2)) / edge, 0.0, 1.0)
            v = np.where(t >= c - edge / 2, a + (b - a) * x, v)
        return v

    probes = {}
    for near, far in pl.PROBES.values():
        probes[near] = wave(200e-12, 60e-12 / 0.6, 0, VDD)
        probes[far] = wave(202e-12, 60e-12 / 0.6, 0, VDD)
    return {"time": t, **probes,
            "v(am)": wave(0.0, 40e-12, 0, VDD),
            "v(mainy)": wave(200e-12, 60e-12 / 0.6, 0, VDD),
            "v(mainyb)": wave(200e-12 + skew_s, 60e-12 / 0.6, 0, VDD, pol=-1),
            "v(txp)": wave(350e-12, 80e-12, 0.6, 1.2, late_fall=pad_fall_late_s),
            "v(txn)": wave(350e-12, 80e-12, 0.6, 1.2, pol=-1, late_fall=pad_fall_late_s)}


def test_analyse_a_made_up_record_gives_its_edges_skew_and_common_mode():
    bits, first = pl.window_bits(40)
    tb = made_up_record(bits, first, skew_s=-5e-12, pad_fall_late_s=0.0)
    figures, info = pl.analyse(tb, VDD, bits, first, 40)
    assert figures["edge_ps"] == pytest.approx(60.0, rel=1e-3)
    assert figures["skew_ps"] == pytest.approx(5.0, abs=0.01)    # y minus yb: yb is 5 ps early
    assert figures["skew_rise_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["pad_dly_diff_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["cm_tone_mv"] == pytest.approx(0.0, abs=0.05)   # pads mirror each other
    assert figures["near_far_ps"] == pytest.approx(2.0, abs=0.01)     # far legs 2 ps behind


def test_analyse_sees_late_falls_as_a_3ghz_common_mode_line():
    bits, first = pl.window_bits(40)
    tb = made_up_record(bits, first, skew_s=0.0, pad_fall_late_s=10e-12)
    figures, _ = pl.analyse(tb, VDD, bits, first, 40)
    assert figures["pad_dly_diff_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["cm_tone_mv"] > 3.0
    assert figures["pad_slope_rise_mv_ps"] == pytest.approx(figures["pad_slope_fall_mv_ps"], rel=1e-3)


def test_deck_refuses_an_unknown_corner_and_a_bad_post_setting(tmp_path):
    corner = spice.Corner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "sf", 1.8, 27.0)
    bits, first = pl.window_bits(40)
    with pytest.raises(ValueError):
        pl.deck_text(corner, bits, 11, 40, first, tmp_path / "half.spice", 15e-15)
    corner = spice.Corner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", 1.8, 27.0)
    with pytest.raises(ValueError):
        pl.deck_text(corner, bits, 17, 40, first, tmp_path / "half.spice", 15e-15)


def test_bench_refuses_a_missing_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(pl, "HALF_NETLIST", tmp_path / "missing.spice")
    with pytest.raises(spice.BenchError, match="tx_sst_half"):
        pl.check_extractions()
    present = tmp_path / "present.spice"
    present.write_text("* stand-in\n")
    monkeypatch.setattr(pl, "HALF_NETLIST", present)
    monkeypatch.setattr(pl, "MUX_NETLIST", tmp_path / "missing.spice")
    with pytest.raises(spice.BenchError, match="tx_mux4to1"):
        pl.check_extractions()


# a made-up extracted half: two legs' devices on m, p and pad, a leg-local and a shared capacitor
TINY_HALF = """.subckt tx_sst_half m p pad vss vdd post0 post1
XM1 xleg0_g m xleg0_na vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XM2 xleg1_g p xleg1_nb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X3 xleg1_o pad vss sky130_fd_pr__res_high_po_1p41 l=2.5
C1 m xleg1_postb 1e-15
C2 m post0 0.5e-15
C3 pad vss 32e-15
C4 m vdd 0.2e-15
.ends tx_sst_half
"""


def test_half_with_buses_puts_each_leg_on_its_own_tap():
    kit = busres.kit_resistances()
    text = pl.half_with_buses(TINY_HALF, kit)
    lines = text.splitlines()
    assert lines[0] == f".subckt {pl.HALF_CELL} m p pad vss vdd post0 post1"
    assert "XM1 xleg0_g mb_leg0 xleg0_na vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15" in lines
    assert "XM2 xleg1_g pb_leg1 xleg1_nb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15" in lines
    assert "X3 xleg1_o padb_leg1 vss sky130_fd_pr__res_high_po_1p41 l=2.5" in lines
    assert "C1 mb_leg1 xleg1_postb 1e-15" in lines and "C2 mb_leg0 post0 0.5e-15" in lines
    spread = [l for l in lines if l.startswith("cbus_pad_vss_")]
    assert len(spread) == busres.NLEG and all(l.endswith(" 1e-15") for l in spread)
    assert [l for l in lines if l.startswith("cbus_m_vdd_")] == [f"cbus_m_vdd_{busres.NLEG // 2} mb_leg16 vdd 2e-16"]
    # every bus's network is there, from its pin (the port) to each leg's tap
    for bus in ("m", "p", "pad"):
        rs = [l.split() for l in lines if l.startswith(f"rbus_{bus}_")]
        nodes = {n for r in rs for n in r[1:3]}
        assert bus in nodes and {f"{bus}b_leg{k}" for k in range(busres.NLEG)} <= nodes
    with pytest.raises(ValueError, match="two legs"):
        pl.half_with_buses(TINY_HALF.replace("XM1 xleg0_g m xleg0_na", "XM1 xleg0_g m xleg1_na"), kit)


def test_deck_wires_the_halves_as_the_lane(tmp_path):
    half = tmp_path / "half.spice"
    half.write_text("* stand-in\n")
    corner = spice.Corner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "ss", 1.71, 100.0)
    bits, first = pl.window_bits(40)
    text, t_stop = pl.deck_text(corner, bits, 11, 40, first, half, 15.8e-15)
    lines = text.splitlines()
    hp = next(line for line in lines if line.startswith("xhp "))
    hn = next(line for line in lines if line.startswith("xhn "))
    assert hp.split()[1:3] == ["mainy", "postyb"] and hp.split()[-4] == "txp"
    assert hn.split()[1:3] == ["mainyb", "posty"] and hn.split()[-4] == "txn"
    assert "xpdm am mainy mainyb vddd 0 tx_predrv" in lines
    assert any(line.startswith("rterm txp txn 100") for line in lines)
    assert t_stop == pytest.approx(pl.T_FIRST + (len(bits) + 1) * UI)
    assert f".include {half}" in lines
    assert "cmuxwm am 0 1.58e-14" in lines and "cmuxwp ap 0 1.58e-14" in lines
    # ss codes pu 55 = 110111b, pd 57 = 111001b on pu0..pu5, pd0..pd5 (bit 0 first)
    assert pl.CODES["ss"] == (55, 57)
    lo, hi = "s_lo", "s_hi"
    assert hp.split()[3:15] == [hi, hi, hi, lo, hi, hi, hi, lo, lo, hi, hi, hi]
    assert hn.split()[3:15] == hp.split()[3:15]
    assert len(hp.split()) == 1 + 2 + 12 + 32 + 4 + 1


def test_codes_are_six_bit_codes():
    for pu, pd in pl.CODES.values():
        assert 0 <= pu <= codes.CODE_MAX and 0 <= pd <= codes.CODE_MAX
