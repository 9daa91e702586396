"""Quick tests of the logic's closed-loop harness (model/calloop.py) on tx_logic with the test
stand-in comparator (tests/logic_standin.py): known settled codes, the PRBS words against
txlane/prbs.py, the reset check and the harness's refusals."""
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
    last_change = max(t["wclk"] for t in r["trace"] if not t["probe"] and not t["search"])
    assert 0 < last_change - step_wclk <= 1024
