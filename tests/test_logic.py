"""Quick tests of the logic's closed-loop harness (model/calloop.py) on tx_logic with the test
stand-in comparator (tests/logic_standin.py): known settled codes, the driver's codes (pu, pd)
apart from the replica's (rpu, rpd) and moving one step at a time, the PRBS words against
txlane/prbs.py from the first data word, electrical idle until LINK.send, the out-of-band bursts
against the ALIGN primitive's 8b/10b codes, 1.5 Gb/s and polarity, a comparator that stops
answering after the bring-up or answering at random, cal_done with enable, the read-back, the
reset check and the harness's refusals."""
import numpy as np
import pytest

from model import calloop
from txlane import prbs

STANDIN = "tests.logic_standin:make"
# tx_logic's defaults (rtl/tx_logic.sv) that the checks use.
START_CODE = 32
CODE_STEP_WCLK = 4
WATCH_PERIOD = 512
WATCH_SPAN = 12
IDLE_POST_DELAY_LD = 1
PRESET_LONG, PRESET_GEN1 = 11, 10
IDLE_POST = (1 << 16) - 1            # 16 legs of 32 on the post tap
LINK, OOB, STATUS = 6, 7, 9


def therm(k):
    return (1 << k) - 1


def run(tmp_path, args, **scenario):
    scenario.setdefault("word_clocks", 400)
    return calloop.run(tmp_path, {"factory": STANDIN, "args": args}, scenario)


def driver_moves(trace):
    """[(wclk, side, old, new)] for every change of the driver's codes in the trace."""
    out = []
    for a, b in zip(trace, trace[1:]):
        for side in ("pu", "pd"):
            if a[side] != b[side]:
                out.append((b["wclk"], side, a[side], b[side]))
    return out


def test_settles_at_last_weak_code_both_sides(tmp_path):
    # Thresholds in code units (six-bit codes 0..63): the settled code is floor(t), one side below
    # and one above the start code 32.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4})
    assert r["final"]["pu"] == 19 and r["final"]["pd"] == 42
    assert r["flags"]["cal_done"] is not None
    assert r["flags"]["cal_timeout"] is None and r["flags"]["cal_unreachable"] is None
    assert r["flags"]["cal_stuck"] is None
    assert r["unknown_after_reset"]["count"] == 0
    # The pull-up is searched first (cal_pd = 0), then the pull-down (cal_pd = 1).
    first_pd = next(i for i, d in enumerate(r["decisions"]) if d["cal_pd"] == 1)
    assert all(d["cal_pd"] == 0 for d in r["decisions"][:first_pd])
    assert r["decisions"][first_pd - 1]["pu"] in (19, 20)


def test_handshake_two_word_clocks_after_change(tmp_path):
    r = run(tmp_path, {"t_pu": 25.5, "t_pd": 25.5})
    for d in r["decisions"]:
        assert d["t_ns"] - d["t_change_ns"] >= 2 * r["word_period_ns"] - 1e-6


def test_idle_until_send_then_prbs7_from_its_first_word(tmp_path):
    # No LINK write: after the bring-up the lane sends electrical idle (all-zero words, post 16).
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, capture_words=64, capture_from=250)
    assert r["flags"]["cal_done"] < 250
    assert set(r["words"]) == {0} and set(r["posts"]) == {IDLE_POST}
    # LINK.send written during the bring-up: data starts after cal_done, from the first word.
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, capture_words=64, capture_from="send",
            registers=[[LINK, 1]])
    assert r["words_start_wclk"] > r["flags"]["cal_done"]
    bits = prbs.bits_from_words16(r["words"])
    assert np.array_equal(bits, prbs.prbs7(len(bits)))
    # post: the long preset, IDLE_POST_DELAY_LD halves after the first data half (idle before).
    assert r["posts"][:IDLE_POST_DELAY_LD] == [IDLE_POST] * IDLE_POST_DELAY_LD
    assert set(r["posts"][IDLE_POST_DELAY_LD:]) == {therm(PRESET_LONG)}


@pytest.mark.parametrize("sel, gen", [(0, prbs.prbs7), (1, prbs.prbs31)])
def test_prbs_words_match_reference(tmp_path, sel, gen):
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, capture_words=64, capture_from="send",
            registers=[[1, sel], [LINK, 1, 300]])
    bits = prbs.bits_from_words16(r["words"])
    assert np.array_equal(bits, gen(len(bits)))
    # A swapped pair of halves is not a piece of the sequence.
    w = list(r["words"])
    w[0], w[1] = w[1], w[0]
    ref = gen(32 * 600)
    assert bytes(ref).find(bytes(prbs.bits_from_words16(w))) < 0


def test_gen1_sends_every_bit_twice_and_invert(tmp_path):
    # 1.5 Gb/s: PRBS7's bits from the first, each twice; then inverted from a word boundary.
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, word_clocks=500, capture_words=120,
            capture_from="send", registers=[[LINK, 0b011, 300], [LINK, 0b111, 340]])
    bits = prbs.bits_from_words16(r["words"])
    assert np.array_equal(bits[0::2], bits[1::2])
    src = bits[0::2]
    ref = prbs.prbs7(len(src))
    flips = np.flatnonzero(src != ref)
    assert flips.size > 0
    first = flips[0]
    assert first % 16 == 0                       # from a word boundary (16 source bits a word)
    assert np.array_equal(src[first:], 1 - ref[first:])
    assert set(r["posts"][IDLE_POST_DELAY_LD:]) == {therm(PRESET_GEN1)}



@pytest.mark.parametrize("link", [0b011, 0b101])
def test_leaving_data_with_gen1_or_invert_in_one_write(tmp_path, link):
    # One LINK write of 0 after 1.5 Gb/s (or inverted) data: every data word up to the first idle
    # word is sent as the data mode was (doubled, or inverted, with its post), then only idle.
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, word_clocks=420, capture_words=120,
            capture_from="send", registers=[[LINK, link, 300], [LINK, 0, 340]])
    w = np.array(r["words"])
    nz = np.flatnonzero(w != 0)
    end = int(nz[-1]) + 1
    assert 60 <= end < len(w) - 8 and set(w[end:]) == {0}
    bits = prbs.bits_from_words16(r["words"][:end])
    if link & 0b010:
        assert np.array_equal(bits[0::2], bits[1::2])
        assert np.array_equal(bits[0::2], prbs.prbs7(len(bits) // 2))
        want_post = therm(PRESET_GEN1)
    else:
        assert np.array_equal(bits, 1 - prbs.prbs7(len(bits)))
        want_post = therm(PRESET_LONG)
    k = IDLE_POST_DELAY_LD
    assert set(r["posts"][k:end + k]) == {want_post}
    assert set(r["posts"][end + k:]) == {IDLE_POST}


# The ALIGN primitive, K28.5 D10.2 D10.2 D27.3 from a negative running disparity, as the 8b/10b
# code tables give each character (A. X. Widmer, P. A. Franaszek, "A DC-Balanced, Partitioned-Block,
# 8B/10B Transmission Code", IBM J. Res. Dev., 1983), bit a first: K28.5 (RD-), D10.2 (RD+),
# D10.2 (RD+), D27.3 (RD+).
ALIGN_10B = ("0011111010", "0101010101", "0101010101", "0010011100")


@pytest.mark.parametrize("which, gap_wclk", [(1, 30), (2, 10)])
def test_oob_sequence(tmp_path, which, gap_wclk):
    at = 300
    n_words = 2 * (6 * (10 + gap_wclk) + 20)
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, word_clocks=at + n_words // 2 + 40,
            capture_words=n_words, capture_from=at, registers=[[OOB, which, at]],
            samples=[at + 10, at + n_words // 2 + 30])
    assert r["final"]["reg_refused"] == 0
    assert [s["oob_busy"] for s in r["samples"]] == [1, 0]
    w = np.array(r["words"])
    nz = (w != 0).astype(int)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], nz, [0]])))
    starts, stops = edges[0::2], edges[1::2]
    assert len(starts) == 6
    assert all(b - a == 20 for a, b in zip(starts, stops))                      # 320 UI
    assert all(s1 - b == 2 * gap_wclk for b, s1 in zip(stops, starts[1:]))       # the gaps
    align = np.array([int(c) for c in "".join(ALIGN_10B)] * 4)                    # 160 bits
    for a, b in zip(starts, stops):
        bits = prbs.bits_from_words16(r["words"][a:b])
        assert np.array_equal(bits[0::2], bits[1::2])
        assert np.array_equal(bits[0::2], align)
    posts = np.array(r["posts"])
    k = IDLE_POST_DELAY_LD
    for a, b in zip(starts, stops):
        assert set(posts[a + k:b + k]) == {0}           # no de-emphasis in a burst
    assert set(posts[stops[0] + k:starts[1] + k]) == {IDLE_POST}
    # After the last gap: idle again (send = 0).
    assert set(w[stops[-1]:]) == {0}


def test_oob_refused_while_busy_and_status_readback(tmp_path):
    # A second request 4 word clocks into the first sequence is refused; STATUS read back then.
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6}, word_clocks=600,
            registers=[[OOB, 2, 300], [OOB, 1, 304], [STATUS, 0, 306], [0, 0x0D, 320],
                       [STATUS, 0, 322]],
            samples=[308, 324])
    s1, s2 = r["samples"]
    # STATUS: [0] cal_done [4] reg_refused [5] oob_busy (idle [6] is 0 in a burst word clock).
    assert s1["reg_rdata"] & 0b0011_0001 == 0b0011_0001 and s1["reg_refused"] == 1
    assert s2["reg_refused"] == 0 and s2["reg_rdata"] & 0b0001_0000 == 0


def test_one_step_at_a_time_and_cal_done_when_the_driver_arrives(tmp_path):
    # Thresholds (19.5, 42.4): the searches and the watchdog's probes at h-1 and h+1 run on rpu and
    # rpd (the comparator's codes); the driver's pu, pd move from the start code toward the held
    # code one step every CODE_STEP_WCLK word clocks, starting where each search settles, and
    # never move after.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4}, word_clocks=3000)
    assert (r["final"]["pu"], r["final"]["pd"]) == (19, 42)
    done = r["flags"]["cal_done"]
    # Outside the watchdog's probes (a check's decisions take up to 2 x (HOLD_DECISIONS + 1) x 5
    # word clocks, so the run may end inside one) the replica carries the held codes.
    idle = [t for t in r["trace"] if t["wclk"] > done and not t["probe"] and not t["search"]]
    assert idle and all((t["rpu"], t["rpd"]) == (19, 42) for t in idle)
    after = [d for d in r["decisions"] if d["wclk"] > done]
    assert {d["pu"] for d in after if d["cal_pd"] == 0} == {18, 20}
    assert {d["pd"] for d in after if d["cal_pd"] == 1} == {41, 43}
    assert all(d["rpu"] == d["pu"] and d["rpd"] == d["pd"] for d in r["decisions"])
    tr = r["trace"]
    assert (tr[0]["pu"], tr[0]["pd"]) == (START_CODE, START_CODE)
    moves = driver_moves(tr)
    assert all(abs(new - old) == 1 for _, _, old, new in moves)
    pu_moves = [m for m in moves if m[1] == "pu"]
    pd_moves = [m for m in moves if m[1] == "pd"]
    assert [m[3] for m in pu_moves] == list(range(31, 18, -1))
    assert [m[3] for m in pd_moves] == list(range(33, 43))
    for ms in (pu_moves, pd_moves):
        assert all(b[0] - a[0] == CODE_STEP_WCLK for a, b in zip(ms, ms[1:]))
    # The pull-up starts moving after its search settles (the pull-down search runs then).
    k = next(i for i, t in enumerate(tr) if t["pu"] != START_CODE)
    assert any(t["cal_pd"] == 1 for t in tr[:k])
    # cal_done at the word-clock edge after the last step lands, not before.
    assert done == max(m[0] for m in moves) + 1


def test_watchdog_follows_a_threshold_step_within_two_periods(tmp_path):
    # Thresholds step at 3 us (after the bring-up) from (21.5, 24.6) to (25.5, 19.4): the held codes
    # must become floor() of the new thresholds within two watchdog periods, and the driver's
    # codes follow within a few steps' time.
    t_step = 3000.0
    r = run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6, "steps": [[t_step, 25.5, 19.4]]},
            word_clocks=1500)
    assert r["final"]["pu"] == 25 and r["final"]["pd"] == 19
    wp = r["word_period_ns"]
    step_wclk = (t_step - r["reset_release_ns"]) / wp
    moves = driver_moves(r["trace"])
    assert all(abs(new - old) == 1 for _, _, old, new in moves)
    assert 0 < moves[-1][0] - step_wclk <= 2 * WATCH_PERIOD + 3 * CODE_STEP_WCLK
    assert r["flags"]["cal_stuck"] is None


@pytest.mark.parametrize("value", [0, 1])
def test_dead_comparator_after_bring_up_keeps_the_codes(tmp_path, value):
    # cmp_out stuck from word clock 400 on: every watchdog search fails to settle; the driver keeps
    # (19, 42), cal_stuck rises, cal_done stays, and the replica's search codes stay within
    # WATCH_SPAN steps of the held codes.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4}, word_clocks=2500,
            cmp_stuck_after={"wclk": 400, "value": value})
    assert (r["final"]["pu"], r["final"]["pd"]) == (19, 42)
    assert r["final"]["cal_done"] == 1 and r["final"]["cal_stuck"] == 1
    assert r["flags"]["cal_stuck"] is not None and r["flags"]["cal_timeout"] is None
    later = [t for t in r["trace"] if t["wclk"] >= 400]
    assert {(t["pu"], t["pd"]) for t in later} == {(19, 42)}
    assert all(19 - WATCH_SPAN <= t["rpu"] <= 19 + WATCH_SPAN for t in later)
    assert all(42 - WATCH_SPAN <= t["rpd"] <= 42 + WATCH_SPAN for t in later)
    # the span is reached (the searches pin at its bound, not short of it)
    assert {19 - WATCH_SPAN, 19 + WATCH_SPAN} & {t["rpu"] for t in later}


def test_random_comparator_after_bring_up_raises_cal_stuck(tmp_path):
    # cmp_out at random from word clock 400 on (the stand-in's coin, seeded): cal_stuck rises
    # within STUCK_CHECKS + 2 watchdog periods, the driver ends at the bring-up's (19, 42) and
    # the watchdog stops (no probe or search after cal_stuck).
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4, "random_after_ns": 400 * 10.6667 + 200, "seed": 3},
            word_clocks=8000)
    assert r["final"]["cal_stuck"] == 1 and r["final"]["cal_done"] == 1
    assert 400 < r["flags"]["cal_stuck"] <= 400 + 6 * WATCH_PERIOD
    assert (r["final"]["pu"], r["final"]["pd"]) == (19, 42)
    after = [t for t in r["trace"] if t["wclk"] > r["flags"]["cal_stuck"]]
    assert not any(t["probe"] or t["search"] for t in after)


def test_cal_done_falls_with_enable(tmp_path):
    # CTRL.enable 0 at word clock 500, 1 at 520: cal_done 0 until the new bring-up ends.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4}, word_clocks=1200,
            registers=[[0, 0x04, 500], [0, 0x05, 520]], samples=[505, 530, 700, 1150])
    assert [s["cal_done"] for s in r["samples"]] == [0, 0, 0, 1]


def test_restart_keeps_the_driver_codes_until_the_search_settles(tmp_path):
    # A cal_start write at word clock 1500, new thresholds from 16.3 us (within the replica's
    # settling wait after the restart): the replica goes back to the start code and searches; the
    # driver keeps (19, 42) until each side settles at (25, 36), then moves there step by step.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4, "steps": [[16300.0, 25.5, 36.4]]},
            word_clocks=2500, registers=[[0, 0x07, 1500]], samples=[1505, 2400])
    assert [(x["cal_done"], x["pu"], x["pd"], x["rpu"]) for x in r["samples"]] == \
        [(0, 19, 42, START_CODE), (1, 25, 36, 25)]
    tr = [t for t in r["trace"] if t["wclk"] >= 1500]
    assert tr[0]["pu"] == 19 and tr[0]["pd"] == 42
    back = next(t for t in tr if t["rpu"] == START_CODE)
    assert (back["pu"], back["pd"]) == (19, 42)
    pu_vals = list(dict.fromkeys(t["pu"] for t in tr))
    pd_vals = list(dict.fromkeys(t["pd"] for t in tr))
    assert pu_vals == list(range(19, 26)) and pd_vals == list(range(42, 35, -1))
    # The pull-up moves before the pull-down.
    first_pu = next(t["wclk"] for t in tr if t["pu"] != 19)
    first_pd = next(t["wclk"] for t in tr if t["pd"] != 42)
    assert first_pu < first_pd
    assert (r["final"]["pu"], r["final"]["pd"]) == (25, 36)


def test_unknown_scenario_key_refused(tmp_path):
    with pytest.raises(calloop.CalloopError, match="unknown scenario keys"):
        run(tmp_path, {}, wordclocks=10)


def test_early_write_and_send_capture_without_send_refused(tmp_path):
    with pytest.raises(calloop.CalloopError, match="takes writes from word clock 2"):
        run(tmp_path, {}, registers=[[LINK, 1, 1]])
    with pytest.raises(calloop.CalloopError, match="needs a write of LINK"):
        run(tmp_path, {}, capture_words=4, capture_from="send", registers=[[LINK, 0]])
    with pytest.raises(calloop.CalloopError, match="cmp_stuck_after"):
        run(tmp_path, {}, cmp_stuck_after={"wclk": 10, "value": 2})


def test_bad_factory_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError):
        calloop.run(tmp_path, {"factory": "tests.logic_standin:nothing_here", "args": {}},
                    {"word_clocks": 200})


def test_factory_exception_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError):
        run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6, "noise": "not a number"})


def test_decide_exception_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError, match="told to fail"):
        run(tmp_path, {"t_pu": 21.5, "t_pd": 24.6, "fail_after": 3})


# ---------------------------------------------------------------- power-up states and unused codes
# Plain SystemVerilog benches around tx_logic (no harness): a stand-in comparator answers from the
# replica's codes with the thresholds 19.5 (pull-up) and 42.4 (pull-down) in code units, as
# tests/logic_standin.py does.
RTL = sorted(str(p) for p in (calloop.RTL_DIR).glob("*.sv"))
TB_HEAD = """`timescale 1ns/1ps
module tb;
  logic ld = 0, rst = 0, reg_we = 0, cmp_out = 0;
  logic [3:0] reg_addr = 0; logic [7:0] reg_wdata = 0; logic [31:0] user_word = 0;
  logic wclk; logic [15:0] d; logic [31:0] post; logic [5:0] pu, pd, rpu, rpd;
  logic en, rep_en, cal_pd, cmp_clk, cal_done, cal_timeout, cal_unreachable, cal_stuck, cal_probe,
        cal_search, reg_refused, oob_busy;
  logic [7:0] reg_rdata;
  tx_logic dut (.*);
  always #2.6665 ld = ~ld;
  always @(posedge cmp_clk) #1 cmp_out = cal_pd ? !(rpd > 42) : (rpu > 19);
"""
# One reset pulse of RST_MIN_NS (1 ns) at time T0, LINK.send launched 1 ns after a rising edge of
# the wclk pin 40 word clocks later; prints cal_done's time and the codes, then 300 words of d and post from the first
# non-zero word, times from the release of rst.
TB_POWERUP = TB_HEAD + """  longint t_rel; integer n;
  initial begin
    #(T0); rst = 1; #(1.0); rst = 0; t_rel = $time;
    repeat (40) @(posedge wclk); #1 reg_addr = 6; reg_wdata = 1; reg_we = 1;
    @(posedge wclk); #1 reg_we = 0;
    wait (cal_done === 1'b1);
    $display("cal_done %0d codes %0d %0d %0d %0d flags %b%b%b%b", $time - t_rel, pu, pd, rpu, rpd,
             cal_timeout, cal_unreachable, cal_stuck, reg_refused);
    n = 0;
    while (n < 300) begin
      @(posedge ld);
      if (d !== 0 || n > 0) begin $display("w %0d %h %h", $time - t_rel, d, post); n++; end
    end
    $finish;
  end
endmodule
"""


def _icarus(tmp_path, text, name):
    import subprocess
    tb = tmp_path / f"{name}.sv"
    tb.write_text(text)
    out = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), *RTL, str(tb)], check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True,
                          text=True).stdout


def _record(text):
    return [ln for ln in text.splitlines() if ln.startswith(("cal_done", "w "))]


@pytest.mark.parametrize("t0", [100.3, 101.5, 102.9])
def test_random_power_up_states_with_the_minimum_reset(tmp_path, t0):
    # Verilator starts every register from a seeded random value (--x-initial unique,
    # +verilator+rand+reset+2); after one 1 ns reset pulse each run must equal the Icarus run
    # that starts from X: the words (low half first), post, the codes, the flags, cal_done's time.
    import shutil
    import subprocess
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    text = TB_POWERUP.replace("T0", str(t0))
    ref = _record(_icarus(tmp_path, text, "x_run"))
    assert ref and ref[0].split()[3:5] == ["19", "42"] and len(ref) == 301
    tb = tmp_path / "tb.sv"
    tb.write_text(text)
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--x-initial", "unique", "--x-assign", "unique", "-O1", "--top-module", "tb",
                    "--Mdir", str(tmp_path / "obj"), "-o", "vtb", *RTL, str(tb)],
                   check=True, capture_output=True, text=True)
    for seed in range(1, 7):
        out = subprocess.run([str(tmp_path / "obj" / "vtb"), "+verilator+rand+reset+2",
                              f"+verilator+seed+{seed}"], check=True, capture_output=True,
                             text=True).stdout
        assert _record(out) == ref, f"seed {seed}"


TB_UNUSED = TB_HEAD + """  task poke_cal(input [2:0] st, input [1:0] mode, input [2:0] dc);
    @(negedge wclk);
    $deposit(dut.u_cal.st_q, st); $deposit(dut.u_cal.mode_q, mode); $deposit(dut.u_cal.dcnt_q, dc);
    @(posedge wclk); #1 $display("cal %0d", dut.u_cal.st_q);
    repeat (600) @(posedge wclk);
    $display("cal_later %0d %b %0d %0d", dut.u_cal.st_q, cal_done, pu, pd);
  endtask
  initial begin
    rst = 1; #20 rst = 0;
    repeat (400) @(posedge wclk);
    poke_cal(3'd6, 2'd0, 3'd0); poke_cal(3'd7, 2'd0, 3'd0); poke_cal(3'd4, 2'd3, 3'd0);
    poke_cal(3'd2, 2'd0, 3'd6);
    @(negedge wclk); $deposit(dut.u_mode.cnt_q, 5'd31); $deposit(dut.u_mode.st_q, 2'd3);
    @(posedge wclk); #1 $display("mode %0d %0d", dut.u_mode.st_q, dut.u_mode.cnt_q);
    @(negedge wclk); $deposit(dut.u_mode.nb_q, 3'd7); $deposit(dut.u_mode.st_q, 2'd2);
    @(posedge wclk); #1 $display("mode %0d %0d", dut.u_mode.st_q, dut.u_mode.nb_q);
    @(negedge wclk); $deposit(dut.u_mode.aidx_q, 3'd6); $deposit(dut.u_mode.st_q, 2'd2);
    @(posedge wclk); #1 $display("mode %0d %0d", dut.u_mode.st_q, dut.u_mode.aidx_q);
    @(negedge wclk); $deposit(dut.u_word.u_prbs7.s_q, 7'd0); $deposit(dut.u_word.u_prbs31.s_q, 31'd0);
    @(posedge wclk); #1 $display("prbs %h %h", dut.u_word.u_prbs7.s_q, dut.u_word.u_prbs31.s_q);
    @(negedge wclk); $deposit(dut.u_slew.tick_q, 2'd3);
    @(posedge wclk); #1 $display("tick %0d", dut.u_slew.tick_q);
    @(negedge wclk); $deposit(dut.u_regs.data_sel_q, 2'd3);
    @(posedge wclk); #1 $display("data_sel %0d", dut.u_regs.data_sel_q);
    $finish;
  end
endmodule
"""


def test_unused_codes_return_to_the_reset_state(tmp_path):
    # Each state machine put into an unused code after the bring-up: tx_cal (a state code beyond
    # ST_WAKE, the unused search mode, a decision count beyond the last) goes to ST_OFF at the next
    # edge and calibrates again to the same codes; tx_mode (a counter beyond its end) to S_IDLE with
    # its counters 0; a PRBS register at all zeros to its seed; tx_slew's count (2 bits, every
    # value used) wraps from 3 to 0; DATA_SEL's unused 3 returns to 0.
    lines = _icarus(tmp_path, TB_UNUSED, "unused").splitlines()
    assert [ln for ln in lines if ln.startswith("cal ")] == ["cal 0"] * 4
    assert [ln for ln in lines if ln.startswith("cal_later")] == ["cal_later 4 1 19 42"] * 4
    assert [ln for ln in lines if ln.startswith("mode")] == ["mode 0 0"] * 3
    assert [ln for ln in lines if ln.startswith(("prbs", "tick", "data_sel"))] == \
        ["prbs 7f 7fffffff", "tick 0", "data_sel 0"]
