"""Known-answer tests of the logic bench's measurements (benches/logic/logic.py): the held codes
read from a trace with probe and search records, restoration, the longest run out of step, the
code span, and the pull-down's settled code against a given pull-up; the driver's codes against
the replica's (a probe or search code on the driver is caught)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)


def rec(wclk, rpu, rpd, cal_pd=0, probe=0, search=0, pu=None, pd=None):
    """A trace record: replica codes rpu, rpd; driver codes pu, pd (default: the replica's)."""
    return {"wclk": wclk, "t_ns": wclk * 10.666, "pu": rpu if pu is None else pu,
            "pd": rpd if pd is None else pd, "rpu": rpu, "rpd": rpd, "cal_pd": cal_pd, "en": 1,
            "probe": probe, "search": search}


# Replica codes with probes and searches; the driver's codes are the held ones, as tx_logic gives.
TRACE = {"trace": [
    rec(0, 16, 16),
    rec(70, 15, 16, search=1, pu=16), rec(75, 14, 16, search=1, pu=16),   # pull-up search
    rec(80, 14, 15, cal_pd=1, search=1, pd=16),                           # pu settled at 14
    rec(85, 14, 13, cal_pd=1),                                            # held (14, 13)
    rec(600, 13, 13, probe=1, pu=14), rec(605, 15, 13, probe=1, pu=14),   # pull-up probes
    rec(610, 14, 12, cal_pd=1, probe=1, pd=13), rec(615, 14, 14, cal_pd=1, probe=1, pd=13),
    rec(620, 14, 13, cal_pd=1),
    rec(1200, 15, 13, cal_pd=0, probe=1, pu=14),                          # failed probe, then a search
    rec(1205, 15, 13, cal_pd=0, search=1, pu=14), rec(1210, 16, 13, cal_pd=0, search=1, pu=14),
    rec(1215, 15, 13, cal_pd=1, search=1),                                # pu held 15, pd searched
    rec(1220, 15, 14, cal_pd=1),
]}
HELD = [(0, 16, 16), (80, 14, 16), (85, 14, 13), (1215, 15, 13), (1220, 15, 14)]


def test_driver_segments_are_the_driver_codes():
    assert lb.driver_segments(TRACE) == HELD


def test_held_codes_read_from_the_replica_skip_probe_and_search_codes():
    # The pull-up's search codes (70, 75) are not held; at 80 the pull-up holds 14 while the
    # pull-down is searched; the probes at 600..615 and the failed probe at 1200 leave (14, 13).
    assert lb.replica_held_segments(TRACE) == HELD


def test_driver_segments_from_a_word_clock():
    segs = lb.driver_segments(TRACE, 1000)
    assert segs == [(1000, 14, 13), (1215, 15, 13), (1220, 15, 14)]
    assert lb.code_at(segs, 1100) == (14, 13)
    assert lb.code_at(segs, 1217) == (15, 13)
    assert lb.code_at(segs, 999) is None


def test_segments_merge_changes_before_the_start():
    pts = [(0, 1, 1), (5, 2, 1), (8, 1, 1), (12, 3, 1)]
    assert lb.segments(pts, 10) == [(10, 1, 1), (12, 3, 1)]
    assert lb.segments(pts, 0) == [(0, 1, 1), (5, 2, 1), (8, 1, 1), (12, 3, 1)]


def test_span_counts_the_code_held_at_the_start():
    segs = lb.driver_segments(TRACE, 1000)
    assert lb.span(segs, 1000, 2000) == (1, 1)
    assert lb.span(segs, 1216, 2000) == (0, 1)
    assert lb.span(segs, 1221, 2000) == (0, 0)


def test_replica_span_sees_the_probe_codes_the_driver_does_not():
    # From 620 on the driver holds (14, 13) until the search settles at 1215; the replica
    # carries probe and search codes 13..16 on the pull-up side before that.
    assert lb.span(lb.driver_segments(TRACE), 86, 1214) == (0, 0)
    assert lb.replica_span(TRACE, 86, 1214) == (3, 2)


def test_clean_trace_has_no_driver_faults_and_no_probe_moves():
    assert lb.driver_code_faults(TRACE["trace"]) == []
    assert lb.probe_driver_changes(TRACE["trace"]) == (2, 0)


def test_probe_code_on_the_driver_is_caught():
    # The shared-pin design: the driver's pull-up takes the probe codes 13 and 15.
    t = [dict(r) for r in TRACE["trace"]]
    t[5]["pu"], t[6]["pu"] = 13, 15
    faults = lb.driver_code_faults(t)
    assert [w for w, _ in faults] == [600, 605, 610]
    assert lb.probe_driver_changes(t) == (2, 1)


def test_search_steps_on_the_driver_are_caught():
    # The driver following the pull-up search (15, 14) before it settles at 80.
    t = [dict(r) for r in TRACE["trace"]]
    t[1]["pu"], t[2]["pu"] = 15, 14
    faults = lb.driver_code_faults(t)
    assert [w for w, _ in faults] == [70, 75]
    assert "no pu search ending" in faults[0][1]


def test_search_code_on_the_driver_is_caught():
    t = [dict(r) for r in TRACE["trace"]]
    t[11]["pu"] = 15             # a search code on the driver in the middle of the search
    faults = lb.driver_code_faults(t)
    assert faults and faults[0][0] == 1205
    assert lb.probe_driver_changes(t) == (2, 1)   # the failed probe's stretch ends at 1205


def test_driver_taking_a_code_other_than_the_settled_one_is_caught():
    t = [dict(r) for r in TRACE["trace"]]
    t[3]["pu"] = t[4]["pu"] = t[5]["pu"] = t[6]["pu"] = t[7]["pu"] = t[8]["pu"] = t[9]["pu"] = 15
    t[10]["pu"] = t[11]["pu"] = t[12]["pu"] = 15
    faults = lb.driver_code_faults(t)
    assert faults == [(80, "pu took 15, the replica settled at 14")]


def test_driver_change_while_the_other_side_is_searched_is_caught():
    # The pull-down's driver code moving during the pull-up search (cal_pd = 0).
    t = [dict(r) for r in TRACE["trace"]]
    t[2]["pd"] = 15
    faults = lb.driver_code_faults(t)
    assert faults and faults[0][0] == 75 and faults[0][1].startswith("pd moved 16 -> 15")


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
