"""Known-answer tests of the lane bench's own code (benches/lane/lane.py): the words' check, the
segment plan, the deck's launch timing and start, energy over segments, the agreement figure and
the model figures' printing."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))

import lane  # noqa: E402
from txlane import codes, prbs, spice  # noqa: E402

# One check of the replica (lane.replica_check's result) for the report's energy accounting.
CHECK = {"check_pj": 3600.0, "awake_ma": 2.17, "decisions_side": 5, "awake_wclk": 90,
         "cycle_wclk": 562, "WAKE_WAIT": 40, "WATCH_PERIOD": 512, "HOLD_DECISIONS": 4}

CORNER = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=Path("hdr.spice"),
                         netlist=Path("net.spice"), folder=Path("run"))


# ---------------------------------------------------------------- words and segments
def test_prbs7_words_pass_at_any_phase():
    bits = prbs.prbs7(16 * 40)
    for start in (0, 5, 37):
        words = prbs.words16(bits[start:start + 16 * 20])
        assert list(lane.prbs7_bits_of_words(words)) == list(bits[start:start + 16 * 20])


def test_prbs7_check_names_a_flipped_bit():
    bits = prbs.prbs7(16 * 10).astype(int)
    bits[50] ^= 1
    with pytest.raises(ValueError, match="bit 50 "):
        lane.prbs7_bits_of_words(prbs.words16(bits))


def test_prbs7_check_refuses_zeros_and_prbs31():
    with pytest.raises(ValueError, match="all zero"):
        lane.prbs7_bits_of_words([0] * 8)
    with pytest.raises(ValueError, match="recurrence"):
        lane.prbs7_bits_of_words(prbs.words16(prbs.prbs31(16 * 8, seed=0x1234567)))
    with pytest.raises(ValueError):
        lane.prbs7_bits_of_words([0x1FFFF])


def test_segment_plan_compares_consecutive_disjoint_words():
    plan = lane.plan_segments(3, 6, 1)
    assert plan == [(0, 8), (6, 14), (12, 20)]
    compared = [list(range(first + 1, stop - 1)) for first, stop in plan]
    assert sum(compared, []) == list(range(1, 19))
    assert lane.words_needed(3, 6, 1) == 20 == plan[-1][1]
    with pytest.raises(ValueError):
        lane.plan_segments(0, 6, 1)


# ---------------------------------------------------------------- the deck
def deck_lines(words, codes=None, post=8):
    text, bits, tstop = lane.lane_deck(CORNER, codes or {"pu": 10, "pd": 8}, post, words, 48)
    return text.splitlines(), bits, tstop


def pwl_points(line):
    inside = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(t), float(v)) for t, v in zip(inside[::2], inside[1::2])]


def test_deck_flops_hold_word0_and_launch_later_words_from_ld():
    words = [0x0001, 0x0002, 0x8004, 0x0008]
    lines, bits, tstop = deck_lines(words)
    assert list(bits[:16]) == [1] + [0] * 15
    assert "xild ld 0 0 vddb vddb ldn sky130_fd_sc_hd__inv_2" in lines
    assert "xfd0 ldn sd0 0 0 vddb vddb d0 sky130_fd_sc_hd__dfxtp_1" in lines
    ic0 = next(line for line in lines if line.startswith(".ic v(xfd0."))
    ic1 = next(line for line in lines if line.startswith(".ic v(xfd1."))
    # word 0 has d0 = 1, d1 = 0: Q nodes high / low, their complements the other way
    assert "v(xfd0.a_891_413#)={vdd}" in ic0 and "v(xfd0.a_1059_315#)=0" in ic0
    assert "v(xfd0.a_634_159#)={vdd}" in ic0 and "v(xfd0.a_466_413#)=0" in ic0
    assert "v(xfd1.a_891_413#)=0" in ic1 and "v(xfd1.a_466_413#)={vdd}" in ic1
    # D of bit 1: word 1 (1) from t = 0, word 2 (0) from T0 + T_WORD, word 3 (0) from T0 + 2 T_WORD
    d1 = pwl_points(next(line for line in lines if line.startswith("vd1 ")))
    assert d1[0] == (0.0, 1.8)
    falls = [t for (t, v), (_, v_next) in zip(d1, d1[1:]) if v == 1.8 and v_next == 0.0]
    assert falls == pytest.approx([lane.T0 + lane.T_WORD])
    d15 = pwl_points(next(line for line in lines if line.startswith("vd15 ")))
    changes = [t for (t, v), (_, w) in zip(d15, d15[1:]) if v != w]
    assert changes == pytest.approx([lane.T0 + lane.T_WORD, lane.T0 + 2 * lane.T_WORD])
    assert tstop == pytest.approx(lane.T0 + (47 + lane.LATENCY_MAX_UI + 1.5) * lane.UI)


def test_deck_enables_the_driver_from_the_operating_point_with_the_channel_at_rest():
    lines, _, _ = deck_lines([1, 2, 3])
    # the kit inverter inverts: its input is held low, so en is high from the operating point
    assert "ven sen 0 0" in lines
    assert "xien sen 0 0 vddb vddb en sky130_fd_sc_hd__inv_2" in lines
    # the pads and the far end are held at the common mode for the operating point only
    assert ".ic v(txp)={vdd/2} v(txn)={vdd/2} v(rxp)={vdd/2} v(rxn)={vdd/2}" in lines
    assert not any("uic" in line.split() for line in lines if line.startswith(".tran"))
    # the trim and base gate nets of both halves are recorded for the turn-on check
    saved = next(line for line in lines if line.startswith(".save")).split()
    assert set(lane.TRIM_VECTORS) <= set(saved) and len(lane.TRIM_VECTORS) == 2 * 2 * (1 + 6)
    top = next(line for line in lines if line.startswith("xlane "))
    # en from its own inverter; rep_en, cal_pd and cmp_clk at 0 (the replica asleep, as between
    # the checks)
    ports = lane.lane_ports()
    given = dict(zip(ports, top.split()[1:-1]))
    assert given["en"] == "en" and [given[p] for p in ("rep_en", "cal_pd", "cmp_clk")] == ["s_lo"] * 3
    assert not any(line.startswith("vcmp ") for line in lines)


def test_deck_codes_and_post_reach_the_lane_pins():
    lines, _, _ = deck_lines([1, 2, 3], codes={"pu": 0b100011, "pd": 0b001000}, post=3)
    pins = next(line for line in lines if line.startswith("xlane ")).split()[1:]
    assert pins[-1] == "tx_lane"
    given = dict(zip(lane.lane_ports(), pins[:-1]))
    assert len(pins) - 1 == len(lane.lane_ports())
    assert [given[p] for p in codes.ports("pu")] == ["s_hi", "s_hi", "s_lo", "s_lo", "s_lo", "s_hi"]
    assert [given[p] for p in codes.ports("pd")] == ["s_lo", "s_lo", "s_lo", "s_hi", "s_lo", "s_lo"]
    # the replica's codes follow the held codes in the data phase
    assert [given["r" + p] for p in codes.ports("pu") + codes.ports("pd")] == \
        [given[p] for p in codes.ports("pu") + codes.ports("pd")]
    assert [given[f"post{i}"] for i in range(32)].count("s_hi") == 3
    assert given["post2"] == "s_hi" and given["post3"] == "s_lo"
    # the top code, 63, is all six bits; 64, a negative or a non-integer code is refused
    lines, _, _ = deck_lines([1, 2, 3], codes={"pu": 63, "pd": 0})
    given = dict(zip(lane.lane_ports(), next(line for line in lines if line.startswith("xlane ")).split()[1:-1]))
    assert [given[p] for p in codes.ports("pu")] == ["s_hi"] * 6
    for bad in (64, -1, 2.5, True):
        with pytest.raises(codes.CodeError, match="0..63"):
            deck_lines([1, 2, 3], codes={"pu": bad, "pd": 0})
    with pytest.raises(ValueError):
        deck_lines([1, 2])


def test_netlist_must_hold_the_flop_with_its_storage_nodes(tmp_path):
    net = tmp_path / "net.spice"
    net.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(spice.BenchError, match="no sky130_fd_sc_hd__dfxtp_1"):
        lane.check_netlist(net)
    body = " ".join(lane.FLOP_NODES)
    net.write_text(f".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n* {body}\n.ends\n")
    lane.check_netlist(net)
    net.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n* a_466_413#\n.ends\n")
    with pytest.raises(spice.BenchError, match="storage nodes"):
        lane.check_netlist(net)


# ---------------------------------------------------------------- figures
def test_error_pct_known_answers_and_order():
    assert lane.error_pct(330.0, 300.0, "h") == pytest.approx(10.0)
    assert lane.error_pct(270.0, 300.0, "h") == pytest.approx(10.0)
    assert lane.error_pct(300.0, 330.0, "h") == pytest.approx(100 * 30 / 330)
    assert lane.error_pct(0.6, 0.75, "w") == pytest.approx(20.0)
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(ValueError):
            lane.error_pct(300.0, bad, "h")


def supply_current(name, t):
    """A supply's current in the synthetic records: 1 mA drawn, or 50 nA for the sleeping replica."""
    return (-50e-9 if name in lane.ASLEEP_SUPPLIES else -1e-3) * np.ones_like(t)


def supply_table(t, currents):
    return {"time": t, **{name: currents.get(name, supply_current(name, t)) for name in lane.SUPPLIES}}


def test_energy_by_supply_known_answer_over_two_segments():
    t = np.linspace(0, 100e-9, 3001)
    first = supply_table(t, {"i(vclk)": -2e-3 * np.ones_like(t)})       # 3.6 mW: 1.2 pJ a bit
    # second segment: vclk draws 1 mA inside its window (0.6 pJ a bit) and 5 mA outside it
    inside = (t >= 60e-9) & (t <= 92e-9)
    second = supply_table(t, {"i(vclk)": np.where(inside, -1e-3, -5e-3)})
    ui = lane.UI
    windows = [(10e-9, 10e-9 + 96 * ui, 96), (60e-9, 60e-9 + 96 * ui, 96)]
    energy = lane.energy_by_supply([first, second], windows, 1.8)
    assert energy["i(vclk)"] == pytest.approx(0.9, rel=2e-3)
    assert energy["i(vdrv)"] == pytest.approx(0.6, rel=1e-6)              # 1 mA at 1.8 V
    # unequal windows weigh by their bits
    windows = [(10e-9, 10e-9 + 32 * ui, 32), (60e-9, 60e-9 + 96 * ui, 96)]
    energy = lane.energy_by_supply([first, second], windows, 1.8)
    assert energy["i(vclk)"] == pytest.approx((1.2 * 32 + 0.6 * 96) / 128, rel=2e-3)


def test_energy_refuses_a_supply_that_delivers():
    t = np.linspace(0, 100e-9, 1001)
    table = supply_table(t, {"i(vdrv)": 1e-3 * np.ones_like(t)})
    with pytest.raises(ValueError, match="not positive"):
        lane.energy_by_supply([table], [(10e-9, 40e-9, 90)], 1.8)


def test_energy_takes_the_sleeping_replica_with_its_sign_and_refuses_it_awake():
    t = np.linspace(0, 100e-9, 1001)
    ui = lane.UI
    window = [(10e-9, 10e-9 + 90 * ui, 90)]
    # -50 nA at 1.8 V delivered: -90 nW, taken as measured (-0.03 fJ a bit)
    table = supply_table(t, {"i(vrep)": 50e-9 * np.ones_like(t)})
    energy = lane.energy_by_supply([table], window, 1.8)
    assert energy["i(vrep)"] == pytest.approx(-90e-9 * ui * 1e12, rel=1e-6)
    # +50 nA drawn: +90 nW, the same size with the other sign
    table = supply_table(t, {"i(vrep)": -50e-9 * np.ones_like(t)})
    assert lane.energy_by_supply([table], window, 1.8)["i(vrep)"] == pytest.approx(
        90e-9 * ui * 1e12, rel=1e-6)
    # awake (1 mA drawn, 1.8 mW) or a wrong sign of that size: refused
    for current in (-1e-3, 1e-3):
        table = supply_table(t, {"i(vrep)": current * np.ones_like(t)})
        with pytest.raises(ValueError, match="not asleep"):
            lane.energy_by_supply([table], window, 1.8)


def test_model_figures_print_in_order_and_refuse_gaps(capsys):
    figures = {name: 3 for name in lane.MODEL_FIGURES}
    figures.update(long_ber_log10=-15.25, short_ber_log10=-22.5, short_eye_height_mv=412.31)
    lane.print_model_figures(figures)
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == list(lane.MODEL_FIGURES)
    assert "short_eye_height_mv = 412.3" in out and "long_bits = 3" in out
    for bad in ({"long_bits": 2.5}, {"short_errors": float("nan")}, {"long_ber_log10": None}):
        with pytest.raises(ValueError):
            lane.print_model_figures({**figures, **bad})
    gap = dict(figures)
    del gap["temp_code_span"]
    with pytest.raises(ValueError, match="temp_code_span"):
        lane.print_model_figures(gap)


def test_launch_delays_known_answer():
    t = np.linspace(0, 40e-9, 40001)
    period = lane.T_WORD
    ld = np.where(((t - 0.2e-9) % period) < period / 2, 1.8, 0.0)     # falls at 0.2 ns + P/2 + n P
    d0_times = [0.2e-9 + period / 2 + n * period + 0.3e-9 for n in (0, 2, 3)]
    d0 = np.zeros_like(t)
    for k, tc in enumerate(d0_times):
        d0 = np.where(t >= tc, 1.8 * ((k + 1) % 2), d0)
    delays = lane.launch_delays(t, ld, d0, 1.8)
    assert delays == pytest.approx([0.3e-9] * 3, abs=2e-12)


def test_lane_ports_read_continuations_and_unknown_ports_fail(tmp_path, monkeypatch):
    top = tmp_path / "tx_lane.spice"
    top.write_text("* top\n.subckt tx_lane d0 d1\n+ pu0 rpu0\n+ vss\nx1 a b c\n.ends tx_lane\n")
    assert lane.lane_ports(top) == ["d0", "d1", "pu0", "rpu0", "vss"]
    ports = lane.lane_ports()
    assert ports[:2] == ["d0", "d1"] and ports[-1] == "vss" and "cmp_out" in ports
    assert [p for p in ports if p.startswith(("pu", "pd", "rpu", "rpd"))] == \
        codes.ports("pu") + codes.ports("pd") + codes.ports("rpu") + codes.ports("rpd")
    monkeypatch.setattr(lane, "lane_ports", lambda: ports + ["spare"])
    with pytest.raises(spice.BenchError, match="spare"):
        deck_lines([1, 2, 3])
    # a lane top still on five-bit codes (no pd5) is refused, by name
    monkeypatch.setattr(lane, "lane_ports", lambda: [p for p in ports if p != "pd5"])
    with pytest.raises(spice.BenchError, match="pd code ports"):
        deck_lines([1, 2, 3])


# ---------------------------------------------------------------- the report, end to end
def nrz(bits, t, latency_ui, amplitude, edge_ui=0.2):
    """An NRZ waveform: bit k from T0 + (k + latency) UI, linear edges edge_ui long, the level
    before bit 0 zero (an idle start)."""
    ui = lane.UI
    x = (t - lane.T0) / ui - latency_ui           # in UI from the start of bit 0
    levels = np.concatenate([[0.0], amplitude * (2.0 * np.asarray(bits) - 1.0)])
    k = np.clip(np.floor(x).astype(int), -1, len(bits) - 1)
    frac = x - np.floor(x)
    now = levels[k + 1]
    before = levels[np.clip(k, -1, len(bits) - 1)]
    ramp = np.clip(frac / edge_ui, 0.0, 1.0)
    return np.where(x < 0, 0.0, before + (now - before) * ramp)


def synthetic_tables(words, plan, n_end, latency_far=19, latency_near=10, amplitude=0.3):
    tables = []
    for first, stop in plan:
        bits = prbs.bits_from_words16(words[first:stop])
        tstop = lane.segment_tstop(n_end)
        t = np.linspace(0.0, tstop, int(tstop / 2e-12) + 1)
        far = nrz(bits, t, latency_far, amplitude)
        near = nrz(bits, t, latency_near, 2 * amplitude)
        ld = np.where(((t - 0.2e-9) % lane.T_WORD) < lane.T_WORD / 2, 1.8, 0.0)
        tables.append({"time": t, "v(rxp)": far / 2, "v(rxn)": -far / 2, "v(txp)": near / 2,
                       "v(txn)": -near / 2, "v(ld)": ld, "v(d0)": np.zeros_like(t),
                       **{name: supply_current(name, t) for name in lane.SUPPLIES},
                       **{name: (1.8 if ".n" in name else 0.0) * np.ones_like(t)
                          for name in lane.TRIM_VECTORS}})
    return tables


def test_report_known_answer(tmp_path, monkeypatch, capsys):
    n_seg, cw, pw = 3, 6, 1
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[37:37 + 16 * lane.words_needed(n_seg, cw, pw)])
    n_end = 16 * (pw + cw)
    tables = synthetic_tables(words, plan, n_end)

    def model(stage, bits, post):       # the model: the same eye at 0.9 of the height
        t = np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001)
        v = nrz(bits, t, 11, 0.27)
        return t, v

    monkeypatch.setattr(lane, "stage_waveform", model)
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 8, tables, [1.0] * 3,
                [None] * 3, [], None, check=CHECK)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert figures["bits_compared"] == "288" and figures["bit_errors"] == "0"
    assert float(figures["eye_height_mv"]) == pytest.approx(600.0, abs=1.0)
    # three supplies at 0.6 pJ/bit, the sleeping replica's 50 nA (0.03 fJ/bit), and the
    # replica's checks at their duty (CHECK)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(
        3 * 0.6 + 90e-9 * lane.UI * 1e12 + 3600.0 / (562 * 32), rel=1e-3)
    assert float(figures["model_height_error_pct"]) == pytest.approx(10.0, abs=0.2)
    assert float(figures["model_width_error_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert "16 bits skipped" in out and "=" not in "".join(
        line for line in out.splitlines() if line.startswith("lane:"))
    saved = __import__("json").loads((tmp_path / "lane_result.json").read_text())
    assert saved["bits_compared"] == 288 and saved["codes"] == {"pu": 9, "pd": 8}


def tone_case(monkeypatch, n_seg, cw, pw):
    """The plan, words and synthetic tables of a common-mode test, with the model stage's
    waveform (an NRZ of 0.27 V at 11 UI of latency) patched in."""
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[37:37 + 16 * lane.words_needed(n_seg, cw, pw)])
    tables = synthetic_tables(words, plan, 16 * (pw + cw))
    monkeypatch.setattr(lane, "stage_waveform", lambda stage, bits, post: (
        np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001),
        nrz(bits, np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001), 11, 0.27)))
    return plan, words, tables


def test_report_prints_the_pads_common_mode_tone(tmp_path, monkeypatch, capsys):
    """Each segment's pads carry a common mode of 0.9 V plus a 3 GHz tone of 2.7, 9.0 and 4.5 mV
    (segments 0, 1, 2) and a 1.5 GHz tone of 6 mV: cm_tone_mv is the largest, 9.0 mV; cm_1g5_mv
    6.0 mV; cm_6g_mv nothing; each segment of 8 words is read in two windows of 64 UI; the
    differential figures are those of the test above."""
    n_seg, cw, pw = 3, 8, 1
    plan, words, tables = tone_case(monkeypatch, n_seg, cw, pw)
    for tb, a in zip(tables, (2.7e-3, 9.0e-3, 4.5e-3)):
        t = tb["time"]
        cm = 0.9 + a * np.cos(2 * np.pi * 3e9 * t + 0.4) + 6e-3 * np.sin(2 * np.pi * 1.5e9 * t)
        tb["v(txp)"], tb["v(txn)"] = cm + tb["v(txp)"], cm + tb["v(txn)"]
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 11, tables, [1.0] * 3,
                [None] * 3, [], None, check=CHECK)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["cm_tone_mv"]) == pytest.approx(9.0, abs=0.02)
    assert float(figures["cm_1g5_mv"]) == pytest.approx(6.0, abs=0.02)
    assert float(figures["cm_6g_mv"]) == pytest.approx(0.0, abs=0.02)
    assert float(figures["cm_pp_mv"]) > 2 * 9.0
    assert float(figures["eye_height_mv"]) == pytest.approx(600.0, abs=1.0)
    assert float(figures["bits_compared"]) == 384
    saved = __import__("json").loads((tmp_path / "lane_result.json").read_text())
    assert [round(seg["amplitude_mv"]["3e+09"], 1) for seg in saved["common_mode"]] == [
        2.7, 2.7, 9.0, 9.0, 4.5, 4.5]
    assert all(seg["n_ui"] == 64 for seg in saved["common_mode"])


def test_cm_tone_reads_a_tone_in_half_a_segment_whole(tmp_path, monkeypatch, capsys):
    """A 3 GHz tone of 8 mV on the pads' common mode over the second half of a segment's 128
    compared UI only: read over the whole segment it would be about 4 mV; read in windows of 64 UI
    (TONE_WORDS) it is 8 mV, as on the plan of four segments of 64 bits."""
    n_seg, cw, pw = 2, 8, 1
    plan, words, tables = tone_case(monkeypatch, n_seg, cw, pw)
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    # where the report's windows start: the compared bits as they leave the driver
    lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 11, tables, [1.0] * 2,
                [None] * 2, [], None, check=CHECK)
    saved = __import__("json").loads((tmp_path / "lane_result.json").read_text())
    half = saved["common_mode"][1]["t_start_s"]
    capsys.readouterr()
    tb = tables[1]
    t = tb["time"]
    cm = 0.9 + np.where(t >= half, 8e-3 * np.cos(2 * np.pi * 3e9 * t + 0.4), 0.0)
    tb["v(txp)"], tb["v(txn)"] = cm + tb["v(txp)"], cm + tb["v(txn)"]
    lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 11, tables, [1.0] * 2,
                [None] * 2, [], None, check=CHECK)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["cm_tone_mv"]) == pytest.approx(8.0, abs=0.05)


def test_tone_windows_cover_every_compared_bit():
    assert lane.tone_windows(0.0, 8) == [(0.0, 64), (64 * lane.UI, 64)]
    assert lane.tone_windows(1e-9, 2) == [(1e-9, 32)]
    assert lane.tone_windows(0.0, 6) == [(0.0, 64), (32 * lane.UI, 64)]
    with pytest.raises(spice.BenchError, match="no common mode"):
        lane.tone_windows(0.0, 0)


@pytest.mark.parametrize("text, jobs", [(None, lane.JOBS), ("1", 1), ("3", 3)])
def test_lane_jobs_from_the_environment(text, jobs):
    assert lane.jobs_from_env({} if text is None else {"LANE_JOBS": text}) == jobs


@pytest.mark.parametrize("text", ["0", "-1", "two", "", "1.5"])
def test_lane_jobs_refuses_a_bad_value(text):
    with pytest.raises(spice.BenchError, match="LANE_JOBS"):
        lane.jobs_from_env({"LANE_JOBS": text})


def test_report_fails_a_driver_still_turning_on(tmp_path, monkeypatch, capsys):
    """nt4 of the p half rising from 0.6 V with a 9 ns time constant from t = 0: at the first
    compared word it is tens of % of vdd from its level at the last, and the bench fails after
    printing its figures; a net 0.5 % of vdd off passes."""
    n_seg, cw, pw = 3, 6, 1
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[37:37 + 16 * lane.words_needed(n_seg, cw, pw)])
    monkeypatch.setattr(lane, "stage_waveform", lambda stage, bits, post: (
        np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001),
        nrz(bits, np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001), 11, 0.27)))
    corner = SimpleNamespace(name="ss", vdd=1.8, folder=tmp_path)
    tables = synthetic_tables(words, plan, 16 * (pw + cw))
    for tb in tables:
        tb["v(xlane.xhp.nt4)"] = 1.8 - 1.2 * np.exp(-tb["time"] / 9e-9)
    with pytest.raises(spice.BenchError, match="had not turned on"):
        lane.report(corner, {}, {"pu": 24, "pd": 25}, words, plan, cw, pw, 11, tables, [1.0] * 3,
                    [None] * 3, [], None, check=CHECK)
    out = capsys.readouterr().out
    assert "eye_height_mv = " in out and "NOT SETTLED" in out and "xhp.nt4" in out
    assert __import__("json").loads((tmp_path / "lane_result.json").read_text())["turn_on"][0]["settled"] is False
    tables = synthetic_tables(words, plan, 16 * (pw + cw))
    for tb in tables:
        tb["v(xlane.xhn.pt2)"] = np.where(tb["time"] < 12e-9, 0.009, 0.0)
    lane.report(corner, {}, {"pu": 24, "pd": 25}, words, plan, cw, pw, 11, tables, [1.0] * 3,
                [None] * 3, [], None, check=CHECK)
    assert "NOT SETTLED" not in capsys.readouterr().out


def test_turn_on_refuses_windows_outside_the_record():
    t = np.linspace(0.0, 10e-9, 101)
    table = {"time": t, **{name: np.zeros_like(t) for name in lane.TRIM_VECTORS}}
    with pytest.raises(ValueError, match="not inside"):
        lane.turn_on(table, 1e-9, 11e-9, 1.8, lane.TRIM_VECTORS)
    with pytest.raises(ValueError, match="not inside"):       # shorter than one word
        lane.turn_on(table, 1e-9, 3e-9, 1.8, lane.TRIM_VECTORS)
    del table[lane.TRIM_VECTORS[3]]
    with pytest.raises(ValueError, match="no v"):
        lane.turn_on(table, 1e-9, 9e-9, 1.8, lane.TRIM_VECTORS)


def test_conducting_vectors_follow_the_codes():
    """pu 48 = 110000b turns on pt4 and pt5, pd 51 = 110011b nt0 (the half unit), nt1, nt4 and
    nt5; ptb and ntb always."""
    got = lane.conducting_vectors({"pu": 48, "pd": 51})
    want = {f"v(xlane.{h}.{n})" for h in ("xhp", "xhn")
            for n in ("ptb", "pt4", "pt5", "ntb", "nt0", "nt1", "nt4", "nt5")}
    assert set(got) == want and len(got) == 16
    assert len(lane.conducting_vectors({"pu": 0, "pd": 63})) == 2 * (2 + 6)
    with pytest.raises(ValueError):
        lane.conducting_vectors({"pu": 64, "pd": 0})


def test_turn_on_ignores_a_net_that_holds_its_units_off(tmp_path, monkeypatch, capsys):
    """At pu 24 the unit of pt0 is off: pt0 kicked 3 % of vdd low over the first compared word
    does not fail the bench; the same on pt3 (conducting) does."""
    n_seg, cw, pw = 3, 6, 1
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[37:37 + 16 * lane.words_needed(n_seg, cw, pw)])
    grid = np.linspace(0.0, lane.T0 + 160 * lane.UI, 20001)
    monkeypatch.setattr(lane, "stage_waveform", lambda stage, bits, post: (grid, nrz(bits, grid, 11, 0.27)))
    corner = SimpleNamespace(name="ss", vdd=1.8, folder=tmp_path)
    t_a = lane.T0 + (16 + 10 - 0.5) * lane.UI
    for net, fails in (("pt0", False), ("pt3", True)):
        tables = synthetic_tables(words, plan, 16 * (pw + cw))
        for tb in tables:
            tb[f"v(xlane.xhn.{net})"] = np.where((tb["time"] > t_a) & (tb["time"] < t_a + lane.T_WORD),
                                                0.054, 0.0)
        args = (corner, {}, {"pu": 24, "pd": 25}, words, plan, cw, pw, 11, tables, [1.0] * 3,
                [None] * 3, [], None)
        if fails:
            with pytest.raises(spice.BenchError, match="had not turned on"):
                lane.report(*args, check=CHECK)
        else:
            lane.report(*args, check=CHECK)
        assert ("NOT SETTLED" in capsys.readouterr().out) == fails


def test_turn_on_known_answer():
    """A net 1.8 V over the first word and 1.71 V after it, over four words: first 1.8, all
    1.7325, (1.8 - 1.7325) / 1.8 = 3.75 % of vdd; the other nets flat at 0.5 V pass."""
    t = np.linspace(0.0, 40e-9, 40001)
    t_a = 5e-9
    table = {"time": t, **{name: 0.5 * np.ones_like(t) for name in lane.TRIM_VECTORS}}
    table["v(xlane.xhn.pt3)"] = np.where(t < t_a + lane.T_WORD, 1.8, 1.71)
    rows, settled = lane.turn_on(table, t_a, t_a + 4 * lane.T_WORD, 1.8, lane.TRIM_VECTORS)
    assert not settled and rows[0][0] == "v(xlane.xhn.pt3)"
    assert rows[0][1] == pytest.approx(1.8, abs=2e-3) and rows[0][2] == pytest.approx(1.7325, abs=2e-3)
    assert rows[0][3] == pytest.approx(0.0375, abs=1e-3)
    assert all(abs(r[3]) < 1e-12 for r in rows[1:])
    # the same step of a tenth the size passes the 1 % tolerance
    table["v(xlane.xhn.pt3)"] = np.where(t < t_a + lane.T_WORD, 1.719, 1.71)
    assert lane.turn_on(table, t_a, t_a + 4 * lane.T_WORD, 1.8, lane.TRIM_VECTORS)[1]


def test_report_refuses_a_record_that_ends_early(tmp_path, monkeypatch):
    n_seg, cw, pw = 3, 6, 1
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[:16 * lane.words_needed(n_seg, cw, pw)])
    # a lane 3 UI slower than the record allows: the last compared bits fall outside it
    tables = synthetic_tables(words, plan, 16 * (pw + cw), latency_far=lane.LATENCY_MAX_UI + 3)
    monkeypatch.setattr(lane, "stage_waveform", lambda *a: pytest.fail("no model before the check"))
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    with pytest.raises(spice.BenchError, match="ends too early"):
        lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 8, tables, [1.0] * 3,
                    [None] * 3, [], None, check=CHECK)
    assert not (tmp_path / "lane_result.json").exists()


def test_lane_slots_are_distinct_and_bounded(tmp_path, monkeypatch):
    # every slot held at once gives each number once; the slots are files in the slot folder
    monkeypatch.setattr(lane, "SLOT_DIR", tmp_path)
    import contextlib
    with contextlib.ExitStack() as stack:
        held = [stack.enter_context(lane.lane_slot()) for _ in range(lane.LANE_SLOTS)]
        assert sorted(held) == list(range(lane.LANE_SLOTS))
        assert sorted(p.name for p in tmp_path.iterdir()) == sorted(f"slot{k}" for k in range(lane.LANE_SLOTS))
    # released: the first slot is free again
    with lane.lane_slot() as k:
        assert k == 0


# ---------------------------------------------------------------- the stage beside the segments
def _bench_lane_with(monkeypatch, tmp_path, segments_fail=False):
    """bench_lane with the model stage, the segments and the report replaced by recorders."""
    from model import bench as model_bench
    events = []
    words = prbs.words16(prbs.prbs7(16 * 40))[:30]
    first = {"codes": {"pu": 9, "pd": 8, "words": words}}
    rest_started = __import__("threading").Event()

    def stage_codes(corner, workdir, full):
        assert full is False
        events.append("codes")
        return first

    def stage_rest(got):
        assert got is first
        rest_started.set()
        events.append("rest start")
        import time as _time
        _time.sleep(0.3)
        events.append("rest end")
        return {"codes_pair": (9, 8)}

    def run_segments(decks, jobs):
        assert rest_started.wait(5), "the rest of the stage did not start beside the segments"
        events.append("segments")
        if segments_fail:
            raise spice.BenchError("segment 1 failed")
        return [("log", 1.0) for _ in decks]

    monkeypatch.setattr(model_bench, "stage_codes", stage_codes)
    monkeypatch.setattr(model_bench, "stage_rest", stage_rest)
    monkeypatch.setattr(lane, "run_segments", run_segments)

    def replica_check(corner, codes, folder):
        events.append("check")
        return CHECK

    monkeypatch.setattr(lane, "replica_check", replica_check)
    monkeypatch.setattr(lane, "read_segment", lambda folder, tstop: {})
    monkeypatch.setattr(lane, "check_netlist", lambda netlist: None)
    monkeypatch.setattr(lane, "lane_ports", lambda: [])
    monkeypatch.setattr(lane, "segment_decks", lambda corner, codes, post, words, plan, cw, pw, b=(), *settings:
                        [(tmp_path / f"segment{s}", "deck", 1e-9) for s in range(len(plan))])

    def report(corner, stage, codes, *rest, **settings):
        assert settings["check"] is CHECK        # the run's own check deck reaches the report
        events.append(("report", stage["codes_pair"], codes["pu"], codes["pd"]))
        return 0

    monkeypatch.setattr(lane, "report", report)
    args = SimpleNamespace(post=11, segments=3, segment_words=6, jobs=3, plot=None, tmax=lane.TMAX,
                           reltol=lane.RELTOL)
    corner = SimpleNamespace(**{**vars(CORNER), "folder": tmp_path})
    return events, lambda: lane.bench_lane(corner, args, [])


def test_lane_runs_the_rest_of_the_stage_beside_the_segments(tmp_path, monkeypatch):
    events, run = _bench_lane_with(monkeypatch, tmp_path)
    assert run() == 0
    assert events[:2] == ["codes", "rest start"]
    assert events.index("segments") < events.index("rest end")
    assert events[-1] == ("report", (9, 8), 9, 8)


def test_lane_raises_a_failed_segment_after_the_stage_ends(tmp_path, monkeypatch):
    events, run = _bench_lane_with(monkeypatch, tmp_path, segments_fail=True)
    with pytest.raises(spice.BenchError, match="segment 1"):
        run()
    assert "rest end" in events and not any(isinstance(e, tuple) for e in events)


def test_netlist_kind_names_the_extracted_cells(tmp_path):
    import lane
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* tx_sst_half, extracted by the project\n.subckt tx_sst_half a\n.ends\n"
                       ".subckt tx_predrv a\n.ends\n")
    assert spice.netlist_kind(netlist) == "schematic, tx_sst_half extracted"
    netlist.write_text(".subckt tx_predrv a\n.ends\n")
    assert spice.netlist_kind(netlist) == "schematic"



def test_the_lane_plan_compares_the_bits_the_rows_ask_for():
    """SEGMENTS x SEGMENT_WORDS words of 16 bits: at least the rows' 254 bits; the plan is two
    segments of eight compared words (128 bits), run side by side."""
    assert lane.SEGMENTS * 16 * lane.SEGMENT_WORDS >= 254
    assert (lane.SEGMENTS, lane.SEGMENT_WORDS, lane.JOBS) == (2, 8, 2)
    assert lane.plan_segments(lane.SEGMENTS, lane.SEGMENT_WORDS, lane.PREFIX_WORDS) == [(0, 10), (8, 18)]


@pytest.mark.parametrize("short_by", [0, 1, 2])
def test_a_record_ending_at_a_phase_point_is_measured_inside_it(short_by):
    """The case that failed: a segment of 128 compared bits stops at T0 + 168.5 UI (5.71667e-08 s),
    a point of sampling phase 32 of 64, and a record whose last point lies one double short of
    that stop time once put the first sampling point's last time of that phase a hair past the
    record, which sample() refuses. Every time sampled must lie inside the record, whatever its
    last point's rounding, and every compared bit must still be compared."""
    from txlane import measure, timegrid

    n_end = 16 * (lane.PREFIX_WORDS + lane.SEGMENT_WORDS)
    tstop = float(timegrid.fmt(lane.segment_tstop(n_end)))   # as the deck prints it
    assert f"{tstop:.6g}" == "5.71667e-08"
    t_last = tstop
    for _ in range(short_by):
        t_last = np.nextafter(t_last, 0.0)
    # The time that the old floor((t_last - T0) / UI - p / n) gave at phase 32 lies past t_last
    # when the record is one double short.
    old_last = lane.T0 + (int(np.floor((t_last - lane.T0) / lane.UI - 32 / 64)) + 32 / 64) * lane.UI
    if short_by == 1:
        assert old_last > t_last
    for p in range(64):
        times = measure.phase_times(lane.T0, t_last, lane.UI, 16, p, 64)
        assert times.max() <= t_last < times.max() + lane.UI
    # A far-end record of the plan's segment: bit k of the sent bits flat from T0 + (k + 20) UI on,
    # straight 0.1 UI edges, on a grid of UI / 64 that ends exactly at t_last.
    bits = prbs.prbs7(n_end + 16)
    t = np.append(np.arange(0.0, t_last, lane.UI / 64), t_last)
    u = (t - lane.T0) / lane.UI - 20
    k = np.floor(u).astype(int)
    level = np.where(k < 0, -0.2, 0.4 * bits[np.clip(k, 0, None)] - 0.2)
    before = np.where(k < 1, -0.2, 0.4 * bits[np.clip(k - 1, 0, None)] - 0.2)
    v = before + (level - before) * np.clip((u - k) / 0.1, 0.0, 1.0)
    seg = measure.Segment(t, v, bits[:n_end], lane.T0, 16)
    result = measure.compare_segments([seg], lane.UI)
    assert result.compared == ((16, n_end),)
    assert (result.bits_compared, result.bit_errors, result.latency_ui) == (128, 0, 20)
    # The check of the record's bounds stays: a time a hair past the record is still refused.
    with pytest.raises(ValueError, match="outside"):
        measure.sample(t, v, [np.nextafter(t_last, 1.0)])


def test_replica_checks_counted_at_their_duty_from_the_logic_parameters(tmp_path):
    params = lane.logic_parameters()
    assert set(params) == {"WAKE_WAIT", "WATCH_PERIOD", "HOLD_DECISIONS"}
    duty = lane.check_duty({"WAKE_WAIT": 40, "WATCH_PERIOD": 512, "HOLD_DECISIONS": 4})
    # a passing check: 5 decisions a side, 5 word clocks each; awake with the wake-up wait
    assert duty == {"decisions_side": 5, "awake_wclk": 90, "cycle_wclk": 562}
    assert lane.check_energy_per_bit(3600.0, duty) == pytest.approx(3600.0 / (562 * 32))
    for bad in (0.0, -1.0, float("nan"), None):
        with pytest.raises(ValueError):
            lane.check_energy_per_bit(bad, duty)
    top = tmp_path / "tx_logic.sv"
    top.write_text("module m #(parameter int unsigned WATCH_PERIOD = 512) ();\nendmodule\n")
    with pytest.raises(spice.BenchError, match="WAKE_WAIT"):
        lane.logic_parameters(top)


def test_report_adds_the_checks_to_the_replica_supply(tmp_path, monkeypatch, capsys):
    n_seg, cw, pw = 3, 6, 1
    plan = lane.plan_segments(n_seg, cw, pw)
    words = prbs.words16(prbs.prbs7(16 * 40)[37:37 + 16 * lane.words_needed(n_seg, cw, pw)])
    tables = synthetic_tables(words, plan, 16 * (pw + cw))

    def model(stage, bits, post):
        t = np.linspace(0.0, lane.T0 + (len(bits) + 30) * lane.UI, 20001)
        return t, nrz(bits, t, 11, 0.27)

    monkeypatch.setattr(lane, "stage_waveform", model)
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    lane.report(corner, {}, {"pu": 9, "pd": 8}, words, plan, cw, pw, 8, tables, [1.0] * 3,
                [None] * 3, [], None, check=CHECK)
    import json
    res = json.loads((tmp_path / "lane_result.json").read_text())
    rep = res["replica_energy"]
    assert rep["checks_pj_per_bit"] == pytest.approx(3600.0 / (562 * 32))
    assert res["energy_pj_per_bit_by_supply"]["i(vrep)"] == pytest.approx(
        rep["asleep_pj_per_bit"] + rep["checks_pj_per_bit"])
    assert res["energy_pj_per_bit"] == pytest.approx(sum(res["energy_pj_per_bit_by_supply"].values()))
    assert "of its checks" in capsys.readouterr().out
