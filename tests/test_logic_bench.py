"""Known-answer tests of the logic bench's measurements (benches/logic/logic.py): the held codes
read from a trace with probe and search records, restoration, the longest run out of step, the
code span, and the pull-down's settled code against a given pull-up."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)


def rec(wclk, pu, pd, cal_pd=0, probe=0, search=0):
    return {"wclk": wclk, "t_ns": wclk * 10.666, "pu": pu, "pd": pd, "cal_pd": cal_pd, "en": 1,
            "probe": probe, "search": search}


TRACE = {"trace": [
    rec(0, 16, 16),
    rec(70, 15, 16, search=1), rec(75, 14, 16, search=1),          # pull-up search
    rec(80, 14, 15, cal_pd=1, search=1),                           # pull-down search
    rec(85, 14, 13, cal_pd=1),                                     # held (14, 13)
    rec(600, 13, 13, probe=1), rec(605, 15, 13, probe=1),          # pull-up probes: pu stays 14
    rec(610, 14, 12, cal_pd=1, probe=1), rec(615, 14, 14, cal_pd=1, probe=1),
    rec(620, 14, 13, cal_pd=1),
    rec(1200, 15, 13, cal_pd=0, probe=1),                          # failed probe, then a search
    rec(1205, 15, 13, cal_pd=0, search=1), rec(1210, 16, 13, cal_pd=0, search=1),
    rec(1215, 15, 13, cal_pd=1, search=1),                         # pu held 15, pd searched
    rec(1220, 15, 14, cal_pd=1),
]}


def test_held_segments_skip_probe_and_search_codes():
    segs = lb.held_segments(TRACE)
    # The pull-up's search codes (70, 75) are not held; at 80 the pull-up holds 14 while the
    # pull-down is searched; the probes at 600..615 and the failed probe at 1200 leave (14, 13).
    assert segs == [(0, 16, 16), (80, 14, 16), (85, 14, 13), (1215, 15, 13), (1220, 15, 14)]


def test_held_segments_from_a_word_clock():
    segs = lb.held_segments(TRACE, 1000)
    assert segs == [(1000, 14, 13), (1215, 15, 13), (1220, 15, 14)]
    assert lb.code_at(segs, 1100) == (14, 13)
    assert lb.code_at(segs, 1217) == (15, 13)
    assert lb.code_at(segs, 999) is None


def test_span_counts_the_code_held_at_the_start():
    segs = lb.held_segments(TRACE, 1000)
    assert lb.span(segs, 1000, 2000) == (1, 1)
    assert lb.span(segs, 1216, 2000) == (0, 1)
    assert lb.span(segs, 1221, 2000) == (0, 0)


def test_restored_index():
    assert lb.restored_index([False, True, False, True, True]) == 3
    assert lb.restored_index([True, True]) == 0
    assert lb.restored_index([True, False]) is None
    assert lb.restored_index([]) is None


def test_longest_run_unequal_runs_both_orders():
    a = [(0, 10, True), (10, 15, False), (15, 45, True), (45, 50, True), (50, 60, False)]
    assert lb.longest_run(a) == (35, 15)
    b = [(0, 35, True), (35, 40, False), (40, 50, True)]
    assert lb.longest_run(b) == (35, 0)
    assert lb.longest_run([(0, 5, False)]) == (0, None)


def test_longest_run_refuses_gaps():
    with pytest.raises(ValueError):
        lb.longest_run([(0, 5, True), (6, 9, True)])


def test_pd_given_against_brute_force():
    m = lb.MODEL
    for pu in (0, 10, 20, 31):
        ref = m.ref(1.8, 27.0)
        brute = max([c for c in range(32) if m.v_pdn(pu, c, 1.8, 27.0) > ref], default=0)
        assert lb.pd_given(pu, 1.8, 27.0) == brute
    # A stronger pull-up needs a stronger pull-down (a larger code), not a weaker one.
    assert lb.pd_given(20, 1.8, 27.0) > lb.pd_given(5, 1.8, 27.0)


def test_settled_steps_bracket_the_model():
    steps = lb.settled_steps(1.8, 0.0, 100.0)
    assert steps[0][0] == 0.0
    for (t0, c0), (t1, c1) in zip(steps, steps[1:]):
        assert t1 > t0 and c1 != c0
        assert lb.MODEL.settled_codes(1.8, t1 - 1e-3, lb.REXT) == c0
        assert lb.MODEL.settled_codes(1.8, t1 + 1e-3, lb.REXT) == c1
    assert lb.settled_at(steps, 50.0) == lb.MODEL.settled_codes(1.8, 50.0, lb.REXT)


def test_rtl_outputs_match_the_harness_list():
    assert set(lb.rtl_outputs()) == set(lb.harness_outputs())
    assert lb.rtl_widths()["post"] == 32 and lb.rtl_widths()["d"] == 16
