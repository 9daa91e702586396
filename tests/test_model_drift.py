"""model/drift.py: the drift counts of the specification's notes on traces of known answer."""
import numpy as np
import pytest

from model import drift
from model.drift import DriftError


def zout_codes(pu, pd):
    """A made-up driver: 2 ohm a step, 50 ohm at codes 12 / 9."""
    return 50.0 + 2.0 * (12 - pu), 50.0 + 2.0 * (9 - pd)


def rec(w, pu, pd):
    return {"wclk": w, "pu": pu, "pd": pd, "cal_pd": 0, "en": 1}


STEP_TRACE = [rec(0, 16, 16), rec(100, 10, 8), rec(1500, 11, 8), rec(1505, 12, 9), rec(3000, 13, 9),
              rec(3005, 12, 9)]


def test_supply_known_count():
    # at the step (1000) the codes are 10 / 8, two steps from the final 12 / 9: not restored;
    # 11 / 8 at 1500 is within one step and inside 45..55 ohm: restored 500 word clocks after
    restore, span = drift.supply_restore(STEP_TRACE, 6000, 1000, zout_codes)
    assert restore == 500
    # from 1500: pu 11, 12, 13 (span 2), pd 8, 9 (span 1)
    assert span == 2


def test_supply_late_excursion_moves_restore():
    trace = STEP_TRACE + [rec(4000, 15, 9), rec(4005, 12, 9)]     # 3 steps off for 5 clocks
    restore, span = drift.supply_restore(trace, 6000, 1000, zout_codes)
    assert restore == 3005
    assert span == 0


def test_supply_impedance_out_of_band():
    # codes within one step but the made-up impedance outside 45..55 ohm counts as not restored
    z = lambda pu, pd: (60.0, 50.0) if pu == 11 else (50.0, 50.0)
    restore, _ = drift.supply_restore(STEP_TRACE, 6000, 1000, z)
    assert restore == 505


def test_supply_not_restored_counts_the_rest_of_the_run():
    # the final 20 / 20 is at 34 ohm: never restored, so the count is the whole run after the step
    # (6000 - 1000), the span from the step (10 -> 20 on the pull-up, 8 -> 20 on the pull-down)
    trace = [rec(0, 16, 16), rec(100, 10, 8), rec(1500, 20, 20)]
    assert drift.supply_restore(trace, 6000, 1000, zout_codes) == (5000, 12)
    assert drift.supply_restore(trace, 6000, 1000, zout_codes, with_flag=True) == (5000, 12, False)
    assert drift.supply_restore(trace, 7000, 1000, zout_codes) == (6000, 12)


def test_supply_restored_at_step():
    trace = [rec(0, 12, 9)]
    assert drift.supply_restore(trace, 6000, 1000, zout_codes) == (0, 0)


def settled_step(w, pu):
    """Calibration settles at pu 10 before word clock 5000 and at 12 from there; the pull-down at
    8 against any held pull-up up to 12, 6 against a stronger one."""
    w = np.asarray(w)
    return np.where(w < 5000, 10, 12), np.full(w.shape, 8 if pu <= 12 else 6)


def zout_band(w, pu, pd):
    """In band, except from word clock 7000 to 7099."""
    w = np.asarray(w)
    bad = (w >= 7000) & (w < 7100)
    return np.where(bad, 60.0, 50.0), np.full(w.shape, 50.0)


def test_temp_known_run_across_intervals():
    # the settled pull-up jumps by two at 5000; the trace follows at 5600, through an interval
    # that changes pd (5300) but is still two steps off: one run of 600 bad word clocks
    trace = [rec(0, 16, 16), rec(200, 10, 8), rec(5300, 10, 7), rec(5600, 12, 8)]
    longest, span = drift.temp_restore(trace, 12000, 1000, 9000, settled_step, zout_band)
    assert longest == 600
    assert span == 0


def test_temp_unequal_runs_both_orders():
    # two bad runs, 600 (codes, from 5000) and 100 word clocks (impedance, from 7000): the
    # longest is 600 with the long run first ...
    trace = [rec(0, 10, 8), rec(5600, 12, 8)]
    assert drift.temp_restore(trace, 12000, 1000, 9000, settled_step, zout_band)[0] == 600
    # ... and with it last (the settled jump moved to 8000, after the impedance's run)
    jump_late = lambda w, pu: settled_step(np.asarray(w) - 3000, pu)
    trace2 = [rec(0, 10, 8), rec(8600, 12, 8)]
    assert drift.temp_restore(trace2, 12000, 1000, 11000, jump_late, zout_band)[0] == 600
    # a run of 100 alone
    trace3 = [rec(0, 10, 8), rec(5000, 12, 8)]
    assert drift.temp_restore(trace3, 12000, 1000, 9000, settled_step, zout_band)[0] == 100


def test_temp_pull_down_against_the_held_pull_up():
    # from 6000 the pull-up is held at 13 (one step from 12: good), where the pull-down settles at
    # 6: the held pull-down 8 is two steps off for 1000 word clocks, until it moves at 7000
    trace = [rec(0, 10, 8), rec(5000, 12, 8), rec(6000, 13, 8), rec(7000, 13, 6)]
    flat = lambda w, pu, pd: (np.full(np.shape(w), 50.0), np.full(np.shape(w), 50.0))
    assert drift.temp_restore(trace, 12000, 1000, 9000, settled_step, flat)[0] == 1000


def test_temp_span_after_ramp():
    trace = [rec(0, 10, 8), rec(5000, 12, 8), rec(9500, 13, 8), rec(9600, 12, 7)]
    _, span = drift.temp_restore(trace, 12000, 1000, 9000, settled_step, zout_band)
    assert span == 1


def test_worst_both_orders():
    a, b = {"restore": 500, "span": 1}, {"restore": 300, "span": 2}
    assert drift.worst(a, b) == {"restore": 500, "span": 2}
    assert drift.worst(b, a) == {"restore": 500, "span": 2}
    with pytest.raises(DriftError):
        drift.worst(a, {"restore": 1})
    with pytest.raises(DriftError):
        drift.worst()


@pytest.mark.parametrize("trace, end", [
    ([], 100),                                            # empty
    ([rec(0, 10, 8), {"wclk": 50, "pu": 10}], 100),       # record without pd (truncated)
    ([rec(0, 10, 8), rec(50, 10, "8")], 100),             # garbled field
    ([rec(0, 10, 8), rec(50, 64, 8)], 100),               # code out of range (0..63)
    ([rec(0, 10, 8), rec(50, 11, 8), rec(40, 12, 8)], 100),   # word clocks backwards
    ([rec(0, 10, 8), rec(150, 11, 8)], 100),              # run ends before the last record
])
def test_bad_traces_fail(trace, end):
    with pytest.raises(DriftError):
        drift.intervals(trace, end)
    with pytest.raises(DriftError):
        drift.supply_restore(trace, end, 10, zout_codes)


def test_intervals_same_wclk_last_holds():
    ivs = drift.intervals([rec(0, 10, 8), rec(5, 11, 8), rec(5, 12, 9)], 20)
    assert ivs == [(0, 5, 10, 8), (5, 20, 12, 9)]


def test_temp_tracker_finds_the_settled_code_change():
    # a replica of resistors whose pull-up R4 = 422 + 5 (24.4 - code) + 0.05 (T - 27) ohm (positive
    # at every code 0..63): the rext level stays below ref (R4 > 422) up to code 24 below 87 C and
    # up to 25 from 87 C
    from model import bench
    from model.replica import ReplicaModel
    conds = {"corner": (1.8, 27), "vdd_lo": (1.71, 27), "vdd_hi": (1.89, 27), "t_lo": (1.8, 0),
             "t_hi": (1.8, 100)}
    temp = {name: t for name, (_, t) in conds.items()}
    r4 = {"pu": {n: (lambda T: lambda code, u: 422 + 5 * (24.4 - np.asarray(code)) + 0.05 * (T - 27))(temp[n])
                 for n in conds},
          "pd": {n: (lambda code, u: 422 + 5 * (18.6 - np.asarray(code))) for n in conds}}
    m = ReplicaModel(conds, r4, {n: 0.5 for n in conds}, None, "resistors")
    release, period = 100.0, 10.0
    ramp_start = release + 1000 * period
    profile = [[0.0, 0.0], [ramp_start, 0.0], [ramp_start + 1e5, 100.0]]      # 10,000 word clocks
    tk = bench.TempTracker(m, 1.8, profile, release, period, 0.0)
    w = np.arange(0, 12000)
    pu, pd = tk.settled(w, 24)
    change = int(np.flatnonzero(np.diff(pu))[0]) + 1
    # 87 C is reached 8,700 word clocks into the ramp (word clock 9,700; the middle of a word clock)
    assert abs(change - 9700) <= 1
    assert pu[0] == 24 and pu[-1] == 25
    # the pull-down against the held pull-up 24 (424 + 0.05 (T - 27) ohm): code 18 while
    # 422 + 5 (18.6 - 18) > 424 + 0.05 (T - 27), i.e. below 47 C (word clock 5,700), then 17
    assert pd[0] == 18 and pd[-1] == 17
    assert abs(int(np.flatnonzero(np.diff(pd))[0]) + 1 - 5700) <= 1
