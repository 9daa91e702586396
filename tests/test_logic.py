"""Quick tests of the logic's closed-loop harness (model/calloop.py) on tx_logic with the test
stand-in comparator (tests/logic_standin.py): known settled codes, the PRBS words against
txlane/prbs.py, the reset check and the harness's refusals, the driver's codes (pu, pd) apart
from the replica's (rpu, rpd)."""
import pytest

from model import calloop
from txlane import prbs

STANDIN = "tests.logic_standin:make"


def run(tmp_path, args, **scenario):
    scenario.setdefault("word_clocks", 400)
    return calloop.run(tmp_path, {"factory": STANDIN, "args": args}, scenario)


def test_settles_at_last_weak_code_both_sides(tmp_path):
    # Thresholds in code units: the settled code is floor(t), one side below and one above 16.
    r = run(tmp_path, {"t_pu": 9.5, "t_pd": 21.2})
    assert r["final"]["pu"] == 9 and r["final"]["pd"] == 21
    assert r["flags"]["cal_done"] is not None
    assert r["flags"]["cal_timeout"] is None and r["flags"]["cal_unreachable"] is None
    assert r["unknown_after_reset"]["count"] == 0
    # The pull-up is searched first (cal_pd = 0), then the pull-down (cal_pd = 1).
    first_pd = next(i for i, d in enumerate(r["decisions"]) if d["cal_pd"] == 1)
    assert all(d["cal_pd"] == 0 for d in r["decisions"][:first_pd])
    assert r["decisions"][first_pd - 1]["pu"] in (9, 10)


def test_handshake_two_word_clocks_after_change(tmp_path):
    r = run(tmp_path, {"t_pu": 12.5, "t_pd": 12.5})
    for d in r["decisions"]:
        assert d["t_ns"] - d["t_change_ns"] >= 2 * r["word_period_ns"] - 1e-6


@pytest.mark.parametrize("sel, gen", [(0, prbs.prbs7), (1, prbs.prbs31)])
def test_prbs_words_match_reference(tmp_path, sel, gen):
    r = run(tmp_path, {"t_pu": 10.5, "t_pd": 12.3}, capture_words=64, registers=[[1, sel]])
    bits = prbs.bits_from_words16(r["words"])
    ref = gen(32 * 600)
    assert bytes(ref).find(bytes(bits)) >= 0
    # A swapped pair of halves is not a piece of the sequence.
    w = list(r["words"])
    w[0], w[1] = w[1], w[0]
    assert bytes(ref).find(bytes(prbs.bits_from_words16(w))) < 0


def test_unknown_scenario_key_refused(tmp_path):
    with pytest.raises(calloop.CalloopError, match="unknown scenario keys"):
        run(tmp_path, {}, wordclocks=10)


def test_bad_factory_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError):
        calloop.run(tmp_path, {"factory": "tests.logic_standin:nothing_here", "args": {}},
                    {"word_clocks": 200})


def test_factory_exception_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError):
        run(tmp_path, {"t_pu": 10.5, "t_pd": 12.3, "noise": "not a number"})


def test_decide_exception_fails_the_run(tmp_path):
    with pytest.raises(calloop.CalloopError, match="told to fail"):
        run(tmp_path, {"t_pu": 10.5, "t_pd": 12.3, "fail_after": 3})


def test_watchdog_follows_a_threshold_step_within_two_periods(tmp_path):
    # Thresholds step at 3 us (after the bring-up) from (10.5, 12.3) to (12.5, 9.7): the held codes
    # must become floor() of the new thresholds within two watchdog periods (1024 word clocks).
    t_step = 3000.0
    r = run(tmp_path, {"t_pu": 10.5, "t_pd": 12.3, "steps": [[t_step, 12.5, 9.7]]},
            word_clocks=1500)
    assert r["final"]["pu"] == 12 and r["final"]["pd"] == 9
    wp = r["word_period_ns"]
    step_wclk = (t_step - r["reset_release_ns"]) / wp
    changes = [b["wclk"] for a, b in zip(r["trace"], r["trace"][1:])
               if (a["pu"], a["pd"]) != (b["pu"], b["pd"])]
    assert 0 < changes[-1] - step_wclk <= 1024
    assert r["trace"][-1]["pu"] == 12 and r["trace"][-1]["pd"] == 9


def test_probe_and_search_codes_reach_the_replica_only(tmp_path):
    # Thresholds (9.5, 21.2): the searches and the watchdog's probes at h-1 and h+1 run on rpu and
    # rpd (the comparator's codes); the driver's pu, pd go from the start code to the settled
    # code once, at the word-clock edge where each search settles, and never move after.
    r = run(tmp_path, {"t_pu": 9.5, "t_pd": 21.2}, word_clocks=3000)
    assert (r["final"]["pu"], r["final"]["pd"]) == (9, 21)
    assert (r["final"]["rpu"], r["final"]["rpd"]) == (9, 21)
    done = r["flags"]["cal_done"]
    after = [d for d in r["decisions"] if d["wclk"] > done]
    # The decisions (decide()'s pu, pd = rpu, rpd) hold the probe codes.
    assert {d["pu"] for d in after if d["cal_pd"] == 0} == {8, 10}
    assert {d["pd"] for d in after if d["cal_pd"] == 1} == {20, 22}
    assert all(d["rpu"] == d["pu"] and d["rpd"] == d["pd"] for d in r["decisions"])
    # The driver's codes: 16 until each side settles, then the settled code.
    assert [(t["pu"], t["pd"]) for t in r["trace"]][0] == (16, 16)
    assert {t["pu"] for t in r["trace"]} == {16, 9} and {t["pd"] for t in r["trace"]} == {16, 21}
    assert {t["rpu"] for t in r["trace"]} >= {8, 10, 16} and {t["rpd"] for t in r["trace"]} >= {20, 22}
    # The pull-up's driver code takes 9 where the pull-up search ends (the pull-down's search
    # starts there with rpu at 9), the pull-down's where its search ends.
    k = next(i for i, t in enumerate(r["trace"]) if t["pu"] == 9)
    assert r["trace"][k - 1]["search"] == 1 and r["trace"][k - 1]["cal_pd"] == 0
    assert r["trace"][k]["cal_pd"] == 1 and r["trace"][k]["rpu"] == 9
    j = next(i for i, t in enumerate(r["trace"]) if t["pd"] == 21)
    assert r["trace"][j - 1]["search"] == 1 and r["trace"][j - 1]["cal_pd"] == 1
    assert r["trace"][j]["search"] == 0 and r["trace"][j]["wclk"] == done


def test_restart_keeps_the_driver_codes_until_the_search_settles(tmp_path):
    # A cal_start write at word clock 1500, new thresholds from 16.3 us (within the replica's
    # settling wait after the restart): the replica goes back to the start code and searches; the
    # driver keeps (9, 21) until each side settles at (12, 18).
    r = run(tmp_path, {"t_pu": 9.5, "t_pd": 21.2, "steps": [[16300.0, 12.5, 18.4]]},
            word_clocks=2500, registers=[[0, 0x07, 1500]], samples=[1505, 2400])
    assert [(x["cal_done"], x["pu"], x["pd"], x["rpu"]) for x in r["samples"]] == \
        [(0, 9, 21, 16), (1, 12, 18, 12)]
    tr = [t for t in r["trace"] if t["wclk"] >= 1500]
    assert tr[0]["pu"] == 9 and tr[0]["pd"] == 21
    back = next(t for t in tr if t["rpu"] == 16)
    assert (back["pu"], back["pd"]) == (9, 21)
    pu_vals = [t["pu"] for t in tr]
    pd_vals = [t["pd"] for t in tr]
    assert list(dict.fromkeys(pu_vals)) == [9, 12] and list(dict.fromkeys(pd_vals)) == [21, 18]
    # The pull-up moves before the pull-down, each once.
    assert pu_vals.index(12) < pd_vals.index(18)
    assert (r["final"]["pu"], r["final"]["pd"]) == (12, 18)
