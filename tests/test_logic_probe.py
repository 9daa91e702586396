"""Tests of tx_cal's watchdog probe rule (rtl/tx_cal.sv) through the closed-loop harness
(model/calloop.py) and the test stand-in comparator (tests/logic_standin.py): the h-1 probe holds
a code only on HOLD_DECISIONS weak answers in a row and fails at its first strong answer; the h+1
probe passes at its first strong answer and fails only on MOVE_DECISIONS weak answers in a row;
the bring-up's searches take one decision a code."""
from model import calloop

STANDIN = "tests.logic_standin:make"
HOLD_DECISIONS = 4          # tx_logic's defaults (rtl/tx_logic.sv)
MOVE_DECISIONS = 8
WATCH_PERIOD = 512


def run(tmp_path, args, **scenario):
    scenario.setdefault("word_clocks", 400)
    return calloop.run(tmp_path, {"factory": STANDIN, "args": args}, scenario)


def runs(decisions, key, cal_pd):
    """[(code, count)] of consecutive decisions on one side at the same code."""
    out = []
    for d in decisions:
        if d["cal_pd"] != cal_pd:
            out.append((None, 0))
            continue
        if out and out[-1][0] == d[key]:
            out[-1] = (d[key], out[-1][1] + 1)
        else:
            out.append((d[key], 1))
    return [r for r in out if r[0] is not None]


def test_a_check_in_band_takes_hold_decisions_at_h_minus_1_and_one_at_h_plus_1(tmp_path):
    # Noise-free thresholds inside the band: held (19, 42); each check asks h-1 HOLD_DECISIONS
    # times (all weak) and h+1 once (strong), the pull-up first, and moves nothing.
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4}, word_clocks=1400)
    assert (r["final"]["pu"], r["final"]["pd"]) == (19, 42)
    done = r["flags"]["cal_done"]
    after = [d for d in r["decisions"] if d["wclk"] > done]
    assert after, "no watchdog check after the bring-up"
    checks = []                      # decisions grouped by check: a gap of a period between
    for d in after:
        if not checks or d["wclk"] - checks[-1][-1]["wclk"] > WATCH_PERIOD // 2:
            checks.append([])
        checks[-1].append(d)
    assert len(checks) >= 2
    for decs in checks:
        pu = [(d["pu"]) for d in decs if d["cal_pd"] == 0]
        pd = [(d["pd"]) for d in decs if d["cal_pd"] == 1]
        assert pu == [18] * HOLD_DECISIONS + [20]
        assert pd == [41] * HOLD_DECISIONS + [43]
        first_pd = next(i for i, d in enumerate(decs) if d["cal_pd"] == 1)
        assert all(d["cal_pd"] == 0 for d in decs[:first_pd])


def stepped(tmp_path, t_pu_after, t_step=3000.0):
    """The pull-up's threshold steps from 19.5 to t_pu_after at t_step (ns), the pull-down's stays
    at 42.4; returns the run and the pull-up's (code, decisions) runs after the step."""
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4, "steps": [[t_step, t_pu_after, 42.4]]},
            word_clocks=1500)
    later = [d for d in r["decisions"] if d["t_ns"] > t_step]
    return r, runs(later, "pu", 0)


def test_a_weak_code_moves_after_move_decisions_weak_answers(tmp_path):
    # The pull-up's threshold steps from 19.5 to 21.5 at 3 us: at the next check the h+1 probe
    # (code 20) answers weak MOVE_DECISIONS times, then the search from 19 settles at 21.
    r, seq = stepped(tmp_path, 21.5)
    assert (r["final"]["pu"], r["final"]["pd"]) == (21, 42)
    # The first check after the step: h-1 held (4 weak), h+1 weak 8 times, then the search.
    assert seq[0] == (18, HOLD_DECISIONS)
    assert seq[1] == (20, MOVE_DECISIONS)
    assert [c for c, _ in seq[2:5]] == [19, 20, 21]


def test_a_strong_code_fails_at_the_first_strong_answer(tmp_path):
    # The pull-up's threshold steps from 19.5 to 16.5: at the next check the h-1 probe (code 18)
    # answers strong at once and the search from 19 settles at 16.
    r, seq = stepped(tmp_path, 16.5)
    assert (r["final"]["pu"], r["final"]["pd"]) == (16, 42)
    assert seq[0] == (18, 1)
    assert [c for c, _ in seq[1:5]] == [19, 18, 17, 16]


def test_bring_up_takes_one_decision_a_code(tmp_path):
    # The searches are unchanged by the probe rule: from 32 down to 19 and up to 42, one decision
    # at each code, the pull-up's last at 19 (weak) after 20 (strong).
    r = run(tmp_path, {"t_pu": 19.5, "t_pd": 42.4})
    done = r["flags"]["cal_done"]
    boot = [d for d in r["decisions"] if d["wclk"] <= done]
    assert [c for c, n in runs(boot, "pu", 0)] == list(range(32, 18, -1))
    assert all(n == 1 for _, n in runs(boot, "pu", 0))
    assert all(n == 1 for _, n in runs(boot, "pd", 1))
