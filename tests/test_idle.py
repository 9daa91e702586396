"""Tests of txlane.idle (the COMWAKE streams and the idle bench's figures) and txlane.pipeline.

The waveforms are synthetic with answers in closed form: the differential at the pads is a level
per UI (+-A on the first UI after a transition, +-B on the UIs of a run: de-emphasis) joined by
straight ramps of RAMP centred on each boundary, delayed by DELAY from the bench's bit
boundaries; in the gap it decays from the last burst level to an idle offset D with one time
constant TAU; the common mode is CM_BURST in the bursts and CM_GAP in the gap. The record is the
breakpoints themselves (piecewise linear), so interpolation is exact.
"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from txlane import idle, pipeline
from txlane.wave import WaveformError, read_table

UI = idle.UI
T_FIRST = 1e-9
DELAY = 1.37 * UI
RAMP = 0.2 * UI
A, B = 0.40, 0.25            # V: first UI after a transition, and the UIs of a run
D, TAU = 0.010, 0.5e-9       # idle offset and the decay into it
CM_BURST, CM_GAP = 0.90, 0.93


def comwake_record():
    """Bits of the end of burst 1, its gap and the first 8 halves of burst 2 of the stand-in."""
    halves, posts = idle.comwake_stand_in(5, 1)
    spans = idle.oob_spans(halves, posts, 5, 1)
    bursts = [s for s in spans if s.kind == "burst"]
    first, stop = bursts[1].stop - 6, bursts[2].first + 8
    bits = idle.bits_of_halves(halves)[16 * first:16 * stop]
    return bits, 16 * (bursts[1].stop - first), 16 * (bursts[2].first - first)


def synthetic(bits, g0, g1, d=D, tau=TAU, t_cut=None, a=A, b=B):
    """(t, vp, vn) as the module docstring describes; the gap is bits g0..g1-1."""
    levels = []
    for k, bit in enumerate(bits):
        if g0 <= k < g1:
            levels.append(None)
            continue
        first = k == 0 or k == g1 or bits[k] != bits[k - 1]
        levels.append((a if first else b) * (1 if bit else -1))
    t_begin = T_FIRST + g0 * UI + DELAY
    t_end = T_FIRST + g1 * UI + DELAY
    ts, vs = [], []
    for k, lv in enumerate(levels):
        if lv is None:
            continue
        t0 = T_FIRST + k * UI + DELAY
        if k == g1:            # the step out of idle: from the idle level, ramp centred on t_end
            ts += [t0 - RAMP / 2]
            vs += [d + (levels[g0 - 1] - d) * math.exp(-(t0 - RAMP / 2 - t_begin) / tau)]
        elif k > 0:
            prev = levels[k - 1]
            ts += [t0 - RAMP / 2]
            vs += [prev]
        ts += [t0 + RAMP / 2]
        vs += [lv]
        if k == g0 - 1:        # the burst's last UI, then the decay into idle from its end
            ts += [t_begin]
            vs += [lv]
            x = np.linspace(0, t_end - RAMP / 2 - t_begin, 4001)[1:-1]
            ts += list(t_begin + x)
            vs += list(d + (lv - d) * np.exp(-x / tau))
    ts.append(T_FIRST + len(bits) * UI + DELAY)          # the last UI held to its end
    vs.append(vs[-1])
    t = np.array(ts)
    v = np.array(vs)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[keep], v[keep]
    cm = np.where((t > t_begin) & (t < t_end), CM_GAP, CM_BURST)
    if t_cut is not None:
        inside = t <= t_cut
        t, v, cm = t[inside], v[inside], cm[inside]
    return t, cm + v / 2, cm - v / 2


# ------------------------------------------------------------------ streams
def test_align_is_the_8b10b_primitive():
    bits = idle.ALIGN_BITS
    assert bits.size == 40
    assert int(bits.sum()) == 20                       # DC balanced over the primitive
    assert "".join(map(str, bits[:7])) == "0011111"    # the K28.5 comma from RD-
    # running disparity: K28.5 (RD-) has six ones, D10.2 five, D27.3 (RD+) four
    assert [int(bits[10 * i:10 * i + 10].sum()) for i in range(4)] == [6, 5, 5, 4]
    assert np.array_equal(idle.doubled_align(6), [0, 0, 0, 0, 1, 1])


def test_stand_in_is_a_comwake():
    halves, posts = idle.comwake_stand_in(5, 1)
    spans = idle.oob_spans(halves, posts, 5, 1)
    bursts = [s for s in spans if s.kind == "burst"]
    gaps = [s for s in spans if s.kind == "gap"]
    assert len(bursts) == 6 and len(gaps) == 7
    assert all((s.stop - s.first) * 16 == 320 for s in bursts)
    assert all((s.stop - s.first) * 16 == 320 for s in gaps[1:-1])
    # the post override one half after the data
    assert posts[bursts[0].first] == idle.IDLE_POST
    assert posts[bursts[0].first + 1] == idle.thermometer(5)
    assert posts[bursts[0].stop] == idle.thermometer(5)
    assert posts[bursts[0].stop + 1] == idle.IDLE_POST


def test_comreset_gaps():
    halves, posts = idle.comwake_stand_in(5, 0, kind="comreset")
    spans = idle.oob_spans(halves, posts, 5, 0, kind="comreset")
    with pytest.raises(ValueError, match="960"):
        idle.oob_spans(*idle.comwake_stand_in(5, 0), 5, 0, kind="comreset")
    assert sum(s.kind == "burst" for s in spans) == 6


@pytest.mark.parametrize("damage, message", [
    ("flip", "not the doubled ALIGN"),
    ("short_burst", "UI long, not 320"),
    ("long_gap", "gap at half"),
    ("gap_post", "post"),
    ("not_thermometer", "not a thermometer"),
    ("cut", "cut by the record"),
])
def test_a_garbled_stream_is_refused(damage, message):
    halves, posts = idle.comwake_stand_in(5, 1)
    spans = idle.oob_spans(halves, posts, 5, 1)
    b = [s for s in spans if s.kind == "burst"][2]
    if damage == "flip":
        halves[b.first + 3] ^= 1 << 7
    elif damage == "short_burst":
        halves[b.stop - 1] = 0
    elif damage == "long_gap":
        halves.insert(b.first, 0)
        posts.insert(b.first + 1, idle.IDLE_POST)
    elif damage == "gap_post":
        posts[b.stop + 5] = idle.thermometer(5)
    elif damage == "not_thermometer":
        posts[b.stop + 5] = 0x0000FFFE
    elif damage == "cut":
        halves, posts = halves[:b.first + 4], posts[:b.first + 4]
    with pytest.raises(ValueError, match=message):
        idle.oob_spans(halves, posts, 5, 1)


# ------------------------------------------------------------------ figures of known answer
def test_known_idle_entry_and_levels():
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    fig = idle.idle_figures(t, vp, vn, bits, T_FIRST, UI, g0, g1, DELAY)
    # the burst ends in a run of zeros, at -B; the decay from there crosses -25 mV at
    # tau ln((B + D) / (D + 25 mV))
    assert bits[g0 - 1] == 0 and bits[g0 - 2] == 0
    want_entry = TAU * math.log((B + D) / (D + idle.ENTRY_THRESHOLD_V))
    assert fig.entry_settled
    assert fig.entry_ns == pytest.approx(want_entry * 1e9, abs=1e-3)
    # from 20 UI on the differential is the offset D, approached from below
    assert fig.idle_diff_mv == pytest.approx(D * 1e3, abs=1e-3)
    assert fig.cm_step_mv == pytest.approx((CM_GAP - CM_BURST) * 1e3, abs=1e-6)
    # at a 1.5 Gb/s bit's centre the level is (A + B) / 2 after a transition and B in a run
    assert fig.burst_diff_mv == pytest.approx(B * 1e3, abs=1e-6)
    assert fig.burst_bits_compared == 8 * 16 // 2 - 1


def test_entry_that_never_settles_is_the_whole_window():
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1, d=0.040)
    fig = idle.idle_figures(t, vp, vn, bits, T_FIRST, UI, g0, g1, DELAY)
    assert not fig.entry_settled
    a, b = fig.gap_window
    assert fig.entry_ns == pytest.approx((b - (a - idle.IDLE_SETTLE_UI * UI)) * 1e9)
    assert fig.idle_diff_mv == pytest.approx(40.0, abs=1e-3)


def test_pad_delay_of_a_known_shift():
    # equal levels either side of every edge: each ramp crosses zero at its centre, DELAY after
    # its boundary (with de-emphasis the crossing after a run comes earlier: see the next test)
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1, a=A, b=A)
    got = idle.pad_delay(t, vp - vn, bits, T_FIRST, UI, 32, g0)
    assert got == pytest.approx(DELAY, abs=1e-15)
    got_b = idle.pad_delay(t, vp - vn, bits, T_FIRST, UI, g1 + 4, len(bits) - 12)
    assert got_b == pytest.approx(DELAY, abs=1e-15)


def test_pad_delay_with_de_emphasis():
    # from a run (+-B) to the other level (-+A) the ramp crosses zero B / (A + B) of the way
    # along: RAMP (B / (A + B) - 1/2) from the centre; after a single UI (+-A) at the centre
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    k = np.arange(33, g0)
    edges = k[bits[k] != bits[k - 1]]
    after_run = [e for e in edges if e >= 2 and bits[e - 1] == bits[e - 2]]
    want = DELAY + RAMP * (B / (A + B) - 0.5) * len(after_run) / len(edges)
    assert idle.pad_delay(t, vp - vn, bits, T_FIRST, UI, 32, g0) == pytest.approx(want, abs=1e-15)


def test_pad_delay_refuses_inverted_pads():
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    with pytest.raises(ValueError, match="carry every burst bit"):
        idle.pad_delay(t, vn - vp, bits, T_FIRST, UI, 32, g0)


def test_a_truncated_record_fails():
    bits, g0, g1 = comwake_record()
    t_cut = T_FIRST + (g1 - 40) * UI
    t, vp, vn = synthetic(bits, g0, g1, t_cut=t_cut)
    with pytest.raises(ValueError, match="does not cover the gap"):
        idle.idle_figures(t, vp, vn, bits, T_FIRST, UI, g0, g1, DELAY)


def test_a_garbled_record_fails():
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    vp = vp.copy()
    vp[len(vp) // 2] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        idle.idle_figures(t, vp, vn, bits, T_FIRST, UI, g0, g1, DELAY)


def test_a_truncated_table_file_fails(tmp_path):
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    rows = "".join(f"{a:.15e} {b:.15e} {c:.15e}\n" for a, b, c in zip(t, vp, vn))
    path = tmp_path / "idle.dat"
    path.write_text("time v(txp) v(txn)\n" + rows[: len(rows) // 2])  # cut mid-line
    with pytest.raises(WaveformError):
        read_table(path, ["v(txp)", "v(txn)"], t_stop=t[-1])


def test_gap_bits_must_be_idle():
    bits, g0, g1 = comwake_record()
    t, vp, vn = synthetic(bits, g0, g1)
    bad = bits.copy()
    bad[g0 + 50] = 1
    with pytest.raises(ValueError, match="not all zero"):
        idle.idle_figures(t, vp, vn, bad, T_FIRST, UI, g0, g1, DELAY)


# ------------------------------------------------------------------ pipeline rule
def lat(d_to_legs=(5.60, 5.60), m_to_gate=(0.05, 0.05), post_launch=(0.40, 0.40),
        post_pin_to_gate=(0.08, 0.08), corner="nokit"):
    """Latencies as one run of the latency deck would give them at a corner that is not measured
    (the made-up name nokit): rising and falling edges."""
    return pipeline.Latencies(corner, (0.42, 0.43), d_to_legs, m_to_gate, post_launch,
                              post_pin_to_gate)


def test_post_offset_rule():
    x = lat()
    # post at the gate: n 5.333 + 0.48 ns; data: 5.65 ns
    assert pipeline.post_gate_offset_ui(x, 1) == pytest.approx((16 / 3 + 0.48 - 5.65) * 3)
    assert pipeline.post_delay_ld(x) == 1
    assert pipeline.post_pin_after_m_ns(x) == pytest.approx(0.40 - 5.60)
    assert pipeline.d_to_legs_ld(x) == pytest.approx(5.60 / (16 / 3))
    assert pipeline.d_to_legs_ui(x) == pytest.approx(5.60 * 3)
    # a post path 0.2 ns slower than the data's lands the change 1.2 UI late: still 1, never 0
    y = lat(d_to_legs=(5.40, 5.40), post_launch=(0.60, 0.60))
    assert pipeline.post_gate_offset_ui(y, 1) == pytest.approx((16 / 3 + 0.68 - 5.45) * 3)
    assert pipeline.post_delay_ld(y) == 1
    with pytest.raises(ValueError, match="no delay of 0 to 3"):
        pipeline.post_delay_ld(lat(d_to_legs=(21.0, 21.0)))


def test_the_rule_takes_the_worst_edges():
    # the earliest post change against the latest first bit
    x = lat(d_to_legs=(5.60, 5.80), post_launch=(0.40, 0.30))
    assert pipeline.post_gate_offset_ui(x, 1) == pytest.approx((16 / 3 + 0.38 - 5.85) * 3)
    assert pipeline.post_pin_after_m_ns(x) == pytest.approx(0.35 - 5.70)


def test_the_rtl_delay_is_checked_against_the_rule():
    x = lat()
    assert pipeline.check_rule(x, 1) == pytest.approx(pipeline.post_gate_offset_ui(x, 1))
    with pytest.raises(ValueError, match="before the first constant bit"):
        pipeline.check_rule(x, 0)
    with pytest.raises(ValueError, match="later than the rule's delay"):
        pipeline.check_rule(x, 2)
    # data 0.2 ns later than post can follow within one ld period: the rule wants 2
    late = lat(d_to_legs=(5.90, 5.90), post_launch=(0.40, 0.40))
    assert pipeline.post_delay_ld(late) == 2
    with pytest.raises(ValueError, match="IDLE_POST_DELAY_LD = 1 breaks the delay rule at nokit"):
        pipeline.check_rule(late, 1)


def test_latencies_refuse_bad_input():
    with pytest.raises(ValueError, match="no value measured"):
        lat(d_to_legs=(), m_to_gate=())
    with pytest.raises(ValueError, match="not a latency"):
        lat(d_to_legs=(float("nan"), 5.6))
    with pytest.raises(ValueError, match="not a latency"):
        lat(post_launch=(-0.1, 0.4))
    with pytest.raises(ValueError, match="data edges to the legs"):
        lat(m_to_gate=(0.05,))
    with pytest.raises(ValueError, match="not a Latencies"):
        pipeline.post_delay_ld("nokit")


def test_the_logic_benchs_counts():
    # the names the logic bench imports: by construction, the data's bit in UI 10 from its
    # sampling instant, post on the ld grid IDLE_POST_DELAY_LD periods earlier
    assert pipeline.PLACEHOLDER is False
    assert pipeline.D_TO_LEGS_D_UI == 10
    assert pipeline.D_TO_LEGS_POST_UI == 10 - 16 * pipeline.IDLE_POST_DELAY_LD
    assert pipeline.POST_AFTER_D_LD == pipeline.IDLE_POST_DELAY_LD == pipeline.post_after_d_ld()
    assert pipeline.post_after_d_ld(48, 16) == 2
    with pytest.raises(ValueError, match="whole number"):
        pipeline.post_after_d_ld(40, 16)


def test_the_count_is_checked_against_a_measurement():
    # from the sampling instant (launch + 2.667 - 0.5 ns): 5.65 ns -> 10.45 UI, in UI 10
    x = lat()
    got = pipeline.check_logic_counts(x)
    assert got == pytest.approx([(5.65 - (8 / 3 - 0.5)) * 3] * 2)
    assert pipeline.post_from_sample_ui(x) == pytest.approx([(0.48 - (8 / 3 - 0.5)) * 3] * 2)
    # a data path 0.2 ns slower puts the rising bit in UI 11: the construction's count is wrong
    with pytest.raises(ValueError, match="not in UI 10"):
        pipeline.check_logic_counts(lat(d_to_legs=(5.80, 5.60)))
    with pytest.raises(ValueError, match="not in UI 10"):
        pipeline.check_logic_counts(lat(d_to_legs=(5.30, 5.60)))


def test_the_delay_is_read_from_the_rtl(tmp_path):
    root = Path(__file__).resolve().parents[1]
    for name in ("tx_logic.sv", "tx_ser2.sv"):
        text = (root / "rtl" / name).read_text()
        found = re.findall(r"parameter\s+int\s+unsigned\s+IDLE_POST_DELAY_LD\s*=\s*(\d+)", text)
        assert found == [str(pipeline.IDLE_POST_DELAY_LD)], name
    assert pipeline.rtl_idle_post_delay_ld() == pipeline.IDLE_POST_DELAY_LD
    # a missing file, a missing parameter and two defaults that disagree are refused
    with pytest.raises(ValueError, match="does not exist"):
        pipeline.rtl_idle_post_delay_ld(tmp_path)
    (tmp_path / "tx_logic.sv").write_text("parameter int unsigned IDLE_POST_DELAY_LD = 1\n")
    (tmp_path / "tx_ser2.sv").write_text("module tx_ser2; endmodule\n")
    with pytest.raises(ValueError, match="0 times"):
        pipeline.rtl_idle_post_delay_ld(tmp_path)
    (tmp_path / "tx_ser2.sv").write_text("parameter int unsigned IDLE_POST_DELAY_LD = 2\n")
    with pytest.raises(ValueError, match="disagree"):
        pipeline.rtl_idle_post_delay_ld(tmp_path)
    (tmp_path / "tx_ser2.sv").write_text("parameter int unsigned IDLE_POST_DELAY_LD = 1\n")
    assert pipeline.rtl_idle_post_delay_ld(tmp_path) == 1


# ------------------------------------------------------------------ the latency deck's measurement
def _latency_module():
    import sys
    root = Path(__file__).resolve().parents[1]
    for sub in ("benches/lane", "benches/idle"):
        if str(root / sub) not in sys.path:
            sys.path.insert(0, str(root / sub))
    import latency
    return latency


def synthetic_latency_record(d_to_legs=5.47e-9, m_to_gate=0.12e-9, post_launch=0.53e-9,
                             pin_to_gate=0.13e-9, clk_to_q=0.42e-9, extra_gate_edge=None):
    """A record of the latency deck's vectors built from known delays: ld falls at
    T0 + (n + 0.5) ld periods; each vector a sequence of straight 20 ps ramps."""
    lt = _latency_module()
    vdd, tw, ramp = 1.8, lt.T_WORD, 20e-12
    t = np.arange(0, lt.T0 + len(lt.HALVES) * tw, 1e-12)
    falls = [lt.T0 + (n + 0.5) * tw for n in range(len(lt.HALVES))]

    def wave(edges, start):       # edges: times where the level toggles (crossing at the time)
        v = np.full_like(t, start * vdd)
        level = start
        for te in sorted(edges):
            level = 1 - level
            ramp_v = np.clip((t - te) / ramp + 0.5, 0, 1)
            v = np.where(t > te - ramp / 2, (ramp_v if level else 1 - ramp_v) * vdd, v)
        return v

    ld_edges = []
    for f in falls:
        ld_edges += [f - tw / 2, f]
    data_edges = [n for n in range(len(lt.HALVES) - 1) if (lt.HALVES[n + 1] ^ lt.HALVES[n]) & 1]
    post_edges = [lt.POST_RISE_EDGE, lt.POST_FALL_EDGE]
    gate_main = [falls[n] + d_to_legs + m_to_gate for n in data_edges]
    if extra_gate_edge is not None:
        gate_main += [extra_gate_edge, extra_gate_edge + 0.2e-9]
    table = {"time": t,
             "v(ld)": wave(ld_edges, 0),
             "v(d0)": wave([falls[n] + clk_to_q for n in data_edges], 0),
             "v(post0)": wave([falls[n] + post_launch for n in post_edges], 0),
             "v(xlane.mainy)": wave([falls[n] + d_to_legs for n in data_edges], 0),
             "main_g": wave(gate_main, 1),
             "post_g": wave([falls[n] + post_launch + pin_to_gate for n in post_edges], 1)}
    return lt, table


def test_the_latency_deck_measures_known_delays():
    lt, table = synthetic_latency_record()
    got = lt.measure(table, 1.8, ("main_g", "post_g"))
    assert got["d_to_legs_ns"] == pytest.approx([5.47, 5.47], abs=2e-3)
    assert got["m_to_gate_ns"] == pytest.approx([0.12, 0.12], abs=2e-3)
    assert got["d_launch_ns"] == pytest.approx([0.42, 0.42], abs=2e-3)
    assert got["post_launch_ns"] == pytest.approx([0.53, 0.53], abs=2e-3)
    assert got["post_pin_to_gate_ns"] == pytest.approx([0.13, 0.13], abs=2e-3)
    lat = pipeline.Latencies("nokit", got["d_launch_ns"], got["d_to_legs_ns"],
                             got["m_to_gate_ns"], got["post_launch_ns"], got["post_pin_to_gate_ns"])
    assert pipeline.post_delay_ld(lat) == 1
    assert pipeline.check_logic_counts(lat) == pytest.approx(
        [(5.59 - (8 / 3 - 0.5)) / (1 / 3)] * 2, abs=1e-2)


def test_the_latency_deck_refuses_a_record_against_its_pattern():
    lt, table = synthetic_latency_record()
    # a main leg's gate that moves beside a post change: the data is not constant there
    t_post = lt.T0 + (lt.POST_RISE_EDGE + 0.5) * lt.T_WORD + 0.53e-9
    _, bad = synthetic_latency_record(extra_gate_edge=t_post + 0.1e-9)
    with pytest.raises(ValueError, match="not constant"):
        lt.measure(bad, 1.8, ("main_g", "post_g"))
    # a record cut before half 4's first bit reaches the legs
    keep = table["time"] < lt.T0 + 4.4 * lt.T_WORD
    cut = {k: v[keep] for k, v in table.items()}
    with pytest.raises(ValueError, match="crossings"):
        lt.measure(cut, 1.8, ("main_g", "post_g"))


def test_the_latency_deck_refuses_a_netlist_without_the_lanes_cells(tmp_path):
    lt = _latency_module()
    from txlane.spice import BenchError
    net = tmp_path / "cells.spice"
    net.write_text(".subckt tx_predrv a y yb vdd vss\n.ends\n.subckt tx_sst_half a\n.ends\n")
    with pytest.raises(BenchError, match="lacks tx_clkbuf, tx_div4, tx_mux16to4"):
        lt.check_cells(net)
    net.write_text("".join(f".SUBCKT {c} a b\n.ends\n" for c in lt.LANE_CELLS))
    lt.check_cells(net)
