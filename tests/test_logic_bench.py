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


# Replica codes with probes and searches; the driver's codes follow the held ones one step every
# 4 word clocks (at most), as tx_logic gives them.
TRACE = {"trace": [
    rec(0, 16, 16),
    rec(70, 15, 16, search=1, pu=16), rec(75, 14, 16, search=1, pu=16),   # pull-up search
    rec(80, 14, 15, cal_pd=1, search=1, pu=16, pd=16),                    # pu settled at 14
    rec(84, 14, 15, cal_pd=1, search=1, pu=15, pd=16),                    # the driver steps
    rec(85, 14, 13, cal_pd=1, pu=15, pd=16),                              # held (14, 13)
    rec(88, 14, 13, cal_pd=1, pu=14, pd=15), rec(92, 14, 13, cal_pd=1, pu=14, pd=14),
    rec(96, 14, 13, cal_pd=1, pu=14, pd=13),
    rec(600, 13, 13, probe=1, pu=14), rec(605, 15, 13, probe=1, pu=14),   # pull-up probes
    rec(610, 14, 12, cal_pd=1, probe=1, pd=13), rec(615, 14, 14, cal_pd=1, probe=1, pd=13),
    rec(620, 14, 13, cal_pd=1),
    rec(1200, 15, 13, cal_pd=0, probe=1, pu=14),                          # failed probe, then a search
    rec(1205, 15, 13, cal_pd=0, search=1, pu=14), rec(1210, 16, 13, cal_pd=0, search=1, pu=14),
    rec(1215, 15, 13, cal_pd=1, search=1, pu=14),                         # pu held 15, pd searched
    rec(1219, 15, 13, cal_pd=1, search=1, pu=15),
    rec(1220, 15, 14, cal_pd=1, pd=13), rec(1224, 15, 14, cal_pd=1, pd=14),
]}
HELD = [(0, 16, 16), (80, 14, 16), (85, 14, 13), (1215, 15, 13), (1220, 15, 14)]
DRIVER = [(0, 16, 16), (84, 15, 16), (88, 14, 15), (92, 14, 14), (96, 14, 13), (1219, 15, 13),
          (1224, 15, 14)]


def test_driver_segments_are_the_driver_codes():
    assert lb.driver_segments(TRACE) == DRIVER


def test_held_codes_read_from_the_replica_skip_probe_and_search_codes():
    # The pull-up's search codes (70, 75) are not held; at 80 the pull-up holds 14 while the
    # pull-down is searched; the probes at 600..615 and the failed probe at 1200 leave (14, 13).
    assert lb.replica_held_segments(TRACE) == HELD


def test_driver_segments_from_a_word_clock():
    segs = lb.driver_segments(TRACE, 1000)
    assert segs == [(1000, 14, 13), (1219, 15, 13), (1224, 15, 14)]
    assert lb.code_at(segs, 1100) == (14, 13)
    assert lb.code_at(segs, 1220) == (15, 13)
    assert lb.code_at(segs, 999) is None


def test_segments_merge_changes_before_the_start():
    pts = [(0, 1, 1), (5, 2, 1), (8, 1, 1), (12, 3, 1)]
    assert lb.segments(pts, 10) == [(10, 1, 1), (12, 3, 1)]
    assert lb.segments(pts, 0) == [(0, 1, 1), (5, 2, 1), (8, 1, 1), (12, 3, 1)]


def test_span_counts_the_code_held_at_the_start():
    segs = lb.driver_segments(TRACE, 1000)
    assert lb.span(segs, 1000, 2000) == (1, 1)
    assert lb.span(segs, 1220, 2000) == (0, 1)
    assert lb.span(segs, 1225, 2000) == (0, 0)


def test_replica_span_sees_the_probe_codes_the_driver_does_not():
    # From 620 on the driver holds (14, 13) until the search settles at 1215; the replica
    # carries probe and search codes 13..16 on the pull-up side before that.
    assert lb.span(lb.driver_segments(TRACE), 97, 1214) == (0, 0)
    assert lb.replica_span(TRACE, 97, 1214) == (3, 2)


def test_clean_trace_has_no_driver_faults_and_no_probe_moves():
    assert lb.driver_code_faults(TRACE["trace"]) == []
    assert lb.probe_driver_changes(TRACE["trace"]) == (2, 0)


def test_probe_code_on_the_driver_is_caught():
    # The shared-pin design: the driver's pull-up takes the probe codes 13 and 15.
    t = [dict(r) for r in TRACE["trace"]]
    t[9]["pu"], t[10]["pu"] = 13, 15
    faults = lb.driver_code_faults(t)
    assert [w for w, _ in faults] == [600, 605]
    assert "away from the held code 14" in faults[0][1]
    assert "in one edge" in faults[1][1]
    assert lb.probe_driver_changes(t) == (2, 1)


def test_search_steps_on_the_driver_are_caught():
    # The driver following the pull-up search (15, 14) before it settles at 80.
    t = [dict(r) for r in TRACE["trace"]]
    t[1]["pu"], t[2]["pu"], t[3]["pu"], t[4]["pu"], t[5]["pu"] = 15, 14, 14, 14, 14
    faults = lb.driver_code_faults(t)
    assert [w for w, _ in faults] == [70, 75]
    assert all("away from the held code 16" in f for _, f in faults)


def test_a_jump_of_several_steps_is_caught():
    # The driver taking the settled code at once (16 -> 14 where the search settles).
    t = [dict(r) for r in TRACE["trace"]]
    t[3]["pu"] = t[4]["pu"] = t[5]["pu"] = 14
    faults = lb.driver_code_faults(t)
    assert faults == [(80, "pu moved 16 -> 14 in one edge (more than one step)")]


def test_a_lagging_driver_is_caught():
    t = [rec(0, 16, 16), rec(10, 15, 16, search=1, pu=16), rec(15, 15, 16, cal_pd=1, search=1, pu=16),
         rec(40, 15, 16, cal_pd=1, search=1, pu=15), rec(45, 15, 16, cal_pd=1)]
    assert lb.driver_code_faults(t) == [
        (40, "pu reached the held code 15 25 word clocks after it changed (1 steps)")]
    assert lb.driver_code_faults(t, step_wclk=13) == []


def test_driver_change_while_the_other_side_is_searched_is_caught():
    # The pull-down's driver code moving during the pull-up search (cal_pd = 0).
    t = [dict(r) for r in TRACE["trace"]]
    t[2]["pd"] = 15
    faults = lb.driver_code_faults(t)
    assert faults and faults[0][0] == 75 and faults[0][1].startswith("pd moved 16 -> 15 away")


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
    for pu in (0, 20, 41, 63):
        ref = m.ref(1.8, 27.0)
        brute = max([c for c in range(64) if m.v_pdn(pu, c, 1.8, 27.0) > ref], default=0)
        assert lb.pd_given(pu, 1.8, 27.0) == brute
    # A stronger pull-up needs a stronger pull-down (a larger code), not a weaker one.
    assert lb.pd_given(40, 1.8, 27.0) > lb.pd_given(10, 1.8, 27.0)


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
    # the codes are six bits (txlane/codes.py), on the driver's pins and the replica's
    assert all(lb.rtl_widths()[k] == 6 for k in ("pu", "pd", "rpu", "rpd"))


def _rec(w, probe=0, search=0):
    return {"wclk": w, "pu": 20, "pd": 17, "rpu": 20, "rpd": 17, "cal_pd": 0, "en": 1,
            "probe": probe, "search": search}


def test_check_streaks_counts_failed_checks_in_a_row():
    # Three checks: a search in the first two (failed), none in the third (passed).
    trace = [_rec(0), _rec(10, probe=1), _rec(20, search=1), _rec(30),
             _rec(40, probe=1), _rec(45, search=1), _rec(50),
             _rec(60, probe=1), _rec(70)]
    assert lb.check_streaks(trace) == (3, 2, 2)
    assert lb.check_streaks([_rec(0)]) == (0, 0, 0)


def test_awake_intervals_of_rep_en():
    trace = [{"wclk": 0, "rep_en": 0}, {"wclk": 3, "rep_en": 1}, {"wclk": 200, "rep_en": 0},
             {"wclk": 672, "rep_en": 1}, {"wclk": 762, "rep_en": 0}, {"wclk": 1234, "rep_en": 1}]
    assert lb.awake_intervals(trace, 1300) == [(3, 200), (672, 762), (1234, 1300)]
    assert lb.awake_intervals([{"wclk": 0, "rep_en": 0}], 10) == []
    with pytest.raises(lb.CaseFailure, match="rep_en"):
        lb.awake_intervals([{"wclk": 0, "en": 1}], 10)
